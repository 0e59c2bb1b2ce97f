# =============================================================================
# noise.py: band noise referred to the input
# =============================================================================
"""Integrated output noise divided by the passband gain.

The gain must be the quadrature (I + jQ) gain: with only the I input driven,
a real signal is half positive and half negative frequency, so the gain reads
6 dB low and the input-referred noise 6 dB high.
"""

import numpy as np

from .data import MeasurementError


def band_rms(freq, density, f_low, f_high):
    """RMS value of a noise density (per root hertz) integrated from f_low to f_high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasurementError(f"the band {f_low:g} to {f_high:g} Hz is not inside the sweep")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def input_referred(freq, density, f_low, f_high, gain):
    if not gain > 0:
        raise MeasurementError(f"passband gain {gain!r} is not positive")
    return band_rms(freq, density, f_low, f_high) / gain
