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

With the extracted core in place, the whole calibrate run at tt (reset release to 25 periods after done, 4.1 us) took 489 s in the clean-clone CI run, where eight runs shared eight cores, and 355 to 507 s over all 20 calibrate runs there. The larger ring devices and the extracted netlist made it slower than the 6 to 7 minutes of the first design's schematic on a less loaded machine, and the whole CI run still took 26 minutes. With the model, logic, reset and flow benches and two more planted faults, the clean-clone CI run of commit 14edf1b took 30 minutes: 21 for the spec check of signoff/ringclock.toml and 7 for its three faults, the DAC fault rerunning the model bench at every corner.

Tuning margin against the layout
--------------------------------

The first design met tune_low and tune_high at ss_hot with 3.7 MHz to spare on its estimate of 2 fF of wire a ring node and missed both at 3 fF (review finding R3: code 39, 207.6 MHz at 1.0 V and 291.7 MHz at 2.0 V). Two causes were measured. The ring's frequency rose only as I^0.73 over 8 to 16 uA at ss, 125 C and 1.08 V (stage table), and the V-to-I carried 0.47 of the calibrated isum at ss_hot and 0.43 at ss_cold (exploration sweep of the whole macro, with the tap already inside each stage), so each extra fF was paid in DAC current that does not tune. The design now holds tune_low, tune_high and cal_freq at every corner with 1 fF a node more than the extracted core. Three attempts were made.

The first attempt changed the ring. The stage table (``python3 -m tables.stage --corner ss,125,1.08 --load 2`` with the sizes below) compared stages, each with its tap inverter:

============================================= ================ ==============
Stage (starving P/N, switch P/N, tap P/N, um) f(I) exponent     MHz at 12 uA
============================================= ================ ==============
first cut: 4/2 at l 0.5, 1/0.5, 1/0.5         0.73              232
wider starving devices: 8/4, 1/0.5, 0.5/0.3   0.68              337
wider switches: 4/2, 2/1, 0.5/0.3             0.82              192
both: 8/4, 2/1, 0.5/0.3                       0.80              231
chosen: 6/3, 2/1, 0.5/0.3                     0.81              212
============================================= ================ ==============

Wider starving devices give more MHz per uA through charge sharing from their drain nodes, but that charge does not scale with the current, so the exponent falls. Wider switches need less overdrive, which adds less to the swing as the current rises. The chosen stage needs about 12 % more current than the first cut for the same frequency near 12 uA, which the power budget carries.

The second attempt moved the current split. The V-to-I became 2/1 um on 40 kOhm of rppd, which roughly halved its 1/gm share of the degeneration, and the DAC was re-based to a 0.25 uA step from a 40-unit reference with a 2-unit base (0.5 uA). On the schematic with 2 fF a node the tune bench gave code 29, 172.2 MHz at 1.0 V and 329.4 MHz at 2.0 V at ss_cold. A sweep of the whole macro over trim codes at 1.0, 1.5 and 2.0 V, interpolated between codes (an exploration script that was not kept), gave 182.3 and 320.4 MHz at ss_cold and 174.7 and 319.9 MHz at ss_hot with 3 fF. Once rc_core was drawn, the same sweep on the extracted core with fast devices at 1.08 V, vdd33 3.0 V and 125 C gave 254.2 MHz at code 0. The trim floor was gone there, because that crossing runs the ring fastest for its current (low swing, hot) and gives nearly the largest V-to-I current.

The third attempt raised the degeneration to 46 kOhm. The extracted core then calibrates to code 4 at that crossing (calibrate bench, ``make crossings``), the sweep giving 231 MHz at code 0 there, and `make margin` (tune bench, extracted core, 1 fF more on each ring node) gives:

========== ====== ============== ============== =================
Corner     Code   f(1.5 V) (MHz) f(1.0 V) (MHz) f(2.0 V) (MHz)
========== ====== ============== ============== =================
tt         20     248.95         157.33         340.93
ss_hot     27     249.93         182.44         315.67
ss_cold    41     248.94         188.93         312.51
ff_cold    16     246.63         145.12         358.53
========== ====== ============== ============== =================

The least margins there are 5.5 % below 200 MHz and 4.2 % above 300 MHz, both at ss_cold. Without the added 1 fF, the tune bench on the extracted core at ss_cold gives code 32, 179.46 MHz at 1.0 V and 320.15 MHz at 2.0 V, 7.5 % and 3.6 % inside the 194 and 309 MHz that 3 % of margin asks. No row needed to be declared out of reach.

cal_freq, function_tt and cal_mismatch are met with 1.5 to 3 % to spare at several corners and samples (246.37 MHz at the ff_wcs_cold crossing, 246.84 MHz in a mismatch sample of the CI run, 250.44 MHz against the 257.5 MHz bound at tt). This is the step of the 6-bit trim, 1.0 to 1.5 % an LSB, with the search ending between one LSB low and one count high, and it is named here as a risk rather than mended. A finer step needs a seventh bit.

Raised wire load not reaching the command benches
-------------------------------------------------

The first +1 fF run of the tune bench (``signoff sim ... tune --corner ss_hot --at ring_wire_ff=3``) found code 16, the 2 fF result. The command benches included top/ringclock.spice after signoff's header, so the default ``.param ring_wire_ff`` in that file overrode the header's. The top level is now included first. Decks were not affected, because signoff places its parameters after the deck's.

Ring-node loads outside the drawn core
--------------------------------------

The buffer's first stage and four dummy inputs hung on n1 to n5 from rc_buffer, so once the core was extracted the routes to them would have been in neither the extraction nor any estimate. Each ring stage now holds its own tap inverter (0.5/0.3 um), the five stages are identical, and only the tap of n1 leaves the core. ``signoff extract signoff/rc_core.toml rc_core`` gives this wiring capacitance, every coupling counted on both nets:

========= ============ ==============
Net       Total (fF)   To vss (fF)
========= ============ ==============
n1        4.28         2.01
n2        4.18         1.97
n3        4.12         2.07
n4        4.26         2.69
n5        4.24         2.03
tap       0.76         0.28
iring     8.34         4.24
isum      6.43         0.78
========= ============ ==============

The rest of each ring node's wiring goes mostly to vbp and iring (0.6 to 0.8 fF), vdd (0.4 fF) and the neighbouring nodes (up to 0.23 fF each). The remaining estimates are the tap's route to the taper (3 fF) and isum from the DAC and V-to-I (10 fF), both in top/ringclock.spice.

Although each node carries more than twice the old 2 fF estimate, the extracted core trims within a code of the schematic with that estimate (exploration sweep at ss_cold and 40 kOhm: codes 28 and 29 against 29 and 30). The kit's transistor models lengthen the gate overlap and charge length while pre_layout is 1, as in a schematic, to stand for contact and fringe capacitance. The extraction sets pre_layout to 0 and counts that capacitance with the wiring.

Trim floor and the core bench's current sink
--------------------------------------------

At the crossing of fast devices, 1.08 V, vdd33 3.0 V and 125 C, the core bench first gave 240.8 MHz at its low end of 12 uA, under its own row of 4 % below 250 MHz, while the exploration sweep of the whole macro gave 231 MHz at code 0 there. The bench's current sink was a 4/1 um mirror whose output sat about 1 V above its diode and delivered 5 % more than its reference. The sink is now 8/4 um and gives 227.4 MHz (9.0 %). That crossing is kept as the row core_bracket_fast_hot of signoff/rc_core.toml.

Duty cycle after the smaller tap
--------------------------------

With the 0.5/0.3 um tap driving the taper's first stage at 3/1.5 um, the calibrate bench on the extracted core gave 47.5 % at tt and 47.7 to 49.2 % at the other corners. The tap's edges are slow, so the trip point of that first stage sets the duty. At 1.5/2 um the exploration sweep gave 49.6 % at tt (extracted core, code 14), and the calibrate bench of the clean-clone CI run gives 49.24 to 51.76 % over the corners and 47.62 to 51.13 % over the 16 mismatch samples.

Done margin under one trial
---------------------------

The first calibration logic discarded the first count window at code 32 on every start, so done rose 71 reference cycles (3.56 us) after reset release against the 4 us limit, and a single repeated trial of 0.5 us would have broken it. The ring-domain logic now records whether ring edges arrived while the counter was held clear before the window opened, and the reference domain reads that flag after the window has closed, when it is static. A first window that opened on a running ring is taken as the trial of the top bit, so done rises on the 62nd reference edge, 3.05 to 3.10 us after release in the logic test. A ring that starts early enough to count 16 cycles in the first window still has that window discarded, which brings done to 3.56 us, within the limit. One that starts later, or after that window, costs two trials, because the next live window is then taken as the first and discarded as well, and done rises later than the specification's 4 us, so rst_n must be released with the ring running. Two logic test cases cover a ring already running at release and one that starts 2 ns into the settle cycle.

Crossings of the specification's ranges
---------------------------------------

Each bench that covers the whole circuit (calibrate, tune, startup) and the core's own bench were run once, outside CI, at four crossings that the locked corners do not reach, on the extracted core with the final sizes and the resized taper. ``make crossings`` runs them, each bench at each crossing in its own folder under build/crossings. The supply and temperature crossings move a locked corner with ``--at``, and the two crossings of transistors against passives are corners of benches/crossings/corners.toml, which benches/crossings/ringclock.toml and benches/crossings/rc_core.toml add to the project's configurations.

======================================== ========== ========== ========== ========== ========== ========== ========== ===========
Crossing                                 Code       f (MHz)    Duty (%)   Power (uW) f(1.0 V)   f(2.0 V)   Start (ns) Core (%)
======================================== ========== ========== ========== ========== ========== ========== ========== ===========
ss, 1.32 V, vdd33 3.6 V, -40 C            25         247.98     49.63      252.0      166.96     334.30     82.1       15.4
ff, 1.08 V, vdd33 3.0 V, 125 C            4          249.55     49.84      192.1      128.95     374.37     36.4       9.0
ss with bcs passives, 1.08 V, 125 C       14         249.79     51.01      184.4      155.95     338.60     51.4       9.2
ff with wcs passives, 1.32 V, -40 C       18         250.44     49.24      268.2      153.18     350.40     60.2       12.4
======================================== ========== ========== ========== ========== ========== ========== ========== ===========

Code, frequency, duty and power come from the calibrate bench (done 3.063 us at every crossing), f(1.0 V) and f(2.0 V) from the tune bench at its calibrated codes, the start-up time from the startup bench and the last column is the core bench's bracket. Every row that these benches carry is met there. The core bench's figure at the fast, hot crossing is from its 8/4 um sink, and its first figure there is the subject of the note on the trim floor above.

Real-number model and its agreement
-----------------------------------

model/ringclock_model.sv composes the blocks as the circuit does, f = F_core(M (I_vi(vctrl) + I_dac(code))), with first-order vdd and vdd33 terms, and each function interpolated linearly from a table of that block's own runs (along temperature, see "Model over temperature"). The model bench (benches/model.py) takes the tables at the corner it runs at, in one ngspice run of the V-to-I and the DAC each into a copy of the mirror's diode and of rc_core with its buffer on a forced summing current, and a second run for the terms a step either side (vdd33 0.15 V, vdd 0.05 V). The control grid leaves out 1.5 V and the code grid leaves out code 32. M is the mirror's design ratio of 1, because the core is run from isum and its table already holds the mirror's own error. The DAC's trim inputs are held at the rails by DC sources there, which is what the kit drivers give them at DC. The bench then runs the model in Icarus at code 32 and 1.5 V and the whole circuit at the same point.

================ ============== ============== ==========
Corner           Model (MHz)    Circuit (MHz)  Error (%)
================ ============== ============== ==========
tt               316.35         315.50         0.27
ss_hot           291.78         291.19         0.21
ss_cold          251.73         251.12         0.24
ff_cold          320.78         319.70         0.34
================ ============== ============== ==========

These are the ``make model-tables`` runs of the present circuit (extracted rc_core, schematic V-to-I, DAC and buffer), which also recorded the tables in model/tables that the logic bench reads. Around the model the logic calibrates to codes 15, 20, 32 and 15 (logic bench), the codes of the calibrate bench on transistors.

The first term run moved only the vdd33 source and left the bench bias's reference branch on its own supply, so the two halves of the bias mirror sat 0.15 V apart and the DAC's supply term read 4 per volt. The term run now moves both, as the benches' supply parameter does.

Trim error through the model
----------------------------

``make model-records`` runs the model bench at tt with 16 mismatch samples (``signoff sim signoff/ringclock.toml model --corner tt --samples 16``), divides each sample's block tables by the nominal ones point by point, and applies that spread to each corner's recorded table. model/records.py then calibrates every table through the model in Icarus, the four recorded tables and 64 with a sample's spread, and writes doc/data/model_records.csv.

============ ============ ============== ==============
Corner       Codes        Error min (%)  Error max (%)
============ ============ ============== ==============
tt           14 to 18     -1.65          0.52
ss_hot       18 to 23     -0.97          0.76
ss_cold      30 to 34     -1.04          0.80
ff_cold      13 to 17     -1.83          0.46
============ ============ ============== ==============

These figures are from the tables after the trim-range change. On the tables of the circuit with the ring rail (1ce59e1) the same record gives codes 13 to 17, 19 to 23, 28 to 33 and 6 to 10, and errors of -1.58 to +0.39, -0.77 to +0.84, -1.06 to +0.71 and -1.64 to +0.95 % at tt, ss_hot, ss_cold and ff_cold, with a mean of -0.28 % and a standard deviation of 0.56 %. On the earlier tables, over all 68 calibrations the error against 250 MHz has a mean of -0.31 % and a standard deviation of 0.54 %, and done rises 3.062 us after release in each. Before that change the same records gave a mean of -0.22 % and a standard deviation of 0.57 % (-1.59 to +0.92 %). The calibrate bench's 16 samples on transistors lie between -1.36 % and +0.25 % in the clean-clone CI run of f8bf855. The model bench's own comparison with the whole circuit is not a test in a mismatch run, because the block decks and the whole-circuit deck draw their mismatch for different instances. In this run it gave 0.52 to 7.7 %, and the row model_agreement is judged at the four corners without mismatch.

Reference clock stopping inside a count window
----------------------------------------------

The logic bench's case with the reference stopped for 2 us inside the bit-3 window failed at ff_cold on the first model tables: the ring kept counting, the counter filled at 255, and the bit was cleared, so the code fell from 11 to 7 (235 MHz). A full counter is now taken as no measurement and the trial is run again. The logic test's case of a 650 MHz ring, which had expected code 0, now expects done to stay low at code 32, because a count that fills the counter cannot be told from a stopped reference. A stop that leaves the count under 255 (shorter than about 0.6 us at 250 MHz) can still move the code, and the datasheet states it.

Logic power after done
----------------------

The flow's first power report gave 434 uW for the logic while calibrating and 147 uW after done, where the plan had 15 uW. After done, the ring-domain reset and done synchronisers, the clock gate and the clock tree's branch to them still ran at 250 MHz, and every reference-domain register stayed clocked at 20 MHz. Every ring-domain register now sits behind the counter's clock gate, and the reference domain has its own gate, shut by done. Each gate's enable comes from behind it, so it stays shut until reset clears done and done_sync asynchronously. The flow bench now gives 360 uW while calibrating, for about 3 us, and 4.4 uW after done (typical Liberty, the activities stated in flow/power.tcl). A clock tree of sg13g2_buf_2 rather than the default buf_4 took the first done figure from 178 to 147 uW.

Logic flow
----------

flow/run.sh takes rc_cal through the kit's stock OpenROAD flow for ihp-sg13g2 in 79 s on two cores: 176 cells, 60 % utilisation on a 110 um die (the stock power ring needs the room). Timing is read back on the final database with one Liberty corner loaded at a time and the SDC's 5 % derate, so the flow bench gives 0.41 ns of setup slack (slow corner, count bus into trim) and 0.062 ns of hold slack (fast corner, the window synchroniser, with 0.05 ns of hold uncertainty). OpenSTA drops every path between asynchronous clock groups, set_max_delay included, so the groups use -allow_paths and each crossing has its own 2.7 ns bound and a hold false path. set_case_analysis on a gate's enable crashed report_power, so the done state is modelled by zero activity on the gated clocks. The platform takes the mapping target from the SDC's first period, which is the 50 ns reference, so ABC_CLOCK_PERIOD_IN_PS is set to 2700.

Model in Icarus
---------------

Icarus 13 has no associative arrays, and a case statement on strings failed at run time, so the model's table reader uses plain comparisons and a fixed list of required lines. $value$plusargs with %f took a non-number as 0 with a warning only, so +temp and +vctrl are read as text and must parse as one number. Reading done in the time step of its rising edge gave done one reference cycle late, so the logic bench stamps done in its own process.

Sizing tables
-------------

``make tables`` sweeps the four devices at -40, 27 and 125 C and the starved stage, each stage with its tap inverter, at the sizes of cells/rc_ring.spice. With 2 fF of extra load a node at 1.2 V, the stage table gives a ring gain at fixed current of 0.978 at -40 C and 0.990 at 125 C against 27 C at 12 uA (0.974 and 1.001 at 16 uA), so the ring alone moves by under 3 % over the range. The first cut moved by 8 % there. f rises as I^0.90 between 8 and 16 uA at tt and 1.2 V, and as I^0.82 and I^0.83 at ss with 1.08 V at 125 and -40 C. The V-to-I device runs near 4.5 uA/um at 1.5 V, just above the zero-TC density of 4.0 uA/um at l = 1 um (ztc_hv_nmos.csv, tt), so its current falls slightly when hot. The drift bench gives 2.04 % from -40 to 125 C at the calibrated code (tt, extracted core, ``signoff sim signoff/ringclock.toml drift --corner tt``).

Trim range under mismatch
-------------------------

The calibration stays inside the 3 % window only while code 0 runs below 257.5 MHz and code 63 above 242.5 MHz on every die. With fast devices at 1.08 V, vdd33 3.0 V and 125 C, the signed-off design gave 215.5 to 243.9 MHz at code 0 and 1.5 V over 16 mismatch samples (mean 231.0 MHz, sigma 8.09 MHz), so mean plus three sigma was 255.2 MHz and a die about 3.3 sigma fast could not trim down into the window (trim_floor bench, extracted core). The rows trim_floor and trim_ceiling now hold both ends to four sigma: mean plus three sigma at code 0 on that crossing at most 250 MHz, and mean minus three sigma at code 63 at ss_cold with 1 fF more on each ring node at least 250 MHz, each over 16 fixed-seed samples of one short transient at a fixed code (benches/trim.py).

Two causes added up. Most of the spread was shared by all five stages: the ring's diode xdn sets vbn for every starving NMOS, and the copy xcn with the diode xdp sets vbp for every starving PMOS, each a single 3/0.5 or 6/0.5 um device with 3.2 mV (NMOS) and 1.3 mV (PMOS) of threshold spread by the kit's coefficients. Copies of the design on the schematic at that crossing showed it (exploration runs of the trim_floor bench, 16 samples each, not kept): the sigma was 3.6 % of the mean as drawn, 1.8 % with the three bias devices ten times larger in W and L, and 3.4 % with the transfer mirror ten times larger. The second cause was the DAC's 0.5 uA base, which put code 0 about 3.5 % higher than the V-to-I alone.

The bias devices are now each two series pairs of units equal to the starving devices. The pairs give the same W/L as one unit, so the stages still copy iring 1:1 at the unit's own short-channel threshold, while four units' area halves the spread that every stage shares (1.6 mV for the NMOS diodes and 0.6 mV for the PMOS one). A longer single device would cut the spread as well but copy a different threshold into the short starving devices: the exploration copy with ten times the length ran the ring 37 % slower at code 0. The V-to-I device went from 2/1 to 4/2 um, which keeps its W/L and halves its own spread, because at code 0 it carries the whole current. The DAC's base was removed, so every calibrated code rises by about two. rc_core now has a bias block of eight NMOS and four PMOS units left of the ring (37.4 by 22.2 um), drawn by layout/rc_core.py. ``signoff extract signoff/rc_core.toml rc_core`` on the redrawn core gives 4.12 to 4.27 fF of wiring a ring node, as before, and 11.8 fF on iring, against 8.3 fF, from the longer bias lines. On the schematic at the crossing the sigma fell from 3.6 to 2.3 % of the mean.

On the extracted core the first attempt met both rows:

============ ================================ ========== =========== ======================
Row          Point                            Mean (MHz) Sigma (MHz) Mean -/+ 3 sigma (MHz)
============ ================================ ========== =========== ======================
trim_floor   code 0, ff, 1.08 V, 3.0 V, 125 C 219.5      5.59        235.6 (limit 250)
trim_ceiling code 63, ss_cold, 1 fF a node    311.3      6.59        291.5 (limit 250)
============ ================================ ========== =========== ======================

These are ``signoff sim signoff/ringclock.toml trim_floor --corner ff_cold --at vdd=1.08 --at vdd33=3.0 --at temp=125 --samples 16`` and the same of trim_ceiling at ss_cold with ``--at ring_wire_ff=1``. A sigma from 16 samples is itself uncertain by about a fifth, and with a sigma a fifth larger the floor would still lie 4 % under its limit. The ceiling has more room than the floor, so the window could move further up only by cutting the V-to-I share, which the tune rows need.

Duty cycle spread at ss_cold
----------------------------

With the taper's first stage at 1.5/2 um, 16 mismatch samples at ss_cold and code 33 gave a duty cycle of 50.6 to 53.9 % (mean 52.0 %, sigma 1.03 points), so mean plus three sigma lay past 55 %. The duty at each node of the path shows the cause (16 samples at the nominal code, extracted core, a probe script that was not kept). n1 itself spreads by 0.36 points and the core's tap inverter by 0.94 points, because its 0.3/0.13 um NMOS has about 20 mV of threshold spread and switches on n1's slow edges. The first stage adds 0.20 points and the last stage 0.07. A larger first stage loads the tap and slows its edges, so 3/4 um raised the sigma to 1.15 points.

The first stage is now 0.6/0.4 um. The smaller gate lowers the tap inverter's share, and the width ratio centres the corners, whose nominal duty is 49.17 % (tt), 49.76 % (ss_hot), 50.61 % (ss_cold) and 48.96 % (ff_cold) in the duty bench. The row duty_spread holds the duty at ss_cold to mean and three sigma inside 45 to 55 % over 16 samples, each at the code of its own trim search (benches/duty.py). It gives a mean of 50.56 % and a sigma of 1.02 points there, 47.49 to 53.63 % at three sigma, and at tt 49.12 % with 0.90 points, 46.41 to 51.83 %, every sample between 47.31 and 50.50 % (``signoff sim signoff/ringclock.toml duty --corner ss_cold --samples 16``, and the same at tt).

The row is met with 1.37 points to spare at ss_cold, 2.5 % of its limit, and the tt spread keeps 1.41 points to 45 %. This is named as a risk. The remaining spread is the core's tap inverter, which the buffer cannot reduce further, and two attempts there cost more than they gained (duty bench at code 32 and ss_cold, 16 samples, and the tune bench at ss_cold with 1 fF more a node, each on an exploration copy of the core):

============================================ =========== ================= ======================
Tap inverter P/N (um, l 0.13 um)             Duty sigma  Duty mean (%)     f(2.0 V), +1 fF (MHz)
============================================ =========== ================= ======================
0.5/0.3, as drawn, first stage 0.6/0.4        1.01        50.58             311.87
0.5/0.45, first stage 0.6/0.4                 0.88        48.53             309.86
0.5/0.45, first stage 0.5/0.5                 0.89        50.93
0.75/0.45, first stage 0.6/0.4                0.86        50.35
============================================ =========== ================= ======================

A wider tap NMOS cuts the sigma by an eighth, but once the mean is centred again the upper three-sigma bound stays near 53.6 %, and the extra gate on every ring node takes 2 MHz of tune_high's margin at ss_cold. The cure is a tap that takes more area for its threshold without loading the ring node, which belongs with the next change of the drawn core.

Supply pushing
--------------

At a held code the ring's frequency moves with the core supply. The ring is fully starved from the vdd33 domain, so its current does not follow vdd, while the charge per edge follows C vdd, and at ss_cold the starving devices run out of headroom at 1.08 V, so the sign turns there. The tune bench first took the change across vdd 60 mV either side of the corner's supply. That figure hid a slope where the curve bends: at ss_hot the two sides nearly cancelled (+0.48 % per 100 mV across both points in the clean-clone CI run of cb50832) while the side below the corner's supply is -0.70 %. At the slow corners and at ff_cold its outer point (1.02 and 1.38 V) lay outside the core supply range.

The pushing bench (benches/pushing.py) now runs the trim search at 1.5 V control and then moves one supply at a time by a step either side of the corner's, keeping only points inside the specification's ranges, which it takes from the extremes of the locked corners: 60 mV on vdd inside 1.08 to 1.32 V, and 0.15 V on vdd33 inside 3.0 to 3.6 V. Each side's slope is its change from the corner's point as a share of that point, per 100 mV, and the figure is the worse side over every code that the search gives (rows supply_pushing and supply_pushing_vdd33, each at most 1 % per 100 mV, stretch rows until the ring rail was built). The measure refuses a point outside the range (tests/test_pushing.py). The tune bench no longer takes these points, so the planted vbp fault, which reruns it at every corner, runs two fewer transients for every code that it sweeps.

======== ======= ===================== ================= ====================== =================
Corner   Codes   vdd points (V)        vdd, worse side   vdd33 points (V)       vdd33, worse side
======== ======= ===================== ================= ====================== =================
tt       15, 16  1.14, 1.20, 1.26      -6.05 (1.26 V)    3.15, 3.30, 3.45       +0.14
ss_hot   20      1.08, 1.14            -0.70             3.00, 3.15             +0.12
ss_cold  31, 32  1.08, 1.14            +5.01             3.00, 3.15             +0.18
ff_cold  15      1.26, 1.32            -9.00             3.45, 3.60             +0.16
======== ======= ===================== ================= ====================== =================

Slopes are in % per 100 mV, from ``signoff sim signoff/ringclock.toml pushing --corner CORNER`` (extracted rc_core, schematic V-to-I, DAC and buffer). At tt the side above the corner's supply is the worse one, -6.05 % against -4.24 % below. The design review's figure for ss_hot (-1.21 % below 1.14 V, from 246.82 MHz at 1.08 V at code 20) belongs to another state of the circuit: here code 20 runs at 249.25 MHz at 1.08 V. These figures are the baseline for the ring rail regulated from vdd33. Against vdd33 the clock moves by under 0.2 % per 100 mV, through the output resistance of the V-to-I and the DAC, so the row on vdd33 is met with five times its margin, and supply_pushing is missed at every corner but ss_hot.

With the ring on its own rail (see "Ring rail from vdd33") the same bench gives +0.012, +0.013, +0.012 and +0.007 % per 100 mV against vdd at tt, ss_hot, ss_cold and ff_cold, and +0.083, +0.099, +0.255 and +0.033 % against vdd33 (clean-clone CI run of 1ce59e1). Both are now rows of the project's own, at most 1 % per 100 mV, met at the first attempt, so no attempt is recorded against them. What is left against vdd is the buffer's delay, and against vdd33 the output resistance of the V-to-I, the DAC and the follower, and the reference's own 4 mV over 3.0 to 3.6 V.

Ring rail from vdd33
--------------------

The ring, its bias diodes and the core's taps now run on a rail of their own, vring, which a thick-oxide NMOS follower (cells/rc_vring.spice) makes from vdd33. Its gate sits at the reference's vref (cells/rc_bgr.spice) plus the gate-source voltage of a replica device, and a MIM capacitor and a bleed hold the rail. The buffer stays on vdd and takes the tap's 0 to vring swing. Two other rails were rejected before any was built. A rail regulated down from vdd keeps its dropout, about 70 mV at ss_cold, which uses up tune_high's margin there. A rail set by the bench bias through rppd carries rppd's sheet spread (234 to 286 ohm/sq) and its 170 ppm/K, and moves from 0.89 to 1.12 times its setting over the passive corners, which fails trim_floor with fast devices and bcs passives at 125 C and tune_high with slow devices and bcs passives at -40 C. The reference is therefore a bandgap on pnpMPA devices, whose level is a ratio of rppd resistors.

The window that the rows need was taken on the whole circuit with an ideal rail in place of the follower (extracted rc_core, exploration runs not kept). With the rail near 0.97 V, f(2.0 V) with slow devices, bcs passives, -40 C and 1 fF more a ring node was 307.9 MHz, and code 0 with fast devices at 1.08 V, vdd33 3.0 V and 125 C gave 231.8 MHz, which with the trim_floor bench's sigma of about 2.3 % comes close to 250 MHz at three sigma. Near 1.07 V the same points gave 322.6 and 218.9 MHz. The rail's window was therefore kept at 1.05 to 1.32 V, the upper end being the thin-oxide devices' limit, and the rail is set near 1.13 V at tt. The same runs gave 0.01 % per 100 mV against vdd, the buffer's delay being the only path left.

The ring's current now comes from 3.3 V. On the first whole circuit with the rail the transistors drew 248.96 uW at tt (calibrate bench, schematic rail and reference), with the vbp copy leg already at a quarter of iring as one stack of four NMOS units into one stack of four PMOS units. Raising the rail for the cold corners and the reference's start-up current (below) took it to 252.66 uW, which with the logic's 42.72 uW in track mode left 1.5 % of the 300 uW limit. Two changes restored the margin. The buffer's last stage went from 9/4.5 um to 6/3 um, which saved 3.8 uA of vdd current, most of it crowbar current while the small first stage slews its gate. The logic's interval counter was split, and its upper six bits now run behind a clock gate of their own that opens once in sixteen reference cycles, which took the logic in track mode from 42.72 to 37.03 uW (flow bench). The clock gate sits on ref_clk with the track gate's enable, because a gate below track_clk made clock-tree synthesis split that clock's tree and cost 1.6 uW. Setup slack went from 0.25 to 0.28 ns and hold slack from 0.072 to 0.061 ns.

Follower size and the reference network
---------------------------------------

A follower of 50 um held the rail better across the load, but after the code stepped from 0 to 63 the rail took 56 ns to come back within 1 % (rail bench, tt), and its ripple at the calibrated code doubled to 11 mV. The follower's gate-source capacitance kicked vg, the replica passed the kick on to vref, and vref's network, about 5 Mohm of rppd, returned it slowly. The follower is now 25 um, and a 0.2 pF MIM capacitor on vg, five times the follower's gate-source capacitance, takes the kick. The rail then settled in 21 to 31 ns with 4 to 7 mV of ripple at the corners. The replica sits at the follower's current density at 31 uA, near the load at 1.5 V control, and the rail moves by about 60 mV between codes 0 and 63 and by about 40 mV across the control range.

Rail peak on the vdd ramp
-------------------------

The first rail was enabled by a thick-oxide PMOS switch in the follower's drain, driven from a detector of vdd in the vdd33 domain. With vdd33 up first the rail peaked at 1.43 V on the vdd ramp (sequence bench, tt), against 1.15 V settled. At enable the drain jumped from ground to vdd33 and the rail from ground to its level, and both kicked vg up through the follower's capacitances, which the reference network then held for hundreds of nanoseconds. The switch now sits between the follower's source and vring, with the drain always up, and a copy of its drop at the replica's density sits in the replica's branch. The source falls to ground at enable and rises back to its level, so its kicks on vg cancel, and the peak is 1.15 V at tt and 1.12 V at ff_cold. The follower then drew 1 mA from vdd33 while it charged the capacitor, and a thick-oxide PMOS in its drain, always on, now limits the current to about 160 uA (143 to 243 uA over the corners, operating points of the device alone) (the peak of vdd33's current on the ramp, the DAC's surge included, fell from 1037 to 423 uA at tt).

Reference start-up
------------------

The reference is a self-biased PTAT core without an amplifier (a PMOS mirror over a matched NMOS pair, one pnpMPA against 24 with R1, 0.25 uA a branch) with a start-up of a MIM kick capacitor, a long pull-up, a small grounded sense device and an injector on pbias. The calibration starts 200 ns after vdd33 and decides its last trim bit 2.8 us after it, so vref must settle within 0.5 % by then (row reference_startup). Its first form missed this in three ways, each found on the reference bench:

- A sense device of 8/4 um on a pnp sat in triode after start-up and its drain crept up for 2 us, which coupled 15 nA into the core's NMOS gate line and lifted vref 3 % near 2 us. The sense device is now 1/2 um and grounded, so its drain rests at 0 V.
- The core climbed on its own slow pole, set by the mirror's gate load at 0.25 uA. The pnp ratio went from 8 to 24, which lowers the core's loop gain and the pair's offset gain, and the mirror devices went from 1/10 to 0.5/10 um, which halves their gate load. Shorter mirror devices settled faster but raised the estimated mismatch of vref to 11 to 16 mV, and a gate resistor on the output mirror overshot with the present start-up.
- vref was a zero-coefficient bandgap scaled to 1.1 V by a 4 Mohm divider, whose 1 pF to substrate gave a time constant near 300 ns, and vref still took 2.6 us at ss_hot. The divider is gone. vref is now VEB plus I R2 with R2 short of zero coefficient, 1.083 V at tt falling 0.4 mV/K, and the rail's level resistor adds a drop that rises with the same PTAT current. The rail then varies by 11 mV from -40 to 125 C at tt (it varied by 54 mV with the zero-coefficient vref), and vref settles within 0.5 % in 0.77 us at tt and 1.96 us at ss_hot.

The core's positive-feedback loop gain is below one at its operating point and the reference has no amplifier, so there is no phase margin to show. After a 20 fC kick into its NMOS gate line vref returns on one side with a single time constant of 330 to 450 ns and no ringing at any corner (row reference_kick). A fixed-seed run of 16 samples at tt (``signoff sim signoff/ringclock.toml reference --corner tt --samples 16``, on the circuit of 1ce59e1) gives vref 1.083 V with a sigma of 8.4 mV and vring 1.125 V with a sigma of 14.6 mV, the replica's mismatch against the follower being the rest. The rail's rows are taken without mismatch, and at three sigma its lowest corner would sit near 1.04 V. The rows with mismatch samples (trim_floor, trim_ceiling and duty_spread, and cal_mismatch and duty_mismatch at tt) draw every device of the reference and the rail as well, so they include this spread.

Rail window at the fast, hot crossing
-------------------------------------

The rail sits lowest at 2.0 V control, where the follower carries most current, and with fast devices, wcs passives, 1.08 V and 125 C it is 1.081 V against the window's 1.05 V (rail bench, clean-clone CI run of 1ce59e1), 2.9 % to spare. The level resistor was set for the slow, cold corners, where the follower's gate-source voltage is largest, and the reference's fall with temperature takes the hot crossings down to the same level. The row is met and named as a risk. Lengthening the level resistor from 200 to 220 squares would add about 6.5 mV at every corner, and the highest level, 1.186 V with slow devices and bcs passives at 125 C, leaves room for it. The window's lower end comes from an earlier reading of the rows on another form of the circuit, and the exploration runs with an ideal rail near 0.97 V still met tune_high and, within about 1 %, trim_floor (section "Ring rail from vdd33"), so the row holds more margin against the rows it protects than against its own limit.

Margin and crossings with the ring rail
---------------------------------------

``make margin`` (tune bench, 1 fF more on each ring node than the extracted core, on the circuit of 1ce59e1) gives:

========== ====== ============== ============== =================
Corner     Code   f(1.5 V) (MHz) f(1.0 V) (MHz) f(2.0 V) (MHz)
========== ====== ============== ============== =================
tt         21     246.84         156.79         337.05
ss_hot     28     247.85         178.70         317.17
ss_cold    39     248.09         187.69         311.67
ff_cold    13     246.44         132.48         361.90
========== ====== ============== ============== =================

The least margins are 6.2 % below 200 MHz and 3.9 % above 300 MHz, both at ss_cold, as before the rail. ``make crossings`` gives:

======================================== ========== ========== ========== ========== ========== ========== ========== ===========
Crossing                                 Code       f (MHz)    Duty (%)   Power (uW) f(1.0 V)   f(2.0 V)   Start (ns) Core (%)
======================================== ========== ========== ========== ========== ========== ========== ========== ===========
ss, 1.32 V, vdd33 3.6 V, -40 C            30         249.46     48.07      283.9      179.13     322.68     114.3      22.1
ff, 1.08 V, vdd33 3.0 V, 125 C            11         245.84     49.71      263.4      127.10     381.14     37.0       15.5
ss with bcs passives, 1.08 V, 125 C       17         250.69     50.70      232.6      149.57     343.57     62.3       12.7
ff with wcs passives, 1.32 V, -40 C       16         256.79     47.95      284.8      137.02     358.32     77.1       8.8
ss with bcs passives, 1.08 V, -40 C       26         251.48     51.07      233.4      163.39     335.24     110.0      22.7
======================================== ========== ========== ========== ========== ========== ========== ========== ===========

Code, frequency, duty and power come from the calibrate bench, f(1.0 V) and f(2.0 V) from the tune bench at its own codes, the start from the startup bench and the last column from the core bench's bracket (rc_core on a bench rail of 1.1 V). The last crossing is the one where a rail set through rppd failed tune_high, and f(2.0 V) is 335.24 MHz there. Every row that these benches carry is met at every crossing. done rises 3.063 us after release except with slow devices and bcs passives at 125 C (3.563 us, one trial repeated while the ring starts). The calibrated frequency with fast devices and wcs passives at -40 C lies 0.3 % under its upper limit, which the next entry explains.

Calibration during the reference's start-up
-------------------------------------------

With fast devices and wcs passives at 1.32 V and -40 C the calibrate bench ends at code 16 and 256.79 MHz, where the tune bench, on a settled rail, finds code 14 at 248.68 MHz. The bench releases rst_n 200 ns after vdd33 is up, and the trial of bit 4 at code 16 counts from about 0.9 to 1.3 us after release, while the reference is still coming down from its start-up overshoot (2.8 % of vref at ff_cold, 4.3 % at ss_cold on the reference bench). The rail then sits high, the ring runs slow, and the frequency at code 16 rose from 248.5 to 253.1 MHz across that trial and settled at 256.8 MHz, so the bit was kept. The later trials were right, and the result is one step of the trim high, inside the 3 % window but with 0.3 % to spare, a named risk. At the locked corners the calibrate bench ends on the tune bench's codes (cal_freq 246.68 to 250.92 MHz). Two cures are open: a start-up of the reference that does not overshoot at the cold corners, or a wait of about 2 us between vdd33 reaching its range and the release of rst_n, which the datasheet asks of the integrator. Neither was run.


Supply-order bench as one macro a run
-------------------------------------

The sequence deck ran its four cases as four macros in one netlist, so every case took the time steps of the one whose ring was running, and with the reference's start-up inside the run it took 12 minutes at tt. The bench now runs each case as a deck of its own (benches/sequence.py) with a longer print step, so a case whose ring is stopped takes long steps, and the whole bench takes about 3 minutes a corner. Case c, vdd33 100 ns before vdd, is dropped, because the calibrate bench runs that order. With the rail it is a bench with rows and runs in CI.

Stale model tables
------------------

The logic bench and the model records read the committed tables in model/tables, while the model bench built its own at every CI run and compared only the point at code 32 and 1.5 V with the whole circuit. With the DAC's top bit at half weight, model_agreement failed and logic_bench still passed on the old tables. The model bench now compares the table it builds with the committed table of its corner, line by line, and prints the largest change of a value as a share of its column's full scale (the top DAC current, the highest core frequency, the largest supply term of its kind). The row model_tables holds it to 0.1 %. Repeated runs on one machine give exactly zero, the tables print seven significant digits, and one trim step is worth 1.0 to 1.5 % of frequency. A value near zero, such as the DAC's leakage at code 0 now that the base is gone, would otherwise set the figure against itself. The DAC fault fails the row at every corner (24.8 to 25.2 %, clean-clone CI run of f8bf855). A second [[fault]] entry named it until the CI time was cut, and the single entry now names model_agreement. ``make model-tables`` now records the table whatever the run's verdict, since model_tables misses whenever the tables are stale.

Margin and crossings after the trim-range change
------------------------------------------------

The bias pairs, the larger V-to-I device, the DAC without its base and the smaller taper stage were run again at the design's margin and at the crossings, on the extracted core with the final sizes. ``make margin`` (tune bench, 1 fF more on each ring node than the extracted core) gives:

========== ====== ============== ============== =================
Corner     Code   f(1.5 V) (MHz) f(1.0 V) (MHz) f(2.0 V) (MHz)
========== ====== ============== ============== =================
tt         22     249.98         157.92         342.71
ss_hot     27     248.47         183.53         315.13
ss_cold    39     247.36         187.31         311.58
ff_cold    21     249.92         145.96         361.72
========== ====== ============== ============== =================

The least margins are 6.3 % below 200 MHz and 3.9 % above 300 MHz, both at ss_cold, against 5.5 % and 4.2 % before the change. ``make crossings`` gives:

======================================== ========== ========== ========== ========== ========== ========== ========== ===========
Crossing                                 Code       f (MHz)    Duty (%)   Power (uW) f(1.0 V)   f(2.0 V)   Start (ns) Core (%)
======================================== ========== ========== ========== ========== ========== ========== ========== ===========
ss, 1.32 V, vdd33 3.6 V, -40 C            27         252.11     49.24      244.7      167.65     335.20     89.0       18.4
ff, 1.08 V, vdd33 3.0 V, 125 C            7          249.32     49.03      190.9      128.34     375.29     42.6       10.4
ss with bcs passives, 1.08 V, 125 C       14         246.96     49.74      177.2      155.41     337.37     51.5       10.7
ff with wcs passives, 1.32 V, -40 C       22         251.50     48.99      263.1      155.05     351.58     78.0       21.3
======================================== ========== ========== ========== ========== ========== ========== ========== ===========

done rises 3.063 us after release at every crossing, and every row that these benches carry is met there except the stretch row supply_pushing, which the tune bench now prints as well (1.5 to 9.8 % per 100 mV at the crossings). The fast, hot crossing now calibrates to code 7 rather than 4, which is the trim floor's gain. The calibrated frequency with slow devices and bcs passives lies 1.8 % above its lower limit, and the clean-clone CI run of f8bf855 gives 246.54 MHz at tt (code 15), 1.7 % above it, both the 6-bit step named as a risk above.

Track window too coarse for 2 %
-------------------------------

Track mode must hold the clock within 2 % of 250 MHz while the die temperature moves (row track_error, track bench through the real-number model, die calibrated at 27 C, then ramped to -40 C, 125 C and -40 C at 50 C per ms, each corner's committed table). Three designs of the track window were run on that bench. Each figure is the largest distance from 250 MHz after the first track window, from the model.

============================================================== ====== ======= ======= =======
Track window                                                   tt     ss_hot  ss_cold ff_cold
============================================================== ====== ======= ======= =======
8 reference cycles, band 99 to 101, windows 1024 cycles apart  1.48   2.18    2.33    2.03
the same, a confirming window at once after one outside        1.28   2.04    2.02    1.64
32 reference cycles, band 396 to 404, windows 1024 apart       1.20   1.59    1.71    1.39
============================================================== ====== ======= ======= =======

The first design counted over the calibration's own window of 8 reference cycles. A count of 101 can be read anywhere between 250 and 255 MHz, because the count is the number of whole ring periods in the window, so the band of 99 to 101 counts holds the code anywhere within about 2 % of the target. The frequency then moves on by 0.25 % for every 51.2 us between windows at the slow corners (about 0.1 % per kelvin at 50 C per ms), and the code steps only after the second window outside the band, so the error reached 2.33 % at ss_cold. A confirming window at once after the first one outside the band removed one interval of drift and left 2.04 % at ss_hot, because the band itself still reaches 2 %. The third design counts over 32 reference cycles (1.6 us, 400 counts at 250 MHz) against 396 to 404, which is the same band of 99 to 101 counts for each 8 cycles with a quarter of the count's step. The code now holds within 1.25 % of the target plus the drift of two intervals, and the bench gives 1.20 to 1.71 %, 14.5 % inside the limit at ss_cold. Commands for each: ``signoff sim signoff/ringclock.toml track --corner CORNER --samples 0 -j 1``, the first two on copies of rtl/rc_cal.sv that were not kept.

The counter grew from 8 to 10 bits for the longer window, and the phase counter from 4 to 6. A calibration trial is unchanged: its window is 8 cycles, and a count of 255 or more is a full counter, exactly as the 8-bit counter's saturation at 255 was, so every logic case and row repeats its figure. A track trial takes 34 reference cycles of the search domain, so TRACK_INTERVAL must be at least 38 cycles, which the RTL checks at elaboration.

The frozen code's drift over the same ramp through the model is 1.66 % at tt, 12.59 % at ss_hot, 15.41 % at ss_cold and 4.86 % at ff_cold, against 1.75 % at tt on transistors (drift bench, clean-clone CI run of f8bf855) and 15.4 % with slow and 9.4 % with fast devices on the recorded temperature bench. The model's temperature terms are straight lines from steps of 10 C about each table's own temperature, so the ss tables, taken at 125 and -40 C, calibrate at 27 C to codes 25 and 27 through the model where the transistors give one code, and the ff table understates the drift by half. The tracking figures above rest on the same model. On the tables with temperature sets (see "Model over temperature") the track bench gives track errors of 1.28, 1.71, 1.71 and 1.52 % and frozen drifts of 1.81, 15.34, 15.34 and 9.38 % at tt, ss_hot, ss_cold and ff_cold (clean-clone CI run of 3a3dac1), and the ss tables calibrate to one code, 27.

Reference stop inside a track window
------------------------------------

A reference that stops inside a count window stretches it while the ring keeps counting. In calibration the 8-bit counter filled after about 0.6 us and the trial was repeated. The 10-bit counter fills only after about 2.4 us at 250 MHz, so a shorter stop inside a track window reads as a valid count above the band (926 counts for a 2 us stop in the logic test). One such window sets a verdict, and the code steps once only if the next window agrees, so a single gap costs at most one step, which the following windows take back. Track mode therefore needs a reference without gaps, as calibration does, and the datasheet says so.

Logic power in track mode
-------------------------

The flow's power script set each activity with -clock, and in this OpenSTA build that option does not change the clock whose period divides the activity, so every reference-domain activity was taken against the ring clock's period and came out 12.5 times too high. A clock gate's output also took its activity from its enable, so the gated clocks were neither running nor stopped. Every activity is now a transition density, and each gated clock is set at its gate's output. On the logic before track mode the corrected script gives 395.0 uW while calibrating and 4.4 uW after done, against 360.45 and 4.42 uW before the fix.

Track mode keeps a third domain behind its own gate: the 10-bit interval counter, at 20 MHz between windows. Its power is computed as three states, each with its domains fully clocked or fully stopped, weighted by the reference cycles each runs in (the interval domain alone, the search domain for 34 and the counter for 37 of every 1024 cycles). The stock clock tree put three to four buffers on ref_clk for the four sinks that see it after done (the two track synchroniser flops and two gates), which ran at 20 MHz for good and took the logic after done to 12.5 uW. The tree is now built only below the three gates (CTS_ARGS with -clk_nets), at the cost of one hold delay cell on the track synchroniser.

======================================== ========== ==========
Logic state                              Before     With track
======================================== ========== ==========
calibrating, about 3 us after release    360 uW     436.46 uW
done, track low                          4.4 uW     6.88 uW
track high after done                               42.72 uW
======================================== ========== ==========

These are flow bench figures (typical Liberty, ``SIGNOFF_DIR=build/flow_track bash flow/run.sh``). The calibrating figure rose by about 35 uW with the script's fix and 41 uW with the larger logic. Done with track low rose by the two synchroniser flops that run on ref_clk for good (about 1 uW each) and the third gate's clock pin. In track mode the interval domain draws 27.68 uW between windows, the search domain 64.10 uW while it runs and the counter 410.49 uW while its gate is open. The logic grew from 210 to 373 cells (6,056 um2 on a 132.8 um die), and setup slack fell from 0.41 to 0.25 ns (slow corner, count[5] into trim[5] within the 2.7 ns crossing bound), with 0.072 ns of hold slack (fast corner, the window synchroniser).

Track crossings in the flow
---------------------------

The first flow run on the track logic stopped at its setup check with track_sync[0] as an unconstrained endpoint: in this OpenSTA build a max delay from a port with no input delay gives no clocked arrival. The track pin now has a zero input delay on ref_clk, with the 2.7 ns bound of the other crossings as the real limit and a hold false path. The enable of the counter's clock gate, which track_trial drives from the reference domain, was at first timed as a synchronous path into the ring clock, and clock-tree repair met a -1.42 ns violation there. It is a crossing like the others, bounded and without a hold check, and it is safe because it changes only while count_clear holds the counter (table in the datasheet, section Track mode).

Track mode on transistors
-------------------------

``make track-cosim`` runs the whole circuit at tt with the logic in co-simulation, built with a track interval of 40 reference cycles, the least that a 32-cycle window allows (the plan's 16 cycles predate the longer window), and track tied high through a kit cell (extracted rc_core, schematic V-to-I, DAC and buffer, 15.6 us in 21 min 21 s on one core). vctrl steps down by 30 mV 0.137 us after done. Code 15 at 1.5 V gives 246.54 MHz (394.5 cycles in a 1.6 us window) and 207.07 uW, and after the step 240.10 MHz (384.2 cycles) and 202.42 uW. The code steps to 16 at 5.75 us after done and to 17 at 9.75 us, each on the second window below 396 counts, and ends at 248.56 MHz (397.7 cycles, inside the band) and 208.55 uW. A second run with vctrl 30 mV up reached 252.98 MHz (404.8 cycles) and stepped once, to code 14 (248.77 MHz, 208.70 uW). At 1.5 V with no drift, code 15 at tt reads below the band in every window, so track mode moves it to 16 (about 250.7 MHz on the tune bench), which puts any corner that calibrates more than 1 % low back near the target.

Steps across code 32
--------------------

Tracking can step between codes 31 and 32, where all six trim switches toggle. ``make dac-step`` runs the DAC stepped four times with the clock running at ss_cold (extracted rc_core, schematic DAC), 31 to 32 and back, each with the top bit 100 ps before and after the low bits at the register, so that the step passes through code 63 or code 0. Codes 31 and 32 settle at 248.04 and 251.14 MHz, 48 to 51 ns after each step. On every step the period shortens for a few nanoseconds, the shortest 6.5 to 8.6 % below the settled one and the highest frequency 274.9 MHz, 9.9 % above 250 MHz. The longest period stays within 0.93 % of the settled one. Three sets of trim drivers were run:

=================================== ========================= ==============================
Trim drivers (trim0 to trim5)       Shortest period (%)       Highest frequency (MHz)
=================================== ========================= ==============================
sg13g2_buf_1 on every bit           -6.0 to -7.9              272.8
buf_2 on trim4, buf_4 on trim5      -6.4 to -8.5              274.4
buf_1, 1, 2, 4, 8 and 16            -6.5 to -8.6              274.9
=================================== ========================= ==============================

The drivers are not the cause. The excursion comes in both directions and through both glitch codes, and it follows every bit that turns off. The switches sit below the source devices, so a switch that opens leaves its node floating, and the source device keeps drawing current from isum while its own source charges that node (s0 and s4 rise to 0.10 V in 5 ns and 0.27 V in 300 ns). isum falls by 30 to 40 mV, the mirror passes more current, and the ring runs fast until the node has charged. Pulling each off bit's switch node to vdd with a thin-oxide PMOS held the frequency between 246.88 and 252.41 MHz with the binary drivers in an exploration run on a copy of the DAC (not kept). That device is not taken: with vdd off the gate line rests at vdd33 and the source devices would lift their switch nodes through the PMOS into the vdd well, a path from vdd33 into vdd and a thin-oxide drain near 2 V (found by reading the netlist, not simulated). The step's excursion is therefore open and listed in signoff/pending, and the DAC's switch must be redesigned so that an off bit's source device is turned off at once in every supply order. The deck keeps the binary drivers, which hold the skew at the DAC pins to the register's own.

A second hazard follows from the band. The DAC's step at code 32 is its largest under mismatch, and a step wider than the band (2 % of 250 MHz) would leave neither 31 nor 32 inside it, so the code would move between them every two windows, with the frequency still within half a step of the band. No run has shown it at the corners, where the step from 31 to 32 is 1.25 % at ss_cold.

Model over temperature
----------------------

The model first took each block's temperature dependence as a straight line from runs 10 C either side of its table's own temperature. Against the transistors' record of the code held from 27 C it read +2.9 % at 125 C at tt (code 15, 249.6 against 242.6 MHz), +3.1 % at -40 C at ss_hot (code 26) and +5.1 % at 125 C at ff_cold (code 17), and at tt it rose above 50 C where the transistors fall. The track bench's frozen drift and every temperature record through the model carried that error.

Each corner's table now holds the V-to-I, DAC and core rows in three sets, taken at -40, 27 and 125 C with the corner's process, supplies and passives. The model evaluates each set at the present control voltage, code and current and passes a parabola through the three values along temperature (Lagrange interpolation, written out in the model), with the die temperature held inside -40 to 125 C. A parabola was chosen over straight lines between the sets on the transistors' record at eight temperatures (doc/data/temperature.csv): through the recorded points at -40, 27 and 125 C, straight lines miss the frequency at 75 C by 0.60 % at tt, a parabola by 0.01 % (0.16 % at ss and 0.10 % at ff). That check was made by hand on the composed frequency, not on each block. The supply terms stay, taken about the corner at its own temperature, and the temperature terms and their runs are gone.

The set at the corner's own temperature comes from the model bench and the other two from a bench of their own, model_temperature (benches/model_temperature.py), which no planted fault names, so the DAC faults rerun only the model bench. The temperature bench compares its sets with the same sets of the committed table (row model_temperature_tables, at most 0.1 % of full scale, as model_tables). It then runs the model on the committed table with its own sets in place, lets the model calibrate at the corner, and holds that code at -40, 75 and 125 C beside the whole circuit at 1.5 V control (row model_temperature, at most 1 %). 75 C lies between the sets, so that point tests the parabola.

======== ====== ===================== ===================== ===================== ===========
Corner   Code   -40 C, model/circuit  75 C, model/circuit   125 C, model/circuit  Largest (%)
======== ====== ===================== ===================== ===================== ===========
tt       15     242.89 / 242.27       246.80 / 246.09       243.32 / 242.63       0.29
ss_hot   20     213.65 / 213.10       239.27 / 239.10       249.89 / 249.25       0.26
ss_cold  31     248.66 / 248.04       276.40 / 276.19       288.43 / 287.83       0.25
ff_cold  15     249.58 / 248.82       235.49 / 234.48       226.63 / 225.87       0.43
======== ====== ===================== ===================== ===================== ===========

Frequencies are in MHz, from the ``make model-tables`` runs (extracted rc_core, schematic V-to-I, DAC and buffer). The model reads high by 0.07 to 0.43 % at every point, as it does at its own temperature (model_agreement). At the codes and temperatures of the transistors' temperature record, the model's frozen-code drift is 1.81 % at tt, 15.40 % at ss and 9.38 % at ff against 1.78, 15.43 and 9.42 % on transistors, and no point lies more than 0.44 % from the record (``make record-temperature-model``, doc/data/temperature_model.csv). The ss_hot and ss_cold tables now hold the same three sets, because the two corners differ only in temperature, so the track bench gives them the same figures.

The block runs' core transients were shortened from 140 ns with 40 ns of settling to 90 ns with 20 ns, so that the temperature sets fit the CI time. On the core runs of the tt table the frequency measured over the shorter window lies within 0.0008 % of that over the longer one, and the rebuilt tt table moved by 0.0033 % of full scale. In the ``make model-tables`` runs, one at a time, the model bench took 104 to 109 s a corner (about 190 s before) and the temperature bench 174 to 207 s. ``make model-records`` on the new tables repeats the figures of "Trim error through the model" to within 0.001 MHz for every calibration, because each calibrates at its table's own temperature, where the set differs from the earlier table only by the shorter core transients.

Search check with a DAC step under one count
--------------------------------------------

The logic bench checks each calibration around the model against the codes that the search can reach. It accepted the largest code that counts at most 100, or the one above it when that counts under 101, which holds while one DAC step is worth more than one count. The case track_ceiling places code 61 at 99.9 counts by lowering the bias current, to 2.48 uA at ff_cold, where one step is worth about 0.4 counts. On the tables with temperature sets the search ended at code 63, with 62 and 63 both counting between 100 and 101, which either reading allows, and the case failed on its calibration. The check now follows the search's own trials and takes both branches of every trial whose count lies between 100 and 101, so it accepts exactly the codes that the search can end at. With steps of more than one count it accepts the same one or two codes as before. At ff_cold the case now starts at code 63 and holds it over its six windows below the band, which still shows the saturation, and at the other tables it starts at 62 and steps once.

CI time with the temperature sets
---------------------------------

The clean-clone CI run of 3a3dac1 took 37 min 22 s on 8 cores, against 38 min 22 s for cb50832. The spec check grew from 22.6 to 24.1 minutes with the model_temperature bench (189 to 196 s a corner) and the pushing bench (53 to 123 s a corner), less the model bench's shorter core runs (101 to 111 s a corner, from 186 to 209 s) and the tune bench's supply points (107 to 212 s a corner, from 132 to 256 s). The planted faults fell from 14.0 to 11.6 minutes, because both of their longest chains, the vbp fault's four tune runs and the DAC fault's four model runs, are shorter. The model-records run shared two cores with the first ten minutes of this CI run. ``make signoff`` now prints each bench's run times after each configuration, so the README's bench table is read from the CI log.

CI time with the ring rail
--------------------------

The first clean-clone CI run with the ring rail (051e41b) took 42 min 39 s on 8 cores, against the aim of 40: the spec check took 28.3 minutes and the planted faults 10.5. The new benches add about 23 CPU-minutes (in the run of 1ce59e1 the sequence bench took 10.9, the rail's configuration 12.0 and the reference bench 0.3), and the model and temperature benches grew by a quarter, because their core runs now carry the reference and the rail. Three changes brought the run to 39 min 43 s (1ce59e1):

- The calibrate deck prints every 50 ps instead of 25 ps, which lets ngspice take longer steps between the ring's edges. Its runs fell from 364 to 453 s to 266 to 344 s. A comparison run at tt on the same circuit gave 245.08 MHz against 245.50 MHz (0.17 %) with the same code, done time and power.
- The command benches' point transients end at 80 ns instead of 110 ns, with the same 30 ns of settling. At code 15 at tt the frequency moved by 0.036 % at most over 1.0, 1.5 and 2.0 V control (schematic core). This shortens the tune bench, and with it the vbp fault's chain.
- The supply-order cases run 0.5 us shorter, which the reference's start-up (within 0.5 % by 1.96 us at ss_hot) allows.

The planted faults now take 11.4 minutes, the longest chain being the vbp fault's four tune runs. The run keeps 17 s of the 40 minutes, which the next part to be added cannot take without a cut elsewhere.


The DAC's switch repair
-----------------------

A bit that turned off left its switch node floating, and its unit kept drawing from isum until it had charged that node to its own cut-off (section "Steps across code 32"). Rerun on the circuit with the ring rail, ``make dac-step`` at ss_cold no longer passes its own check, because the frequency is still rising from the supply ramp at the first step (the period moves by 0.226 % in the 100 ns before it). Read directly from its record, codes 31 and 32 run between 249 and 256 MHz while the frequency settles, every step shortens a period by 6.3 to 7.0 % below the span of the two codes, and the highest frequency is 275.4 MHz. The new step bench (section "Trim step bench") on the same DAC gives, at ss_cold, shortest periods 5.30, 6.62, 4.28, 4.42, 1.91 and 2.38 % below the span for the steps 31 to 32, 32 to 31, 15 to 16, 16 to 15, 47 to 48 and 48 to 47, and a settling of 39 to 51 ns.

Each off bit's switch node is now lifted from vdd by a thick-oxide NMOS follower, ratioed like the switch and driven by the bit's complement from an inverter on vdd. The follower supplies the charge that cuts the unit off, so isum no longer does. A leak of 7 to 12 nA a unit, biased from vdd, holds the lifted node where the follower leaves it (0.37 V at ss_cold, 0.58 V at tt, 0.49 V at ss_hot and 0.72 V at ff_cold). Every trim pin carries 32 switch gates and every complement 32 follower gates, the missing ones as dummy gates, and the six inverters are of one size, so that equal drivers switch every bit at the same moment. With vdd off the followers' gates, the leak's bias and the inverters are at ground, so every added device is off in both supply orders, and the only thin-oxide devices added (the inverters and the leak's feed) see vdd-domain nodes alone.

The attempts, each a run of the step bench or of its first two steps (31 to 32 and back) at ss_cold, extracted rc_core and schematic V-to-I, DAC, bandgap, rail and buffer, 25 ps print step. A positive departure is a period longer than the span of the two codes, a negative one a shorter period:

============================================================== ===================== =========
DAC                                                            31 to 32 / 32 to 31   Kept
============================================================== ===================== =========
floating switch nodes                                          -5.30 / -6.62 %       no
followers from vdd, no leak                                    +1.72 / -0.57 %       no
followers to a shared level node (diode from vdd, 0.36 V)      +0.50 / -0.87 %       no
followers from vdd and a leak (0.33 V)                         +0.79 / -0.71 %       no
the same with 0.49 or 1 pF of MIM on the gate line             +0.72 / -0.81 %,      no
                                                               +0.71 / -0.85 %
local drivers per bit, followers leading the switches          +1.12 / +0.48 %       no
followers, leak and equal pin loads                            -0.005 / +0.004 %     yes
============================================================== ===================== =========

Without the leak the lifted node crept from 0.42 V at 50 ns to 0.78 V at the operating point, and the step from 31 to 32 ran the ring 1.7 % slow, against 0.79 % with the leak. The shared level node lifted the nodes too slowly, because one diode served every bit. The capacitor on the gate line changed nothing, so the gate line was not the cause. The remaining error came from the skew between the bits. trim5 switches 32 gates and trim0 one, so with a buf_1 on every pin trim5 crossed half the supply about 0.1 ns after trim0 at ss_cold, and for that time the DAC ran on neither code's current. Local drivers of one size with dummy loads, each follower turned on one inverter ahead of its switch, did worse than the external drivers alone. The first leak (0.3/2 um units, feed 0.15/4 um) drew 2.1 uA from vdd at ss_cold with 32 units off. The kept one (0.3/6 um units, feed 0.15/12 um) draws 0.46 uA at tt with every bit on and 0.90 uA with every bit off (0.23 and 0.97 uA at ss_hot), operating points of the DAC alone with isum held at 1.9 V. At code 0 the DAC then carries 0.36 nA at ss_hot and 7 pA with fast devices at 1.08 V and 125 C. At tt and code 15, with 48 units off, the leak and its bias add about 0.8 uA on vdd, near 1 uW, to the power with track high (289.9 uW). The power bench was not rerun.

The step's departure now depends on the skew between the trim pins, which equal output cells in the logic and equal loads on its trim outputs keep small. A skew of about 0.1 ns gave the 0.8 % of the runs above.

The static behaviour did not move. Without mismatch, code 0 at the trim_floor crossing runs at 194.47 MHz against 194.52 MHz before, and code 63 at the trim_ceiling corner at 309.16 against 309.15 MHz. The tune bench at ss_cold finds code 31 and gives 179.45 MHz at 1.0 V and 321.26 MHz at 2.0 V (179.4 and 321.3 in the README). With 16 mismatch samples, trim_floor gives 217.30 MHz (mean 194.6, sigma 7.57) against 210.5 and trim_ceiling 287.12 MHz (mean 309.9, sigma 7.57) against 281.6. Both moves come from the samples' draws, which change with the netlist's list of devices: a copy with every added device tied to ground, which is the earlier DAC electrically, gives 217.35 and 287.11 MHz. The model bench at tt gives model_agreement 0.248 % and model_tables 0.0048 %, and the pushing bench at ss_cold 0.012 %/100 mV on vdd and 0.255 %/100 mV on vdd33 (0.013 and 0.26 in the datasheet). The startup bench gives 67.6, 75.4, 137.9 and 67.7 ns at tt, ss_hot, ss_cold and ff_cold, against 60.2, 72.0, 128.5 and 62.4 ns in the README, still 31 % inside 200 ns at ss_cold. There the second full-swing edge comes 8.8 ns later than before, and the earlier start came while the reference pulled the parked gate line down from vdd33 to its level. All of these are ``signoff sim`` runs of the committed benches (extracted rc_core, schematic V-to-I, DAC, bandgap, rail and buffer), the earlier figures from the same benches on the circuit before this change, except the tune, pushing and startup figures other than ss_cold's.

Gate line with vdd down
-----------------------

The reference's dummy switch is driven from vdd, matched to the unit switches (review R26), so with vdd off the reference was open and the bench bias parked the gate line at vdd33. When vdd rose, every unit ran at full gate drive until the reference pulled the line back (423 uA from vdd33 and 456 MHz at tt, inside reset). A second switch beside the dummy switch, driven by the rail's vdd33-domain detector (vdd_low, high while vdd is down), now closes the reference's path while vdd is down. rc_vring exports vdd_low as a port, and the top level wires it to the DAC. The switch is off in operation, so the dummy switch alone still sets the reference's drop.

The sequence bench now also prints the peak of vdd33's current from the vdd33 ramp in the vdd-first order and the ring's fastest frequency then (b_i33_peak_ua and b_fmax_mhz), beside the same figures at the core ramp in the vdd33-first order.

=============================================== ============ ============
Sequence bench, tt                              Before       Now
=============================================== ============ ============
gate line with vdd off (V)                      3.3          0.802
vdd33 current with vdd off, 1.5 V control (uA)  21.8         31.9
vdd33 current with vdd off, 0 V control (uA)    1.9          11.9
vdd33 peak at the core ramp (uA)                423          326
fastest frequency at the core ramp (MHz)        456          365
vdd33 peak from its ramp, vdd first (uA)                     83.7
fastest frequency then (MHz)                                 313.9
vring peak, vdd33 first / vdd first (V)         1.137/1.130  1.137/1.130
frequency once both are up, a / b (MHz)                      311.8/312.6
=============================================== ============ ============

=============================================== ============ ============
Sequence bench, ff_cold                         Before       Now
=============================================== ============ ============
gate line with vdd off (V)                      3.6          0.782
vdd33 current with vdd off, 1.5 V control (uA)  24.9         35.0
vdd33 peak at the core ramp (uA)                599          486
fastest frequency at the core ramp (MHz)        465.6        351.9
vdd33 peak from its ramp, vdd first (uA)                     95.4
fastest frequency then (MHz)                                 355.3
vdd current with vdd33 off (uA)                 0.002        0.887
frequency once both are up, a / b (MHz)         347.4/349.5  347.4/349.5
=============================================== ============ ============

At ff_cold both columns are runs of the bench at that corner, the earlier one on the committed circuit before this change. At tt the earlier figures are the datasheet's, from the clean-clone CI run of 1ce59e1, and the new ones from ``signoff sim signoff/ringclock.toml sequence --corner tt`` on this circuit (extracted rc_core, schematic V-to-I, DAC, bandgap, rail and buffer, 207 s of CPU). The bench bias's 10 uA now flows through the reference while vdd is off, which is what the hold costs. The gate line dips to 0.777 V during the core ramp and is back at its level within 30 ns. What is left of the vdd33 surge is the rail charging through its inrush limit (215 uA at 2.47 us, as vring rises). The 365 MHz is the first period, while vring rises, and the next ones run from 202 MHz up to the settled 312 MHz, so the DAC no longer runs the ring fast at the ramp. At ff_cold the fastest period at the core ramp is 1.3 % above the settled frequency. With vdd up and vdd33 off, vdd now draws the leak's bias and the leak of the bits that are off (0.495 uA at tt and 0.887 uA at ff_cold at code 32, against 2 nA before).

Trim step bench
---------------

The dac_step bench (benches/dac_step.py) runs the whole macro at 1.5 V control with the trim pins driven through kit buf_1 cells, in one transient of 1.59 us. Starting at code 15, it steps 15 to 16 and back, jumps to 31, steps 31 to 32 and back, jumps to 47 and steps 47 to 48 and back. Each measured step is held for 202 ns and each jump for 140 ns. For each measured step the settled periods are the mean over the 60 ns before the step and over the last 60 ns before the next one. The departure is the largest distance of any period ending in the 200 ns after the step from the span between those two, in per cent of the nearer end (row dac_step_departure, at most 1 %). The settling is the time from the step to the end of the last period outside 0.2 % of the new settled period (row dac_step_settle, at most 50 ns, the reference cycle that the logic lets pass before a count window).

======== ================= ============== ============== ==========
Corner   Departure (%)     Worst step     Settling (ns)  CPU (s)
======== ================= ============== ============== ==========
tt       0.104             16 to 15       17.41          113.5
ss_hot   0.197             31 to 32       20.53          108.2
ss_cold  0.164             32 to 31       17.91          107.8
ff_cold  0.090             48 to 47       15.97          147.2
======== ================= ============== ============== ==========

These are runs of the bench as committed (``signoff sim signoff/ringclock.toml dac_step --corner NAME --samples 0 -j 1``, extracted rc_core, schematic V-to-I, DAC, bandgap, rail and buffer), with CPU times from GNU time. The four corners take 7.9 CPU-minutes, about 2 more than the 1.5 a corner that the bench was planned for. The ring's own edges set the run time, so ff_cold, where the ring runs fastest, takes longest. The bench prints each step's settled frequencies, departure, its time and settling besides the two rows' figures.

A print step of 100 ps left period noise above the bench's 0.1 % check on the settled window. 50 ps gave figures within 0.05 point of departure and 1 ns of settling of a 25 ps run at ss_cold (on a timeline 6 % longer), in 91 s instead of 165 s. Jumps held for 100 ns were too short at ss_hot, where the period still moved by 0.19 % in the window before the next step, because the period settles more slowly after a 16-code step than after a one-code step.

The planted fault dac_follower_unit draws bit 5's follower as one unit instead of 32. At ss_cold the step from 32 to 31 then departs by 2.29 % and settles in 26 ns, and the row misses (run of the bench on a patched copy). A fault with bit 4's follower driven by the bit instead of its complement was tried first. It costs bit 4 most of its current while the bit is on (code 16 ran at 155 MHz against 200 MHz at ss_cold), so the span between the codes grows and the step itself departs by only 0.3 to 0.4 %. The bench then stopped on too few periods in its settled window rather than on the row, so that fault was not kept.

Calibrate deck run time
-----------------------

The calibrate deck took 326 s at tt and 278 s at ss_hot (``signoff sim``, two runs at a time), about 100 CPU-minutes over its 20 runs in CI. A perf profile of its first 0.6 us puts 81 % of the time in the PSP model and the maths library under it, so the run time follows the number of Newton iterations, 488,341 on 133,244 time points at tt. Two settings made them many. The d_cosim instances make ngspice lower trtol from 7 to 1 for the whole circuit (log line "Reducing trtol to 1 for xspice 'A' devices"), which held the mean step near 31 ps under the 50 ps bound that the print step sets, and the run went on for 0.6 us at tt after the 145 ns that the post script needs after done.

The deck now sets trtol back to 7 through the control variable xtrtol, runs with reltol at 2e-3, and stops 150 ns after done rises through 0.7 V (a ``stop when``, then a resume bounded by a second stop). Its stop time is 4.45 us, so a done at the 4 us limit is still measured, and a run in which done never rises ends there and fails in the post script as before. The print step stays at 50 ps, because it also bounds the time step.

Each attempt below ran signoff's own netlist of the bench (its header, cells and the deck) in ngspice directly, at most two at a time, and its time is the user CPU time of ngspice. The former deck took 330 s at tt in that way, and its ss_hot time is from ``signoff sim``. Figures are code, frequency (MHz), duty (%) and power (uW), from the extracted rc_core with the other blocks as schematics.

=== ====================================== ====== ============================ ========== ============================ ====
No. Deck                                   tt (s) tt figures                   ss_hot (s) ss_hot figures               Kept
=== ====================================== ====== ============================ ========== ============================ ====
1   before, gear, 50 ps print step, 4.1 us 330    16, 250.918, 49.017, 252.888 278        21, 246.676, 50.515, 225.370
2   1, stopped 150 ns after done           297    16, 250.917, 49.014, 252.899 273        21, 246.676, 50.516, 225.361 yes
3   2 with trtol 7                         225    16, 250.879, 49.030, 253.046 221        22, 250.445, 50.497, 228.417 yes
4   3 with reltol 2e-3                     202    16, 250.802, 49.002, 253.100 203        22, 250.427, 50.493, 228.311 yes
5   3 with abstol 1e-10                    218    16, 250.902, 49.027, 253.019                                         no
6   3 with steps of up to 100 ps           162    16, 249.498, 49.021, 252.629 149        22, 248.950, 50.638, 228.092 no
7   1 with steps of up to 200 ps           310    16, 249.970, 48.984, 252.904                                         no
8   3, trapezoidal, steps up to 100 ps     132    16, 250.343, 48.961, 252.795 135        22, 250.112, 50.455, 228.301 no
9   8 with trtol 1                         177    16, 250.641, 49.061, 252.922 181        22, 250.387, 50.530, 228.346 no
10  3, trapezoidal, steps up to 75 ps      134    16, 251.016, 48.972, 253.381 159        22, 250.628, 50.450, 228.326 no
11  3, trapezoidal, steps up to 60 ps      173    16, 251.296, 48.977, 252.908 175        21, 247.054, 50.436, 225.337 no
12  11 with reltol 2e-3                    155    16, 251.314, 48.985, 252.897 167        21, 247.075, 50.443, 225.341 no
13  3 with a 25 ps print step              305    16, 251.435, 48.994, 252.761                                         no
=== ====================================== ====== ============================ ========== ============================ ====

Over the first 1.2 us, vntol at 1e-5 with abstol at 1e-9 saved 4 % of the iterations, and the trapezoidal method at 50 ps 8 %. A step longer than 50 ps reads the ring slow with gear (attempts 6 and 7). Attempt 13 shows that the 50 ps step of the former deck already reads tt 0.22 % below a 25 ps step. The trapezoidal method reads closer to the finer step and would halve the time, but at ff_cold it moved a figure by more than 0.2 % from the former deck: the frequency by +0.20 % at 60 ps and +0.24 % with reltol 2e-3, and the power by +0.35 % at 75 ps (247.153 MHz and 280.593 uW before). At 75 ps the core supply's current rose by 1 % at tt, while that of vdd33 stayed within 0.04 %. It is therefore not taken, and the same holds for a longer step.

At ss_hot the search's trial of code 22 runs at 250.5 MHz, 100.2 ring cycles in its 400 ns window, so whether it counts 100 or 101 depends on the ring's phase when the window opens. The former deck counted 101 and ended at code 21 (246.68 MHz). Every change of the time-step control moved that phase, and all but attempts 11 and 12 counted 100, tried code 23 (101.7 cycles) and ended at code 22 (250.45 MHz). The ss_hot figures of attempts 4 to 10 are therefore held against attempt 3, which differs from the former deck only in trtol and its stop, and they lie within 0.13 % of it except for the longer gear steps. A release 1 ns later with the former settings kept code 21. ff_cold has the same hazard at code 9, which runs 100.7 cycles a window. The former deck counted 101 there and ended at code 8 (247.15 MHz), the deck as committed counted 100 and kept code 9 (251.73 MHz, 251.80 MHz in the former deck's trial window), and the trapezoidal attempts kept code 8. No setting of the time step can hold such a count, so these flips are not read as a change of the circuit.

The deck as committed gave these figures (``signoff sim``, two runs at a time on a machine shared with other runs, CPU time of the whole command). The times before at ss_cold and ff_cold are those of ngspice alone, as in the attempts.

========== ====== ================================ ====== ================================
Corner     Before Figures before                   Now    Figures now
========== ====== ================================ ====== ================================
tt         326    16, 250.918, 49.017, 252.888     218    16, 250.802, 49.002, 253.100
ss_hot     278    21, 246.676, 50.515, 225.370     215    22, 250.427, 50.493, 228.311
ss_cold    287    31, 248.819, 50.948, 230.108     177    31, 248.882, 50.929, 230.096
ff_cold    344    8, 247.153, 48.099, 280.593      208    9, 251.734, 48.082, 285.141
sample 1   340    16, 251.536, 48.959, 254.942     202    16, 251.425, 48.952, 255.181
sample 2                                           202    18, 250.464, 49.817, 255.361
========== ====== ================================ ====== ================================

The samples are the first two fixed-seed mismatch samples at tt (``--samples 2``, which also ran tt, 606 s for the three runs, two at a time), and sample 1 before was run by ngspice alone on the same netlist. Every done time stayed within 0.1 ns. Outside the two flipped codes, every figure lies within 0.1 % of the former deck. Over CI's 17 runs at tt and the three other corners the bench comes to about 68 CPU-minutes against about 107, a factor of 1.6. The factor of two was not reached with the figures held to 0.2 %.

The repaired DAC then added 37 devices to the macro, about a quarter more, and with them the deck as committed above took 220 s at tt (``signoff sim``, circuit of 71c5436). The whole CI run still came to about 190 CPU-minutes by the benches' times, so the trapezoidal method at 75 ps (attempt 10) was taken after all. The check that the deck's figures stay within 0.2 % holds at tt and at ss_hot, and the frequencies lie closer to the 25 ps step than those of the former deck. At ff_cold its power reads 0.35 % above the former deck, because the core supply's current reads about 1 % high with trapezoidal steps, and this is a known error of the power row's figure, which keeps 15 % of its limit at tt. With the same settings on the present circuit (vdd33 settled from the start, see "Calibration with the slower reference start") the deck gives:

========== ====== ================================
Corner     CPU s  Code, MHz, duty %, uW
========== ====== ================================
tt         187    16, 250.930, 48.985, 254.09
ss_hot     185    22, 250.602, 50.447, 228.38
ss_cold    191    31, 248.851, 50.898, 229.81
========== ====== ================================

These are ``signoff sim signoff/ringclock.toml calibrate --corner NAME --samples 0 -j 1`` on commit 8dffd68's circuit, up to eight runs sharing the machine. With gear at 50 ps and reltol 2e-3 the same circuit took 220 s at tt for 250.80 MHz, and reltol 2e-3 on top of the trapezoidal steps saved nothing (175 s against 171 s at tt on the same copy), so it was not kept.

The command benches' point transients (ringclock/bench.py, and the own decks of the model, rail and step benches) ran gear with the time step bounded by a 25 ps print step. Trapezoidal steps of at most 50 ps gave, on the schematic core run by ngspice directly, 308.37 against 308.45 MHz at tt and code 16, 343.19 against 343.31 MHz at ss_cold and code 40 and 308.25 against 308.26 MHz at ff_cold and code 10, the duty within 0.03 points, in 4.9 to 5.7 s against 7.6 to 8.1 s. At 60 ps the frequency read 0.1 % low at tt, and at 75 ps 0.25 %, so 50 ps was kept. Through signoff at tt, the tune bench took 161 s against 253 s with the same codes and frequencies within 0.05 %, the model bench 119 s against 185 s, and the step bench 99 s against 117 s. The model tables moved by 0.10 to 0.27 % of full scale with the change, and were recorded again (``make model-tables``). The sequence bench keeps gear, because its supply-current peaks read 8 % higher with trapezoidal steps.

Reference overshoot on vdd33 ramps
----------------------------------

The review's finding on a vdd33 ramp of about 1 us was repeated on the reference bench's ramp deck (rc_bgr and rc_vring, vdd up, 37 kOhm load), with the deck run on its own for each ramp and corner (exploration runs on the circuit of ef4f549, not kept). On a 1 us ramp vref reached 1.2803 V against 1.0833 V settled at tt (18.2 %) and 1.3674 V against 1.1131 V at ff_cold (22.8 %), and vring peaked at 1.3730 V (268 ns above 1.32 V) and 1.4423 V (454 ns above). Every ramp from 0.3 to 20 us overshot in both supply orders:

============ ======= ======= ======= ======= ======= =======
Ramp (us)    0.1     0.3     1       3       10      20
============ ======= ======= ======= ======= ======= =======
tt           0.08    3.80    18.19   11.38   4.28    2.29
ff_cold      2.76    10.07   22.85   10.80   4.16    2.26
============ ======= ======= ======= ======= ======= =======

Figures are vref's excess over its settled value in per cent with vdd up throughout. With vdd ramped as vdd33 arrives they are the same within 1.2 points.

The kick capacitor was not the cause. On the 1 us ramp at tt the sense had pulled the injector's gate to 3 mV by 0.5 us, yet the core's current went on rising, from 237 nA to 426 nA at the end of the ramp, while xnb drew 879 nA from ngate against the mirror's 426 nA. The difference came from the pull-up's gate. That device (0.3/120 um) had its gate on ngate and its channel on vdd33, so about 150 fF carried every ramp into the core's NMOS gate line, 450 nA on the 1 us ramp and 45 nA on a 10 us ramp, where the core rode 12 % above its current for the whole ramp. With that gate on ground the 10 us ramp overshot by 0.5 % instead of 4.3 %, but the injector on pbias then drove the core hard on fast ramps (56 % on a 0.1 us ramp at tt), because the mirror passes whatever the injector draws from pbias straight to vg and vref. On the old circuit the pull-up's coupling was also what started the core gently on a fast ramp, which is why the benches' 100 ns ramp looked clean.

Start-up on the core's own current
----------------------------------

The start-up (cells/rc_bgr.spice) now feeds ngate instead of pulling pbias. A long PMOS from vdd33 (0.3/40 um, 0.4 uA at ss_hot to 1.2 uA at ff_cold) feeds ngate through a small PMOS switch. The diode xnb and its pnp take that current, so the core's current rises through xna and R1 at its own pace, and vref sees it only through the mirror. The switch's gate, start, is pulled up by a mirror unit on pbias, which carries the core's own current, and pulled down by a small NMOS (0.3/4 um) on a pnp of its own with its gate on ngate. While the switch feeds ngate, ngate carries the injection as well as the core's current, so the sense wins until the core alone outweighs it. Then start rises, the injection and the sense's pull fall together, and start snaps to vdd33. The sense's 46 nA at tt is the start-up's only static current, and the reference draws 1.852 uA at tt against 1.861 uA before. A 2 um MIM capacitor holds start near ground while vdd33 rises, so that the switch closes at power-up when nothing else drives start. By reading, the same capacitor should reopen the switch after a dip of vdd33 that stops the core, because start then falls with vdd33 and is not carried back up; that case was not simulated.

Once the core ran, it still rode up to 1.4 % high while a slow ramp went on (ff with wcs passives, -40 C, 4 us), even with an ideal current source into ngate switched on the core's current in place of the start-up (0.89 % at ff_cold on a 5 us ramp). pbias follows vdd33, and xna's gate-drain capacitance carried that rise into ngate (2 nA at 0.72 V/us, from the difference between the mirror's and xnb's currents), which the core's loop multiplies. A 2.4 um MIM capacitor from vdd33 to sense, the pair's source node, now lifts the source as much as the gate, and the ride fell to 0.27 % at ff_cold on ramps of 4 and 5 us. The operating point does not move: vref is 1.08324 V at tt and vdd33 3.3 V before and after (operating points, exploration deck), and the reference bench gives 65.73 mV over -40 to 125 C and 3.93 mV from 3.0 to 3.6 V at tt.

Attempts, all on the same exploration deck (not kept):

- Pull-up gate on ground with a PMOS diode above it, the rest as before: 0.30 % on a 20 us ramp, 56 % on a 0.1 us ramp at tt.
- A copy of the core's current from pbias into an NMOS diode, mirrored onto the injector's gate against the pull-up, injector on pbias: the copy's node charged at tens of nA, too slowly for an injector that moves pbias by volts in 100 ns, and vref overshot by 39 to 55 %. A weaker injector (0.3/10 um) still gave 39 %.
- A follower from vdd33 into ngate, its gate on a replica of ngate's level (two NMOS diodes and a pnp) fed by a long PMOS: no overshoot, but the replica's current ran from 0.5 nA (ss_cold, vdd33 3.0 V) to 74 nA (ff with wcs passives, 125 C, 3.6 V), the start at ss_hot took more than 3 us, and at vdd33 3.6 V the follower leaked into ngate and lifted vref by 0.5 to 0.6 mV.
- The present scheme with a 0.3/60 um limit started ss_hot in 2.7 us. With a 0.3/30 um limit vref overshot by 1.14 % at ff_cold on a 0.1 us ramp, and with a 0.5/4 um sense as well by 1.34 %.
- A MIM capacitor from vdd33 to pbias against the ride: 4 um left 1.06 % at ff_cold on a 5 us ramp and 6 um held the start at ss_hot to 2.96 us. A capacitor from pbias to sense made the ride worse (1.14 %), because it also loads pbias.

The reference_ramps bench (``benches/reference.py --ramps``) runs the reference and the rail with the ring's 30 uA on vdd33 ramps of 0.1, 0.3, 1, 3, 10 and 20 us, with vdd up throughout and with vdd ramped in 100 ns as each vdd33 ramp ends, and compares vref with its operating point. It takes 24 to 25 s of CPU a corner. Its rows are reference_ramp_overshoot (at most 1 %) and a vring peak in each order (at most 1.32 V).

============================= ================== ================== ==================
Corner                        vref excess (%)    vring, vdd first   vring, vdd33 first
============================= ================== ================== ==================
tt                            0.108 (10 us)      1.1291 V (10 us)   1.1278 V (20 us)
ss_hot                        0.172 (10 us)      1.1286 V (10 us)   1.1267 V (20 us)
ss_cold                       0.137 (10 us)      1.1007 V (10 us)   1.0999 V (20 us)
ff_cold                       0.190 (0.3 us)     1.1301 V (0.3 us)  1.1301 V (0.3 us)
ss, bcs passives, -40 C       0.25 (10 us)       1.1150 V (10 us)   1.1133 V
ss, bcs passives, 125 C       0.28 (10 us)       1.1507 V (10 us)   1.1476 V (10 us)
ff, wcs passives, -40 C       0.37 (0.1 us)      1.1189 V (0.1 us)  1.1189 V (0.1 us)
ff, wcs passives, 125 C       0.12 (10 us)       1.1305 V (10 us)   1.1294 V
============================= ================== ================== ==================

The worst ramp is in parentheses. The four corners are reference_ramps runs (``signoff sim signoff/ringclock.toml reference_ramps --corner CORNER``, schematic, circuit of 452b132) and the crossings of signoff/rc_vring.toml come from the same deck run on its own (exploration runs, not kept), where a vring peak without a ramp is the same at every ramp to 0.1 mV. ff_cold and the cold wcs crossing were also run at 1.5, 2, 2.5, 4, 5, 6 and 7 us, and none exceeded 0.27 %. Before the change the same figures were 23.5 % and 1.4423 V at ff_cold (1 us ramp).

Rail enable and the reference
-----------------------------

With the new start-up the vdd33-first order still overshot on slow ramps, where the reference has settled before vdd rises: 1.40 % at tt and 1.83 % at ff_cold on a 20 us ramp (exploration deck). Two of the rail's devices (cells/rc_vring.spice) carried the enable into the reference:

- The detector's pull-up had its gate on pbias. As vdd_low fell from vdd33 to ground at enable, its gate-drain capacitance pulled pbias down by 22 mV, which lifted ngate by 4.4 mV, and vref rose 1.3 % and took about a microsecond to return. The pull-up now takes its gate from vg, which turns it fully on until the reference runs, and it is 0.3/4 um, so that its gate, tied to vdd33 through its channel, loads vg little on a ramp. At 0.3/20 um on vg it lifted vref by 2 % on a 3 us ramp at ff_cold, and at 0.3/4 um on pbias the start-up's ride rose to 1.3 %.
- The bleed had its gate on vref, and the rail's jump at enable coupled through it into vref, 12 mV for about a nanosecond. Its gate is now on vdd_low, so that it pulls the rail down exactly while vdd is off and draws nothing from the rail while vdd is up.

With vdd down, vdd_low sits at vdd33 at the four corners and the two hot crossings, so the switch stays open and the bleed holds the rail at ground (operating points, exploration deck). With vdd up, vdd33 carries 32.67 uA at tt against 32.72 uA before and 33.39 uA at ff_cold against 32.60 uA, because the short pull-up passes about 0.8 uA through the detector there. The rail at the operating point rose by 0.5 to 1.0 mV at the corners, since the bleed no longer draws from it, and the rail bench gives vring_low 1.0813 V with fast devices and wcs passives at 125 C (``signoff sim signoff/rc_vring.toml rail --corner ff_wcs_hot``), against 1.081 V in the clean-clone CI run of 1ce59e1.

Supply-order cases on a 10 us ramp
----------------------------------

The supply-order bench now repeats its two orders on a 10 us vdd33 ramp, the ramp with the highest vring on the reference_ramps bench in the vdd-first order at tt, ss_hot and ss_cold (ff_cold peaks at 0.3 us, 1.1301 V against 1.1293 V at 10 us on the exploration deck). Over the six ramps vring's peak varies by at most 5 mV in either order at any corner or crossing. Case e ramps vdd in 100 ns as the 10 us vdd33 ramp ends, and case f ramps vdd33 over 10 us starting 200 ns after vdd. The rows vring_peak_vdd33_first and vring_peak_vdd_first take the higher of the fast and the slow case. Cases e and f print every 0.5 ns, so that the ramp, with the ring stopped, takes long steps. At 1 ns case f stopped at ss_cold with a time step too small at 6.9 us, as the reference started.

========== ============ ============ ============ ============ ============
Corner     a (V)        e (V)        b (V)        f (V)        CPU (s)
========== ============ ============ ============ ============ ============
tt         1.1206       1.1223       1.1224       1.1278       455
ss_hot     1.1235       1.1276       1.1246       1.1348       381
ss_cold    1.1111       1.1133       1.1130       1.1182       373
ff_cold    1.1125       1.1139       1.1172       1.1195       536
========== ============ ============ ============ ============ ============

Figures are vring's peak in each case from ``signoff sim signoff/ringclock.toml sequence --corner CORNER`` (extracted rc_core with the other cells as schematics, circuit of 7750f53), and the last column is the bench's CPU time, against 147 to 194 s a corner for the three cases before. The slow cases peak 1 to 10 mV above the fast ones, and every peak lies more than 0.18 V below 1.32 V. At a 1 ns print step case e read 37 to 41 mV lower at tt and ss_hot, presumably because the longer steps passed over the rail's rise at enable. Case e was not run at 0.1 ns, so the 0.5 ns figures may still read low.

Case f took 229 s of the 455 s at tt, because the ring runs through most of its 10 us ramp, and with it the CI run could not be held within its CPU budget. It is therefore a recorded run (``make sequence-slow``, benches/records/ringclock.toml), and the row vring_peak_vdd_first holds case b. The vdd-first order on every ramp of 0.1 to 20 us stays a row on the reference and rail with the ring's load (ramp_vring_peak_vdd_first), and case e, which is cheap because the ring is stopped through its ramp, stays in vring_peak_vdd33_first.

``make sequence-slow`` on the circuit of 6ced27a (repaired DAC and new start-up, extracted rc_core, the other cells as schematics) gives vring's peak in V:

========== ============ ============ ============ ============ ============
Corner     a            e            b            f            Run (s)
========== ============ ============ ============ ============ ============
tt         1.1206       1.1223       1.1224       1.1277       543
ss_hot     1.1233       1.1277       1.1246       1.1347       443
ss_cold    1.1111       1.1133       1.1130       1.1183       421
ff_cold    1.1124       1.1139       1.1172       1.1195       659
========== ============ ============ ============ ============ ============

The slow vdd-first case f stays the highest by 2 to 10 mV and at least 0.185 V under 1.32 V at every corner. The run times are the whole bench with all five cases, four corners at a time on a machine shared with other runs.

Calibration with the slower reference start
-------------------------------------------

With fast devices and wcs passives at 1.32 V and -40 C the calibrate bench now ends at code 14 and 247.38 MHz, with done 3.563 us after release (``signoff sim benches/crossings/ringclock.toml calibrate --corner ff_wcs_cold``, extracted rc_core with the other cells as schematics, 5 min 33 s), against code 16 and 256.79 MHz before. Code 14 is the tune bench's code on a settled rail (section "Calibration during the reference's start-up"), so the early trials no longer see a rail lifted by the reference's overshoot.

The new start-up is slower where the injection is weakest. On the reference bench vref comes within 0.5 % in 1.45 us at tt, 2.23 us at ss_hot, 1.37 us at ss_cold and 0.77 us at ff_cold after a 100 ns ramp, against 0.77 and 1.96 us before at tt and ss_hot, and on the exploration deck vring comes within 10 % of its level in 1.34 us at ss_hot against 0.76 us with the previous start-up. The calibrate bench at ss_hot (``signoff sim signoff/ringclock.toml calibrate --corner ss_hot``) failed: the ring started 0.58 us after release, the code stayed at 32 until 1.9 us, and when the run ended 3.8 us after release the code was 23 with two bits to decide, so done did not rise and done_time is missed. At ss_cold the ring started 0.55 us after release, the code again stayed at 32 until 1.9 us, and the run ended with code 33 and one bit to decide, so done_time is missed there too. In both runs the ring ran near its settled frequency about 1 us after release, and the first bit changed only about 1.6 us after release. The previous start-up brought the ring up one trial sooner, and ss_hot already needed 3.563 us with it.

At tt the bench now ends at code 15 and 246.64 MHz with done at 3.563 us and 249.23 uW, and at ff_cold at code 9 and 251.67 MHz with done at 3.563 us, against codes 16 and 8, 250.92 and 247.15 MHz and 3.063 us in the clean-clone CI run of 1ce59e1. Every corner run now repeats at least one trial while the reference starts, and the tt calibration ends one step lower.

A 0.3/25 um limit brought vring within 10 % in 1.11 us at ss_hot but overshot by 1.6 % at ff_cold on a 0.1 us ramp, because the injection grows threefold from ss_hot at 3.0 V to ff_cold at 3.6 V and the switch opens once the core carries about a fifth of the injection. A switch that opens at a fixed fraction of the core's settled current at every corner, for instance a sense branch that copies xna and R1 at another area ratio, would let the injection run close to the operating point. That, or a longer wait between vdd33 and the release of rst_n, is open, and until then done_time fails at ss_hot and ss_cold.

The wait was taken. A reference that settles in 2.3 us at the slowest corner is an ordinary start-up time for a bandgap, and an integrator releases rst_n from a power-on reset that follows the supplies. The datasheet therefore asks for 2.5 us between vdd33 and the bias reaching their range and the release of rst_n, and the calibrate and startup benches start with vdd33 and the bias at their levels, so that the reference has settled when the core ramps (the startup bench's own title already described that order). The supply orders and ramps with the reference still starting remain on the reference_ramps and sequence benches. With that, the calibrate bench gives code 16 and 250.93 MHz at tt, code 22 and 250.60 MHz at ss_hot and code 31 and 248.85 MHz at ss_cold, each with done 3.063 us after release, because the first window now opens on a running ring (table in "Calibrate deck run time"). The startup bench gives 80.8 ns at tt and 140.4 ns at ss_cold (``signoff sim``, circuit of 997e494, extracted rc_core with the other cells as schematics), against 60.2 and 128.5 ns in the clean-clone CI run of 1ce59e1, where the DAC's gate line, parked at vdd33 before the core ramp, kicked the ring into motion. The startup deck's core ramp moved from 400 to 100 ns after the start, because nothing else now happens before it.

Margin and crossings after the repairs
--------------------------------------

``make margin`` and ``make crossings`` were run again on commit db76c4a, with the repaired DAC, the new start-up, vdd33 settled in the calibrate and startup decks and the trapezoidal point runs (extracted rc_core, the other cells as schematics). With 1 fF more on each ring node the tune bench gives:

========== ====== ============== ============== =================
Corner     Codes  f(1.5 V) (MHz) f(1.0 V) (MHz) f(2.0 V) (MHz)
========== ====== ============== ============== =================
tt         21, 22 246.81         156.72         336.93
ss_hot     28, 29 247.84         178.68         317.14
ss_cold    39, 40 248.13         187.75         311.72
ff_cold    13, 14 246.36         132.36         361.68
========== ====== ============== ============== =================

The least margins are 6.1 % below 200 MHz and 3.9 % above 300 MHz, both at ss_cold, against 6.2 % and 3.9 % before the repairs. At the crossings:

======================================== ========== ========== ========== ========== ========== ========== ========== ===========
Crossing                                 Code       f (MHz)    Duty (%)   Power (uW) f(1.0 V)   f(2.0 V)   Start (ns) Core (%)
======================================== ========== ========== ========== ========== ========== ========== ========== ===========
ss, 1.32 V, vdd33 3.6 V, -40 C            30         249.36     48.10      286.4      175.56     322.66     127.2      22.1
ff, 1.08 V, vdd33 3.0 V, 125 C            12         250.53     49.76      267.0      126.92     380.86     62.6       15.5
ss with bcs passives, 1.08 V, 125 C       16         246.86     50.62      229.8      149.51     343.48     79.6       12.7
ff with wcs passives, 1.32 V, -40 C       14         247.59     47.99      281.8      136.90     358.07     71.5       8.8
ss with bcs passives, 1.08 V, -40 C       26         251.52     51.02      233.1      163.43     335.25     123.5      22.7
======================================== ========== ========== ========== ========== ========== ========== ========== ===========

Every row that these benches carry is met at every crossing, and done rises 3.063 us after release at each. With fast devices and wcs passives at -40 C the calibration now ends at code 14, which is the tune bench's code there, at 247.59 MHz, where it ended one step high at 256.79 MHz with the reference still overshooting. The supply pushing that the tune bench now prints stays at or under 0.018 % per 100 mV of vdd and 0.267 % per 100 mV of vdd33 in every one of these runs.

The recorded step run at ss_cold (``make dac-step``) first failed its own settled check on the present circuit, because its deck ramped vdd33 at the start and the ring's frequency was still following the slower reference when the first step came. Its deck now starts with vdd33 and the bias settled, as the calibrate deck does. With the top bit's driver 100 ps before or after the low bits' (kit drivers buf_1 to buf_16) the steps between codes 31 and 32 then settle within 19.3 ns and no period is more than 0.28 % short or 0.07 % long (248.66 to 252.89 MHz over the run, extracted rc_core, schematic DAC), where the floating switch nodes gave 8.6 % short.

CI time after the repairs
-------------------------

A clean-clone run of .ci/run with an empty HOME (GNU time over the whole script) took 255 CPU-minutes before these repairs. The cuts, each described above, were the calibrate deck's stop after done, trtol and trapezoidal steps, the point runs' trapezoidal steps, the V-to-I and DAC grids of the model bench in a deck without the ring (their 77 operating points had each gone through gmin stepping with the ring in the deck, 40 s of a 150 s model run), the supply pushing taken from the tune bench's own search instead of a second search on a bench of its own, one planted entry for the DAC fault, the vbp fault aimed at the 16-sample code-63 bench (1.5 CPU-minutes against about 11 for four tune runs, and the patched copy misses it at 195 MHz), and the slow vdd-first supply case as a recorded run. The repairs added runs of their own: the DAC's 37 devices make every whole-circuit run about a fifth slower, the step bench and its planted fault take about 16 CPU-minutes together, and the ramp sweep and the slow vdd33-first case about 3.

The first clean-clone run with the repairs, of commit 8dffd68, took 197.7 CPU-minutes and 37 min 1 s, with the calibrate bench at 66 of them, and missed the step rows at ff_cold, where the step bench's trapezoidal steps left 0.13 % of period noise in its settled window. The step bench went back to gear, and the model bench's split and the pushing's move into the tune bench came after it. The run of commit 6ced27a took 168 CPU-minutes and 31 min 1 s. That is 8 CPU-minutes over the 160 that the run must stay within, so the budget stands in signoff/pending as ci_cpu_minutes. The calibrate bench's 20 runs are the largest share (62 CPU-minutes), and its 16 mismatch samples are fixed by the specification.

The run-time lines of that run give the largest shares: calibrate 61.8 minutes, sequence 17.4, tune 11.1, duty 11.1, the rail bench 9.5, model_temperature 9.5, dac_step 7.8 and the faults 28 (the step fault 12.4 and the DAC fault 8.4 of them), counted with some waiting for a core while the faults ran beside the last benches. Levers that were not taken in time: the sequence bench's cases a and d spend about 60 s a corner with the ring stopped at a 100 ps step, and case a could start with vdd33 settled as the calibrate deck does; the search trials of the command benches could end at 60 ns instead of 80 ns; the jitter bench could take its code from the model's calibration instead of a search of its own on transistors, since its row is a stretch row; and the duty bench could read the duty from the search's own trial at the code found. Together these come to an estimated 10 CPU-minutes, which would bring the run under 160 with little room. A larger cut needs the whole-circuit runs themselves to get cheaper, and the DAC's 37 new devices, 10 of them dummy gates that only load the trim pins, are a quarter of the macro's MOS devices in every such run.

Track-mode power after the DAC repair
-------------------------------------

The goal power_track_uw (the power row's transistors plus the flow's estimate of the logic in track mode) came to 291.12 uW at tt in the clean-clone run of 8dffd68, 2.96 % inside 300 uW, against 289.9 uW before the DAC's switch repair. The power row itself rose from 252.9 to 254.1 uW: the leak bias draws 0.46 uA from vdd at tt and the leaks of the off units about 10 nA each through their followers (DAC-alone operating points), about 1 uW together. This is named here as a risk. By hand estimate, a leak bias of half the current, with the leaks' own width halved, would give back about 0.5 uW and still hold a lifted node above its unit's cut-off, but that was not run.
