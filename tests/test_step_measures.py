import numpy as np
import pytest

from ringclock import measure
from ringclock.measure import MeasurementError

EDGE = 100e-12
STEP = 10e-12
VDD = 1.2
PERIOD = 4e-9


def grid(stop):
    return np.arange(int(round(stop / STEP)) + 1) * STEP


def clock(periods, stop):
    """Square wave from 2 ns on, one rising edge centred at the start of each period."""
    rises = 2e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    corners, values = [0.0], [0.0]
    for rise, period in zip(rises, list(periods) + [periods[-1]]):
        fall = rise + period / 2
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, 1.0, 1.0, 0.0]
    time = grid(stop)
    return time, np.interp(time, corners, values), rises


def bit(time, changes, initial=0):
    """Logic level at VDD or zero with 100 ps edges centred on each change, toggling from initial."""
    corners, values, level = [0.0], [initial * VDD], initial * VDD
    for moment in changes:
        corners += [moment - EDGE / 2, moment + EDGE / 2]
        values += [level, VDD - level]
        level = VDD - level
    corners.append(time[-1])
    values.append(level)
    return np.interp(time, corners, values)


# longest and shortest period

@pytest.mark.parametrize("order", ["long_first", "short_first"])
def test_period_range_finds_both_extremes(order):
    pattern = [PERIOD] * 40
    long_at, short_at = (10, 20) if order == "long_first" else (20, 10)
    pattern[long_at] = 2 * PERIOD
    pattern[short_at] = 0.5 * PERIOD
    time, value, rises = clock(pattern, 170e-9)
    result = measure.period_range(time, value, 0.5, 0.0, 140e-9)
    assert result.longest == pytest.approx(2 * PERIOD, rel=1e-6)
    assert result.shortest == pytest.approx(0.5 * PERIOD, rel=1e-6)
    assert result.longest_end == pytest.approx(rises[long_at + 1], abs=1e-13)
    assert result.shortest_end == pytest.approx(rises[short_at + 1], abs=1e-13)


def test_period_range_keeps_to_its_window():
    pattern = [PERIOD] * 40
    pattern[3] = 2 * PERIOD
    time, value, rises = clock(pattern, 170e-9)
    result = measure.period_range(time, value, 0.5, rises[5], 140e-9)
    assert result.longest == pytest.approx(PERIOD, rel=1e-6)


def test_period_range_refuses_short_and_stopped_windows():
    time, value, rises = clock([PERIOD] * 30, 200e-9)
    with pytest.raises(MeasurementError, match="needed"):
        measure.period_range(time, value, 0.5, 0.0, 20e-9)
    with pytest.raises(MeasurementError, match="stopped"):
        measure.period_range(time, value, 0.5, 0.0, 190e-9)
    with pytest.raises(ValueError):
        measure.period_range(time[:-1], value, 0.5, 0.0, 100e-9)


# code steps from the trim bits

def bits_of(time, schedule, initial):
    """Six bit waveforms, schedule mapping a bit to its change times, from the code initial."""
    return [bit(time, schedule.get(k, []), initial >> k & 1) for k in range(6)]


@pytest.mark.parametrize("skew", [150e-12, -150e-12])
def test_code_steps_merge_a_skewed_step(skew):
    time = grid(100e-9)
    low = 20e-9 + max(skew, 0)
    high = 20e-9 + max(-skew, 0)
    schedule = {k: [low] for k in range(5)}
    schedule[5] = [high]
    steps = measure.code_steps(time, bits_of(time, schedule, 31), VDD, start=5e-9)
    assert len(steps) == 1
    assert steps[0].before == 31 and steps[0].after == 32
    assert steps[0].first == pytest.approx(20e-9, abs=2e-12)
    assert steps[0].last == pytest.approx(20e-9 + abs(skew), abs=2e-12)


def test_code_steps_in_both_directions():
    time = grid(100e-9)
    schedule = {0: [30e-9], 1: [30e-9, 60e-9]}
    steps = measure.code_steps(time, bits_of(time, schedule, 15), VDD)
    assert [(step.before, step.after) for step in steps] == [(15, 12), (12, 14)]
    assert steps[0].first == pytest.approx(30e-9, abs=2e-12)
    assert steps[1].first == pytest.approx(60e-9, abs=2e-12)


def test_code_steps_after_start_only():
    time = grid(100e-9)
    steps = measure.code_steps(time, bits_of(time, {0: [10e-9, 70e-9]}, 16), VDD, start=40e-9)
    assert [(step.before, step.after) for step in steps] == [(17, 16)]
    assert measure.code_steps(time, bits_of(time, {}, 16), VDD) == []


def test_code_steps_refuse_a_bit_that_hangs():
    time = grid(100e-9)
    bits = bits_of(time, {0: [30e-9]}, 0)
    bits[3] = np.where(time > 30.5e-9, VDD / 2 + 0.1, 0.0)
    with pytest.raises(MeasurementError, match="trim3"):
        measure.code_steps(time, bits, VDD)
    with pytest.raises(ValueError):
        measure.code_steps(time, [bits[0], bits[1][:-1]], VDD)
    with pytest.raises(ValueError):
        measure.code_steps(time, [], VDD)


# excursion of a bias line

@pytest.mark.parametrize("order", ["dip_first", "bump_first"])
def test_excursion_picks_the_larger_side(order):
    time = grid(100e-9)
    dip = -0.05 * np.exp(-((time - 55e-9) / 1e-9) ** 2)
    bump = 0.02 * np.exp(-((time - 60e-9) / 1e-9) ** 2)
    if order == "bump_first":
        dip = -0.05 * np.exp(-((time - 60e-9) / 1e-9) ** 2)
        bump = 0.02 * np.exp(-((time - 55e-9) / 1e-9) ** 2)
    value = 0.87 + dip + bump
    assert measure.excursion(time, value, 50e-9, 20e-9, 30e-9) == pytest.approx(-0.05, abs=1e-4)
    assert measure.excursion(time, 0.87 - dip - bump, 50e-9, 20e-9, 30e-9) == pytest.approx(0.05, abs=1e-4)


def test_excursion_is_taken_from_the_level_before():
    time = grid(100e-9)
    value = np.where(time < 50e-9, 0.80, 0.90)
    assert measure.excursion(time, value, 50e-9, 20e-9, 30e-9) == pytest.approx(0.10)
    with pytest.raises(MeasurementError):
        measure.excursion(time, value, 99.99e-9, 20e-9, 0.0)
    with pytest.raises(ValueError):
        measure.excursion(time, value[:-1], 50e-9, 20e-9, 30e-9)


# departure from the span of two settled periods

LOW, HIGH = 3.95e-9, 4.05e-9


@pytest.mark.parametrize("factor, expected", [(0.9, 100 * (3.6 / 3.95 - 1)), (1.1, 100 * (4.4 / 4.05 - 1))])
def test_span_departure_of_a_glitch(factor, expected):
    pattern = [LOW] * 10 + [HIGH] * 30
    pattern[15] = factor * PERIOD
    time, value, rises = clock(pattern, 180e-9)
    result = measure.span_departure(time, value, 0.5, rises[8], rises[38], LOW, HIGH)
    assert result.percent == pytest.approx(expected, abs=0.01)
    assert result.end == pytest.approx(rises[16], abs=1e-13)


@pytest.mark.parametrize("order", ["short_first", "long_first"])
def test_span_departure_takes_the_larger_side(order):
    pattern = [PERIOD] * 40
    short_at, long_at = (12, 20) if order == "short_first" else (20, 12)
    pattern[short_at] = 0.97 * LOW
    pattern[long_at] = 1.02 * HIGH
    time, value, _ = clock(pattern, 180e-9)
    assert measure.span_departure(time, value, 0.5, 0.0, 150e-9, LOW, HIGH).percent == pytest.approx(-3.0, abs=0.01)


def test_span_departure_is_zero_inside_the_span():
    pattern = [3.97e-9, 4.03e-9] * 20
    time, value, _ = clock(pattern, 180e-9)
    result = measure.span_departure(time, value, 0.5, 0.0, 150e-9, LOW, HIGH)
    assert result.percent == 0.0
    assert result.end == 0.0


def test_span_departure_refuses_bad_input():
    time, value, _ = clock([PERIOD] * 40, 180e-9)
    with pytest.raises(MeasurementError, match="needed"):
        measure.span_departure(time, value, 0.5, 0.0, 20e-9, LOW, HIGH)
    with pytest.raises(MeasurementError, match="record ends"):
        measure.span_departure(time[:2000], value[:2000], 0.5, 0.0, 150e-9, LOW, HIGH)
    with pytest.raises(MeasurementError, match="stopped"):
        stopped = np.where(time > 120e-9, 0.0, value)
        measure.span_departure(time, stopped, 0.5, 0.0, 170e-9, LOW, HIGH)
    with pytest.raises(ValueError):
        measure.span_departure(time, value, 0.5, 0.0, 150e-9, HIGH, LOW)
    with pytest.raises(ValueError):
        measure.span_departure(time, np.where(time > 50e-9, np.nan, value), 0.5, 0.0, 150e-9, LOW, HIGH)
