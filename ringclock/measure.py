import math
from collections.abc import Mapping

import numpy as np


class MeasurementError(RuntimeError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError(f"time and value must be 1-D and of one length, not {time.shape} and {value.shape}")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(value)):
        raise ValueError("time must not decrease and every value must be finite")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level on the given edge ('rise' or 'fall'), linearly interpolated."""
    time, value = _waveform(time, value)
    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def _rises(time, value, level, start, stop, periods):
    time, value = _waveform(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if periods is not None and (int(periods) != periods or periods < 1):
        raise ValueError(f"periods must be a whole number of at least 1, not {periods!r}")
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]

    needed = 2 if periods is None else int(periods) + 1
    if len(rises) < needed:
        raise MeasurementError(f"{len(rises)} rising crossings of {level:g} from {start:.4g} s to {stop:.4g} s, "
                               f"{needed} needed")
    rises = rises[-needed:] if periods is not None else rises

    # a waveform that stops must not report its last running periods
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if stop - rises[-1] > 2 * period:
        raise MeasurementError(f"no rising crossing of {level:g} in the last {stop - rises[-1]:.4g} s "
                               f"against a period of {period:.4g} s, the waveform has stopped")
    return rises


def frequency(time, value, level, start=None, stop=None, periods=None):
    """Mean frequency in Hz from rising crossings of level.

    The window runs from start to stop (default the whole record). With periods, the last that many whole
    periods in the window are used, otherwise every whole period in it.
    """
    rises = _rises(time, value, level, start, stop, periods)
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def duty_cycle(time, value, level, start=None, stop=None, periods=None):
    """High time over period, averaged over the same whole periods as frequency(), each from a rising crossing."""
    rises = _rises(time, value, level, start, stop, periods)
    falls = crossings(time, value, level, "fall")

    # crossings alternate, so the first fall at or after each rise lies inside its period
    falls = falls[np.searchsorted(falls, rises[0]):][:len(rises) - 1]
    return float(np.mean((falls - rises[:-1]) / np.diff(rises)))


def average_power(time, voltage, current, start=None, stop=None):
    """Mean power in W that a voltage source delivers from start to stop.

    voltage is a number or a vector and current is the source's ngspice current, which is negative when the
    source delivers power, so its sign is turned.
    """
    time = np.asarray(time, dtype=float)
    power = -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    time, power = _waveform(time, np.broadcast_to(power, time.shape))
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} s to {stop:.4g} s is not inside {time[0]:.4g} s to {time[-1]:.4g} s")

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, power)
    time = np.concatenate(([start], time[inside], [stop]))
    power = np.concatenate((edges[:1], power[inside], edges[1:]))
    return float(np.sum((power[1:] + power[:-1]) * np.diff(time)) / 2 / (stop - start))


def worst(values, lower=None, upper=None):
    """(value, key) of the value with the least margin to the lower and upper bars.

    values is a sequence, keyed by index, or a mapping. A NaN value counts as the worst.
    """
    if lower is None and upper is None:
        raise ValueError("worst() needs a lower or an upper bar")
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise ValueError("worst() of no values")

    def margin(item):
        value = float(item[1])
        if math.isnan(value):
            return -math.inf
        return min(math.inf if lower is None else value - lower, math.inf if upper is None else upper - value)

    key, value = min(items, key=margin)
    return value, key
