# =============================================================================
# spectrum.py: tones of a complex (I + jQ) transient
# =============================================================================
"""Single-bin Fourier analysis of a transient over a window that holds a whole
number of periods of every tone. Positive and negative frequencies are told
apart by analysing I + jQ.
"""

import numpy as np

from .data import MeasurementError


def uniform(time, values, start, length, points):
    """Resample onto `points` equal steps over [start, start + length)."""
    if start < time[0] or start + length > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:g} s + {length:g} s is not inside the transient")
    grid = start + length * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def tone(grid, signal, frequency):
    """Complex amplitude of exp(j 2 pi f t) in a uniformly sampled complex signal."""
    return np.mean(signal * np.exp(-2j * np.pi * frequency * grid))


def check_periodic(length, frequencies):
    for frequency in frequencies:
        cycles = abs(frequency) * length
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasurementError(f"the window holds {cycles:.4f} cycles of {frequency:g} Hz, not a whole number")


def im3(time, in_phase, quadrature, f1, f2, start, length, points=1 << 14):
    """In-band IM3 of a complex two-tone output, in dBc.

    The worse third-order product (2 f1 - f2 or 2 f2 - f1) is taken against the
    weaker of the two tones.
    """
    products = (2 * f1 - f2, 2 * f2 - f1)
    check_periodic(length, (f1, f2, *products))
    grid, real = uniform(time, in_phase, start, length, points)
    _, imag = uniform(time, quadrature, start, length, points)
    signal = real + 1j * imag
    carriers = [abs(tone(grid, signal, frequency)) for frequency in (f1, f2)]
    distortion = [abs(tone(grid, signal, frequency)) for frequency in products]
    if min(carriers) <= 0:
        raise MeasurementError("a tone is missing from the output")
    return float(20 * np.log10(max(distortion) / min(carriers))), carriers, distortion
