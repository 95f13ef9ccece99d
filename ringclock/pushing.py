"""Supply pushing: the change of output frequency with a supply at a held trim code."""

import math

PER = 0.1


def _frequency(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} frequency {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} frequency {value!r} Hz is not a running ring's")
    return value


def _volts(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} supply {value!r} V is not a number")
    return float(value)


def _offset(offset):
    if not isinstance(offset, (int, float)) or not math.isfinite(offset) or offset <= 0:
        raise ValueError(f"supply offset {offset!r} V must be a positive number")
    return float(offset)


def side(frequency, nominal, offset):
    """One side's slope in % per 100 mV, offset signed in volts (negative below the nominal supply)."""
    frequency, nominal = _frequency("moved", frequency), _frequency("nominal", nominal)
    step = _offset(abs(offset) if isinstance(offset, (int, float)) else offset)
    return 100 * (frequency - nominal) / nominal * PER / math.copysign(step, offset)


def sides(points, nominal, low, high):
    """{supply: slope in % per 100 mV} of every moved point against the nominal one.

    points maps the supply in volts to the frequency in Hz and holds the nominal supply. Every point must lie
    inside [low, high], and at least one besides the nominal.
    """
    low, high, nominal = _volts("lowest", low), _volts("highest", high), _volts("nominal", nominal)
    if not low < high:
        raise ValueError(f"supply range {low} to {high} V is empty")
    try:
        points = {_volts("point", supply): frequency for supply, frequency in points.items()}
    except AttributeError:
        raise ValueError(f"points {points!r} are not a mapping of supply to frequency") from None
    outside = sorted(supply for supply in points if not low <= supply <= high)
    if outside:
        raise ValueError(f"supply {', '.join(f'{supply:g}' for supply in outside)} V lies outside "
                         f"{low:g} to {high:g} V")
    if nominal not in points:
        raise ValueError(f"no point at the nominal supply {nominal:g} V")
    reference = _frequency(f"{nominal:g} V", points[nominal])
    moved = sorted(supply for supply in points if supply != nominal)
    if not moved:
        raise ValueError(f"no point beside the nominal supply {nominal:g} V inside {low:g} to {high:g} V")
    return {supply: side(_frequency(f"{supply:g} V", points[supply]), reference, supply - nominal)
            for supply in moved}


def one_sided(points, nominal, low, high):
    """(magnitude, signed slope, moved supply) of the worse one-sided slope, in % per 100 mV."""
    return worst(sides(points, nominal, low, high))


def worst(slopes):
    """(magnitude, signed slope, key) of the slope of largest magnitude in a mapping of key to slope."""
    if not slopes:
        raise ValueError("worst() of no slopes")
    for key, value in slopes.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"slope {value!r} of {key!r} is not a number")
    key = max(slopes, key=lambda name: abs(slopes[name]))
    return abs(slopes[key]), float(slopes[key]), key
