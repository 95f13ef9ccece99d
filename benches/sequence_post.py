"""Supply currents and output frequency of the supply-order cases, from the raw file that the sequence deck wrote."""

import os
import sys
from pathlib import Path

from ringclock import measure, raw

ONE_UP = (0.6e-6, 1.1e-6)
BOTH_UP = (1.5e-6, 1.8e-6)

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
wave = raw.read(folder / "sequence.raw")
time = wave["time"]


def drawn(source, window):
    """Mean current in uA that a supply source delivers over a window."""
    return 1e6 * measure.average_power(time, 1.0, wave[f"i({source})"], *window)


def level(node, moment):
    return float(wave[f"v({node})"][time <= moment][-1])


# only one supply up
print(f"a_i33_ua = {drawn('vsup33a', ONE_UP):.4f}")
print(f"a_idd_ua = {drawn('vsupa', ONE_UP):.4f}")
print(f"a_gate_v = {level('ibiasa', ONE_UP[1]):.4f}")
print(f"b_idd_ua = {drawn('vsupb', ONE_UP):.4f}")
print(f"b_i33_ua = {drawn('vsup33b', ONE_UP):.4f}")
print(f"b_gate_v = {level('ibiasb', ONE_UP[1]):.4f}")
print(f"d_i33_ua = {drawn('vsup33d', ONE_UP):.4f}")
print(f"d_gate_v = {level('ibiasd', ONE_UP[1]):.4f}")

# both up
failures = []
frequency = {}
for case in "abc":
    try:
        frequency[case] = measure.frequency(time, wave[f"v(clk{case})"], vdd / 2, *BOTH_UP)
    except measure.MeasurementError as error:
        failures.append(f"case {case}: {error}")
for case, value in frequency.items():
    print(f"{case}_mhz = {value / 1e6:.4f}")
for case in "ab":
    if case in frequency and "c" in frequency:
        print(f"{case}_error_pct = {100 * (frequency[case] / frequency['c'] - 1):.4f}")
print(f"c_i33_ua = {drawn('vsup33c', BOTH_UP):.4f}")
print(f"c_idd_ua = {drawn('vsupc', BOTH_UP):.4f}")

if failures:
    sys.exit("; ".join(failures))
