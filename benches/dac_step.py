"""Trim steps with the clock running, both ways across codes 31 and 32, 15 and 16, and 47 and 48, on the whole
macro at 1.5 V control in one transient."""

import os
import sys
from pathlib import Path

from ringclock import bench, measure, ngspice, raw

FIRST = 100e-9
GAP = 202e-9
JUMP = 140e-9
EDGE = 100e-12
STEP = "50p"
BEFORE = 60e-9
AFTER = 200e-9
FINAL = 60e-9
BAND = 0.002
CYCLE = 50e-9

# the code from each step on, each held for GAP, or for JUMP where it only sets up the next pair
START = 15
CODES = [16, 15, 31, 32, 31, 47, 48, 47]
MEASURED = [(15, 16), (16, 15), (31, 32), (32, 31), (47, 48), (48, 47)]


def schedule():
    """(moment, code) of every step."""
    moments, moment, before = [], FIRST, START
    for code in CODES:
        moments.append((moment, code))
        moment += GAP if (before, code) in MEASURED else JUMP
        before = code
    return moments


STOP = schedule()[-1][0] + GAP

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/dac_step/{bench.corner_name()}"))
vdd, _, _ = bench.supplies()


def bit_source(bit):
    """Piecewise-linear level of one bit through the code schedule, 100 ps edges."""
    points = [(0.0, START >> bit & 1)]
    for moment, code in schedule():
        level = code >> bit & 1
        if level != points[-1][1]:
            points += [(moment, points[-1][1]), (moment + EDGE, level)]
    corners = " ".join(f"{moment:.6g} {'{vdd}' if level else 0}" for moment, level in points)
    return f"vt{bit} tsrc{bit} 0 pwl({corners})"


def deck():
    bits = "\n".join(f"{bit_source(k)}\nxdrive{k} trim{k} tsrc{k} vdd 0 sg13g2_buf_1" for k in range(6))
    nodes = " ".join(["v(clk_out)"] + [f"v(trim{k})" for k in range(6)])
    return f"""* ringclock trim steps at 1.5 V control
{bench.preamble()}

{bench.sources(1.5)}

* trim code through kit drivers
{bits}

xtop vdd vdd33 0 vctrl ibias trim0 trim1 trim2 trim3 trim4 trim5 clk_out ringclock

* 50 fF and the logic's clock input
cload clk_out 0 50f
xclock clock_in clk_out vdd 0 sg13g2_buf_1

.ic v(xtop.n1)=0
* gear at a 50 ps step, because trapezoidal steps of 50 ps left 0.13 % of period noise at ff_cold, past the
* settled check
.option method=gear
.save {nodes}
.control
tran {STEP} {STOP:.6g}
write dac_step.raw {nodes}
.endc
"""


def report(wave):
    time = wave["time"]
    clock = wave["v(clk_out)"]
    bits = [wave[f"v(trim{k})"] for k in range(6)]

    steps = measure.code_steps(time, bits, vdd, start=FIRST / 2)
    found = [(step.before, step.after) for step in steps]
    expected = list(zip([START] + CODES[:-1], CODES))
    if found != expected:
        raise measure.MeasurementError(f"code steps {found}, {expected} expected")

    departures, settles = {}, {}
    for index, step in enumerate(steps):
        codes = (step.before, step.after)
        if codes not in MEASURED:
            continue
        name = "s{}_{}".format(*codes)

        # each step is read on its own stretch of record, up to the next step
        stop = steps[index + 1].first if index + 1 < len(steps) else time[-1]
        part = (time >= step.first - BEFORE - 10e-9) & (time <= stop)
        settled = measure.period_step(time[part], clock[part], vdd / 2, step.first, BAND, BEFORE, FINAL, CYCLE)
        low, high = sorted([settled.initial, settled.final])
        departure = measure.span_departure(time, clock, vdd / 2, step.first, step.first + AFTER, low, high)

        departures[codes] = departure.percent
        settles[codes] = settled.settle
        print(f"{name}_f_before_mhz = {1e-6 / settled.initial:.4f}")
        print(f"{name}_f_after_mhz = {1e-6 / settled.final:.4f}")
        print(f"{name}_departure_pct = {departure.percent:.3f}")
        print(f"{name}_departure_at_ns = {(departure.end - step.first) * 1e9:.2f}")
        print(f"{name}_settle_ns = {settled.settle * 1e9:.2f}")

    if len(departures) != len(MEASURED):
        raise measure.MeasurementError(f"{len(departures)} steps measured, {len(MEASURED)} expected")
    worst = max(departures, key=lambda codes: abs(departures[codes]))
    slowest = max(settles, key=settles.get)
    print(f"departure_pct = {abs(departures[worst]):.3f}")
    print(f"departure_from_code = {worst[0]}")
    print(f"departure_to_code = {worst[1]}")
    print(f"settle_ns = {settles[slowest] * 1e9:.2f}")
    print(f"settle_from_code = {slowest[0]}")
    print(f"settle_to_code = {slowest[1]}")


if __name__ == "__main__":
    try:
        ngspice.run(deck(), folder)
        report(raw.read(folder / "dac_step.raw"))
    except (ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"dac_step: {error}", file=sys.stderr)
        sys.exit(1)
