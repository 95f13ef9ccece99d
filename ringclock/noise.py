"""Helpers of the jitter estimate from .noise: edge slews of a ring, window transforms and noise integrals."""

import numpy as np

from .measure import MeasurementError, crossings


def edges(time, nodes, trip, start):
    """Mean slew (V/s) and swing from the rail (V) of rising and falling edges at the trip level.

    The result is {'rise': (slew, swing), 'fall': (slew, swing)} over every node, from start on. Each node
    must cross the trip level at least three times on each edge.
    """
    time = np.asarray(time, dtype=float)
    if not len(nodes):
        raise ValueError("edges() of no nodes")
    found = {"rise": ([], []), "fall": ([], [])}
    window = time >= start
    for value in nodes:
        value = np.asarray(value, dtype=float)
        slope = np.gradient(value, time)
        low, high = value[window].min(), value[window].max()
        for edge, swing in (("rise", trip - low), ("fall", high - trip)):
            moments = crossings(time, value, trip, edge)
            moments = moments[moments >= start]
            if len(moments) < 3:
                raise MeasurementError(f"{len(moments)} {edge} crossings of the trip point on a ring node after "
                                       f"{start * 1e9:.0f} ns")
            found[edge][0].extend(abs(np.interp(moments, time, slope)))
            found[edge][1].append(swing)
    return {edge: (float(np.mean(slews)), float(np.mean(swings))) for edge, (slews, swings) in found.items()}


def window(frequency, tau, offsets):
    """Fourier transform of windows of length tau that end at each offset, summed."""
    frequency = np.asarray(frequency, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if not frequency.size or not offsets.size:
        raise ValueError("window() needs at least one frequency and one offset")
    if not (np.isfinite(tau) and tau > 0):
        raise ValueError(f"window length must be positive, not {tau!r}")
    single = tau * np.sinc(frequency * tau) * np.exp(1j * np.pi * frequency * tau)
    return single * np.sum(np.exp(-2j * np.pi * np.outer(frequency, offsets)), axis=1)


def integrate(frequency, density):
    """Trapezoidal integral of a density over a rising frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError(f"frequency and density must be 1-D, of one length and at least 2 long, not "
                         f"{frequency.shape} and {density.shape}")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("frequency must rise and every density must be finite")
    return float(np.trapezoid(density, frequency))
