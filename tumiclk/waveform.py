"""Reading ngspice wrdata files and finding threshold crossings."""

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file as {name: array}, with the shared time axis as 't'.

    wrdata writes a time column before every vector, so the file has 2 * len(names) columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: expected {2 * len(names)} columns and some rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    columns = {"t": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    if np.any(np.diff(columns["t"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return columns


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("crossings needs two equal arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("crossings: non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("crossings: time does not increase")
    above = v >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "both":
        raise ValueError(f"unknown edge {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-v0) / (v1 - v0)


def mean_period(times, skip=0):
    """Mean period of an edge train by a least-squares line through the edge times."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise MeasurementError(f"edge times must be one-dimensional, got shape {times.shape}")
    times = times[skip:]
    if times.size < 3:
        raise MeasurementError(f"too few edges for a period ({times.size})")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasurementError("edge times must be finite and increasing")
    count = np.arange(times.size)
    slope, _ = np.polyfit(count, times, 1)
    return slope
