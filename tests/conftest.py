# =============================================================================
# conftest.py: shared helpers for the measurement tests
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_table(path, scale_name, scale, columns, complex_data=False):
    """Write a table the way ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names, data = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if complex_data:
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.real)
    rows = [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(data)]
    Path(path).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def butterworth_band(freq, centre, half_width, order=4, gain=1.0):
    """Magnitude of a low-pass Butterworth shifted to `centre` (edges at centre +- half_width)."""
    offset = (np.asarray(freq) - centre) / half_width
    return gain / np.sqrt(1 + offset ** (2 * order))


def probe_records(forward, output_impedance, input_admittance):
    """What a loop-break probe records for a driver of gain `forward` and impedance Z into a load Y.

    Returns v(driver) and v(load) with the series source driven to 1, and the
    probe current from the driver with 1 injected into the load side. The
    loop gain with the loop closed is forward / (1 + Z Y).
    """
    loading = output_impedance * input_admittance
    load = -1 / (1 + forward + loading)
    node = 1 / (input_admittance + (forward + 1) / output_impedance)
    return 1 + load, load, -(forward + 1) / output_impedance * node


def write_operating_point(folder, keys=("a", "b"), errors=(1e-3, -2e-3), nodes=8, supply=0.95e-3, fallbacks=0):
    """op_KEY.txt tables as the decks write them after op, and a run.log with that many transient fallbacks."""
    for key in keys:
        columns = {"idd": [supply], "vref": [0.54]}
        columns |= {f"cm_{index}": [0.54 + (errors[index] if index < len(errors) else 0.0)] for index in range(nodes)}
        write_table(Path(folder) / f"op_{key}.txt", "vdd", [1.8], columns)
    log = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    log += ["Note: Transient op started", "Note: Transient op finished successfully"] * fallbacks
    (Path(folder) / "run.log").write_text("\n".join(log) + "\n")


@pytest.fixture
def table_writer():
    return write_table
