* rc_ring: five-stage current-starved ring with its vbn and vbp bias

.subckt rc_ring iring n1 n2 n3 n4 n5 vdd vss

* bias
* diode and vbp copy equal the starving devices, so each stage sinks and sources iring
xdn iring iring vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcn vbp iring vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* stages
x1 n1 n2 iring vbp vdd vss rc_ring_stage
x2 n2 n3 iring vbp vdd vss rc_ring_stage
x3 n3 n4 iring vbp vdd vss rc_ring_stage
x4 n4 n5 iring vbp vdd vss rc_ring_stage
x5 n5 n1 iring vbp vdd vss rc_ring_stage

.ends rc_ring

.subckt rc_ring_stage in out vbn vbp vdd vss
* starving devices at 6 and 3 uA/um for 12.5 uA: vgs 0.42 and 0.54 V (device tables, l 0.5 um),
* which leaves the swing room at 1.08 V; at l 1 um the ring stalled near 300 MHz at ss_hot
xps sp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xns sn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* switch pair, wp = 2 wn; the stage table gives 273 MHz at 12 uA with 4 fF extra and no buffer,
* and with the buffer's dummy and 2 fF of wire the calibrate bench trims to 248 MHz at code 18 (tt)
xpi out in sp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xni out in sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends rc_ring_stage
