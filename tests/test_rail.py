import math

import numpy as np
import pytest

from ringclock import rail
from ringclock.measure import MeasurementError

TIME = np.linspace(0, 400e-9, 40001)


def test_level_and_ripple_of_a_sine_on_an_offset():
    value = 1.1 + 0.002 * np.sin(2 * np.pi * 250e6 * TIME)
    assert rail.level(TIME, value, 0, 400e-9) == pytest.approx(1.1, abs=1e-6)
    assert rail.ripple(TIME, value, 0, 400e-9) == pytest.approx(0.004, rel=1e-3)


def test_level_of_a_ramp_is_its_middle():
    assert rail.level(TIME, 1 + 1e6 * TIME, 100e-9, 300e-9) == pytest.approx(1.2, rel=1e-6)


def test_window_without_samples_fails():
    with pytest.raises(MeasurementError):
        rail.level(TIME, np.ones_like(TIME), 500e-9, 600e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_ringing_step(sign):
    # from 1.10 V towards 1.10 + sign 40 mV, ringing at 200 MHz inside a 10 ns envelope
    tau, omega, moment, step = 10e-9, 2 * np.pi * 200e6, 100e-9, sign * 0.04
    after = np.clip(TIME - moment, 0, None)
    value = 1.1 + step * (1 - np.exp(-after / tau) * np.cos(omega * after))
    result = rail.settling(TIME, value, moment, 0.001, 20e-9)
    assert result.start == pytest.approx(1.1)
    assert result.final == pytest.approx(1.1 + step, abs=1e-6)
    assert result.beyond == pytest.approx(abs(step) * np.exp(-np.pi / (omega * tau)), rel=0.02)
    envelope = tau * math.log(abs(step) / 0.001)
    assert envelope - np.pi / omega < result.time <= envelope


def test_settling_time_of_a_plain_exponential():
    tau, moment = 4e-9, 100e-9
    value = 1.0 + 0.1 * (1 - np.exp(-np.clip(TIME - moment, 0, None) / tau))
    result = rail.settling(TIME, value, moment, 0.001, 20e-9)
    assert result.beyond == pytest.approx(0, abs=1e-12)
    assert result.time == pytest.approx(tau * math.log(100), rel=0.01)


def test_a_record_still_moving_at_its_end_fails():
    value = 1.0 + 1e6 * np.clip(TIME - 100e-9, 0, None)
    with pytest.raises(MeasurementError):
        rail.settling(TIME, value, 100e-9, 0.001, 20e-9)


def test_a_step_without_record_after_it_fails():
    with pytest.raises(MeasurementError):
        rail.settling(TIME, np.ones_like(TIME), 395e-9, 0.001, 20e-9)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        rail.ripple(TIME, np.full(10, 1.0), 0, 1e-9)
    value = np.ones_like(TIME)
    value[5] = np.nan
    with pytest.raises(ValueError):
        rail.level(TIME, value, 0, 400e-9)
