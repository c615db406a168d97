"""Timing of the closed-loop run: sampler timing error, lock error and settling."""

import numpy as np

from waveform import EdgeError


def timing_errors(reference_edges, dco_edges):
    """For each reference edge, the nearest DCO edge minus the reference edge.

    Positive means the DCO edge comes after the reference edge (the DCO is late).
    Reference edges with no DCO edge on both sides are an error, because the nearest
    edge could then be the wrong one.
    """
    reference_edges = np.asarray(reference_edges, float)
    dco_edges = np.asarray(dco_edges, float)
    if reference_edges.size == 0 or dco_edges.size < 2:
        raise EdgeError("no edges to compare")
    after = np.searchsorted(dco_edges, reference_edges)
    if np.any(after == 0) or np.any(after == dco_edges.size):
        raise EdgeError("a reference edge lies outside the DCO edges")
    later = dco_edges[after] - reference_edges
    earlier = dco_edges[after - 1] - reference_edges
    return np.where(np.abs(earlier) < np.abs(later), earlier, later)


def worst_abs(errors, first, last):
    """Largest |error| over cycles first to last - 1."""
    errors = np.asarray(errors, float)
    if not 0 <= first < last <= errors.size:
        raise EdgeError(f"window {first}..{last} outside {errors.size} cycles")
    return float(np.max(np.abs(errors[first:last])))


def settle_cycle(errors, first, last, bound):
    """First cycle from which |error| stays within bound up to last - 1, counted from first.

    Returns None when the error is still outside bound at cycle last - 1.
    """
    errors = np.asarray(errors, float)
    if not 0 <= first < last <= errors.size:
        raise EdgeError(f"window {first}..{last} outside {errors.size} cycles")
    outside = np.nonzero(np.abs(errors[first:last]) > bound)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == last - first - 1:
        return None
    return int(outside[-1] + 1)
