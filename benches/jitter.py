"""Period jitter of the ring at its calibrated code and 1.5 V control, an estimate from .noise.

ngspice has no periodic noise analysis and its devices make no noise in a transient, so this figure is an
estimate from small-signal noise at fixed operating points, not a simulated jitter.

A starved stage slews its output with a nearly constant current I, so noise current i(t) in that path moves
the trip crossing by -Q/I, where Q is the noise charge gathered while the node slews from its rail to the
trip point (a window of length tau = swing / slew). Two ring nodes are held at the trip point, which is the
ring's own DC solution, and the short-circuit noise currents of their two driving stages are taken with both
stages charging, both discharging, and one of each. The spectra of the sum and the difference of the two
currents split each into a part of the stage's own devices and a part common to every stage (the bias
lines, the mirror, the DAC and the V-to-I with its rppd resistor). Own parts add over the ten edges of a
period as independent. Common parts add coherently over the ten windows of one period, with the rise and
fall parts correlated as the mixed case gives. Slew, swing and period come from a transient of the same
circuit with the holds open. The code is the one that the trim search finds at 1.5 V, with the counter
reading rounded down. The bench bias mirror and the control source's 1 kohm make noise as every other device
does. The 10 uA reference of the bias mirror is noiseless, and the output buffer's own jitter is left out.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from ringclock import bench, measure, ngspice, noise, raw, search

VCTRL = 1.5
HOLD = "1e-3"
OPEN = "1e15"
SETTLE = 30e-9
STOP = 70e-9
SWEEP = "dec 20 10k 40g"
STAGES = 5
SPOTS = [1e6, 1e8, 1e9]
BLOCKS = [("xvtoi.", "V-to-I"), ("xdac.", "DAC"), ("xcore.xmirror.", "mirror"), ("xcore.xring.x1.", "held stages"),
          ("xcore.xring.x3.", "held stages"), ("xcore.xring.x2.", "other stages"), ("xcore.xring.x4.", "other stages"),
          ("xcore.xring.x5.", "other stages"), ("xcore.xring.", "ring bias"), ("xbuffer.", "buffer"),
          ("xbgr.", "reference"), ("xrail.", "rail"), ("xdrive", "trim drivers")]
CASES = {"rise": ("0", "$rail_level"), "fall": ("$rail_level", "0"), "mixed": ("0", "0")}

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/jitter/{bench.corner_name()}"))


def flattened_macro():
    """Body of the ringclock subcircuit as top-level lines, so the ring nodes can be held."""
    text = (bench.ROOT / "top/ringclock.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+ringclock\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        sys.exit("top/ringclock.spice holds no ringclock subcircuit")
    lines = [line for line in body.group(1).split("\n") if line.strip() and not line.lstrip().startswith("*")]
    for node in ["n1", "n2", "n3", "n4", "n5"]:
        if not any(node in line.split()[1:] for line in lines):
            sys.exit(f"ring node {node} is not wired in top/ringclock.spice")
    return "\n".join(lines)


def deck(vdd, code):
    bits = "\n".join(f"vt{k} tsrc{k} 0 {vdd if code >> k & 1 else 0}\n"
                     f"xdrive{k} trim{k} tsrc{k} vdd 0 sg13g2_buf_1" for k in range(6))
    holds = "\n".join(f"vhold{k} hold{k} 0 0\nrhold{k} hold{k} n{k} {OPEN} noisy=0" for k in range(1, 5))

    # one noise case: holds closed, n1 and n3 at the trip point, n2 and n4 at the case's levels
    cases = []
    for name, (level2, level4) in CASES.items():
        cases.append(f"""alter vhold2 dc = {level2.format(vdd=vdd)}
alter vhold4 dc = {level4.format(vdd=vdd)}
op
let {name}_a = i(vhold1)
let {name}_b = i(vhold3)
let {name}_n5 = v(n5)
print {name}_a {name}_b {name}_n5
noise v(sum) vctrl {SWEEP}
setplot previous
write {name}_sum.raw onoise_spectrum
noise v(diff) vctrl {SWEEP}
setplot previous
write {name}_diff.raw onoise_spectrum""")
    closing = "\n".join(f"alter rhold{k} {HOLD}" for k in range(1, 5))

    # device by device at a few spot frequencies, rise case
    # a one-point noise run leaves no integrated plot, so its spectrum is the current plot
    spots = "\n".join(f"""alter vhold2 dc = 0
alter vhold4 dc = $rail_level
noise v(sum) vctrl lin 1 {spot:g} {spot:g} 1
echo spot {spot:g}
print all""" for spot in SPOTS)

    return f"""* ringclock jitter estimate, ring nodes held for .noise
{bench.preamble()}

{bench.sources(VCTRL, ac="ac 1")}
vground vss 0 0

* trim code through kit drivers
{bits}

* macro blocks as wired in top/ringclock.spice
{flattened_macro()}
cload clk_out 0 50f
xclock clock_in clk_out vdd 0 sg13g2_buf_1

* ring holds, open until the noise cases
{holds}

* sum and difference of the two held stage currents, 1 V per A
hfirst first 0 vhold1 1
hsum sum first vhold3 1
hdiff diff first vhold3 -1

.ic v(n1)=0
.option method=gear
.control
tran 25p {STOP:.4g}
write jitter_tran.raw v(n1) v(n2) v(n3) v(n4) v(n5)
op
let trip = (v(n1) + v(n2) + v(n3) + v(n4) + v(n5)) / 5
let rail = v(vring)
set rail_level = "$&rail"
let trip_spread = abs(v(n1) - trip) + abs(v(n2) - trip) + abs(v(n3) - trip) + abs(v(n4) - trip) + abs(v(n5) - trip)
print trip trip_spread
alter vhold1 dc = trip
alter vhold3 dc = trip
{closing}
{chr(10).join(cases)}
{spots}
echo spot end
.endc
"""


def spectrum(name):
    """(frequency, density squared in A^2/Hz) of one noise output."""
    wave = raw.read(folder / f"{name}.raw")
    return wave["frequency"], np.real(wave["onoise_spectrum"]) ** 2


def spot_lists(log):
    """{spot frequency: {noise source: density}} from the device-by-device prints."""
    lists = {}
    blocks = re.split(r"(?m)^spot (\S+)\s*$", log)
    for spot, text in zip(blocks[1::2], blocks[2::2]):
        if spot == "end":
            continue
        lists[float(spot)] = {name: float(value) for name, value in
                              re.findall(r"(?m)^onoise_(n\..*?)\s*=\s*(\S+)$", text)}
    return lists


def by_block(listed):
    """Share of the output noise power by block at one spot frequency."""

    # a device's own total line is left out where its parts are listed
    parts = {name: value for name, value in listed.items() if not any(other.startswith(name + "_") for other in listed)}
    shares = {}
    for name, value in parts.items():
        path = name[2:].rsplit(".", 1)[0] + "."
        block = "other"
        for prefix, label in BLOCKS:
            if path.startswith(prefix):
                block = label
                break
        shares[block] = shares.get(block, 0.0) + value ** 2
    whole = sum(shares.values())
    return {block: value / whole for block, value in shares.items()} if whole > 0 else {}


vdd, _, _ = bench.supplies()
try:
    code = search.trim_search(lambda trial: bench.frequency(trial, VCTRL, folder / f"code{trial}"), "floor")[0]
    log = ngspice.run(deck(vdd, code), folder, "jitter")
except (ngspice.SimulationError, measure.MeasurementError, search.RingStoppedError) as error:
    sys.exit(f"jitter: {error}")

# the noise analysis is wrong under KLU, so a run that used it is refused
if re.search(r"(?i)using\s+klu", log):
    sys.exit("jitter: ngspice used KLU, which breaks .noise")

found = ngspice.values(log)
needed = ["trip", "trip_spread"] + [f"{case}_{end}" for case in CASES for end in ("a", "b", "n5")]
missing = [name for name in needed if name not in found]
if missing:
    sys.exit(f"jitter: no {', '.join(missing)} in the log")
trip = found["trip"]
if found["trip_spread"] > 0.02:
    sys.exit(f"jitter: the ring's DC point is not its trip point (node spread {found['trip_spread']:.3f} V)")

# holds must leave the held stages in the intended states
for case, high in (("rise", False), ("fall", True), ("mixed", True)):
    if (found[f"{case}_n5"] > vdd / 2) != high:
        sys.exit(f"jitter: n5 at {found[f'{case}_n5']:.3f} V in the {case} case")
current = {"rise": found["rise_a"], "fall": found["fall_a"]}
if not (current["rise"] > 0 > current["fall"]):
    sys.exit(f"jitter: held stage currents {current['rise']:.3g} A and {current['fall']:.3g} A have the wrong signs")
for case in ("rise", "fall"):
    if abs(found[f"{case}_b"] / found[f"{case}_a"] - 1) > 0.05:
        sys.exit(f"jitter: the two held stages differ by more than 5 % in the {case} case")

# the poly resistor and the MOS devices must make noise
lists = spot_lists(log)
if sorted(lists) != sorted(SPOTS):
    sys.exit(f"jitter: device-by-device noise at {sorted(lists)} Hz, not at {SPOTS} Hz")
for spot, listed in lists.items():
    poly = [value for name, value in listed.items() if name.startswith("n.xvtoi.") and name.endswith("_body thermal noise")]
    channel = [value for name, value in listed.items() if name.endswith("_idid")]
    if not poly or not max(poly) > 0:
        sys.exit(f"jitter: the V-to-I's rppd makes no thermal noise at {spot:g} Hz in .noise")
    if not channel or not max(channel) > 0:
        sys.exit(f"jitter: no MOS channel noise at {spot:g} Hz in .noise")

# transient with the holds open
wave = raw.read(folder / "jitter_tran.raw")
time = wave["time"]
nodes = [wave[f"v(n{k})"] for k in range(1, STAGES + 1)]
try:
    period = 1 / measure.frequency(time, nodes[0], trip, start=SETTLE)
except measure.MeasurementError as error:
    sys.exit(f"jitter: the ring does not run ({error})")
try:
    slopes = noise.edges(time, nodes, trip, SETTLE)
except measure.MeasurementError as error:
    sys.exit(str(error))
tau = {edge: swing / slew for edge, (slew, swing) in slopes.items()}

# spectra of the held currents
spectra = {f"{case}_{output}": spectrum(f"{case}_{output}") for case in CASES for output in ("sum", "diff")}
frequency = spectra["rise_sum"][0]
if any(len(grid) != len(frequency) or not np.allclose(grid, frequency) for grid, _ in spectra.values()):
    sys.exit("jitter: the noise runs do not share one frequency grid")
density = {name: value for name, (_, value) in spectra.items()}
own = {case: density[f"{case}_diff"] / 2 for case in ("rise", "fall")}
common = {case: (density[f"{case}_sum"] - density[f"{case}_diff"]) / 4 for case in ("rise", "fall")}
cross = (density["mixed_sum"] - density["mixed_diff"]) / 4

# rising edges every fifth of a period, falling ones between them
offsets = {"rise": np.arange(STAGES) * period / STAGES, "fall": (np.arange(STAGES) + 0.5) * period / STAGES}
single = {edge: np.abs(noise.window(frequency, tau[edge], [0.0])) ** 2 for edge in tau}
summed = {edge: noise.window(frequency, tau[edge], offsets[edge]) for edge in tau}

edge_own = {edge: noise.integrate(frequency, own[edge] * single[edge]) / current[edge] ** 2 for edge in tau}
edge_common = {edge: noise.integrate(frequency, common[edge] * np.abs(summed[edge]) ** 2) / current[edge] ** 2 for edge in tau}
coupled = noise.integrate(frequency, cross * np.real(summed["rise"] * np.conj(summed["fall"]))) / (current["rise"] * current["fall"])

own_variance = STAGES * (edge_own["rise"] + edge_own["fall"])
common_variance = edge_common["rise"] + edge_common["fall"] + 2 * coupled
variance = own_variance + common_variance
if not variance > 0:
    sys.exit(f"jitter: period variance {variance:.3g} s^2 is not positive")

print(f"corner {bench.corner_name()}, code {code}, {VCTRL} V control, ring at {1e-6 / period:.2f} MHz, "
      f"trip point {trip:.3f} V", file=sys.stderr)
for edge in tau:
    print(f"{edge}: current {abs(current[edge]) * 1e6:.2f} uA, slew {slopes[edge][0] * 1e-9:.3f} V/ns, "
          f"window {tau[edge] * 1e12:.0f} ps, own {np.sqrt(edge_own[edge]) * 1e15:.0f} fs an edge, "
          f"common {np.sqrt(max(edge_common[edge], 0)) * 1e15:.0f} fs a period", file=sys.stderr)
print(f"rise and fall common parts covary by {coupled * 1e30:.3g} fs^2; own {np.sqrt(own_variance) * 1e12:.3f} ps, "
      f"common {np.sqrt(max(common_variance, 0)) * 1e12:.3f} ps a period", file=sys.stderr)
for spot, listed in sorted(lists.items()):
    shares = sorted(by_block(listed).items(), key=lambda item: -item[1])
    print(f"rise case noise power at {spot:g} Hz: " + ", ".join(f"{block} {100 * share:.1f} %" for block, share in shares),
          file=sys.stderr)
print("period_jitter_ps is an estimate from .noise at held ring nodes, since ngspice has no periodic noise analysis")
print(f"code = {code}")
print(f"ring_mhz = {1e-6 / period:.3f}")
print(f"own_share_pct = {100 * own_variance / variance:.2f}")
print(f"period_jitter_ps = {np.sqrt(variance) * 1e12:.4f}")
