"""Start-up and settling measures of the bandgap reference."""

import numpy as np


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise ValueError("waveform has non-finite or unordered points")
    return time, value


def _after(time, value, start):
    after = time >= start
    if not np.any(after):
        raise ValueError(f"no points after {start:.6g} s")
    return time[after], value[after]


def settle_time(time, value, final, band, start):
    """Time after start until value stays within band (relative) of final. Fails if it never gets there."""
    time, value = _checked(time, value)
    if not final or band <= 0:
        raise ValueError("final must be non-zero and band positive")
    outside = np.nonzero(np.abs(value - final) > band * abs(final))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise ValueError(f"value ends {value[-1]:.6g}, outside {band:.3%} of {final:.6g}")
    if not len(outside) or time[outside[-1]] <= start:
        return 0.0
    index = outside[-1]
    return float(time[index + 1] - start)


def overshoot(time, value, final, start):
    """Largest excess of value over final after start, zero if it never passes final."""
    time, value = _checked(time, value)
    _, after = _after(time, value, start)
    return float(max(0.0, after.max() - final))


def undershoot(time, value, final, start):
    """Largest dip of value under final after start, zero if it never crosses below."""
    time, value = _checked(time, value)
    _, after = _after(time, value, start)
    return float(max(0.0, final - after.min()))


def ringing(time, value, final, start):
    """Largest excursion after start against the sign of the first and largest one, zero for a one-sided recovery."""
    time, value = _checked(time, value)
    _, after = _after(time, value, start)
    error = after - final
    main = int(np.argmax(np.abs(error)))
    later = error[main:] * np.sign(error[main])
    return float(max(0.0, -later.min()))


def worst(cases):
    """(case, value) of the largest value in a mapping of cases to values. Fails on no cases or a non-finite value."""
    if not cases:
        raise ValueError("no cases")
    values = {case: float(value) for case, value in cases.items()}
    bad = [case for case, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"non-finite value for {bad[0]!r}")
    case = max(values, key=values.get)
    return case, values[case]
