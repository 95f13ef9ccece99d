import math
from collections.abc import Mapping
from typing import NamedTuple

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


def period_span(time, value, level, start=None, stop=None, periods=None):
    """(first, last) rising crossing of the whole periods that frequency() and duty_cycle() average over."""
    rises = _rises(time, value, level, start, stop, periods)
    return float(rises[0]), float(rises[-1])


def periods(time, value, level, start, stop):
    """Periods between rising crossings of level whose ends fall strictly inside start to stop.

    The result is empty when no period ends inside the window.
    """
    rises = crossings(time, value, level, "rise")
    return np.diff(rises)[(rises[1:] > start) & (rises[1:] < stop)]


def mean_current(time, current, start=None, stop=None):
    """Mean current in A that a voltage source delivers from start to stop, from its ngspice current."""
    return average_power(time, 1.0, current, start, stop)


def peak_current(time, current, start, stop):
    """Largest current in A that a voltage source delivers in any sample from start to stop."""
    time, current = _waveform(time, current)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError(f"no sample from {start:.4g} s to {stop:.4g} s")
    return -float(np.min(current[inside]))


def level_at(time, value, moment):
    """Value of the last sample at or before moment, not interpolated."""
    time, value = _waveform(time, value)
    if moment < time[0]:
        raise ValueError(f"{moment:.4g} s is before the record starts at {time[0]:.4g} s")
    return float(value[time <= moment][-1])


def trim_code(levels, vdd):
    """Trim code from the levels of trim0, trim1 and upwards, a bit being high above vdd / 2.

    A level between 10 % and 90 % of vdd is refused, because such a bit has no defined value.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not len(levels) or not np.all(np.isfinite(levels)):
        raise ValueError(f"trim levels must be a non-empty row of finite numbers, not {levels!r}")
    undefined = np.flatnonzero((levels > 0.1 * vdd) & (levels < 0.9 * vdd))
    if len(undefined):
        raise MeasurementError(f"trim{undefined[0]} is at {levels[undefined[0]]:.4g} V, neither low nor high "
                               f"against {vdd:g} V")
    return sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)


def full_swing_rises(time, value, low, high):
    """Rising crossings of high, each counted only after the waveform has been below low."""
    if not low < high:
        raise ValueError(f"low {low:g} must lie below high {high:g}")
    time, value = _waveform(time, value)
    downs = crossings(time, value, low, "fall")
    ups = crossings(time, value, high, "rise")
    armed = value[0] < low
    rises = []
    events = sorted([(moment, "down") for moment in downs] + [(moment, "up") for moment in ups])
    for moment, kind in events:
        if kind == "down":
            armed = True
        elif armed:
            rises.append(moment)
            armed = False
    return np.array(rises)


def start_time(time, supply, clock, vdd, edges=5):
    """Time in s from the end of the supply ramp to the given full-swing rising edge of clock.

    The supply must start from zero and reach vdd. A full swing goes below 10 % and above 90 % of vdd. Only
    edges after the ramp end count, because a ring can already run during the ramp.
    """
    time, supply = _waveform(time, supply)
    _, clock = _waveform(time, clock)
    if abs(supply[0]) > 1e-3 * vdd:
        raise MeasurementError(f"the core supply starts at {supply[0]:.4g} V, not from zero")
    up = np.flatnonzero(supply >= vdd * (1 - 1e-6))
    if not len(up):
        raise MeasurementError(f"the core supply never reaches {vdd:g} V")
    ramp_end = time[up[0]]

    rises = full_swing_rises(time, clock, 0.1 * vdd, 0.9 * vdd)
    rises = rises[rises >= ramp_end]
    if len(rises) < edges:
        raise MeasurementError(f"{len(rises)} full-swing rising edges of the clock in "
                               f"{(time[-1] - ramp_end) * 1e9:.0f} ns after the core ramp, {edges} needed")
    return float(rises[edges - 1] - ramp_end)


class PeriodStep(NamedTuple):
    initial: float
    final: float
    settle: float
    cycle_error: float


def period_step(time, value, level, step, band=0.002, before=100e-9, end=60e-9, cycle=50e-9, least=10):
    """Periods of value around a step of its frequency at the moment step.

    initial is the mean period over the before window that ends at the step, final the mean period over the end
    window of the record. Each period is dated by its rising crossing at its end. settle is the time from the
    step to the end of the last period outside band of final (zero if none is). cycle_error is final over the
    period that spans step + cycle, less one. A window with fewer than least periods is refused. The initial
    periods must lie within band / 2 of their mean, and the means of the two halves of the end window within
    band / 4 of each other.
    """
    time, value = _waveform(time, value)
    rises = crossings(time, value, level, "rise")
    durations = np.diff(rises)
    ends = rises[1:]
    early = durations[(ends > step - before) & (ends < step)]
    after = durations[ends > step]
    after_ends = ends[ends > step]
    late = after[after_ends > time[-1] - end]
    if len(early) < least or len(late) < least:
        raise MeasurementError(f"{len(early)} periods before the step and {len(late)} at the end, "
                               f"{least} each needed")
    if time[-1] - rises[-1] > 2 * np.mean(late):
        raise MeasurementError("the output has stopped before the end of the run")

    initial = np.mean(early)
    final = np.mean(late)
    if np.max(np.abs(early / initial - 1)) > band / 2:
        raise MeasurementError(f"the period moves by {100 * np.max(np.abs(early / initial - 1)):.3f} % before "
                               f"the step, not settled")
    halves = np.array_split(late, 2)
    if abs(np.mean(halves[1]) / np.mean(halves[0]) - 1) > band / 4:
        raise MeasurementError("the period still drifts at the end of the run, which is too short")

    outside = np.flatnonzero(np.abs(after / final - 1) > band)
    settle = (after_ends[outside[-1]] - step) if len(outside) else 0.0

    starts = rises[:-1][ends > step]
    inside = np.flatnonzero((starts <= step + cycle) & (after_ends > step + cycle))
    if len(inside) != 1:
        raise MeasurementError("no single period spans the moment one reference cycle after the step")
    return PeriodStep(float(initial), float(final), float(settle), float(final / after[inside[0]] - 1))


class Recovery(NamedTuple):
    final: float
    peak: float
    tau: float


def recovery(time, value, after, end=60e-9):
    """Exponential recovery of value from its largest excursion after the moment after.

    final is the mean over the end window of the record and peak the excursion from it, signed. tau is the
    time constant of a log-linear fit over the samples after the peak that lie between 10 % and 60 % of it on
    its side.
    """
    time, value = _waveform(time, value)
    final = np.mean(value[time > time[-1] - end])
    deviation = value - final
    late = time > after
    if not late.any():
        raise MeasurementError(f"no sample after {after:.4g} s")
    peak_index = np.flatnonzero(late)[np.argmax(np.abs(deviation[late]))]
    peak = deviation[peak_index]
    if peak == 0:
        raise MeasurementError("no excursion after the step")

    tail = np.flatnonzero((time > time[peak_index]) & (np.abs(deviation) <= 0.6 * abs(peak))
                          & (np.abs(deviation) >= 0.1 * abs(peak)) & (np.sign(deviation) == np.sign(peak)))
    if len(tail) < 10:
        raise MeasurementError(f"no clean recovery after the {peak * 1e3:.2f} mV excursion")
    slope = np.polyfit(time[tail], np.log(np.abs(deviation[tail])), 1)[0]
    if not slope < 0:
        raise MeasurementError("no recovery after the step")
    return Recovery(float(final), float(peak), float(-1 / slope))


class PeriodRange(NamedTuple):
    longest: float
    longest_end: float
    shortest: float
    shortest_end: float


def _periods_inside(time, value, level, start, stop, least):
    """End times and durations of the periods between rising crossings that end strictly inside start to stop,
    refused when fewer than least end there or when the waveform stops before stop."""
    rises = crossings(time, value, level, "rise")
    ends = rises[1:]
    inside = (ends > start) & (ends < stop)
    durations = np.diff(rises)[inside]
    ends = ends[inside]
    if len(durations) < least:
        raise MeasurementError(f"{len(durations)} periods end from {start:.4g} s to {stop:.4g} s, {least} needed")
    if stop <= time[-1] and stop - ends[-1] > 2 * np.max(durations):
        raise MeasurementError(f"no period ends in the last {stop - ends[-1]:.4g} s before {stop:.4g} s, "
                               f"the waveform has stopped")
    return ends, durations


def period_range(time, value, level, start, stop, least=10):
    """Longest and shortest period between rising crossings of level that end strictly inside start to stop.

    Each period is dated by the crossing at its end. A window with fewer than least periods is refused.
    """
    time, value = _waveform(time, value)
    ends, durations = _periods_inside(time, value, level, start, stop, least)
    longest, shortest = np.argmax(durations), np.argmin(durations)
    return PeriodRange(float(durations[longest]), float(ends[longest]),
                       float(durations[shortest]), float(ends[shortest]))


class CodeStep(NamedTuple):
    first: float
    last: float
    before: int
    after: int


def code_steps(time, bits, vdd, start=None, merge=2e-9):
    """Changes of the trim code after start, from the bit waveforms of trim0 upwards.

    Crossings of vdd / 2 by any bit within merge of the one before form one step, dated by its first and last
    crossing. The code before and after is read merge / 2 outside those crossings, and must be defined there
    (trim_code()), so a bit that is still moving then is refused.
    """
    if not len(bits):
        raise ValueError("code_steps() needs at least one bit")
    waves = [_waveform(time, bit) for bit in bits]
    time = waves[0][0]
    start = time[0] if start is None else start
    edges = np.sort(np.concatenate([np.concatenate((crossings(time, value, vdd / 2, "rise"),
                                                    crossings(time, value, vdd / 2, "fall")))
                                    for _, value in waves]))
    edges = edges[edges >= start]
    if not len(edges):
        return []

    breaks = np.flatnonzero(np.diff(edges) > merge) + 1
    groups = np.split(edges, breaks)
    steps = []
    for group in groups:
        before, after = group[0] - merge / 2, group[-1] + merge / 2
        if before < time[0] or after > time[-1]:
            raise MeasurementError(f"the code changes at {group[0]:.4g} s, too near an end of the record")
        codes = [trim_code([level_at(time, value, moment) for _, value in waves], vdd) for moment in (before, after)]
        steps.append(CodeStep(float(group[0]), float(group[-1]), codes[0], codes[1]))
    return steps


def excursion(time, value, moment, before, after):
    """Largest signed departure of value after moment from its mean over the before window that ends there.

    The samples from moment to moment + after are searched.
    """
    time, value = _waveform(time, value)
    early = (time >= moment - before) & (time < moment)
    late = (time > moment) & (time <= moment + after)
    if not early.any() or not late.any():
        raise MeasurementError(f"no sample {before:.4g} s before or {after:.4g} s after {moment:.4g} s")
    deviation = value[late] - np.mean(value[early])
    return float(deviation[np.argmax(np.abs(deviation))])


class Departure(NamedTuple):
    percent: float
    end: float


def span_departure(time, value, level, start, stop, low, high, least=10):
    """Largest departure of a period from the span low to high, among the periods between rising crossings of
    level that end strictly inside start to stop.

    percent is taken against the nearer end of the span, positive for a period longer than high and negative for
    one shorter than low, and zero when every period lies in the span. end dates the period by its last crossing
    (start when none departs). A window with fewer than least periods is refused.
    """
    if not 0 < low <= high:
        raise ValueError(f"span {low!r} to {high!r} s is not a span of periods")
    time, value = _waveform(time, value)
    if stop > time[-1]:
        raise MeasurementError(f"the record ends at {time[-1]:.4g} s, before the window's end at {stop:.4g} s")
    ends, durations = _periods_inside(time, value, level, start, stop, least)

    departures = np.where(durations > high, durations / high - 1, np.where(durations < low, durations / low - 1, 0.0))
    worst = int(np.argmax(np.abs(departures)))
    if departures[worst] == 0:
        return Departure(0.0, float(start))
    return Departure(float(100 * departures[worst]), float(ends[worst]))
