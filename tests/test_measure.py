import math

import numpy as np
import pytest

from ringclock.measure import MeasurementError, average_power, crossings, duty_cycle, frequency, worst

PERIOD = 4e-9
EDGE = 100e-12


def pulses(periods, duty=0.4, shift=0.0, tail=0.0, seed=1):
    """Trapezoid pulse train from 0 to 1 on a jittered time step of about 7 ps.

    Each edge takes EDGE, so the high time at the 0.5 level is exactly duty times the period.
    """
    corners, values = [], []
    begin = shift
    for period in periods:
        corners += [begin, begin + EDGE, begin + duty * period, begin + duty * period + EDGE]
        values += [0.0, 1.0, 1.0, 0.0]
        begin += period
    steps = np.random.default_rng(seed).uniform(4e-12, 10e-12, size=int((begin - shift + tail) / 4e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= begin + tail]
    return time, np.interp(time, corners, values)


def test_known_frequency_and_duty():
    time, value = pulses([PERIOD] * 20)
    assert frequency(time, value, 0.5) == pytest.approx(250e6, rel=1e-6)
    assert duty_cycle(time, value, 0.5) == pytest.approx(0.40, abs=1e-4)
    assert frequency(time, value, 0.5, periods=5) == pytest.approx(250e6, rel=1e-6)
    assert duty_cycle(time, value, 0.5, start=30e-9, periods=3) == pytest.approx(0.40, abs=1e-4)


def test_swapped_edges_are_detected():
    time, value = pulses([PERIOD] * 20)
    inverted = 1 - value
    assert crossings(time, inverted, 0.5, "fall")[0] < crossings(time, inverted, 0.5, "rise")[0]
    assert frequency(time, inverted, 0.5) == pytest.approx(250e6, rel=1e-6)
    measured = duty_cycle(time, inverted, 0.5)
    assert measured == pytest.approx(0.60, abs=1e-4)
    assert measured != pytest.approx(0.40, abs=0.02)


def test_record_that_starts_high():
    time, value = pulses([PERIOD] * 20, shift=-0.2 * PERIOD)
    assert value[0] == 1.0
    assert crossings(time, value, 0.5, "fall")[0] < crossings(time, value, 0.5, "rise")[0]
    assert duty_cycle(time, value, 0.5) == pytest.approx(0.40, abs=1e-4)


def test_start_skips_a_slower_beginning():
    time, value = pulses([5e-9] * 10 + [PERIOD] * 10)
    assert frequency(time, value, 0.5) == pytest.approx(19 / (10 * 5e-9 + 9 * PERIOD), rel=1e-6)
    assert frequency(time, value, 0.5, start=50e-9) == pytest.approx(250e6, rel=1e-6)
    assert frequency(time, value, 0.5, periods=9) == pytest.approx(250e6, rel=1e-6)
    assert frequency(time, value, 0.5, stop=48e-9) == pytest.approx(200e6, rel=1e-6)


def test_crossings_interpolate():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 2.0, 2.0, 0.0, 1.0]
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.25, 3.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, "up")


def test_too_few_crossings():
    time, value = pulses([PERIOD] * 20)
    with pytest.raises(MeasurementError, match="21 needed"):
        frequency(time, value, 0.5, periods=20)
    with pytest.raises(MeasurementError, match="needed"):
        duty_cycle(time, value, 0.5, start=79e-9)
    with pytest.raises(MeasurementError, match="needed"):
        frequency(time, value, 1.5)


def test_stopped_waveform():
    time, value = pulses([PERIOD] * 10, tail=20e-9)
    with pytest.raises(MeasurementError, match="stopped"):
        frequency(time, value, 0.5, periods=5)
    assert frequency(time, value, 0.5, stop=40e-9) == pytest.approx(250e6, rel=1e-6)


def test_average_power():
    time = np.array([0.0, 1.0, 3.0, 6.0])
    assert average_power(time, 1.2, [-1e-4] * 4) == pytest.approx(120e-6)
    assert average_power(time, 2.0, -1e-6 * time, start=0.5, stop=5.0) == pytest.approx(5.5e-6)
    assert average_power(time, [2.0] * 4, 1e-6 * time) == pytest.approx(-6e-6)
    with pytest.raises(ValueError):
        average_power(time, 1.2, [-1e-4] * 4, start=2.0, stop=7.0)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("values, lower, upper, expected", [
    ([0.9, 1.1, 1.3], 1.0, None, 0.9),
    ([0.9, 1.1, 1.3], None, 1.2, 1.3),
    ([1.2, 1.5, 1.3], 1.0, None, 1.2),
    ([0.9, 1.1, 1.3], 0.95, 1.2, 1.3),
    ([0.96, 1.1, 1.18], 0.95, 1.2, 0.96),
    ([0.99, 1.1, 1.199], 0.95, 1.2, 1.199),
    ([1.0, 1.1, math.nan], 0.95, 1.2, math.nan),
])
def test_worst(reverse, values, lower, upper, expected):
    values = values[::-1] if reverse else values
    value, index = worst(values, lower, upper)
    if math.isnan(expected):
        assert math.isnan(value) and math.isnan(values[index])
    else:
        assert value == expected and values[index] == expected


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_by_key(reverse):
    frequencies = {"tt": 250e6, "ss_hot": 243e6, "ff_cold": 256e6}
    if reverse:
        frequencies = dict(reversed(frequencies.items()))
    assert worst(frequencies, 242.5e6, 257.5e6) == (243e6, "ss_hot")
    assert worst(frequencies, upper=257.5e6) == (256e6, "ff_cold")
    with pytest.raises(ValueError):
        worst(frequencies)
