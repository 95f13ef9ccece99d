# LatchTrim RingClock

LatchTrim RingClock is a self-trimming 250 MHz clock macro on IHP SG13G2 for the PWM counter of a buck-converter controller. A five-stage current-starved ring runs on the 1.2 V core supply. Its current is the sum of a 6-bit trim DAC, fed from the 10 uA bench bias, and a source-degenerated V-to-I stage that carries the tuning share. Both sit on thick-oxide devices on the 3.3 V control rail, so the control voltage can run above the core supply, and a thick-oxide PMOS mirror moves the sum into the core domain. After reset release the calibration logic counts ring cycles over 8 reference cycles, sets the trim code by successive approximation from the top bit, and freezes it.

The V-to-I device is biased just above its zero-temperature-coefficient current density. Its current then falls slightly when hot, which, with the positive coefficient of its rppd resistor, cancels the ring's own speed-up with temperature. The trimmed frequency moves by less than 1 % from -40 to 125 C on the schematic.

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

RESULTS_TABLE

The rows that are not met, and the parts not yet built, are listed in signoff/pending.

## Blocks

| Block | File | Devices | Function |
|---|---|---|---|
| V-to-I | cells/rc_vtoi.spice | sg13_hv_nmos 1/1 um, rppd 60 kOhm | tuning share, about 12 uA/V |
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
BENCH_TABLE
