import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform  # noqa: E402
import looptiming as lt  # noqa: E402


def square(time, period, delay, vdd=0.7, edge=10e-12):
    """A clock with linear edges of the given 0-100% time, rising at delay + k period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_crossings_find_rising_edges_at_midpoint():
    time = np.arange(0, 2e-9, 0.5e-12)
    value = square(time, 200e-12, 30e-12)
    edges = waveform.crossings(time, value, 0.35)
    # midpoint of a 10 ps ramp that starts at 30 ps + k 200 ps
    assert np.allclose(edges, 35e-12 + 200e-12 * np.arange(edges.size), atol=0.02e-12)
    assert edges.size == 10


def test_crossings_falling_are_half_a_period_later():
    time = np.arange(0, 2e-9, 0.5e-12)
    value = square(time, 200e-12, 30e-12)
    rising = waveform.crossings(time, value, 0.35)
    falling = waveform.crossings(time, value, 0.35, rising=False)
    assert np.allclose(falling[: rising.size] - rising[: falling.size], 100e-12, atol=0.02e-12)


def test_crossings_ignore_ringing_inside_hysteresis():
    time = np.arange(0, 1e-9, 1e-12)
    value = square(time, 500e-12, 100e-12)
    # a dip back through the threshold just after the edge is not a second edge
    value[(time > 112e-12) & (time < 115e-12)] = 0.33
    assert waveform.crossings(time, value, 0.35, hysteresis=0.1).size == 2


def test_timing_error_sign_and_size():
    reference = np.array([1000e-12, 5000e-12])
    dco = np.arange(0, 6000e-12, 180e-12) + 3e-12
    # nearest DCO edges: 903 and 1083 ps around 1000; 4863 and 5043 around 5000
    errors = lt.timing_errors(reference, dco)
    assert np.allclose(errors, [83e-12, 43e-12])
    late = lt.timing_errors([1000e-12], [900e-12, 1015e-12, 1200e-12])
    early = lt.timing_errors([1000e-12], [800e-12, 985e-12, 1200e-12])
    assert late[0] == pytest.approx(15e-12)
    assert early[0] == pytest.approx(-15e-12)


def test_timing_error_needs_edges_on_both_sides():
    with pytest.raises(waveform.EdgeError):
        lt.timing_errors([100e-12], [150e-12, 300e-12])
    with pytest.raises(waveform.EdgeError):
        lt.timing_errors([], [150e-12, 300e-12])


def test_worst_abs_picks_largest_magnitude_in_either_order():
    assert lt.worst_abs([1, -7, 3, 0], 0, 4) == 7
    assert lt.worst_abs([1, 7, -3, 0], 0, 4) == 7
    assert lt.worst_abs([9, 1, -2, 0], 1, 4) == 2
    with pytest.raises(waveform.EdgeError):
        lt.worst_abs([1, 2], 1, 3)


def test_settle_cycle():
    errors = [15, 12, 8, 4, 1, -1, 0.5, 1]
    assert lt.settle_cycle(errors, 0, 8, 5) == 3
    assert lt.settle_cycle(errors, 0, 8, 0.1) is None
    assert lt.settle_cycle(errors, 4, 8, 5) == 0
    assert lt.settle_cycle([-15, -6, -2, 0], 0, 4, 5) == 2


def test_frequency_from_edges():
    edges = 5e-12 + np.arange(40) / 5.5e9
    assert waveform.frequency(edges) == pytest.approx(5.5e9, rel=1e-9)
    with pytest.raises(waveform.EdgeError):
        waveform.frequency(edges[:2])


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("time v(ckv) v(fref_d)\n" + "".join(f"{k * 1e-12} {k} {2 * k}\n" for k in range(20)))
    time, vectors = waveform.read_wrdata(path, ["v(ckv)", "v(fref_d)"])
    assert time[3] == pytest.approx(3e-12)
    assert vectors["v(fref_d)"][3] == 6


def test_read_wrdata_rejects_bad_input(tmp_path):
    with pytest.raises(waveform.EdgeError):
        waveform.read_wrdata(tmp_path / "absent.data", ["v(ckv)"])
    path = tmp_path / "run.data"
    path.write_text("time v(ckv)\n" + "".join(f"{k * 1e-12} {k}\n" for k in range(20)))
    with pytest.raises(waveform.EdgeError):
        waveform.read_wrdata(path, ["v(ckv)", "v(fref_d)"])
    path.write_text("time v(ckv)\n1e-12 0\n2e-12 zap\n")
    with pytest.raises(waveform.EdgeError):
        waveform.read_wrdata(path, ["v(ckv)"])
    path.write_text("time v(ckv)\n" + "".join(f"{(k % 5) * 1e-12} {k}\n" for k in range(20)))
    with pytest.raises(waveform.EdgeError):
        waveform.read_wrdata(path, ["v(ckv)"])
