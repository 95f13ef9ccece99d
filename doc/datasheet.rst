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

Minimum, typical and maximum are taken over the four corners of the sign-off: tt (1.2 V, 3.3 V, 27 C), ss_hot (1.08 V, 3.0 V, 125 C), ss_cold (1.08 V, 3.0 V, -40 C) and ff_cold (1.32 V, 3.6 V, -40 C). Typical is tt. Unless the source column says otherwise, the figures come from the clean-clone CI run of commit 3a3dac1, in which rc_core is its extracted layout (capacitance only) and the V-to-I, DAC, buffer and the kit cells on the logic pins are schematics with estimated wire loads.

========================================= ====== ====== ====== ======= =============================================
Parameter                                 Min    Typ    Max    Unit    Source
========================================= ====== ====== ====== ======= =============================================
calibrated frequency, vctrl 1.5 V         246.54 246.54 251.09 MHz     calibrate bench, whole circuit with the logic
calibrated frequency, 16 mismatch samples 246.61        250.62 MHz     calibrate bench at tt
trim code found                           15     15     32             calibrate bench
done after reset release                  3.063  3.063  3.063  us      calibrate bench
duty cycle into 50 fF                     48.99  49.17  50.60  %       calibrate bench
duty cycle, 16 mismatch samples           46.63         51.42  %       calibrate bench at tt
duty cycle at ss_cold, mean -/+ 3 sigma   47.49         53.63  %       duty bench, 16 samples
frequency at vctrl 1.0 V                  134.0  146.3  179.3  MHz     tune bench, calibrated codes
frequency at vctrl 2.0 V                  321.0  352.1  373.4  MHz     tune bench, calibrated codes
least rise over a 0.1 V control step      13.7   20.0   21.4   MHz     tune bench
supply pushing against vdd, worse side    -9.00  -6.05  +5.01  %/100mV pushing bench, calibrated codes
supply pushing against vdd33, worse side  +0.12  +0.14  +0.18  %/100mV pushing bench, calibrated codes
code 0, fast 1.08 V 125 C, mean + 3 sigma               234.9  MHz     trim_floor bench, 16 samples
code 63, ss_cold + 1 fF, mean - 3 sigma   291.3                MHz     trim_ceiling bench, 16 samples
drift, -40 to 125 C, code held from 27 C         1.75          %       drift bench at tt
drift at the process corners              9.4           15.4   %       temperature record (below)
error in track mode, 50 C per ms ramp     1.28   1.28   1.71   %       track bench, model (below)
start-up, end of core ramp to fifth edge  60.8   60.8   80.0   ns      startup bench
period jitter, estimate from .noise       5.9    8.2    8.2    ps      jitter bench
power, both domains, code frozen          178.7  207.1  260.8  uW      calibrate bench, transistors
model against the whole circuit, code 32  0.21   0.27   0.34   %       model bench
model against the circuit, -40 to 125 C   0.25   0.29   0.43   %       model_temperature bench
========================================= ====== ====== ====== ======= =============================================

The calibrated frequency lies between one trim step low and one count (1 %) high of 250 MHz, and one trim step moves the output by 1.0 to 1.5 %, so the error is set by the 6-bit step rather than by the analog blocks. The ends of the trim range hold to four sigma of mismatch: code 0 stays below 250 MHz where the ring runs fastest for its current, and code 63 above 250 MHz where it runs slowest, with 1 fF more on each ring node. At a held code the output moves with the core supply, by -6.05 % per 100 mV at tt, -0.70 % at ss_hot, +5.01 % at ss_cold and -9.00 % at ff_cold, each the worse side of a 60 mV step from the corner's supply with both points inside 1.08 to 1.32 V. A 40 mV step on vdd therefore moves the clock by up to 3.6 %, and a design that needs the clock's accuracy must hold the core rail accordingly. Against vdd33 the output moves by +0.14 % per 100 mV at tt, +0.12 % at ss_hot, +0.18 % at ss_cold and +0.16 % at ff_cold (the worse side of a 0.15 V step with both points inside 3.0 to 3.6 V). These are the pushing bench's figures at the calibrated codes. At the process corners the code held from 27 C drifts further than at tt, 15.4 % with slow devices at 1.08 V and 9.4 % with fast devices at 1.32 V, because the ring's delay and the V-to-I then move the same way with temperature. The drift limit of the specification is set at tt, and a design that must hold its frequency over temperature at these corners should use track mode. The jitter is not a simulated figure: ngspice has no periodic noise analysis and its devices make no noise in a transient, so the jitter bench estimates the period jitter from .noise at fixed operating points.

.. figure:: datasheet_tune.png

   Output frequency against control voltage at the calibrated code of each corner (tune bench).

.. figure:: datasheet_temperature.png

   Output frequency against temperature at the code found at 27 C and 1.5 V (recorded temperature bench, ``make record-temperature``), and through the real-number model at the same codes and each corner's table (dashed, ``make record-temperature-model``). ss_hot and ss_cold share one curve, because the bench sets the temperature itself and the two corners differ only in temperature.

=========== ====== ==================== ==================== ========================
Corner      Code   Drift, transistors   Drift, model         Largest difference
=========== ====== ==================== ==================== ========================
tt          15     1.78 %               1.81 %               0.30 %
ss          26     15.43 %              15.40 %              0.33 %
ff_cold     17     9.42 %               9.38 %               0.44 %
=========== ====== ==================== ==================== ========================

The drift is the range over -40 to 125 C at the held code as a share of the frequency at 27 C, and the last column is the largest distance of the model from the transistors over the eight temperatures.

.. figure:: datasheet_duty.png

   Duty cycle of clk_out into 50 fF at the four corners and over the 16 mismatch samples (calibrate bench).

Calibration
-----------

Reset holds the trim code at 32. rst_n is released through a two-flop synchroniser in each clock domain. The logic then runs trials of ten reference cycles. Each trial sets one bit from the top, waits a cycle for the current to settle, counts ring cycles over eight reference cycles (400 ns, 100 cycles at 250 MHz), drains the window's synchroniser for a cycle and clears the bit if the count exceeds 100. The first window counts as the top bit's trial when the ring was already running while the counter was held clear, so done rises on the 62nd reference edge after release, 3.06 us. vctrl must be held at 1.5 V from release until done.

A trial that counts fewer than 16 cycles shows a ring that is not running. It is run again with done held low, and the decision before it is taken back, because that window may have been cut short. A trial whose counter fills (255 counts) is run again too, because a count that fills the counter cannot be told from a reference that stopped inside the window. A ring that starts inside the first window therefore costs one trial (done at 3.56 us), and with no ring at all done stays low and the code stays at 32. Asserting rst_n at any time restarts the calibration. After done with track low both clock domains of the logic are stopped by clock gates, and the code stays frozen while vctrl moves.

A reference that stops for longer than about 0.6 us inside a count window is caught by the full counter. A shorter gap lengthens the window without filling the counter and can move the code, so the reference must run without gaps from reset release until done.

.. figure:: datasheet_sequence.png

   Trim code and output frequency against time after reset release at tt, one point a reference cycle (calibrate bench, whole circuit with the logic in co-simulation).

Track mode
----------

With track high the logic keeps measuring after done. Every 1,024 reference cycles (51.2 us) it counts ring cycles over a window of 32 reference cycles (1.6 us, 400 cycles at 250 MHz) at the present code. The band is 396 to 404 counts, which is 99 to 101 counts for each 8 reference cycles. When two windows in a row fall on the same side of the band, the code moves by one step toward the target, and the next step again needs two windows. The code therefore moves by at most one step every 102.4 us, and it saturates at 0 and 63. A window that counts fewer than 64 cycles (a ring that is not running) or fills the 10-bit counter (a reference that stopped) is no measurement and changes nothing. Between windows only a 10-bit interval counter runs, behind a clock gate of its own, and the search and counter domains stay stopped as in the frozen state.

track is synchronised on ref_clk and may be changed at any time. With track low the code freezes at done exactly as before. When track falls, a window under way finishes without a step and the logic stops, and when it rises again the interval resumes where it stopped. Asserting rst_n restarts a full calibration in either mode. Track mode holds the frequency, so it takes back any move of vctrl: vctrl must stay at 1.5 V while tracking, and the reference must run without gaps. A stop longer than about 2.4 us inside a window fills the counter and is ignored. A shorter stop lengthens the window and can cost one step, which the following windows take back.

The track bench calibrates the die at 27 C through the real-number model, ramps it to -40 C, then to 125 C and back to -40 C at 50 C per ms, and compares a die that tracks with one whose code is frozen at done, on each corner's recorded table (``signoff sim signoff/ringclock.toml track --corner CORNER``, from the model).

========= ============ ============== ====== ============= ==============
Table     Code at 27 C Codes tracking Steps  Track error   Frozen drift
========= ============ ============== ====== ============= ==============
tt        15           15 to 16       1      1.28 %        1.81 %
ss_hot    27           20 to 31       26     1.71 %        15.34 %
ss_cold   27           20 to 31       26     1.71 %        15.34 %
ff_cold   17           15 to 21       14     1.52 %        9.38 %
========= ============ ============== ====== ============= ==============

The track error is the largest distance of any period from 250 MHz after the first track window, and the frozen drift is the frozen die's range over the ramp as a share of its frequency at 27 C. At tt the die steps once, to code 16, when the ramp first takes it below the band, and the error is the calibration's own, 247.2 MHz at code 15 before that step. The ss_hot and ss_cold tables hold the same temperature sets, so they give the same figures. The model's frozen drift lies within 0.04 points of the transistors' record at every corner (table above).

.. figure:: datasheet_track.png

   Output frequency against temperature over the ramp, tracking and with the code frozen at done, through the model at each corner's table (``make record-track``). The dotted lines lie 2 % either side of 250 MHz.

Two recorded transistor runs show track mode on the whole circuit (extracted rc_core, schematic V-to-I, DAC and buffer). At tt with a track interval of 40 reference cycles (``make track-cosim``), a 30 mV step of vctrl down after done takes the output from 246.54 to 240.10 MHz, and the code steps from 15 to 16 and 17 on the second and fourth windows, ending at 248.56 MHz. The transistors draw 207.07 uW at code 15 and 208.55 uW at code 17 with track high. At ss_cold the steps between codes 31 and 32 (``make dac-step``) settle within 51 ns, but for a few nanoseconds after each step the period is up to 8.6 % short (274.9 MHz), because a DAC bit that turns off keeps drawing from isum until its switch node has charged. This excursion follows every step that turns a DAC bit off, smallest for the low bits, and is an open item of the design (design notes, "Steps across code 32").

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

Power
-----

At tt with the code frozen, the transistors draw 207.1 uW, of which vdd supplies 82.0 uW and vdd33 125.1 uW, the bias included (calibrate bench, power by domain from the same run by doc/curves/extract.py). The logic draws no current in co-simulation, so that figure leaves it out. The flow's estimate for the logic at typical (sg13g2 typical Liberty, activities and method stated in flow/power.tcl, flow bench) is 6.9 uW after done with track low, when only the clock gates and the track synchroniser see their clocks, 436 uW during the 3 us of calibration, and 42.7 uW in track mode, the windows' share included. The whole macro thus draws about 214 uW at tt with the code frozen and 249.8 uW in track mode (goal power_track_uw, the power row's transistor figure plus the logic in track mode), against the specification's limit of 300 uW. A track step moves the DAC by one unit of 0.25 uA, which changes the transistors' power by under 1 uW.

========================= ========== =============================================
Domain                    Power (uW) Source
========================= ========== =============================================
vdd, ring and buffer      82.0       calibrate bench, transistors, tt
vdd33, bias, DAC, V-to-I  125.1      calibrate bench, transistors, tt
logic after done          6.9        flow's estimate, typical Liberty, track low
logic in track mode       42.7       flow's estimate, typical Liberty, track high
logic while calibrating   436        flow's estimate, typical Liberty, about 3 us
========================= ========== =============================================

Supply order
------------

vdd33 and the bias come up first, then vdd, and rst_n is released once both are within their ranges. With vdd off the DAC is off, because its reference switch and the trim drivers are on vdd, and the DAC's gate line rests at vdd33. When vdd then rises, the line overdrives every DAC unit until the reference pulls it back, which shows as a brief surge on vdd33 with the ring running fast, inside the reset. If vdd comes up first, the unbiased ring rests at mid-rail and the buffer's first stage draws current from vdd until vdd33 rises, after which the ring starts normally. Neither order harms the macro, and a calibration that starts before the ring runs is held back by the dead-trial rule.

The recorded supply-order run at tt (``signoff sim signoff/ringclock.toml sequence --corner tt``, extracted rc_core, code 32, 1.5 V control, on the present circuit) gives these figures. With vdd33 and the bias up and vdd off, vdd33 draws 19.9 uA (the bias and the V-to-I) and the gate line sits at 3.3 V. When vdd then rises, vdd33 peaks at 142 uA, the largest sample of vdd's current during its ramp is 0.73 mA, and the ring briefly reaches 455 MHz. With vdd up and vdd33 off, vdd draws 11.0 uA and the ring nodes rest near 0.5 to 0.57 V. With vdd33 alone and 0 V of control, vdd33 draws 13 nA. Once both supplies are up, every order gives the same frequency within 0.02 %.

Model
-----

model/ringclock_model.sv is a real-number SystemVerilog model of the whole macro, with the pins above (the analog pins as reals in volts and amperes), for system simulation. It is not for synthesis. It contains the calibration logic itself and computes

    f = F_core(M (I_vi(vctrl) + I_dac(code) ibias / 10 uA))

with a first-order term in vdd33 for each current and in vdd for the core. Each function is interpolated linearly from a table of that block's own runs at one corner's process, supplies and passives, in one set for each of -40, 27 and 125 C. Along temperature the model passes a parabola through the three sets' values,

    F(x, T) = sum over the sets i of F_i(x) prod over j /= i of (T - T_j) / (T_i - T_j)

with the die temperature T held inside the sets' range (a message says so once when it is not). The set at the corner's own temperature and the supply terms are written by the model bench (benches/model.py), the other sets by the temperature bench (benches/model_temperature.py). model/tables holds the tables of the four corners, recorded by ``make model-tables``. The table is given by the plusarg +ringclock_table=PATH and the die temperature by +temp=C. A testbench can move the temperature during a run by writing the model's variable temp, as the track bench does. The parameter TRACK_INTERVAL sets the track interval of the logic inside it (1024 reference cycles, at least 38). The model evaluates its equations again only when a pin, the code or the temperature has changed since the last half period.

At code 32 and 1.5 V the model lies within 0.34 % of the whole circuit at every corner (model bench), and around the model the logic finds codes 15, 20, 32 and 15, the codes that the whole circuit finds (logic bench and calibrate bench). With the code that the model calibrates to held at -40, 75 and 125 C, the model lies within 0.43 % of the whole circuit (model_temperature bench, row model_temperature at most 1 %). Both benches also compare the sets that they build at each corner with the committed ones, so tables left behind by a change of the circuit fail the rows model_tables and model_temperature_tables.

Calibration runs too long for transistors go through the model. ``make model-records`` calibrates each corner's recorded table as it is and with the spread of each of 16 mismatch samples at tt applied point by point, 68 calibrations in all. The trim error against 250 MHz has a mean of -0.31 % and a standard deviation of 0.54 %, and lies between -1.83 % and +0.80 %. done rises 3.062 us after release in every one (doc/data/model_records.csv).

The model has these limits:

- The supply terms are linear about the corner of the table at its own temperature, taken from steps of 0.15 V and 0.05 V, and are applied unchanged at every temperature. Far from that point they are estimates only.
- Outside -40 to 125 C the die is taken at the nearer end.
- Off the ends of a table the functions are extrapolated along the last two rows, and a current below zero is taken as zero.
- The ring stops when vdd33 is below 2.5 V, vdd below 0.8 V, or the ring current at zero. It restarts at the next change of a pin with no start-up delay.
- A change of code or pin takes effect at the next clk_out edge. The DAC settles at once, and the logic draws no power.
- The duty cycle comes from the core table and is held between 5 and 95 %.
- The model makes no noise or jitter, and it knows no mismatch unless it is given a sample's tables.

Layout
------

rc_core is drawn by layout/rc_core.py from the kit's PCells, one flat cell of 37.4 by 22.2 um. A bias block holds the ring's diodes as series pairs of stage-sized units, the iring diode between the two halves of its vbp copy. The ring's seven columns hold a dummy stage, the five stages in the folded order 1, 5, 2, 4, 3 and a second dummy stage, so every ring node has a track of the same length (4.1 to 4.3 fF extracted). The transfer mirror is an interdigitated thick-oxide PMOS pair with dummies in its own NWell on vdd33. The core passes the kit's DRC and LVS. The logic goes through the kit's stock OpenROAD flow (flow/run.sh): 373 cells and 6,056 um2 on a 132.8 um die whose size is set by the stock power ring, routed with no violation, with 0.25 ns of setup and 0.072 ns of hold slack over the slow and fast corners with a 5 % derate.

.. figure:: rc_core_layout.png

   rc_core as drawn.
