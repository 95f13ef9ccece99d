# LatchTrim RingClock

LatchTrim RingClock is a self-trimming 250 MHz clock macro on IHP SG13G2 for the PWM counter of a buck-converter controller. A five-stage current-starved ring runs on the 1.2 V core supply. Its current is the sum of a 6-bit trim DAC, fed from the 10 uA bench bias, and a source-degenerated V-to-I stage that carries the tuning share. Both sit on thick-oxide devices on the 3.3 V control rail, so the control voltage can run above the core supply, and a thick-oxide PMOS mirror moves the sum into the core domain. After reset release the calibration logic counts ring cycles over 8 reference cycles, sets the trim code by successive approximation from the top bit, and freezes it.

The V-to-I device is biased just above its zero-temperature-coefficient current density. Its current then falls slightly when hot, which, with the positive coefficient of its rppd resistor, cancels the ring's own speed-up with temperature. The trimmed frequency moves by 0.8 % from -40 to 125 C on the schematic (drift bench, typical corner).

```
            vdd33 (3.0-3.6 V)                          vdd (1.08-1.32 V)
  ibias ->[ rc_dac   ]--+
  vctrl ->[ rc_vtoi  ]--+--(isum)--[ rc_mirror ]--(iring)--[ rc_ring x5 ]--[ rc_buffer ]--+--> clk_out (50 fF)
                        ^          \_______________ rc_core _______________/              |
  trim[5:0] ------------+                                                                 |
  ref_clk, rst_n --------------[ rc_cal (SystemVerilog) ]<------------- clk_out ----------+
                                  +--> trim[5:0], done
```

## Results

Every figure here comes from the schematic, with junction areas, an estimated 2 fF of wire on each ring node and 10 fF on the summing node, and no extracted layout yet. Each is the worst that the named bench of `signoff run signoff/ringclock.toml` printed at that corner. The limits are the specification's.

| Row | Bench | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| function_tt, cal_freq: calibrated frequency at 1.5 V (MHz) | calibrate | 248.09 | 249.84 | 250.06 | 251.30 | 242.5 to 257.5 |
| trim code found (not a row) | calibrate | 18 | 28 | 38 | 13 | |
| done_time: done after reset release (us) | calibrate | 3.563 | 3.563 | 3.563 | 3.563 | at most 4.0 |
| duty: output duty cycle into 50 fF (%) | calibrate | 49.15 | 49.72 | 50.06 | 49.03 | 45 to 55 |
| power: both domains with bench bias, code frozen (uW) | calibrate | 193.5 | | | | at most 300 |
| tune_low: frequency at 1.0 V (MHz) | tune | 168.5 | 193.7 | 191.1 | 147.4 | at most 200 |
| tune_high: frequency at 2.0 V (MHz) | tune | 330.0 | 303.7 | 305.4 | 353.8 | at least 300 |
| tune_monotonic: least rise over a 0.1 V step (MHz) | tune | 15.9 | 10.3 | 11.1 | 19.9 | at least 0.5 |
| drift, drift_stretch: -40 to 125 C at the code held from 27 C (%) | drift | 0.81 | | | | at most 15 (stretch 6) |
| startup: core ramp end to the fifth full-swing edge (ns) | startup | 47.7 | 55.4 | 62.7 | 43.1 | at most 200 |
| jitter: period jitter, an estimate from .noise at code 32 (ps) | jitter | 7.56 | 7.62 | 6.52 | 7.16 | stretch, no limit |

Under mismatch (16 fixed-seed samples at tt, calibrate bench) the calibrated frequency ran from 247.28 to 250.38 MHz (cal_mismatch, 242.5 to 257.5) and the duty cycle from 48.07 to 50.35 % (duty_mismatch, 45 to 55), with trim codes from 15 to 22. The logic's own cases (logic_cases) gave 0 failures. The jitter figure is not a simulated jitter: ngspice has no periodic noise analysis and its devices make no noise in a transient, so the jitter bench estimates it from .noise at fixed operating points and says so.

All of these come from one run of `.ci/run` on a clean clone, which took 19 minutes on 8 cores.

The rows that are not met, and the parts not yet built, are listed in signoff/pending.

## Blocks

| Block | File | Devices | Function |
|---|---|---|---|
| V-to-I | cells/rc_vtoi.spice | sg13_hv_nmos 1/1 um, rppd 60 kOhm | tuning share, about 12 uA/V by hand from the device tables |
| Trim DAC | cells/rc_dac.spice | sg13_hv_nmos, 0.5/4 um units | 1.0 uA base plus code times 0.2 uA, from the 10 uA bias |
| Transfer mirror | cells/rc_mirror.spice | sg13_hv_pmos 8/2 um pair | isum into the ring's diode, 1:1 |
| Ring | cells/rc_ring.spice | sg13_lv | five identical starved stages, vbn and vbp bias |
| Output buffer | cells/rc_buffer.spice | sg13_lv | taps n1, equal dummy loads on n2 to n5, taper into 50 fF |
| Core (drawn leaf) | cells/rc_core.spice | mirror and ring | the block that will be drawn and extracted |
| Calibration logic | rtl/rc_cal.sv | SystemVerilog | counter on clk_out, search on ref_clk |

top/ringclock.spice wires the blocks and is included by the benches. The design's budgets and each failure met while sizing it are in doc/design_notes.rst, and the review of the plan in doc/design_review.rst.

## Calibration

Reset holds the code at 32. After a two-flop release the logic runs count windows at code 32 until one reaches 16 ring cycles, so that the search starts on a ring that has run a whole window. It then tries each bit from the top: it sets the bit, counts ring cycles over 8 reference cycles (400 ns, 100 cycles at 250 MHz), and clears the bit if the count exceeds 100. A trial under 16 counts is repeated with done held low. Each trial takes 10 reference cycles, so done rises 71 reference cycles after the first reference edge after release (3.55 to 3.60 us). A synchronised copy of done then stops the counter through a clock gate.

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
| done | digital out | calibration finished, code frozen |

## Use

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It judges what the project builds and writes nothing of its own. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

    make calibrate    calibrate at the typical corner and print frequency, code and done time
    make check        pytest, the logic test, and signoff run on each configuration in signoff/

`make` builds the logic's d_cosim library with Verilator through ngspice's vlnggen. `make tables` writes the gm/ID and stage-delay tables under build/tables and their plots in doc/. `.ci/run` installs what these need and runs `make check`.

## Benches

| Bench | Form | Rows | CI time |
|---|---|---|---|
| calibrate | deck and post script, whole circuit with the logic in d_cosim, ramped supplies, reset release to 25 periods after done | function_tt, cal_freq, cal_mismatch, done_time, duty, duty_mismatch, power | 6 to 7 min a run, 20 runs (4 corners, 16 samples) |
| tune | command, trim search at 1.5 V on 110 ns transients with the count rounded down and up, then 1.0 to 2.0 V in 0.1 V steps at every code found | tune_low, tune_high, tune_monotonic | 2 to 4 min a corner |
| drift | command, trim search at 27 C, code held at -40 and 125 C | drift, drift_stretch | 1.5 min |
| startup | deck and post script, core ramped from zero after vdd33 and bias, code 0, 1.0 V control, no initial condition | startup | 0.5 min a corner |
| jitter | command, .noise of two held ring stages and the transient of the same circuit | jitter | 6 s a corner |
| logic_cases | command, the Icarus test of the logic with behavioural rings | logic_cases | under 1 s |
| dac_settle | deck, the DAC stepped from code 31 to 32 with the ring running (recorded run, no row) | | not run in CI |
| sequence | deck, vdd33 before vdd and vdd before vdd33 (recorded run, no row) | | not run in CI |

The spec check of `signoff run` took 18.4 minutes of the 19. Benches start from ramped supplies or from an operating point with one ring node held, never from an operating point alone, because a ring can rest at its metastable point there. Every logic pin reaches the macro through a kit standard cell (sg13g2_buf_1), the reference clock has 0.5 ns edges through 50 ohm, the control has 1 kohm of source impedance, and the bench bias is a thick-oxide PMOS mirror on vdd33.
