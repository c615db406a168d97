import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import dtc_inl  # noqa: E402


def test_loop_codes_of_a_straight_line():
    codes = np.arange(400)
    last, gain = dtc_inl.loop_codes(codes, 150e-12 + 0.72e-12 * codes)
    assert gain * 1e12 == pytest.approx(0.72)
    # K = 200 / 0.72 = 277.8, so the loop uses codes 0 to 278
    assert last == 278


def test_loop_codes_follow_the_lsb():
    codes = np.arange(512)
    last, _ = dtc_inl.loop_codes(codes, 0.5e-12 * codes)
    assert last == 400
    last, _ = dtc_inl.loop_codes(codes, 1.0e-12 * codes)
    assert last == 200


def test_loop_codes_past_the_measured_ones_raise():
    codes = np.arange(300)
    with pytest.raises(dtc_inl.BenchError):
        dtc_inl.loop_codes(codes, 0.6e-12 * codes)
    with pytest.raises(dtc_inl.BenchError):
        dtc_inl.loop_codes(codes, -0.6e-12 * codes)


@pytest.mark.parametrize("order", [1, -1])
def test_fine_span_ratio_picks_the_tap_farthest_from_one(order):
    # taps of 12, 11 and 12.5 ps in either order, and a fine span of exactly 12 ps
    taps = [12e-12, 11e-12, 12.5e-12][::order]
    arrival = np.cumsum([100e-12] + taps)
    path = {f: 50e-12 + f * 0.75e-12 for f in range(16)}
    ratio, smallest = dtc_inl.fine_span_ratio(arrival, path, range(3))
    assert ratio == pytest.approx(12 / 11)
    assert smallest == pytest.approx(11e-12)
    # only the taps the loop's codes sit on count
    first = 0 if order == 1 else 2
    ratio, _ = dtc_inl.fine_span_ratio(arrival, path, [first])
    assert ratio == pytest.approx(1.0)


def test_fine_span_ratio_needs_a_tap():
    with pytest.raises(dtc_inl.BenchError):
        dtc_inl.fine_span_ratio(np.arange(4) * 1e-11, {f: f * 1e-12 for f in range(16)}, [])


def test_bench_without_signoff_fails(tmp_path):
    result = subprocess.run([sys.executable, str(BENCHES / "dtc_inl.py")], cwd=tmp_path, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert " = " not in result.stdout
