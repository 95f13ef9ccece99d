"""Settling of the step from code 31 to 32, from the raw file that the dac_settle deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

from ringclock import measure, raw

BAND = 0.002
FINAL = 60e-9
BEFORE = 100e-9
CYCLE = 50e-9

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
wave = raw.read(folder / "dac_settle.raw")
time = wave["time"]

steps = measure.crossings(time, wave["v(trim5)"], vdd / 2, "rise")
falls = measure.crossings(time, wave["v(trim0)"], vdd / 2, "fall")
if len(steps) != 1 or len(falls) != 1:
    sys.exit(f"trim5 rose {len(steps)} times and trim0 fell {len(falls)} times, once each expected")
step = steps[0]

# periods of the output, each dated by its end
rises = measure.crossings(time, wave["v(clk_out)"], vdd / 2, "rise")
periods = np.diff(rises)
ends = rises[1:]
before = periods[(ends > step - BEFORE) & (ends < step)]
after = periods[ends > step]
final_window = after[ends[ends > step] > time[-1] - FINAL]
if len(before) < 10 or len(final_window) < 10:
    sys.exit(f"{len(before)} periods before the step and {len(final_window)} at the end, 10 each needed")
if time[-1] - rises[-1] > 2 * np.mean(final_window):
    sys.exit("the output has stopped before the end of the run")

# the code 31 level must be steady before the step, and the code 32 level at the end
initial = np.mean(before)
final = np.mean(final_window)
if np.max(np.abs(before / initial - 1)) > BAND / 2:
    sys.exit(f"the period moves by {100 * np.max(np.abs(before / initial - 1)):.3f} % before the step, not settled")
halves = np.array_split(final_window, 2)
if abs(np.mean(halves[1]) / np.mean(halves[0]) - 1) > BAND / 4:
    sys.exit("the period still drifts at the end of the run, which is too short")

outside = np.flatnonzero(np.abs(after / final - 1) > BAND)
settle = (ends[ends > step][outside[-1]] - step) if len(outside) else 0.0

# the logic counts from one reference cycle after it sets a bit
starts = rises[:-1][ends > step]
inside = np.flatnonzero((starts <= step + CYCLE) & (ends[ends > step] > step + CYCLE))
if len(inside) != 1:
    sys.exit("no single period spans the moment one reference cycle after the step")
cycle_error = final / after[inside[0]] - 1

# gate line: exponential recovery after its largest excursion
gate = wave["v(ibias)"]
gate_final = np.mean(gate[time > time[-1] - FINAL])
deviation = gate - gate_final
late = time > step
peak_index = np.flatnonzero(late)[np.argmax(np.abs(deviation[late]))]
peak = deviation[peak_index]
tail = np.flatnonzero((time > time[peak_index]) & (np.abs(deviation) <= 0.6 * abs(peak))
                      & (np.abs(deviation) >= 0.1 * abs(peak)) & (np.sign(deviation) == np.sign(peak)))
if len(tail) < 10:
    sys.exit(f"no clean recovery of the gate line after its {peak * 1e3:.2f} mV excursion")
slope = np.polyfit(time[tail], np.log(np.abs(deviation[tail])), 1)[0]
if not slope < 0:
    sys.exit("the gate line does not recover after the step")

print(f"f31_mhz = {1e-6 / initial:.4f}")
print(f"f32_mhz = {1e-6 / final:.4f}")
print(f"step_pct = {100 * (initial / final - 1):.3f}")
print(f"settle_ns = {settle * 1e9:.2f}")
print(f"error_50ns_pct = {100 * cycle_error:.3f}")
print(f"gate_step_mv = {peak * 1e3:.3f}")
print(f"gate_tau_ns = {-1e9 / slope:.2f}")
print(f"gate_31_v = {np.mean(gate[(time > step - BEFORE) & (time < step)]):.4f}")
print(f"gate_32_v = {gate_final:.4f}")
