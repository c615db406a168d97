import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402
import mismatch_estimate  # noqa: E402

TINY = """* two inverters under a buffer, twice
.subckt inv vdd vss a y fins=2
.param aj=1e-16
N1 y a vdd vdd pmos_rvt l=20n nfin={fins} asej={fins*aj}
N2 y a vss vss nmos_rvt l=20n nfin={fins} asej={fins*aj}
Cw y vss {wire_cap}
.ends inv
.subckt buf vdd vss a y
X1 vdd vss a m inv fins=3
X2 vdd vss m y inv
.ends buf
.subckt dtc vdd vss a y
Xa vdd vss a m buf
Xb vdd vss m y buf $ second stage
N9 y a vss vss nmos_rvt l=20n nfin=1
.ends dtc
.subckt sampler vdd vss a q
X1 vdd vss a q inv fins=1
.ends sampler
"""


def blocks():
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n"
                   for cell in ("dco", "dtc", "sampler", "counter", "cgm_bias", "outbuf"))


def test_flatten_names_every_device_by_its_path():
    lines, devices = mismatch.flatten(mismatch.parse_subckts(TINY), "dtc")
    names = [lines[index].split()[0] for index in devices]
    assert names == ["NXa_X1_N1", "NXa_X1_N2", "NXa_X2_N1", "NXa_X2_N2",
                     "NXb_X1_N1", "NXb_X1_N2", "NXb_X2_N1", "NXb_X2_N2", "N9"]
    first = lines[devices[0]].split()
    assert first[1:5] == ["Xa_m", "a", "vdd", "vdd"]
    assert "nfin=3" in first and "asej=3e-16" in first
    assert "nfin=2" in lines[devices[2]].split()
    assert "CXb_X2_Cw y vss {wire_cap}" in lines


def test_every_dtc_and_sampler_device_gets_a_value():
    text, drawn = mismatch.mismatched_netlist(blocks(), 3, 0.015)
    mismatch.check_draws(drawn)
    assert [(item.block, item.devices) for item in drawn] == [("dtc", 477), ("sampler", 53)]
    dtc = mismatch.blockparams.subckt_body(text, "dtc")
    assert dtc.count("delvtrand=") == 477
    assert "dtc_tap" not in dtc and "dtc_inv" not in dtc
    # the other blocks are left as they were
    assert mismatch.blockparams.subckt_body(text, "counter") == mismatch.blockparams.subckt_body(blocks(), "counter")


def test_a_device_without_a_value_fails():
    _, drawn = mismatch.mismatched_netlist(TINY, 1, 0.015)
    short = [drawn[0]._replace(devices=drawn[0].devices - 1)] + drawn[1:]
    with pytest.raises(mismatch.MismatchError, match="dtc: 8 devices"):
        mismatch.check_draws(short)


def test_draw_sigma_and_repeat():
    values = mismatch.draw(5, "dtc", 4000, 0.015)
    assert values.size == 4000
    assert np.std(values) == pytest.approx(0.015, rel=0.1)
    assert abs(np.mean(values)) < 0.002
    assert np.array_equal(values, mismatch.draw(5, "dtc", 4000, 0.015))
    assert not np.allclose(values, mismatch.draw(6, "dtc", 4000, 0.015))
    assert not np.allclose(values, mismatch.draw(5, "sampler", 4000, 0.015))


def test_same_seed_same_netlist():
    first, _ = mismatch.mismatched_netlist(TINY, 2, 0.015)
    again, _ = mismatch.mismatched_netlist(TINY, 2, 0.015)
    other, _ = mismatch.mismatched_netlist(TINY, 3, 0.015)
    assert first == again
    assert first != other


def test_worst_in_both_orders():
    assert mismatch.worst({1: 300.0, 2: 250.0}, largest=False) == (2, 250.0)
    assert mismatch.worst({1: 250.0, 2: 300.0}, largest=False) == (1, 250.0)
    assert mismatch.worst({1: -40.0, 2: -36.0}, largest=True) == (2, -36.0)
    assert mismatch.worst({1: -36.0, 2: -40.0}, largest=True) == (1, -36.0)


def seeds(**changes):
    results = {seed: mismatch.Seed(400.0 - seed, 1.0, 0.78, -2.0, -45.0 + seed / 10, 1.0) for seed in mismatch.SEEDS}
    for key, value in changes.items():
        results[int(key[1:])] = value
    return results


def test_figures_pick_the_worst_seed():
    lines = mismatch.figure_lines(seeds())
    assert lines[1:] == ["dtc_range_ps = 392.0000", "spur_dbc = -44.2000"]
    assert "seed 8" in lines[0]


def test_a_missing_seed_fails():
    results = seeds()
    del results[4]
    with pytest.raises(mismatch.MismatchError, match=r"seeds \[4\]"):
        mismatch.figure_lines(results)


@pytest.mark.parametrize("bad", [
    mismatch.Seed(float("nan"), 1.0, 0.78, -2.0, -45.0, 1.0),
    mismatch.Seed(400.0, 1.0, 0.78, -2.0, "-45", 1.0),
    mismatch.Seed(400.0, 1.0, 0.78, -2.0, math.inf, 1.0),
    mismatch.Seed(400.0, 1.0, 0.78, None, -45.0, 1.0),
    mismatch.Seed(400.0, 1.0, 0.78, -2.0, -45.0, 0.0),
    {"range_ps": 400.0},
])
def test_a_garbled_seed_fails(bad):
    with pytest.raises(mismatch.MismatchError, match="seed 3"):
        mismatch.figure_lines(seeds(s3=bad))


def test_no_tone_in_any_seed_fails():
    results = {seed: figures._replace(spur_dbc=-math.inf) for seed, figures in seeds().items()}
    with pytest.raises(mismatch.MismatchError, match="no seed gave a fractional tone"):
        mismatch.figure_lines(results)


# estimate of the INL with mismatch


def test_inl_spread_of_a_known_bump():
    codes = np.arange(33, dtype=float)
    nominal = codes * 1e-12
    errors = np.zeros((2, 33))
    errors[1, 16] = 2e-12
    spread = mismatch_estimate.inl_spread(nominal, errors, 32)
    assert spread[0] == pytest.approx(0.0, abs=1e-18)
    # a lone bump of 2 ps stands about 2 ps above the fitted line through the rest
    assert spread[1] == pytest.approx(2e-12 * (1 - 1 / 33), rel=0.02)


def sigmas(**given):
    groups = ["tap", "unit", "driver", *mismatch_estimate.TREE]
    return {group: given.get(group, (0.0, 0.0)) for group in groups}


def test_taps_add_up_along_the_line():
    rng = np.random.RandomState(1)
    codes = [0, 16 * 4, 16 * 16]
    errors = mismatch_estimate.random_tables(sigmas(tap=(1.0, 0.0)), codes, 20000, rng)
    spread = errors.std(axis=0)
    assert spread[0] == 0
    assert spread[1] == pytest.approx(2.0, rel=0.05)
    assert spread[2] == pytest.approx(4.0, rel=0.05)


def test_tree_groups_are_shared_by_their_taps():
    rng = np.random.RandomState(2)
    codes = [16 * 8, 16 * 15, 16 * 16]
    errors = mismatch_estimate.random_tables(sigmas(level3=(1.0, 0.0)), codes, 4000, rng)
    # taps 8 and 15 pass the same side of level 3, tap 16 the next
    assert np.allclose(errors[:, 0], errors[:, 1])
    assert abs(np.corrcoef(errors[:, 1], errors[:, 2])[0, 1]) < 0.1


def test_fine_units_weigh_by_the_bits():
    rng = np.random.RandomState(3)
    errors = mismatch_estimate.random_tables(sigmas(unit=(0.0, 1.0)), [0, 1, 3, 15, 16 + 15], 20000, rng)
    variance = errors.var(axis=0)
    assert variance[0] == 0
    assert variance[1:4] == pytest.approx([1.0, 3.0, 15.0], rel=0.05)
    assert np.allclose(errors[:, 3], errors[:, 4])


def test_group_sensitivities_leave_out_the_checks():
    shifts = np.zeros((len(mismatch_estimate.PROBES), 2))
    for index, (group, _, sign) in enumerate(mismatch_estimate.PROBES):
        if group == "tap":
            shifts[index] = (3.0, 3.0)
        if sign < 0:
            shifts[index] = (100.0, 100.0)
        if group == "unit":
            shifts[index] = (0.0, 2.0)
    result = mismatch_estimate.group_sensitivities(shifts)
    assert result["tap"] == pytest.approx((6.0, 0.0))
    assert result["unit"] == pytest.approx((0.0, 4.0))
    assert "reversed" not in result


def test_a_missing_edge_fails():
    time_axis = np.linspace(0, 3.2e-9, 3201)
    vdd = 0.7
    rises = mismatch_estimate.RISE_AT
    good = np.zeros_like(time_axis)
    for rise in rises:
        good[(time_axis > rise + 0.1e-9) & (time_axis < rise + 0.4e-9)] = vdd
    delays = mismatch_estimate.probe_delays(time_axis, {"v(out0)": good}, vdd, 1)
    assert delays[0] == pytest.approx([0.1e-9 - mismatch_estimate.EDGE / 2] * 2, abs=2e-12)
    bad = good.copy()
    bad[time_axis > rises[1]] = 0.0
    with pytest.raises(mismatch_estimate.EstimateError, match="rises 0 times"):
        mismatch_estimate.probe_delays(time_axis, {"v(out0)": bad}, vdd, 1)
