# =============================================================================
# transient.py: averages and settling of transient records
# =============================================================================

import numpy as np

from .data import MeasurementError


def average(time, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the transient")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def settle_time(time, values, event, final, tolerance):
    """Time from `event` until `values` stays within `tolerance` of `final`."""
    after = time >= event
    if after.sum() < 2:
        raise MeasurementError("the record ends at the event")
    outside = np.abs(values[after] - final) > tolerance
    if outside[-1]:
        raise MeasurementError("the record ends before the signal settles")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[after][last + 1] - event)


def edges(time, values):
    """Rising and falling crossings of a logic record's mid level, interpolated.

    Returns two arrays of times (rising, falling).
    """
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < 0.1:
        raise MeasurementError(f"the record never switches (from {low:g} to {high:g})")
    level = (low + high) / 2
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    crossing = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    rising = above[index + 1]
    return crossing[rising], crossing[~rising]
