Design notes
============

Each entry is a design failure met while the macro was built, with its cause and its fix. Figures name the run that made them. All figures here come from the schematic (estimated wire loads, no extracted layout) unless an entry says otherwise.

Ring too slow for its current budget
------------------------------------

The plan asked for about 12 uA of ring current on nodes of about 8 fF. The stage-delay table (``make tables``, stage.csv, tt 27 C, 1.2 V) shows that each stage already carries 3 to 4 fF of its own gate and junction capacitance, so 8 fF of extra load brings 12 uA down to 159 MHz, and the slow corners cannot reach 250 MHz within 30 uA. The schematic therefore carries 2 fF of estimated wire on each ring node, which stands for the share of the frequency that extraction is expected to remove, and isum is budgeted near 12.5 uA at the typical corner.

Ring saturating at the slow corners
-----------------------------------

The first ring had its starving devices at 1/1 um (NMOS) and 2/1 um (PMOS). Run with an ideal current into its diode (ring alone, buffer and 2 fF loads), it reached only 292 MHz at 30 uA at ss_hot and 314 MHz at ss_cold, so the row tune_high could not be met at any trim code. The cause is the starving devices' overdrive: at 30 uA vbn rose to 0.79 V, which left too little of the 1.08 V supply for the swing, and f rose only as I^0.6 to I^0.7. The starving devices were changed to 2/0.5 um and 4/0.5 um. The same run then gave 413 MHz at ss_hot and 392 MHz at ss_cold, and 241 MHz at 12 uA at the typical corner.

Frequencies read during start-up
--------------------------------

An early run of the whole circuit, started with all nodes at zero, read 278 MHz at trim code 0 from its first 60 ns, against 204 MHz once settled. The mirror's diode gate starts at zero, so the ring sees a large current until the summing node has charged. Every bench now starts either from ramped supplies (calibrate, startup) or from an operating point with one ring node held by an initial condition, and measures only after 30 ns.

Tuning too weak at ss_cold
--------------------------

With 80 kOhm of degeneration, a 0.156 uA DAC step and a base of 16 units, the tune bench at ss_cold calibrated to codes 47 and 48 and gave 206 MHz at 1.0 V and 295 MHz at 2.0 V, missing tune_low and tune_high. Two causes add up there: the V-to-I's share of isum is smallest at that corner (its gate voltage and rppd are both high), and the ring's f(I) is most sublinear at 1.08 V. The degeneration was lowered to 60 kOhm (rppd 0.5 by 118 um), which raises the V-to-I share and its slope, and the DAC was re-based to a 0.2 uA step (50-unit reference) and a 1 uA base, so that the fast corner, where the V-to-I alone nearly reaches the target, still trims. The tune bench then met all three tune rows at tt, ss_hot, ss_cold and ff_cold.

Bench bias above its supply
---------------------------

The first decks fed ibias from an ideal 10 uA source. With vdd off, the DAC's reference has no path to ground (its dummy switch is driven from vdd), so the source charged the gate line to 12 V within 1 us (recorded supply-order run, case a). A real bias source stops at its supply. Every bench now takes its bias from a thick-oxide PMOS mirror on vdd33, whose reference branch has a supply of its own so that it stays out of the power figure. With that source the line rests at vdd33 while vdd is off, and the DAC draws 14 to 20 nA (case f).

The line at vdd33 still overdrives every DAC unit when vdd comes up. The same run shows a surge of about 140 uA on vdd33 at tt and the ring briefly near 350 MHz, until the reference pulls the line back down 80 to 100 ns after the core ramp. This happens inside the ramp and reset, before calibration starts. The startup row counts edges from the end of the ramp, so the surge shortens its figure somewhat but does not bear on its limit. It is left as it is, because a reference path that does not depend on vdd would bring back the gain error of finding DR8.

With vdd up and vdd33 off, the unbiased ring rests at mid-rail and the buffer's first stage and its four dummies draw 30 uA from vdd at tt (case b). The ring starts normally once vdd33 comes up.

Counter not cleared after the ring stops
----------------------------------------

The first logic cleared its ring counter only on ring edges at the start of each window. A ring that stopped after running left its last count in place, and the next trials read that stale count as a running ring, so done rose with a wrong code. The counter is now cleared asynchronously from the reference domain through the settle cycle and released while the synchronised window is still closed. A trial under 16 counts also undoes the decision made just before it, because that window may have been cut short. Two logic test cases cover a ring that stops for good and one that pauses for 2 us.

Run time
--------

A 200 ns slice of the calibrate deck at the typical corner, from 0.5 to 0.7 us with the ring running and the logic counting, took 33 s of CPU time on one core, measured as the difference of two runs ending at 0.5 and 0.7 us, with other simulations sharing the machine. gear integration at ngspice's default reltol was 1.5 times faster than at reltol 1e-4 on the same deck (32 s against 48 s for the first 0.5 us), so every bench uses it. At that setting the tune bench's frequency at its calibrated code agrees with the calibrate bench's within 0.02 MHz at all four corners.

Sizing tables
-------------

``make tables`` sweeps the four devices at -40, 27 and 125 C and the starved stage at its design sizes. At 12 uA and 4 fF of extra load per node, the stage table gives a ring gain of 0.958 at -40 C and 1.038 at 125 C against 27 C at 1.2 V, so the ring alone speeds up by 8 % over the range at fixed current, and f rises as I^0.82 between 8 and 16 uA. The V-to-I device runs near 8 uA/um, just above its zero-TC density of 4 uA/um at l = 1 um, so its gate voltage rises from 0.93 V to 0.98 V over the range and its current falls. With rppd rising 3 %, this cancels the ring's speed-up. The drift bench gives 0.8 % from -40 to 125 C at the calibrated code (tt).
