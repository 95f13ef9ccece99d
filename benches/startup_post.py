"""Start-up time of the startup bench, from the raw file that its deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

from ringclock import measure, raw

EDGES = 5


def full_swing_rises(time, value, low, high):
    """Rising crossings of high, each counted only after the waveform has been below low."""
    downs = measure.crossings(time, value, low, "fall")
    ups = measure.crossings(time, value, high, "rise")
    armed = value[0] < low
    rises = []
    events = sorted([(moment, "down") for moment in downs] + [(moment, "up") for moment in ups])
    for moment, kind in events:
        if kind == "down":
            armed = True
        elif armed:
            rises.append(moment)
            armed = False
    return np.array(rises)


folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
wave = raw.read(folder / "startup.raw")
time = wave["time"]
supply = wave["v(vdd)"]
clock = wave["v(clk_out)"]

if abs(supply[0]) > 1e-3 * vdd:
    sys.exit(f"the core supply starts at {supply[0]:.4g} V, not from zero")
up = np.flatnonzero(supply >= vdd * (1 - 1e-6))
if not len(up):
    sys.exit(f"the core supply never reaches {vdd:g} V")
ramp_end = time[up[0]]

# only edges after the ramp end count, because the ring can already run during the ramp
rises = full_swing_rises(time, clock, 0.1 * vdd, 0.9 * vdd)
rises = rises[rises >= ramp_end]
if len(rises) < EDGES:
    sys.exit(f"{len(rises)} full-swing rising edges on clk_out in {(time[-1] - ramp_end) * 1e9:.0f} ns "
             f"after the core ramp, {EDGES} needed")

print(f"start_ns = {(rises[EDGES - 1] - ramp_end) * 1e9:.3f}")
