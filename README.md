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

Every figure here comes from one run of `.ci/run` on a clean clone of commit 6ced27a with an empty HOME (31 min 1 s on 8 cores, 168 CPU-minutes by GNU time), with rc_core as its extracted netlist (Magic, capacitance only) and the V-to-I, DAC, reference, rail, output buffer and kit driver cells as schematics with the estimated wire loads outside the core. signoff calls these rows met "on the schematic", because part of the circuit has no layout. Each figure is the worst that the named bench printed at that corner. The limits are the specification's, except in the rows from trim_floor on, which are the project's own. The track rows come from the real-number model at each corner's committed table, not from transistors. The last column is the least distance to the limit over the corners, as a share of the limit.

| Row | Bench | tt | ss_hot | ss_cold | ff_cold | Limit | Least spare |
|---|---|---|---|---|---|---|---|
| function_tt, cal_freq: calibrated frequency at 1.5 V (MHz) | calibrate | 250.93 | 250.60 | 248.85 | 247.20 | 242.5 to 257.5 | 1.9 % |
| trim code found (not a row) | calibrate | 16 | 22 | 31 | 8 | 0 to 63 | |
| done_time: done after reset release (us) | calibrate | 3.063 | 3.063 | 3.063 | 3.063 | at most 4.0 | 23.4 % |
| duty: output duty cycle into 50 fF (%) | calibrate | 48.99 | 50.45 | 50.90 | 48.09 | 45 to 55 | 6.9 % |
| power: both domains with bench bias, code frozen (uW) | calibrate | 254.1 | | | | at most 300 | 15.3 % |
| tune_low: frequency at 1.0 V (MHz) | tune | 144.2 | 166.5 | 179.5 | 115.1 | at most 200 | 10.3 % |
| tune_high: frequency at 2.0 V (MHz) | tune | 350.5 | 327.9 | 321.3 | 378.7 | at least 300 | 7.1 % |
| tune_monotonic: least rise over a 0.1 V step (MHz) | tune | 19.6 | 15.2 | 14.0 | 25.0 | at least 0.5 | |
| drift, drift_stretch: -40 to 125 C at the code held from 27 C (%) | drift | 3.87 | | | | at most 15 (stretch 6) | 35 % of the stretch |
| startup: core ramp end to the fifth full-swing edge (ns) | startup | 80.8 | 90.9 | 140.4 | 59.2 | at most 200 | 29.8 % |
| jitter: period jitter, an estimate from .noise at the calibrated code (ps) | jitter | 7.73 | 7.68 | 5.98 | 7.75 | stretch, no limit | |
| model_agreement: model against the whole circuit at code 32 and 1.5 V (%) | model | 0.25 | 0.20 | 0.24 | 0.30 | at most 3 | 90 % |
| trim_floor: code 0, fast devices at 1.08 V, vdd33 3.0 V, 125 C, mean + 3 sigma of 16 samples (MHz) | trim_floor | | | | 210.5 | at most 250 | 15.8 % |
| trim_ceiling: code 63, 1 fF more a ring node, mean - 3 sigma of 16 samples (MHz) | trim_ceiling | | | 290.3 | | at least 250 | 16.1 % |
| duty_spread: duty at each sample's calibrated code, mean +/- 3 sigma of 16 samples (%) | duty | | | 48.48 to 53.13 | | 45 to 55 | 3.4 % |
| supply_pushing: worse side of vdd 60 mV from the corner's, both points inside 1.08 to 1.32 V, calibrated code (% per 100 mV, magnitude) | tune | 0.020 | 0.011 | 0.009 | 0.006 | at most 1 | 98 % |
| supply_pushing_vdd33: worse side of vdd33 0.15 V from the corner's, both points inside 3.0 to 3.6 V (% per 100 mV, magnitude) | tune | 0.083 | 0.098 | 0.255 | 0.030 | at most 1 | 74 % |
| model_tables: largest change from the committed model table, share of full scale (%) | model | 0 | 0 | 0 | 0 | at most 0.1 | |
| model_temperature: model against the whole circuit at -40, 75 and 125 C, code held from the model's calibration (%) | model_temperature | 0.33 | 0.27 | 0.24 | 0.50 | at most 1 | 50 % |
| model_temperature_tables: largest change from the committed sets at the other temperatures, share of full scale (%) | model_temperature | 0 | 0 | 0 | 0 | at most 0.1 | |
| dac_step_departure: largest departure of a period in the 200 ns after a trim step across 15/16, 31/32 and 47/48, both ways, from the span of the two codes' settled periods (%) | dac_step | 0.093 | 0.194 | 0.076 | 0.154 | at most 1 | 81 % |
| dac_step_settle: the same steps to the end of the last period outside 0.2 % of the new code's (ns) | dac_step | 17.5 | 20.6 | 17.8 | 16.2 | at most 50 | 59 % |
| reference_startup: end of a 100 ns vdd33 ramp to vref within 0.5 %, rail loaded with 30 uA (us) | reference | 1.45 | 2.23 | 1.37 | 0.77 | at most 2.8 | 20.5 % |
| reference_slow_start: the same on a 20 us ramp (us) | reference | 0 | 0 | 0 | 0 | at most 2.8 | |
| reference_kick: vref past its settled value on the far side after a 20 fC kick into the core (mV) | reference | 0 | 0 | 0 | 0 | at most 1 | |
| reference_rail: vring at the operating point, ring's 30 uA in a resistor (V) | reference | 1.128 | 1.127 | 1.100 | 1.127 | 1.05 to 1.32 | 4.8 % |
| reference_ramp_overshoot: vref past its operating point on vdd33 ramps of 0.1, 0.3, 1, 3, 10 and 20 us in both supply orders (%) | reference_ramps | 0.108 | 0.172 | 0.137 | 0.190 | at most 1 | 81 % |
| ramp_vring_peak_vdd_first: highest vring over those ramps with vdd up throughout (V) | reference_ramps | 1.129 | 1.129 | 1.101 | 1.130 | at most 1.32 | 14.4 % |
| ramp_vring_peak_vdd33_first: the same with vdd ramped as each vdd33 ramp ends (V) | reference_ramps | 1.128 | 1.127 | 1.100 | 1.130 | at most 1.32 | 14.4 % |
| vring_peak_vdd33_first: highest vring on the whole macro, vdd33 and bias ramped in 100 ns 2.3 us before the core ramp, or in 10 us with the core ramp right after (V) | sequence | 1.122 | 1.128 | 1.113 | 1.114 | at most 1.32 | 14.6 % |
| vring_peak_vdd_first: highest vring on the whole macro, core supply 200 ns before a 100 ns vdd33 ramp (V) | sequence | 1.122 | 1.125 | 1.113 | 1.117 | at most 1.32 | 14.8 % |
| vring_vdd_off: highest vring with vdd33 ramped in 100 ns and vdd never up (V) | sequence | 0.001 | 0.003 | 0.001 | 0.000 | at most 0.1 | |
| track_error: largest distance from 250 MHz with track high over a -40 to 125 C ramp at 50 C per ms, model (%) | track | 1.55 | 1.69 | 1.69 | 1.44 | at most 2 | 15.3 % |
| track_frozen_drift: the same ramp with the code frozen at done, model (%) | track | 4.23 | 13.36 | 13.36 | 6.03 | stretch, no limit | |
| power_track_uw (goal): row power plus the logic in track mode, flow's estimate (uW) | calibrate, flow | 291.1 | | | | at most 300 | 3.0 % |

The ring rail's own rows are in signoff/rc_vring.toml, at the four corners and at four crossings of transistors against passives (ss with bcs passives and ff with wcs passives, each at -40 and 125 C), from the rail bench at the calibrated code. vring lies between 1.081 and 1.187 V at 1.0, 1.5 and 2.0 V control (rows rail_low and rail_high, 1.05 to 1.32 V), the lowest with fast devices, wcs passives, 1.08 V and 125 C at 2.0 V control. Its ripple is 4.1 to 6.5 mV (rail_ripple, at most 11 mV), it settles within 1 % in 15 to 26 ns after the code steps from 0 to 63 and back (rail_settle, at most 50 ns), and at tt it moves by 10.8 mV from -40 to 125 C (rail_temperature, at most 66 mV). signoff/rc_vring.toml signed off with SIGNOFF PASS in the same run.

Under mismatch (16 fixed-seed samples at tt, calibrate bench) the calibrated frequency ran from 246.61 to 252.01 MHz (cal_mismatch) and the duty cycle from 47.10 to 51.10 % (duty_mismatch). The logic's own rows in the same run: logic_bench 0 failures (the logic around the model at every corner's committed tables, track cases included), logic_reset 0 unknown outputs (the logic and its kit-mapped netlist in Icarus, with track low and high), logic_cases 0 failures in 28 cases, flow_routed 0 violations, flow_setup 0.28 ns and flow_hold 0.061 ns (the stock OpenROAD flow, slow and fast Liberty with a 5 % derate). In track mode the logic draws 37.0 uW (flow's estimate, typical Liberty). The jitter figure is not a simulated jitter: ngspice has no periodic noise analysis and its devices make no noise in a transient, so the jitter bench estimates it from .noise at fixed operating points and says so. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the macro's characteristics with the run behind each figure, its calibration sequence, the ring rail, power by domain and by block with the logic's share, the supply order and the model's limits.

Each DAC bit's switch node is lifted from vdd by a thick-oxide follower on the bit's complement as the bit turns off, so a bit that turns off no longer draws its switch node's charge from isum. A trim step with the clock running now moves no period outside the span of the two codes' settled periods by more than 0.19 %, where the floating switch nodes gave up to 6.6 % at ss_cold (dac_step bench on the former DAC). While vdd is down, a second switch beside the DAC reference's dummy, driven by the rail's vdd33-domain detector, holds the DAC's gate line at its level, so the core ramp draws 314 uA from vdd33 at tt against 423 uA before, most of it the rail charging through its current limit. The reference's start-up feeds its NMOS gate line from a limited current through a switch that opens on a copy of the core's own current, so vref stays within 0.19 % of its operating point on every vdd33 ramp from 0.1 to 20 us in both supply orders, where a 1 us ramp took it 18 % high and vring to 1.37 V at tt. It now settles within 2.3 us, and the datasheet asks for 2.5 us between vdd33 and the release of rst_n.

signoff/rc_core.toml signed off with SIGNOFF PASS in the same run: zero DRC errors in the kit's deck, an LVS match (44 devices, 10 ports), 0 markers of the project's own rules, and the core alone (row core_bracket, at least 4 %) bracketing 250 MHz between 12 and 26 uA on a bench rail of 1.1 V by 10.8 % (tt), 12.7 % (ss_hot), 22.7 % (ss_cold) and 8.8 % (ff_cold), and by 15.5 % with fast devices at 1.08 V and 125 C (row core_bracket_fast_hot). All seven planted fault entries were caught: one ring stage drawn wider fails lvs of rc_core, the vbp copy at half width fails trim_ceiling (194.9 MHz, mean - 3 sigma at ss_cold), the DAC's top bit at half its weight fails model_agreement at every corner (12.5 to 13.7 %), bit 5's follower drawn as one unit instead of 32 fails dac_step_departure at three corners (up to 2.73 % at ss_hot), a count window of 7 reference cycles fails logic_bench (64 failed checks), track mode stepping the wrong way fails track_error at every corner's table (29.4 to 94.2 %), and the rail's replica drawn at the follower's size fails reference_rail at three corners (0.973 V at ss_hot). signoff/ringclock.toml signed off with SIGNOFF PASS as well.

The macro holds tune_low, tune_high and cal_freq at every corner with 1 fF more on each ring node than the extracted core (`make margin`, least margins 6.1 % below 200 MHz and 3.9 % above 300 MHz at ss_cold), and every row at five crossings of the specification's ranges (`make crossings`). Both were run on this circuit and are recorded in doc/design_notes.rst, "Margin and crossings after the repairs". With fast devices and wcs passives at -40 C the calibration now ends on the tune bench's code 14 (247.59 MHz), where the reference's former overshoot made it end one step high.

Four rows and the track-mode power are met with less than 3 % to spare, and each is a named risk. cal_freq, function_tt and cal_mismatch lie within the step of the 6-bit trim (1.0 to 1.5 % an LSB), with the search ending between one LSB low and one count high, which no layout can take away. rail_low keeps 31 mV (2.98 %) with fast devices, wcs passives and 125 C at 2.0 V control, and a level resistor a tenth longer would add about 6.5 mV (design notes, "Rail window at the fast, hot crossing"). The goal power_track_uw keeps 8.9 uW (2.96 %), because the DAC's followers and their leak add about 1.2 uW at tt. duty_spread keeps 3.4 % and reference_rail 4.8 %. Every other row keeps at least 6 %.

The whole CI run took 168 CPU-minutes, against the 160 that it must stay within so that a machine of two cores finishes well inside CI's 120 minutes (design review R27). The cuts made are in the design notes ("Calibrate deck run time"): the calibrate deck stops 150 ns after done, restores the trtol that d_cosim lowers and runs trapezoidal steps, the command benches' point transients run trapezoidal steps, the model bench's V-to-I and DAC grids run without the ring, the supply pushing comes from the tune bench's own search, the DAC fault is planted once, the vbp fault is aimed at the code-63 bench, and the slow vdd-first supply case is a recorded run. The repairs themselves added about 30 CPU-minutes: the DAC's 37 devices make every whole-circuit run about a fifth slower, and the step bench and its planted fault take 20 minutes. The budget is therefore not met yet, and it stands in signoff/pending as ci_cpu_minutes. The calibrate bench's 20 runs alone take 62 of them.

signoff/pending, the list of rows not met and parts not built, holds that one item. track_step_period left it with the DAC's switch repair.

## Blocks

| Block | File | Devices | Function |
|---|---|---|---|
| V-to-I | cells/rc_vtoi.spice | sg13_hv_nmos 4/2 um, rppd 46 kOhm | tuning share, 13.1 uA/V from 1.6 to 2.0 V at ss_cold and 16.3 uA/V at ff_cold (model bench, V-to-I alone) |
| Trim DAC | cells/rc_dac.spice | sg13_hv_nmos 0.5/4 um units, sg13_lv inverters | code times 0.25 uA from the 10 uA bias, no base current, each off bit's switch node lifted from vdd by a thick-oxide follower on its complement, a leak of 7 to 12 nA a unit, equal gate loads on every trim pin, the gate line held by the rail's detector while vdd is down |
| Transfer mirror | cells/rc_mirror.spice | sg13_hv_pmos 8/2 um pair | isum into the ring's diode, 1:1 |
| Ring | cells/rc_ring.spice | sg13_lv | five identical starved stages on vring (starving 6/3 um, switches 2/1 um, tap 0.5/0.3 um), the iring diode of two series pairs of stage-sized units, the vbp copy leg at a quarter of iring as one stack of four units each side |
| Reference | cells/rc_bgr.spice | sg13_hv, pnpMPA, rppd | self-biased PTAT core without an amplifier, 1 against 24 pnp units, a start-up that feeds the NMOS gate line until a copy of the core's own current outweighs a copy of the gate line's, vref = VEB + I R2 at 1.08 V falling 0.4 mV/K, 1.85 uA at tt |
| Ring rail | cells/rc_vring.spice | sg13_hv, cap_cmim, rppd | follower 25/1 um from vdd33 with a replica of its gate-source voltage and a level resistor, enable switch from vdd between its source and vring, inrush limit, a bleed on while vdd is down, 1.35 pF on vring and 0.2 pF on its gate |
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

Reset holds the code at 32. After a two-flop release the first count window opens at code 32, which is the trial of the top bit. Each trial sets a bit, counts ring cycles over 8 reference cycles (400 ns, 100 cycles at 250 MHz), and clears the bit if the count exceeds 100. A trial lasts 10 reference cycles, so done rises on the 62nd reference edge after release (3.06 us). The first window counts as a trial only when the ring already ran while the counter was held clear before it opened. Otherwise it is discarded and run again, which brings done to 3.56 us when the ring still counts 16 cycles in that first window. A ring that starts later, or after that window, costs two trials, because the next live window is then taken as the first and discarded as well, and done rises later than the specification's 4 us, so rst_n must be released with the ring running. A trial under 16 counts is repeated with done held low, and takes back the decision before it. A trial whose counter fills at 255 is repeated too, because a reference that stopped inside the window reads that way. After done a synchronised copy of done shuts the ring domain's clock gate and done shuts the reference domain's, so only the gates and the track synchroniser see their clocks.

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
    make sequence-slow  the supply orders with vdd first on a 10 us vdd33 ramp added, at every corner
    make curves-data  the datasheet's tables in doc/data from a signoff run folder
    make curves       the datasheet's plots from doc/data

`make` builds the logic's d_cosim library with Verilator through ngspice's vlnggen and draws rc_core. `make calibrate` runs the whole circuit once, without the mismatch samples, and takes about 3 minutes on one core. `.ci/run` installs what these need and runs `make check` under GNU time, whose last line gives the check's CPU time. The margin and crossing runs are not part of CI. Their results are recorded in doc/design_notes.rst.

## Benches

| Bench | Form | Rows | CI time | CPU-minutes in CI |
|---|---|---|---|---|
| calibrate | deck and post script, whole circuit with the logic in d_cosim, vdd33 and bias settled, core ramped, reset release to 150 ns after done | function_tt, cal_freq, cal_mismatch, done_time, duty, duty_mismatch, power | 174 to 214 s a run, 20 runs | 61.8 |
| tune | command, trim search at 1.5 V on 80 ns transients with the count rounded down and up, then 1.0 to 2.0 V in 0.1 V steps at every code found, then 1.5 V with vdd 60 mV and vdd33 0.15 V either side of the corner's, points inside the supply ranges only | tune_low, tune_high, tune_monotonic, supply_pushing, supply_pushing_vdd33 | 108 to 210 s a run, 4 runs | 11.1 |
| drift | command, trim search at 27 C, code held at -40 and 125 C | drift, drift_stretch | 76 s a run, 1 run | 1.3 |
| startup | deck and post script, vdd33 and bias settled, core ramped from zero, code 0, 1.0 V control, no initial condition | startup | 37 to 41 s a run, 4 runs | 2.7 |
| jitter | command, trim search, then .noise of two held ring stages and the transient of the same circuit | jitter | 45 to 53 s a run, 4 runs | 3.3 |
| model | command, V-to-I and DAC on their grids in one deck and the extracted core with buffer in another, at the corner's temperature, supply terms a step either side, the model in Icarus and the whole circuit at code 32 and 1.5 V, and the built set against the committed one | model_agreement, model_tables | 71 to 83 s a run, 4 runs | 5.0 |
| model_temperature | command, the same grids at the other two of -40, 27 and 125 C, the built sets against the committed ones, then the model's calibrated code held at -40, 75 and 125 C in the model and in the whole circuit | model_temperature, model_temperature_tables | 137 to 147 s a run, 4 runs | 9.5 |
| trim_floor, trim_ceiling | command, one 80 ns transient a sample at code 0 or 63 and 1.5 V | trim_floor, trim_ceiling | 5 to 8 s and 5 to 6 s a sample, 16 samples each | 3.1 |
| duty | command, the logic's trim search at 1.5 V on 80 ns transients, then 150 ns at the code found | duty_spread | 40 to 45 s a run, 16 runs | 11.1 |
| dac_step | command, one 1.59 us transient of the whole macro at 1.5 V with the code stepped 15, 16, 15, 31, 32, 31, 47, 48, 47 through kit drivers | dac_step_departure, dac_step_settle | 104 to 139 s a run, 4 runs | 7.8 |
| logic | command, the self-checking Icarus bench of the logic around the model, at every corner's recorded tables | logic_bench | 9 s a run, 1 run | 0.2 |
| reset | command, the logic and its kit-mapped netlist in Icarus from reset assertion through a calibration, ring clock absent and present | logic_reset | 1 s a run, 1 run | 0.0 |
| flow | command, rc_cal through the stock OpenROAD flow and timed on the final database at slow and fast Liberty, and its power in each mode | flow_routed, flow_setup, flow_hold, logic_power_track | 92 s a run, 1 run | 1.5 |
| logic_cases | command, the Icarus test of the logic with behavioural rings | logic_cases | 11 s a run, 1 run | 0.2 |
| track | command, the model in Icarus with track high and a second die with the code frozen, calibrated at 27 C, then ramped to -40, 125 and -40 C at 50 C per ms | track_error, track_frozen_drift | 32 to 40 s a run, 4 runs | 2.4 |
| sequence | command, one macro a case: vdd33 and bias up 2.3 us before the core ramp, vdd 200 ns before vdd33, vdd33 alone, and vdd33 ramped over 10 us with the core ramp after it, code 32 at 1.5 V | vring_peak_vdd33_first, vring_peak_vdd_first, vring_vdd_off | 235 to 308 s a run, 4 runs | 17.4 |
| reference | command, rc_bgr and rc_vring with the ring's 30 uA in a resistor and vdd up: operating points at -40, 27 and 125 C and at vdd33 3.0 and 3.6 V, start-up on 100 ns and 20 us vdd33 ramps, and a 20 fC kick into the core | reference_startup, reference_slow_start, reference_kick, reference_rail | 5 to 6 s a run, 4 runs | 0.4 |
| reference_ramps | command, the same cells on vdd33 ramps of 0.1, 0.3, 1, 3, 10 and 20 us, with vdd up throughout and with vdd ramped as each vdd33 ramp ends | reference_ramp_overshoot, ramp_vring_peak_vdd_first, ramp_vring_peak_vdd33_first | 24 to 27 s a run, 4 runs | 1.7 |
| planted faults (ringclock.toml) | each fault's row rerun on a patched copy at the row's corners | | side by side, dac_follower_unit 12.4, dac_top_bit_half 8.4, rail_replica_density 0.7, track_step_reversed 3.3, vbp_mirror_half 2.7, window_seven 0.2 | 27.7 |
| core (rc_core.toml) | deck and post script, the extracted core from a thick-oxide current sink at 12 and 26 uA, loaded by the buffer and 50 fF | core_bracket, core_bracket_fast_hot | 10 to 12 s a run, 5 runs | 0.9 |
| rules (rc_core.toml) | command, rules/check.py on the drawn GDS | rules_markers | 2 s a run, 1 run | 0.0 |
| rail (rc_vring.toml) | command, trim search at 1.5 V, the rail's level at 1.0, 1.5 and 2.0 V and its ripple, then the code stepped from 0 to 63 and back | rail_low, rail_high, rail_ripple, rail_settle | 67 to 76 s a run, 8 runs | 9.5 |
| rail_temperature (rc_vring.toml) | command, trim search at 27 C, the rail at -40 and 125 C at that code | rail_temperature | 42 s a run, 1 run | 0.7 |
| track_cosim | deck and post script, the whole circuit at tt with the logic built for a 40-cycle track interval, vctrl stepped 30 mV after done (recorded run, no row) | | not run in CI, 21 min on the circuit before the ring rail | about 21 |
| dac_settle | deck, the DAC stepped between codes 31 and 32 four times with the ring running, the top bit 100 ps before or after the low bits (recorded run, no row) | | not run in CI, 229 s at ss_cold | 3.8 |
| sequence_slow (benches/records) | the sequence bench with the vdd-first order on a 10 us vdd33 ramp added (recorded run, no row) | | not run in CI, 421 to 659 s a corner, four at a time | 7.0 to 11.0 a corner |

The CI time of a run is the time from the first to the last file that it wrote, which `make signoff` prints after each configuration with the faults' reruns and the total. Every run is one ngspice, Icarus or flow process on one core, so its time is its CPU time as long as no more runs than cores are active. When more are, as while the faults run beside the last benches, the times include waiting for a core, so the lines add up to 179 minutes against the 168 CPU-minutes that GNU time gives for the whole `make check`, builds, pytest, the logic tests, DRC, LVS and extraction included. The column therefore reads somewhat high for the faults and the benches that ran with them. Benches start from ramped supplies or from an operating point with one ring node held, never from an operating point alone, because a ring can rest at its metastable point there. Every logic pin reaches the macro through a kit standard cell (sg13g2_buf_1), the reference clock has 0.5 ns edges through 50 ohm, the control has 1 kohm of source impedance, and the bench bias is a thick-oxide PMOS mirror on vdd33. The decks hold no supply values of their own: signoff sets them at each corner, and the project's own scripts read the same corners from signoff/ringclock.limits.toml.
