* rc_bgr: self-biased bandgap on vdd33 for the ring rail

.subckt rc_bgr vg vref pbias vdd33 vss
* core mirror, 0.25 uA a branch at tt 27 C
* the mirror is 0.5 um wide to halve the gate load on pbias, whose pole sets the core's settling. In strong
* inversion the current mismatch depends on the length alone, so the 10 um length stays
xpa pbias pbias vdd33 vdd33 sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpb ngate pbias vdd33 vdd33 sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* core pair
* 8/4 um keeps the pair in weak inversion and holds its offset near 1 mV, and the sources sit at equal voltage, so
* body effect cancels
xna pbias ngate sense vss sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnb ngate ngate ebase vss sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* vt ln 24 over 0.25 uA, 1287 squares
* the ratio of 24 lowers the core's loop gain, which speeds its settling, and divides the pair's offset gain by 1.5
xr1 sense eptat vss rppd w=0.5u l=643.5u b=0
xq1 vss vss ebase pnpMPA a=2p p=6u
* 24 separate units around xq1, a 5 x 5 common-centroid array
xq2a vss vss eptat pnpMPA a=2p p=6u
xq2b vss vss eptat pnpMPA a=2p p=6u
xq2c vss vss eptat pnpMPA a=2p p=6u
xq2d vss vss eptat pnpMPA a=2p p=6u
xq2e vss vss eptat pnpMPA a=2p p=6u
xq2f vss vss eptat pnpMPA a=2p p=6u
xq2g vss vss eptat pnpMPA a=2p p=6u
xq2h vss vss eptat pnpMPA a=2p p=6u
xq2i vss vss eptat pnpMPA a=2p p=6u
xq2j vss vss eptat pnpMPA a=2p p=6u
xq2k vss vss eptat pnpMPA a=2p p=6u
xq2l vss vss eptat pnpMPA a=2p p=6u
xq2m vss vss eptat pnpMPA a=2p p=6u
xq2n vss vss eptat pnpMPA a=2p p=6u
xq2o vss vss eptat pnpMPA a=2p p=6u
xq2p vss vss eptat pnpMPA a=2p p=6u
xq2q vss vss eptat pnpMPA a=2p p=6u
xq2r vss vss eptat pnpMPA a=2p p=6u
xq2s vss vss eptat pnpMPA a=2p p=6u
xq2t vss vss eptat pnpMPA a=2p p=6u
xq2u vss vss eptat pnpMPA a=2p p=6u
xq2v vss vss eptat pnpMPA a=2p p=6u
xq2w vss vss eptat pnpMPA a=2p p=6u
xq2x vss vss eptat pnpMPA a=2p p=6u

* output branch, five mirror units for 1.25 uA, the budget's rest, which the follower's replica carries
xpout vg pbias vdd33 vdd33 sg13_hv_pmos w=0.5u l=10u ng=1 m=5 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* vref = veb + I r2 with r2/r1 short of zero temperature coefficient, so vref falls 0.4 mV/K (1.083 V at tt, 27 C).
* The rail's replica carries this branch's PTAT current and its level resistor the same current, so vring = vref
* plus a drop that rises with temperature, and the two cancel to 11 mV from -40 to 125 C (rail bench, tt). A
* zero-coefficient vref scaled to 1.1 V by a 4 Mohm divider left the rail 54 mV higher hot than cold, and the
* divider's 1 pF to substrate held the start-up at 2.6 us at ss_hot (1034 squares)
xr2 vref eout vss rppd w=0.5u l=517u b=0
xq3 vss vss eout pnpMPA a=2p p=6u

* start-up
* the pull-up is the only static start-up current (about 40 nA at tt), weakened by its gate on ngate once the core runs
xpull kick ngate vdd33 vdd33 sg13_hv_pmos w=0.3u l=120u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
* the sense device is kept small and grounded, so that kick sits at 0 V once the core runs. A large device on a
* diode let kick creep up for 2 us after start-up and coupled that into ngate, which lifted vref 3 % late
xsense kick ngate vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcup vdd33 kick cap_cmim w=3u l=3u
xinject pbias kick vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends rc_bgr
