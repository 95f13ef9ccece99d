# LatchTrim RingClock

LatchTrim RingClock is a self-trimming 250 MHz clock macro on IHP SG13G2 for the PWM counter of a buck-converter controller. A five-stage current-starved ring runs on a rail of its own, vring, which a thick-oxide follower makes from the 3.3 V control supply against a bandgap reference, so the clock does not follow the 1.2 V core supply. Its current is the sum of a 6-bit trim DAC, fed from the 10 uA bench bias, and a source-degenerated V-to-I stage that carries the tuning share. Both sit on thick-oxide devices on the 3.3 V control rail, so the control voltage can run above the core supply, and a thick-oxide PMOS mirror moves the sum into the core domain. After reset release the calibration logic counts ring cycles over 8 reference cycles, sets the trim code by successive approximation from the top bit, and freezes it. With the track pin high the logic goes on counting one window every 51.2 us after done and moves the code by one step when two windows agree that the clock has left a 1 % band, so the clock follows temperature within 2 % of 250 MHz.

The ring's diodes, which every stage shares, are series pairs of stage-sized units with four units' area, so that the ends of the trim range hold to four sigma of mismatch. The ring's switches are sized so that its frequency still rises as I^0.82 at 1.08 V on slow devices, and the V-to-I carries a large share of the current at the slow corners, so the control input keeps its tuning range after the layout's capacitance is added. The transfer mirror and the ring, with a tap inverter in every stage, form the drawn core rc_core, and every row is judged with its extracted netlist in place.

```
            vdd33 (3.0-3.6 V)                                                  vdd (1.08-1.32 V)
  [ rc_bgr ]--(vg, vref)--[ rc_vring ]--(vring)------------------+
                                ^ enable from vdd                |
  ibias ->[ rc_dac   ]--+                                        v
  vctrl ->[ rc_vtoi  ]--+--(isum)--[ rc_mirror ]--(iring)--[ rc_ring x5, taps ]--(tap)--[ rc_buffer ]--+--> clk_out (50 fF)
                        ^          \__________________ rc_core ___________________/                   |
  trim[5:0] ------------+                                                                              |
  ref_clk, rst_n, track -------[ rc_cal (SystemVerilog) ]<------------------ clk_out ------------------+
                                  +--> trim[5:0], done
```

## Results

Every figure here comes from one run of `.ci/run` on a clean clone of commit 1ce59e1 (39 min 43 s on 8 cores), with rc_core as its extracted netlist (Magic, capacitance only) and the V-to-I, DAC, reference, rail, output buffer and kit driver cells as schematics with the estimated wire loads outside the core. signoff calls these rows met "on the schematic", because part of the circuit has no layout. Each figure is the worst that the named bench printed at that corner. The limits are the specification's, except in the rows from supply_pushing on, which are the project's own. The track rows come from the real-number model at each corner's committed table, not from transistors. The last column is the least distance to the limit over the corners, as a share of the limit.

| Row | Bench | tt | ss_hot | ss_cold | ff_cold | Limit | Least spare |
|---|---|---|---|---|---|---|---|
| function_tt, cal_freq: calibrated frequency at 1.5 V (MHz) | calibrate | 250.92 | 246.68 | 248.82 | 247.15 | 242.5 to 257.5 | 1.7 % |
| trim code found (not a row) | calibrate | 16 | 21 | 31 | 8 | 0 to 63 | |
| done_time: done after reset release (us) | calibrate | 3.063 | 3.563 | 3.063 | 3.063 | at most 4.0 | 10.9 % |
| duty: output duty cycle into 50 fF (%) | calibrate | 49.02 | 50.52 | 50.95 | 48.10 | 45 to 55 | 6.9 % |
| power: both domains with bench bias, code frozen (uW) | calibrate | 252.9 | | | | at most 300 | 15.7 % |
| tune_low: frequency at 1.0 V (MHz) | tune | 144.2 | 166.5 | 179.4 | 115.2 | at most 200 | 10.3 % |
| tune_high: frequency at 2.0 V (MHz) | tune | 350.7 | 328.0 | 321.3 | 379.1 | at least 300 | 7.1 % |
| tune_monotonic: least rise over a 0.1 V step (MHz) | tune | 19.6 | 15.2 | 13.9 | 25.1 | at least 0.5 | |
| drift, drift_stretch: -40 to 125 C at the code held from 27 C (%) | drift | 3.91 | | | | at most 15 (stretch 6) | 35 % of the stretch |
| startup: core ramp end to the fifth full-swing edge (ns) | startup | 60.2 | 72.0 | 128.5 | 62.4 | at most 200 | 35.7 % |
| jitter: period jitter, an estimate from .noise at the calibrated code (ps) | jitter | 7.73 | 7.68 | 5.98 | 7.74 | stretch, no limit | |
| model_agreement: model against the whole circuit at code 32 and 1.5 V (%) | model | 0.25 | 0.20 | 0.23 | 0.29 | at most 3 | 90 % |
| trim_floor: code 0, fast devices at 1.08 V, vdd33 3.0 V, 125 C, mean + 3 sigma of 16 samples (MHz) | trim_floor | | | | 210.5 | at most 250 | 15.8 % |
| trim_ceiling: code 63, 1 fF more a ring node, mean - 3 sigma of 16 samples (MHz) | trim_ceiling | | | 281.6 | | at least 250 | 12.6 % |
| duty_spread: duty at each sample's calibrated code, mean +/- 3 sigma of 16 samples (%) | duty | | | 48.25 to 53.47 | | 45 to 55 | 2.8 % |
| supply_pushing: worse side of vdd 60 mV from the corner's, both points inside 1.08 to 1.32 V, calibrated code (% per 100 mV) | pushing | +0.012 | +0.013 | +0.012 | +0.007 | at most 1 in magnitude | 98.7 % |
| supply_pushing_vdd33: worse side of vdd33 0.15 V from the corner's, both points inside 3.0 to 3.6 V (% per 100 mV) | pushing | +0.083 | +0.099 | +0.255 | +0.033 | at most 1 in magnitude | 74.5 % |
| model_tables: largest change from the committed model table, share of full scale (%) | model | 0 | 0 | 0 | 0 | at most 0.1 | |
| model_temperature: model against the whole circuit at -40, 75 and 125 C, code held from the model's calibration (%) | model_temperature | 0.33 | 0.27 | 0.24 | 0.50 | at most 1 | 50 % |
| model_temperature_tables: largest change from the committed sets at the other temperatures, share of full scale (%) | model_temperature | 0 | 0 | 0 | 0 | at most 0.1 | |
| reference_startup: end of a 100 ns vdd33 ramp to vref within 0.5 %, rail loaded with 30 uA (us) | reference | 0.77 | 1.96 | 1.58 | 1.23 | at most 2.8 | 30 % |
| reference_slow_start: the same on a 20 us ramp (us) | reference | 0.74 | 0.86 | 0.76 | 0.66 | at most 2.8 | 69 % |
| reference_kick: vref past its settled value on the far side after a 20 fC kick into the core (mV) | reference | 0 | 0 | 0 | 0 | at most 1 | |
| reference_rail: vring at the operating point, ring's 30 uA in a resistor (V) | reference | 1.127 | 1.126 | 1.099 | 1.127 | 1.05 to 1.32 | 4.7 % |
| vring_peak_vdd33_first: highest vring, vdd33 and bias 2.3 us before the core ramp (V) | sequence | 1.137 | 1.144 | 1.124 | 1.126 | at most 1.32 | 13.3 % |
| vring_peak_vdd_first: highest vring, core supply 200 ns before vdd33 (V) | sequence | 1.130 | 1.126 | 1.184 | 1.169 | at most 1.32 | 10.3 % |
| vring_vdd_off: highest vring with vdd33 up and vdd never (V) | sequence | 0.007 | 0.005 | 0.007 | 0.007 | at most 0.1 | |
| track_error: largest distance from 250 MHz with track high over a -40 to 125 C ramp at 50 C per ms, model (%) | track | 1.41 | 1.66 | 1.66 | 1.50 | at most 2 | 16.8 % |
| track_frozen_drift: the same ramp with the code frozen at done, model (%) | track | 4.25 | 13.39 | 13.39 | 6.19 | stretch, no limit | |
| power_track_uw (goal): row power plus the logic in track mode, flow's estimate (uW) | calibrate, flow | 289.9 | | | | at most 300 | 3.4 % |

The ring rail's own rows are in signoff/rc_vring.toml, at the four corners and at four crossings of transistors against passives (ss with bcs passives and ff with wcs passives, each at -40 and 125 C), from the rail bench at the calibrated code. vring lies between 1.081 and 1.186 V at 1.0, 1.5 and 2.0 V control (rows rail_low and rail_high, 1.05 to 1.32 V), the lowest with fast devices, wcs passives, 1.08 V and 125 C at 2.0 V control. Its ripple is 4.2 to 6.5 mV (rail_ripple, at most 11 mV), it settles within 1 % in 17 to 31 ns after the code steps from 0 to 63 and back (rail_settle, at most 50 ns), and at tt it moves by 10.7 mV from -40 to 125 C (rail_temperature, at most 66 mV). signoff/rc_vring.toml signed off with SIGNOFF PASS in the same run.

Under mismatch (16 fixed-seed samples at tt, calibrate bench) the calibrated frequency ran from 246.19 to 252.27 MHz (cal_mismatch, 1.5 % inside 242.5 MHz) and the duty cycle from 47.17 to 50.81 % (duty_mismatch, 4.8 % inside 45 %). The logic's own rows in the same run: logic_bench 0 failures (the logic around the model at every corner's committed tables, track cases included), logic_reset 0 unknown outputs (the logic and its kit-mapped netlist in Icarus, with track low and high), logic_cases 0 failures in 28 cases, flow_routed 0 violations, flow_setup 0.28 ns and flow_hold 0.061 ns (the stock OpenROAD flow, slow and fast Liberty with a 5 % derate). In track mode the logic draws 37.0 uW (flow's estimate, typical Liberty), so the macro draws 289.9 uW at tt with track high. The jitter figure is not a simulated jitter: ngspice has no periodic noise analysis and its devices make no noise in a transient, so the jitter bench estimates it from .noise at fixed operating points and says so. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the macro's characteristics with the run behind each figure, its calibration sequence, the ring rail, power by domain and by block with the logic's share, the supply order and the model's limits.

With the ring on its own rail the clock moves by at most 0.013 % per 100 mV of core supply and 0.255 % per 100 mV of vdd33 (pushing bench), against -9.0 to +5.0 % per 100 mV of core supply before. The rail costs power, because the ring's current now comes from 3.3 V: the transistors draw 252.9 uW at tt against 207.1 uW before. The vbp copy leg at a quarter of iring, a smaller last stage of the buffer and a second clock gate on the logic's interval counter keep the macro with track high at 289.9 uW.

signoff/rc_core.toml signed off with SIGNOFF PASS in the same run: zero DRC errors in the kit's deck, an LVS match (44 devices, 10 ports), 0 markers of the project's own rules, and the core alone (row core_bracket, at least 4 %) bracketing 250 MHz between 12 and 26 uA on a bench rail of 1.1 V by 10.8 % (tt), 12.7 % (ss_hot), 22.7 % (ss_cold) and 8.8 % (ff_cold), and by 15.5 % with fast devices at 1.08 V and 125 C (row core_bracket_fast_hot). All seven planted fault entries were caught: one ring stage drawn wider fails lvs of rc_core, the vbp copy at half width fails tune_high (278.96 MHz at ss_cold), the DAC's top bit at half its weight fails model_agreement at every corner (12.5 to 13.6 %) and model_tables at every corner (24.8 to 25.2 %), a count window of 7 reference cycles fails logic_bench (64 failed checks), track mode stepping the wrong way fails track_error at every corner's table (22.5 to 42.8 %), and the rail's replica drawn at the follower's size fails reference_rail at three corners (0.973 V at ss_hot). signoff/ringclock.toml signed off with SIGNOFF PASS as well.

The macro holds tune_low, tune_high and cal_freq at every corner with 1 fF more on each ring node than the extracted core (`make margin`, least margins 6.2 % below 200 MHz and 3.9 % above 300 MHz at ss_cold), and every row at five crossings of the specification's ranges (`make crossings`). Both were run on this circuit and are recorded in doc/design_notes.rst.

Five rows are met with less than 3 % to spare, and each is a named risk. cal_freq, function_tt and cal_mismatch lie within the step of the 6-bit trim (1.0 to 1.5 % an LSB), with the search ending between one LSB low and one count high, which no layout can take away. duty_spread keeps 1.53 points (2.8 %) at ss_cold, because the core's tap inverter sets most of the duty's spread and a larger one costs tuning margin on every ring node (design notes, "Duty cycle spread at ss_cold"). rail_low keeps 31 mV (2.9 %) with fast devices, wcs passives and 125 C at 2.0 V control, and a level resistor a tenth longer would add about 6.5 mV (design notes, "Rail window at the fast, hot crossing"). At the crossing of fast devices with wcs passives at -40 C, which is not a sign-off corner, the calibration ends one trim step high at 256.79 MHz, 0.3 % inside the window, because the reference is still settling from its start-up overshoot when the trial of bit 4 counts (design notes, "Calibration during the reference's start-up"). The datasheet asks for 2 us between vdd33 and the release of rst_n where that margin matters. The CI run took 39 min 43 s against the aim of 40, and a second clean-clone run of the documents' commit b928737 took 39 min 54 s with the same verdicts. Every other row keeps at least 3.4 %.

signoff/pending, the list of rows not met and parts not built, holds one item, track_step_period. At ss_cold a track step from code 32 to 31 shortens the next few periods by up to 8.6 % (274.9 MHz), and every step that turns a DAC bit off does the same to a lesser degree, because the bit's switch node floats and its source device draws from isum until the node has charged (`make dac-step`, design notes, "Steps across code 32", recorded before the ring rail). Larger trim drivers did not help, and the DAC's switch needs a redesign that holds in both supply orders.

## Blocks

| Block | File | Devices | Function |
|---|---|---|---|
| V-to-I | cells/rc_vtoi.spice | sg13_hv_nmos 4/2 um, rppd 46 kOhm | tuning share, 13.1 uA/V from 1.6 to 2.0 V at ss_cold and 16.3 uA/V at ff_cold (model bench, V-to-I alone) |
| Trim DAC | cells/rc_dac.spice | sg13_hv_nmos, 0.5/4 um units | code times 0.25 uA from the 10 uA bias, no base current |
| Transfer mirror | cells/rc_mirror.spice | sg13_hv_pmos 8/2 um pair | isum into the ring's diode, 1:1 |
| Ring | cells/rc_ring.spice | sg13_lv | five identical starved stages on vring (starving 6/3 um, switches 2/1 um, tap 0.5/0.3 um), the iring diode of two series pairs of stage-sized units, the vbp copy leg at a quarter of iring as one stack of four units each side |
| Reference | cells/rc_bgr.spice | sg13_hv, pnpMPA, rppd | self-biased PTAT core without an amplifier, 1 against 24 pnp units, start-up, vref = VEB + I R2 at 1.08 V falling 0.4 mV/K, 1.86 uA at tt |
| Ring rail | cells/rc_vring.spice | sg13_hv, cap_cmim, rppd | follower 25/1 um from vdd33 with a replica of its gate-source voltage and a level resistor, enable switch from vdd between its source and vring, inrush limit, bleed, 1.35 pF on vring and 0.2 pF on its gate |
| Output buffer | cells/rc_buffer.spice | sg13_lv | taper on vdd from the n1 tap (0 to vring) into 50 fF, first stage 0.6/0.4 um, last stage 6/3 um |
| Core (drawn leaf) | cells/rc_core.spice, layout/rc_core.py | mirror and ring | drawn by script and extracted |
| Calibration logic | rtl/rc_cal.sv | SystemVerilog | counter on clk_out, search on ref_clk, track mode after done |
| Real-number model | model/ringclock_model.sv, model/tables | SystemVerilog, not for synthesis | the whole macro from block tables, [datasheet](doc/datasheet.rst) |
| Logic flow | flow/run.sh | OpenROAD flow scripts, ihp-sg13g2 | rc_cal placed and routed, timed at slow and fast |

top/ringclock.spice wires the blocks and is included by the benches. Outside the core it keeps estimated wire loads of 3 fF on the tap's route to the taper and 10 fF on isum, and for the reference and rail cells, which are not drawn yet, 10 fF on vring and 5 fF on each of vg, vref and pbias. Its parameter ring_wire_ff adds load on every ring node, zero unless the margin run raises it. The design's budgets and each failure met while sizing it are in doc/design_notes.rst, and the review of the plan and of the first design in doc/design_review.rst. The sizing tables are described in tables/README.rst.

## Layout

rc_core is one flat cell of 37.4 by 22.2 um, drawn by layout/rc_core.py from SG13_dev PCells with sizes read from the cell netlists. A bias block on the left holds the ring's diodes as series stacks of units: in the NMOS row an iring-diode pair, the vbp copy's stack of four and a second iring-diode pair, so the copy's centroid falls on the diode's, and in the PMOS row the vbp diode's stack of four over the copy. The ring follows in seven columns at a 3.6 um pitch: a dummy stage, the five stages in the folded order 1, 5, 2, 4, 3, and a second dummy stage. Each column holds its PMOS devices under the vring rail and its NMOS devices over the vss rail, with the starving device, the switch and the tap inverter side by side. The ring nodes run on Metal2 in a channel between the two rows, every track 7.71 um long with a bias line or a vss shield on each side, so the five nodes carry 4.1 to 4.3 fF of extracted wiring. The transfer mirror is one row of four 4 um fingers below the ring (xout, xdiode, xdiode, xout, with a shorted dummy at each end) in its own thick-oxide NWell on vdd33.

![rc_core](doc/rc_core_layout.png)

signoff/rc_core.toml holds the core's own checks: the kit's DRC deck, LVS against cells/rc_core.spice, the core alone fed from a bench current sink (row core_bracket, and core_bracket_fast_hot at the crossing of fast devices, 1.08 V and 125 C), and rules/ringclock_rules.drc, the project's own script for two of the kit's rules (row rules_markers). That script measures LU.b (every part of N+Activ in PWell within 20 um of a contacted substrate tie, by Euclidean distance) and the space beside a wide line (M1.e, M2.e to M5.e, M1.f to M5.f and TM2.bR). `python3 rules/check.py GDS --cell NAME` prints each rule's marker count and their total, and fails when KLayout, the layout, the report or a rule's category is missing. The GDS is written to build/layout by `make layout` and is not committed.

## Calibration

Reset holds the code at 32. After a two-flop release the first count window opens at code 32, which is the trial of the top bit. Each trial sets a bit, counts ring cycles over 8 reference cycles (400 ns, 100 cycles at 250 MHz), and clears the bit if the count exceeds 100. A trial lasts 10 reference cycles, so done rises on the 62nd reference edge after release (3.06 us). The first window counts as a trial only when the ring already ran while the counter was held clear before it opened. Otherwise it is discarded and run again, which brings done to 3.56 us. A trial under 16 counts is repeated with done held low, and takes back the decision before it. A trial whose counter fills at 255 is repeated too, because a reference that stopped inside the window reads that way. After done a synchronised copy of done shuts the ring domain's clock gate and done shuts the reference domain's, so only the gates and the track synchroniser see their clocks.

With track high the code follows drift after done. Every 1,024 reference cycles (51.2 us, the RTL parameter TRACK_INTERVAL) the logic counts ring cycles over 32 reference cycles at the present code, and when two windows in a row count above 404 or below 396 (99 to 101 for each 8 cycles) it steps the code by one toward the target. Steps saturate at 0 and 63, and a window under 64 counts or with a full counter changes nothing. Between windows only the interval counter runs, behind a third clock gate, with its upper six bits behind a fourth that opens once in sixteen reference cycles, and the counter's gate is reopened from the reference domain while count_clear still holds the counter. Track mode needs a running reference and vctrl at 1.5 V. With track low the logic behaves exactly as before.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | core, 1.08 to 1.32 V |
| vdd33 | supply | control domain, 3.0 to 3.6 V, normally up before vdd |
| vss | ground | one substrate, one ground |
| vctrl | analog in | control voltage, 1.0 to 2.0 V in use, 1.5 V during calibration |
| ibias | analog in | 10 uA bench bias, sourced from vdd33 |
| ref_clk | digital in | 20 MHz reference |
| rst_n | digital in | active low, calibration starts at its release |
| clk_out | digital out | 250 MHz into 50 fF, and the logic's clock |
| done | digital out | calibration finished, code frozen unless track is high |
| track | digital in | static, high: the code follows drift after done |

## Use

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It judges what the project builds and writes nothing of its own. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

    make check        pytest, the logic tests, and signoff run on each configuration in signoff/
    make calibrate    one calibration at the typical corner, printing code, frequency, done time, duty and power
    make margin       the tune bench at every corner with 1 fF more on each ring node than the extracted core
    make crossings    calibrate, tune, startup and core benches at five crossings of the specification's ranges
    make record-power power by block and by domain at tt
    make tables       gm/ID and stage-delay tables under build/tables, and their plots in doc/
    make layout       rc_core's GDS under build/layout and its picture in doc/
    make model-tables the model and temperature benches at every corner, recording model/tables
    make model-records calibration through the model over the corners and 16 mismatch samples' spread
    make record-temperature   the code held from 27 C over temperature at every corner, into doc/data
    make record-temperature-model   the same codes and temperatures through the model, into doc/data
    make record-track the track bench's ramp through the model at every corner, into doc/data
    make track-cosim  track mode on transistors at tt, the whole circuit with a short track interval
    make dac-step     the trim code stepped across 32 with the clock running, at ss_cold
    make curves-data  the datasheet's tables in doc/data from a signoff run folder
    make curves       the datasheet's plots from doc/data

`make` builds the logic's d_cosim library with Verilator through ngspice's vlnggen and draws rc_core. `make calibrate` runs the whole circuit once, without the mismatch samples, and takes about 5 minutes on one core (4 min 26 s to 5 min 44 s a run in the CI run of 1ce59e1). `.ci/run` installs what these need and runs `make check`. The margin and crossing runs are not part of CI. Their results are recorded in doc/design_notes.rst.

## Benches

| Bench | Form | Rows | CI time |
|---|---|---|---|
| calibrate | deck and post script, whole circuit with the logic in d_cosim, ramped supplies, reset release to 25 periods after done | function_tt, cal_freq, cal_mismatch, done_time, duty, duty_mismatch, power | 266 to 344 s a run, 20 runs (4 corners, 16 samples) |
| tune | command, trim search at 1.5 V on 80 ns transients with the count rounded down and up, then 1.0 to 2.0 V in 0.1 V steps at every code found | tune_low, tune_high, tune_monotonic | 114 to 209 s a corner |
| pushing | command, the same trim search, then 1.5 V at every code found with vdd 60 mV and vdd33 0.15 V either side of the corner's, points inside the supply ranges only | supply_pushing, supply_pushing_vdd33 | 57 to 120 s a corner |
| drift | command, trim search at 27 C, code held at -40 and 125 C | drift, drift_stretch | 87 s |
| startup | deck and post script, core ramped from zero after vdd33 and bias, code 0, 1.0 V control, no initial condition | startup | 41 to 45 s a corner |
| jitter | command, trim search, then .noise of two held ring stages and the transient of the same circuit | jitter | 52 to 57 s a corner |
| model | command, V-to-I, DAC and extracted core with buffer on their grids at the corner's temperature, supply terms a step either side, the model in Icarus and the whole circuit at code 32 and 1.5 V, and the built set against the committed one | model_agreement, model_tables | 141 to 154 s a corner |
| model_temperature | command, the same grids at the other two of -40, 27 and 125 C, the built sets against the committed ones, then the model's calibrated code held at -40, 75 and 125 C in the model and in the whole circuit | model_temperature, model_temperature_tables | 264 to 271 s a corner |
| trim_floor, trim_ceiling | command, one 80 ns transient a sample at code 0 or 63 and 1.5 V | trim_floor, trim_ceiling | 6 to 9 s a sample, 16 samples each |
| duty | command, the logic's trim search at 1.5 V on 80 ns transients, then 150 ns at the code found | duty_spread | 50 to 55 s a sample, 16 samples |
| logic | command, the self-checking Icarus bench of the logic around the model, at every corner's recorded tables | logic_bench | 9 s |
| reset | command, the logic and its kit-mapped netlist in Icarus from reset assertion through a calibration, ring clock absent and present | logic_reset | 1 s |
| flow | command, rc_cal through the stock OpenROAD flow and timed on the final database at slow and fast Liberty, and its power in each mode | flow_routed, flow_setup, flow_hold, logic_power_track | 92 s |
| logic_cases | command, the Icarus test of the logic with behavioural rings | logic_cases | 9 s |
| core (rc_core.toml) | deck and post script, the extracted core from a thick-oxide current sink at 12 and 26 uA, loaded by the buffer and 50 fF | core_bracket, core_bracket_fast_hot | 10 to 13 s a run, five runs |
| rules (rc_core.toml) | command, rules/check.py on the drawn GDS | rules_markers | 2 s |
| track | command, the model in Icarus with track high and a second die with the code frozen, calibrated at 27 C, then ramped to -40, 125 and -40 C at 50 C per ms | track_error, track_frozen_drift | 28 to 31 s a corner |
| track_cosim | deck and post script, the whole circuit at tt with the logic built for a 40-cycle track interval, vctrl stepped 30 mV after done (recorded run, no row) | | not run in CI, 21 min |
| dac_settle | deck, the DAC stepped between codes 31 and 32 four times with the ring running, the top bit 100 ps before or after the low bits (recorded run, no row) | | not run in CI, 2.3 min |
| sequence | command, one macro a case: vdd33 and bias up 2.3 us before the core ramp, vdd 200 ns before vdd33, and vdd33 alone, code 32 at 1.5 V | vring_peak_vdd33_first, vring_peak_vdd_first, vring_vdd_off | 147 to 194 s a corner |
| reference | command, rc_bgr and rc_vring with the ring's 30 uA in a resistor and vdd up: operating points at -40, 27 and 125 C and at vdd33 3.0 and 3.6 V, start-up on 100 ns and 20 us vdd33 ramps, and a 20 fC kick into the core | reference_startup, reference_slow_start, reference_kick, reference_rail | 5 s a corner |
| rail (rc_vring.toml) | command, trim search at 1.5 V, the rail's level at 1.0, 1.5 and 2.0 V and its ripple, then the code stepped from 0 to 63 and back | rail_low, rail_high, rail_ripple, rail_settle | 75 to 82 s a corner, 8 corners |
| rail_temperature (rc_vring.toml) | command, trim search at 27 C, the rail at -40 and 125 C at that code | rail_temperature | 49 s |

The CI times are the run-time lines that `make signoff` prints after each configuration, taken from the first to the last file that a run wrote, so they leave out any wait for a free core. The spec check of signoff/ringclock.toml took 24.1 of the 39.7 minutes, its six planted faults a further 11.4, and signoff/rc_vring.toml 2.2. The faults run side by side, each over its row's corners one after another, and the longest is the vbp fault's four tune runs. No fault names the model_temperature bench. Benches start from ramped supplies or from an operating point with one ring node held, never from an operating point alone, because a ring can rest at its metastable point there. Every logic pin reaches the macro through a kit standard cell (sg13g2_buf_1), the reference clock has 0.5 ns edges through 50 ohm, the control has 1 kohm of source impedance, and the bench bias is a thick-oxide PMOS mirror on vdd33. The decks hold no supply values of their own: signoff sets them at each corner, and the project's own scripts read the same corners from signoff/ringclock.limits.toml.
