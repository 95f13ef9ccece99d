"""Trim search at 1.5 V control, then the control swept from 1.0 to 2.0 V at the code found, and each supply moved
by one step either side of the corner's at 1.5 V.

The logic's counter can read one count either way of f times 400 ns, so the search runs with the count
rounded down and up, and every code that either gives is swept. The worst over those codes is printed. Only supply
points inside the specification's supply ranges are run, and the pushing figure is the worse one-sided slope
against the corner's own supply. The control-domain step moves the bench bias's supply with vdd33.
"""

import os
import sys
from pathlib import Path

from ringclock import bench, ngspice, pushing, search

STEPS = {"vdd": 0.06, "vdd33": 0.15}

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/tune/{bench.corner_name()}"))
measured = {}


def at(code, vctrl, supply=None, volts=None):
    if (code, vctrl, supply, volts) not in measured:
        name = f"code{code}_{vctrl:.1f}V" + ("" if supply is None else f"_{supply}_{volts:.3f}")
        moved = {} if supply is None else {supply: volts}
        measured[code, vctrl, supply, volts] = bench.frequency(code, vctrl, folder / name, **moved)
    return measured[code, vctrl, supply, volts]


codes = sorted(search.both_codes(lambda code: at(code, 1.5)))

# control sweep
controls = [round(1.0 + 0.1 * step, 1) for step in range(11)]
rows = {code: [at(code, vctrl) / 1e6 for vctrl in controls] for code in codes}

for code, sweep in rows.items():
    print(f"code {code}: " + " ".join(f"{vctrl:.1f}V={mhz:.2f}" for vctrl, mhz in zip(controls, sweep)), file=sys.stderr)
print(f"codes = {len(codes)}")
print(f"code_low = {codes[0]}")
print(f"code_high = {codes[-1]}")
print(f"f_1v5_mhz = {min(rows[code][5] for code in codes):.3f}")
print(f"f_1v0_mhz = {max(rows[code][0] for code in codes):.3f}")
print(f"f_2v0_mhz = {min(rows[code][-1] for code in codes):.3f}")
print(f"least_step_mhz = {min(b - a for sweep in rows.values() for a, b in zip(sweep, sweep[1:])):.3f}")

# supply pushing, ranges from the locked corners' extremes
vdd, vdd33, _ = bench.supplies()
nominals = {"vdd": round(vdd, 6), "vdd33": round(vdd33, 6)}
ranges = {supply: (min(corner[supply] for corner in ngspice.CORNERS.values()),
                   max(corner[supply] for corner in ngspice.CORNERS.values())) for supply in STEPS}

for supply, step in STEPS.items():
    nominal = nominals[supply]
    low, high = ranges[supply]
    moved = [volts for volts in (round(nominal - step, 6), round(nominal + step, 6)) if low <= volts <= high]

    slopes = {}
    for code in codes:
        points = {nominal: at(code, 1.5)} | {volts: at(code, 1.5, supply, volts) for volts in moved}
        slopes[code] = pushing.one_sided(points, nominal, low, high)[1]
        each = pushing.sides(points, nominal, low, high)
        print(f"code {code} {supply}: " + " ".join(f"{volts:.3f}V={points[volts] / 1e6:.2f}" for volts in sorted(points))
              + " MHz, " + " ".join(f"{volts:.3f}V {slope:+.3f}" for volts, slope in each.items()) + " %/100mV",
              file=sys.stderr)

    magnitude, signed, code = pushing.worst(slopes)
    print(f"{supply}_pct_per_100mv = {magnitude:.3f}")
    print(f"{supply}_signed_pct_per_100mv = {signed:.3f}")
    print(f"{supply}_code = {code}")
