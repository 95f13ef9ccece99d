"""Level, ripple and settling of a supply rail from its waveform."""

from typing import NamedTuple

import numpy as np

from .measure import MeasurementError, _waveform


def _window(time, value, start, stop):
    time, value = _waveform(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples from {start:.4g} s to {stop:.4g} s")
    return time[inside], value[inside]


def level(time, value, start, stop):
    """Time average of value from start to stop."""
    time, value = _window(time, value, start, stop)
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def ripple(time, value, start, stop):
    """Peak-to-peak of value from start to stop."""
    time, value = _window(time, value, start, stop)
    return float(value.max() - value.min())


class Settling(NamedTuple):
    start: float
    final: float
    beyond: float
    time: float


def settling(time, value, moment, band, end):
    """Settling of value after a step at moment.

    start is the value at moment and final the mean over the last end seconds of the record. beyond is how far
    value goes past final on the far side from start, never negative, and time the delay from moment to the
    last sample outside final plus or minus band.
    """
    time, value = _waveform(time, value)
    if not time[0] < moment < time[-1] - end:
        raise MeasurementError(f"the step at {moment:.4g} s leaves no record before it or no {end:.4g} s after it")
    if not band > 0:
        raise ValueError(f"band must be positive, not {band!r}")
    final = float(np.mean(value[time >= time[-1] - end]))
    start = float(value[time <= moment][-1])
    late = time > moment
    deviation = value[late] - final
    side = 1.0 if start <= final else -1.0
    beyond = max(0.0, float(np.max(side * deviation)))
    outside = np.flatnonzero(np.abs(deviation) > band)
    if len(outside) and time[late][outside[-1]] >= time[-1] - end:
        raise MeasurementError(f"value is still outside {band:.4g} of its final level in the last {end:.4g} s")
    settled = time[late][outside[-1] + 1] - moment if len(outside) else 0.0
    return Settling(start, final, beyond, float(settled))
