LatchTrim RingClock
===================

LatchTrim RingClock is a self-trimming 250 MHz clock macro on IHP SG13G2, made to clock the PWM counter of a buck-converter controller. A five-stage current-starved ring oscillator runs on a rail of its own, about 1.13 V, which a thick-oxide follower regulates from the 3.3 V control supply against a bandgap reference, so the clock does not follow the core supply. Its bias current is the sum of a 6-bit trim DAC, fed from a 10 uA bias, and a source-degenerated V-to-I stage driven by the control voltage. Both sit on thick-oxide devices on the 3.3 V control supply, so the control input can run above the core supply. A thick-oxide PMOS mirror carries the sum into the core domain. After reset release the calibration logic counts ring cycles against a 20 MHz reference, sets the trim code by successive approximation and freezes it, so the output lies within 3 % of 250 MHz at 1.5 V control at any corner. The control voltage then tunes the frequency from below 200 MHz to above 300 MHz. In track mode the logic keeps measuring after done and moves the code one step at a time, so the clock follows temperature within 2 % of 250 MHz.

Block diagram
-------------

::

              vdd33 (3.0 to 3.6 V)                                        vdd (1.08 to 1.32 V)
    [ reference ]--[ rail follower ]--(vring)------------------+   enabled from vdd
    ibias ->[ trim DAC ]--+                                    v
    vctrl ->[ V-to-I   ]--+--(isum)--[ mirror ]--(iring)--[ ring x5 ]--[ buffer ]--+--> clk_out
                          ^                                                        |
    trim[5:0] ------------+                                                        |
    ref_clk, rst_n, track -[ calibration logic ]<------------- clk_out ------------+
                              +--> done

The mirror and the ring, with a tap inverter in every stage, form the drawn core rc_core (37.4 by 22.2 um). The ring, its bias and its taps run on vring, and the buffer on vdd takes the tap's 0 to vring swing. The reference (rc_bgr) and the rail (rc_vring) are schematics with estimated wire loads. The logic is synthesised from rtl/rc_cal.sv and is clocked from clk_out.

Pins
----

========= ========= ========== ===========================================================
Pin       Domain    Direction  Function
========= ========= ========== ===========================================================
vdd       core      supply     1.08 to 1.32 V
vdd33     control   supply     3.0 to 3.6 V, up before vdd in normal use
vss       both      ground     one ground and one substrate for both domains
vctrl     control   analog in  control voltage, 1.0 to 2.0 V, held at 1.5 V from reset release until done
ibias     control   analog in  10 uA bias, sourced from vdd33 into the DAC reference
ref_clk   core      input      20 MHz reference, 1.2 V CMOS
rst_n     core      input      active low, asserted asynchronously; calibration starts at its release
track     core      input      static; low: the code freezes at done, high: the code follows drift after done
clk_out   core      output     ring clock into up to 50 fF, also the logic's clock
done      core      output     high once the trim code is frozen
========= ========= ========== ===========================================================

Operating conditions
--------------------

================================= ========= ========= ========= =====
Parameter                         Min       Typ       Max       Unit
================================= ========= ========= ========= =====
core supply vdd                   1.08      1.2       1.32      V
control supply vdd33              3.0       3.3       3.6       V
junction temperature              -40       27        125       C
control voltage vctrl             1.0       1.5       2.0       V
bias current into ibias                     10                  uA
reference frequency                         20                  MHz
load on clk_out                                       50        fF
================================= ========= ========= ========= =====

Electrical characteristics
--------------------------

Minimum, typical and maximum are taken over the four corners of the sign-off: tt (1.2 V, 3.3 V, 27 C), ss_hot (1.08 V, 3.0 V, 125 C), ss_cold (1.08 V, 3.0 V, -40 C) and ff_cold (1.32 V, 3.6 V, -40 C). Typical is tt. Unless the source column says otherwise, the figures come from the clean-clone CI run of commit 6ced27a, in which rc_core is its extracted layout (capacitance only) and the V-to-I, DAC, reference, rail, buffer and the kit cells on the logic pins are schematics with estimated wire loads.

========================================= ====== ====== ====== ======= =============================================
Parameter                                 Min    Typ    Max    Unit    Source
========================================= ====== ====== ====== ======= =============================================
calibrated frequency, vctrl 1.5 V         247.20 250.93 250.93 MHz     calibrate bench, whole circuit with the logic
calibrated frequency, 16 mismatch samples 246.61        252.01 MHz     calibrate bench at tt
trim code found                           8      16     31             calibrate bench
done after reset release                  3.063  3.063  3.063  us      calibrate bench
duty cycle into 50 fF                     48.09  48.99  50.90  %       calibrate bench
duty cycle, 16 mismatch samples           47.10         51.10  %       calibrate bench at tt
duty cycle at ss_cold, mean -/+ 3 sigma   48.48         53.13  %       duty bench, 16 samples
frequency at vctrl 1.0 V                  115.1  144.2  179.5  MHz     tune bench, calibrated codes
frequency at vctrl 2.0 V                  321.3  350.5  378.7  MHz     tune bench, calibrated codes
least rise over a 0.1 V control step      13.95  19.58  25.05  MHz     tune bench
supply pushing against vdd, worse side    +0.006 +0.020 +0.020 %/100mV tune bench, calibrated codes
supply pushing against vdd33, worse side  +0.030 +0.083 +0.255 %/100mV tune bench, calibrated codes
ring rail vring, 1.0 to 2.0 V control     1.081  1.132  1.187  V       rail bench, eight corners and crossings
ripple on vring, calibrated code          4.1    5.5    6.5    mV      rail bench, eight corners and crossings
code 0, fast 1.08 V 125 C, mean + 3 sigma               210.5  MHz     trim_floor bench, 16 samples
code 63, ss_cold + 1 fF, mean - 3 sigma   290.3                MHz     trim_ceiling bench, 16 samples
period departure after a trim step               0.093  0.194  %       dac_step bench, steps across 16, 32 and 48
DAC settling after a trim step                   17.5   20.6   ns      dac_step bench
drift, -40 to 125 C, code held from 27 C         3.87          %       drift bench at tt
drift at the process corners              6.27          13.40  %       temperature record (below)
error in track mode, 50 C per ms ramp     1.44   1.55   1.69   %       track bench, model (below)
start-up, end of core ramp to fifth edge  59.2   80.8   140.4  ns      startup bench
period jitter, estimate from .noise       5.98   7.73   7.75   ps      jitter bench
power, both domains, code frozen          228.4  254.1  285.4  uW      calibrate bench, transistors
model against the whole circuit, code 32  0.20   0.25   0.30   %       model bench
model against the circuit, -40 to 125 C   0.24   0.33   0.50   %       model_temperature bench
========================================= ====== ====== ====== ======= =============================================

The calibrated frequency lies between one trim step low and one count (1 %) high of 250 MHz, and one trim step moves the output by 1.0 to 1.5 %, so the error is set by the 6-bit step rather than by the analog blocks. The ends of the trim range hold to four sigma of mismatch: code 0 stays below 250 MHz where the ring runs fastest for its current, and code 63 above 250 MHz where it runs slowest, with 1 fF more on each ring node. At a held code the output moves with the core supply by +0.020 % per 100 mV at tt, +0.011 % at ss_hot, +0.009 % at ss_cold and +0.006 % at ff_cold, each the worse side of a 60 mV step from the corner's supply with both points inside 1.08 to 1.32 V, because the ring runs on its own rail and only the buffer's delay follows vdd. Against vdd33 it moves by +0.083 % per 100 mV at tt, +0.098 % at ss_hot, +0.255 % at ss_cold and +0.030 % at ff_cold (the worse side of a 0.15 V step with both points inside 3.0 to 3.6 V), through the output resistance of the V-to-I, the DAC and the follower and the reference's own term. These are the tune bench's figures at the calibrated codes. Before the ring rail the same bench gave -6.05, -0.70, +5.01 and -9.00 % per 100 mV against vdd. At the process corners the code held from 27 C drifts further than at tt, 13.4 % with slow devices at 1.08 V and 6.3 % with fast devices at 1.32 V, because the ring's delay and the V-to-I then move the same way with temperature. At tt the drift is 3.87 %, against 1.75 % with the ring on vdd at 1.2 V. The rail itself moves by only 10.7 mV over the range, so the rise comes from the ring's own temperature behaviour at its lower supply, which no run has separated further. The drift limit of the specification is set at tt, and a design that must hold its frequency over temperature at the process corners should use track mode. The jitter is not a simulated figure: ngspice has no periodic noise analysis and its devices make no noise in a transient, so the jitter bench estimates the period jitter from .noise at fixed operating points, with the reference and the rail in the circuit.

.. figure:: datasheet_tune.png

   Output frequency against control voltage at the calibrated code of each corner (tune bench).

.. figure:: datasheet_temperature.png

   Output frequency against temperature at the code found at 27 C and 1.5 V (recorded temperature bench, ``make record-temperature``), and through the real-number model at the same codes and each corner's table (dashed, ``make record-temperature-model``). ss_hot and ss_cold share one curve, because the bench sets the temperature itself and the two corners differ only in temperature.

=========== ====== ==================== ==================== ========================
Corner      Code   Drift, transistors   Drift, model         Largest difference
=========== ====== ==================== ==================== ========================
tt          15     4.16 %               4.24 %               0.34 %
ss          26     13.41 %              13.39 %              0.34 %
ff_cold     8      6.27 %               6.19 %               0.50 %
=========== ====== ==================== ==================== ========================

The drift is the range over -40 to 125 C at the held code as a share of the frequency at 27 C, and the last column is the largest distance of the model from the transistors over the eight temperatures.

.. figure:: datasheet_duty.png

   Duty cycle of clk_out into 50 fF at the four corners and over the 16 mismatch samples (calibrate bench).

Calibration
-----------

Reset holds the trim code at 32. rst_n is released through a two-flop synchroniser in each clock domain. The logic then runs trials of ten reference cycles. Each trial sets one bit from the top, waits a cycle for the current to settle, counts ring cycles over eight reference cycles (400 ns, 100 cycles at 250 MHz), drains the window's synchroniser for a cycle and clears the bit if the count exceeds 100. The first window counts as the top bit's trial when the ring was already running while the counter was held clear, so done rises on the 62nd reference edge after release, 3.06 us. vctrl must be held at 1.5 V from release until done.

A trial that counts fewer than 16 cycles shows a ring that is not running. It is run again with done held low, and the decision before it is taken back, because that window may have been cut short. A trial whose counter fills (255 counts) is run again too, because a count that fills the counter cannot be told from a reference that stopped inside the window. A ring that starts early enough to count 16 cycles in the first window therefore costs one trial (done at 3.56 us). One that starts later, or after that window, costs two trials, because the next live window is then taken as the first and discarded as well, and done rises later than the specification's 4 us, so rst_n must be released with the ring running (section Supply order). With no ring at all done stays low and the code stays at 32. Asserting rst_n at any time restarts the calibration. After done with track low both clock domains of the logic are stopped by clock gates, and the code stays frozen while vctrl moves.

A reference that stops for longer than about 0.6 us inside a count window is caught by the full counter. A shorter gap lengthens the window without filling the counter and can move the code, so the reference must run without gaps from reset release until done.

.. figure:: datasheet_sequence.png

   Trim code and output frequency against time after reset release at tt, one point a reference cycle (calibrate bench, whole circuit with the logic in co-simulation). The bench starts with vdd33 settled, so the ring runs at its code-32 frequency from the release on.

Track mode
----------

With track high the logic keeps measuring after done. Every 1,024 reference cycles (51.2 us) it counts ring cycles over a window of 32 reference cycles (1.6 us, 400 cycles at 250 MHz) at the present code. The band is 396 to 404 counts, which is 99 to 101 counts for each 8 reference cycles. When two windows in a row fall on the same side of the band, the code moves by one step toward the target, and the next step again needs two windows. The code therefore moves by at most one step every 102.4 us, and it saturates at 0 and 63. A window that counts fewer than 64 cycles (a ring that is not running) or fills the 10-bit counter (a reference that stopped) is no measurement and changes nothing. Between windows only a 10-bit interval counter runs, behind a clock gate of its own, with its upper six bits behind a second gate that opens once in sixteen reference cycles, and the search and counter domains stay stopped as in the frozen state.

track is synchronised on ref_clk and may be changed at any time. With track low the code freezes at done exactly as before. When track falls, a window under way finishes without a step and the logic stops, and when it rises again the interval resumes where it stopped. Asserting rst_n restarts a full calibration in either mode. Track mode holds the frequency, so it takes back any move of vctrl: vctrl must stay at 1.5 V while tracking, and the reference must run without gaps. A stop longer than about 2.4 us inside a window fills the counter and is ignored. A shorter stop lengthens the window and can cost one step, which the following windows take back.

The track bench calibrates the die at 27 C through the real-number model, ramps it to -40 C, then to 125 C and back to -40 C at 50 C per ms, and compares a die that tracks with one whose code is frozen at done, on each corner's recorded table (``signoff sim signoff/ringclock.toml track --corner CORNER``, from the model).

========= ============ ============== ====== ============= ==============
Table     Code at 27 C Codes tracking Steps  Track error   Frozen drift
========= ============ ============== ====== ============= ==============
tt        15           15 to 17       6      1.55 %        4.23 %
ss_hot    26           22 to 31       22     1.69 %        13.36 %
ss_cold   26           22 to 31       22     1.69 %        13.36 %
ff_cold   9            8 to 11        7      1.44 %        6.03 %
========= ============ ============== ====== ============= ==============

The track error is the largest distance of any period from 250 MHz after the first track window, and the frozen drift is the frozen die's range over the ramp as a share of its frequency at 27 C (clean-clone CI run of 6ced27a, track bench). At tt the die steps six times and the largest error falls at -25.9 C on the way down. The ss_hot and ss_cold tables hold the same temperature sets, so they give the same figures. The model's frozen drift lies within 0.08 points of the transistors' record at every corner (table above, on the circuit of 1ce59e1).

.. figure:: datasheet_track.png

   Output frequency against temperature over the ramp, tracking and with the code frozen at done, through the model at each corner's table (``make record-track``). The dotted lines lie 2 % either side of 250 MHz.

Two recorded transistor runs show track mode on the whole circuit (extracted rc_core, schematic V-to-I, DAC and buffer). The track co-simulation was made before the ring rail, with the ring on vdd, and was not run again on the present circuit, so its frequencies and powers belong to that circuit. At tt with a track interval of 40 reference cycles (``make track-cosim``), a 30 mV step of vctrl down after done takes the output from 246.54 to 240.10 MHz, and the code steps from 15 to 16 and 17 on the second and fourth windows, ending at 248.56 MHz. The transistors draw 207.07 uW at code 15 and 208.55 uW at code 17 with track high. At ss_cold the steps between codes 31 and 32 (``make dac-step``, run again on the present circuit with vdd33 settled at the start, extracted rc_core) settle within 19.3 ns, and with the top bit 100 ps before or after the low bits no period is more than 0.28 % short or 0.07 % long, against 8.6 % short (274.9 MHz) before the DAC's switch repair. Each off bit's switch node is now lifted from vdd by a thick-oxide follower on the bit's complement, so a bit that turns off draws nothing from isum. The dac_step bench holds every period in the 200 ns after steps both ways across 15/16, 31/32 and 47/48 within 0.19 % of the span between the two codes' settled periods at every corner (row dac_step_departure, at most 1 %), and the DAC settles within 20.6 ns (row dac_step_settle, at most 50 ns), inside the reference cycle that the logic lets pass before a count window.

Track mode adds these crossings to the logic, each constrained in flow/constraint.sdc:

============================== ============================== ===================================================================================
From                           To                             Scheme
============================== ============================== ===================================================================================
track pin                      track_sync (ref_clk)           two-flop synchroniser, 2.7 ns bound, no hold check
track_trial (ref_clk)          enable of the counter's gate   changes only while count_clear holds the counter clear, 2.7 ns bound, no hold check
count bus (ring_clk)           track verdicts (ref_clk)       read static after the window synchroniser drains, 2.7 ns bound
search_run, verdicts, done     enables of the reference gates single clock, timed
============================== ============================== ===================================================================================

A late or runt edge of the counter's clock at the gate's opening or closing finds the counter and the window synchroniser held clear and the done and reset synchronisers settled, so it changes nothing that is read.

Ring rail
---------

The ring, its bias diodes and its taps run on vring. A thick-oxide NMOS follower (rc_vring) drives it from vdd33, with its gate at the reference's vref plus the gate-source voltage of a replica device and the drop of a level resistor, so that vring sits near 1.13 V. vref (rc_bgr) is a base-emitter voltage plus a PTAT drop from a self-biased PTAT core without an amplifier. It is 1.08 V at tt and falls 0.4 mV/K, which cancels the level resistor's rise with the same PTAT current. A 1.35 pF MIM capacitor holds vring's ripple, a 0.2 pF one on the follower's gate keeps load steps out of the reference, and a long device on the detector's output bleeds vring while vdd is down. The rail's path is enabled from vdd: a detector of vdd in the vdd33 domain closes a thick-oxide switch between the follower's source and vring, and a thick-oxide PMOS in the follower's drain limits the current that charges the rail at enable. With vdd off and vdd33 in its range the rail is cut off and bled to ground, so no thin-oxide device sees vdd33. On a slow vdd33 ramp at high temperature the detector can lag while vdd33 passes mid-range, so the switch conducts and vring rises toward its operating level for that part of the ramp (section Supply order). The reference runs from vdd33 and starts by itself, and it draws 1.85 uA at tt, its output branch of 1.25 uA included.

================= ====== ======================== ============ ============== =================
Corner            Code   vring at 1.0/1.5/2.0 V   Ripple (mV)  Step 0 to 63   Settling (ns)
================= ====== ======================== ============ ============== =================
tt                16     1.162 / 1.132 / 1.110    5.5          -61 mV         18.0
ss_hot            22     1.161 / 1.133 / 1.111    4.7          -71 mV         25.6
ss_cold           32     1.130 / 1.110 / 1.093    4.1          -59 mV         19.8
ff_cold           8      1.162 / 1.129 / 1.104    6.5          -52 mV         14.7
ss, bcs, -40 C    26     1.149 / 1.124 / 1.103    5.3          -55 mV         16.6
ss, bcs, 125 C    17     1.187 / 1.153 / 1.127    6.3          -69 mV         21.4
ff, wcs, -40 C    14     1.143 / 1.116 / 1.095    5.1          -55 mV         17.2
ff, wcs, 125 C    17     1.135 / 1.105 / 1.081    5.9          -68 mV         22.1
================= ====== ======================== ============ ============== =================

The levels are vring's mean at the calibrated code and 1.0, 1.5 and 2.0 V of control, in volts. The ripple is peak to peak at 1.5 V. The step is the change of level when the trim code steps from 0 to 63, and the settling the time to come back within 1 % of the new level after that step and after the step back (rail bench, rows rail_low and rail_high at 1.05 to 1.32 V, rail_ripple at most 11 mV and rail_settle at most 50 ns). The ss crossings run at 1.08 V and vdd33 3.0 V, ff with wcs at -40 C at 1.32 V and 3.6 V, and ff with wcs at 125 C at 1.08 V and 3.0 V. At tt the code found at 27 C gives vring of 1.124, 1.132 and 1.135 V at -40, 27 and 125 C (row rail_temperature, 10.8 mV against at most 66 mV). These figures come from the clean-clone CI run of 6ced27a (signoff/rc_vring.toml), with rc_core extracted and rc_bgr and rc_vring as schematics with estimated wire loads. The least margin is rail_low at ff with wcs passives at 125 C and 2.0 V control, 1.081 V against 1.05 V (2.98 %), a named risk. Lengthening the level resistor by a tenth would add about 6.5 mV.

============================================ ======= ======= ======= ======= ==========
Reference and supply order                   tt      ss_hot  ss_cold ff_cold Row
============================================ ======= ======= ======= ======= ==========
vref (V)                                     1.083   1.038   1.103   1.113
vref from -40 to 125 C (mV)                  65.7    64.6    64.6    66.6
vref from vdd33 3.0 to 3.6 V (mV)            3.9     4.0     4.0     4.1
reference current (uA)                       1.85    2.18    1.31    1.63
vring, ring's 30 uA in a resistor (V)        1.128   1.127   1.100   1.127      at least 1.05
start-up, 100 ns vdd33 ramp, to 0.5 % (us)   1.45    2.23    1.37    0.77       at most 2.8
start-up, 20 us vdd33 ramp, to 0.5 % (us)    0       0       0       0          at most 2.8
vref past its level, ramps of 0.1 to 20 us   0.108   0.172   0.137   0.190      at most 1
after a 20 fC kick, to 0.1 % (us)            1.36    1.58    1.41    1.22
ringing after the kick (mV)                  0       0       0       0          at most 1
vring peak over those ramps, vdd first (V)   1.129   1.129   1.101   1.130      at most 1.32
vring peak over those ramps, vdd33 first (V) 1.128   1.127   1.100   1.130      at most 1.32
vring peak, whole macro, vdd33 first (V)     1.122   1.128   1.113   1.114      at most 1.32
vring peak, whole macro, vdd first (V)       1.122   1.125   1.113   1.117      at most 1.32
vring, vdd never up, 100 ns vdd33 ramp (V)   0.001   0.003   0.001   0.000      at most 0.1
============================================ ======= ======= ======= ======= ==========

The reference figures come from the reference bench, which runs rc_bgr and rc_vring alone with vdd up and the ring's load drawn by a resistor, the ramp figures from the reference_ramps bench, which runs the same cells on vdd33 ramps of 0.1, 0.3, 1, 3, 10 and 20 us with vdd up throughout or ramped in 100 ns as vdd33 arrives, and the whole-macro peaks from the sequence bench at code 32 (clean-clone CI run of 6ced27a). A start-up time of 0 on the 20 us ramp means that vref had settled before the ramp ended. vref falls with temperature by design. The rail follows vref plus a drop that rises with it, so vring itself moves by 10.7 mV at tt. The reference is a self-biased loop without an amplifier whose positive-feedback gain is below one at its operating point, so it has no phase margin to show. A kick of 20 fC into its NMOS gate line lifts vref by about 27 mV, and vref returns on one side with a single time constant and no ringing at any corner. The follower is a unity-gain stage whose load steps settle as in the rail table, with at most 7.2 mV past the new level. Under mismatch (16 fixed-seed samples at tt, reference bench) vref has a sigma of 8.4 mV and vring at the operating point one of 14.6 mV. The reference's start-up feeds its NMOS gate line from a limited current through a small switch, and the switch opens once a copy of the core's own current outweighs a copy of the gate line's, so the injection ends on the core's current whatever the ramp. A capacitor from vdd33 to the core's resistor node cancels the ride of the gate line on a slow ramp. vref therefore comes up from below on every ramp and stays within 0.19 % of its level, where the former start-up took it 18 % high on a 1 us ramp at tt and vring to 1.37 V. The start-up is slower than before where its injection is weakest (2.23 us at ss_hot), hence the wait before the release of rst_n (section Supply order).

Power
-----

At tt with the code frozen the transistors draw 254.1 uW, of which vdd supplies 30.0 uW and vdd33 224.1 uW, the bias included (calibrate bench, code 16, clean-clone CI run of 6ced27a, power by domain from the same run by doc/curves/extract.py). The ring's current comes from vdd33 through the rail's follower, so vdd carries the buffer and the DAC's complement inverters and leak bias. The logic draws no current in co-simulation, so that figure leaves it out. The flow's estimate for the logic at typical (sg13g2 typical Liberty, activities and method stated in flow/power.tcl, flow bench) is 7.2 uW after done with track low, when only the clock gates and the track synchroniser see their clocks, 434 uW during the 3 us of calibration, and 37.0 uW in track mode, the windows' share included. The whole macro thus draws about 261 uW at tt with the code frozen and 291.1 uW in track mode (goal power_track_uw, the power row's transistor figure plus the logic in track mode), against the specification's limit of 300 uW, 2.96 % inside it, which the design notes name as a risk ("Track-mode power after the DAC repair"). A track step moves the DAC by one unit of 0.25 uA, which moves isum, iring and the rail's current together and changes the transistors' power by under 4 uW.

============================================== ========== ===========================================================
Block                                          Power (uW) Source
============================================== ========== ===========================================================
bench bias into the DAC reference, vdd33       33.2       ``make record-power``, transistors, tt, code 16
transfer mirror, isum and iring, vdd33         93.6       ``make record-power``
ring rail (follower, ring, bias, taps), vdd33  91.0       ``make record-power``
reference, vdd33                               6.1        ``make record-power``
buffer, vdd                                    29.0       ``make record-power``
DAC's complements, followers and leak, vdd     0.9        ``make record-power``
transistors on vdd33                           223.9      ``make record-power``
transistors on vdd                             29.9       ``make record-power``
logic after done                               7.2        flow's estimate, typical Liberty, track low
logic in track mode                            37.0       flow's estimate, typical Liberty, track high
logic while calibrating                        434        flow's estimate, typical Liberty, about 3 us
============================================== ========== ===========================================================

``make record-power`` runs the macro's blocks at the top level with a meter on each block's supply pins (extracted rc_core, the other blocks as schematics), after the same trim search, and leaves out the kit drivers and the logic's clock pin, which are the bench's. Its total, 253.8 uW (recorded on commit 6ced27a's circuit), lies within 0.3 uW of the calibrate bench's figure at the same code. The V-to-I and the DAC draw their current through the transfer mirror's diode, so they are counted in its line. On vdd the DAC draws the leak bias (0.46 uA at tt) and the leaks of its off units through their followers.

Supply order
------------

vdd33 and the bias come up first, then vdd, and rst_n is released at least 2.5 us after vdd33 and the bias are within their ranges and once vdd is. The reference starts with vdd33 and settles within 0.5 % in up to 2.23 us (table in Ring rail), and a calibration that starts earlier runs its first trials on a slow rail. At ss_hot and ss_cold such a calibration, released 200 ns after a 100 ns vdd33 ramp, had not finished 3.8 us after release (design notes, "Calibration with the slower reference start"). The calibrate and startup benches therefore start with vdd33 and the bias at their levels and ramp the core supply from 100 to 200 ns, and the orders and ramps with the reference still starting are the sequence and reference_ramps benches'. With vdd off the rail's switch is open and the rail rests at ground once vdd33 is in its range, and the DAC is off, because its reference's dummy switch and the trim drivers are on vdd. The rail's vdd33-domain detector then closes a second switch beside the dummy, so the bench bias holds the DAC's gate line at its operating level (0.78 to 0.88 V) rather than at vdd33. On a slow vdd33 ramp at high temperature the detector can lag while vdd33 passes mid-range, and the switch then lets vring rise toward its operating level for that part of the ramp, with vdd still off. When vdd rises, the rail charges through the follower's current limit, which shows as a surge on vdd33 with the ring briefly fast, inside the reset. If vdd comes up first, the rail stays at ground until vdd33 rises and then follows the reference's start-up, and the ring starts once the rail is up. Neither order harms the macro. A calibration that starts before the ring runs is held back by the dead-trial rule, but done can then rise later than 4 us after release (section Calibration).

The sequence bench (rows vring_peak_vdd33_first, vring_peak_vdd_first and vring_vdd_off, code 32, 1.5 V control) gives these figures at tt in the clean-clone CI run of 6ced27a. With vdd33 and the bias up and vdd off, vdd33 draws 31.8 uA (the bias through the DAC's reference, the V-to-I and the reference) and the gate line sits at 0.80 V. When vdd then rises, vring peaks at 1.121 V, vdd33's current peaks at 314 uA, the largest sample of vdd's current during its ramp is 0.59 mA, and the ring briefly reaches 370 MHz, against 423 uA and 456 MHz with the gate line at vdd33. With vdd up and vdd33 off, vdd draws 0.49 uA (the DAC's leak bias) and the ring nodes rest at 11 mV and 2 mV. With vdd33 alone and 0 V of control, vdd33 draws 11.8 uA and vring stays at 1 mV. Once both supplies are up, the two orders give the same frequency within 0.25 %. The same bench repeats the vdd33-first order on a 10 us vdd33 ramp with the core ramp right after it, and ``make sequence-slow`` adds the vdd-first order on a 10 us ramp, whose ring runs through the ramp and which is therefore a recorded run (design notes, "Supply-order cases on a 10 us ramp"). The peaks at every corner are in the table of the section Ring rail.

Model
-----

model/ringclock_model.sv is a real-number SystemVerilog model of the whole macro, with the pins above (the analog pins as reals in volts and amperes), for system simulation. It is not for synthesis. It contains the calibration logic itself and computes

    f = F_core(M (I_vi(vctrl) + I_dac(code) ibias / 10 uA))

with a first-order term in vdd33 for each current and for the core, which follows vdd33 through its rail and its mirror and no longer follows vdd. Each function is interpolated linearly from a table of that block's own runs at one corner's process, supplies and passives, in one set for each of -40, 27 and 125 C. Along temperature the model passes a parabola through the three sets' values,

    F(x, T) = sum over the sets i of F_i(x) prod over j /= i of (T - T_j) / (T_i - T_j)

with the die temperature T held inside the sets' range (a message says so once when it is not). The set at the corner's own temperature and the supply terms are written by the model bench (benches/model.py), the other sets by the temperature bench (benches/model_temperature.py). model/tables holds the tables of the four corners, recorded by ``make model-tables``. The table is given by the plusarg +ringclock_table=PATH and the die temperature by +temp=C. A testbench can move the temperature during a run by writing the model's variable temp, as the track bench does. The parameter TRACK_INTERVAL sets the track interval of the logic inside it (1024 reference cycles, at least 38). The model evaluates its equations again only when a pin, the code or the temperature has changed since the last half period.

At code 32 and 1.5 V the model lies within 0.29 % of the whole circuit at every corner (model bench). Around the model the logic calibrates to codes 15, 21, 31 and 8 at tt, ss_hot, ss_cold and ff_cold (model_temperature bench), where the whole circuit finds 16, 21, 31 and 8 (calibrate bench). At tt the model reads 0.25 % high and stops one step lower. With the code that the model calibrates to held at -40, 75 and 125 C, the model lies within 0.50 % of the whole circuit (model_temperature bench, row model_temperature at most 1 %). Both benches also compare the sets that they build at each corner with the committed ones, so tables left behind by a change of the circuit fail the rows model_tables and model_temperature_tables.

Calibration runs too long for transistors go through the model. ``make model-records`` calibrates each corner's recorded table as it is and with the spread of each of 16 mismatch samples at tt applied point by point, 68 calibrations in all. The trim error against 250 MHz has a mean of -0.28 % and a standard deviation of 0.56 %, and lies between -1.64 % and +0.95 %. done rises 3.062 us after release in every one (doc/data/model_records.csv, tables and samples of the circuit of 1ce59e1).

The model has these limits:

- The supply terms are linear about the corner of the table at its own temperature, taken from steps of 0.15 V of vdd33, and are applied unchanged at every temperature. The model has no term in vdd. Far from that point they are estimates only.
- Outside -40 to 125 C the die is taken at the nearer end.
- Off the ends of a table the functions are extrapolated along the last two rows, and a current below zero is taken as zero.
- The ring stops when vdd33 is below 2.5 V, vdd below 0.8 V, or the ring current at zero. It restarts at the next change of a pin with no start-up delay.
- A change of code or pin takes effect at the next clk_out edge. The DAC settles at once, and the logic draws no power.
- The duty cycle comes from the core table and is held between 5 and 95 %.
- The model makes no noise or jitter, and it knows no mismatch unless it is given a sample's tables.

Layout
------

rc_core is drawn by layout/rc_core.py from the kit's PCells, one flat cell of 37.4 by 22.2 um. A bias block holds the ring's diodes as series stacks of stage-sized units: the iring diode's two pairs either side of the vbp copy's stack of four, and the vbp diode's stack of four above the copy. The ring's seven columns hold a dummy stage, the five stages in the folded order 1, 5, 2, 4, 3 and a second dummy stage, so every ring node has a track of the same length (7.71 um). The ring's rail is labelled vring. The transfer mirror is an interdigitated thick-oxide PMOS pair with dummies in its own NWell on vdd33. The core passes the kit's DRC and LVS. The logic goes through the kit's stock OpenROAD flow (flow/run.sh): 364 cells and 5,984 um2 on a 132.8 um die whose size is set by the stock power ring, routed with no violation, with 0.28 ns of setup and 0.061 ns of hold slack over the slow and fast corners with a 5 % derate.

.. figure:: rc_core_layout.png

   rc_core as drawn.
