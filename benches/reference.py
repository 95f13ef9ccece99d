"""Bandgap reference on the rail cell that it feeds: level, temperature and supply terms, start-up and a kick. With
--ramps, vref's excess over its operating point and vring's peak on vdd33 ramps of 0.1 to 20 us in both supply
orders."""

import argparse
import os
from pathlib import Path

from ringclock import bench, ngspice, raw, reference

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.0, 3.6)
FAST_RAMP = 100e-9
FAST_STOP = 3.6e-6
SLOW_RAMP = 20e-6
SLOW_STOP = 23e-6
KICK_AT = 0.1e-6
KICK_STOP = 2.6e-6
SETTLED = 0.005
COARSE = 0.03
KICK_BAND = 0.001
RAMPS = (0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6, 20e-6)
CORE_RAMP = 100e-9
RAMP_TAIL = 3.2e-6
ORDERS = ("vdd_first", "vdd33_first")


def preamble():
    """Models and the cells: signoff's header and netlist, else the corner's kit sections and cells/."""
    if os.environ.get("SIGNOFF_HEADER"):
        return "\n".join([f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"'])
    corner = ngspice.CORNERS[bench.corner_name()]
    lines = ngspice.model_lines(corner["process"], corner["res"], corner["cap"], hbt=corner["hbt"])
    return "\n".join(lines + [f".include {ROOT}/cells/{cell}.spice" for cell in ("rc_bgr", "rc_vring")])


def load(supply, core=None):
    vdd = bench.supplies()[0]
    return f"""vsup vdd33 0 {supply}
vcore vdd 0 {core or vdd}
* the reference's own supply current, its output branch included
vmeter vdd33 supply_bgr 0
xbgr vg vref pbias supply_bgr 0 rc_bgr
xrail vg vref pbias vring vdd_low vdd vdd33 0 rc_vring
* the ring's load at the calibrated code, 30 uA at 1.12 V
rring vring 0 37k
.option method=gear reltol=1e-4"""


def static_deck(vdd33, temp):
    points = [(temp, vdd33)] + [(t, vdd33) for t in TEMPERATURES] + [(temp, v) for v in SUPPLIES]
    control = []
    for index, (t, v) in enumerate(points):
        control += [f"set temp={t}", f"alter vsup dc={v}", "op", f'echo "point {index} $&v(vref) $&i(vmeter) $&v(vring)"']
    return f"""* rc_bgr operating points
{preamble()}
{load(vdd33)}
.control
{chr(10).join(control)}
.endc
""", points


def ramp_deck(vdd33, temp, ramp, stop, core=None, nodes="v(vref)"):
    return f"""* rc_bgr start-up on a {ramp:g} s ramp
{preamble()}
.temp {temp}
{load(f"pwl 0 0 {ramp:g} {vdd33}", core)}
.save {nodes}
.control
tran {max(stop / 8000, 0.5e-9):.3g} {stop:g}
write wave.raw {nodes}
.endc
"""


def order_deck(vdd33, temp, ramp, order):
    """Ramp deck with vdd up throughout, or with vdd ramped in 100 ns as the vdd33 ramp ends."""
    if order not in ORDERS:
        raise ValueError(f"no supply order {order!r}")
    core = None
    if order == "vdd33_first":
        core = f"pwl 0 0 {ramp:g} 0 {ramp + CORE_RAMP:g} {bench.supplies()[0]}"
    return ramp_deck(vdd33, temp, ramp, ramp + CORE_RAMP + RAMP_TAIL, core, "v(vref) v(vring)")


def kick_deck(vdd33, temp):
    return f"""* rc_bgr recovery from a charge kick into ngate
{preamble()}
.temp {temp}
{load(vdd33)}
ikick 0 xbgr.ngate pulse(0 2u {KICK_AT:g} 1n 1n 10n 1)
.save v(vref)
.control
tran 1n {KICK_STOP:g}
write wave.raw v(vref)
.endc
"""


def points(log, count):
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 5 and parts[0] == "point":
            found[int(parts[1])] = (float(parts[2]), float(parts[3]), float(parts[4]))
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise ngspice.SimulationError(f"no operating point {missing}")
    return [found[index] for index in range(count)]


def wave(folder, deck):
    ngspice.run(deck, folder, name="wave")
    found = raw.read(folder / "wave.raw")
    return found["time"], found["v(vref)"]


def ends_at(time, vref, final, what):
    # a start-up that ends elsewhere than the operating point is a second state or a slow tail, never a pass
    if abs(vref[-1] - final) > SETTLED * final:
        raise ngspice.SimulationError(f"{what} ends at {vref[-1]:.4f} V against {final:.4f} V at the operating point")


def ramps(folder, vdd33, temp):
    deck, wanted = static_deck(vdd33, temp)
    final = points(ngspice.run(deck, folder / "static", name="static"), len(wanted))[0][0]

    excess, peak = {}, {}
    for order in ORDERS:
        for ramp in RAMPS:
            run = folder / f"{order}_{ramp * 1e6:g}us"
            ngspice.run(order_deck(vdd33, temp, ramp, order), run, name="wave")
            found = raw.read(run / "wave.raw")
            time, vref = found["time"], found["v(vref)"]
            ends_at(time, vref, final, f"{order} ramp of {ramp * 1e6:g} us")
            excess[order, ramp] = 100 * reference.overshoot(time, vref, final, time[0]) / final
            peak[order, ramp] = float(found["v(vring)"].max())

    print(f"vref_v = {final:.5f}")
    for order in ORDERS:
        for name, unit, found in (("vref_overshoot", "pct", excess), ("vring_peak", "v", peak)):
            ramp, value = reference.worst({ramp: found[order, ramp] for ramp in RAMPS})
            print(f"{name}_{order}_{unit} = {value:.4f}")
            print(f"{name}_{order}_ramp_us = {ramp * 1e6:g}")
    (_, ramp), value = reference.worst(excess)
    print(f"vref_overshoot_pct = {value:.4f}")
    print(f"vref_overshoot_ramp_us = {ramp * 1e6:g}")


def main():
    vdd33 = bench.supplies()[1]
    temp = bench.supplies()[2]
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/reference/{bench.corner_name()}"))

    if parser.parse_args().ramps:
        ramps(folder, vdd33, temp)
        return

    deck, wanted = static_deck(vdd33, temp)
    found = points(ngspice.run(deck, folder / "static", name="static"), len(wanted))
    final = found[0][0]
    level = [found[1 + k][0] for k in range(len(TEMPERATURES))]
    low, high = found[1 + len(TEMPERATURES)][0], found[2 + len(TEMPERATURES)][0]

    # fast ramp
    time, vref = wave(folder / "fast", ramp_deck(vdd33, temp, FAST_RAMP, FAST_STOP))
    ends_at(time, vref, final, "fast ramp")
    start = reference.settle_time(time, vref, final, SETTLED, FAST_RAMP)
    coarse = reference.settle_time(time, vref, final, COARSE, FAST_RAMP)
    peak = reference.overshoot(time, vref, final, FAST_RAMP)

    # slow ramp
    time, vref = wave(folder / "slow", ramp_deck(vdd33, temp, SLOW_RAMP, SLOW_STOP))
    ends_at(time, vref, final, "slow ramp")
    slow_start = reference.settle_time(time, vref, final, SETTLED, SLOW_RAMP)

    # kick from the operating point
    time, vref = wave(folder / "kick", kick_deck(vdd33, temp))
    kick_final = float(vref[0])
    if abs(kick_final - final) > 1e-4 * final:
        raise ngspice.SimulationError(f"kick starts at {kick_final:.5f} V against {final:.5f} V")
    kick_rise = reference.overshoot(time, vref, kick_final, KICK_AT)
    kick_settle = reference.settle_time(time, vref, kick_final, KICK_BAND, KICK_AT)
    kick_ring = reference.ringing(time, vref, kick_final, KICK_AT)

    print(f"vref_v = {final:.5f}")
    print(f"vref_range_mv = {(max(level) - min(level)) * 1e3:.2f}")
    print(f"vdd33_shift_mv = {(high - low) * 1e3:.2f}")
    print(f"current_ua = {found[0][1] * 1e6:.3f}")
    print(f"vring_v = {found[0][2]:.4f}")
    print(f"startup_us = {start * 1e6:.3f}")
    print(f"startup_3pct_us = {coarse * 1e6:.3f}")
    print(f"peak_pct = {peak / final * 100:.3f}")
    print(f"slow_startup_us = {slow_start * 1e6:.3f}")
    print(f"kick_peak_mv = {kick_rise * 1e3:.2f}")
    print(f"kick_settle_ns = {kick_settle * 1e9:.0f}")
    print(f"kick_ringing_mv = {kick_ring * 1e3:.3f}")


parser = argparse.ArgumentParser()
parser.add_argument("--ramps", action="store_true")
main()
