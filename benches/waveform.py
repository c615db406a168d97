"""Waveforms from ngspice: tables, threshold crossings and frequency."""

import numpy as np


class EdgeError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time axis and a dict of the named vectors. A missing file, a missing
    vector or a short, ragged or non-numeric table raises EdgeError.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise EdgeError(f"{path}: {error}") from None
    if not header or header[0].lower() != "time":
        raise EdgeError(f"{path}: no header with a time column")
    if rows.shape[1] != len(header) or rows.shape[0] < 10:
        raise EdgeError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns for {len(header)} names")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise EdgeError(f"{path}: missing {', '.join(missing)}")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise EdgeError(f"{path}: time does not increase")
    return time, {name: columns[name.lower()] for name in names}


def crossings(time, value, level, rising=True, hysteresis=0.1):
    """Crossings of level in one direction, from a cubic through the four points around each one.

    A crossing is taken only after the signal has been below level - hysteresis, so that
    ringing near the threshold gives a single edge. Linear interpolation left a beat
    between the time grid and the period of about 20 ppm a cycle at 1 ps steps.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise EdgeError("time and value must be equal-length 1-D arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise EdgeError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise EdgeError("time does not increase")
    if not rising:
        value, level = -value, -level
    below = value < level - hysteresis
    edges = []
    armed = False
    for index in range(1, time.size):
        if below[index - 1]:
            armed = True
        if armed and value[index - 1] < level <= value[index]:
            edges.append(refine(time, value, level, index))
            armed = False
    return np.array(edges)


def refine(time, value, level, index):
    """Crossing between points index-1 and index: linear, then a cubic where neighbours exist."""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    linear = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    if index < 2 or index + 1 >= time.size:
        return linear
    window = slice(index - 2, index + 2)
    scale = t1 - t0
    x = (time[window] - t0) / scale
    coefficients = np.polyfit(x, value[window] - level, 3)
    root = (linear - t0) / scale
    derivative = np.polyder(coefficients)
    for _ in range(6):
        slope = np.polyval(derivative, root)
        if slope <= 0:
            return linear
        root -= np.polyval(coefficients, root) / slope
    if not 0.0 <= root <= 1.0:
        return linear
    return t0 + root * scale


def frequency(edges, minimum=3):
    """Frequency from rising-edge times: the least-squares slope of time against cycle number."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < minimum:
        raise EdgeError(f"{edges.size} edges, at least {minimum} needed")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise EdgeError("edge times do not increase")
    if periods.max() > 1.5 * periods.min():
        raise EdgeError("edge spacing varies by more than half a period (missed edge or no steady oscillation)")
    index = np.arange(edges.size) - (edges.size - 1) / 2
    period = np.dot(index, edges - edges.mean()) / np.dot(index, index)
    return 1.0 / period
