# =============================================================================
# loop.py: loop gain and phase margin
# =============================================================================
"""Phase margin of a feedback loop.

Where an error amplifier compares a sensed node with a reference, the
response H from the reference to the sensed node is T/(1 + T), whatever the
sense network does, so the loop gain is T = H/(1 - H).
"""

import numpy as np

from .data import MeasurementError


def loop_gain(closed):
    closed = np.asarray(closed, dtype=complex)
    if np.any(np.abs(1 - closed) < 1e-12):
        raise MeasurementError("the closed-loop response is exactly 1: no loop gain can be derived")
    return closed / (1 - closed)


def phase_margin(freq, gain):
    """Margin in degrees at the first fall of |T| through 1, and that frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is under 1 at the first frequency")
    # A loop starts between 0 (no integrator) and -180 degrees (two), so the
    # first phase is put in (-270, 90].
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.ceil((phase[0] - 90) / 360)
    for index in range(len(freq) - 1):
        if magnitude[index] > 1 >= magnitude[index + 1]:
            left, right = np.log(magnitude[index]), np.log(magnitude[index + 1])
            share = left / (left - right)
            crossing = np.exp(np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index])))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            return float(180 + angle), float(crossing)
    raise MeasurementError("the loop gain never falls through 1 in the sweep")
