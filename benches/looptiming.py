"""Edge timing of the closed-loop run: sampler timing error, lock error and settling."""

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time axis and a dict of the named vectors. A missing file, a missing
    vector or a short, ragged or non-numeric table raises MeasureError.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: no header with a time column")
    if rows.shape[1] != len(header) or rows.shape[0] < 10:
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns for {len(header)} names")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: columns[name.lower()] for name in names}


def crossings(time, value, level, rising=True, hysteresis=0.1):
    """Times at which value crosses level in one direction, linearly interpolated.

    A crossing counts only after the signal has been beyond level -+ hysteresis on the
    other side, so that ringing near the threshold gives one edge.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    sign = 1.0 if rising else -1.0
    signal = sign * (value - level)
    armed = False
    edges = []
    for index in range(1, signal.size):
        if signal[index - 1] < -hysteresis:
            armed = True
        if armed and signal[index - 1] < 0 <= signal[index]:
            fraction = -signal[index - 1] / (signal[index] - signal[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def timing_errors(reference_edges, dco_edges):
    """For each reference edge, the nearest DCO edge minus the reference edge.

    Positive means the DCO edge comes after the reference edge (the DCO is late).
    Reference edges with no DCO edge on both sides are an error, because the nearest
    edge could then be the wrong one.
    """
    reference_edges = np.asarray(reference_edges, float)
    dco_edges = np.asarray(dco_edges, float)
    if reference_edges.size == 0 or dco_edges.size < 2:
        raise MeasureError("no edges to compare")
    after = np.searchsorted(dco_edges, reference_edges)
    if np.any(after == 0) or np.any(after == dco_edges.size):
        raise MeasureError("a reference edge lies outside the DCO edges")
    later = dco_edges[after] - reference_edges
    earlier = dco_edges[after - 1] - reference_edges
    return np.where(np.abs(earlier) < np.abs(later), earlier, later)


def worst_abs(errors, first, last):
    """Largest |error| over cycles first to last - 1."""
    errors = np.asarray(errors, float)
    if not 0 <= first < last <= errors.size:
        raise MeasureError(f"window {first}..{last} outside {errors.size} cycles")
    return float(np.max(np.abs(errors[first:last])))


def settle_cycle(errors, first, last, bound):
    """First cycle from which |error| stays within bound up to last - 1, counted from first.

    Returns None when the error is still outside bound at cycle last - 1.
    """
    errors = np.asarray(errors, float)
    if not 0 <= first < last <= errors.size:
        raise MeasureError(f"window {first}..{last} outside {errors.size} cycles")
    outside = np.nonzero(np.abs(errors[first:last]) > bound)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == last - first - 1:
        return None
    return int(outside[-1] + 1)


def frequency(edges, skip=0):
    """Mean frequency from rising-edge times, by a straight-line fit of time to edge count."""
    edges = np.asarray(edges, float)[skip:]
    if edges.size < 3:
        raise MeasureError("fewer than three edges")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    if slope <= 0:
        raise MeasureError("edges do not increase")
    return 1.0 / slope
