import sys
from pathlib import Path
from types import SimpleNamespace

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


def test_fraction_period_of_the_fcw():
    assert lt.fraction_period(22 * 1024 + 128) == 8
    assert lt.fraction_period(21 * 1024 + 4) == 256
    assert lt.fraction_period(22 * 1024) == 1
    assert lt.fraction_period(22 * 1024 + 512) == 2
    with pytest.raises(waveform.EdgeError):
        lt.fraction_period(0)


# The DTC code cycles with period 8 at FCW 22.125; its INL gives each code its own delay.
CODES = np.array([0, 29, 57, 86, 114, 143, 171, 200, 0, 29])
INL = np.array([0.0, 0.6, -0.3, 0.2, -0.45, 0.35, 0.1, -0.2]) * 1e-12


def start(first, slope, codes=CODES):
    """Timing errors from first, moving by slope a cycle, with the DTC's delay at each code on top."""
    pattern = INL[np.searchsorted(np.unique(CODES), codes) % INL.size]
    return first + slope * np.arange(codes.size) + pattern


def test_same_code_pairs():
    assert lt.same_code_pairs(CODES, 8).tolist() == [0, 1]
    assert lt.same_code_pairs([5, 7, 5, 7, 6], 2).tolist() == [0, 1]
    assert lt.same_code_pairs([7, 5, 7, 6, 6], 2).tolist() == [0]
    with pytest.raises(waveform.EdgeError):
        lt.same_code_pairs([5, 6, 7, 8], 2)
    with pytest.raises(waveform.EdgeError):
        lt.same_code_pairs(["5", "x", "5"], 2)
    with pytest.raises(waveform.EdgeError):
        lt.same_code_pairs([5.5, 6, 5.5], 2)


def test_correction_change_takes_pairs_at_one_code():
    errors = start(4e-12, -0.06e-12)
    assert lt.correction_change(errors, CODES, 8) == pytest.approx(-0.48e-12, abs=1e-17)
    # first to last alone would read the INL, here a rise for a falling error
    assert errors[-1] - errors[0] > 0
    # a pair whose code moved is left out
    moved = CODES.copy()
    moved[9] = 30
    assert lt.correction_change(errors, moved, 8) == pytest.approx(errors[8] - errors[0])


def test_correction_change_refuses_garbled_codes_or_errors():
    errors = start(4e-12, -0.06e-12)
    with pytest.raises(waveform.EdgeError):
        lt.correction_change(errors, np.arange(10) * 40, 8)
    with pytest.raises(waveform.EdgeError):
        lt.correction_change(errors[:9], CODES, 8)
    with pytest.raises(waveform.EdgeError):
        lt.correction_change(errors, CODES, 10)
    with pytest.raises(waveform.EdgeError):
        lt.correction_change(errors, np.where(CODES == 29, 512, CODES), 8)
    with pytest.raises(waveform.EdgeError):
        lt.correction_change(np.where(CODES == 57, np.nan, errors), CODES, 8)


def test_correction_difference_in_both_polarities():
    late, early = np.zeros(10, int), np.ones(10, int)
    asks = [lt.correction_ask(q, CODES, 8) for q in (late, early)]
    # right: late with q = 0 gets earlier, early with q = 1 gets later
    right = [lt.correction_change(start(4e-12, -0.06e-12), CODES, 8),
             lt.correction_change(start(-4e-12, 0.06e-12), CODES, 8)]
    assert lt.correction_difference_errors(*right, *asks, 0.1e-12) == 0
    # pb inverted: late with q = 0 and the error growing, early with q = 1 and it falling
    inverted = [lt.correction_change(start(4e-12, 0.06e-12), CODES, 8),
                lt.correction_change(start(-4e-12, -0.06e-12), CODES, 8)]
    assert lt.correction_difference_errors(*inverted, *asks, 0.1e-12) == 1


def test_correction_ask_nets_the_acting_decisions():
    # one wrong decision in eight still asks for a falling error on balance
    assert lt.correction_ask(np.array([0, 0, 1, 0, 0, 0, 0, 0, 0, 1]), CODES, 8) < 0
    # the last decision acts on no pair, so flipping it changes nothing
    assert lt.correction_ask(np.r_[np.zeros(9, int), 1], CODES, 8) == lt.correction_ask(np.zeros(10, int), CODES, 8)
    # decisions of the pairs' cycles four each way ask for nothing
    assert lt.correction_ask(np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1]), CODES, 8) == 0
    with pytest.raises(waveform.EdgeError):
        lt.correction_ask(np.zeros(9, int), CODES, 8)


def test_against_decisions_reports_one_start():
    assert lt.against_decisions(-0.5e-12, -16) is False
    assert lt.against_decisions(0.5e-12, -16) is True
    assert lt.against_decisions(-0.5e-12, 16) is True
    assert lt.against_decisions(0.5e-12, 16) is False
    assert lt.against_decisions(0.5e-12, 0) is False
    with pytest.raises(waveform.EdgeError):
        lt.against_decisions(float("nan"), 16)


def test_two_starts_with_a_residual_frequency_error():
    residual, kick = 0.03e-12, 0.06e-12
    asks = [lt.correction_ask(q, CODES, 8) for q in (np.zeros(10, int), np.ones(10, int))]

    def changes(late_slope, early_slope):
        return [lt.correction_change(start(4e-12, late_slope), CODES, 8),
                lt.correction_change(start(-4e-12, early_slope), CODES, 8)]

    # a residual of half the kick's phase rate moves both starts the same way
    assert lt.correction_difference_errors(*changes(residual - kick, residual + kick), *asks, 0.1e-12) == 0
    assert lt.correction_difference_errors(*changes(residual + kick, residual - kick), *asks, 0.1e-12) == 1
    # a residual larger than the kick turns one start's own change, and the difference stays right
    large = changes(2 * kick - kick, 2 * kick + kick)
    assert lt.against_decisions(large[0], asks[0]) and not lt.against_decisions(large[1], asks[1])
    assert lt.correction_difference_errors(*large, *asks, 0.1e-12) == 0


def test_correction_split_in_both_orders():
    correction, drift = lt.correction_split(-0.24e-12, 0.72e-12)
    assert correction == pytest.approx(0.48e-12) and drift == pytest.approx(0.24e-12)
    correction, drift = lt.correction_split(0.72e-12, -0.24e-12)
    assert correction == pytest.approx(-0.48e-12) and drift == pytest.approx(0.24e-12)
    with pytest.raises(waveform.EdgeError):
        lt.correction_split(float("nan"), 0.5e-12)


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


def loop_deck(**options):
    corner = SimpleNamespace(vdd=VDD, header="header.sp", netlist="cells.sp")
    codes = {node: 0 for node in cycles.loop.CODE_NODES}
    return cycles.loop.deck_text(corner, {}, None, [12e-9], 20e-9, 3.6e-12, ["ckv"], codes=codes, **options)


def test_deck_starts_the_sub_node_and_releases_reset_when_asked():
    deck = loop_deck(release_at=8e-9, initial=cycles.start_levels(VDD))
    lines = deck.splitlines()
    reset = [line for line in lines if line.startswith("Vrst ")]
    assert reset == [f"Vrst rst_source 0 pwl(0 {VDD} 5e-12 {VDD} 15e-12 0 8e-09 0 8.02e-09 {VDD})"]
    ic = lines.index(f".ic v(xdco.sub)={cycles.SUB_START * VDD:.4g}")
    assert lines[ic + 1] == f".ic v(xdco.vmid)={cycles.BIAS_START * VDD:.4g}"
    # the plates at vdd/2, the second sub-node and its divider at 0.15 vdd
    assert lines[ic + 2:ic + 5] == [f".ic v(xdco.vplate)={0.5 * VDD:.4g}", f".ic v(xdco.vsub2)={0.15 * VDD:.4g}",
                                    f".ic v(xdco.sub2)={0.15 * VDD:.4g}"]
    assert lines[ic + 5].startswith(".tran ")
    assert "2.4e-08" not in deck and lines.count(lines[ic]) == 1
    held = [line for line in loop_deck(release_reset=False, initial=cycles.start_levels(VDD)).splitlines()
            if line.startswith("Vrst ")]
    assert held == [f"Vrst rst_source 0 pwl(0 {VDD} 5e-12 {VDD} 15e-12 0)"]


def test_deck_without_start_levels_has_no_ic_and_the_plan_release():
    deck = loop_deck()
    assert ".ic " not in deck
    assert " 2.4e-08 0 2.402e-08 " in deck.split("Vrst")[1].split("\n")[0]


def test_free_run_window_lies_between_reset_release_and_the_first_edge():
    assert cycles.PLAN.reset_release <= cycles.FREQUENCY_WINDOW[0] < cycles.FREQUENCY_WINDOW[1]
    assert cycles.FREQUENCY_WINDOW[1] <= cycles.PLAN.first_edge < cycles.PLAN.first_edge + cycles.FREE_RUN_END


def test_reference_plan_steps_later_from_the_step():
    edges = cycles.reference_plan(12e-9, 12, 22)
    assert edges.size == 22
    assert np.diff(edges)[:11] == pytest.approx(np.full(11, 4e-9), abs=1e-18)
    assert edges[12] - edges[11] == pytest.approx(4e-9 + cycles.PHASE_STEP, abs=1e-18)
    assert edges[21] - edges[12] == pytest.approx(9 * 4e-9, abs=1e-18)


def test_correction_difference_with_a_drift_larger_than_the_correction():
    # both starts drift -1.06 ps over eight cycles, the correction moves them 0.57 ps apart each way
    drift, correction = -1.06e-12, 0.57e-12
    late, early = drift - correction, drift + correction
    assert early < 0  # the early start's own change goes against its decisions
    assert lt.correction_difference_errors(late, early, -8, 8, 0.1e-12) == 0
    # the same drift with the correction inverted must count
    assert lt.correction_difference_errors(drift + correction, drift - correction, -8, 8, 0.1e-12) == 1
    # and so with the drift the other way
    assert lt.correction_difference_errors(1.06e-12 - correction, 1.06e-12 + correction, -8, 8, 0.1e-12) == 0
    assert lt.correction_difference_errors(1.06e-12 + correction, 1.06e-12 - correction, -8, 8, 0.1e-12) == 1


def test_correction_difference_from_the_logged_errors():
    late_q, early_q = np.zeros(10, int), np.ones(10, int)
    residual, kick = -0.13e-12, 0.07e-12
    late = start(6e-12, residual - kick)
    early = start(-6e-12, residual + kick)
    changes = [lt.correction_change(errors, CODES, 8) for errors in (late, early)]
    asks = [lt.correction_ask(q, CODES, 8) for q in (late_q, early_q)]
    assert asks == [-16, 16]
    assert lt.correction_difference_errors(*changes, *asks, 0.1e-12) == 0
    # the early start alone goes against its decisions
    assert lt.against_decisions(changes[1], asks[1])
    inverted = [lt.correction_change(start(6e-12, residual + kick), CODES, 8),
                lt.correction_change(start(-6e-12, residual - kick), CODES, 8)]
    assert lt.correction_difference_errors(*inverted, *asks, 0.1e-12) == 1


def test_correction_difference_refuses_undecided_or_garbled_input():
    with pytest.raises(waveform.EdgeError):
        lt.correction_difference_errors(-1.0e-12, -0.95e-12, -8, 8, 0.1e-12)
    with pytest.raises(waveform.EdgeError):
        lt.correction_difference_errors(float("nan"), 0.5e-12, -8, 8, 0.1e-12)
    # starts whose decisions do not ask a fall and a rise
    with pytest.raises(waveform.EdgeError):
        lt.correction_difference_errors(-1e-12, 1e-12, 8, -8, 0.1e-12)
    with pytest.raises(waveform.EdgeError):
        lt.correction_difference_errors(-1e-12, 1e-12, 0, 8, 0.1e-12)
    with pytest.raises(waveform.EdgeError):
        lt.correction_ask([0, 1, 2, 0, 1, 0, 1, 0, 1, 0], CODES, 8)


def test_side_crossings_of_each_start():
    distance = np.array([6.0, 4.1, 2.2, 1.3, 0.4, -0.5]) * 1e-12
    assert lt.side_crossings(distance, True, 1e-12).tolist() == [4, 5]
    assert lt.side_crossings(-distance, False, 1e-12).tolist() == [4, 5]
    assert lt.side_crossings(distance[:4], True, 1e-12).size == 0
    # a late start judged as an early one is wrong on every cycle
    assert lt.side_crossings(distance, False, 1e-12).tolist() == [0, 1, 2, 3, 4, 5]
    with pytest.raises(waveform.EdgeError):
        lt.side_crossings([1e-12, float("nan")], True, 1e-12)


def test_predicted_change_from_the_codes():
    # fine steps of 10 kHz, pb swing 2 kHz a prop unit, prop 100 with pb high: 200 kHz over fine 7000
    fines = np.full(10, 7000)
    props = np.full(10, 100)
    late = lt.predicted_change(fines, props, np.ones(10, int), CODES, 8, 10e3, 2e3, 5.5e9, 4e-9)
    early = lt.predicted_change(fines, props, np.zeros(10, int), CODES, 8, 10e3, 2e3, 5.5e9, 4e-9)
    # 200 kHz faster for eight 4 ns cycles: 8 x 200e3 x 4e-9 / 5.5e9 = 1.164 ps earlier
    assert late - early == pytest.approx(-8 * 200e3 * 4e-9 / 5.5e9, rel=1e-9)
    # a fine code one higher from the fifth cycle on counts half in the cycle where it changes
    ramp = fines + (np.arange(10) >= 4)
    change = lt.predicted_change(ramp, props, np.zeros(10, int), CODES, 8, 10e3, 2e3, 5.5e9, 4e-9)
    assert change - early == pytest.approx(-(3.5 + 4.5) / 2 * 10e3 * 4e-9 / 5.5e9, rel=1e-9)
    with pytest.raises(waveform.EdgeError):
        lt.predicted_change(fines, props, np.full(10, 2), CODES, 8, 10e3, 2e3, 5.5e9, 4e-9)
    with pytest.raises(waveform.EdgeError):
        lt.predicted_change(fines[:9], props, np.zeros(10), CODES, 8, 10e3, 2e3, 5.5e9, 4e-9)


def held_run(frequency, sent, start=0.0):
    return start + np.arange(0, sent[-1] * frequency + 2) / frequency


def test_held_frequency_takes_the_longest_run_of_held_codes():
    sent = 12e-9 + 4e-9 * np.arange(7)
    fines = np.array([7000, 7001, 7001, 7001, 7001, 7002, 7002])
    props = np.full(7, 100)
    pbs = np.array([0, 1, 1, 1, 1, 1, 1])
    # 5.5 GHz at fine 0 with pb low, 10 kHz a fine code, 2 kHz a prop unit with pb high
    dco = held_run(5.5e9 + 7001 * 10e3 + 100 * 2e3, sent)
    base, first, last, held = lt.held_frequency(sent, dco, fines, props, pbs, 10e3, 2e3)
    assert (first, last, held) == (1, 4, (7001, 100, 1))
    assert base == pytest.approx(5.5e9, abs=1)
    # with pb low the swing is not taken off
    dco = held_run(5.5e9 + 7001 * 10e3, sent)
    base, *_ = lt.held_frequency(sent, dco, fines, props, 1 - pbs, 10e3, 2e3)
    assert base == pytest.approx(5.5e9, abs=1)


def test_held_frequency_refuses_short_runs_or_garbled_codes():
    sent = 12e-9 + 4e-9 * np.arange(5)
    dco = held_run(5.5e9, sent)
    with pytest.raises(waveform.EdgeError):
        lt.held_frequency(sent, dco, [1, 2, 3, 3, 4], np.zeros(5), np.zeros(5), 10e3, 2e3)
    with pytest.raises(waveform.EdgeError):
        lt.held_frequency(sent, dco, np.ones(4), np.zeros(5), np.zeros(5), 10e3, 2e3)
    with pytest.raises(waveform.EdgeError):
        lt.held_frequency(sent, dco, np.ones(5), np.zeros(5), np.full(5, 3), 10e3, 2e3)
    with pytest.raises(waveform.EdgeError):
        lt.held_frequency(sent, dco, np.ones(5), np.zeros(5), np.zeros(5), -10e3, 2e3)


def test_shifted_error_follows_the_fine_correction():
    presets = SimpleNamespace(k_fine=10e3)
    # three codes faster from the enable to the first edge: the DCO edge comes earlier
    moved = cycles.shifted_error(2e-12, 3, presets, 5.5e9)
    assert moved == pytest.approx(2e-12 - (cycles.PLAN.first_edge - cycles.loop.ENABLE_AT) * 30e3 / 5.5e9)
    assert cycles.shifted_error(2e-12, 0, presets, 5.5e9) == 2e-12


def test_bus_levels_bit_zero_first():
    time = np.array([0, 1, 2, 3.0])
    vectors = {"v(code0)": np.array([0, 0.7, 0.7, 0]), "v(code1)": np.array([0.7, 0.7, 0, 0]),
               "v(code2)": np.zeros(4)}
    assert lt.bus_levels(time, vectors, "code", 3, [0.25, 0.9, 2.9], VDD).tolist() == [2, 3, 0]
    with pytest.raises(KeyError):
        lt.bus_levels(time, vectors, "code", 4, [0.25], VDD)
    with pytest.raises(waveform.EdgeError):
        lt.bus_levels(time, vectors, "code", 3, [4.0], VDD)
