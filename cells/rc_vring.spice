* rc_vring: the ring's rail, a thick-oxide follower from vdd33 set by the reference plus a replica of its own vgs

.subckt rc_vring vg vref pbias vring vdd_low vdd vdd33 vss

* replica and follower at one current density, 1.25 uA a um of width, which the follower meets at 31 uA, near the
* rail's load at 1.5 V control. A 50 um follower held the level better across the load, but its gate-source
* capacitance kicked vg and, through the replica, the slow reference network, so the rail took 56 ns to settle
* after a code step and its ripple doubled
xreplica vg vg rcopy vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfollower drain vg source vss sg13_hv_nmos w=25u l=1u ng=4 ad=4.25p as=7.14p pd=28.4u ps=40.72u

* inrush limit, about 160 uA at tt while the rail charges at enable, and 0.2 V of drop at the rail's 40 uA, which
* leaves the follower in saturation at vdd33 3.0 V. Without it the follower drew 1 mA from vdd33 on the vdd ramp.
* With 1.5 V across it the device alone carries 162 uA at tt, 143 uA at ss_cold and 243 uA at ff_cold
xlimit drain vss vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* the enable switch's drop copied at the replica's density, always on
xcopy rcopy vdd33 rtop vss sg13_hv_nmos w=1.6u l=0.5u ng=1 ad=0.54p as=0.54p pd=3.88u ps=3.88u

* level, 65 mV above vref at the replica's 1.25 uA and 27 C (200 squares), so the rail stays above 1.09 V at 2.0 V
* control with slow devices at -40 C, where the follower's vgs is largest. The drop rises with temperature like the
* replica's current, against vref, which falls
xlevel rtop vref vss rppd w=0.5u l=100u b=0

* gate capacitor, five times the follower's gate-source capacitance, so that a load step on vring moves vg, and
* through the replica the slow reference network, by a fifth of what it would
xhold vg vss cap_cmim w=11.5u l=11.5u

* enable from vdd
* The switch sits between the follower's source and vring, and the follower's drain stays up. With vdd off and
* vdd33 in its range the rail is cut off and bled to ground, so thin-oxide devices never see vdd33. On a slow
* vdd33 ramp when hot the detector can lag while vdd33 passes mid-range, and the switch then lets vring rise
* toward its level for that part of the ramp. A switch in the drain let the drain jump from ground to vdd33 at
* enable and kick vg up through the follower's gate capacitance, and the rail peaked at 1.43 V on the vdd ramp
xsense vdd_low vdd vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* the detector's pull-up takes its gate from vg, fully on until the reference runs. On pbias its gate-drain
* capacitance kicked the core as vdd_low fell at enable, and vref rose 1.3 % for about a microsecond. It is short
* so that its gate, tied to vdd33 through its channel, loads vg little on a vdd33 ramp
xpullup vdd_low vg vdd33 vdd33 sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvp vdd_up vdd_low vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn vdd_up vdd_low vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xswitch source vdd_up vring vss sg13_hv_nmos w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=45.4u ps=60.6u

* bleed, on while vdd is off, so that the rail falls to ground once the switch opens. With its gate on vref the rail's
* step at enable coupled into vref, 1.4 % for a nanosecond
xbleed vring vdd_low vss vss sg13_hv_nmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* 1.35 pF holds the ripple at the calibrated code near 4 mV, 0.4 % of the rail, against the five nodes' charge
xcap vring vss cap_cmim w=30u l=30u
.ends rc_vring
