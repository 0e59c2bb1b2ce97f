# =============================================================================
# test_operating_point.py: operating-point figures and the range pin bench
# =============================================================================

import numpy as np
import pytest

from conftest import butterworth_band, write_operating_point, write_table
from glemira import benches
from glemira.data import MeasurementError

FREQ = np.linspace(5e3, 8e6, 1600)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_common_mode_error_of_either_sign(tmp_path, order):
    errors = [order * value for value in (1e-3, -7e-3, 3e-3, 0, 2e-3, -1e-3, 0.5e-3, 4e-3)]
    write_operating_point(tmp_path, ("a",), errors=errors, supply=0.948e-3)
    figures = benches.operating_point(tmp_path, ("a",))
    assert figures["op_cm_err_a_mv"] == pytest.approx(7.0, rel=1e-6)
    assert figures["op_idd_a_ma"] == pytest.approx(0.948, rel=1e-6)
    assert figures["op_fallbacks"] == 0


def test_fallbacks_are_counted(tmp_path):
    write_operating_point(tmp_path, ("a", "b"), fallbacks=3)
    assert benches.operating_point(tmp_path, ("a", "b"))["op_fallbacks"] == 3


def test_missing_node_fails(tmp_path):
    write_operating_point(tmp_path, ("a",), nodes=7)
    with pytest.raises(MeasurementError):
        benches.operating_point(tmp_path, ("a",))


def test_missing_or_empty_log_fails(tmp_path):
    write_operating_point(tmp_path, ("a",))
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    with pytest.raises(MeasurementError):
        benches.operating_point(tmp_path, ("a",))
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasurementError):
        benches.fallbacks(tmp_path)


def test_garbled_operating_point_fails(tmp_path):
    write_operating_point(tmp_path, ("a",))
    (tmp_path / "op_a.txt").write_text("vdd idd vref cm_0\n1.8 9.5e-4 0.54 failed\n")
    with pytest.raises(MeasurementError):
        benches.operating_point(tmp_path, ("a",), nodes=1)


def write_rangepin(folder, open_centre, open_supply):
    for case, centre in (("open", open_centre), ("driven", 1.935e6)):
        response = butterworth_band(FREQ, centre, centre / 4) * np.exp(-1j * (FREQ - centre) / (centre / 4))
        write_table(folder / f"rangepin_{case}.txt", "frequency", FREQ, {"hi": response}, complex_data=True)
    write_operating_point(folder, ("driven",), supply=0.95e-3)
    write_table(folder / "op_open.txt", "vdd", [1.8], {"idd": [open_supply], "vref": [0.54]}
                | {f"cm_{index}": [0.54] for index in range(8)})


@pytest.mark.parametrize("centre, supply", [(3.87e6, 1.88e-3), (1.935e6 * 0.99, 0.95e-3 - 3e-6)])
def test_open_pin_against_driven(tmp_path, centre, supply):
    write_rangepin(tmp_path, centre, supply)
    figures = benches.rangepin(tmp_path)
    assert figures["fc_driven_mhz"] == pytest.approx(1.935, rel=1e-3)
    assert figures["fc_open_err_pct"] == pytest.approx((centre / 1.935e6 - 1) * 100, abs=0.02)
    assert figures["idd_open_err_ua"] == pytest.approx((supply - 0.95e-3) * 1e6, abs=1e-3)


def test_open_pin_without_its_sweep_fails(tmp_path):
    write_rangepin(tmp_path, 1.935e6, 0.95e-3)
    (tmp_path / "rangepin_open.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.rangepin(tmp_path)
