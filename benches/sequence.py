"""Supply order: vdd33 first, vdd first, and vdd33 alone, code 32 at 1.5 V control, one macro a run.

Each case runs on its own so that the cases whose ring is still stopped take long time steps. Prints the supply
currents with one supply up, the ring rail's peak in each order and its level with vdd never up, the surge on the
core ramp and on the vdd33 ramp, and the frequency once both are up.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ringclock import bench, measure, ngspice, raw

STOP = 2.8e-6
A_ALONE = (1.9e-6, 2.4e-6)
B_ALONE = (0.12e-6, 0.2e-6)
D_ALONE = (0.5e-6, 1.45e-6)
D_STOP = 1.5e-6
SURGE = (2.4e-6, 2.6e-6)
B_SURGE = (0.2e-6, 2.6e-6)
BOTH_UP = (2.6e-6, 2.75e-6)

SLOW = 10e-6

# ramps as (start, end) in s, None for a supply that never comes up
# e and f repeat a and b on the vdd33 ramp with the highest vring on the reference_ramps bench, vdd rising in e as
# vdd33 arrives. Their 0.5 ns print step lets the ramp, with the ring still stopped, take long time steps. In f the
# ring runs through most of the ramp, which takes about 4 CPU-minutes a corner, so f is a recorded run (--slow)
CASES = {"a": {"vdd33": (0, 100e-9), "vdd": (2.4e-6, 2.5e-6), "stop": STOP, "vctrl": 1.5},
         "b": {"vdd33": (200e-9, 300e-9), "vdd": (0, 100e-9), "stop": STOP, "vctrl": 1.5},
         "d": {"vdd33": (0, 100e-9), "vdd": None, "stop": D_STOP, "vctrl": 0.0},
         "e": {"vdd33": (0, SLOW), "vdd": (SLOW, SLOW + 100e-9), "stop": SLOW + 0.7e-6, "vctrl": 1.5, "step": 0.5e-9},
         "f": {"vdd33": (200e-9, SLOW + 200e-9), "vdd": (0, 100e-9), "stop": SLOW + 1.2e-6, "vctrl": 1.5, "step": 0.5e-9}}

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/sequence/{bench.corner_name()}"))
vdd, vdd33, _ = bench.supplies()


def ramp(span, level):
    if span is None:
        return "0"
    start, end = span
    return f"pwl(0 0 {start:.4g} 0 {end:.4g} {level})" if start > 0 else f"pwl(0 0 {end:.4g} {level})"


def deck(case):
    settings = CASES[case]
    core, control = ramp(settings["vdd"], vdd), ramp(settings["vdd33"], vdd33)
    bias = ramp(settings["vdd33"], "10u")
    code = "\n".join(f"xtrim{k} trim{k} {'vpins' if k == 5 else 0} vpins 0 sg13g2_buf_1" for k in range(6))
    return f"""* supply order, case {case}
{bench.preamble()}

* supplies and the bench bias, a thick-oxide PMOS mirror ramped with vdd33
vsup vdd 0 {core}
vpins vpins 0 {core}
vsup33 vdd33 0 {control}
vbench vbench 0 {control}
ibench bref 0 {bias}
xbref bref bref vbench vbench sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xbout ibias bref vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* control through its source impedance
vctrl csrc 0 {settings["vctrl"]}
rctrl csrc vctrl 1k

* code 32 through kit drivers, the top bit's input tied to its own supply
{code}

xtop vdd vdd33 0 vctrl ibias trim0 trim1 trim2 trim3 trim4 trim5 clk_out ringclock
cload clk_out 0 50f
xclock clock_in clk_out vpins 0 sg13g2_buf_1

.option method=gear
.save v(clk_out) v(ibias) v(xtop.vring) v(xtop.n1) v(xtop.n2) i(vsup) i(vsup33)
.control
tran {settings.get("step", 100e-12):.4g} {settings["stop"]:.4g}
write sequence.raw v(clk_out) v(ibias) v(xtop.vring) v(xtop.n1) v(xtop.n2) i(vsup) i(vsup33)
.endc
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", action="store_true", help="add case f, vdd first on the 10 us vdd33 ramp")
    cases = [case for case in CASES if case != "f" or parser.parse_args().slow]
    waves = {}
    for case in cases:
        ngspice.run(deck(case), folder / case)
        waves[case] = raw.read(folder / case / "sequence.raw")

    def drawn(case, source, window):
        """Mean current in uA that a supply source delivers over a window."""
        return 1e6 * measure.mean_current(waves[case]["time"], waves[case][f"i({source})"], *window)

    def level(case, node, moment):
        return measure.level_at(waves[case]["time"], waves[case][f"v({node})"], moment)

    # only one supply up
    print(f"a_i33_ua = {drawn('a', 'vsup33', A_ALONE):.4f}")
    print(f"a_gate_v = {level('a', 'ibias', A_ALONE[1]):.4f}")
    print(f"a_idd_ua = {drawn('a', 'vsup', A_ALONE):.4f}")
    print(f"d_i33_ua = {drawn('d', 'vsup33', D_ALONE):.4f}")
    print(f"d_gate_v = {level('d', 'ibias', D_ALONE[1]):.4f}")
    print(f"b_idd_ua = {drawn('b', 'vsup', B_ALONE):.4f}")
    print(f"b_i33_ua = {drawn('b', 'vsup33', B_ALONE):.4f}")
    print(f"b_n1_v = {level('b', 'xtop.n1', B_ALONE[1]):.4f}")
    print(f"b_n2_v = {level('b', 'xtop.n2', B_ALONE[1]):.4f}")

    # the ring's rail: its peak in each order, and its highest level with vdd never up
    peak = {case: float(np.max(waves[case]["v(xtop.vring)"])) for case in "abef" if case in waves}
    for case, value in peak.items():
        print(f"{case}_vring_peak_v = {value:.4f}")
    print(f"vdd33_first_vring_peak_v = {max(peak['a'], peak['e']):.4f}")
    print(f"vdd_first_vring_peak_v = {max(value for case, value in peak.items() if case in 'bf'):.4f}")
    late = waves["d"]["time"] > D_ALONE[0]
    print(f"d_vring_v = {float(np.max(waves['d']['v(xtop.vring)'][late])):.4f}")

    # core ramp with vdd33 long up
    time = waves["a"]["time"]
    periods = measure.periods(time, waves["a"]["v(clk_out)"], vdd / 2, *SURGE)
    print(f"a_i33_peak_ua = {1e6 * measure.peak_current(time, waves['a']['i(vsup33)'], *SURGE):.2f}")
    print(f"a_idd_peak_ua = {1e6 * measure.peak_current(time, waves['a']['i(vsup)'], *SURGE):.2f}")
    if len(periods):
        print(f"a_fmax_mhz = {1e-6 / periods.min():.2f}")

    # vdd33 ramp with vdd long up, until both are up
    time = waves["b"]["time"]
    periods = measure.periods(time, waves["b"]["v(clk_out)"], vdd / 2, *B_SURGE)
    print(f"b_i33_peak_ua = {1e6 * measure.peak_current(time, waves['b']['i(vsup33)'], *B_SURGE):.2f}")
    if len(periods):
        print(f"b_fmax_mhz = {1e-6 / periods.min():.2f}")

    # both up
    frequency = {case: measure.frequency(waves[case]["time"], waves[case]["v(clk_out)"], vdd / 2, *BOTH_UP)
                 for case in "ab"}
    for case, value in frequency.items():
        print(f"{case}_mhz = {value / 1e6:.4f}")
    print(f"b_against_a_pct = {100 * (frequency['b'] / frequency['a'] - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"sequence: {error}", file=sys.stderr)
        sys.exit(1)
