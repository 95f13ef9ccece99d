"""Trim search at 1.5 V control, then the control swept from 1.0 to 2.0 V at the code found.

The logic's counter can read one count either way of f times 400 ns, so the search runs with the count
rounded down and up, and every code that either gives is swept. The worst over those codes is printed.
"""

import os
import sys
from pathlib import Path

from ringclock import bench, search

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/tune/{bench.corner_name()}"))
measured = {}


def at(code, vctrl):
    if (code, vctrl) not in measured:
        measured[code, vctrl] = bench.frequency(code, vctrl, folder / f"code{code}_{vctrl:.1f}V")
    return measured[code, vctrl]


codes = sorted(search.both_codes(lambda code: at(code, 1.5)))
controls = [round(1.0 + 0.1 * step, 1) for step in range(11)]
rows = {code: [at(code, vctrl) / 1e6 for vctrl in controls] for code in codes}

for code, sweep in rows.items():
    print(f"code {code}: " + " ".join(f"{vctrl:.1f}V={mhz:.2f}" for vctrl, mhz in zip(controls, sweep)), file=sys.stderr)
print(f"codes = {len(codes)}")
print(f"code_low = {codes[0]}")
print(f"f_1v5_mhz = {min(rows[code][5] for code in codes):.3f}")
print(f"f_1v0_mhz = {max(rows[code][0] for code in codes):.3f}")
print(f"f_2v0_mhz = {min(rows[code][-1] for code in codes):.3f}")
print(f"least_step_mhz = {min(b - a for sweep in rows.values() for a, b in zip(sweep, sweep[1:])):.3f}")

