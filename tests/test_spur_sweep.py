import sys
from fractions import Fraction
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import spur_sweep  # noqa: E402


def table_file(tmp_path, lines):
    path = tmp_path / "corner.params"
    path.write_text("# test\nreference_hz 250000000.0\n" + "".join(line + "\n" for line in lines))
    return path


def linear_table(tmp_path, lsb=0.8e-12, codes=300):
    return table_file(tmp_path, [f"dtc_delay {c} {10e-12 + c * lsb!r}" for c in range(codes + 1)])


def test_codes_per_period_of_a_linear_dtc(tmp_path):
    reference, codes, delays = spur_sweep.read_table(linear_table(tmp_path))
    assert spur_sweep.dtc_codes_per_period(20, reference, codes, delays) == pytest.approx(250.0, rel=1e-9)
    assert spur_sweep.dtc_codes_per_period(25, reference, codes, delays) == pytest.approx(200.0, rel=1e-9)


def test_folds_of_a_fifteen_code_pattern():
    folds = spur_sweep.fold_fcws(lambda fcw: 240.0)
    assert len(folds) == 4 * 14
    assert folds[Fraction(20) + Fraction(68, 1024)] == "20+1/15"
    assert folds[Fraction(23) + Fraction(956, 1024)] == "23+14/15"
    assert all(spur_sweep.LOW < fcw < spur_sweep.HIGH for fcw in folds)


def test_folds_follow_k_across_the_range():
    # K falls with the FCW, so the pattern's count falls from 16 at FCW 20 to 14 at FCW 22 and 23
    folds = spur_sweep.fold_fcws(lambda fcw: 5120.0 / fcw)
    counts = {int(fcw): label.split("/")[1] for fcw, label in folds.items()}
    assert counts == {20: "16", 21: "15", 22: "14", 23: "14"}


def test_sweep_list_holds_the_folds_the_ends_and_at_least_64():
    fcws = dict(spur_sweep.sweep_list(lambda fcw: 160.0))
    assert len(fcws) >= spur_sweep.SMALLEST
    for fcw in spur_sweep.OTHERS:
        assert fcw in fcws
    assert fcws[Fraction(20) + Fraction(102, 1024)] == "20+1/10"
    assert [f for f in fcws if f.denominator > 1024] == []


def test_sweep_list_holds_three_steps_either_side_of_every_whole_fcw():
    fcws = dict(spur_sweep.sweep_list(lambda fcw: 240.0))
    near = [fcw for fcw in fcws if min(fcw - int(fcw), 1 - (fcw - int(fcw))) * 1024 in (1, 2, 3)]
    assert len(near) == 24
    assert Fraction(20) + Fraction(1, 1024) in fcws and Fraction(23) + Fraction(1021, 1024) in fcws
    assert Fraction(20) - Fraction(1, 1024) not in fcws and Fraction(24) + Fraction(1, 1024) not in fcws


def test_calibration_line_is_read():
    text = ("# converged over 4000000 cycles at mu 2^-12, then 40000 at the operating mu 2^-14\n"
            "locked = 1\n")
    assert spur_sweep.calibration_of(text) == (4000000, 12, 40000)


@pytest.mark.parametrize("text", ["locked = 1\n",
                                  "# converged over 4e6 cycles at mu 2^-12, then 40000 at the operating mu 2^-14\n",
                                  "# converged over 1 cycles at mu 2^-12, then 2 at the operating mu 2^-14\n" * 2])
def test_missing_or_garbled_calibration_fails(text):
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.calibration_of(text)


@pytest.mark.parametrize("lines, message", [
    (["dtc_delay 0 1e-11", "dtc_delay 1 x"], "garbled"),
    (["dtc_delay 0 1e-11"], "fewer than two"),
    (["dtc_delay 0 1e-11", "dtc_delay 2 1.2e-11"], "not consecutive"),
])
def test_garbled_or_missing_tables_fail(tmp_path, lines, message):
    with pytest.raises(spur_sweep.SweepError, match=message):
        spur_sweep.read_table(table_file(tmp_path, lines))


def test_falling_delays_fail(tmp_path):
    reference, codes, delays = spur_sweep.read_table(linear_table(tmp_path, lsb=-0.8e-12))
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.dtc_codes_per_period(20, reference, codes, delays)


def test_worst_spur_skips_unlocked_runs():
    rows = [{"fcw": "20+1/2", "fcw_value": "20.5", "spur_dbc": -40.0, "locked": 0},
            {"fcw": "21+1/15", "fcw_value": "21.06", "spur_dbc": -52.0, "locked": 1},
            {"fcw": "22+1/4", "fcw_value": "22.25", "spur_dbc": -61.0, "locked": 1},
            {"fcw": "23+1/2", "fcw_value": "23.5", "spur_dbc": "", "locked": 0}]
    assert spur_sweep.worst(rows)["fcw"] == "21+1/15"
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.worst([rows[0], rows[3]])


def test_report_figures_with_and_without_a_tone():
    text = "# log\nlocked = 1\nsigma_e_ps = 0.7\nspur_dbc = -48.72\njitter_ps = 0.61\nbw_mhz = 3.1\n"
    assert spur_sweep.figures_of(text)["spur_dbc"] == -48.72
    assert spur_sweep.figures_of(text.replace("-48.72", "-inf"))["spur_dbc"] == float("-inf")


@pytest.mark.parametrize("old, new", [("-48.72", "nan"), ("-48.72", "inf"), ("0.61", "-inf"),
                                      ("bw_mhz = 3.1\n", ""), ("0.61", "0.6x")])
def test_garbled_or_missing_report_figures_fail(old, new):
    text = "locked = 1\nspur_dbc = -48.72\njitter_ps = 0.61\nbw_mhz = 3.1\n"
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.figures_of(text.replace(old, new))
