"""Trim search at 27 C and 1.5 V control, then the lower code found held from -40 to 125 C."""

import os
import sys
from pathlib import Path

from ringclock import bench, search

TEMPERATURES = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/records/temperature/{bench.corner_name()}"))
measured = {}


def at(code, temp):
    if (code, temp) not in measured:
        measured[code, temp] = bench.frequency(code, 1.5, folder / f"code{code}_{temp:g}C", temp=temp)
    return measured[code, temp]


code = min(search.both_codes(lambda code: at(code, 27.0)))
sweep = [at(code, temp) / 1e6 for temp in TEMPERATURES]
print(f"code {code}: " + " ".join(f"{temp:g}C={mhz:.2f}" for temp, mhz in zip(TEMPERATURES, sweep)), file=sys.stderr)

print(f"code = {code}")
print(f"f_27_mhz = {sweep[TEMPERATURES.index(27.0)]:.3f}")
print(f"f_min_mhz = {min(sweep):.3f}")
print(f"f_max_mhz = {max(sweep):.3f}")
print(f"drift_pct = {(max(sweep) - min(sweep)) / sweep[TEMPERATURES.index(27.0)] * 100:.3f}")
