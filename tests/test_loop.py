# =============================================================================
# test_loop.py: loop gain from a double injection, and phase margin
# =============================================================================

import numpy as np
import pytest

from conftest import probe_records
from glemira import loop
from glemira.data import MeasurementError

FREQ = np.logspace(0, 9.3, 373)


def poles(freq, gain, *corners):
    s = 2j * np.pi * np.asarray(freq)
    value = gain + 0j * s
    for corner in corners:
        value = value / (1 + s / (2 * np.pi * corner))
    return value


def fine_margin(gain_of):
    """Margin of a loop from a sweep a thousand times finer than the bench's."""
    freq = np.logspace(0, 10, 1000001)
    gain = gain_of(freq)
    index = np.nonzero(np.abs(gain) < 1)[0][0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return 180 + phase[index], freq[index]


def test_two_pole_loop_margin_and_crossing():
    gain = poles(FREQ, 1000, 10e3, 8e6)
    margin, crossing = loop.phase_margin(FREQ, gain)
    expected, where = fine_margin(lambda freq: poles(freq, 1000, 10e3, 8e6))
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(where, rel=0.01)
    assert loop.dc_gain(gain) == pytest.approx(1000, rel=1e-6)


def test_double_injection_removes_the_loading():
    forward = poles(FREQ, 3000, 2e3, 30e6)
    impedance = 200e3 + 0 * FREQ
    admittance = 2j * np.pi * FREQ * 2e-12 + 1e-6
    driver, load, probe = probe_records(forward, impedance, admittance)
    gain = loop.double_injection(loop.voltage_ratio(driver, load), loop.current_ratio(probe, 1.0))
    assert np.allclose(gain, forward / (1 + impedance * admittance), rtol=1e-9)
    # the voltage ratio alone reads the loop high wherever the load draws current
    voltage_only = loop.voltage_ratio(driver, load)
    assert abs(voltage_only[0]) > 1.1 * abs(gain[0])


def test_driver_and_load_swapped_reads_a_different_loop():
    forward = poles(FREQ, 3000, 2e3, 30e6)
    driver, load, probe = probe_records(forward, 200e3 + 0 * FREQ, 1e-6 + 0 * FREQ)
    right = loop.double_injection(loop.voltage_ratio(driver, load), loop.current_ratio(probe, 1.0))
    swapped = loop.double_injection(loop.voltage_ratio(load, driver), loop.current_ratio(probe, 1.0))
    assert not np.allclose(right, swapped, rtol=0.1)


def test_a_phase_past_180_gives_a_negative_margin_not_a_wrapped_one():
    gain_of = lambda freq: poles(freq, 3e4, 1e3, 1e6, 2e6)
    margin, _ = loop.phase_margin(FREQ, gain_of(FREQ))
    expected, _ = fine_margin(gain_of)
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.5)


def test_a_loop_that_starts_at_minus_90_keeps_its_phase():
    s = 2j * np.pi * FREQ
    gain = 2 * np.pi * 1e6 / s / (1 + s / (2 * np.pi * 20e6))
    margin, crossing = loop.phase_margin(FREQ, gain)
    assert crossing == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(1 / 20)), abs=0.2)


def test_a_loop_that_never_crosses_one_fails():
    with pytest.raises(MeasurementError):
        loop.phase_margin(FREQ, poles(FREQ, 0.5, 1e3))
    short = FREQ[FREQ < 1e4]
    with pytest.raises(MeasurementError):
        loop.phase_margin(short, poles(short, 1e4, 1e3))


def test_positive_feedback_has_no_dc_gain():
    with pytest.raises(MeasurementError):
        loop.dc_gain(-poles(FREQ, 50, 1e3))


def test_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        loop.phase_margin(FREQ[:10], poles(FREQ, 1000, 1e3))
    with pytest.raises(MeasurementError):
        loop.voltage_ratio([1, 2], [0, 1])
    with pytest.raises(MeasurementError):
        loop.current_ratio([-1.0], 1.0)
