import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform  # noqa: E402
import looptiming as lt  # noqa: E402
import cycles  # noqa: E402

VDD = 0.7


def test_count_errors_against_dco_edges():
    edges = np.array([22, 22, 22, 23, 22, 22, 22, 22, 23, 22])
    assert lt.count_errors(edges, edges, 22.125) == 0
    wrong = edges.copy()
    wrong[3] = 22
    wrong[6] = 24
    assert lt.count_errors(wrong, edges, 22.125) == 2


def test_count_errors_refuses_a_loop_out_of_lock():
    with pytest.raises(waveform.EdgeError):
        lt.count_errors([22, 21, 22], [22, 21, 22], 22.125)
    # every count legal but the sum a whole edge a cycle fast
    with pytest.raises(waveform.EdgeError):
        lt.count_errors([23] * 8, [23] * 8, 22.125)
    with pytest.raises(waveform.EdgeError):
        lt.count_errors([22, 22], [22], 22.125)


def test_count_increments_wrap_and_edges_between_samples():
    assert lt.count_increments([60, 18, 40, 63]).tolist() == [22, 22, 23]
    dco = np.arange(0, 100) * 1.0
    assert lt.dco_edges_between(dco, [0.5, 22.5, 45.5]).tolist() == [22, 23]
    # an edge exactly at the later sample counts in that cycle
    assert lt.dco_edges_between(dco, [0.5, 23.0]).tolist() == [23]


def test_sign_errors_against_the_decision_point():
    errors = np.array([11.5, 11.2, 10.9, 3.1, 2.0]) * 1e-12
    # late of the 7.75 ps decision point means q = 0, early means q = 1
    right = np.array([0, 0, 0, 1, 1])
    assert lt.sign_errors(errors, right, 7.75e-12, 1e-12) == 0
    assert lt.sign_errors(errors, 1 - right, 7.75e-12, 1e-12) == 5
    assert lt.sign_errors(errors, np.array([0, 1, 0, 1, 1]), 7.75e-12, 1e-12) == 1
    # against zero the last two read as wrong, so the offset matters
    assert lt.sign_errors(errors, right, np.zeros(5), 1e-12) == 2


def test_sign_errors_refuses_ambiguous_or_garbled_decisions():
    errors = np.array([11.5, 8.2]) * 1e-12
    with pytest.raises(waveform.EdgeError):
        lt.sign_errors(errors, [0, 0], 7.75e-12, 1e-12)
    with pytest.raises(waveform.EdgeError):
        lt.sign_errors(np.array([11.5, 3.0]) * 1e-12, [0, 2], 7.75e-12, 1e-12)
    with pytest.raises(waveform.EdgeError):
        lt.sign_errors(errors, [0], 7.75e-12, 1e-12)


def test_levels_at():
    time = np.array([0, 1, 2, 3.0])
    value = np.array([0, 0.7, 0.7, 0])
    assert lt.levels_at(time, value, [0.25, 0.75, 2.9], VDD).tolist() == [0, 1, 0]
    with pytest.raises(waveform.EdgeError):
        lt.levels_at(time, value, [4.0], VDD)


def gated_clock(time, period, stop, edge=10e-12, runt=None):
    """Clock rising at k period + period/4, held low from stop on; optional runt (start, width)."""
    phase = np.mod(time - period / 4, period)
    value = VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))
    value[time >= stop] = 0
    if runt is not None:
        value[(time >= runt[0]) & (time < runt[0] + runt[1])] = VDD
    return value


def test_min_pulse_finds_a_clipped_pulse_high_or_low():
    period = 180e-12
    time = np.arange(0, 3e-9, 0.25e-12)
    rise = period / 4 + 8 * period
    clean = gated_clock(time, period, rise + 140e-12)
    assert lt.min_pulse_pct(time, clean, VDD, period) == pytest.approx(50, abs=0.5)
    # gate closes 30 ps after the midpoint of a rising edge: a 30 ps high pulse
    clipped = gated_clock(time, period, rise + 5e-12 + 30e-12)
    assert lt.min_pulse_pct(time, clipped, VDD, period) == pytest.approx(100 * 30 / 180, abs=1)
    # a 20 ps high runt inside a low phase
    runt = gated_clock(time, period, 3e-9, runt=(rise + 120e-12, 20e-12))
    assert lt.min_pulse_pct(time, runt, VDD, period) == pytest.approx(100 * 20 / 180, abs=1)
    with pytest.raises(waveform.EdgeError):
        lt.min_pulse_pct(time, np.zeros_like(time), VDD, period)


def test_lor_cycles_takes_the_later_of_flag_and_gate_in_both_orders():
    assert lt.lor_cycles(100e-9, 110e-9, 112e-9, 4e-9) == pytest.approx(3.0)
    assert lt.lor_cycles(100e-9, 112e-9, 110e-9, 4e-9) == pytest.approx(3.0)
    with pytest.raises(waveform.EdgeError):
        lt.lor_cycles(100e-9, None, 110e-9, 4e-9)
    with pytest.raises(waveform.EdgeError):
        lt.lor_cycles(100e-9, 110e-9, None, 4e-9)
    with pytest.raises(waveform.EdgeError):
        lt.lor_cycles(100e-9, 90e-9, 110e-9, 4e-9)


def test_flag_and_gate_on_a_synthetic_stop():
    period = 180e-12
    time = np.arange(0, 30e-9, 1e-12)
    last = 5e-9
    stop = 14e-9
    ckout = gated_clock(time, period, stop)
    lor = VDD * np.clip((time - 13e-9) / 20e-12, 0, 1)
    gate = lt.gate_time(time, ckout, VDD, last, 8 * period)
    assert stop - period / 2 < gate < stop
    assert lt.flag_time(time, lor, VDD, last) == pytest.approx(13.01e-9, abs=1e-12)
    assert lt.lor_cycles(last, lt.flag_time(time, lor, VDD, last), gate, 4e-9) == pytest.approx((gate - last) / 4e-9)
    # never gated, never flagged
    assert lt.gate_time(time, gated_clock(time, period, 40e-9), VDD, last, 8 * period) is None
    assert lt.flag_time(time, np.zeros_like(time), VDD, last) is None
    # a flag that falls after the reference stops is not a rise
    assert lt.flag_time(time, VDD - lor, VDD, last) is None


def test_tracking_acq_clears_only_the_gear_field():
    source = "  parameter int ACQ_RESET    = 32'h1028_01A0,  // reversals, gear, ki, kp\n"
    assert cycles.tracking_acq(source) == 0x100801A0


def test_tracking_acq_of_the_logic_top_keeps_the_gains():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "sesdtc_logic.sv").read_text()
    value = cycles.tracking_acq(text)
    assert (value >> 20) & 3 == 0 and value & 0x3FF != 0


def test_tracking_acq_refuses_a_logic_without_the_parameter():
    with pytest.raises(cycles.BenchError):
        cycles.tracking_acq("module x; endmodule\n")
