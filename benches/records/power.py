"""Power by block and by domain at the calibrated code and 1.5 V control.

The macro's blocks are placed at the top level as top/ringclock.spice wires them, and each block's supply pins go
through a meter of their own, so the trim search and the run that follows it are the macro's own. The bench bias
is metered where it enters ibias, and the kit drivers and the logic's clock pin on vdd are the bench's and left out.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from ringclock import bench, measure, ngspice, raw, search

STOP = 150e-9
SETTLE = 50e-9
SUPPLIES = ("vdd33", "vdd")

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/records/power/{bench.corner_name()}"))
vdd, vdd33, _ = bench.supplies()


def metered_macro():
    """The ringclock subcircuit's body at the top level, each instance's supply pins on a metered node."""
    text = (bench.ROOT / "top/ringclock.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+ringclock\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        sys.exit("top/ringclock.spice holds no ringclock subcircuit")
    lines, meters = [], []
    for line in body.group(1).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0].lower().startswith("x"):
            instance = words[0].lower()
            for supply in SUPPLIES:
                if supply in words[1:-1]:
                    node = f"{supply}_{instance}"
                    words = [words[0]] + [node if word == supply else word for word in words[1:-1]] + [words[-1]]
                    meters.append(f"vmeter_{supply}_{instance} {supply} {node} 0")
        lines.append(" ".join(words))
    if not meters:
        sys.exit("no block of top/ringclock.spice has a supply pin")
    return "\n".join(lines), meters


def deck(code, stop):
    body, meters = metered_macro()
    bits = "\n".join(f"vt{k} tsrc{k} 0 {vdd if code >> k & 1 else 0}\n"
                     f"xdrive{k} trim{k} tsrc{k} vdd 0 sg13g2_buf_1" for k in range(6))
    saves = " ".join(f"i({meter.split()[0]})" for meter in meters) + " i(vmeter_bias)"
    return f"""* ringclock power by block at code {code}
{bench.preamble()}

{bench.sources(1.5)}
vground vss 0 0

* bench bias into the macro
vmeter_bias ibias ibias_in 0

* trim code through kit drivers
{bits}

* macro blocks as wired in top/ringclock.spice, with metered supply pins
{body.replace(" ibias ", " ibias_in ")}
{chr(10).join(meters)}
cload clk_out 0 50f
xclock clock_in clk_out vdd 0 sg13g2_buf_1

.ic v(n1)=0
.option method=gear
.save v(clk_out) {saves}
.control
tran 25p {stop:.4g}
write power.raw v(clk_out) {saves}
.endc
"""


measured = {}


def run(code, stop=80e-9):
    if (code, stop) not in measured:
        ngspice.run(deck(code, stop), folder / f"code{code}_{stop * 1e9:.0f}ns")
        measured[code, stop] = raw.read(folder / f"code{code}_{stop * 1e9:.0f}ns" / "power.raw")
    return measured[code, stop]


def frequency(code):
    wave = run(code)
    return measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=30e-9)


def main():
    code, _ = search.trim_search(frequency)
    wave = run(code, STOP)
    time = wave["time"]
    print(f"code = {code}")
    print(f"freq_mhz = {measure.frequency(time, wave['v(clk_out)'], vdd / 2, start=SETTLE) / 1e6:.3f}")

    total = {supply: 0.0 for supply in SUPPLIES}
    for name in sorted(wave):
        found = re.fullmatch(r"i\(vmeter_(vdd33|vdd)_x(\w+)\)", name)
        if not found:
            continue
        supply, block = found.groups()
        level = vdd33 if supply == "vdd33" else vdd
        power = 1e6 * level * measure.mean_current(time, -np.asarray(wave[name]), SETTLE, time[-1])
        total[supply] += power
        print(f"{block}_{supply}_uw = {power:.3f}")
    bias = 1e6 * vdd33 * measure.mean_current(time, -np.asarray(wave["i(vmeter_bias)"]), SETTLE, time[-1])
    total["vdd33"] += bias
    print(f"bias_vdd33_uw = {bias:.3f}")
    for supply, power in total.items():
        print(f"{supply}_uw = {power:.3f}")
    print(f"total_uw = {sum(total.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
