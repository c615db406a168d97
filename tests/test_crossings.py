import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402


def test_figures_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nrange_ps = 3.669e+02\n  lsb_ps =  7.2e-01 \nnote: range_ps is 1\nglitches = 0\n")
    figures = crossings.read_figures(log)
    assert figures == [{"figure": "range_ps", "value": 366.9}, {"figure": "lsb_ps", "value": 0.72},
                       {"figure": "glitches", "value": 0.0}]


def test_garbled_value_is_not_a_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("range_ps = 3.6.9\nlsb_ps = nan\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(tmp_path / "run.log")


def test_table_keeps_last_value_and_marks_a_failed_run():
    rows = [{"bench": "dtc", "corner": "ss_0p665v_m40c", "figure": "range_ps", "value": 400.0},
            {"bench": "dtc", "corner": "ss_0p665v_m40c", "figure": "range_ps", "value": 410.0},
            {"bench": "dco", "corner": "ff_0p665v_125c", "figure": "fmax_ghz", "value": 9.5},
            {"bench": "dtc", "corner": "ff_0p665v_125c", "figure": "lsb_ps", "value": 0.75}]
    text = crossings.rst_table(rows)
    lines = text.splitlines()
    dco = lines.index("   * - dco.fmax_ghz")
    dtc = lines.index("   * - dtc.range_ps")
    assert dco < dtc
    assert lines[dtc + 1] == "     - 410"
    assert lines[dtc + 2] == "     - failed"
    assert lines[dco + 2] == "     - 9.5"


def test_bench_log_is_the_deck_or_the_command_log(tmp_path):
    deck = tmp_path / "deck"
    deck.mkdir()
    (deck / "run.log").write_text("a = 1\n")
    assert crossings.bench_log(deck) == deck / "run.log"
    command = tmp_path / "command"
    command.mkdir()
    (command / "command.log").write_text("a = 1\n")
    assert crossings.bench_log(command) == command / "command.log"


def test_bench_log_refuses_none_or_both(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.bench_log(tmp_path)
    (tmp_path / "run.log").write_text("a = 1\n")
    (tmp_path / "command.log").write_text("a = 2\n")
    with pytest.raises(crossings.CrossingError):
        crossings.bench_log(tmp_path)


def test_kept_rows_leave_out_the_runs_made_again(tmp_path):
    table = tmp_path / "old.csv"
    table.write_text("bench,corner,figure,value\ndco,ss_0p665v_m40c,fmin_ghz,1.9\nsampler,ss_0p665v_m40c,offset_ps,1.5\n"
                     "sampler,ff_0p665v_125c,offset_ps,-0.5\n")
    rows = crossings.kept_rows(table, {("sampler", "ss_0p665v_m40c")})
    assert rows == [{"bench": "dco", "corner": "ss_0p665v_m40c", "figure": "fmin_ghz", "value": 1.9},
                    {"bench": "sampler", "corner": "ff_0p665v_125c", "figure": "offset_ps", "value": -0.5}]
    rows = crossings.kept_rows(table, {("sampler", "ff_0p665v_125c"), ("dco", "ss_0p665v_m40c")})
    assert rows == [{"bench": "sampler", "corner": "ss_0p665v_m40c", "figure": "offset_ps", "value": 1.5}]


def test_table_has_a_column_only_for_crossings_with_figures():
    rows = [{"bench": "dco", "corner": "ff_0p735v_m40c_rc1p2", "figure": "fmin_ghz", "value": 3.5},
            {"bench": "dco", "corner": "ss_0p665v_m40c", "figure": "fmin_ghz", "value": 2.2}]
    lines = crossings.rst_table(rows).splitlines()
    header = lines.index("   * - Figure")
    assert lines[header + 1:header + 3] == ["     - ss_0p665v_m40c", "     - ff_0p735v_m40c_rc1p2"]
    dco = lines.index("   * - dco.fmin_ghz")
    assert lines[dco + 1:dco + 3] == ["     - 2.2", "     - 3.5"]
    assert len(lines) == dco + 3


@pytest.mark.parametrize("text", ["", "bench,figure\ndco,x\n", "bench,corner,figure,value\ndco,a,b,oops\n"])
def test_kept_rows_refuse_a_missing_or_garbled_table(tmp_path, text):
    with pytest.raises(crossings.CrossingError):
        crossings.kept_rows(tmp_path / "missing.csv", [])
    table = tmp_path / "bad.csv"
    table.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.kept_rows(table, [])


@pytest.mark.parametrize("option", [["--corners", "tt_nocorner"], ["--benches", "dco,nobench"]])
def test_unknown_crossing_or_bench_is_refused(tmp_path, option):
    script = Path(__file__).resolve().parents[1] / "benches" / "crossings.py"
    result = subprocess.run([sys.executable, str(script), "--work", str(tmp_path / "work"), *option],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown bench or crossing" in result.stderr
    assert not (tmp_path / "work").exists()


def test_table_tells_a_bench_not_run_from_a_figure_that_failed():
    rows = [{"bench": "dco", "corner": "ss_0p665v_m40c", "figure": "fmin_ghz", "value": 2.1},
            {"bench": "dco", "corner": "ss_0p665v_m40c", "figure": "fine_room_pct", "value": -0.5},
            {"bench": "dco", "corner": "ff_0p665v_125c", "figure": "fmin_ghz", "value": 3.7},
            {"bench": "sampler", "corner": "ss_0p665v_m40c", "figure": "offset_ps", "value": -2.7}]
    lines = crossings.rst_table(rows).splitlines()
    room = lines.index("   * - dco.fine_room_pct")
    assert lines[room + 1:room + 3] == ["     - -0.5", "     - failed"]
    offset = lines.index("   * - sampler.offset_ps")
    assert lines[offset + 1:offset + 3] == ["     - -2.7", "     - not run"]
