import math

WINDOW = 400e-9
TARGET = 100
DEAD = 16
BITS = 6


class RingStoppedError(RuntimeError):
    pass


def counter_reading(frequency, rounding="floor"):
    """Ring cycles the counter reads in its window at this frequency, rounded 'floor' or 'ceil'."""
    if rounding not in ("floor", "ceil"):
        raise ValueError(f"rounding must be 'floor' or 'ceil', not {rounding!r}")
    if not math.isfinite(frequency) or frequency < 0:
        raise ValueError(f"{frequency!r} Hz is not a frequency")

    # drop float noise first so that exactly 250 MHz reads 100 both ways
    cycles = round(frequency * WINDOW, 9)
    return math.floor(cycles) if rounding == "floor" else math.ceil(cycles)


def trim_search(measure, rounding="floor"):
    """Successive approximation from the top bit, as the logic does it.

    measure(code) returns the ring frequency in Hz at that trim code. Returns the final code and the
    trials as (code, frequency, count) tuples.
    """
    code = 0
    trials = []
    for bit in reversed(range(BITS)):
        code |= 1 << bit
        frequency = float(measure(code))
        count = counter_reading(frequency, rounding)
        trials.append((code, frequency, count))
        if count < DEAD:
            raise RingStoppedError(f"trim code {code} counts {count} cycles in {WINDOW * 1e9:.0f} ns "
                                   f"({frequency:.4g} Hz), the ring is not running")
        if count > TARGET:
            code &= ~(1 << bit)
    return code, trials


def both_codes(measure):
    """Set of final codes with floor and with ceil rounding, measuring each code once."""
    measured = {}

    def cached(code):
        if code not in measured:
            measured[code] = measure(code)
        return measured[code]

    return {trim_search(cached, rounding)[0] for rounding in ("floor", "ceil")}
