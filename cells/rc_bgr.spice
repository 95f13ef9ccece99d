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
* about 9 fF, which lifts sense on a vdd33 ramp as much as xna's gate-drain capacitance lifts ngate while pbias
* follows the ramp. Without it the core rode up to 1.4 % high during a 4 us ramp at ff with wcs passives at -40 C.
* A capacitor from vdd33 to pbias helped less and slowed the start
xtrim vdd33 sense cap_cmim w=2.4u l=2.4u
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
* The switch feeds ngate, whose diode and pnp take the current, so the core's current rises through xna and R1 at the
* core's own pace. The copy pulls start up with the core's current and the sense pulls it down with ngate's, which
* includes the injection, so the switch stays closed until the core alone outweighs the sense, and then start snaps to
* vdd33 as the injection and the sense's pull fall together. An injector on pbias passed its current straight to
* vref, and a pull-up gated by ngate coupled the vdd33 ramp into the core, so vref rose 18 % on a 1 us ramp
* about 0.4 uA at ss_hot to 1.2 uA at ff_cold, enough to lift ngate within 0.3 us. 0.3/60 um took 2.7 us to start
* at ss_hot
xlimit feed vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=40u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* small, so that it moves little charge into ngate as it opens
xswitch ngate start feed vdd33 sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* one mirror unit
xcopy start pbias vdd33 vdd33 sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 46 nA at tt, the start-up's only static current, on a pnp of its own so that the core's balance is untouched. A
* 0.5/4 um sense with a 0.3/30 um limit held the switch closed too long at ff_cold (vref 1.3 % high on a 0.1 us ramp)
xsense start ngate esense vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqs vss vss esense pnpMPA a=2p p=6u
* holds start near ground as vdd33 rises, so that the switch closes at power-up while the copy and the sense carry
* nothing
xhold start vss cap_cmim w=2u l=2u
.ends rc_bgr
