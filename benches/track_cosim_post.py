"""Track steps after calibration, from the raw file that the track_cosim deck wrote."""

import os
import sys
from pathlib import Path

from ringclock import bench, measure, raw

SETTLE = 30e-9

# a track window of 32 reference cycles, whose band is 396 to 404 ring cycles
WINDOW = 1.6e-6

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd, vdd33, _ = bench.supplies()
wave = raw.read(folder / "track_cosim.raw")
time = wave["time"]
clock = wave["v(clk_out)"]
bits = [wave[f"v(trim{bit})"] for bit in range(6)]

release = measure.crossings(time, wave["v(rstwire)"], vdd / 2, "rise")
done = measure.crossings(time, wave["v(done)"], vdd / 2, "rise")
if len(release) != 1:
    sys.exit(f"reset released {len(release)} times")
if len(done) != 1:
    sys.exit(f"done rose {len(done)} times within the run")
done = done[0]

control = wave["v(csrc)"]
start_level, end_level = control[0], control[-1]
if abs(end_level - start_level) < 1e-3:
    sys.exit("the control source does not step")
moved = measure.crossings(time, control, (start_level + end_level) / 2, "rise" if end_level > start_level else "fall")
if len(moved) != 1 or moved[0] < done:
    sys.exit(f"the control source steps {len(moved)} times, once after done expected")
moved = moved[0]


def figures(start, stop):
    """Frequency and power of both domains over the whole periods from start to stop."""
    frequency = measure.frequency(time, clock, vdd / 2, start=start, stop=stop)
    first, last = measure.period_span(time, clock, vdd / 2, start=start, stop=stop)
    power = (measure.average_power(time, vdd, wave["i(vsup)"], first, last)
             + measure.average_power(time, vdd33, wave["i(vsup33)"], first, last))
    return frequency, power


try:
    code = measure.trim_code([measure.level_at(time, bit, done + SETTLE) for bit in bits], vdd)
    steps = measure.code_steps(time, bits, vdd, start=done + SETTLE)
    stretches = [(done + SETTLE, moved)]
    edges = [moved] + [step.last for step in steps]
    ends = [step.first for step in steps] + [time[-1]]
    stretches += [(edge + SETTLE, end) for edge, end in zip(edges, ends)]
    results = [figures(start, stop) for start, stop in stretches]
except measure.MeasurementError as error:
    sys.exit(str(error))

print(f"code_done = {code}")
print(f"done_us = {(done - release[0]) * 1e6:.4f}")
print(f"ctrl_step_mv = {(end_level - start_level) * 1e3:.1f}")
print(f"ctrl_after_done_us = {(moved - done) * 1e6:.4f}")
print(f"steps = {len(steps)}")
for index, step in enumerate(steps, 1):
    print(f"step{index}_code = {step.after}")
    print(f"step{index}_after_done_us = {(step.first - done) * 1e6:.4f}")
    print(f"step{index}_after_ctrl_us = {(step.first - moved) * 1e6:.4f}")

names = ["before_ctrl", "after_ctrl"] + [f"after_step{index}" for index in range(1, len(steps) + 1)]
for name, (frequency, power) in zip(names, results):
    print(f"freq_{name}_mhz = {frequency / 1e6:.4f}")
    print(f"cycles_{name} = {frequency * WINDOW:.2f}")
    print(f"power_{name}_uw = {power * 1e6:.3f}")
print(f"code_end = {steps[-1].after if steps else code}")

bad = [step for step in steps if abs(step.after - step.before) != 1]
if bad:
    sys.exit(f"{len(bad)} track steps of more than one code, the first from {bad[0].before} to {bad[0].after}")
