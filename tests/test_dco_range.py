import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blockmath  # noqa: E402
import blockparams  # noqa: E402
import dcochar  # noqa: E402
from blockmath import MeasureError  # noqa: E402

TOP = blockparams.FINE_TOP
CENTRE = blockparams.FINE_CENTRE


def band_frequency(band, fine, step=0.009, span=0.09):
    """A DCO whose period falls linearly with the band code, with a 9% fine range."""
    centre = 1 / (1 / 3.0e9 - band * step / 3.0e9 / (1 + 60 * step))
    return centre * (1 + span * (fine - CENTRE) / (TOP + 1))


def synthetic_runs(monkeypatch, calls, garble=None, counts=None):
    counts = [] if counts is None else counts

    def measure_runs(header, netlist, workdir, runs, jobs, timing, prefix, tolerant=False):
        calls.append([p.band for run in runs for p in run])
        counts.append(len(runs))
        results = []
        for run in runs:
            rows = []
            for point in run:
                f = band_frequency(point.band, point.fine)
                if garble and (point.band, point.fine) == garble:
                    f = band_frequency(point.band, 0) * 0.99
                rows.append(dcochar.Result(f, 1e-3, 10.0, 0.0))
            results.append(rows)
        return results

    monkeypatch.setattr(blockparams.dcochar, "measure_runs", measure_runs)


def table_result(band, centres):
    points = [(b, code, band_frequency(b, code)) for b in (band - 1, band, band + 1)
              for code in (0, CENTRE, TOP)]
    f = band_frequency(band, CENTRE)
    # 10 mV and 20 K move this DCO by 3% of f
    return {"band": band, "points": points, "centres": centres, "lock_hz": f,
            "kvdd": 0.015 * f / 0.01, "ktemp": -0.015 * f / 20}


def corner(tmp_path):
    return blockparams.Corner("tt", tmp_path / "h", tmp_path / "n", tmp_path, 0.7, 1.5e-16)


def expected_bands(low, high):
    return [b for b in range(128) if band_frequency(b, TOP) >= low and band_frequency(b, 0) <= high]


@pytest.mark.parametrize("bias", [1.0, 0.97, 1.03])
def test_range_holds_every_band_that_reaches_the_widened_range(monkeypatch, tmp_path, bias):
    calls, counts = [], []
    synthetic_runs(monkeypatch, calls, counts=counts)
    # search centres off by bias, so that a wrong prediction must be extended
    centres = {b: bias * band_frequency(b, CENTRE) for b in (0, 63, 127)}
    result = blockparams.measure_range(corner(tmp_path), tmp_path, table_result(70, centres), blockparams.Cpu())
    assert result["drift"] == pytest.approx(0.03, rel=1e-9)
    low, high = 5e9 * 0.97, 6e9 * 1.03
    assert (result["low"], result["high"]) == pytest.approx((low, high))
    needed = expected_bands(low, high)
    assert result["needed"] == needed
    listed = result["listed"]
    assert listed == list(range(listed[0], listed[-1] + 1))
    assert listed[0] < needed[0] and listed[-1] > needed[-1]
    written = {b for b, _, _ in result["points"]}
    assert written == set(listed) - {69, 70, 71}
    # the table's bands are not measured again
    assert not {69, 70, 71} & {b for call in calls for b in call}
    for band, code, f in result["points"]:
        assert code in (0, CENTRE, TOP) and f == band_frequency(band, code)
    if bias == 1.0:
        assert len(calls) == 1 and len(listed) == len(needed) + 2
    elif bias < 1:
        assert len(calls) > 1
    # a round of a few bands goes in one run
    assert counts[0] == blockparams.RANGE_RUNS
    assert all(count == 1 for call, count in zip(calls, counts) if len(set(call)) < blockparams.RANGE_BANDS_A_RUN)


def test_range_at_a_known_corner_of_the_table():
    ends = {b: (band_frequency(b, 0), band_frequency(b, TOP)) for b in range(128)}
    low, high = blockmath.widened_range(5e9, 6e9, 0.02)
    assert (low, high) == pytest.approx((4.9e9, 6.12e9))
    bands = blockmath.reaching_bands(ends, low, high)
    assert bands == expected_bands(low, high)
    assert ends[bands[0]][1] >= low > ends[bands[0] - 1][1]
    assert ends[bands[-1]][0] <= high < ends[bands[-1] + 1][0]
    assert blockmath.open_ends({b: ends[b] for b in bands}, low, high, 127) == [bands[0] - 1, bands[-1] + 1]
    closed = {b: ends[b] for b in range(bands[0] - 1, bands[-1] + 2)}
    assert blockmath.open_ends(closed, low, high, 127) == []


def test_estimate_of_the_band_ends_is_exact_for_a_linear_period():
    centres = {b: band_frequency(b, CENTRE) for b in (0, 63, 127)}
    ends = blockmath.band_ends_estimate(centres, 0.955, 1.045, 127)
    for band in (5, 70, 100):
        assert ends[band][0] == pytest.approx(0.955 * band_frequency(band, CENTRE), rel=1e-12)
        assert ends[band][1] == pytest.approx(1.045 * band_frequency(band, CENTRE), rel=1e-12)


@pytest.mark.parametrize("centres, low, high", [
    ({0: 3e9, 127: 8e9}, 1.05, 0.95),
    ({0: 3e9, 60: 5e9}, 0.95, 1.05),
    ({0: 3e9, 127: float("nan")}, 0.95, 1.05),
])
def test_garbled_centres_or_shares_fail(centres, low, high):
    with pytest.raises(MeasureError):
        blockmath.band_ends_estimate(centres, low, high, 127)


def test_garbled_range_inputs_fail():
    with pytest.raises(MeasureError):
        blockmath.widened_range(6e9, 5e9, 0.03)
    with pytest.raises(MeasureError):
        blockmath.widened_range(5e9, 6e9, float("nan"))
    with pytest.raises(MeasureError):
        blockmath.open_ends({10: (5.1e9, 5.0e9)}, 4.9e9, 6.1e9, 127)


def test_a_band_that_does_not_rise_with_the_fine_code_fails(monkeypatch, tmp_path):
    synthetic_runs(monkeypatch, [], garble=(80, TOP))
    centres = {b: band_frequency(b, CENTRE) for b in (0, 63, 127)}
    with pytest.raises(blockparams.BlockError, match="band 80"):
        blockparams.measure_range(corner(tmp_path), tmp_path, table_result(70, centres), blockparams.Cpu())


def test_a_failed_run_fails(monkeypatch, tmp_path):
    def measure_runs(*args, **kwargs):
        raise dcochar.DcoCharError("no steady oscillation")

    monkeypatch.setattr(blockparams.dcochar, "measure_runs", measure_runs)
    centres = {b: band_frequency(b, CENTRE) for b in (0, 63, 127)}
    with pytest.raises(blockparams.BlockError, match="range run failed"):
        blockparams.measure_range(corner(tmp_path), tmp_path, table_result(70, centres), blockparams.Cpu())


def test_range_sequence_is_gray_ordered_with_slow_repeats():
    bands = list(range(20, 70))
    points, keep = blockparams.range_sequence(bands)
    assert set(keep) == {(b, code) for b in bands for code in (0, CENTRE, TOP)}
    for (band, code), index in keep.items():
        assert points[index] == dcochar.Point(band, code, 0, 0)
    order = []
    for point in points:
        if not order or order[-1] != point.band:
            order.append(point.band)
    assert order == sorted(bands, key=blockparams.gray_rank)
    assert [blockparams.gray_rank(b) ^ (blockparams.gray_rank(b) >> 1) for b in bands] == bands
    # each band is entered at the code the last one ended on
    for before, after in zip(points, points[1:]):
        if before.band != after.band:
            assert before.fine == after.fine
    repeated = sum(1 for a, b in zip(points, points[1:]) if a == b)
    slow = sum(max([n for bit, n in blockparams.dcobench.SLOW_REPEATS.items() if (a ^ b) >> bit & 1], default=0)
               for a, b in zip(order, order[1:]))
    assert repeated == slow > 0
    assert len(points) == 3 * len(bands) + slow



# bands of the FCWs the model bench runs

FCWS = (20, 20 + 1 / 1024, 22, 23 + 1023 / 1024, 24)


def full_tables():
    return {b: {code: band_frequency(b, code) for code in (0, CENTRE, TOP)} for b in range(128)}


@pytest.mark.parametrize("bias", [1.0, 0.97, 1.03])
def test_fcw_bands_give_the_pick_of_every_band(monkeypatch, tmp_path, bias):
    calls, counts = [], []
    synthetic_runs(monkeypatch, calls, counts=counts)
    centres = {b: bias * band_frequency(b, CENTRE) for b in (0, 63, 127)}
    result = blockparams.measure_fcw_bands(corner(tmp_path), tmp_path, table_result(70, centres), FCWS,
                                           blockparams.Cpu())
    every = full_tables()
    listed = {b: every[b] for b in result["listed"]}
    for fcw in FCWS:
        pick = blockparams.model_band(every, fcw * 250e6)
        assert result["picks"][fcw] == pick == blockparams.model_band(listed, fcw * 250e6)
        assert {pick - 1, pick, pick + 1} <= set(result["listed"])
    # the table's bands are not measured again, and no band of the whole range is swept
    assert not {69, 70, 71} & {b for call in calls for b in call}
    swept = {b for b, _, _ in result["points"]}
    assert swept == set(result["listed"]) - {69, 70, 71}
    assert len(swept) < len(expected_bands(5e9, 6e9))
    for band, code, f in result["points"]:
        assert code in (0, CENTRE, TOP) and f == band_frequency(band, code)
    if bias == 1.0:
        assert len(calls) == 1 and swept == {67, 68, 77, 78, 79, 85, 86, 87}


def test_model_band_at_known_tables():
    tables = {10: {0: 4.9e9, CENTRE: 5.0e9, TOP: 5.1e9}, 11: {0: 4.95e9, CENTRE: 5.05e9, TOP: 5.15e9},
              12: {0: 5.0e9, CENTRE: 5.1e9, TOP: 5.2e9}}
    # 5.04 GHz: code 14745 in band 10, 7373 in band 11 (819 from the centre), 3276 in band 12
    assert blockparams.fine_for_frequency(tables[11], 5.04e9) == 7373
    assert blockparams.model_band(tables, 5.04e9) == 11
    assert blockparams.model_band(tables, 5.01e9) == 10
    # in the middle of two centres the lower band wins, as in the model
    assert blockparams.model_band(tables, 5.025e9) == 10
    assert blockparams.model_band(tables, 5.3e9) is None
    assert blockparams.centre_bracket({b: t[CENTRE] for b, t in tables.items()}, 5.04e9) == ((10, 11), None)
    assert blockparams.centre_bracket({11: 5.05e9, 12: 5.1e9}, 5.04e9) == (None, 10)
    assert blockparams.centre_bracket({10: 5.0e9, 11: 5.05e9}, 5.07e9) == (None, 12)
    assert blockparams.centre_bracket({0: 5.0e9, 1: 5.05e9}, 4.9e9) == ((0, 0), None)


def test_bands_out_of_order_fail():
    tables = {10: {0: 4.9e9, CENTRE: 5.0e9, TOP: 5.1e9}, 11: {0: 4.95e9, CENTRE: 4.99e9, TOP: 5.15e9}}
    with pytest.raises(blockparams.BlockError, match="band 11"):
        blockparams.check_band_order(tables)


def test_fcw_bands_that_do_not_close_fail(monkeypatch, tmp_path):
    synthetic_runs(monkeypatch, [])
    monkeypatch.setattr(blockparams, "RANGE_ROUNDS", 0)
    centres = {b: band_frequency(b, CENTRE) for b in (0, 63, 127)}
    with pytest.raises(blockparams.BlockError, match="did not close"):
        blockparams.measure_fcw_bands(corner(tmp_path), tmp_path, table_result(70, centres), FCWS, blockparams.Cpu())
