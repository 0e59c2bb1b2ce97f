# =============================================================================
# loop.py: loop gain and phase margin
# =============================================================================
"""Phase margin of a feedback loop.

Where the reference of a loop enters where its feedback does (a common-mode
loop whose error amplifier compares the sensed common mode with vcm), the
closed-loop response H from the reference to the controlled node is T/(1 + T),
so the loop gain is T = H/(1 - H).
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
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    for index in range(len(freq) - 1):
        if magnitude[index] > 1 >= magnitude[index + 1]:
            left, right = np.log(magnitude[index]), np.log(magnitude[index + 1])
            share = left / (left - right)
            crossing = np.exp(np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index])))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            return float(180 + angle), float(crossing)
    raise MeasurementError("the loop gain never falls through 1 in the sweep")
