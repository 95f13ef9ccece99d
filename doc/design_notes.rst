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
