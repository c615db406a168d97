import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stepmatch  # noqa: E402
import waveform  # noqa: E402


def settling(start_ps, lock_mean, slew, cycles=80, align=2, ripple=0.3):
    """Errors in s: start_ps at align, a straight slew to lock_mean, then a bang-bang ripple about it."""
    k = np.arange(cycles)
    errors = np.where(k < align, start_ps, np.maximum(lock_mean, start_ps - slew * (k - align)))
    return (errors + ripple * (-1.0) ** k) * 1e-12


def test_settling_counts_from_the_start_against_the_lock_mean():
    # 15 ps falling 0.5 ps a cycle to -2: the deviation at cycle 26 is 17 - 12 + 0.3, the last above 5, so 25 cycles
    errors = settling(15, -2, 0.5)
    assert stepmatch.settling_cycles(errors, 2, 80, 32, 5e-12) == 25
    # a static offset of the whole run changes nothing
    assert stepmatch.settling_cycles(errors + 7e-12, 2, 80, 32, 5e-12) == 25


def test_settling_none_when_still_outside_at_the_end():
    errors = settling(15, -2, 0.5)
    errors[79] += 8e-12
    assert stepmatch.settling_cycles(errors, 2, 80, 32, 5e-12) is None


@pytest.mark.parametrize("start, end, window", [(2, 80, 90), (-1, 80, 32), (60, 80, 32), (2, 81, 32), (2, 80, 0)])
def test_settling_rejects_windows_that_do_not_fit(start, end, window):
    with pytest.raises(waveform.EdgeError):
        stepmatch.settling_cycles(settling(15, -2, 0.5), start, end, window, 5e-12)


def test_settling_rejects_a_garbled_run():
    errors = settling(15, -2, 0.5)
    errors[30] = np.nan
    with pytest.raises(waveform.EdgeError):
        stepmatch.settling_cycles(errors, 2, 80, 32, 5e-12)
    with pytest.raises(waveform.EdgeError):
        stepmatch.settling_cycles(errors.reshape(2, 40), 2, 40, 16, 5e-12)


def test_error_pct_is_relative_to_the_settling_run_in_both_orders():
    # at 0.4 ps a cycle the deviation at cycle 32 is 17 - 12 + 0.3, the last above 5, so 31 cycles
    fast, slow = settling(15, -2, 0.5), settling(15, -2, 0.4)
    n_fast = stepmatch.settling_cycles(fast, 2, 80, 32, 5e-12)
    n_slow = stepmatch.settling_cycles(slow, 2, 80, 32, 5e-12)
    assert (n_fast, n_slow) == (25, 31)
    assert stepmatch.settling_error_pct(slow, fast, 2, 80, 32, 5e-12) == (pytest.approx(100 * 6 / 31), 31, 25)
    assert stepmatch.settling_error_pct(fast, slow, 2, 80, 32, 5e-12) == (pytest.approx(100 * 6 / 25), 25, 31)
    assert stepmatch.settling_error_pct(fast, fast, 2, 80, 32, 5e-12)[0] == 0


def test_error_pct_fails_when_a_run_never_settles_or_never_left():
    with pytest.raises(waveform.EdgeError):
        unsettled = settling(15, -2, 0.5)
        unsettled[79] += 8e-12
        stepmatch.settling_error_pct(settling(15, -2, 0.5), unsettled, 2, 80, 32, 5e-12)
    with pytest.raises(waveform.EdgeError):
        stepmatch.settling_error_pct(settling(-1, -2, 0.5), settling(15, -2, 0.5), 2, 80, 32, 5e-12)


def test_run_length_is_the_model_settling_with_room_and_the_window():
    # 31 cycles from cycle 2, 30% room (10 cycles) and a 32-cycle window: 75 cycles
    assert stepmatch.run_length(31, 2, 32, 0.3, 86) == 75
    # a slower model settling is capped at the longest run
    assert stepmatch.run_length(44, 2, 32, 0.3, 86) == 86
    # a model that did not settle gets the longest run
    assert stepmatch.run_length(None, 2, 32, 0.3, 86) == 86


@pytest.mark.parametrize("settle, start, window, room", [(-1, 2, 32, 0.3), (31, -1, 32, 0.3), (31, 2, 0, 0.3),
                                                         (31, 2, 32, -0.1)])
def test_run_length_rejects_garbled_inputs(settle, start, window, room):
    with pytest.raises(waveform.EdgeError):
        stepmatch.run_length(settle, start, window, room, 86)


def test_window_mean_of_known_cycles():
    errors = np.concatenate([np.full(96, -2e-12), np.full(32, -1e-12)])
    assert stepmatch.window_mean(errors, 96, 128) == pytest.approx(-1e-12)
    assert stepmatch.window_mean(errors, 80, 112) == pytest.approx(-1.5e-12)
    for first, end in ((96, 129), (-1, 10), (10, 10)):
        with pytest.raises(waveform.EdgeError):
            stepmatch.window_mean(errors, first, end)
    errors[100] = np.nan
    with pytest.raises(waveform.EdgeError):
        stepmatch.window_mean(errors, 96, 128)
