import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dtcchar  # noqa: E402

VDD = 0.7
PERIOD = dtcchar.PERIOD


def ramp(time, start, edge):
    return np.clip((time - start) / edge, 0, 1)


def synthetic(delays, edge=12e-12, step=0.5e-12, gate_lag=8e-12, glitch_at=None):
    """fref and a gated fref_d with the given rising-edge delays; fref_d falls just after fref."""
    count = len(delays) + dtcchar.WARMUP_CYCLES
    stop = dtcchar.FIRST_EDGE + (count + 1) * PERIOD
    time = np.arange(0, stop, step)
    fref = np.zeros_like(time)
    fref_d = np.zeros_like(time)
    all_delays = [delays[0]] * dtcchar.WARMUP_CYCLES + list(delays)
    for k, delay in enumerate(all_delays):
        # edges are placed so that their midpoints fall exactly on the intended times
        rise = dtcchar.FIRST_EDGE + k * PERIOD - edge / 2
        fall = rise + PERIOD / 2
        fref += ramp(time, rise, edge) - ramp(time, fall, edge)
        fref_d += ramp(time, rise + delay, edge) - ramp(time, fall + gate_lag, edge)
    if glitch_at is not None:
        fref_d += ramp(time, glitch_at, edge) - ramp(time, glitch_at + 30e-12, edge)
    return time, VDD * fref, VDD * fref_d


def test_crossings_midpoint_both_directions():
    time = np.arange(0, 100e-12, 1e-12)
    wave = VDD * (ramp(time, 20.3e-12, 10e-12) - ramp(time, 60e-12, 10e-12))
    assert dtcchar.crossings(time, wave, VDD / 2, True) * 1e12 == pytest.approx([25.3], abs=1e-4)
    assert dtcchar.crossings(time, wave, VDD / 2, False) * 1e12 == pytest.approx([65.0], abs=1e-4)


def test_known_delays_are_recovered():
    delays = np.array([171.0e-12, 182.45e-12, 537.7e-12, 95.2e-12, 300.01e-12])
    time, fref, fref_d = synthetic(delays)
    measured = dtcchar.delays_from_waveforms(time, fref, fref_d, VDD, len(delays))
    # 0.01 ps catches a factor of 2, a half-step shift and the falling edge
    assert measured * 1e12 == pytest.approx(delays * 1e12, abs=0.01)


def test_power_up_pulse_before_the_measured_cycles_is_ignored():
    delays = np.array([200e-12, 250e-12])
    time, fref, fref_d = synthetic(delays, glitch_at=0.2e-9)
    measured = dtcchar.delays_from_waveforms(time, fref, fref_d, VDD, len(delays))
    assert measured * 1e12 == pytest.approx(delays * 1e12, abs=0.01)


def test_falling_edge_is_not_taken_for_the_timing_edge():
    # rising edges late in the high phase and falling edges 8 ps after fref falls
    delays = np.array([1.5e-9, 0.2e-9])
    time, fref, fref_d = synthetic(delays)
    measured = dtcchar.delays_from_waveforms(time, fref, fref_d, VDD, len(delays))
    assert measured * 1e12 == pytest.approx(delays * 1e12, abs=0.01)


def test_inverted_output_raises():
    delays = np.array([200e-12, 250e-12])
    time, fref, fref_d = synthetic(delays)
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.delays_from_waveforms(time, fref, VDD - fref_d, VDD, len(delays))


def test_extra_edge_in_low_phase_raises():
    delays = np.array([200e-12, 250e-12, 300e-12])
    glitch = dtcchar.FIRST_EDGE + (dtcchar.WARMUP_CYCLES + 1) * PERIOD + 0.7 * PERIOD
    time, fref, fref_d = synthetic(delays, glitch_at=glitch)
    with pytest.raises(dtcchar.DtcCharError, match="edges"):
        dtcchar.delays_from_waveforms(time, fref, fref_d, VDD, len(delays))


def test_missing_output_edge_raises():
    delays = np.array([200e-12, 250e-12, 300e-12])
    time, fref, fref_d = synthetic(delays)
    last = time > dtcchar.FIRST_EDGE + (dtcchar.WARMUP_CYCLES + 2) * PERIOD - 0.1e-9
    fref_d[last] = 0
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.delays_from_waveforms(time, fref, fref_d, VDD, len(delays))


def test_wrong_cycle_count_raises():
    delays = np.array([200e-12, 250e-12, 300e-12])
    time, fref, fref_d = synthetic(delays)
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.delays_from_waveforms(time, fref, fref_d, VDD, len(delays) + 1)


def test_fit_gain_of_a_straight_line():
    codes = np.arange(0, 512, 7)
    offset, gain = dtcchar.fit_gain(codes, 170e-12 + 0.72e-12 * codes)
    assert gain * 1e12 == pytest.approx(0.72, abs=1e-9)
    assert offset * 1e12 == pytest.approx(170, abs=1e-7)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_of_a_parabolic_bow(sign):
    # the best line through a bow of height a leaves residuals from -2a/3 to a/3,
    # so the peak-to-peak INL equals the bow height
    codes = np.arange(512)
    x = codes / 511
    bow = sign * 2e-12 * 4 * x * (1 - x)
    delays = 170e-12 + 0.72e-12 * codes + bow
    assert dtcchar.inl_pp(codes, delays) * 1e12 == pytest.approx(2.0, abs=0.01)
    residual = dtcchar.inl(codes, delays) * 1e12
    assert sign * residual[256] == pytest.approx(2 / 3, abs=0.01)
    assert sign * residual[0] == pytest.approx(-4 / 3, abs=0.01)
    _, gain = dtcchar.fit_gain(codes, delays)
    assert gain * 1e12 == pytest.approx(0.72, abs=1e-6)


def test_inl_picks_the_larger_step_in_either_order():
    codes = np.arange(64)
    line = 0.7e-12 * codes
    low = line.copy()
    low[10] -= 0.4e-12
    high = line.copy()
    high[50] += 0.9e-12
    both_a = line.copy()
    both_a[10] -= 0.4e-12
    both_a[50] += 0.9e-12
    both_b = line.copy()
    both_b[10] += 0.9e-12
    both_b[50] -= 0.4e-12
    pp = [dtcchar.inl_pp(codes, d) * 1e12 for d in (both_a, both_b, high, low)]
    assert pp[0] == pytest.approx(1.3, abs=0.05)
    assert pp[1] == pytest.approx(1.3, abs=0.05)
    assert pp[0] > pp[2] > pp[3]


def test_fit_rejects_bad_input():
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.fit_gain([5], [1e-12])
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.fit_gain([1, 2, 3], [1e-12, 2e-12])
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.fit_gain([1, 2, 3], [1e-12, np.nan, 3e-12])


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("0 0 0 0\n1e-12 0.1 1e-12 nonsense\n")
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.read_waveforms(str(path))
    path.write_text("0 0 0\n1e-12 0.1 1e-12\n2e-12 0.2 2e-12\n")
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.read_waveforms(str(path))


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.read_waveforms(str(tmp_path / "absent.txt"))


def test_waveform_file_round_trip(tmp_path):
    path = tmp_path / "edges.txt"
    time = np.arange(5) * 1e-12
    np.savetxt(path, np.column_stack([time, time * 1e11, time, time * 2e11]))
    t, a, b = dtcchar.read_waveforms(str(path))
    assert b == pytest.approx(2 * a)


@pytest.mark.parametrize("log", [
    "Error: unknown subckt: dtc\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\nsimulation(s) aborted\n",
    "Note: Simulation executed from .control section\n",
])
def test_failed_run_is_reported(log):
    assert dtcchar.run_failure(log, 0, True) is not None


def test_finished_run_is_accepted():
    log = "Warning: singular matrix: check node n.x1.n3#t\nNote: Source stepping completed\nRUN_FINISHED\n"
    assert dtcchar.run_failure(log, 0, True) is None
    assert dtcchar.run_failure(log, 1, True) is not None
    assert dtcchar.run_failure(log, 0, False) is not None


def test_header_without_supply_raises(tmp_path):
    path = tmp_path / "header.sp"
    path.write_text(".include models.pm\n.param res_scale=1.0\n")
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.supply_from_header(str(path))
    path.write_text(".temp 25\n.param vdd=0.665 res_scale=1.2\n")
    assert dtcchar.supply_from_header(str(path)) == pytest.approx(0.665)


def test_codes_out_of_range_raise():
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.code_bits([0, 512])
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.code_bits([-1])


def test_code_changes_in_the_low_phase():
    codes = [0, 511, 0]
    bits = dtcchar.code_bits(codes)
    assert bits[0] == [0, 1, 0] and bits[8] == [0, 1, 0]
    pwl = np.array(dtcchar.code_pwl(bits[3], VDD).split(), dtype=float).reshape(-1, 2)
    rises = dtcchar.edge_times(len(codes))
    # the first change starts 0.3 ns after the falling edge before cycle 1 and ends 20 ps later
    start = rises[1] - PERIOD / 2 + dtcchar.CODE_LAG
    assert pwl[1] == pytest.approx([start, 0.0])
    assert pwl[2] == pytest.approx([start + dtcchar.CODE_EDGE, VDD])
    assert pwl[3][0] == pytest.approx(start + PERIOD)
    assert pwl[-1][1] == pytest.approx(0.0)
