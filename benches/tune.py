"""Trim search at 1.5 V control, then the control swept from 1.0 to 2.0 V at the code found.

The logic's counter can read one count either way of f times 400 ns, so the search runs with the count
rounded down and up, and every code that either gives is swept. The worst over those codes is printed.
Each of those codes also runs at 1.5 V control with the core supply 60 mV either side of the corner's, for
the supply pushing.
"""

import os
import sys
from pathlib import Path

from ringclock import bench, pushing, search

OFFSET = 0.06
folder = Path(os.environ.get("SIGNOFF_DIR", f"build/tune/{bench.corner_name()}"))
measured = {}


def at(code, vctrl, vdd=None):
    if (code, vctrl, vdd) not in measured:
        name = f"code{code}_{vctrl:.1f}V" + ("" if vdd is None else f"_vdd{vdd:.3f}")
        measured[code, vctrl, vdd] = bench.frequency(code, vctrl, folder / name, vdd=vdd)
    return measured[code, vctrl, vdd]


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

# supply pushing at 1.5 V control
vdd = bench.supplies()[0]
slopes = {}
for code in codes:
    low, nominal, high = at(code, 1.5, vdd - OFFSET), at(code, 1.5), at(code, 1.5, vdd + OFFSET)
    slopes[code] = pushing.slope(low, nominal, high, OFFSET)
    print(f"code {code} supply: {vdd - OFFSET:.3f}V={low / 1e6:.2f} {vdd:.3f}V={nominal / 1e6:.2f} "
          f"{vdd + OFFSET:.3f}V={high / 1e6:.2f} MHz, "
          f"below {pushing.side(low, nominal, -OFFSET):+.3f} above {pushing.side(high, nominal, OFFSET):+.3f} "
          f"across {slopes[code]:+.3f} %/100mV", file=sys.stderr)
magnitude, signed, _ = pushing.worst(slopes)
print(f"push_pct_per_100mv = {magnitude:.3f}")
print(f"push_signed_pct_per_100mv = {signed:.3f}")
