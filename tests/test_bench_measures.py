import numpy as np
import pytest

from ringclock import measure, noise
from ringclock.measure import MeasurementError

EDGE = 100e-12
STEP = 10e-12
VDD = 1.2
SLOW = 1.003


def grid(stop):
    return np.arange(int(round(stop / STEP)) + 1) * STEP


def clock(rises, stop, high=1.0):
    """Square wave with a rising edge centred on each rise and a falling edge halfway to the next one."""
    corners, values = [0.0], [0.0]
    falls = [(first + second) / 2 for first, second in zip(rises, rises[1:])]
    falls.append(rises[-1] + (rises[-1] - rises[-2]) / 2)
    for rise, fall in zip(rises, falls):
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, high, high, 0.0]
    assert np.all(np.diff(corners) > 0)
    time = grid(stop)
    return time, np.interp(time, corners, values)


# start-up

def startup_clock(stop=60e-9):
    """Ring output with a full swing during the ramp, a runt before the ramp ends and a glitch at 17 ns."""
    corners = [0.0, 2.95e-9, 3.05e-9, 4.95e-9, 5.05e-9, 6e-9, 6.5e-9, 7e-9]
    values = [0.0, 0.0, VDD, VDD, 0.0, 0.0, 0.6, 0.0]
    for rise in [12e-9, 16e-9, 20e-9, 24e-9, 28e-9, 32e-9]:
        corners += [rise - EDGE / 2, rise + EDGE / 2, rise + 2e-9 - EDGE / 2, rise + 2e-9 + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    corners += [17e-9, 17.2e-9, 17.4e-9, 17.6e-9]
    values += [VDD, 0.6, 0.6, VDD]
    order = np.argsort(corners)
    time = grid(stop)
    return time, np.interp(time, np.array(corners)[order], np.array(values)[order])


def supply(time, ramp=10e-9, top=VDD):
    return np.interp(time, [0.0, ramp, time[-1]], [0.0, top, top])


def test_full_swing_rises_skip_runts_and_a_high_start():
    time, value = startup_clock()
    rises = measure.full_swing_rises(time, value, 0.1 * VDD, 0.9 * VDD)

    # each up-crossing of 0.9 VDD lies 40 ps after the rise centre on a 100 ps edge
    expected = np.array([3e-9, 12e-9, 16e-9, 20e-9, 24e-9, 28e-9, 32e-9]) + 40e-12
    assert rises == pytest.approx(expected, abs=1e-15)

    started_high = np.where(time < 5e-9, np.minimum(0.6 + 0.6 * time / 1e-9, VDD), value)
    assert measure.full_swing_rises(time, started_high, 0.1 * VDD, 0.9 * VDD)[0] == pytest.approx(12.04e-9)


def test_full_swing_rises_refuse_swapped_levels():
    time, value = startup_clock()
    with pytest.raises(ValueError):
        measure.full_swing_rises(time, value, 0.9 * VDD, 0.1 * VDD)


def test_start_time_counts_from_the_ramp_end():
    time, value = startup_clock()
    assert measure.start_time(time, supply(time), value, VDD) == pytest.approx(18.04e-9, abs=1e-15)
    assert measure.start_time(time, supply(time), value, VDD, edges=1) == pytest.approx(2.04e-9, abs=1e-15)
    assert measure.start_time(time, supply(time, ramp=13e-9), value, VDD) == pytest.approx(19.04e-9, abs=1e-15)


@pytest.mark.parametrize("case", ["starts high", "never up", "too few edges", "flat clock", "empty"])
def test_start_time_refuses_bad_records(case):
    time, value = startup_clock()
    power = supply(time)
    if case == "starts high":
        power = np.full_like(time, VDD)
    elif case == "never up":
        power = supply(time, top=0.99 * VDD)
    elif case == "too few edges":
        value = np.where(time < 23e-9, value, 0.0)
    elif case == "flat clock":
        value = np.full_like(time, 0.5 * VDD)
    else:
        time, power, value = np.array([]), np.array([]), np.array([])
    with pytest.raises((MeasurementError, ValueError)):
        measure.start_time(time, power, value, VDD)


# settling after a code step

def step_rises(initial, final, slow=15, settled=100):
    """Rises at initial up to a step 1 ns after the 60th, then slow periods 0.3 % above final, then final.

    The slow periods lie outside a band of 0.2 % but inside twice that.
    """
    rises = list(2e-9 + initial * np.arange(61))
    durations = [SLOW * final] * slow + [final] * settled
    rises += list(rises[-1] + np.cumsum(durations))
    return rises, rises[59] + 1e-9


@pytest.mark.parametrize("initial, final", [(4.0e-9, 3.9e-9), (3.9e-9, 4.0e-9)])
def test_period_step(initial, final):
    rises, step = step_rises(initial, final)
    time, value = clock(rises, rises[-1] + 1e-9)
    result = measure.period_step(time, value, 0.5, step)
    assert result.initial == pytest.approx(initial, rel=1e-9)
    assert result.final == pytest.approx(final, rel=1e-9)

    # the period that spans the step is still the initial one and lies outside the band
    settle = rises[60] - step + 15 * SLOW * final
    assert result.settle == pytest.approx(settle, rel=1e-9)
    assert result.cycle_error == pytest.approx(1 / SLOW - 1, rel=1e-6)


def test_period_step_with_no_slow_period():
    rises, step = step_rises(4.0e-9, 3.9e-9, slow=0, settled=110)
    time, value = clock(rises, rises[-1] + 1e-9)
    result = measure.period_step(time, value, 0.5, step)
    assert result.settle == pytest.approx(rises[60] - step, rel=1e-9)
    assert result.cycle_error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("never settles", "drifts"),
    ("unsteady before", "before the step"),
    ("early step", "10 each needed"),
    ("stopped", "stopped"),
    ("empty", "1-D"),
])
def test_period_step_refuses_bad_records(case, message):
    rises, step = step_rises(4.0e-9, 3.9e-9)
    stop = rises[-1] + 1e-9
    if case == "never settles":
        rises = rises[:61] + list(rises[60] + np.cumsum(np.linspace(3.9e-9, 3.7e-9, 116)))
        stop = rises[-1] + 1e-9
    elif case == "unsteady before":
        rises = [rise + (1e-10 if index == 55 else 0.0) for index, rise in enumerate(rises)]
    elif case == "early step":
        step = rises[5] + 1e-9
    elif case == "stopped":
        stop = rises[-1] + 15e-9
    time, value = clock(rises, stop)
    if case == "empty":
        time, value = np.array([]), np.array([])
    with pytest.raises((MeasurementError, ValueError), match=message):
        measure.period_step(time, value, 0.5, step)


def excursion(time, moment, size, tau):
    return np.where(time >= moment, size * np.exp(-np.clip(time - moment, 0, None) / tau), 0.0)


@pytest.mark.parametrize("size", [-0.05, 0.05])
def test_recovery_of_one_excursion(size):
    time = grid(400e-9)
    value = 0.76 + excursion(time, 100e-9, size, 2e-9)
    result = measure.recovery(time, value, 100e-9 - STEP / 2)
    assert result.final == pytest.approx(0.76, abs=1e-12)
    assert result.peak == pytest.approx(size, rel=1e-9)
    assert result.tau == pytest.approx(2e-9, rel=1e-6)


@pytest.mark.parametrize("order", [(-0.05, 0.02), (0.02, -0.05)])
def test_recovery_picks_the_larger_excursion(order):
    time = grid(400e-9)
    value = np.full_like(time, 0.76)
    for moment, size in zip([100e-9, 200e-9], order):
        value += excursion(time, moment, size, 2e-9 if size == -0.05 else 3e-9)
    result = measure.recovery(time, value, 50e-9)
    assert result.peak == pytest.approx(-0.05, rel=1e-6)
    assert result.tau == pytest.approx(2e-9, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("plain step", "no clean recovery"),
    ("flat", "no excursion"),
    ("grows to the end", "no clean recovery"),
    ("after the record", "no sample after"),
    ("empty", "1-D"),
])
def test_recovery_refuses_bad_records(case, message):
    time = grid(400e-9)
    after = 100e-9
    if case == "plain step":
        value = np.where(time >= 100e-9, 0.8, 0.76)
    elif case == "grows to the end":
        value = 0.76 + 1e-3 * np.exp((time - 300e-9) / 20e-9)
    elif case == "flat":
        value = np.full_like(time, 0.5)
    else:
        value = np.full_like(time, 0.76)
        after = 500e-9
    if case == "empty":
        time, value = np.array([]), np.array([])
    with pytest.raises((MeasurementError, ValueError), match=message):
        measure.recovery(time, value, after)


# supply order

def test_mean_and_peak_current():
    time = grid(1e-6)
    delivered = np.full_like(time, -10e-6)
    assert measure.mean_current(time, delivered, 0.2e-6, 0.8e-6) == pytest.approx(10e-6, rel=1e-9)
    assert measure.mean_current(time, -delivered) == pytest.approx(-10e-6, rel=1e-9)

    # a sinking spike is larger in size but is not a delivered peak
    for first, second in [(-50e-6, -120e-6), (-120e-6, -50e-6)]:
        current = np.where(np.abs(time - 0.3e-6) < 1e-9, first, 0.0)
        current += np.where(np.abs(time - 0.6e-6) < 1e-9, second, 0.0)
        current += np.where(np.abs(time - 0.45e-6) < 1e-9, 300e-6, 0.0)
        assert measure.peak_current(time, current, 0.1e-6, 0.9e-6) == pytest.approx(120e-6)
        assert measure.peak_current(time, current, 0.1e-6, 0.5e-6) == pytest.approx(-first)
    with pytest.raises(MeasurementError):
        measure.peak_current(time, delivered, 2e-6, 3e-6)
    with pytest.raises(ValueError):
        measure.mean_current(np.array([]), np.array([]))


def test_level_at_takes_the_last_sample():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 10.0, 20.0, 30.0]
    assert measure.level_at(time, value, 1.5) == 10.0
    assert measure.level_at(time, value, 2.0) == 20.0
    assert measure.level_at(time, value, 9.0) == 30.0
    with pytest.raises(ValueError):
        measure.level_at(time, value, -0.5)
    with pytest.raises(ValueError):
        measure.level_at([], [], 1.0)


@pytest.mark.parametrize("durations", [[5e-9, 4e-9, 3e-9, 3.5e-9, 4.5e-9], [4.5e-9, 3.5e-9, 3e-9, 4e-9, 5e-9]])
def test_periods_in_a_window(durations):
    rises = list(1e-9 + np.concatenate(([0.0], np.cumsum(durations))))
    time, value = clock(rises, rises[-1] + 3e-9)
    found = measure.periods(time, value, 0.5, rises[1] + 1e-9, rises[-1] - 1e-9)
    assert found == pytest.approx(durations[1:-1], rel=1e-9)
    assert found.min() == pytest.approx(3e-9, rel=1e-9)
    assert len(measure.periods(time, value, 0.5, rises[-1] + 1e-9, rises[-1] + 2e-9)) == 0


# calibration

def test_trim_code_bit_order():
    assert measure.trim_code([VDD, 0.0, VDD, VDD, 0.0, 0.0], VDD) == 13
    assert measure.trim_code([0.0, 0.0, VDD, VDD, 0.0, VDD], VDD) == 44
    assert measure.trim_code([0.02] * 6, VDD) == 0
    assert measure.trim_code([1.19] * 6, VDD) == 63


@pytest.mark.parametrize("levels", [[VDD, 0.0, 0.6, VDD, 0.0, 0.0], [], [VDD, float("nan")]])
def test_trim_code_refuses_undefined_levels(levels):
    with pytest.raises((MeasurementError, ValueError)):
        measure.trim_code(levels, VDD)


def test_period_span_matches_frequency():
    rises = list(2e-9 + 4e-9 * np.arange(10)) + list(38e-9 + 5e-9 * np.arange(1, 11))
    time, value = clock(rises, rises[-1] + 2e-9)
    first, last = measure.period_span(time, value, 0.5, start=10e-9, periods=4)
    assert (first, last) == pytest.approx((rises[-5], rises[-1]), abs=1e-15)
    assert measure.frequency(time, value, 0.5, start=10e-9, periods=4) == pytest.approx(4 / (last - first))
    first, last = measure.period_span(time, value, 0.5, stop=31e-9)
    assert (first, last) == pytest.approx((rises[0], rises[7]), abs=1e-15)
    with pytest.raises(MeasurementError):
        measure.period_span(time, value, 0.5, start=80e-9, periods=4)


# jitter helpers

def ring_node(time, delay, overshoot=False):
    """Node rising at 2 V/ns and falling at 1 V/ns every 4 ns, from 0 to 1.2 V."""
    corners, values = [0.0], [0.0]
    for begin in delay + 4e-9 * np.arange(12):
        corners += [begin, begin + 0.6e-9, begin + 2e-9, begin + 3.2e-9]
        values += [0.0, VDD, VDD, 0.0]
    if overshoot:
        values[2:4] = [1.5, 1.5]
    return np.interp(time, corners, values)


def test_edges_slew_and_swing():
    time = grid(50e-9)
    nodes = [ring_node(time, 1e-9, overshoot=True), ring_node(time, 1.8e-9)]
    found = noise.edges(time, nodes, 0.5, 8e-9)
    assert found["rise"] == pytest.approx((2e9, 0.5), rel=1e-9)
    assert found["fall"] == pytest.approx((1e9, 0.7), rel=1e-9)


@pytest.mark.parametrize("case", ["two crossings", "trip above", "no nodes"])
def test_edges_refuse_bad_nodes(case):
    time = grid(50e-9)
    nodes = [ring_node(time, 1e-9)]
    start = 8e-9
    trip = 0.5
    if case == "two crossings":
        start = 38e-9
    elif case == "trip above":
        trip = 1.3
    else:
        nodes = []
    with pytest.raises((MeasurementError, ValueError)):
        noise.edges(time, nodes, trip, start)


def test_window_against_a_direct_transform():
    tau = 350e-12
    offsets = [0.0, 0.8e-9, 1.9e-9]
    frequency = np.array([0.0, 1e8, 7e8, 3e9])
    expected = np.zeros(len(frequency), dtype=complex)
    for offset in offsets:
        moments = np.linspace(offset - tau, offset, 20001)
        expected += np.trapezoid(np.exp(-2j * np.pi * np.outer(frequency, moments)), moments, axis=1)
    found = noise.window(frequency, tau, offsets)
    assert found[0] == pytest.approx(3 * tau, rel=1e-12)
    assert np.allclose(found, expected, rtol=1e-8, atol=1e-8 * tau)


def test_white_noise_charge_over_one_window():
    """A one-sided density S over a window tau gathers a charge variance of S tau / 2."""
    tau = 350e-12
    frequency = np.linspace(0.0, 1e12, 100001)
    density = np.full_like(frequency, 4e-24)
    variance = noise.integrate(frequency, density * np.abs(noise.window(frequency, tau, [0.0])) ** 2)
    assert variance == pytest.approx(4e-24 * tau / 2, rel=1e-3)


def test_integrate_on_a_log_grid():
    frequency = np.logspace(4, np.log10(40e9), 300)
    assert noise.integrate(frequency, 3.0 * frequency) == pytest.approx(1.5 * (frequency[-1] ** 2 - 1e8), rel=1e-9)
    assert noise.integrate(frequency, np.full_like(frequency, 2.0)) == pytest.approx(2 * (frequency[-1] - 1e4))


@pytest.mark.parametrize("frequency, density", [
    ([], []),
    ([1.0], [1.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([3.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0]),
])
def test_integrate_refuses_bad_grids(frequency, density):
    with pytest.raises(ValueError):
        noise.integrate(frequency, density)


@pytest.mark.parametrize("tau, offsets", [(0.0, [0.0]), (-1e-10, [0.0]), (1e-10, [])])
def test_window_refuses_bad_arguments(tau, offsets):
    with pytest.raises(ValueError):
        noise.window([1e6, 1e7], tau, offsets)
