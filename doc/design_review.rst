Design review
=============

The architecture was reviewed before any design work, by reading and hand calculation only, against the specification. Each finding below gives the case that fails, its severity, the change made to the plan and the test or run that covers it. Two further cases were found by a second reading of the plan (R1 and R2). No limit was eased.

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
     - Gate line kept to 118 units of 0.5/4 um. The recorded DAC settling run from code 31 to 32 shows a gate-line time constant of 2.2 ns (tt) and 1.8 ns (ss_cold), and 0.24 % of frequency error 50 ns after the step. vdd33 and the bias come up before the core ramp in the startup bench.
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
