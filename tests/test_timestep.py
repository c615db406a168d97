import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dcochar  # noqa: E402
import dtcchar  # noqa: E402
import timestep  # noqa: E402

STEPS = [4e-12, 2e-12, 1e-12, 0.5e-12, 0.25e-12]


# convergence decision

def test_known_converged_step():
    # changes 0.5, 0.2, 0.05, 0.02 against a tenth of 0.1
    values = [1.0, 1.5, 1.7, 1.75, 1.77]
    assert timestep.changes(STEPS, values, False) == pytest.approx([0.5, 0.2, 0.05, 0.02])
    assert timestep.converged_step(STEPS, values, 0.1) == 1e-12


def test_falling_and_rising_changes_both_count():
    falling = [2.0, 1.5, 1.3, 1.25, 1.24]
    assert timestep.converged_step(STEPS, falling, 0.1) == 1e-12
    # a large drop at the last halving is not converged
    assert timestep.converged_step(STEPS, [1.0, 1.0, 1.0, 1.0, 0.8], 0.1) is None
    assert timestep.converged_step(STEPS, [1.0, 1.0, 1.0, 1.0, 1.2], 0.1) is None


def test_every_later_halving_must_stay_small():
    # a quiet start followed by a jump: only the steps after the jump count
    values = [1.0, 1.01, 1.3, 1.31, 1.32]
    assert timestep.converged_step(STEPS, values, 0.1) == 1e-12
    values = [1.0, 1.01, 1.02, 1.03, 1.5]
    assert timestep.converged_step(STEPS, values, 0.1) is None


def test_a_change_equal_to_the_tenth_is_not_converged():
    assert timestep.converged_step(STEPS[:2], [1.0, 1.25], 0.25) is None
    assert timestep.converged_step(STEPS[:2], [1.0, 1.24], 0.25) == 4e-12


def test_relative_change_is_in_percent_of_the_larger_step():
    # 0.1% moves more than 0.065%, 0.06% does not
    assert timestep.changes(STEPS[:2], [5.5, 5.5055], True) == pytest.approx([0.1])
    assert timestep.converged_step(STEPS[:2], [5.5, 5.5055], 0.065, True) is None
    assert timestep.converged_step(STEPS[:2], [5.5, 5.4967], 0.065, True) == 4e-12
    assert timestep.converged_step(STEPS[:2], [5.5, 5.5033], 0.065, True) == 4e-12


def test_a_failed_simulation_is_never_converged():
    # the 1 ps run failed: only the steps below it can count
    assert timestep.converged_step(STEPS, [1.0, 1.0, None, 1.0, 1.0], 0.1) == 0.5e-12
    assert timestep.changes(STEPS, [1.0, 1.0, None, 1.0, 1.0], False) == [0.0, None, None, 0.0]
    assert timestep.converged_step(STEPS, [1.0, 1.0, 1.0, 1.0, None], 0.1) is None
    assert timestep.converged_step(STEPS, [None] * 5, 0.1) is None


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), "abc"])
def test_a_garbled_value_fails(garbled):
    with pytest.raises((timestep.TimestepError, ValueError, TypeError)):
        timestep.converged_step(STEPS, [1.0, 1.0, garbled, 1.0, 1.0], 0.1)


def test_bad_step_lists_fail():
    with pytest.raises(timestep.TimestepError):
        timestep.converged_step(STEPS, [1.0, 1.0, 1.0], 0.1)
    with pytest.raises(timestep.TimestepError):
        timestep.converged_step(list(reversed(STEPS)), [1.0] * 5, 0.1)
    with pytest.raises(timestep.TimestepError):
        timestep.converged_step([1e-12], [1.0], 0.1)
    with pytest.raises(timestep.TimestepError):
        timestep.changes(STEPS[:2], [0.0, 1.0], True)


def test_common_step_is_the_smallest_in_either_order():
    assert timestep.common_step({"a": 2e-12, "b": 0.5e-12}) == 0.5e-12
    assert timestep.common_step({"b": 0.5e-12, "a": 2e-12}) == 0.5e-12
    assert timestep.common_step({"a": 2e-12, "b": None}) is None
    assert timestep.common_step({}) is None


def test_a_part_is_halved_again_until_its_last_change_is_small():
    runs = {"dtc": {"steps": STEPS[:3], "values": [{"lsb_ps": 0.70, "inl_pp_ps": 0.5},
                                                   {"lsb_ps": 0.72, "inl_pp_ps": 0.7},
                                                   {"lsb_ps": 0.72, "inl_pp_ps": 0.75}]}}
    assert timestep.settled("dtc", runs)
    runs["dtc"]["values"][2]["inl_pp_ps"] = 0.85
    assert not timestep.settled("dtc", runs)
    runs["dtc"]["values"][2]["inl_pp_ps"] = 0.55
    assert not timestep.settled("dtc", runs)
    runs["dtc"]["values"][2] = {"lsb_ps": None, "inl_pp_ps": None, "failure": "timestep too small"}
    assert not timestep.settled("dtc", runs)


def test_a_failed_part_is_recorded_and_the_rest_goes_on(monkeypatch, tmp_path):
    def fail(*arguments):
        raise dtcchar.DtcCharError("dtcchar.sp: ngspice failed (timestep too small)")

    monkeypatch.setattr(timestep, "measure_dtc", fail)
    part, step, values, _ = timestep.run_task(("dtc", 2e-12, "h", "n", str(tmp_path), 81))
    assert (part, step) == ("dtc", 2e-12)
    assert values["lsb_ps"] is None and values["inl_pp_ps"] is None
    assert "timestep too small" in values["failure"]


# measurements from their parts

def test_dco_figures_from_three_points(monkeypatch, tmp_path):
    frequencies = {7680: 5.48e9, 8192: 5.50e9, 8704: 5.52e9}

    def fake(header, netlist, workdir, runs, jobs, timing, prefix):
        assert dcochar.MAX_STEP == 0.5e-12
        assert timing.window == dcochar.COARSE.window
        return [[dcochar.Result(frequencies[p.fine], 1e-3, 6, 0.0) for p in run] for run in runs]

    monkeypatch.setattr(dcochar, "measure_runs", fake)
    values = timestep.measure_dco("h", "n", str(tmp_path), 0.5e-12, 81)
    assert values["dco_ghz"] == pytest.approx(5.50)
    assert values["kfine_khz"] == pytest.approx(40e6 / 1024 / 1e3)


def test_dtc_figures_from_known_delays(monkeypatch, tmp_path):
    codes = np.array(timestep.DTC_CODES, float)
    # 0.7 ps a code, with a 0.4 ps peak-to-peak saw that repeats every 16 codes
    saw = 0.4e-12 * ((codes % 16) / 15 - 0.5)

    def fake(header, netlist, workdir, asked, period, max_step):
        assert list(asked) == list(timestep.DTC_CODES)
        assert max_step == 1e-12 and period == timestep.DTC_PERIOD
        return 50e-12 + 0.7e-12 * codes + saw

    monkeypatch.setattr(dtcchar, "measure", fake)
    values = timestep.measure_dtc("h", "n", str(tmp_path), 1e-12)
    assert values["lsb_ps"] == pytest.approx(0.7, abs=0.01)
    assert values["inl_pp_ps"] == pytest.approx(0.4, abs=0.05)


# sampler deck and log

def test_sampler_deck_sets_every_transient_step():
    text = timestep.SAMPLER_DECK.read_text()
    count = sum(1 for line in text.splitlines() if timestep.TRAN.match(line))
    assert count >= 1
    deck = timestep.sampler_deck(text, "header.spice", "cells.spice", 0.5e-12)
    trans = [line for line in deck.splitlines() if timestep.TRAN.match(line)]
    assert len(trans) == count
    for line in trans:
        fields = line.split()
        assert float(fields[1]) == pytest.approx(0.5e-12) and float(fields[4]) == pytest.approx(0.5e-12)
    lines = deck.splitlines()
    assert lines[lines.index(".endc") - 1] == f"echo {timestep.ngrun.FINISHED}"
    assert lines[0].startswith("*") and ".include" in lines[1]


def test_sampler_deck_without_a_transient_fails():
    with pytest.raises(timestep.TimestepError):
        timestep.sampler_deck("title\n.control\nprint offset_ps\n.endc\n.end\n", "h", "n", 1e-12)


def test_offset_from_log():
    assert timestep.offset_from_log("resolved_ps = 1\noffset_ps = -1.3100000000e-01\n") == pytest.approx(-0.131)
    for bad in ("", "offset_ps = 1\noffset_ps = 2\n", "offset_ps = abc\n", "offset_ps = nan\n"):
        with pytest.raises(timestep.TimestepError):
            timestep.offset_from_log(bad)


# document

def fake_result(folder, chosen=1e-12):
    part = {"steps": STEPS[:2], "cpu_s": [10.0, 20.0]}
    runs = {"dco": dict(part, values=[{"dco_ghz": 5.5, "kfine_khz": 41.0}, {"dco_ghz": 5.501, "kfine_khz": 41.1}]),
            "dtc": dict(part, values=[{"lsb_ps": 0.72, "inl_pp_ps": 0.6}, {"lsb_ps": 0.72, "inl_pp_ps": 0.61}]),
            "sampler": dict(part, values=[{"offset_ps": 0.01}, {"offset_ps": 0.012}])}
    largest, moves, _ = timestep.decide(runs)
    return {"corner": "tt_0p70v_25c", "wire_cap": "1.5e-16", "folder": str(folder), "band": 81,
            "quantities": [q._asdict() for q in timestep.QUANTITIES], "parts": timestep.PARTS, "runs": runs,
            "moves": moves, "largest": largest, "chosen": chosen, "band_search_cpu_s": 1.0,
            "netlists": {"dco": {"path": "spice/dco.sp", "commit": "abc1234", "blob": "0123456789", "edited": False}},
            "dtc_codes": [0, 16], "dtc_period_s": 2.4e-9}


def test_doc_names_its_command_and_every_step(tmp_path):
    run = tmp_path / "tt" / "spec"
    run.mkdir(parents=True)
    (run / timestep.RESULT_FILE).write_text(json.dumps(fake_result(run)))
    out = tmp_path / "timestep.rst"
    timestep.write_doc(out, [tmp_path / "tt"], "python3 benches/timestep.py --doc x tt")
    text = out.read_text()
    assert text.splitlines()[0] == ".. Written by python3 benches/timestep.py --doc x tt"
    assert "tt_0p70v_25c" in text and "4 ps" in text and "2 ps" in text and "abc1234" in text


def test_doc_without_a_run_fails(tmp_path):
    with pytest.raises(timestep.TimestepError):
        timestep.write_doc(tmp_path / "timestep.rst", [tmp_path], "command")


def test_doc_lists_a_run_that_did_not_finish(tmp_path):
    result = fake_result(tmp_path)
    result["runs"]["dtc"]["values"][0] = {"lsb_ps": None, "inl_pp_ps": None, "failure": "timestep too small"}
    largest, moves, chosen = timestep.decide(result["runs"])
    result.update(largest=largest, moves=moves, chosen=chosen)
    (tmp_path / timestep.RESULT_FILE).write_text(json.dumps(result))
    out = tmp_path / "timestep.rst"
    assert timestep.write_doc(out, [tmp_path], "command") == ["tt_0p70v_25c dtc at 4 ps"]
    text = out.read_text()
    assert "did not finish (timestep too small)" in text and "failed" in text
    assert largest["lsb_ps"] is None and largest["dco_ghz"] == 4e-12
