import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform  # noqa: E402
import looptiming as lt  # noqa: E402

VDD = 0.7
PERIOD = 180e-12


def clock(time, delay, edge=16e-12, inverted=False):
    """Clock with linear edges of the given 0-100% time, rising through vdd/2 at delay + k PERIOD."""
    phase = np.mod(time - delay + edge / 2, PERIOD)
    value = VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1))
    return VDD - value if inverted else value


TIME = np.arange(0, 3e-9, 0.5e-12)


def test_skew_is_ckvb_fall_less_ckv_rise():
    ckv = clock(TIME, 50e-12)
    assert lt.output_skew(TIME, ckv, clock(TIME, 40e-12, inverted=True), VDD) == pytest.approx(-10e-12, abs=0.05e-12)
    assert lt.output_skew(TIME, ckv, clock(TIME, 57e-12, inverted=True), VDD) == pytest.approx(7e-12, abs=0.05e-12)


def test_skew_catches_an_output_that_is_not_inverted():
    ckv = clock(TIME, 50e-12)
    with pytest.raises(waveform.EdgeError):
        lt.output_skew(TIME, ckv, clock(TIME, 50e-12), VDD)
    with pytest.raises(waveform.EdgeError):
        lt.output_skew(TIME[:50], ckv[:50], ckv[:50], VDD)


def test_decision_point_is_half_the_skew_with_equal_edges():
    ckv = clock(TIME, 50e-12)
    # ckvb falls 10 ps early, so the outputs cross 5 ps before ckv's midpoint: e = +5 ps decides 50/50
    offsets = lt.decision_offsets(TIME, ckv, clock(TIME, 40e-12, inverted=True), VDD)
    assert np.allclose(offsets, 5e-12, atol=0.05e-12)
    offsets = lt.decision_offsets(TIME, ckv, clock(TIME, 56e-12, inverted=True), VDD)
    assert np.allclose(offsets, -3e-12, atol=0.05e-12)


def test_rise_time_20_to_80():
    assert lt.rise_time(TIME, clock(TIME, 50e-12, edge=20e-12), VDD) == pytest.approx(12e-12, abs=0.05e-12)
    assert lt.rise_time(TIME, clock(TIME, 50e-12, edge=10e-12), VDD) == pytest.approx(6e-12, abs=0.05e-12)
    with pytest.raises(waveform.EdgeError):
        lt.rise_time(TIME, np.zeros_like(TIME), VDD)


def test_edge_delay_and_latest_change():
    causes = np.array([100e-12, 280e-12, 460e-12])
    assert lt.edge_delay(causes, causes + 95e-12) == pytest.approx(95e-12)
    # an effect before any cause is left out
    assert lt.edge_delay(causes, np.r_[50e-12, causes + 95e-12]) == pytest.approx(95e-12)
    triggers = np.array([1e-9, 5e-9])
    changes = np.array([1.1e-9, 1.3e-9, 5.2e-9, 9e-9])
    assert lt.latest_change(triggers, changes, 2e-9) == pytest.approx(0.3e-9)
    assert lt.latest_change(triggers[::-1], changes, 2e-9) == pytest.approx(0.3e-9)
    with pytest.raises(waveform.EdgeError):
        lt.latest_change(triggers, np.array([3e-9]), 1e-9)
    with pytest.raises(waveform.EdgeError):
        lt.edge_delay(causes, np.array([10e-12]))
