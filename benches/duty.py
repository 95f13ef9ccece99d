"""Duty cycle at clk_out at the code that the calibration finds, 1.5 V control.

The search rounds the count down, as the logic does. With --code the search is skipped and that code held.
"""

import argparse
import os
import sys
from pathlib import Path

from ringclock import bench, measure, ngspice, raw, search

SETTLE = 30e-9
PERIODS = 25
STOP = 150e-9

parser = argparse.ArgumentParser()
parser.add_argument("--code", type=int)
held = parser.parse_args().code
if held is not None and not 0 <= held <= 63:
    raise SystemExit(f"trim code {held} is outside 0 to 63")

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/duty/{bench.corner_name()}"))
vdd, _, _ = bench.supplies()

# search
if held is None:
    code, trials = search.trim_search(lambda trial: bench.frequency(trial, 1.5, folder / f"code{trial}"))
    for trial, frequency, count in trials:
        print(f"trial code {trial}: {frequency / 1e6:.2f} MHz, count {count}", file=sys.stderr)
else:
    code = held

# duty over whole periods after settling
run = folder / f"duty{code}"
ngspice.run(bench.point_deck(code, 1.5, STOP), run)
wave = raw.read(run / "point.raw")
time, clock = wave["time"], wave["v(clk_out)"]
frequency = measure.frequency(time, clock, vdd / 2, start=SETTLE, periods=PERIODS)
duty = measure.duty_cycle(time, clock, vdd / 2, start=SETTLE, periods=PERIODS)

print(f"code = {code}")
print(f"freq_mhz = {frequency / 1e6:.3f}")
print(f"duty_pct = {duty * 100:.3f}")
