# =============================================================================
# response.py: passband, centre frequency and image rejection
# =============================================================================
"""Figures of the complex filter's frequency response.

The response of a complex filter is read over signed frequency: the response
to a positive-frequency input at +f and to a negative-frequency input at -f.
The centre frequency is the mean of the two -3 dB edges of that response,
taken from its peak, so a filter whose passband sits at the image side, or
straddles zero, gets a centre frequency that says so rather than no value.
The passband gain is the response at the centre frequency.
"""

import numpy as np

from .data import MeasurementError


def decibels(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-30))


def _crossing(freq, level_db, below, start, step):
    """The interpolated frequency where level_db first drops under `below`, walking from start."""
    index = start
    while 0 <= index + step < len(freq):
        here, there = level_db[index], level_db[index + step]
        if here >= below > there:
            share = (here - below) / (here - there)
            return freq[index] + share * (freq[index + step] - freq[index])
        index += step
    side = "lower" if step < 0 else "upper"
    raise MeasurementError(f"the {side} -3 dB edge lies outside the sweep")


def at(freq, values, target):
    """Complex response at one frequency, interpolated linearly in magnitude (dB) and phase."""
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep")
    level = np.interp(target, freq, decibels(values))
    phase = np.interp(target, freq, np.unwrap(np.angle(values)))
    return 10 ** (level / 20) * np.exp(1j * phase)


def signed(freq, wanted, image, image_freq):
    """Signed frequency axis and response from the two quadrature sweeps.

    wanted is the response to a positive-frequency input, image to a
    negative-frequency one; both sweeps must share one rising, positive axis.
    """
    freq = np.asarray(freq, dtype=float)
    if not np.array_equal(freq, np.asarray(image_freq, dtype=float)):
        raise MeasurementError("the two quadrature sweeps differ in frequency")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("a quadrature sweep must rise from a positive frequency")
    if not len(wanted) == len(image) == len(freq):
        raise MeasurementError("a quadrature response and its sweep differ in length")
    axis = np.concatenate((-freq[::-1], freq))
    values = np.concatenate((np.asarray(image)[::-1], np.asarray(wanted)))
    return axis, values


def passband(freq, response):
    """Centre, width, gain and peak of a band-pass response (frequency in Hz)."""
    freq = np.asarray(freq, dtype=float)
    level = decibels(response)
    peak = int(np.argmax(level))
    if peak in (0, len(freq) - 1):
        raise MeasurementError("the response peaks at the edge of the sweep")
    lower = _crossing(freq, level, level[peak] - 3.0, peak, -1)
    upper = _crossing(freq, level, level[peak] - 3.0, peak, +1)
    centre = (lower + upper) / 2
    gain = float(np.interp(centre, freq, level))
    return {
        "fc": centre,
        "bw": upper - lower,
        "gain_db": gain,
        "peak_over_centre_db": float(level[peak]) - gain,
        "lower": lower,
        "upper": upper,
    }


def ripple(freq, response, centre, width):
    """Largest less smallest gain in dB over centre +- width/2."""
    freq = np.asarray(freq, dtype=float)
    low, high = centre - width / 2, centre + width / 2
    if low < freq[0] or high > freq[-1]:
        raise MeasurementError(f"the ripple band {low:g} to {high:g} Hz lies outside the sweep")
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"under 5 points in the ripple band {low:g} to {high:g} Hz")
    level = decibels(np.asarray(response)[inside])
    return float(np.max(level) - np.min(level))


def image_rejection(freq, wanted, image, f_if):
    """|H(+f_IF)| over |H(-f_IF)| in dB, from the responses to the two quadrature inputs."""
    return float(decibels(at(freq, wanted, f_if)) - decibels(at(freq, image, f_if)))
