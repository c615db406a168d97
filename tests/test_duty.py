import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform  # noqa: E402
import looptiming as lt  # noqa: E402
import outbuf_duty  # noqa: E402

VDD = 0.7
PERIOD = 180e-12
EDGE = 12e-12
TIME = np.arange(0, 4e-9, 0.5e-12)


def square(share, time=TIME, delay=30e-12):
    """Trapezoid clock of PERIOD, high for share of it between mid-swing crossings."""
    phase = np.mod(time - delay, PERIOD)
    high = share * PERIOD
    rise = np.clip(phase / EDGE + 0.5, 0, 1)
    fall = np.clip((phase - high) / EDGE + 0.5, 0, 1)
    return VDD * (rise - fall) * (time >= delay - EDGE / 2)


def median_duty(value, start=0.5e-9, stop=3.5e-9):
    return lt.median_duty_pct(*lt.high_low_phases(TIME, value, VDD, start, stop))


def test_known_duty_cycles():
    assert median_duty(square(0.5)) == pytest.approx(50, abs=0.05)
    assert median_duty(square(0.6)) == pytest.approx(60, abs=0.05)
    each = lt.duty_pcts(*lt.high_low_phases(TIME, square(0.6), VDD, 0.5e-9, 3.5e-9))
    assert each.size >= 15
    assert np.all(np.abs(each - 60) < 0.3)


def test_inverted_clock_reads_the_low_share():
    # a reader that took falling edges for rising ones would give 60 here
    assert median_duty(VDD - square(0.6)) == pytest.approx(40, abs=0.05)


def test_worst_duty_is_the_farthest_from_half_either_side_and_order():
    assert lt.worst_duty_pct([49.0, 52.5, 51.0]) == 52.5
    assert lt.worst_duty_pct([51.0, 52.5, 49.0]) == 52.5
    assert lt.worst_duty_pct([47.0, 51.0]) == 47.0
    assert lt.worst_duty_pct([51.0, 47.0]) == 47.0
    with pytest.raises(waveform.EdgeError):
        lt.worst_duty_pct([])


def test_one_long_period_moves_the_worst_not_the_median():
    value = square(0.5)
    # one high phase stretched by 9 ps, 5 points of that period
    late = (TIME > 30e-12 + 10 * PERIOD + 0.45 * PERIOD) & (TIME < 30e-12 + 10 * PERIOD + 0.55 * PERIOD)
    value[late] = VDD
    each = lt.duty_pcts(*lt.high_low_phases(TIME, value, VDD, 0.5e-9, 3.5e-9))
    assert lt.worst_duty_pct(each) == pytest.approx(55, abs=0.2)
    assert median_duty(value) == pytest.approx(50, abs=0.05)


def test_a_stopped_or_gapped_clock_fails():
    with pytest.raises(waveform.EdgeError):
        lt.high_low_phases(TIME, np.zeros_like(TIME), VDD, 0.5e-9, 3.5e-9)
    gapped = square(0.5)
    gapped[(TIME > 1.5e-9) & (TIME < 2.0e-9)] = 0
    with pytest.raises(waveform.EdgeError):
        lt.high_low_phases(TIME, gapped, VDD, 0.5e-9, 3.5e-9)
    # two whole periods are too few
    with pytest.raises(waveform.EdgeError):
        lt.high_low_phases(TIME, square(0.5), VDD, 0.5e-9, 0.5e-9 + 2.5 * PERIOD)


def test_garbled_input_fails():
    with pytest.raises(waveform.EdgeError):
        lt.high_low_phases(TIME, square(0.5)[:-5], VDD, 0.5e-9, 3.5e-9)
    broken = square(0.5)
    broken[100] = np.nan
    with pytest.raises(waveform.EdgeError):
        lt.high_low_phases(TIME, broken, VDD, 0.5e-9, 3.5e-9)
    with pytest.raises(waveform.EdgeError):
        lt.duty_pcts([90e-12, 90e-12], [90e-12])


def test_missing_ckout_vector_fails(tmp_path):
    data = tmp_path / "cycles.data"
    rows = np.column_stack([TIME[:50], square(0.5)[:50]])
    data.write_text("time v(ckv)\n" + "\n".join(f"{t:.6e} {v:.6e}" for t, v in rows) + "\n")
    assert waveform.read_wrdata(data, ["v(ckv)"])[1]["v(ckv)"].size == 50
    with pytest.raises(waveform.EdgeError):
        waveform.read_wrdata(data, ["v(ckv)", "v(ckout)"])


def test_preset_point_runs_near_the_target():
    point = outbuf_duty.preset_point("tt_0p70v_25c")
    rows = [line.split() for line in (outbuf_duty.PARAMS / "tt_0p70v_25c.params").read_text().splitlines()
            if line.startswith(f"dco_point {point.band} ")]
    codes = [int(row[2]) for row in rows]
    hertz = [float(row[3]) for row in rows]
    assert abs(np.interp(point.fine, codes, hertz) - outbuf_duty.TARGET_HZ) < 2e6
    with pytest.raises(outbuf_duty.blockparams.BlockError):
        outbuf_duty.preset_point("no_such_corner")
