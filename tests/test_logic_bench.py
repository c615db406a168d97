import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

GOOD_LOG = """# logic bench: sesdtc_logic verilated inside the loop model
PASS r1_k_low_10: K from 224.22 to 249.01 codes
FAIL r5_fcw_ss_20.0_to_24.0: back 3350 cycles after it (limit 3000)
miss: c3_drift_faster (the fine bank's room)
    held 0.80 units
PASS r9_sticky_lor: FLAGS 0x01 after the relock
logic bench: 4 checks, 1 failed, 1 listed misses
"""


def test_failures_counted_and_misses_left_out():
    assert logic.count_failures(GOOD_LOG) == 1
    assert logic.count_failures(GOOD_LOG.replace("FAIL", "PASS").replace("1 failed", "0 failed")) == 0


def test_missing_summary_fails():
    text = "\n".join(line for line in GOOD_LOG.splitlines() if not line.startswith("logic bench:"))
    with pytest.raises(logic.BenchError, match="summary"):
        logic.count_failures(text)


def test_garbled_summary_fails():
    with pytest.raises(logic.BenchError, match="whole number"):
        logic.count_failures(GOOD_LOG.replace("1 failed", "1x failed"))


def test_summary_disagreeing_with_the_lines_fails():
    # a truncated log, or a check line the parser did not see
    with pytest.raises(logic.BenchError, match="lists"):
        logic.count_failures(GOOD_LOG.replace("4 checks", "5 checks"))
    with pytest.raises(logic.BenchError, match="lists"):
        logic.count_failures(GOOD_LOG.replace("FAIL r5", "FAILED r5"))


def test_no_checks_fails():
    with pytest.raises(logic.BenchError, match="no checks"):
        logic.count_failures("logic bench: 0 checks, 0 failed, 0 listed misses\n")


def test_reset_unknowns_read():
    assert logic.count_unknowns("vvp says hello\nreset_unknowns = 0\nPASS reset: reset_unknowns = 0\n", 0) == 0
    # the reset target fails when it counts unknowns, and the figure stands
    assert logic.count_unknowns("reset_unknowns = 3\nFAIL reset: reset_unknowns = 3\n", 2) == 3


def test_reset_line_missing_or_garbled_fails():
    with pytest.raises(logic.BenchError, match="found 0"):
        logic.count_unknowns("PASS reset: reset_unknowns = 0\n", 0)
    for value in ("0x3", "-1", "nan", ""):
        with pytest.raises(logic.BenchError, match="whole number"):
            logic.count_unknowns(f"reset_unknowns = {value}\n", 0)
    with pytest.raises(logic.BenchError, match="found 2"):
        logic.count_unknowns("reset_unknowns = 0\nreset_unknowns = 0\n", 0)


def test_reset_failure_without_unknowns_fails():
    with pytest.raises(logic.BenchError, match="status 2"):
        logic.count_unknowns("reset_unknowns = 0\nFAIL reset: vvp failed\n", 2)


# The whole script in a stand-in project, whose Makefiles give the build, the
# bench's output and the reset test's output.

def stand_in(tmp_path, bench_output, reset_output="reset_unknowns = 0\n", reset_status=0, build_fails=False):
    project = tmp_path / "project"
    (project / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "logic.py", project / "benches" / "logic.py")
    logic_dir = project / "tests" / "logic"
    rtl_dir = project / "tests" / "rtl"
    logic_dir.mkdir(parents=True)
    rtl_dir.mkdir(parents=True)
    (logic_dir / "bench.sh").write_text("#!/bin/sh\ncat <<'END'\n" + bench_output + "END\n")
    build = "\t@echo the compiler stopped; exit 1\n" if build_fails else \
        "\tcp bench.sh $(BUILD)/logic_bench && chmod +x $(BUILD)/logic_bench\n"
    (logic_dir / "Makefile").write_text("all:\n" + build)
    (rtl_dir / "output.txt").write_text(reset_output)
    (rtl_dir / "Makefile").write_text(f"reset:\n\t@cat output.txt; exit {reset_status}\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    (tmp_path / "run").mkdir()
    return subprocess.run([sys.executable, "benches/logic.py"], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_both_figures(tmp_path):
    result = stand_in(tmp_path, GOOD_LOG)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 1" in lines and "reset_unknowns = 0" in lines
    assert "miss: c3_drift_faster (the fine bank's room)" in lines


def test_script_fails_on_a_failed_build(tmp_path):
    result = stand_in(tmp_path, GOOD_LOG, build_fails=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout and "the build failed" in result.stderr


def test_script_fails_without_the_summary(tmp_path):
    result = stand_in(tmp_path, GOOD_LOG.replace("logic bench: 4 checks", "logic bench: 4 checks,"))
    assert result.returncode != 0 and "failures =" not in result.stdout


def test_script_fails_on_a_garbled_reset_figure(tmp_path):
    result = stand_in(tmp_path, GOOD_LOG, reset_output="reset_unknowns = O\n")
    assert result.returncode != 0 and "reset_unknowns =" not in result.stdout


def test_script_fails_without_the_reset_figure(tmp_path):
    result = stand_in(tmp_path, GOOD_LOG, reset_output="PASS reset\n")
    assert result.returncode != 0
