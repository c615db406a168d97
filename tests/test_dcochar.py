import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dcochar  # noqa: E402


def sine(frequency, duration=3e-9, step=1e-12, phase=0.3, swing=0.7):
    time = np.arange(0, duration, step)
    return time, swing / 2 * (1 + np.sin(2 * np.pi * frequency * time + phase))


# crossings and frequency

def test_frequency_of_a_sine_to_a_ppm():
    time, value = sine(5.5e9)
    edges = dcochar.crossings(time, value, 0.35)
    assert dcochar.frequency(edges) == pytest.approx(5.5e9, rel=1e-6)


def test_cubic_crossing_beats_the_grid():
    # a coarse, uneven grid: linear interpolation would be off by far more than 1e-6
    time = np.cumsum(np.tile([1.7e-12, 2.9e-12, 2.3e-12], 1500))
    value = 0.35 * (1 + np.sin(2 * np.pi * 4.1e9 * time))
    edges = dcochar.crossings(time, value, 0.35)
    periods = np.diff(edges)
    assert np.max(np.abs(periods * 4.1e9 - 1)) < 2e-5


def test_crossings_are_rising_edges_only():
    time, value = sine(1e9, duration=5e-9, phase=0.0)
    edges = dcochar.crossings(time, value, 0.35)
    # sin(2 pi f t) rises through its mid level at t = 0, 1, 2 ... ns; t = 0 is not armed yet
    assert edges == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9], abs=1e-15)


def test_falling_signal_is_not_counted_as_rising():
    time, value = sine(1e9, duration=5e-9, phase=0.0)
    # the original's falling edges, half a period from its rising ones
    edges = dcochar.crossings(time, 0.7 - value, 0.35)
    assert edges == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], abs=1e-15)


def test_ringing_near_the_level_gives_one_edge():
    time = np.linspace(0, 1e-9, 1001)
    value = np.where(time < 0.5e-9, 0.0, 0.7)
    value[500:520] = 0.35 + 0.02 * np.sin(np.arange(20))
    edges = dcochar.crossings(time, value, 0.35)
    assert edges.size == 1


def test_frequency_uses_every_edge():
    edges = 1e-9 + np.arange(20) / 5e9
    edges[::2] += 2e-12
    # alternating offsets average out in the fit but not in the first-to-last span
    assert dcochar.frequency(edges) == pytest.approx(5e9, rel=1e-4)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 2e-9, 2e-9, 3e-9], [1e-9, 2e-9, 3e-9, 5e-9, 6e-9]])
def test_frequency_refuses_short_or_broken_edge_lists(edges):
    with pytest.raises(dcochar.EdgeError):
        dcochar.frequency(edges)


def test_crossings_refuse_garbled_waveforms():
    time, value = sine(5e9)
    with pytest.raises(dcochar.EdgeError):
        dcochar.crossings(time[:-1], value, 0.35)
    with pytest.raises(dcochar.EdgeError):
        dcochar.crossings(time[::-1], value, 0.35)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(dcochar.EdgeError):
        dcochar.crossings(time, broken, 0.35)


# band overlap and step

def test_overlap_of_evenly_stepped_bands():
    fmin = 5e9 * 1.01 ** np.arange(8)
    fmax = fmin * 1.03
    # each band spans 3%, the next starts 1% higher: (1.03 - 1.01) / 0.03
    assert dcochar.overlap_pct(fmin, fmax) == pytest.approx(100 * 0.02 / 0.03, rel=1e-9)


def test_overlap_takes_the_worst_pair_in_either_order():
    # worst pair first, then worst pair last; both 20%, the other pair 50%
    first = dcochar.overlap_pct(np.array([5.00, 5.08, 5.13]) * 1e9, np.array([5.10, 5.18, 5.23]) * 1e9)
    last = dcochar.overlap_pct(np.array([5.00, 5.05, 5.13]) * 1e9, np.array([5.10, 5.15, 5.23]) * 1e9)
    assert first == pytest.approx(20.0)
    assert last == pytest.approx(20.0)


def test_overlap_sorts_bands_by_frequency():
    fmin = np.array([5.10e9, 5.00e9, 5.05e9])
    fmax = np.array([5.20e9, 5.08e9, 5.13e9])
    # sorted: (5.00, 5.08), (5.05, 5.13), (5.10, 5.20)
    expected = min((5.08 - 5.05) / 0.08, (5.13 - 5.10) / 0.08)
    assert dcochar.overlap_pct(fmin, fmax) == pytest.approx(100 * expected)


def test_gap_between_bands_is_negative_overlap():
    assert dcochar.overlap_pct([5.0e9, 5.2e9], [5.1e9, 5.3e9]) == pytest.approx(-100.0)


@pytest.mark.parametrize("fmin, fmax", [
    ([5.0e9], [5.1e9]),
    ([5.0e9, 5.1e9], [5.1e9]),
    ([5.0e9, 5.1e9], [4.9e9, 5.2e9]),
    ([5.0e9, np.nan], [5.1e9, 5.2e9]),
])
def test_overlap_refuses_bad_tables(fmin, fmax):
    with pytest.raises(dcochar.DcoCharError):
        dcochar.overlap_pct(fmin, fmax)


def test_band_step_finds_the_largest_in_either_order():
    rising = [5.00e9, 5.02e9, 5.09e9, 5.10e9]
    assert dcochar.band_step_pct(rising) == pytest.approx(100 * 0.07 / 5.02)
    late = [5.00e9, 5.01e9, 5.02e9, 5.08e9]
    assert dcochar.band_step_pct(late) == pytest.approx(100 * 0.06 / 5.02)
    # a step down is still a step
    assert dcochar.band_step_pct([5.00e9, 4.90e9, 4.91e9]) == pytest.approx(2.0)


def test_band_step_refuses_bad_input():
    with pytest.raises(dcochar.DcoCharError):
        dcochar.band_step_pct([5e9])
    with pytest.raises(dcochar.DcoCharError):
        dcochar.band_step_pct([5e9, 0.0])


# DNL

def test_dnl_of_a_code_step():
    lsb = 40e3
    assert dcochar.dnl_lsb(5.5e9 + 60e3, 5.5e9, lsb) == pytest.approx(0.5)
    assert dcochar.dnl_lsb(5.5e9 + 20e3, 5.5e9, lsb) == pytest.approx(-0.5)
    # a step the wrong way
    assert dcochar.dnl_lsb(5.5e9 - 40e3, 5.5e9, lsb) == pytest.approx(-2.0)


def test_dnl_refuses_a_missing_lsb():
    with pytest.raises(dcochar.DcoCharError):
        dcochar.dnl_lsb(5.5e9, 5.5e9, 0.0)
    with pytest.raises(dcochar.DcoCharError):
        dcochar.dnl_lsb(np.nan, 5.5e9, 40e3)


# pooled frequency and skew

def test_pooled_frequency_of_a_square_wave():
    period = 1 / 5.5e9
    rising = 1e-9 + period * np.arange(2)
    falling = rising + 0.42 * period
    # two periods in all, one from each kind of edge, duty cycle away from half
    assert dcochar.pooled_frequency([rising, falling]) == pytest.approx(5.5e9, rel=1e-12)


def test_pooled_frequency_with_unequal_edge_counts():
    period = 1 / 4e9
    rising = 2e-9 + period * np.arange(4)
    falling = rising[:3] + 0.3 * period
    assert dcochar.pooled_frequency([rising, falling]) == pytest.approx(4e9, rel=1e-12)


def test_pooled_frequency_agrees_with_a_sine():
    time, value = sine(6.1e9, duration=0.5e-9)
    rising = dcochar.crossings(time, value, 0.35)
    falling = dcochar.crossings(time, value, 0.35, rising=False)
    assert dcochar.pooled_frequency([rising, falling]) == pytest.approx(6.1e9, rel=1e-6)


@pytest.mark.parametrize("rising, falling", [
    ([1e-9], [1.1e-9]),
    ([1e-9, 1.2e-9], []),
    ([1e-9, 1.2e-9, 1.6e-9], [1.1e-9, 1.3e-9]),
    ([1e-9, np.nan], [1.1e-9, 1.3e-9]),
    ([1.2e-9, 1e-9], [1.1e-9, 1.3e-9]),
])
def test_pooled_frequency_refuses_short_or_broken_edges(rising, falling):
    with pytest.raises(dcochar.DcoCharError):
        dcochar.pooled_frequency([rising, falling])


def test_skew_sign_and_size():
    rising = 1e-9 + np.arange(5) * 200e-12
    # ckvb falls 0.7 ps after ckv rises: positive
    assert dcochar.skew(rising, rising + 0.7e-12, 200e-12) == pytest.approx(0.7e-12, rel=1e-6)
    assert dcochar.skew(rising, rising - 0.4e-12, 200e-12) == pytest.approx(-0.4e-12, rel=1e-6)


def test_skew_pairs_each_edge_with_its_nearest_partner():
    rising = 1e-9 + np.arange(5) * 200e-12
    # partners listed with one extra at each end
    falling = np.concatenate([[rising[0] - 200e-12], rising + 0.5e-12, [rising[-1] + 200e-12]])
    assert dcochar.skew(rising, falling, 200e-12) == pytest.approx(0.5e-12, rel=1e-6)


def test_pooled_frequency_of_six_groups_in_a_short_window():
    period = 1 / 5e9
    # three nodes a third of a period apart, rising and falling, 1.5 periods of window
    groups = []
    for node in range(3):
        for half in (0.0, 0.5):
            edges = 1e-9 + period * (np.arange(-2, 4) + node / 3 + half + 0.1)
            groups.append(edges[(edges >= 1e-9) & (edges <= 1e-9 + 1.5 * period)])
    assert sum(g.size - 1 for g in groups if g.size > 1) >= 2
    assert dcochar.pooled_frequency(groups) == pytest.approx(5e9, rel=1e-12)


def test_holds_are_short_only_where_the_fine_code_alone_changed():
    timing = dcochar.Timing(settle=2e-9, window=0.5e-9, hold=0.3e-9, fine_hold=0.05e-9)
    P = dcochar.Point
    run = [P(0, 0, 0, 0), P(0, 16383, 0, 0), P(1, 16383, 0, 0), P(1, 16383, 3, 0), P(1, 0, 3, 0)]
    assert dcochar.holds(run, timing) == [0.05e-9, 0.3e-9, 0.3e-9, 0.05e-9]
    assert dcochar.windows(run, timing) == pytest.approx([2e-9, 2.55e-9, 3.35e-9, 4.15e-9, 4.7e-9])
    plain = dcochar.Timing(settle=2e-9, window=0.5e-9, hold=0.3e-9)
    assert dcochar.holds(run, plain) == [0.3e-9] * 4


def test_skew_refuses_outputs_that_are_not_complementary():
    rising = 1e-9 + np.arange(5) * 200e-12
    with pytest.raises(dcochar.DcoCharError):
        dcochar.skew(rising, rising + 100e-12, 200e-12)
    with pytest.raises(dcochar.DcoCharError):
        dcochar.skew(rising, [], 200e-12)
    with pytest.raises(dcochar.DcoCharError):
        dcochar.skew(rising, rising, 0.0)


# points and decks

def test_points_outside_the_codes_are_refused():
    for point in [(128, 0, 0, 0), (0, 16384, 0, 0), (0, 0, 128, 0), (0, 0, 0, 2), (-1, 0, 0, 0), (0, 0, 0)]:
        with pytest.raises(dcochar.DcoCharError):
            dcochar.check_point(point)
    assert dcochar.check_point((127, 16383, 127, 1)) == dcochar.Point(127, 16383, 127, 1)
    assert dcochar.FINE_TOP == 16383 and dcochar.FINE_CENTRE == 8192


def test_input_levels_follow_the_codes():
    levels = dcochar.input_levels(dcochar.Point(5, 8192 + 2, 0b1000101, 1), 0.7)
    assert [levels[f"band{b}"] for b in range(3)] == [0.7, 0.0, 0.7]
    assert levels["fine13"] == 0.7 and levels["fine12"] == 0.0 and levels["fine1"] == 0.7
    assert [levels[f"prop{b}"] for b in range(7)] == [0.7, 0.0, 0.7, 0.0, 0.0, 0.0, 0.7]
    assert levels["pb"] == 0.7
    assert len(levels) == 7 + 14 + 7 + 1


def test_deck_changes_codes_a_hold_before_each_window():
    run = [dcochar.Point(0, 0, 0, 0), dcochar.Point(1, 0, 0, 0)]
    timing = dcochar.Timing(settle=3e-9, window=1e-9, hold=0.5e-9)
    deck = dcochar.deck_text("header.inc", "cells.sp", run, timing, 0.7, "out.data")
    band0 = next(line for line in deck.splitlines() if line.startswith("V_band0 "))
    assert "pwl(0 0.0000 4.000000e-09 0.0000 4.020000e-09 0.7000)" in band0
    band1 = next(line for line in deck.splitlines() if line.startswith("V_band1 "))
    assert band1.endswith(" 0.0000")


def test_deck_loads_the_dco_with_its_next_blocks():
    run = [dcochar.Point(0, 0, 0, 0)]
    deck = dcochar.deck_text("header.inc", "cells.sp", run, dcochar.COARSE, 0.7, "out.data")
    instances = [line.split()[-1] for line in deck.splitlines() if line.startswith("X")]
    for cell in ("dco", "cgm_bias", "sampler", "counter", "outbuf"):
        assert cell in instances
    assert f"{dcochar.MAX_STEP:.4e}" in next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert not any(line.startswith("Cckv ") for line in deck.splitlines())


def test_supply_offsets_and_temperature():
    run = [dcochar.Point(0, 0, 0, 0), dcochar.Point(0, 0, 0, 0)]
    timing = dcochar.Timing(settle=3e-9, window=1e-9, hold=0.5e-9)
    deck = dcochar.deck_text("h", "n", run, timing, 0.7, "d", setting=dcochar.Setting((0.0, 0.01), 35.0))
    supply = next(line for line in deck.splitlines() if line.startswith("Vdd "))
    assert "4.000000e-09 0.7000 4.020000e-09 0.7100" in supply
    assert ".temp 35" in deck.splitlines()
    with pytest.raises(dcochar.DcoCharError):
        dcochar.deck_text("h", "n", run, timing, 0.7, "d", setting=dcochar.Setting((0.0,), None))


def test_reference_edges_leave_every_window_in_the_same_state():
    timing = dcochar.Timing(settle=2e-9, window=0.6e-9, hold=0.3e-9, fine_hold=0.05e-9)
    run = [dcochar.Point(band, fine, 0, 0) for band in range(6) for fine in (0, 8191)]
    starts = dcochar.windows(run, timing)
    edges = dcochar.reference_edges(starts, timing, starts[-1] + timing.window)
    assert edges == [1e-9]
    assert edges[0] + dcochar.REFERENCE_EDGE / 2 < starts[0]


def test_single_window_run_has_a_running_reference():
    timing = dcochar.Timing(settle=0.3e-9, window=4.2e-9, hold=0.0)
    edges = dcochar.reference_edges([0.3e-9], timing, 4.5e-9)
    assert edges[0] == pytest.approx(0.15e-9)
    assert np.allclose(np.diff(edges), dcochar.REFERENCE_PERIOD / 2)
    assert len(edges) == 3


def test_measure_refuses_bad_arguments(tmp_path):
    with pytest.raises(dcochar.DcoCharError):
        dcochar.measure_runs("h", "n", str(tmp_path), [[dcochar.Point(0, 0, 0, 0)]], jobs=0)
    with pytest.raises(dcochar.DcoCharError):
        dcochar.measure_runs("h", "n", str(tmp_path), [])
    with pytest.raises(dcochar.DcoCharError):
        dcochar.measure("h", "n", str(tmp_path), [(0, 16384, 0, 0)])


def test_read_data_refuses_missing_or_garbled_tables(tmp_path):
    with pytest.raises(dcochar.DcoCharError):
        dcochar.read_data(str(tmp_path / "missing.data"))
    bad = tmp_path / "bad.data"
    bad.write_text("time v(ckv) i(vdd)\n" + "1 2 3\n" * 200)
    with pytest.raises(dcochar.DcoCharError):
        dcochar.read_data(str(bad))
    garbled = tmp_path / "garbled.data"
    garbled.write_text("time v(ckv) v(ckvb) i(vdd)\n" + "1 2 x 4\n" * 200)
    with pytest.raises(dcochar.DcoCharError):
        dcochar.read_data(str(garbled))


# whole runs on a synthetic waveform

def fake_run(tmp_path, monkeypatch, run, timing, broken_window=None):
    """Points a run_deck at a data file of a 5 GHz ring, with one window's oscillation stopped."""
    vdd = 0.7
    starts = dcochar.windows(run, timing)
    stop = starts[-1] + dcochar.window_lengths(run, timing)[-1]
    time = np.arange(0, stop + 50e-12, 1e-12)
    phase = 5e9 * time
    if broken_window is not None:
        # the ring stalls for 150 ps in the middle of that window
        middle = starts[broken_window] + timing.window / 2
        phase = 5e9 * np.where(time < middle, time, np.maximum(time - 150e-12, middle))
    nodes = [vdd / 2 * (1 + np.sin(2 * np.pi * (phase - k / 3))) for k in range(3)]
    ckv = vdd / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * phase)))
    ckvb = vdd - ckv
    current = -np.full_like(time, 5e-3)

    def write(deck, error):
        header = "time v(ckv) v(ckvb) i(vdd) " + " ".join(f"v({n})" for n in dcochar.RING_NODES)
        table = np.column_stack([time, ckv, ckvb, current, *nodes])
        np.savetxt(str(tmp_path / "fake.data"), table, header=header, comments="")
        return ""

    monkeypatch.setattr(dcochar.ngrun, "run", write)
    monkeypatch.setattr(dcochar, "deck_text", lambda *args, **kwargs: "")
    return vdd


def test_run_deck_measures_every_window(tmp_path, monkeypatch):
    run = [dcochar.Point(0, 0, 0, 0), dcochar.Point(1, 0, 0, 0), dcochar.Point(1, 16383, 0, 0)]
    timing = dcochar.Timing(settle=1e-9, window=0.5e-9, hold=0.3e-9, fine_hold=0.05e-9)
    vdd = fake_run(tmp_path, monkeypatch, run, timing)
    results = dcochar.run_deck("h", "n", str(tmp_path), run, timing, vdd, "fake")
    assert [r.frequency for r in results] == pytest.approx([5e9] * 3, rel=1e-5)
    assert [r.current for r in results] == pytest.approx([5e-3] * 3, rel=1e-6)
    assert all(abs(r.skew) < 1e-12 for r in results)


def test_run_deck_fails_a_broken_window_unless_tolerant(tmp_path, monkeypatch):
    run = [dcochar.Point(0, 0, 0, 0), dcochar.Point(1, 0, 0, 0), dcochar.Point(1, 16383, 0, 0)]
    timing = dcochar.Timing(settle=1e-9, window=0.5e-9, hold=0.3e-9, fine_hold=0.05e-9)
    vdd = fake_run(tmp_path, monkeypatch, run, timing, broken_window=1)
    with pytest.raises(dcochar.DcoCharError):
        dcochar.run_deck("h", "n", str(tmp_path), run, timing, vdd, "fake")
    vdd = fake_run(tmp_path, monkeypatch, run, timing, broken_window=1)
    results = dcochar.run_deck("h", "n", str(tmp_path), run, timing, vdd, "fake", tolerant=True)
    assert np.isnan(results[1].frequency)
    assert results[0].frequency == pytest.approx(5e9, rel=1e-5)


def test_windows_of_their_own_length_for_each_point():
    run = [dcochar.Point(0, 0, 0, 0), dcochar.Point(1, 0, 0, 0), dcochar.Point(1, 16383, 0, 0)]
    timing = dcochar.Timing(settle=1e-9, window=[0.6e-9, 0.2e-9, 0.4e-9], hold=0.3e-9, fine_hold=0.05e-9)
    assert dcochar.windows(run, timing) == pytest.approx([1e-9, 1.9e-9, 2.15e-9])
    deck = dcochar.deck_text("h", "n", run, timing, 0.7, "d")
    tran = next(line for line in deck.splitlines() if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(2.55e-9)


@pytest.mark.parametrize("lengths", [[0.5e-9, 0.5e-9], [0.5e-9, 0.0, 0.5e-9], [0.5e-9, float("nan"), 0.5e-9]])
def test_window_lengths_must_match_the_points_and_be_positive(lengths):
    run = [dcochar.Point(0, 0, 0, 0)] * 3
    with pytest.raises(dcochar.DcoCharError):
        dcochar.windows(run, dcochar.Timing(settle=1e-9, window=lengths, hold=0.3e-9))


def test_run_deck_measures_windows_of_unequal_length(tmp_path, monkeypatch):
    run = [dcochar.Point(0, 0, 0, 0), dcochar.Point(1, 0, 0, 0), dcochar.Point(1, 16383, 0, 0)]
    timing = dcochar.Timing(settle=1e-9, window=[0.7e-9, 0.4e-9, 0.5e-9], hold=0.3e-9, fine_hold=0.05e-9)
    vdd = fake_run(tmp_path, monkeypatch, run, timing)
    results = dcochar.run_deck("h", "n", str(tmp_path), run, timing, vdd, "fake")
    assert [r.frequency for r in results] == pytest.approx([5e9] * 3, rel=1e-5)
    assert [r.cycles for r in results] == pytest.approx([3.5, 2.0, 2.5], rel=1e-3)


def band_table(monkeypatch, calls):
    """A DCO whose band b runs at 3 GHz + 40 MHz b, whatever the fine code."""
    def measure(header, netlist, workdir, points, jobs=1, precise=False):
        calls.extend(p.band for p in points)
        return [3e9 + 40e6 * p.band for p in points]
    monkeypatch.setattr(dcochar, "measure", measure)


@pytest.mark.parametrize("target, band", [(5.0e9 + 10e6, 50), (5.0e9 + 30e6, 51), (3.0e9 + 40e6 * 127 - 5e6, 127)])
def test_search_band_takes_the_nearer_bracketing_band(monkeypatch, target, band):
    calls = []
    band_table(monkeypatch, calls)
    assert dcochar.search_band("h", "n", "w", target, 8192) == band
    assert len(calls) <= dcochar.BAND_BITS + 2


def curved_table(monkeypatch, calls, low, high, bow):
    """A DCO whose period falls from 1/low at band 0 to 1/high at band 127, bowed by bow of a
    period at mid-range, as the measured band tables are."""
    def frequency(band):
        x = band / 127
        period = 1 / low + (1 / high - 1 / low) * x + bow / low * x * (1 - x)
        return 1 / period

    def measure(header, netlist, workdir, points, jobs=1, precise=False):
        calls.extend(p.band for p in points)
        return [frequency(p.band) for p in points]
    monkeypatch.setattr(dcochar, "measure", measure)
    return frequency


@pytest.mark.parametrize("low, high, bow", [(2.88e9, 8.64e9, 0.05), (1.85e9, 6.59e9, -0.05), (4.36e9, 10.8e9, 0.08)])
def test_search_band_finds_the_nearest_band_in_a_few_runs(monkeypatch, low, high, bow):
    calls = []
    frequency = curved_table(monkeypatch, calls, low, high, bow)
    band = dcochar.search_band("h", "n", "w", 5.5e9, 8192)
    nearest = min(range(dcochar.BANDS), key=lambda b: abs(frequency(b) - 5.5e9))
    assert band == nearest
    assert len(calls) == len(set(calls)) <= 5


def test_search_band_refuses_a_table_that_falls(monkeypatch):
    def measure(header, netlist, workdir, points, jobs=1, precise=False):
        return [{32: 5.6e9, 96: 5.2e9}.get(p.band, 5.4e9) for p in points]
    monkeypatch.setattr(dcochar, "measure", measure)
    with pytest.raises(dcochar.DcoCharError):
        dcochar.search_band("h", "n", "w", 5.5e9, 8192)


@pytest.mark.parametrize("target", [2.9e9, 8.2e9])
def test_search_band_refuses_a_target_outside_the_bands(monkeypatch, target):
    band_table(monkeypatch, [])
    with pytest.raises(dcochar.DcoCharError):
        dcochar.search_band("h", "n", "w", target, 8192)


# frequency on a rigid time grid and the kick slope

GRID = 3.6e-12


def grid_edges(frequencies, changes, stop, origin=0.0, scale=1.0):
    """Six lists of ring edges whose frequency steps at the given times, each crossing off by a
    few fs that depend on where it falls between two points of a rigid 3.6 ps grid."""
    amplitudes = scale * np.array([5.8, 2.5, 1.1, 4.8, 2.3, 0.8]) * 1e-15
    groups = []
    for group, amplitude in enumerate(amplitudes):
        edges, moment = [], changes[0] + group / 6 / frequencies[0]
        while moment < stop:
            edges.append(moment)
            moment += 1 / frequencies[np.searchsorted(changes, moment, side="right") - 1]
        edges = np.array(edges)
        phase = 2 * np.pi * np.mod((edges - origin) / GRID, 1.0)
        groups.append(edges + amplitude * (np.sin(phase + group) + 0.2 * np.sin(2 * phase + 2 * group)))
    return groups


def window(groups, start, length):
    return [g[(g >= start) & (g <= start + length)] for g in groups]


@pytest.mark.parametrize("origin", np.linspace(0, GRID, 5, endpoint=False))
def test_grid_fit_recovers_a_small_step_that_the_plain_fit_misses(origin):
    # 40 kHz is about ten prop units of pb swing; a plain 2 ns window is off by several percent
    low, step = 5.478e9, 40e3
    groups = grid_edges([low, low + step], [0.0, 10e-9], 20e-9, origin)
    before, after = window(groups, 4e-9, 2e-9), window(groups, 14e-9, 2e-9)
    fitted = dcochar.grid_fit(after, step=GRID).frequency - dcochar.grid_fit(before, step=GRID).frequency
    assert fitted == pytest.approx(step, rel=0.01)
    assert dcochar.grid_fit(before, step=GRID).frequency == pytest.approx(low, abs=500)


def test_plain_fit_of_the_same_windows_carries_the_grid_error():
    low, step = 5.478e9, 40e3
    worst = 0.0
    for origin in np.linspace(0, GRID, 5, endpoint=False):
        groups = grid_edges([low, low + step], [0.0, 10e-9], 20e-9, origin)
        plain = (dcochar.pooled_frequency(window(groups, 14e-9, 2e-9))
                 - dcochar.pooled_frequency(window(groups, 4e-9, 2e-9)))
        worst = max(worst, abs(plain / step - 1))
    assert worst > 0.03


def test_grid_phase_from_the_time_axis_matches_the_rigid_grid():
    time = 0.7e-12 + GRID * np.arange(3000)
    low = 5.478e9
    groups = grid_edges([low], [0.0], 10e-9, origin=0.7e-12)
    part = window(groups, 2e-9, 2e-9)
    from_axis = dcochar.grid_fit(part, time=time)
    from_step = dcochar.grid_fit(part, step=GRID)
    assert from_axis.frequency == pytest.approx(from_step.frequency, rel=1e-9)
    assert from_axis.harmonics == dcochar.GRID_HARMONICS
    assert from_axis.residual < 0.05e-15
    assert dcochar.grid_phase([time[10] + 0.25 * GRID], time=time) == pytest.approx([0.25])


def test_grid_fit_without_grid_error_is_the_pooled_fit():
    low = 5.5e9
    groups = grid_edges([low], [0.0], 6e-9, scale=0.0)
    assert dcochar.grid_fit(window(groups, 1e-9, 2e-9), step=GRID).frequency == pytest.approx(low, rel=1e-9)


def test_grid_fit_drops_the_terms_where_the_phases_do_not_spread():
    # a period of 50.01 grid steps moves each list's phase by a tenth of a step over 2 ns,
    # so the terms cannot be told from the period and the plain fit is kept
    frequency = 1 / (50.01 * GRID)
    part = window(grid_edges([frequency], [0.0], 6e-9), 1e-9, 2e-9)
    fit = dcochar.grid_fit(part, step=GRID)
    assert fit.harmonics == 0
    assert fit.frequency == pytest.approx(dcochar.pooled_frequency(part), rel=1e-12)


def test_grid_fit_keeps_the_terms_where_every_edge_has_one_phase():
    frequency = 1 / (50 * GRID)
    part = window(grid_edges([frequency], [0.0], 6e-9), 1e-9, 2e-9)
    assert dcochar.grid_fit(part, step=GRID).frequency == pytest.approx(frequency, rel=1e-9)


@pytest.mark.parametrize("broken", ["nan", "missing", "empty", "reversed"])
def test_grid_fit_refuses_garbled_or_missing_edges(broken):
    groups = window(grid_edges([5.478e9], [0.0], 6e-9), 1e-9, 2e-9)
    if broken == "nan":
        groups[2] = groups[2].copy()
        groups[2][3] = np.nan
    elif broken == "missing":
        groups[1] = np.delete(groups[1], 4)
    elif broken == "empty":
        groups = [np.array([]) for _ in groups]
    else:
        groups[0] = groups[0][::-1]
    with pytest.raises(dcochar.DcoCharError):
        dcochar.grid_fit(groups, step=GRID)


@pytest.mark.parametrize("step, time", [(None, None), (0.0, None), (float("nan"), None),
                                        (None, np.array([0.0, 1e-12, 1e-12]))])
def test_grid_phase_needs_a_step_or_a_time_axis(step, time):
    with pytest.raises(dcochar.DcoCharError):
        dcochar.grid_phase([0.5e-12], step, time)


def test_grid_phase_refuses_an_edge_off_the_time_axis():
    with pytest.raises(dcochar.DcoCharError):
        dcochar.grid_phase([5e-12], time=np.arange(4) * 1e-12)


def synthetic_kick(tmp_path, monkeypatch, per_unit=4.2e3, intercept=0.0, drift=2e15, broken=None, settling=0.0):
    """kick windows of a DCO at 5.478 GHz whose pb swing is per_unit Hz a prop code, drifting
    by drift Hz/s and settling from its start by settling Hz at t = 0 with a 3 ns time
    constant; returns the header and the list of runs asked for."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    asked = []

    def windows(header, netlist, workdir, run, timing, vdd, stem, setting):
        asked.append(run)
        starts = dcochar.windows(run, timing)
        middles = np.array(starts) + timing.window / 2
        found = [(5.478e9 + drift * middle - settling * np.exp(-middle / 3e-9)
                  + point.pb * (intercept + per_unit * point.prop), 4e-3 + point.pb * 1e-3)
                 for point, middle in zip(run, middles)]
        if broken is not None:
            found[broken] = (float("nan"), 4e-3)
        return found

    monkeypatch.setattr(dcochar, "kick_windows", windows)
    return str(header), asked


@pytest.mark.parametrize("props", [(32, 64, 96, 127), (127, 96, 64, 32), (16, 127, 40)])
def test_kick_slope_recovers_the_swing_a_unit_in_either_order(tmp_path, monkeypatch, props):
    header, asked = synthetic_kick(tmp_path, monkeypatch, per_unit=4.2e3, intercept=1.5e3)
    kick = dcochar.kick_slope(header, "n", str(tmp_path), 89, 8575, props)
    assert kick.swing_per_unit == pytest.approx(4.2e3, rel=1e-6)
    assert kick.intercept == pytest.approx(1.5e3, abs=1.0)
    assert kick.residual < 1.0
    assert kick.current == pytest.approx(4e-3)
    assert kick.props == tuple(props)
    run = asked[0]
    assert [p.pb for p in run] == [0, 1] * len(props) + [0]
    assert [p.prop for p in run[1::2]] == list(props) and all(p.prop == 0 for p in run[0::2])


def test_kick_slope_shares_the_codes_among_runs(tmp_path, monkeypatch):
    header, asked = synthetic_kick(tmp_path, monkeypatch, per_unit=3.9e3)
    kick = dcochar.kick_slope(header, "n", str(tmp_path), 89, 8575, jobs=2)
    assert len(asked) == 2 and sorted(p.prop for run in asked for p in run if p.pb) == sorted(dcochar.KICK_PROPS)
    assert kick.swing_per_unit == pytest.approx(3.9e3, rel=1e-6)
    assert kick.frequency > 5.478e9


def test_kick_fit_is_a_least_squares_line():
    slope, intercept, residual = dcochar.kick_fit([32, 64, 96, 128], [130e3, 270e3, 400e3, 540e3])
    assert slope == pytest.approx(4250.0)
    assert intercept == pytest.approx(-5e3)
    assert residual == pytest.approx(np.sqrt((1 + 9 + 9 + 1) / 4) * 1e3)


@pytest.mark.parametrize("props", [(32, 64), (32, 32, 64), (0, 64, 127), (32, 64, 128)])
def test_kick_slope_refuses_too_few_or_bad_codes(tmp_path, monkeypatch, props):
    header, _ = synthetic_kick(tmp_path, monkeypatch)
    with pytest.raises(dcochar.DcoCharError):
        dcochar.kick_slope(header, "n", str(tmp_path), 89, 8575, props)


@pytest.mark.parametrize("broken", [0, 3, 8])
def test_kick_slope_fails_on_a_window_with_no_frequency(tmp_path, monkeypatch, broken):
    header, _ = synthetic_kick(tmp_path, monkeypatch, broken=broken)
    with pytest.raises(dcochar.DcoCharError):
        dcochar.kick_slope(header, "n", str(tmp_path), 89, 8575)


def test_kick_slope_needs_the_supply_from_the_header(tmp_path, monkeypatch):
    synthetic_kick(tmp_path, monkeypatch)
    empty = tmp_path / "empty.spice"
    empty.write_text("* no parameters\n")
    with pytest.raises(dcochar.DcoCharError):
        dcochar.kick_slope(str(empty), "n", str(tmp_path), 89, 8575)


@pytest.mark.parametrize("start", [8e-9, 8.1e-9, 8.25e-9])
def test_free_run_of_one_ckv_list_with_alternate_cycles(start):
    # one list in a 4 ns window, 18 fs one way and the other on alternate edges, over the grid error
    frequency = 5.4713e9
    worst = 0.0
    for origin in np.linspace(0, GRID, 5, endpoint=False):
        edges = grid_edges([frequency], [0.0], 20e-9, origin)[0]
        edges = edges + 18e-15 * (-1.0) ** np.arange(edges.size)
        part = edges[(edges >= start) & (edges <= start + 4e-9)]
        assert dcochar.free_run_frequency(part, step=GRID) == pytest.approx(frequency, abs=500)
        worst = max(worst, abs(dcochar.frequency(part) - frequency))
    assert worst > 3e3


def test_kick_slope_outlasts_the_settling_from_the_start(tmp_path, monkeypatch):
    # 0.4 MHz at t = 0 with 3 ns is about 150 kHz at 3 ns, as the ring settles on the kit's model
    header, _ = synthetic_kick(tmp_path, monkeypatch, per_unit=3.7e3, drift=0.0, settling=0.4e6)
    kick = dcochar.kick_slope(header, "n", str(tmp_path), 89, 8575)
    assert kick.swing_per_unit == pytest.approx(3.7e3, rel=0.002)
    assert abs(kick.intercept) < 0.5e3


def test_read_vectors_gives_each_column_and_drops_the_repeated_last_point(tmp_path):
    table = tmp_path / "v.data"
    time = [k * 1e-12 for k in range(120)] + [119e-12]
    lines = ["time v(a) v(b)"] + [f"{t:.6e} {2 * k:.1f} {-k:.1f}" for k, t in enumerate(time)]
    table.write_text("\n".join(lines) + "\n")
    read_time, columns = dcochar.read_vectors(str(table), ["v(a)", "v(b)"])
    assert len(read_time) == 120 and columns.shape == (2, 120)
    assert columns[0][7] == 14.0 and columns[1][7] == -7.0
    with pytest.raises(dcochar.DcoCharError):
        dcochar.read_vectors(str(table), ["v(b)", "v(a)"])
