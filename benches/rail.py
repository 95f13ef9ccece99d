"""The ring rail at the calibrated code: its level across the control range, its ripple, and its settling when the
trim code steps from 0 to 63 and back. With --temperatures, its level at -40, 27 and 125 C at the code found at
the corner's own temperature."""

import argparse
import os
import sys
from pathlib import Path

from ringclock import bench, measure, ngspice, rail, raw, search

STOP = 80e-9
SETTLE = 30e-9
STEP_AT = (120e-9, 240e-9)
STEP_STOP = 360e-9
BAND = 0.01

parser = argparse.ArgumentParser()
parser.add_argument("--temperatures", action="store_true")
temperatures = parser.parse_args().temperatures

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/rail/{bench.corner_name()}"))
vdd, _, corner_temp = bench.supplies()


def drivers(code, step=None):
    """Trim bits through kit drivers, each at the code's level or, with step, a PWL from code 0 to 63 and back."""
    lines = []
    for k in range(6):
        if step is None:
            source = f"vt{k} tsrc{k} 0 {vdd if code >> k & 1 else 0}"
        else:
            up, down = step
            source = (f"vt{k} tsrc{k} 0 pwl(0 0 {up:.4g} 0 {up + 0.2e-9:.4g} {vdd} {down:.4g} {vdd} "
                      f"{down + 0.2e-9:.4g} 0)")
        lines += [source, f"xdrive{k} trim{k} tsrc{k} vdd 0 sg13g2_buf_1"]
    return "\n".join(lines)


def run(name, code, vctrl, temp=None, step=None):
    stop = STEP_STOP if step else STOP
    deck = f"""* ring rail at code {code}, {vctrl} V control
{bench.preamble(temp)}

{bench.sources(vctrl)}

* trim code through kit drivers
{drivers(code, step)}

xtop vdd vdd33 0 vctrl ibias trim0 trim1 trim2 trim3 trim4 trim5 clk_out ringclock
cload clk_out 0 50f
xclock clock_in clk_out vdd 0 sg13g2_buf_1

.ic v(xtop.n1)=0
* trapezoidal steps of at most 50 ps, as in the point decks of the other benches
.option method=trap
.save v(clk_out) v(xtop.vring)
.control
tran 25p {stop:.4g} 0 50p
write rail.raw v(clk_out) v(xtop.vring)
.endc
"""
    ngspice.run(deck, folder / name)
    wave = raw.read(folder / name / "rail.raw")
    return wave["time"], wave["v(clk_out)"], wave["v(xtop.vring)"]


points = {}


def point(code, vctrl, temp=None):
    key = (code, vctrl, temp)
    if key not in points:
        suffix = "" if temp is None else f"_{temp:g}C"
        time, clock, ring = run(f"code{code}_{vctrl:.1f}V{suffix}", code, vctrl, temp)
        points[key] = (measure.frequency(time, clock, vdd / 2, start=SETTLE),
                       rail.level(time, ring, SETTLE, time[-1]), rail.ripple(time, ring, SETTLE, time[-1]))
    return points[key]


code, _ = search.trim_search(lambda trial: point(trial, 1.5)[0])
print(f"code = {code}")

if temperatures:
    levels = {temp: point(code, 1.5, temp)[1] for temp in (-40, 125)}
    levels[corner_temp] = point(code, 1.5)[1]
    for temp in sorted(levels):
        print(f"vring_{temp:g}c_v = {levels[temp]:.4f}".replace("-", "minus"))
    print(f"temperature_range_mv = {1e3 * (max(levels.values()) - min(levels.values())):.2f}")
    sys.exit(0)

levels = {vctrl: point(code, vctrl)[1] for vctrl in (1.0, 1.5, 2.0)}
for vctrl, value in levels.items():
    print(f"vring_{vctrl:.1f}_v = {value:.4f}".replace(".", "v", 1))
print(f"vring_low_v = {min(levels.values()):.4f}")
print(f"vring_high_v = {max(levels.values()):.4f}")
print(f"ripple_mv = {1e3 * point(code, 1.5)[2]:.3f}")

# load steps of the whole code range, up and back down
time, _, ring = run("step", 0, 1.5, step=STEP_AT)
# the dip below the new level as the load rises, and the rise above it as the load falls
early = time < STEP_AT[1]
rises = rail.settling(time[early], ring[early], STEP_AT[0], BAND * levels[1.5], 20e-9)
falls = rail.settling(time, ring, STEP_AT[1], BAND * levels[1.5], 20e-9)
print(f"step_load_mv = {1e3 * (rises.start - rises.final):.2f}")
print(f"step_dip_mv = {1e3 * rises.beyond:.2f}")
print(f"step_rise_mv = {1e3 * falls.beyond:.2f}")
print(f"step_settle_ns = {1e9 * max(rises.time, falls.time):.2f}")
