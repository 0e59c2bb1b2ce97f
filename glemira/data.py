# =============================================================================
# data.py: read ngspice wrdata tables
# =============================================================================
"""Tables written by ngspice's wrdata with wr_vecnames and wr_singlescale set.

A complex vector takes two columns under the same name (real, imaginary).
"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A measurement that cannot be made from the data it was given."""


def read_table(path, complex_data=False, rows=2):
    """Return {name: array}, the scale first. Complex tables pair their columns.

    An operating point is a table of one row: ask for rows=1.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise MeasurementError(f"{path}: fewer than {rows} rows of data")
    header, rows = lines[0], lines[1:]
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header of {len(header)} columns")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: the data holds nan or inf")

    table = {header[0]: values[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if complex_data:
            if column + 1 >= len(header) or header[column + 1] != name:
                raise MeasurementError(f"{path}: {name} has no imaginary column")
            table[name] = values[:, column] + 1j * values[:, column + 1]
            column += 2
        else:
            table[name] = values[:, column]
            column += 1
    scale = table[header[0]]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: the scale {header[0]} does not rise")
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasurementError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[name]


def figure(name, value):
    """One figure line as the testbenches print it."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a number")
    return f"{name} = {value:.6g}"
