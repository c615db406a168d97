import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco  # noqa: E402
import dcochar  # noqa: E402


def test_band_sequence_keeps_every_band_at_both_ends_once():
    points, keep = dco.band_sequence()
    assert len(keep) == 2 * dcochar.BANDS
    for (band, fine), index in keep.items():
        assert points[index] == dcochar.Point(band, fine, 0, 0)
    assert {fine for _, fine in keep} == {0, dcochar.FINE_TOP}


def test_band_sequence_moves_one_switch_or_the_fine_code_at_a_time():
    points, _ = dco.band_sequence()
    for before, after in zip(points, points[1:]):
        changed_band = bin(before.band ^ after.band).count("1")
        changed_fine = before.fine != after.fine
        assert (changed_band, changed_fine) in {(0, False), (1, False), (0, True)}


def test_band_sequence_repeats_a_point_after_a_slow_bit_changes():
    points, keep = dco.band_sequence()
    order = [k ^ (k >> 1) for k in range(dcochar.BANDS)]
    # bit 6 changes once (63 to 64 in the sequence), bit 5 twice, each way
    entering = keep[order[64], dcochar.FINE_TOP if 64 % 2 else 0]
    assert points[entering - dco.SLOW_REPEATS[6]:entering + 1] == [points[entering]] * (1 + dco.SLOW_REPEATS[6])
    assert points[entering - dco.SLOW_REPEATS[6] - 1] != points[entering]
    counts = {}
    for k in range(1, len(points)):
        if points[k] == points[k - 1]:
            counts[points[k].band] = counts.get(points[k].band, 0) + 1
    assert counts == {order[32]: 2, order[64]: 5, order[96]: 2}
    assert len(points) == 2 * dcochar.BANDS + 9


def test_band_estimate_ends_and_shape():
    estimate = dco.band_estimate([2e9, 8e9])
    assert estimate[0] == pytest.approx(2e9)
    assert estimate[-1] == pytest.approx(8e9)
    # 1/f is linear in the band code, so the middle is the harmonic mean
    middle = 1 / (0.5 / 2e9 + 0.5 / 8e9)
    assert dco.band_estimate([2e9, 8e9])[127] == pytest.approx(8e9)
    assert 1 / estimate[63] == pytest.approx(1 / 2e9 + (1 / 8e9 - 1 / 2e9) * 63 / 127)
    assert middle < 5e9


def test_chosen_band_is_the_nearest_centre_in_either_order():
    fmin = [5.20e9, 5.42e9, 5.60e9]
    fmax = [5.40e9, 5.62e9, 5.80e9]
    assert dco.chosen_band(fmin, fmax) == 1
    assert dco.chosen_band(fmin[::-1], fmax[::-1]) == 1
    assert dco.chosen_band([5.0e9, 5.3e9], [5.3e9, 5.6e9]) == 1


def test_lock_code_from_the_band_ends():
    span = dcochar.FINE_TOP * 40e3
    low = 5.5e9 - 3000 * 40e3
    assert dco.lock_code(low, low + span) == 3000
    low = 5.5e9 - 12000 * 40e3
    assert dco.lock_code(low, low + span) == 12000
    # kept clear of both ends
    assert dco.lock_code(5.6e9, 5.6e9 + span) == dco.KFINE_SPAN
    assert dco.lock_code(5.0e9, 5.4e9) == dcochar.FINE_TOP - dco.KFINE_SPAN


def test_balanced_runs_keep_the_order_and_even_the_time():
    points, _ = dco.band_sequence()
    estimate = dco.band_estimate([2e9, 8e9])
    runs = dco.balanced(points, estimate, 3)
    assert len(runs) == 3
    assert [p for run in runs for p in run] == points
    times = [sum(dco.BAND_HOLD + dco.WINDOW_PERIODS / estimate[p.band] for p in run) for run in runs]
    assert max(times) < 1.05 * min(times)
    # the slow low bands come first, so the first run has the fewest points
    assert len(runs[0]) < len(runs[-1])
