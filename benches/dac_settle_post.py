"""Steps between codes 31 and 32 with the clock running, from the raw file that the dac_settle deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

from ringclock import bench, measure, raw

BAND = 0.002
FINAL = 60e-9
BEFORE = 100e-9
AFTER = 200e-9
CYCLE = 50e-9
TARGET = 250e6
EXPECTED = [(31, 32), (32, 31), (31, 32), (32, 31)]

# the code on the way at the register, 63 when trim5 leads upwards or trails downwards
NAMES = ["up63", "down63", "up0", "down0"]

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd, _, _ = bench.supplies()
wave = raw.read(folder / "dac_settle.raw")
time = wave["time"]
bits = [wave[f"v(trim{bit})"] for bit in range(6)]
clock = wave["v(clk_out)"]

try:
    steps = measure.code_steps(time, bits, vdd, start=300e-9)
except measure.MeasurementError as error:
    sys.exit(f"trim code: {error}")
if [(step.before, step.after) for step in steps] != EXPECTED:
    sys.exit(f"code steps {[(step.before, step.after) for step in steps]}, {EXPECTED} expected")

extremes = []
for index, (step, name) in enumerate(zip(steps, NAMES)):
    edges = []
    for bit in range(6):
        rising = (bit == 5) == (step.after == 32)
        moments = measure.crossings(time, bits[bit], vdd / 2, "rise" if rising else "fall")
        moments = moments[(moments >= step.first) & (moments <= step.last)]
        if len(moments) != 1:
            sys.exit(f"{name}: trim{bit} crossed {len(moments)} times, once expected")
        edges.append(moments[0])

    # trim5 against the low bits at the DAC, after the drivers
    skew = edges[5] - np.median(edges[:5])

    # each step is read on its own stretch of record, up to the next step
    stop = steps[index + 1].first if index + 1 < len(steps) else time[-1]
    part = (time >= step.first - BEFORE - 10e-9) & (time <= stop)
    try:
        settled = measure.period_step(time[part], clock[part], vdd / 2, step.first, BAND, BEFORE, FINAL, CYCLE)
        span = measure.period_range(time, clock, vdd / 2, step.first - BEFORE, step.first + AFTER)
        gate = measure.excursion(time, wave["v(ibias)"], step.first, BEFORE, AFTER)
    except measure.MeasurementError as error:
        sys.exit(f"{name}: {error}")

    slow = max(settled.initial, settled.final)
    fast = min(settled.initial, settled.final)
    extremes += [1 / span.longest, 1 / span.shortest]
    print(f"{name}_skew_ps = {skew * 1e12:.1f}")
    print(f"{name}_spread_ps = {(step.last - step.first) * 1e12:.1f}")
    print(f"{name}_f_before_mhz = {1e-6 / settled.initial:.4f}")
    print(f"{name}_f_after_mhz = {1e-6 / settled.final:.4f}")
    print(f"{name}_settle_ns = {settled.settle * 1e9:.2f}")
    print(f"{name}_error_50ns_pct = {100 * settled.cycle_error:.3f}")
    print(f"{name}_longest_ns = {span.longest * 1e9:.4f}")
    print(f"{name}_longest_at_ns = {(span.longest_end - step.first) * 1e9:.2f}")
    print(f"{name}_longest_pct = {100 * (span.longest / slow - 1):.3f}")
    print(f"{name}_shortest_ns = {span.shortest * 1e9:.4f}")
    print(f"{name}_shortest_at_ns = {(span.shortest_end - step.first) * 1e9:.2f}")
    print(f"{name}_shortest_pct = {100 * (span.shortest / fast - 1):.3f}")
    print(f"{name}_gate_step_mv = {gate * 1e3:.3f}")

# every period around the steps against the 3 % window about 250 MHz
print(f"fmin_mhz = {min(extremes) * 1e-6:.4f}")
print(f"fmax_mhz = {max(extremes) * 1e-6:.4f}")
print(f"window_pct = {100 * max(abs(frequency / TARGET - 1) for frequency in extremes):.3f}")
