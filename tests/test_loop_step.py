import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform  # noqa: E402
import looptiming as lt  # noqa: E402


def step_run(lock_mean, settle, step_at=40, cycles=80, step=-4.0, ripple=0.3):
    """Errors in ps: a bang-bang ripple about lock_mean, a step at step_at recovering linearly over settle cycles."""
    errors = lock_mean + ripple * (-1.0) ** np.arange(cycles)
    recovery = np.clip(1 - np.arange(cycles - step_at) / settle, 0, 1)
    errors[step_at:] += step * recovery
    return errors * 1e-12


def test_step_settle_counts_from_the_step_against_the_lock_mean():
    # deviation -4 (1 - k/8) + 0.3 (-1)^k: -1.8 at k = 5, then -0.7 and -0.8, so it settles at k = 6
    errors = step_run(7.75, 8)
    assert lt.step_settle_cycles(errors, 40, 32, 1e-12) == 6
    # the same run about zero gives the same count, so a static offset is not read as settling
    assert lt.step_settle_cycles(step_run(0.0, 8), 40, 32, 1e-12) == 6


def test_step_settle_none_when_not_settled():
    errors = step_run(7.75, 100, cycles=60)
    assert lt.step_settle_cycles(errors, 40, 32, 1e-12) is None


def test_step_settle_rejects_bad_windows():
    errors = step_run(0.0, 8)
    with pytest.raises(waveform.EdgeError):
        lt.step_settle_cycles(errors, 20, 32, 1e-12)
    with pytest.raises(waveform.EdgeError):
        lt.step_settle_cycles(errors, 80, 32, 1e-12)
    errors[50] = np.nan
    with pytest.raises(waveform.EdgeError):
        lt.step_settle_cycles(errors, 40, 32, 1e-12)


def test_step_error_pct_is_relative_to_the_transistors_in_both_orders():
    transistors = step_run(7.75, 16)
    model = step_run(0.0, 8)
    n_transistors = lt.step_settle_cycles(transistors, 40, 32, 1e-12)
    n_model = lt.step_settle_cycles(model, 40, 32, 1e-12)
    # -1.05 at k = 13 for the slower run
    assert (n_transistors, n_model) == (14, 6)
    assert lt.step_error_pct(transistors, model, 40, 32, 1e-12) == pytest.approx(100 * 8 / 14)
    assert lt.step_error_pct(model, transistors, 40, 32, 1e-12) == pytest.approx(100 * 8 / 6)
    assert lt.step_error_pct(model, model, 40, 32, 1e-12) == 0


def test_step_error_pct_fails_without_settling():
    with pytest.raises(waveform.EdgeError):
        lt.step_error_pct(step_run(0.0, 8), step_run(0.0, 100, cycles=60), 40, 32, 1e-12)


def test_read_cycle_errors():
    text = "# model step response\ncycle,timing_error_ps\n0,15.0\n1,-2.5\n2,0.25\n"
    assert np.allclose(lt.read_cycle_errors(text, 3), [15e-12, -2.5e-12, 0.25e-12])


@pytest.mark.parametrize("text", ["", "cycle,error\n0,1\n", "cycle,timing_error_ps\n0,1\n1,x\n2,3\n",
                                  "cycle,timing_error_ps\n0,1\n2,2\n1,3\n", "cycle,timing_error_ps\n0,1\n1,2\n"])
def test_read_cycle_errors_rejects_garbled_output(text):
    with pytest.raises(waveform.EdgeError):
        lt.read_cycle_errors(text, 3)
