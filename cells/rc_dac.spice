* rc_dac: 6-bit binary-weighted trim DAC fed from the 10 uA bench bias

.subckt rc_dac ibias isum trim0 trim1 trim2 trim3 trim4 trim5 vdd_low vdd vss

* unit 0.5/4 um at 0.25 uA is 0.5 uA/um, gm/ID near 9 (device tables, sg13_hv_nmos l 4 um)
* reference, 40 units for a 0.25 uA step, with a dummy switch of the same ratio
xref ibias ibias sref vss sg13_hv_nmos w=0.5u l=4u ng=1 m=40 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsref sref vdd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=40 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate line held while vdd is down
* The dummy switch is off without vdd, and the bench bias would then park ibias at vdd33, so that every unit
* ran at full gate drive while vdd rose. The rail's detector (vdd_low, vdd33 domain) closes this second path
* for the reference until vdd is up. It is off in operation, so the dummy switch alone matches the units' switches
* One 1/0.45 um device at vdd33's gate drive holds the line at 0.802 V at tt, against 0.786 V in operation
* (sequence bench, and the tune bench's operating point at code 16 in the CI run of 6ced27a), so the units start
* near their current when vdd rises
xhold sref vdd_low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* no base current: code 0 is the V-to-I alone, which with fast devices at 1.08 V and 125 C already runs the ring
* near 220 MHz and must stay under 250 MHz to three sigma of mismatch (trim_floor). A 0.5 uA base left 231 MHz.

* bits, one device of 2^k units each, m scaling the kit's mismatch
* switches 0.5/0.45 um a unit, ratioed like their current sources, so every source sees the same drop
* An off bit's switch node is lifted from vdd by a thick-oxide follower on the bit's complement, ratioed like the
* switch, which cuts the unit off at once with charge from vdd. Left floating, the node was charged by the unit
* itself from isum, and the ring ran up to 8.6 % fast after every bit that turned off. A leak of 7 to 12 nA a
* unit holds the lifted node where the follower leaves it within a few nanoseconds (0.37 V at ss_cold, 0.58 V at
* tt). Without it the node crept up to 0.78 V at ss_cold, and the larger swing when the bit turned on again
* ran the ring slow for a few periods
xu0 isum ibias s0 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs0 s0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xh0 vdd off0 s0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl0 s0 vleak vss vss sg13_hv_nmos w=0.3u l=6u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xu1 isum ibias s1 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs1 s1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xh1 vdd off1 s1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl1 s1 vleak vss vss sg13_hv_nmos w=0.3u l=6u ng=1 m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xu2 isum ibias s2 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs2 s2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xh2 vdd off2 s2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl2 s2 vleak vss vss sg13_hv_nmos w=0.3u l=6u ng=1 m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xu3 isum ibias s3 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs3 s3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xh3 vdd off3 s3 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl3 s3 vleak vss vss sg13_hv_nmos w=0.3u l=6u ng=1 m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xu4 isum ibias s4 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs4 s4 trim4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xh4 vdd off4 s4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl4 s4 vleak vss vss sg13_hv_nmos w=0.3u l=6u ng=1 m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xu5 isum ibias s5 vss sg13_hv_nmos w=0.5u l=4u ng=1 m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs5 s5 trim5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xh5 vdd off5 s5 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl5 s5 vleak vss vss sg13_hv_nmos w=0.3u l=6u ng=1 m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* leak bias, 0.46 uA from vdd at tt into a diode of 89 times a leak unit's width over length
xfeed vleak vss vdd vdd sg13_lv_pmos w=0.15u l=12u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbias vleak vleak vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* complements on vdd, one size for every bit
* each drives 32 follower gates, about 50 fF by hand estimate, in about 0.1 ns at 1.08 V, near the trim drivers'
* own edges, so that a follower lifts its node as its switch opens
xip0 off0 trim0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xin0 off0 trim0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xip1 off1 trim1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xin1 off1 trim1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xip2 off2 trim2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xin2 off2 trim2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xip3 off3 trim3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xin3 off3 trim3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xip4 off4 trim4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xin4 off4 trim4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xip5 off5 trim5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xin5 off5 trim5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* equal loads
* Every trim pin carries 32 switch gates and every complement 32 follower gates, the missing ones as dummy
* gates, so that equal drivers switch every bit at the same moment. With the switches' own loads, trim5 lagged the
* low bits and a step through code 32 ran the ring up to 0.8 % fast or slow for about 10 ns
xdt0 vss trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=31 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdo0 vss off0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=31 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdt1 vss trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=30 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdo1 vss off1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=30 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdt2 vss trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=28 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdo2 vss off2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=28 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdt3 vss trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=24 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdo3 vss off3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=24 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdt4 vss trim4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdo4 vss off4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends rc_dac
