"""Trim search at 1.5 V control, then each supply moved by one step either side at every code found.

Only points inside the specification's supply ranges are run, and the figure is the worse one-sided slope
against the corner's own supply. The control-domain step moves the bench bias's supply with vdd33.
"""

import os
import sys
from pathlib import Path

from ringclock import bench, ngspice, pushing, search

STEPS = {"vdd": 0.06, "vdd33": 0.15}
folder = Path(os.environ.get("SIGNOFF_DIR", f"build/pushing/{bench.corner_name()}"))
measured = {}


def at(code, supply=None, volts=None):
    if (code, supply, volts) not in measured:
        name = f"code{code}_1.5V" + ("" if supply is None else f"_{supply}_{volts:.3f}")
        moved = {} if supply is None else {supply: volts}
        measured[code, supply, volts] = bench.frequency(code, 1.5, folder / name, **moved)
    return measured[code, supply, volts]


codes = sorted(search.both_codes(at))
vdd, vdd33, _ = bench.supplies()
nominals = {"vdd": round(vdd, 6), "vdd33": round(vdd33, 6)}

# ranges from the locked corners' extremes
ranges = {supply: (min(corner[supply] for corner in ngspice.CORNERS.values()),
                   max(corner[supply] for corner in ngspice.CORNERS.values())) for supply in STEPS}

print(f"codes = {len(codes)}")
print(f"code_low = {codes[0]}")
print(f"code_high = {codes[-1]}")
for supply, step in STEPS.items():
    nominal = nominals[supply]
    low, high = ranges[supply]
    moved = [volts for volts in (round(nominal - step, 6), round(nominal + step, 6)) if low <= volts <= high]

    slopes = {}
    for code in codes:
        points = {nominal: at(code)} | {volts: at(code, supply, volts) for volts in moved}
        slopes[code] = pushing.one_sided(points, nominal, low, high)[1]
        each = pushing.sides(points, nominal, low, high)
        print(f"code {code} {supply}: " + " ".join(f"{volts:.3f}V={points[volts] / 1e6:.2f}" for volts in sorted(points))
              + " MHz, " + " ".join(f"{volts:.3f}V {slope:+.3f}" for volts, slope in each.items()) + " %/100mV",
              file=sys.stderr)

    magnitude, signed, code = pushing.worst(slopes)
    print(f"{supply}_pct_per_100mv = {magnitude:.3f}")
    print(f"{supply}_signed_pct_per_100mv = {signed:.3f}")
    print(f"{supply}_code = {code}")
