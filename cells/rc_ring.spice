* rc_ring: five-stage current-starved ring with its vbn and vbp bias

.subckt rc_ring iring tap n1 n2 n3 n4 n5 vring vss

* bias
* each diode is two series pairs of units equal to the starving devices, so the stages still copy iring 1:1
* at the unit's own threshold while these devices, shared by all five stages, get four units' area: 3.2 mV of
* threshold spread a 3/0.5 um unit (kit 3.9 mV um) becomes 1.6 mV, and 1.3 mV a 6/0.5 um pmos unit
* (2.2 mV um) becomes 0.6 mV. Single devices gave a sigma of 3.6 % at code 0 on fast devices at 1.08 V and
* 125 C, the pairs 2.3 % (trim_floor bench, 16 samples, schematic)
xdn1 iring iring dn1 vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn2 dn1 iring vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn3 iring iring dn3 vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn4 dn3 iring vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* vbp copy leg at a quarter of iring, one stack of four units each side, since its current now comes from
* vdd33 through the rail's follower. The stacks keep the unit's threshold and four units' area, so the pmos
* diode still sets the stages' copy at iring
xcn1 vbp iring cn1 vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcn2 cn1 iring cn2 vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcn3 cn2 iring cn3 vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcn4 cn3 iring vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdp1 vbp vbp dp1 vring sg13_lv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xdp2 dp1 vbp dp2 vring sg13_lv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xdp3 dp2 vbp dp3 vring sg13_lv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xdp4 dp3 vbp vring vring sg13_lv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* stages, stage k drives nk
* only the tap of n1 leaves the core, the other four keep every node's load equal
x1 n5 n1 tap iring vbp vring vss rc_ring_stage
x2 n1 n2 t2 iring vbp vring vss rc_ring_stage
x3 n2 n3 t3 iring vbp vring vss rc_ring_stage
x4 n3 n4 t4 iring vbp vring vss rc_ring_stage
x5 n4 n5 t5 iring vbp vring vss rc_ring_stage

.ends rc_ring

.subckt rc_ring_stage in out tap vbn vbp vring vss
* starving devices at 5 and 2.5 uA/um for 15 uA (l 0.5 um). 8/4 um gave the same f(I) exponent at 9 %
* less current but a third more area (stage table, ss, 125 C, 1.08 V, 2 fF)
xps sp vbp vring vring sg13_lv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xns sn vbn vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* switch pair, wp = 2 wn. At twice the first cut's 1/0.5 um its overdrive adds less to the swing as the
* current rises, so f goes as I^0.81 over 8 to 16 uA rather than I^0.73 (same stage table runs)
xpi out in sp vring sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xni out in sn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tap inverter on the stage's own node, small because every fF here is paid in DAC current
xpt tap out vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnt tap out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends rc_ring_stage
