"""Settling from the start error, compared between the loop model and the settling run."""

import math

import numpy as np

from waveform import EdgeError


def settling_cycles(errors, start, end, window, bound):
    """Cycles from start until the error stays within bound of its mean over the window cycles
    before end, up to end - 1; None when it is still outside at end - 1."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or not 0 <= start < end - window < end <= errors.size or window < 1:
        raise EdgeError(f"start {start} and a {window}-cycle window ending at {end} do not fit {errors.size} cycles")
    if not np.all(np.isfinite(errors[start:end])):
        raise EdgeError("timing error is not finite")
    deviation = np.abs(errors[start:end] - np.mean(errors[end - window:end]))
    outside = np.nonzero(deviation > bound)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == end - start - 1:
        return None
    return int(outside[-1] + 1)


def settling_error_pct(run_errors, model_errors, start, end, window, bound):
    """100 |n_model - n_run| / n_run, n being settling_cycles of each from the same start."""
    run = settling_cycles(run_errors, start, end, window, bound)
    model = settling_cycles(model_errors, start, end, window, bound)
    if run is None or model is None:
        raise EdgeError("a run had not settled before its lock window, so the settlings cannot be compared")
    if run == 0:
        raise EdgeError("the settling run started inside the bound, so there is no settling to compare")
    return 100.0 * abs(model - run) / run, run, model


def run_length(model_settle, start, window, room, longest):
    """Cycles a settling run needs: up to start, the model's settling and that much again times
    room (a run slower than the model by less than room still settles before its window), then
    the lock window; never more than longest, and longest when the model did not settle."""
    if model_settle is None:
        return longest
    if model_settle < 0 or start < 0 or window < 1 or room < 0:
        raise EdgeError(f"no run length for settling {model_settle} from cycle {start} with a {window}-cycle window")
    return min(longest, start + model_settle + math.ceil(room * model_settle) + window)


def window_mean(errors, first, end):
    """Mean timing error over cycles first to end - 1."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or not 0 <= first < end <= errors.size:
        raise EdgeError(f"cycles {first} to {end - 1} do not fit {errors.size} cycles")
    part = errors[first:end]
    if not np.all(np.isfinite(part)):
        raise EdgeError("timing error is not finite")
    return float(np.mean(part))
