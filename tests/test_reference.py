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
