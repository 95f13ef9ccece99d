"""Trim search at 27 C and 1.5 V control, then the code held at -40 and 125 C.

Every code that the search gives with the count rounded either way is held, and the worst drift printed.
"""

import os
import sys
from pathlib import Path

from ringclock import bench, search

TEMPERATURES = (-40.0, 27.0, 125.0)

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/drift/{bench.corner_name()}"))
measured = {}


def at(code, temp):
    if (code, temp) not in measured:
        measured[code, temp] = bench.frequency(code, 1.5, folder / f"code{code}_{temp:g}C", temp=temp)
    return measured[code, temp]


codes = sorted(search.both_codes(lambda code: at(code, 27.0)))
drifts = []
for code in codes:
    sweep = [at(code, temp) for temp in TEMPERATURES]
    drifts.append((max(sweep) - min(sweep)) / at(code, 27.0) * 100)
    print(f"code {code}: " + " ".join(f"{temp:g}C={f / 1e6:.2f}" for temp, f in zip(TEMPERATURES, sweep)), file=sys.stderr)

print(f"codes = {len(codes)}")
print(f"f_m40_mhz = {min(at(code, -40.0) for code in codes) / 1e6:.3f}")
print(f"f_125_mhz = {max(at(code, 125.0) for code in codes) / 1e6:.3f}")
print(f"drift_pct = {max(drifts):.3f}")
