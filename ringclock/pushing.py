"""Supply pushing: the change of output frequency with the core supply at a held trim code."""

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


def _offset(offset):
    if not isinstance(offset, (int, float)) or not math.isfinite(offset) or offset <= 0:
        raise ValueError(f"supply offset {offset!r} V must be a positive number")
    return float(offset)


def slope(low, nominal, high, offset):
    """Signed slope in % per 100 mV from the frequencies offset volts below and above the nominal supply.

    The difference is taken across both sides and scaled by the frequency at the nominal supply.
    """
    low, nominal, high = (_frequency(name, value) for name, value in
                          (("low", low), ("nominal", nominal), ("high", high)))
    return 100 * (high - low) / nominal * PER / (2 * _offset(offset))


def side(frequency, nominal, offset):
    """One side's slope in % per 100 mV, offset signed in volts (negative below the nominal supply)."""
    frequency, nominal = _frequency("moved", frequency), _frequency("nominal", nominal)
    step = _offset(abs(offset) if isinstance(offset, (int, float)) else offset)
    return 100 * (frequency - nominal) / nominal * PER / math.copysign(step, offset)


def worst(slopes):
    """(magnitude, signed slope, key) of the slope of largest magnitude in a mapping of key to slope."""
    if not slopes:
        raise ValueError("worst() of no slopes")
    for key, value in slopes.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"slope {value!r} of {key!r} is not a number")
    key = max(slopes, key=lambda name: abs(slopes[name]))
    return abs(slopes[key]), float(slopes[key]), key
