import numpy as np
import pytest

from ringclock import reference


def exponential(tau=50e-9, final=1.1):
    time = np.linspace(0, 1e-6, 10001)
    return time, final * (1 - np.exp(-time / tau))


def damped(final=1.1, size=0.02, tau=100e-9, period=200e-9):
    time = np.linspace(0, 1e-6, 1001)
    return time, final + size * np.exp(-time / tau) * np.cos(2 * np.pi * time / period)


def test_settle_time_of_exponential():
    time, value = exponential()
    # 1 % band of a first-order step is tau ln 100
    assert reference.settle_time(time, value, 1.1, 0.01, 0.0) == pytest.approx(50e-9 * np.log(100), rel=0.01)


def test_settle_time_counts_from_start():
    time, value = exponential()
    assert reference.settle_time(time, value, 1.1, 0.01, 100e-9) == pytest.approx(50e-9 * np.log(100) - 100e-9, rel=0.02)


def test_settle_time_of_narrow_band():
    time, value = exponential()
    assert reference.settle_time(time, value, 1.1, 0.005, 0.0) == pytest.approx(50e-9 * np.log(200), rel=0.01)


def test_unsettled_wave_fails():
    time, value = exponential(tau=1e-6)
    with pytest.raises(ValueError):
        reference.settle_time(time, value, 1.1, 0.01, 0.0)


def test_overshoot_and_undershoot_signs():
    time, value = damped()
    assert reference.overshoot(time, value, 1.1, 0.0) == pytest.approx(0.02, rel=0.01)
    # the first dip of a damped cosine comes where tan(wt) = -1/(w tau), before half a period
    phase = np.pi - np.arctan(1 / np.pi)
    dip = -0.02 * np.exp(-phase / np.pi) * np.cos(phase)
    assert reference.undershoot(time, value, 1.1, 0.0) == pytest.approx(dip, rel=0.01)
    assert reference.undershoot(time, 1.1 + 0.01 * np.exp(-time / 100e-9), 1.1, 0.0) == 0.0


def test_ringing_of_damped_cosine():
    phase = np.pi - np.arctan(1 / np.pi)
    dip = -0.02 * np.exp(-phase / np.pi) * np.cos(phase)
    time, value = damped()
    assert reference.ringing(time, value, 1.1, 0.0) == pytest.approx(dip, rel=0.01)
    time, value = damped(size=-0.02)
    assert reference.ringing(time, value, 1.1, 0.0) == pytest.approx(dip, rel=0.01)


def test_one_sided_recovery_does_not_ring():
    time = np.linspace(0, 1e-6, 1001)
    bump = 1.1 + 0.03 * (time / 100e-9) * np.exp(1 - time / 100e-9)
    assert reference.ringing(time, bump, 1.1, 0.0) == 0.0
    assert reference.ringing(time, 2.2 - bump, 1.1, 0.0) == 0.0


def test_late_start_fails():
    time, value = exponential()
    for measure in (reference.overshoot, reference.undershoot, reference.ringing):
        with pytest.raises(ValueError):
            measure(time, value, 1.1, 2e-6)


@pytest.mark.parametrize("time, value", [([], []), ([0, 1], [1.0]), ([0, 1, 1], [0, 1, 2]), ([0, 1], [0, np.nan])])
def test_garbled_input_fails(time, value):
    with pytest.raises(ValueError):
        reference.settle_time(time, value, 1.1, 0.01, 0.0)
    with pytest.raises(ValueError):
        reference.ringing(time, value, 1.1, 0.0)


def test_worst_picks_the_largest_in_either_order():
    assert reference.worst({0.1e-6: 0.4, 1e-6: 1.3, 20e-6: 0.2}) == (1e-6, 1.3)
    assert reference.worst({"vdd_first": 1.40, "vdd33_first": 1.37}) == ("vdd_first", 1.40)
    assert reference.worst({"vdd_first": 1.37, "vdd33_first": 1.40}) == ("vdd33_first", 1.40)
    assert reference.worst({("a", 3e-6): -0.5, ("b", 1e-6): -0.2}) == (("b", 1e-6), -0.2)


@pytest.mark.parametrize("cases", [{}, {1e-6: float("nan"), 3e-6: 0.2}, {1e-6: 0.2, 3e-6: float("inf")}])
def test_worst_of_missing_or_garbled_cases_fails(cases):
    with pytest.raises(ValueError):
        reference.worst(cases)


def test_overshoot_in_percent_of_a_ramp_start():
    # a first-order rise to 1.1 V plus a bump of 11 mV, 1 % of the settled value, peaking at 600 ns
    time = np.linspace(0, 2e-6, 20001)
    value = 1.1 * (1 - np.exp(-time / 50e-9)) + 0.011 * np.exp(-((time - 600e-9) / 50e-9) ** 2)
    assert 100 * reference.overshoot(time, value, 1.1, time[0]) / 1.1 == pytest.approx(1.0, rel=0.01)
    assert reference.overshoot(time, 1.1 * (1 - np.exp(-time / 50e-9)), 1.1, time[0]) == 0.0
