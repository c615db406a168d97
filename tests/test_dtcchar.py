import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dtcchar  # noqa: E402

VDD = 0.7


def ramp(time, start, edge):
    return np.clip((time - start) / edge, 0, 1)


def synthetic(codes, delays, edge=12e-12, step=0.5e-12, gate_lag=8e-12, glitch_at=None, runt_at=None):
    """fref and a gated fref_d with the given rising-edge delays; fref_d falls just after fref."""
    rises, falls, stop = dtcchar.cycle_times(codes)
    time = np.arange(0, stop, step)
    fref = np.zeros_like(time)
    fref_d = np.zeros_like(time)
    all_delays = [delays[0]] * dtcchar.WARMUP_CYCLES + list(delays)
    for rise, fall, delay in zip(rises, falls, all_delays):
        # edges are placed so that their midpoints fall exactly on the intended times
        fref += ramp(time, rise - edge / 2, edge) - ramp(time, fall - edge / 2, edge)
        fref_d += ramp(time, rise + delay - edge / 2, edge) - ramp(time, fall + gate_lag - edge / 2, edge)
    if glitch_at is not None:
        fref_d += ramp(time, glitch_at, edge) - ramp(time, glitch_at + 30e-12, edge)
    if runt_at is not None:
        fref_d += 0.3 * (ramp(time, runt_at, edge) - ramp(time, runt_at + 30e-12, edge))
    return time, VDD * fref, VDD * fref_d, rises, falls


def measured(codes, delays, **options):
    time, fref, fref_d, rises, falls = synthetic(codes, delays, **options)
    return dtcchar.delays_from_waveforms(time, fref, fref_d, VDD, rises, falls)


def test_crossings_midpoint_both_directions():
    time = np.arange(0, 100e-12, 1e-12)
    wave = VDD * (ramp(time, 20.3e-12, 10e-12) - ramp(time, 60e-12, 10e-12))
    assert dtcchar.crossings(time, wave, VDD / 2, True) * 1e12 == pytest.approx([25.3], abs=1e-4)
    assert dtcchar.crossings(time, wave, VDD / 2, False) * 1e12 == pytest.approx([65.0], abs=1e-4)


def test_known_delays_are_recovered():
    codes = [0, 17, 300, 5, 130]
    delays = np.array([171.0e-12, 182.45e-12, 537.7e-12, 95.2e-12, 300.01e-12])
    # 0.01 ps catches a factor of 2, a half-step shift and the falling edge
    assert measured(codes, delays) * 1e12 == pytest.approx(delays * 1e12, abs=0.01)


def test_power_up_pulse_before_the_measured_cycles_is_ignored():
    delays = np.array([200e-12, 250e-12])
    got = measured([0, 40], delays, glitch_at=0.2e-9)
    assert got * 1e12 == pytest.approx(delays * 1e12, abs=0.01)


def test_falling_edge_is_not_taken_for_the_timing_edge():
    # a rising edge late in a long high phase, and falling edges 8 ps after fref falls
    delays = np.array([1.2e-9, 0.2e-9])
    assert measured([511, 0], delays) * 1e12 == pytest.approx(delays * 1e12, abs=0.01)


def test_inverted_output_raises():
    time, fref, fref_d, rises, falls = synthetic([0, 40], [200e-12, 250e-12])
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.delays_from_waveforms(time, fref, VDD - fref_d, VDD, rises, falls)


def test_extra_edge_in_low_phase_raises_and_counts():
    codes = [0, 40, 80]
    time, fref, fref_d, rises, falls = synthetic(codes, [200e-12, 250e-12, 300e-12])
    glitch = falls[dtcchar.WARMUP_CYCLES + 1] + 0.15e-9
    time, fref, fref_d, rises, falls = synthetic(codes, [200e-12, 250e-12, 300e-12], glitch_at=glitch)
    with pytest.raises(dtcchar.DtcCharError, match="edges"):
        dtcchar.delays_from_waveforms(time, fref, fref_d, VDD, rises, falls)
    assert dtcchar.glitches(time, fref, fref_d, VDD, rises, falls) == 2


def test_runt_in_low_phase_counts():
    codes = [0, 40, 80]
    _, _, _, rises, falls = synthetic(codes, [200e-12, 250e-12, 300e-12])
    runt = falls[dtcchar.WARMUP_CYCLES] + 0.15e-9
    time, fref, fref_d, rises, falls = synthetic(codes, [200e-12, 250e-12, 300e-12], runt_at=runt)
    assert dtcchar.glitches(time, fref, fref_d, VDD, rises, falls) == 1
    clean = synthetic(codes, [200e-12, 250e-12, 300e-12])
    assert dtcchar.glitches(clean[0], clean[1], clean[2], VDD, rises, falls) == 0


def test_delay_past_the_high_phase_raises():
    # code 0 gets the shortest high phase; a delay longer than it leaves no edge where expected
    high = dtcchar.GRID * np.ceil((dtcchar.DELAY_BASE + dtcchar.MARGIN) / dtcchar.GRID)
    assert measured([0, 0], [200e-12, high - 50e-12]) * 1e12 == pytest.approx([200, high * 1e12 - 50], abs=0.01)
    with pytest.raises(dtcchar.DtcCharError):
        measured([0, 0], [200e-12, high + 50e-12])


def test_missing_output_edge_raises():
    codes = [0, 40, 80]
    time, fref, fref_d, rises, falls = synthetic(codes, [200e-12, 250e-12, 300e-12])
    fref_d[time > rises[-1] - 0.1e-9] = 0
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.delays_from_waveforms(time, fref, fref_d, VDD, rises, falls)


def test_wrong_cycle_count_raises():
    codes = [0, 40, 80]
    time, fref, fref_d, rises, falls = synthetic(codes, [200e-12, 250e-12, 300e-12])
    more = dtcchar.cycle_times(codes + [80])
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.delays_from_waveforms(time, fref, fref_d, VDD, more[0], more[1])


def test_cycle_times_follow_the_code_on_the_grid():
    timing = dtcchar.Timing(0.3e-9, 1e-12, 0.1e-9)
    rises, falls, stop = dtcchar.cycle_times([0, 100, 20], timing)
    high = falls - rises
    low = rises[1:] - falls[:-1]
    # high for its own code and low for the next code, each with the margin, in whole grid steps
    wanted = np.array([0.4, 0.4, 0.4, 0.5, 0.42]) * 1e-9
    assert np.all(high >= wanted) and np.all(high < wanted + dtcchar.GRID)
    assert low == pytest.approx(high[1:])
    for t in np.concatenate([rises, falls]):
        assert t / dtcchar.GRID == pytest.approx(round(t / dtcchar.GRID), abs=1e-6)
    assert high[3] * 1e12 == pytest.approx(552)
    rises, falls, stop = dtcchar.cycle_times([0, 100], period=4e-9)
    assert np.diff(rises) == pytest.approx([4e-9] * 3)
    assert falls - rises == pytest.approx([2e-9] * 4)
    assert rises == pytest.approx(dtcchar.edge_times(4, 4e-9) - 2 * 4e-9)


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


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.6e}" for x in row) + "\n")


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("time v(fref) v(fref_d)\n0 0 0\n1e-12 0.1 nonsense\n")
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.read_waveforms(str(path))
    write_table(path, ["v(fref)"], [[k * 1e-12, 0.1] for k in range(20)])
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.read_waveforms(str(path))
    write_table(path, ["v(fref)", "v(fref_d)"], [[k * 1e-12, 0.1, 0.2] for k in range(20)])
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.read_waveforms(str(path), taps=True)
    # every tap but no split node
    names = dtcchar.vectors(True)[:2 + dtcchar.TAPS]
    write_table(path, names, [[k * 1e-12] + [0.1] * len(names) for k in range(20)])
    with pytest.raises(dtcchar.DtcCharError, match="xdut.p"):
        dtcchar.read_waveforms(str(path), taps=True)


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.read_waveforms(str(tmp_path / "absent.txt"))


def test_waveform_file_round_trip(tmp_path):
    path = tmp_path / "edges.txt"
    names = dtcchar.vectors(True)
    rows = [[k * 1e-12, 0.1 * k, 0.2 * k] + [0.01 * j for j in range(dtcchar.TAPS)] + [0.5] for k in range(20)]
    write_table(path, names, rows)
    time, fref, fref_d, taps, tree = dtcchar.read_waveforms(str(path), taps=True)
    assert fref_d == pytest.approx(2 * fref)
    assert taps.shape == (dtcchar.TAPS, 20)
    assert taps[5] == pytest.approx(0.05)
    assert tree == pytest.approx([0.5] * 20)
    assert dtcchar.read_waveforms(str(path))[3:] == (None, None)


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
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.cycle_times([])


def test_code_changes_in_the_low_phase():
    codes = [0, 511, 0]
    bits = dtcchar.code_bits(codes)
    assert bits[0] == [0, 1, 0] and bits[8] == [0, 1, 0]
    rises, falls, _ = dtcchar.cycle_times(codes)
    pwl = np.array(dtcchar.code_pwl(bits[3], VDD, falls).split(), dtype=float).reshape(-1, 2)
    # the first change starts CODE_LAG after the falling edge before cycle 1 and ends 20 ps later
    start = falls[dtcchar.WARMUP_CYCLES] + dtcchar.CODE_LAG
    assert pwl[1] == pytest.approx([start, 0.0])
    assert pwl[2] == pytest.approx([start + dtcchar.CODE_EDGE, VDD])
    assert pwl[3][0] == pytest.approx(falls[dtcchar.WARMUP_CYCLES + 1] + dtcchar.CODE_LAG)
    assert pwl[-1][1] == pytest.approx(0.0)
    # every change lies in a low phase, well before the next rising edge
    for t in pwl[1:, 0]:
        k = np.searchsorted(rises, t)
        assert falls[k - 1] < t and t + dtcchar.CODE_EDGE < rises[k] - 0.1e-9


def test_deck_needs_the_sampler(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dtc vdd vss fref code0 code1 code2 code3 code4 code5 code6 code7 code8 fref_d\n.ends\n")
    with pytest.raises(dtcchar.DtcCharError, match="sampler"):
        dtcchar.write_deck(str(header), str(netlist), str(tmp_path / "run"), [0, 1])
    netlist.write_text(netlist.read_text() + ".subckt sampler vdd vss ckv ckvb fref_d q ckr\n.ends\n")
    deck = Path(dtcchar.write_deck(str(header), str(netlist), str(tmp_path / "run"), [0, 1]))
    text = deck.read_text()
    assert "Xsampler vdd vss ckv ckvb fref_d q ckr sampler" in text
    assert "ckv dtcchar_inv fins=4" in text and "Cload" not in text


# tap arrivals and paths

TAP = 12e-12
TREE = 50e-12


def known_tree(c):
    # odd taps 0.4 ps slower and a bow over the line, which no sum of coarse bits gives
    return TREE + 0.4e-12 * (c % 2) + 0.02e-12 * c * (31 - c) / 31


def known_fine(f):
    # steps that grow along the group, 0.6 to 0.9 ps
    return 60e-12 + f * 0.6e-12 + 0.01e-12 * f * f


def known_delay(code, tap=TAP):
    return 20e-12 + code // 16 * tap + known_tree(code // 16) + known_fine(code % 16)


def line(codes, tap=TAP, fine_error=None, tree_error=None, late=None):
    """Arrivals, split node edges and delays of a known DTC; the errors add to one cycle's fine
    path or coarse part by its index, and late delays one cycle's whole edge."""
    codes = np.asarray(codes)
    count = len(codes)
    arrivals = 20e-12 + tap * np.tile(np.arange(dtcchar.TAPS), (count, 1))
    tree = arrivals[np.arange(count), codes // 16] + np.array([known_tree(c) for c in codes // 16])
    fine = np.array([known_fine(f) for f in codes % 16])
    for index, error in (tree_error or {}).items():
        tree[index] += error
    for index, error in (fine_error or {}).items():
        fine[index] += error
    if late is not None:
        index, shift = late
        arrivals[index] += shift
        tree[index] += shift
    return tree + fine, arrivals, tree


def test_split_plan_puts_a_code_on_every_tap():
    sequence = dtcchar.split_plan()
    assert len(sequence) == 35
    assert [c // 16 for c in sequence[:32]] == list(range(32))
    assert sequence[:3] == [0, 17, 34] and sequence[15:18] == [255, 271, 286] and sequence[31] == 496
    # fine f on taps f and 31 - f, whose lower coarse bits are complements
    for f in range(16):
        taps = [c // 16 for c in sequence[:32] if c % 16 == f]
        assert taps == [f, 31 - f]
        assert (taps[0] ^ taps[1]) & 15 == 15
    assert sequence[32:] == [15, 0, 511]


def test_parts_rebuild_every_code_of_a_known_dtc():
    sequence = dtcchar.split_plan()
    delays, arrivals, tree = line(sequence)
    parts = dtcchar.decompose(sequence, delays, arrivals, tree)
    rebuilt = np.array([dtcchar.parts_delay(c, parts) for c in range(512)])
    assert rebuilt * 1e12 == pytest.approx([known_delay(c) * 1e12 for c in range(512)], abs=1e-6)
    assert parts.split_error < 1e-18 and parts.line_spread < 1e-18
    # odd taps keep their own 0.4 ps, and the fine path its own steps
    assert (parts.coarse[7] - parts.coarse[6]) * 1e12 == pytest.approx(12 + 0.4 + 0.02 * (7 * 24 - 6 * 25) / 31)
    assert (parts.path[15] - parts.path[0]) * 1e12 == pytest.approx(15 * 0.6 + 2.25)
    assert parts.coarse[2] * 1e12 == pytest.approx((20e-12 + 2 * TAP + known_tree(2)) * 1e12)
    assert dtcchar.parts_delay(37, parts) * 1e12 == pytest.approx(known_delay(37) * 1e12)
    assert dtcchar.parts_delay(511, parts) - dtcchar.parts_delay(0, parts) == pytest.approx(
        known_delay(511) - known_delay(0), abs=1e-18)


@pytest.mark.parametrize("first, second, worst", [(0.15e-12, -0.3e-12, {119, 391}), (-0.3e-12, 0.15e-12, {187, 331})])
def test_split_error_picks_the_fine_path_farthest_from_its_other_tap(first, second, worst):
    # cycle 20 is code 331 (tap 20, fine 11) and cycle 7 is code 119 (tap 7, fine 7); each miss
    # shows on both taps of its fine code
    sequence = dtcchar.split_plan()
    delays, arrivals, tree = line(sequence, fine_error={20: first, 7: second})
    parts = dtcchar.decompose(sequence, delays, arrivals, tree)
    assert parts.split_error * 1e12 == pytest.approx(0.3)
    assert parts.worst in worst
    # the table holds the mean of the two taps
    assert (parts.path[7] - known_fine(7)) * 1e12 == pytest.approx(second * 1e12 / 2)
    assert (parts.path[11] - known_fine(11)) * 1e12 == pytest.approx(first * 1e12 / 2)


@pytest.mark.parametrize("cycle, code", [(32, 15), (34, 511)])
def test_split_error_sees_a_coarse_part_that_moves_with_the_fine_code(cycle, code):
    # code 15 on tap 0 (with codes 0 and 0), or code 511 on tap 31 (with code 496), 0.12 ps late
    sequence = dtcchar.split_plan()
    delays, arrivals, tree = line(sequence, tree_error={cycle: 0.12e-12})
    parts = dtcchar.decompose(sequence, delays, arrivals, tree)
    assert parts.split_error * 1e12 == pytest.approx(0.12)
    assert parts.worst == code


def test_split_error_sees_a_late_edge_and_the_line_spread():
    # the step back to 0 comes 0.3 ps late, through the line and the tree
    sequence = dtcchar.split_plan()
    delays, arrivals, tree = line(sequence, late=(33, 0.3e-12))
    parts = dtcchar.decompose(sequence, delays, arrivals, tree)
    assert parts.split_error * 1e12 == pytest.approx(0.3)
    assert parts.worst == 0
    assert parts.line_spread * 1e12 == pytest.approx(0.3)
    # a tap measured once carries its own coarse part, so only the line spread shows it
    delays, arrivals, tree = line(sequence, late=(5, 0.3e-12))
    parts = dtcchar.decompose(sequence, delays, arrivals, tree)
    assert parts.split_error < 1e-18
    assert parts.line_spread * 1e12 == pytest.approx(0.3)


def test_left_out_mean_of_the_rest_of_a_group():
    values = np.array([1.0, 2.0, 4.0, 8.0, 16.0])
    groups = np.array([0, 1, 0, 0, 2])
    assert dtcchar.left_out(values, groups, 0) == pytest.approx(6.0)
    assert dtcchar.left_out(values, groups, 3) == pytest.approx(2.5)
    # alone in its group, a value stands for itself
    assert dtcchar.left_out(values, groups, 1) == pytest.approx(2.0)
    assert dtcchar.left_out(values, groups, 4) == pytest.approx(16.0)


def test_decompose_rejects_missing_or_mismatched_input():
    sequence = dtcchar.split_plan()
    delays, arrivals, tree = line(sequence)
    keep = [k for k in range(len(sequence)) if k != 7]
    with pytest.raises(dtcchar.DtcCharError, match="taps or fine codes"):
        dtcchar.decompose([sequence[k] for k in keep], delays[keep], arrivals[keep], tree[keep])
    keep = [k for k, c in enumerate(sequence) if c % 16 != 3]
    with pytest.raises(dtcchar.DtcCharError, match="fine 3"):
        dtcchar.decompose([sequence[k] for k in keep], delays[keep], arrivals[keep], tree[keep])
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.decompose(sequence, delays[:-1], arrivals, tree)
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.decompose(sequence, delays, arrivals[:, :20], tree)
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.decompose(sequence, delays, arrivals, tree[:-1])
    with pytest.raises(dtcchar.DtcCharError, match="non-finite"):
        dtcchar.decompose(sequence, delays, arrivals, np.where(np.arange(35) == 3, np.nan, tree))
    # a split node edge after fref_d, or before its own tap
    late = tree.copy()
    late[4] = delays[4] + 1e-12
    with pytest.raises(dtcchar.DtcCharError, match="does not switch between"):
        dtcchar.decompose(sequence, delays, arrivals, late)
    early = tree.copy()
    early[9] = arrivals[9, 9] - 1e-12
    with pytest.raises(dtcchar.DtcCharError, match="does not switch between"):
        dtcchar.decompose(sequence, delays, arrivals, early)


def split_wave(time, rises, falls, arrivals, pulse=None):
    """The pre-driver output: high while fref is low, falling at each arrival."""
    wave = np.ones_like(time)
    for rise, fall, arrival in zip(rises, falls, arrivals):
        wave -= ramp(time, rise + arrival - 5e-12, 10e-12) - ramp(time, fall + arrival, 10e-12)
    if pulse is not None:
        wave -= ramp(time, pulse, 10e-12) - ramp(time, pulse + 40e-12, 10e-12)
    return VDD * wave


def test_split_arrivals_from_waveforms():
    codes = [0, 40, 300]
    rises, falls, stop = dtcchar.cycle_times(codes)
    time = np.arange(0, stop, 0.5e-12)
    arrivals = [100e-12, 100e-12, 133.3e-12, 171.1e-12, 402.25e-12]
    delays = np.array([200e-12, 250e-12, 500e-12])
    # a pulse in a low phase, as when a code change selects a tap the falling edge has not reached
    pulse = falls[dtcchar.WARMUP_CYCLES] + 0.1e-9
    wave = split_wave(time, rises, falls, arrivals, pulse)
    got = dtcchar.split_arrivals(time, wave, VDD, rises, delays)
    assert got * 1e12 == pytest.approx([133.3, 171.1, 402.25], abs=0.01)
    assert dtcchar.split_arrivals(time, wave, VDD, rises, delays[:2]) * 1e12 == pytest.approx([133.3, 171.1], abs=0.01)
    # the rising edges are the ends of the pulses, 5 ps after fref falls plus the arrival
    rising = dtcchar.split_arrivals(time, VDD - wave, VDD, rises, delays, rising=True)
    assert rising * 1e12 == pytest.approx([133.3, 171.1, 402.25], abs=0.01)


def test_split_arrivals_refuse_a_missing_or_doubled_edge():
    codes = [0, 40]
    rises, falls, stop = dtcchar.cycle_times(codes)
    time = np.arange(0, stop, 0.5e-12)
    arrivals = [100e-12, 100e-12, 130e-12, 170e-12]
    delays = np.array([200e-12, 250e-12])
    # the split node falls after fref_d in the last cycle
    wave = split_wave(time, rises, falls, arrivals[:3] + [260e-12])
    with pytest.raises(dtcchar.DtcCharError, match="switches 0 times"):
        dtcchar.split_arrivals(time, wave, VDD, rises, delays)
    # a second fall before fref_d
    wave = split_wave(time, rises, falls, arrivals, rises[2] + 60e-12)
    with pytest.raises(dtcchar.DtcCharError, match="switches 2 times"):
        dtcchar.split_arrivals(time, wave, VDD, rises, delays)
    # the wrong sense
    with pytest.raises(dtcchar.DtcCharError, match="switches 0 times"):
        dtcchar.split_arrivals(time, VDD - split_wave(time, rises, falls, arrivals), VDD, rises, delays)
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.split_arrivals(time, split_wave(time, rises, falls, arrivals), VDD, rises, np.ones(3) * 1e-10)


def test_tap_arrivals_from_waveforms():
    step = 0.5e-12
    codes = [0, 40]
    rises, falls, stop = dtcchar.cycle_times(codes)
    time = np.arange(0, stop, step)
    taps = []
    for j in range(dtcchar.TAPS):
        wave = np.zeros_like(time)
        for rise, fall in zip(rises, falls):
            wave += ramp(time, rise + 20e-12 + j * TAP - 6e-12, 12e-12) - ramp(time, fall + 20e-12 + j * TAP, 12e-12)
        taps.append(VDD * wave)
    arrivals = dtcchar.tap_arrivals(time, taps, VDD, rises)
    assert arrivals.shape == (2, dtcchar.TAPS)
    assert arrivals[1, 31] * 1e12 == pytest.approx(20 + 31 * 12, abs=0.01)
    taps[7] = taps[8].copy()
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.tap_arrivals(time, taps, VDD, rises)


def test_tap_arrivals_of_the_first_cycles_only():
    # the run ends before the far taps rise in its last cycle, which is measured for its delay alone
    step = 0.5e-12
    codes = [0, 40, 0]
    rises, falls, stop = dtcchar.cycle_times(codes)
    time = np.arange(0, rises[-1] + 0.2e-9, step)
    taps = []
    for j in range(dtcchar.TAPS):
        wave = np.zeros_like(time)
        for rise, fall in zip(rises, falls):
            wave += ramp(time, rise + 20e-12 + j * TAP, 12e-12) - ramp(time, fall + 20e-12 + j * TAP, 12e-12)
        taps.append(VDD * wave)
    with pytest.raises(dtcchar.DtcCharError):
        dtcchar.tap_arrivals(time, taps, VDD, rises)
    arrivals = dtcchar.tap_arrivals(time, taps, VDD, rises, cycles=2)
    assert arrivals.shape == (2, dtcchar.TAPS)
    assert arrivals[1, 0] * 1e12 == pytest.approx(26, abs=0.01)


@pytest.mark.parametrize("positive", [True, False])
def test_dco_edges_stop_while_fref_is_high(positive):
    rises, falls, stop = dtcchar.cycle_times([0, 300, 5, 150])
    points = np.array(dtcchar.dco_pwl(rises, falls, VDD, positive).split(), dtype=float).reshape(-1, 2)
    time = np.linspace(0, stop, 20001)
    wave = np.interp(time, points[:, 0], points[:, 1])
    steady = VDD if positive else 0.0
    for rise, fall in zip(rises, falls):
        during = (time >= rise) & (time <= fall)
        assert wave[during] == pytest.approx(steady)
    # the clock runs in the low phases, with edges on the grid a half DCO period apart
    low = (time > falls[0]) & (time < rises[1])
    assert np.ptp(wave[low]) == pytest.approx(VDD)
    starts = points[1:-1:2, 0]
    assert np.all(np.abs(starts / dtcchar.GRID - np.round(starts / dtcchar.GRID)) < 1e-6)


def test_fitted_timing_scales_the_measured_delay_and_gain():
    timing = dtcchar.fitted_timing(150e-12, 0.8e-12)
    assert timing.base == pytest.approx(172.5e-12)
    assert timing.slope == pytest.approx(0.92e-12)
    assert timing.margin == pytest.approx(40e-12)


def test_fitted_timing_cycles_hold_the_longer_code_longer():
    timing = dtcchar.fitted_timing(150e-12, 0.8e-12)
    rises, falls, _ = dtcchar.cycle_times([0, 255], timing)
    highs = falls - rises
    assert highs[-1] > highs[-2] + 150e-12
    assert highs[-1] >= 150e-12 + 255 * 0.8e-12


@pytest.mark.parametrize("delay0, slope", [(0.0, 1e-12), (150e-12, -1e-12), (float("nan"), 1e-12), (1e-10, None)])
def test_fitted_timing_refuses_a_garbled_measurement(delay0, slope):
    with pytest.raises((dtcchar.DtcCharError, TypeError)):
        dtcchar.fitted_timing(delay0, slope)
