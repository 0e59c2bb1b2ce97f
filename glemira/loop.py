# =============================================================================
# loop.py: loop gain from a double injection, and phase margin
# =============================================================================
"""Loop gain of a feedback loop broken by a probe.

The probe is a zero-volt source in series with the loop, from the driver
(the CMFB output) to the load (the cascodes' M4 gates), and a current source
into the load side. One AC run drives the voltage source and one the current
source. Middlebrook's double-injection result combines them, so the loading
of the driver by the load is taken into account exactly.
"""

import numpy as np

from .data import MeasurementError


def voltage_ratio(driver, load):
    """T_v = -v(driver) / v(load), with the series source driven."""
    driver, load = np.asarray(driver, dtype=complex), np.asarray(load, dtype=complex)
    if np.any(np.abs(load) == 0):
        raise MeasurementError("the load side of the probe does not move")
    return -driver / load


def current_ratio(probe, injected):
    """T_i = i(into driver) / i(into load), with the shunt source driven.

    probe is the current through the series source from the driver to the
    load, and injected the current into the load node.
    """
    probe = np.asarray(probe, dtype=complex)
    into_load = injected + probe
    if np.any(np.abs(into_load) == 0):
        raise MeasurementError("no injected current reaches the load")
    return -probe / into_load


def double_injection(voltage, current):
    """T = (T_v T_i - 1) / (T_v + T_i + 2)."""
    voltage, current = np.asarray(voltage, dtype=complex), np.asarray(current, dtype=complex)
    denominator = voltage + current + 2
    if np.any(np.abs(denominator) < 1e-12):
        raise MeasurementError("the voltage and current ratios give no loop gain")
    return (voltage * current - 1) / denominator


def phase_margin(freq, gain):
    """Margin in degrees at the first fall of |T| through 1, and that frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) < 2 or len(freq) != len(gain):
        raise MeasurementError("the loop gain and its frequencies do not pair up")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is under 1 at the first frequency")

    # The first point is put in (-270, 90]: between no integrator and two at
    # low frequency. The rest follows it continuously.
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


def dc_gain(gain):
    """|T| at the first frequency of the sweep.

    A loop that feeds back positively there (phase beyond 135 degrees either
    way) has no gain to quote, and fails.
    """
    first = complex(np.asarray(gain, dtype=complex)[0])
    if abs(np.degrees(np.angle(first))) > 135:
        raise MeasurementError(f"the loop gain at the first frequency is {first:.3g}: positive feedback")
    return abs(first)
