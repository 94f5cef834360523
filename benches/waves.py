"""Waveform helpers shared by the benches: ngspice tables and threshold crossings."""

import numpy as np


def read_table(path, columns=None):
    """Columns of an ngspice wrdata file as a 2-D array (one row a time point).

    wrdata writes a time column before every vector, so a file of k vectors has 2k columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: not an ngspice table ({error})") from None
    if data.size == 0 or data.shape[1] % 2:
        raise ValueError(f"{path}: expected time and value column pairs, got {data.shape[1]} columns")
    if columns is not None and data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: expected {columns} vectors, found {data.shape[1] // 2}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not a number")
    return data


def crossings(time, value, level, direction=+1):
    """Times at which value crosses level, rising (+1) or falling (-1), linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D arrays of one length, two points or more")
    if direction not in (+1, -1):
        raise ValueError("direction is +1 (rising) or -1 (falling)")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    above = (value - level) * direction > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = value[index] - level, value[index + 1] - level
    share = before / (before - after)
    return time[index] + share * (time[index + 1] - time[index])
