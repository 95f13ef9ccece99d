Design review
=============

The architecture was reviewed before any design work, by reading and hand calculation only, against the specification. Each finding below gives the case that fails, its severity, the change made to the plan and the test or run that covers it. Two further cases were found by a second reading of the plan (R1 and R2), four by a review of the first design, each run or read on that design (R3 to R6), two by the logic bench around the model and the logic's flow (R7 and R8), five by a review of the signed-off design with runs at points that the project did not run (R9 to R13), three by a reading of the track-mode plan (E2, E4 and E5), and ten by a reading of the plan beyond the specification with runs on a schematic copy (R14 to R23), and four by a reading of the ring-rail landing with short runs on a copy of it (R24 to R27), and one by runs of the logic and the macro at points that no bench reaches (R28). No limit was eased. R16 and R19 to R21 are covered by the ring rail. R14 and R22, and R21's finger drains, are covered by spread spectrum, which is not built yet. R25 belongs to the sleep mode, which is not built yet either.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With 8 fF ring nodes and 10 uA the ring runs near 208 MHz, and at the slowest ring gain the DAC cannot reach 250 MHz.
     - serious
     - Budget re-based on the stage-delay table. The stage carries 3 to 4 fF of its own, so the schematic carries 2 fF of estimated wire per node and isum is near 12.5 uA at 250 MHz (typical).
     - stage-delay table; rows cal_freq, tune_low, tune_high at every corner
   * - DR2
     - At ss_hot the control range misses 200 MHz at 1.0 V and 300 MHz at 2.0 V by a few MHz.
     - serious
     - V-to-I degeneration lowered to 60 kOhm of rppd, so that by hand estimate each half-volt moves isum by more than a quarter of its value at the slow corners. The DAC step is 0.2 uA and its base 1 uA so that the fast corner still trims.
     - rows tune_low, tune_high, tune_monotonic at every corner
   * - DR3
     - The ring speeds up when hot, so a V-to-I biased below its zero-TC point adds to the drift.
     - serious
     - K(T) read from the stage-delay table first. The V-to-I device runs just above its zero-TC current density, so its current falls slightly when hot, and rppd's positive coefficient adds to that.
     - stage-delay table (K(T) columns); rows drift, drift_stretch
   * - DR4
     - A ring that is not yet running, or not at all, is counted as slow, the top bit is kept and done still rises.
     - serious
     - Trials counting under 16 are repeated with done held low. Runs start from ramped supplies or an initial condition on one ring node.
     - logic test cases with a late ring and with no ring; the calibrate bench's start
   * - DR5
     - The DAC gate line, charged by the bench bias alone, settles too slowly for one reference cycle of settle and for the startup row.
     - serious
     - Gate line kept to 103 units of 0.5/4 um (a 40-unit reference and 63 bit units). The recorded DAC settling run from code 31 to 32 on the present DAC (``signoff sim signoff/ringclock.toml dac_settle``, extracted rc_core) shows a gate-line time constant of 2.13 ns at tt and 2.01 ns at ss_cold, and 0.24 % and 0.19 % of frequency error 50 ns after the step. vdd33 and the bias come up before the core ramp in the startup bench.
     - row startup; recorded DAC settling run from code 31 to 32
   * - DR6
     - Several hundred PSP103 instances over 4.5 us push the calibrate runs past the CI budget.
     - serious
     - Each DAC bit is one kit device with m = 2^k, runs go from reset release to 25 periods after done, mismatch rows take 16 samples, and the integration uses gear at the default reltol.
     - timing of a 200 ns slice in the design notes; each bench's CI time in the README
   * - DR7
     - The planted fault of the DAC's top bit at half weight fails no tune row, because the search lands on another code of the same current.
     - serious
     - The fault names model_agreement. The half-ratio vbp fault names tune_high and cal_freq.
     - pending: both faults wait for the model
   * - DR8
     - A dummy switch gated from vdd33 leaves a gain error against 1.2 V unit switches, and an unswitched base draws current with vdd off.
     - minor
     - Reference dummy and base switches are driven from vdd.
     - recorded supply-order runs
   * - DR9
     - A standard-cell clock tap on one ring node breaks the equal node loads.
     - minor
     - The logic is clocked from clk_out through a kit input cell.
     - calibrate deck
   * - DR10
     - d_cosim draws no current, so the power row leaves out the logic.
     - minor
     - The datasheet adds the flow's power report for the logic and says so.
     - pending: waits for the flow
   * - DR11
     - done crossed unsynchronised into the clock gate's enable.
     - minor
     - A two-flop copy of done in the ring domain drives the gate.
     - logic test; logic_reset row (pending)
   * - DR12
     - Treating the two clocks as related times the count bus against a near-zero edge separation.
     - minor
     - ring_clk constrained at 2.7 ns, the clocks asynchronous, bounded delay on the synchroniser and count bus.
     - rows flow_setup, flow_hold (pending)
   * - DR13
     - The V-to-I gate voltage at ss_cold is about 0.1 V higher than the plan assumed.
     - minor
     - The trim budget uses swept table values (gm/ID tables of sg13_hv_nmos at ss, tt and ff).
     - device tables; rows cal_freq and tune_low at ss_cold
   * - R1
     - A ring that starts partway through the first count window counts above 16 but low, so bit 5 is kept and the output ends 30 % high.
     - serious
     - Before bit 5, windows at code 32 are run and discarded until one reaches 16 counts, so the first trial always sees a ring that ran a whole window. The normal sequence grows from 62 to 72 reference cycles (done near 3.6 us).
     - logic test case with the ring starting 100 ns into the first window; row done_time
   * - R2
     - The counter reads f times 400 ns only to within one count, so the logic can freeze either of two codes, and the tune bench swept only one.
     - minor
     - The tune and drift benches run the search with the count rounded down and up, sweep every code either gives and report the worst.
     - rows tune_low, tune_high, tune_monotonic, drift
   * - R3
     - The tune rows held only on the 2 fF estimate. With 3 fF a ring node the tune bench at ss_hot re-trimmed to code 39 and gave 207.6 MHz at 1.0 V and 291.7 MHz at 2.0 V, because every extra fF is paid in DAC current, which shrinks the V-to-I's share, while the ring's f(I) flattens at 1.08 V. The V-to-I slope was 9.2 uA/V (ss_hot) and 10.8 uA/V (ss_cold), not the 12 uA/V stated.
     - serious
     - Ring switches doubled to 2/1 um with starving devices at 6/3 um (f goes as I^0.81 rather than I^0.73 at ss_hot), V-to-I 2/1 um on 46 kOhm, DAC step 0.25 uA from a 40-unit reference with a 0.5 uA base. The slope stated in cells/rc_vtoi.spice is taken from the simulation. Three attempts are recorded in the design notes.
     - make margin on the extracted core at every corner; rows tune_low, tune_high, cal_freq on the extracted core
   * - R4
     - The buffer's first stage and its four dummies hung on the ring nodes from outside rc_core, so their routes would be in neither the extraction nor any estimate once the core was extracted.
     - serious
     - Each ring stage holds its own tap inverter and only the n1 tap leaves the core. The extracted netlist holds every ring-node load, and the remaining estimates (tap route 3 fF, isum 10 fF) are named.
     - signoff extract of rc_core, node by node in the design notes; lvs of rc_core
   * - R5
     - done rose 3.56 us after release against 4 us, so one repeated 0.5 us trial would fail the row, and the first window was discarded even when the ring was already running.
     - minor
     - A first window that opened on a ring already running (edges seen while the counter was held clear) is the top bit's trial, so done rises on reference edge 62, about 3.06 us after release. The logic test times its cases from reset release.
     - logic test cases h1_running and h2_settle; row done_time
   * - R6
     - The jitter estimate ran at code 32 on an ideal bias with a noiseless 100 MOhm, rc_dac had an unused vdd33 port, and the decks held their own supply values, so a deck run by hand ran silently at 1.2 and 3.3 V.
     - minor
     - The jitter bench runs the trim search first and takes the same PMOS-mirror bias and 1 kOhm control source as the other benches, with their noise. The port is removed. The decks hold no supply values, and the project's own runs read the corners from the locked limits file, which signoff reads too.
     - row jitter (stretch); tests of the corner reader
   * - R7
     - A reference clock that stops inside a count window stretches the window while the ring keeps counting, so the counter fills and the bit under trial is cleared. At the model tables' ff_cold corner the code fell from 11 to 7, 5.9 % low.
     - serious
     - A trial whose count reaches 255 is no measurement and is run again, as a dead trial is. A ring above 637.5 MHz, which this macro cannot reach, now leaves done low at code 32. A stop short enough to leave the count under 255 (about 0.6 us at 250 MHz) can still move the code, which the datasheet states.
     - logic bench cases reference_stop_settle and reference_stop_window; logic test case a10_saturate
   * - R8
     - The flow's power report gave 147 uW for the logic after done, against about 15 uW in the plan, because the ring-domain synchronisers and the clock tree's branch to them ran at 250 MHz and every reference-domain register stayed clocked. Beside the 216 uW of the transistors that is over the 300 uW power limit.
     - serious
     - Every ring-domain register sits behind the counter's clock gate, and the reference domain has a gate of its own, shut by done. After done only the two gates see their clocks, 4.4 uW in the flow's estimate.
     - the flow bench's power figures; row logic_reset on the mapped netlist; logic bench
   * - R9
     - With fast devices at 1.08 V, vdd33 3.0 V and 125 C, 16 mismatch samples at code 0 and 1.5 V gave a mean of 231.0 MHz and a sigma of 8.1 MHz, so a die about 3.3 sigma fast could not trim down into the 3 % window. Most of the spread came from the ring's bias diodes, which every stage shares.
     - serious
     - The ring's diodes and vbp copy are each two series pairs of units equal to the starving devices, four units' area, the V-to-I device is 4/2 um, and the DAC has no base current. Mean plus three sigma at code 0 there is 235.6 MHz, and mean minus three sigma at code 63 at ss_cold with 1 fF more a node is 291.5 MHz.
     - rows trim_floor and trim_ceiling (16 samples, statistic 3sigma); make margin; make crossings
   * - R10
     - At a held code the output moves with the core supply, by -0.42 per volt at tt, -0.75 at ff_cold and +0.62 at ss_cold in the model tables, and nothing stated it.
     - minor
     - Measured on transistors at every corner at the calibrated code and stated in the datasheet. The ring now runs on a rail regulated from vdd33 (R16).
     - row supply_pushing, at most 1 % per 100 mV (pushing bench)
   * - R11
     - With the code frozen the clock drifts 17.1 % at ss and 9.3 % at ff over -40 to 125 C, and a reset, the datasheet's cure, restarts the search at code 32 with the clock running.
     - serious
     - Track mode (pin track): after done the logic counts one window of 32 reference cycles every 1024 cycles and steps the code by one after two windows on the same side of the band, so the code follows temperature without a new search. Through the model the clock stays within 1.28 to 1.71 % of 250 MHz over a -40 to 125 C ramp at 50 C per ms at the four corners' tables with temperature sets, where the frozen code moves by up to 15.3 %.
     - row track_error at every corner's table (track bench); the track cases of the logic test and the logic bench; fault track_step_reversed
   * - E2
     - Track mode with the reference domain clocked between windows costs about 50 uW, and the counter's clock gate cannot reopen once done_sync is set behind it.
     - serious
     - The reference domain is gated between windows and only the interval counter runs, behind a third gate. track_trial reopens the counter's gate from the reference domain two cycles before count_clear releases the counter and shuts it two cycles after the counter is held clear again. The logic draws 42.7 uW in track mode (flow bench, typical Liberty), and the transistors with it 249.8 uW at tt.
     - goal power_track_uw (row power plus stretch row logic_power_track, at most 300 uW); the idle-clock checks of the track cases
   * - E4
     - Two track windows take about 106 us, which the whole circuit cannot show in CI.
     - minor
     - The interval is the RTL parameter TRACK_INTERVAL. CI shows track mode through the model (track bench, logic bench), and a recorded co-simulation at tt with a short interval shows a track step on transistors.
     - track bench; ``make track-cosim`` (recorded in the design notes)
   * - E5
     - Tracking steps across code 32, where all six trim switches toggle with the clock running.
     - minor
     - The six trim bits leave one register. A transistor run of the step from 31 to 32 and back at ss_cold, with the bits skewed either way, gives the longest and shortest period around it.
     - ``make dac-step`` (recorded in the design notes)
   * - R12
     - The logic bench and the model records read the committed model tables, so with the DAC's top bit at half weight model_agreement failed while logic_bench still passed on the old tables.
     - serious
     - The model bench compares the table it builds at each corner with the committed one, value by value against its column's full scale.
     - row model_tables at every corner; fault dac_top_bit_tables
   * - R13
     - At ss_cold, code 33, 16 mismatch samples gave a duty cycle of 50.6 to 53.9 % (mean 52.0 %, sigma 1.03 points), so mean plus three sigma lay past 55 %.
     - serious
     - The taper's first stage is 0.6/0.4 um, which loads the core's tap inverter less and centres the corners. Mean plus three sigma at ss_cold is 53.63 % (16 samples at each sample's own code), met with 2.5 % of the limit to spare, named as a risk in the design notes.
     - row duty_spread (ss_cold, 16 samples, statistic 3sigma); rows duty and duty_mismatch
   * - R14
     - The spread-spectrum fingers cannot sit beside the ring's diode. The smallest finger with the unit's threshold adds 50 % to the diode and drops the frequency by about 28 %, and a shorter or narrower finger copies another threshold and brings back the shared mismatch that trim_floor removed.
     - serious
     - The modulation moves the transfer mirror's ratio instead, with fingers built of the mirror's own unit (R22).
     - not built: spread spectrum (depth rows at every corner, trim_floor and trim_ceiling at mid-scale, the spectrum through the model)
   * - R15
     - The model took each block's temperature dependence as a straight line from steps of 10 C about its table's temperature, and read +2.9 % at 125 C at tt, +3.1 % at -40 C at ss_hot and +5.1 % at 125 C at ff_cold against the transistors' record of the code held from 27 C.
     - serious
     - Each corner's table holds the blocks' rows at -40, 27 and 125 C, and the model passes a parabola through them. The model now lies within 0.07 to 0.43 % of the whole circuit at -40, 75 and 125 C, and its frozen-code drift within 0.04 points of the transistors' record.
     - rows model_temperature and model_temperature_tables at every corner (model_temperature bench)
   * - R16
     - At a held code the clock moves with the core supply, by -6.05 % per 100 mV at tt, +5.01 % at ss_cold and -9.00 % at ff_cold (worse side inside the supply range), because the ring's current comes from the vdd33 domain while its charge per edge follows vdd. A rail regulated down from vdd would cost tune_high's margin at ss_cold.
     - serious
     - The ring, its bias and its taps run on vring, a thick-oxide follower from vdd33 set by a bandgap reference and a replica of its own gate-source voltage. The buffer stays on vdd.
     - rows supply_pushing and supply_pushing_vdd33 at every corner, at most 1 % per 100 mV (pushing bench); every tune and drift row; ``make margin``
   * - R17
     - The pushing figure was the change across vdd 60 mV either side, which at ss_hot cancels the two sides, and whose outer point lies outside 1.08 to 1.32 V at the slow corners and at ff_cold.
     - minor
     - The pushing bench takes the worse one-sided slope with both points inside the supply range, against vdd and against vdd33.
     - rows supply_pushing and supply_pushing_vdd33 (pushing bench); tests/test_pushing.py
   * - R18
     - The clean-clone CI run took 34 minutes on 8 cores against an aim of 30, and every later part adds runs.
     - minor
     - Each new part brings its bench time, the README's bench table gives each bench's time from the CI log, and the whole run stays within 40 minutes on 8 cores.
     - the run-time lines that ``make signoff`` prints after each configuration, in the CI log
   * - R19
     - A ring rail set by the bench bias through rppd spreads from 0.89 to 1.12 times its setting over the passive corners, so trim_floor and tune_high fail at the passive crossings.
     - serious
     - The rail is set from a bandgap on the kit's pnpMPA (rc_bgr), whose level is a ratio of rppd resistors, and the rail's window is held at 1.05 to 1.32 V.
     - rows rail_low and rail_high at the four corners and at ss and ff with bcs and wcs passives, cold and hot, at 1.0, 1.5 and 2.0 V control (rail bench, signoff/rc_vring.toml); row trim_floor; tune at the slow crossing with bcs passives (``make crossings``)
   * - R20
     - With every ring current from vdd33 the transistors draw 300.1 uW at tt with the rail at 1.20 V, before the reference's own branch.
     - serious
     - The vbp copy leg at a quarter of iring as one stack of four units each side, the reference at 1.86 uA, the buffer's last stage at 6/3 um, and the logic's interval counter behind a second clock gate.
     - row power and goal power_track_uw at tt (calibrate and flow benches)
   * - R21
     - With vdd off a reference copy tied to ground put the rail at 2.04 V, a copy switched from vdd let it peak at 1.31 V on the vdd ramp, and a finger's thick-oxide drain with its switches off floats to vdd33.
     - serious
     - The rail's path is enabled from vdd by a switch between the follower's source and vring, the follower's drain current is limited to about 160 uA (143 to 243 uA over the corners, operating points of the device alone), the rail has a bleed, and with vdd off the rail is held at ground. The reference runs from vdd33 and is settled when vdd arrives.
     - rows vring_peak_vdd33_first, vring_peak_vdd_first and vring_vdd_off at every corner (sequence bench); the finger drains are not built (spread spectrum)
   * - R22
     - Mirror fingers of one long length do not scale by their width: against the 8/2 um diode a 0.3/6 um finger is 9 to 33 % off its share over the corners.
     - serious
     - The mirror's diode and fixed output are drawn as 0.5/2 um units, and each finger as a series stack of the same unit.
     - not built: spread spectrum (DC run of each finger at every corner, depth rows)
   * - R23
     - Tripling the model bench's core runs for -40, 27 and 125 C, with both DAC fault entries rerunning that bench at every corner, would take the CI run near 50 minutes.
     - minor
     - The temperature sets come from the model_temperature bench, which no fault names, and the block runs' core transients are 90 ns instead of 140 ns, which moves a table by 0.0033 % of full scale at tt.
     - the fault list in signoff/ringclock.toml; the CI log
   * - R24
     - A vdd33 ramp of about 1 us took vref to 1.280 V against 1.083 V settled and vring to 1.373 V at tt and 1.442 V at ff_cold, above 1.32 V for up to 454 ns. The benches' 100 ns and 20 us ramps missed it. The reading blamed the start-up's kick capacitor, but a reproduction showed that the pull-up, whose gate sat on the core's NMOS gate line, coupled the ramp into the core (about 450 nA on a 1 us ramp).
     - serious
     - The start-up feeds the NMOS gate line through a small switch from a limited current, and the switch opens once a copy of the core's own current outweighs a copy of the gate line's, so the injection ends on the core's current whatever the ramp. A capacitor from vdd33 to the core's resistor node cancels the ride of the gate line on slow ramps. In the rail cell the detector's pull-up takes its gate from vg and the bleed from the detector, so that the rail's enable no longer kicks the reference. The start-up now takes up to 2.3 us, so the datasheet asks for that time between vdd33 and the release of rst_n, and the calibrate and startup benches start with vdd33 settled.
     - rows reference_ramp_overshoot, ramp_vring_peak_vdd_first and ramp_vring_peak_vdd33_first at every corner (reference_ramps bench, vdd33 ramps of 0.1, 0.3, 1, 3, 10 and 20 us in both supply orders); vring_peak_vdd33_first with a 10 us vdd33 ramp on the whole macro; the whole macro with vdd first on a 10 us vdd33 ramp as a recorded run (``make sequence-slow``)
   * - R25
     - A wake from sleep that releases the DAC's reference, the V-to-I, the bits and the rail at once runs the ring up to 2.3 times fast, with pulses down to 21 % of a period.
     - serious
     - The wake is to be ordered: the reference and the V-to-I first, the bits and the rail once the gate line is back at its level.
     - not built: the sleep mode (wake bench with rows on the shortest pulse and on the periods' departure)
   * - R26
     - A DAC reference switch on vdd33 makes the DAC's gain follow vdd by 0.79 % per 100 mV at ss_cold, about 0.3 % per 100 mV of clock.
     - serious
     - The reference's dummy switch stays on vdd, matched to the unit switches. A second switch beside it, driven by the rail's vdd33-domain detector, holds the gate line at its level only while vdd is down, so the vdd ramp no longer overdrives every unit.
     - rows supply_pushing and supply_pushing_vdd33 at every corner; the sequence bench's figures of the gate line with vdd off and of the vdd33 surge at the core ramp
   * - R27
     - A clean-clone CI run took 255 CPU-minutes, past the 240 that a 2-core machine has within CI's 120-minute limit, and every later part adds runs.
     - serious
     - The calibrate deck stops 150 ns after done, restores ngspice's trtol that d_cosim lowers, and runs trapezoidal steps of at most 75 ps. The command benches' point transients run trapezoidal steps of at most 50 ps. The DAC fault is one entry, the vbp fault is aimed at the 16-sample code-63 bench, and the slow vdd-first supply case is a recorded run. The README's bench table gives each bench's CPU-minutes.
     - the CPU time that .ci/run prints for ``make check`` (GNU time), and the run-time lines after each configuration
   * - R28
     - A ring counting under 16 cycles in the first window costs two trials, done passing 4 us. A slow, hot vdd33 ramp with vdd off lifts vring.
     - minor
     - Documents narrowed.
     - none, documents only
