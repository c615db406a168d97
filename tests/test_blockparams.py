import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blockmath  # noqa: E402
import blockparams  # noqa: E402
import ngrun  # noqa: E402
import waveform  # noqa: E402
from blockmath import MeasureError  # noqa: E402

PS = 1e-12


# offset bisection

def threshold_decider(offset, distortion=0.0):
    """Decisions of an ideal sampler: q = 1 for e below offset. The measured e differs from the
    requested one by a fixed delay and a small bow, as the source-to-pin path would give."""
    calls = []

    def decide(requested):
        requested = np.asarray(requested, float)
        measured = requested + 1.7 * PS + distortion * (requested / (30 * PS)) ** 2 * PS
        calls.append(len(requested))
        return measured, (measured < offset).astype(int)

    return decide, calls


@pytest.mark.parametrize("offset", [3.21 * PS, -7.77 * PS, 0.0])
def test_bisection_finds_a_known_threshold(offset):
    decide, calls = threshold_decider(offset, distortion=0.4)
    found, half = blockmath.bisect_offset(decide, -40 * PS, 40 * PS, 16, 0.05 * PS, 4)
    assert abs(found - offset) <= half <= 0.05 * PS
    assert len(calls) <= 3


def test_bisection_reports_the_bracket_of_measured_errors():
    decide, _ = threshold_decider(1.0 * PS)
    lo, hi, mixed = blockmath.decision_bracket(*decide(np.linspace(-10, 10, 21) * PS))
    assert lo < 1.0 * PS < hi and not mixed
    assert hi - lo == pytest.approx(1.0 * PS)


def test_mixed_decisions_within_the_tolerance_end_the_search():
    errors = np.array([-1.0, 0.30, 0.31, 0.32, 0.35, 2.0]) * PS
    decisions = [1, 1, 0, 1, 0, 0]
    lo, hi, mixed = blockmath.decision_bracket(errors, decisions, tolerance=0.1 * PS)
    assert mixed and lo == pytest.approx(0.31 * PS) and hi == pytest.approx(0.32 * PS)
    with pytest.raises(MeasureError):
        blockmath.decision_bracket(errors, decisions)

    def chaotic(requested):
        requested = np.asarray(requested, float)
        # a clean threshold at 0.4 ps, except a stalled band 0.02 ps wide where the outcome alternates
        decisions = (requested < 0.4 * PS).astype(int)
        stalled = np.abs(requested - 0.4 * PS) < 0.01 * PS
        decisions[stalled] = np.arange(stalled.sum()) % 2
        return requested, decisions

    found, half = blockmath.bisect_offset(chaotic, -40 * PS, 40 * PS, 16, 0.001 * PS, 8, tolerance=0.1 * PS)
    assert abs(found - 0.4 * PS) < 0.02 * PS and half < 0.02 * PS


def test_swapped_decision_sign_fails():
    def swapped(requested):
        requested = np.asarray(requested, float)
        return requested, (requested > 2 * PS).astype(int)

    with pytest.raises(MeasureError):
        blockmath.bisect_offset(swapped, -40 * PS, 40 * PS, 16, 0.05 * PS, 4)


def test_decisions_that_do_not_straddle_fail():
    with pytest.raises(MeasureError):
        blockmath.decision_bracket([1 * PS, 2 * PS], [1, 1])
    with pytest.raises(MeasureError):
        blockmath.decision_bracket([1 * PS, 2 * PS], [1, 2])


def test_too_few_rounds_fail():
    decide, _ = threshold_decider(0.3 * PS)
    with pytest.raises(MeasureError):
        blockmath.bisect_offset(decide, -40 * PS, 40 * PS, 4, 0.05 * PS, 2)


def test_slow_span_covers_the_slow_decisions_only():
    errors = np.array([-3.0, -0.2, 0.1, 0.4, 2.0]) * PS
    times = np.array([16, 120, 110, 30, 100]) * PS
    assert blockmath.slow_span(errors, times, 95 * PS) == pytest.approx(2.2 * PS)
    assert blockmath.slow_span(errors[::-1], times[::-1], 95 * PS) == pytest.approx(2.2 * PS)
    assert blockmath.slow_span(errors, times, 200 * PS) == 0.0
    with pytest.raises(MeasureError):
        blockmath.slow_span(errors, times[:-1], 95 * PS)


# band choice

@pytest.mark.parametrize("target, expected", [(5.252e9, 11), (5.221e9, 10)])
def test_nearer_band_in_both_orders(target, expected):
    assert blockmath.nearer_band(10, 5.22e9, 11, 5.26e9, target) == expected


def test_bracket_finds_the_enclosing_pair_whatever_the_order_given():
    frequencies = {12: 5.30e9, 10: 5.22e9, 11: 5.26e9, 0: 3.0e9}
    assert blockmath.bracket(frequencies, 5.24e9) == (10, 11)
    assert blockmath.bracket(dict(reversed(list(frequencies.items()))), 5.27e9) == (11, 12)
    assert blockmath.bracket(frequencies, 6.0e9) is None


def test_bracket_refuses_bands_out_of_order():
    with pytest.raises(MeasureError):
        blockmath.bracket({10: 5.3e9, 11: 5.2e9}, 5.25e9)


def test_target_outside_the_pair_fails():
    with pytest.raises(MeasureError):
        blockmath.nearer_band(10, 5.22e9, 11, 5.26e9, 5.30e9)


def test_band_prediction_from_a_linear_period():
    bands = {b: 1.0 / (300e-12 - b * 1.2e-12) for b in (0, 63, 127)}
    target = 1.0 / (300e-12 - 81.3 * 1.2e-12)
    band, predicted = blockmath.predict_band(bands, target, 127)
    assert band == 81
    assert predicted == pytest.approx(1.0 / (300e-12 - 81 * 1.2e-12), rel=1e-9)


# ISF

def kicked_edges(shifts, kicks, period=190 * PS, count=80, start=1e-9, drift=0.0):
    n = np.arange(count)
    edges = start + n * period + drift * (n / count) ** 2
    for kick, shift in zip(kicks, shifts):
        edges = edges + np.where(edges > kick, shift, 0.0)
    return edges


def test_kick_shifts_and_phases_are_recovered():
    period = 190 * PS
    kicks = 1e-9 + period * np.array([5.25, 9.5, 14.75, 20.1, 30.9])
    shifts = np.array([0.8, -0.35, 1.2, 0.05, -0.9]) * PS
    edges = kicked_edges(shifts, kicks, period, drift=3 * PS)
    found, found_period = blockmath.kick_phase_shifts(edges, kicks, skip=1)
    assert np.allclose(found, shifts, atol=1e-3 * PS)
    assert found_period == pytest.approx(period, rel=1e-6)
    phases = blockmath.kick_phases(edges, kicks)
    assert np.allclose(phases, [0.25, 0.5, 0.75, 0.1, 0.9], atol=0.01)


def test_a_delayed_edge_is_a_negative_isf():
    isf = blockmath.isf_per_charge([1 * PS], 200 * PS, 2e-15)
    assert isf[0] == pytest.approx(-2 * math.pi * 0.005 / 2e-15)


def test_kicks_outside_the_edges_fail():
    edges = kicked_edges([], [], count=20)
    with pytest.raises(MeasureError):
        blockmath.kick_phase_shifts(edges, [edges[-1] + 1e-12])


# noise arithmetic

def test_white_phase_noise_known_value():
    # Gamma/q_max of 1e13 rad/C and 1e-22 A^2/Hz on each of three nodes:
    # 3 * 1e26 * 1e-22 / (2 * (2 pi 1e6)^2) = 3.7995e-10, -94.20 dBc/Hz
    level = blockmath.phase_noise_white(np.full(16, 1e13), 1e-22, 1e6, nodes=3)
    assert level == pytest.approx(10 * math.log10(3e4 / (2 * (2 * math.pi * 1e6) ** 2)), abs=1e-9)
    assert level == pytest.approx(-94.20, abs=0.01)


def test_phase_noise_weights_the_isf_by_the_noise_of_each_phase():
    isf = np.array([1e13, 0.0])
    psd = np.array([2e-22, 5e-22])
    assert blockmath.phase_noise_white(isf, psd, 1e6) == pytest.approx(
        blockmath.phase_noise_white(np.array([1e13]), 1e-22, 1e6), abs=1e-9)


def test_flicker_corner_from_the_isf_mean():
    phases = np.arange(64) / 64
    isf = 2e12 + 1e13 * np.cos(2 * math.pi * phases)
    corner = blockmath.flicker_corner(isf, 1e-22, [1e-22 * 4e6])
    assert corner == pytest.approx(4e6 * 4e24 / (4e24 + 1e26 / 2), rel=1e-9)


def test_flicker_sources_in_opposite_halves_do_not_cancel():
    phases = (np.arange(64) + 0.5) / 64
    isf = 1e13 * np.sign(np.cos(2 * math.pi * phases))
    first = np.where(isf > 0, 1e-16, 0.0)
    second = np.where(isf < 0, 1e-16, 0.0)
    # each side alone gives (1e13 * 1e-8 / 2)^2 = 2.5e9 over a white term of 1e26 * 1e-22 = 1e4
    assert blockmath.flicker_corner(isf, 1e-22, [first, second]) == pytest.approx(2 * 2.5e9 / 1e4, rel=1e-9)
    assert blockmath.flicker_corner(isf, 1e-22, [first + second]) == pytest.approx(0.0, abs=1e-6)


def test_white_and_flicker_fit():
    frequency = np.logspace(3, 11, 81)
    white, flicker = blockmath.fit_white_flicker(frequency, 3e-23 * (1 + 2e7 / frequency))
    assert white == pytest.approx(3e-23, rel=1e-3)
    assert flicker / white == pytest.approx(2e7, rel=1e-3)


def test_cycle_resampling_wraps():
    values = blockmath.resample_cycle([0.25, 0.75], [1.0, 3.0], [0.0, 0.5, 0.9])
    assert np.allclose(values, [2.0, 2.0, 2.4])


def test_edge_jitter_is_noise_over_slope():
    assert blockmath.jitter_from_voltage(1e-3, 0.05 / PS) == pytest.approx(0.02 * PS)
    with pytest.raises(MeasureError):
        blockmath.jitter_from_voltage(1e-3, 0.0)


# ngspice output

def test_garbled_noise_table_fails(tmp_path):
    good = tmp_path / "good.data"
    good.write_text("frequency onoise_spectrum\n" + "".join(f"{10 ** (3 + k / 4):.4e} {1e-11:.3e}\n" for k in range(20)))
    frequency, density = blockparams.waveform_table(good, "onoise_spectrum")
    assert frequency.size == 20 and density[0] == 1e-11
    for text in ("frequency onoise_spectrum\n1e3 1e-11\n1e4 x\n",
                 "frequency inoise_spectrum\n" + "1e3 1e-11\n" * 20,
                 "frequency onoise_spectrum\n" + "".join(f"{10 ** (3 + k / 4):.4e} nan\n" for k in range(20))):
        bad = tmp_path / "bad.data"
        bad.write_text(text)
        with pytest.raises(blockparams.BlockError):
            blockparams.waveform_table(bad, "onoise_spectrum")
    with pytest.raises(blockparams.BlockError):
        blockparams.waveform_table(tmp_path / "missing.data", "onoise_spectrum")


def test_an_aborted_run_fails():
    assert ngrun.failure("Error: unknown subckt dco_outstage\n", 0) is not None
    assert ngrun.failure("doing analysis at TEMP = 25\n", 0) == "the run stopped before its end"
    assert ngrun.failure(f"all fine\n{ngrun.FINISHED}\n", 0) is None


def test_header_copies_move_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n.param wire_cap=1.5e-16\n")
    path = blockparams.shifted_header(header, tmp_path, "shifted", supply=0.01, temperature=10)
    text = Path(path).read_text()
    assert ".param vdd=0.71\n" in text and ".temp 35\n" in text and "wire_cap=1.5e-16" in text
    header.write_text("* no temperature\n.param vdd=0.7\n")
    with pytest.raises(blockparams.BlockError):
        blockparams.shifted_header(header, tmp_path, "broken", supply=0.01)


# sampler waveforms

def ramp_train(time, rises, falls, vdd, edge=10 * PS):
    """A signal that rises at each of rises and falls at each of falls, linear edges."""
    value = np.zeros_like(time)
    for t in sorted([(r, 1) for r in rises] + [(f, -1) for f in falls]):
        at, sign = t
        step = np.clip((time - at) / edge + 0.5, 0, 1) * vdd
        value = value + (step if sign > 0 else -step)
    return np.clip(value, 0, vdd)


def synthetic_sampler(errors, offset, vdd=0.7, period=190 * PS, q_level=None, q_delay=None, split_at=20 * PS):
    cycles = blockparams.WARMUP_CYCLES + blockparams.TEST_CYCLES * len(errors) + 2
    time = np.arange(0, cycles * period, 0.5 * PS)
    ckv_rises = np.arange(cycles) * period + 20 * PS
    ckv = ramp_train(time, ckv_rises, ckv_rises + period / 2, vdd)
    ckvb = vdd - ckv
    starts = blockparams.WARMUP_CYCLES + blockparams.TEST_CYCLES * np.arange(len(errors))
    fref_rises = ckv_rises[starts] - np.asarray(errors)
    fref = ramp_train(time, fref_rises, fref_rises + period, vdd)
    decisions = (np.asarray(errors) < offset).astype(int)
    q = np.full_like(time, 0.0)
    oa = np.full_like(time, vdd)
    ob = np.full_like(time, vdd)
    for rise, decision in zip(fref_rises, decisions):
        after = time > rise + (period / 2 if q_delay is None else q_delay)
        q[after] = decision * vdd if q_level is None else q_level
        settled = (time > rise + split_at) & (time < rise + max(period, split_at + 10 * PS))
        (ob if decision else oa)[settled] = 0.0
    names = blockparams.SAMPLER_SAVES
    return time, dict(zip(names, [ckv, ckvb, fref, q, oa, ob])), decisions, period


def test_sampler_waveforms_give_e_as_ckv_minus_fref_d():
    errors = np.array([-12.0, 3.0, 0.4, 25.0]) * PS
    corner = blockparams.Corner("tt", "h", "n", ".", 0.7, 1.5e-16)
    time, vectors, decisions, period = synthetic_sampler(errors, 1.0 * PS)
    measured, found, times, ckv_up, ckvb_down = blockparams.sampler_waveforms(corner, time, vectors, period, 4)
    assert np.allclose(measured, errors, atol=0.05 * PS)
    assert list(found) == list(decisions) == [1, 0, 1, 0]
    assert np.allclose(times, 20 * PS, atol=1 * PS)


def test_sampler_waveforms_refuse_a_decision_not_at_a_rail():
    corner = blockparams.Corner("tt", "h", "n", ".", 0.7, 1.5e-16)
    time, vectors, _, period = synthetic_sampler(np.array([1.0, -1.0]) * PS, 0.0, q_level=0.3)
    with pytest.raises(blockparams.BlockError):
        blockparams.sampler_waveforms(corner, time, vectors, period, 2)


def test_sampler_waveforms_read_a_slow_decision_before_the_next_test():
    corner = blockparams.Corner("tt", "h", "n", ".", 0.7, 1.5e-16)
    errors = np.array([0.2, -0.3, 0.1]) * PS
    period = 190 * PS
    # q reaches its level 1.8 periods after fref_d, past the middle of the second cycle
    time, vectors, decisions, period = synthetic_sampler(errors, 0.0, period=period, q_delay=1.8 * period)
    _, found, _, _, _ = blockparams.sampler_waveforms(corner, time, vectors, period, 3)
    assert list(found) == list(decisions) == [0, 1, 0]


def test_sampler_waveforms_take_a_decision_slower_than_a_period():
    corner = blockparams.Corner("tt", "h", "n", ".", 0.7, 1.5e-16)
    errors = np.array([0.2, -0.3]) * PS
    period = 190 * PS
    time, vectors, decisions, period = synthetic_sampler(errors, 0.0, period=period, q_delay=1.8 * period,
                                                         split_at=1.3 * period)
    _, found, times, _, _ = blockparams.sampler_waveforms(corner, time, vectors, period, 2)
    assert list(found) == list(decisions) == [0, 1]
    assert np.allclose(times, 1.3 * period, atol=1 * PS)
    # latches still undecided when q is read count as slow, timed up to the read; none decided fails
    time, vectors, _, period = synthetic_sampler(errors, 0.0, period=period, q_delay=1.8 * period,
                                                 split_at=50 * period)
    with pytest.raises(blockparams.BlockError, match="decided on no test"):
        blockparams.sampler_waveforms(corner, time, vectors, period, 2)


def test_sampler_waveforms_refuse_a_missing_fref_d_edge():
    corner = blockparams.Corner("tt", "h", "n", ".", 0.7, 1.5e-16)
    time, vectors, _, period = synthetic_sampler(np.array([1.0, -1.0]) * PS, 0.0)
    with pytest.raises(blockparams.BlockError):
        blockparams.sampler_waveforms(corner, time, vectors, period, 3)


def test_isf_from_a_synthetic_ring_waveform():
    # a 5.25 GHz sine whose phase steps at three kicks, sampled every 2 ps as ngspice would
    frequency, charge = 5.25e9, 4e-15
    period = 1 / frequency
    kicks = 1e-9 + period * np.array([3.2, 6.55, 9.9])
    shifts = np.array([0.6, -0.25, 0.4]) * PS
    time = np.arange(0, 1e-9 + 14 * period, 2 * PS)
    delay = sum(np.where(time > kick, shift, 0.0) for kick, shift in zip(kicks, shifts))
    value = 0.35 + 0.35 * np.sin(2 * math.pi * frequency * (time - delay))
    edges = waveform.crossings(time, value, 0.35)
    edges = edges[edges > 0.5e-9]
    found, found_period = blockmath.kick_phase_shifts(edges, kicks, skip=1)
    assert np.allclose(found, shifts, atol=0.01 * PS)
    isf = blockmath.isf_per_charge(found, found_period, charge)
    assert isf[0] < 0 < isf[1]
    assert isf[0] == pytest.approx(-2 * math.pi * 0.6 * PS * frequency / charge, rel=0.02)
    # rising crossings fall on whole periods from t = 0, and 1 ns is 5.25 periods
    assert np.allclose(blockmath.kick_phases(edges, kicks), [0.45, 0.80, 0.15], atol=0.01)


# band search and table on a synthetic DCO

def synthetic_dco(step=0.0096, gain=7.3e-6, kick=10e3):
    def frequency(point):
        f = 3.0e9 * (1 + step) ** point.band * (1 + gain * (point.fine - blockparams.FINE_CENTRE))
        # pb 0 leaves the proportional bank off whatever the prop code, and a decision is half the swing
        return f + 2 * kick * point.prop * point.pb

    def runs(corner, folder, runs, timing, prefix, header=None):
        return [[frequency(p) for p in run] for run in runs]

    return frequency, runs


def synthetic_kick(monkeypatch, frequency):
    """dcochar's kick windows read from the synthetic DCO, with a drift of 1 MHz a microsecond."""
    def windows(header, netlist, workdir, run, timing, vdd, stem, setting):
        starts = blockparams.dcochar.windows(run, timing)
        return [(frequency(point) + 1e15 * start, 4e-3) for point, start in zip(run, starts)]

    monkeypatch.setattr(blockparams.dcochar, "kick_windows", windows)


@pytest.mark.parametrize("offset", [0.3, 0.7])
def test_band_search_takes_the_nearer_band_and_its_neighbours(monkeypatch, tmp_path, offset):
    frequency, runs = synthetic_dco()
    monkeypatch.setattr(blockparams, "dco_runs", runs)
    centre = blockparams.dcochar.Point
    band_f = [frequency(centre(b, blockparams.FINE_CENTRE, 0, 0)) for b in range(128)]
    target = band_f[70] + offset * (band_f[71] - band_f[70])
    synthetic_kick(monkeypatch, frequency)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    corner = blockparams.Corner("tt", header, "n", tmp_path, 0.7, 1.5e-16)
    result = blockparams.measure_dco(corner, target, tmp_path, blockparams.Cpu(), sensitivity=False)
    assert result["band"] == (70 if offset < 0.5 else 71)
    assert {band for band, _, _ in result["points"]} == {result["band"] - 1, result["band"], result["band"] + 1}
    k_fine = 3.0e9 * (1.0096) ** result["band"] * 7.3e-6
    assert result["k_fine"] == pytest.approx(k_fine, rel=1e-9)
    assert result["prop_step"] == pytest.approx(10e3 / blockparams.PROP_UNITS, rel=1e-9)
    assert abs(result["lock"] + (target - result["lock_hz"]) / k_fine - blockparams.FINE_CENTRE
               - (target / band_f[result["band"]] - 1) / 7.3e-6) < 1


def test_branches_print_their_logs_in_the_order_given(capsys):
    import threading
    first_may_end = threading.Event()

    def slow():
        blockparams.log("dco one")
        first_may_end.wait(5)
        blockparams.log("dco two")
        return "dco"

    def quick():
        blockparams.log("sampler one")
        first_may_end.set()
        return "sampler"

    assert blockparams.branches([slow, quick]) == ["dco", "sampler"]
    assert capsys.readouterr().out.splitlines() == ["# dco one", "# dco two", "# sampler one"]


def test_a_failed_branch_raises_once_every_branch_has_ended(capsys):
    ended = []

    def failing():
        blockparams.log("dtc starts")
        raise blockparams.BlockError("DTC run failed")

    def other():
        ended.append(True)
        return 1

    with pytest.raises(blockparams.BlockError, match="DTC run failed"):
        blockparams.branches([other, failing])
    assert ended == [True]
    assert capsys.readouterr().out.splitlines() == ["# dtc starts"]


def test_cpu_parts_side_by_side_are_told_apart(monkeypatch):
    cpu = blockparams.Cpu()

    def runs(seconds):
        def part():
            for each in seconds:
                for meter in blockparams.ngrun._meters.get():
                    meter.append(each)
        return part

    blockparams.branches([lambda: cpu.measure("dco", runs([2.0, 3.0])), lambda: cpu.measure("dtc", runs([7.0]))])
    assert cpu.parts == {"dco": 5.0, "dtc": 7.0}
    assert cpu.total() == 12.0
