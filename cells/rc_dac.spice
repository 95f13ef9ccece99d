* rc_dac: 6-bit binary-weighted trim DAC fed from the 10 uA bench bias

.subckt rc_dac ibias isum trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* unit 0.5/4 um at 0.25 uA is 0.5 uA/um, gm/ID near 9 (device tables, sg13_hv_nmos l 4 um)
* reference, 40 units for a 0.25 uA step, with a dummy switch of the same ratio
xref ibias ibias sref vss sg13_hv_nmos w=0.5u l=4u ng=1 m=40 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsref sref vdd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=40 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* no base current: code 0 is the V-to-I alone, which with fast devices at 1.08 V and 125 C already runs the ring
* near 220 MHz and must stay under 250 MHz to three sigma of mismatch (trim_floor). A 0.5 uA base left 231 MHz.

* bits, one device of 2^k units each, m scaling the kit's mismatch
* switches 0.5/0.45 um a unit, ratioed like their current sources, so every source sees the same drop
xu0 isum ibias s0 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs0 s0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xu1 isum ibias s1 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs1 s1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xu2 isum ibias s2 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs2 s2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xu3 isum ibias s3 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs3 s3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xu4 isum ibias s4 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs4 s4 trim4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xu5 isum ibias s5 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs5 s5 trim5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends rc_dac
