# =============================================================================
# test_response.py: passband and image rejection
# =============================================================================

import numpy as np
import pytest

from conftest import butterworth_band
from glemira import response
from glemira.data import MeasurementError

FREQ = np.linspace(5e3, 8e6, 1600)


def test_passband_of_a_known_band():
    band = response.passband(FREQ, butterworth_band(FREQ, 1.935e6, 0.48e6))
    assert band["fc"] == pytest.approx(1.935e6, rel=1e-3)
    assert band["bw"] == pytest.approx(0.96e6, rel=2e-3)
    assert band["gain_db"] == pytest.approx(0.0, abs=0.02)
    assert band["peak_over_centre_db"] == pytest.approx(0.0, abs=0.02)


def test_passband_gain_and_peaking():
    shaped = butterworth_band(FREQ, 4e6, 1e6, gain=0.5) * (1 + 0.2 * np.exp(-((FREQ - 4.6e6) / 0.2e6) ** 2))
    band = response.passband(FREQ, shaped)
    assert band["gain_db"] == pytest.approx(20 * np.log10(0.5), abs=0.05)
    assert band["peak_over_centre_db"] > 1.0
    assert 3.8e6 < band["fc"] < 4.3e6


def test_passband_edges_outside_the_sweep_fail():
    narrow = FREQ[(FREQ > 1.8e6) & (FREQ < 2.2e6)]
    with pytest.raises(MeasurementError):
        response.passband(narrow, butterworth_band(narrow, 2e6, 0.5e6))


def test_passband_peak_at_the_edge_fails():
    with pytest.raises(MeasurementError):
        response.passband(FREQ, 1 / (1 + FREQ / 1e6))


def test_image_rejection_sign_and_size():
    wanted = np.full(FREQ.shape, 1.0 + 0j)
    image = np.full(FREQ.shape, 10 ** (-35 / 20) + 0j)
    assert response.image_rejection(FREQ, wanted, image, 2e6) == pytest.approx(35.0, abs=1e-6)
    assert response.image_rejection(FREQ, image, wanted, 2e6) == pytest.approx(-35.0, abs=1e-6)


def test_image_rejection_is_read_at_f_if():
    wanted = butterworth_band(FREQ, 2e6, 0.5e6) + 0j
    image = butterworth_band(FREQ, 2e6, 0.5e6) * 10 ** (-40 / 20) * (FREQ / 2e6) + 0j
    assert response.image_rejection(FREQ, wanted, image, 2e6) == pytest.approx(40.0, abs=0.01)
    assert response.image_rejection(FREQ, wanted, image, 4e6) == pytest.approx(40 - 20 * np.log10(2), abs=0.01)


def test_image_rejection_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        response.image_rejection(FREQ, FREQ + 0j, FREQ + 0j, 9e6)


def test_signed_axis_puts_the_image_sweep_at_negative_frequency():
    wanted = butterworth_band(FREQ, 2e6, 0.5e6) + 0j
    image = 0.01 * wanted
    axis, values = response.signed(FREQ, wanted, image, FREQ)
    assert axis[0] == pytest.approx(-8e6) and axis[-1] == pytest.approx(8e6)
    assert np.all(np.diff(axis) > 0)
    assert abs(values[0]) == pytest.approx(abs(image[-1]))
    band = response.passband(axis, values)
    assert band["fc"] == pytest.approx(2e6, rel=1e-3)


def test_a_passband_at_the_image_side_gives_a_negative_centre():
    # Q phase swapped: the band answers to negative-frequency inputs.
    wanted = 0.01 * butterworth_band(FREQ, 2e6, 0.5e6) + 0j
    image = butterworth_band(FREQ, 2e6, 0.5e6) + 0j
    band = response.passband(*response.signed(FREQ, wanted, image, FREQ))
    assert band["fc"] == pytest.approx(-2e6, rel=1e-3)


def test_signed_axis_refuses_a_garbled_sweep():
    with pytest.raises(MeasurementError):
        response.signed(FREQ[::-1], FREQ + 0j, FREQ + 0j, FREQ[::-1])
    with pytest.raises(MeasurementError):
        zero = np.concatenate(([0.0], FREQ))
        response.signed(zero, np.ones(1601), np.ones(1601), zero)
    with pytest.raises(MeasurementError):
        response.signed(FREQ, FREQ + 0j, FREQ + 0j, FREQ * 1.001)
    with pytest.raises(MeasurementError):
        response.signed(FREQ, FREQ + 0j, FREQ[:-1] + 0j, FREQ)


def test_ripple_of_a_flat_band_is_its_roll_off():
    band = butterworth_band(FREQ, 2e6, 0.5e6)
    flat = response.ripple(FREQ, band, 2e6, 0.2e6)
    assert 0 <= flat < 0.05
    assert response.ripple(FREQ, band, 2e6, 0.8e6) > flat


def test_ripple_sees_a_peak():
    shaped = butterworth_band(FREQ, 2e6, 0.5e6) * (1 + 0.25 * np.exp(-((FREQ - 2.3e6) / 0.05e6) ** 2))
    assert response.ripple(FREQ, shaped, 2e6, 0.8e6) > 1.9


def test_ripple_band_outside_the_sweep_fails():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        response.ripple(FREQ, butterworth_band(FREQ, 2e6, 0.5e6), 7.8e6, 1e6)
