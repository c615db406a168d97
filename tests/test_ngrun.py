"""Running ngspice: the machine's idle cores, each run's own CPU time and its failures."""

import os
import stat
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ngrun  # noqa: E402


class RunError(Exception):
    pass


def test_runnable_tasks_read_from_the_load_line():
    assert ngrun.runnable_tasks("0.66 1.52 2.38 3/412 98765\n") == 3
    assert ngrun.runnable_tasks("7.90 7.95 8.01 11/530 4242") == 11


@pytest.mark.parametrize("line", ["", "0.66 1.52 2.38", "0.66 1.52 2.38 3-412 98765", "0.66 1.52 2.38 x/412 1",
                                  "0.66 1.52 2.38 0/412 1"])
def test_a_garbled_load_line_fails(line):
    with pytest.raises(ValueError):
        ngrun.runnable_tasks(line)


def test_idle_cores_leave_out_the_reader():
    # eight cores: the reader and seven others leave one idle, the reader and eight none
    assert ngrun.idle_cores(8, 8) == 1
    assert ngrun.idle_cores(8, 9) == 0
    assert ngrun.idle_cores(8, 6) == 3
    assert ngrun.idle_cores(8, 12) == -3


def fake_ngspice(folder, body):
    """An executable named ngspice on PATH that runs body as a shell script."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return str(tool.parent)


def burn(millions):
    # arithmetic in a child of the run, so that the run's user time is not zero
    return f"python3 -c \"s = 0\nfor i in range({millions} * 1000000): s += i\""


def deck(folder, name="a.sp"):
    path = folder / name
    path.write_text("* deck\n.end\n")
    return path


def test_a_finished_run_returns_its_log_and_meters_its_cpu(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f"{burn(4)}\necho {ngrun.FINISHED}") + os.pathsep
                       + os.environ["PATH"])
    with ngrun.meter() as outer:
        with ngrun.meter() as inner:
            text = ngrun.run(deck(tmp_path), RunError)
    assert ngrun.FINISHED in text
    assert (tmp_path / "a.log").read_text() == text
    assert len(outer) == 1 and len(inner) == 1
    # the child's arithmetic takes a few tenths of a second here
    assert 0.05 < inner[0] < 10


def test_runs_in_threads_reach_the_callers_meter_and_not_others(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f"{burn(1)}\necho {ngrun.FINISHED}") + os.pathsep
                       + os.environ["PATH"])
    decks = [deck(tmp_path, f"d{k}.sp") for k in range(3)]
    other = []

    def elsewhere():
        with ngrun.meter() as runs:
            other.append(runs)

    side = threading.Thread(target=elsewhere)
    side.start()
    with ngrun.meter() as runs:
        texts = ngrun.map_runs(lambda path: ngrun.run(path, RunError), decks, 3)
    side.join()
    assert len(texts) == 3 and len(runs) == 3
    assert other == [[]]


@pytest.mark.parametrize("body, reason", [
    ("echo doing analysis", "stopped before its end"),
    (f"echo {ngrun.FINISHED}; exit 3", "exit code 3"),
    (f"echo 'Error: unknown subckt dtc'; echo {ngrun.FINISHED}", "Error"),
])
def test_an_unfinished_run_fails(tmp_path, monkeypatch, body, reason):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body) + os.pathsep + os.environ["PATH"])
    with pytest.raises(RunError, match=reason):
        ngrun.run(deck(tmp_path), RunError)


def test_a_run_past_its_time_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f"sleep 5; echo {ngrun.FINISHED}") + os.pathsep
                       + os.environ["PATH"])
    with pytest.raises(RunError, match="ran past"):
        ngrun.run(deck(tmp_path), RunError, minutes=0.5 / 60)


def test_a_second_run_waits_for_an_idle_core(monkeypatch):
    # the process has one run in flight and the machine reads busy, then idle: the second run
    # starts only after IDLE_CHECKS idle readings
    readings = iter([False, True, False, True, True, True, True])
    seen = []

    def idle():
        value = next(readings)
        seen.append(value)
        return value

    monkeypatch.setattr(ngrun, "_idle_now", idle)
    monkeypatch.setattr(ngrun, "IDLE_POLL", 0.0)
    monkeypatch.setattr(ngrun, "_in_flight", 1)
    ngrun._take_core()
    assert seen == [False, True, False, True, True, True]
    assert ngrun._in_flight == 2


def test_a_first_run_does_not_wait(monkeypatch):
    def never():
        raise AssertionError("a process with no run in flight read the load")

    monkeypatch.setattr(ngrun, "_idle_now", never)
    monkeypatch.setattr(ngrun, "_in_flight", 0)
    ngrun._take_core()
    assert ngrun._in_flight == 1


OP_FAILS = "echo 'Error: The operating point could not be simulated successfully.'"


def test_an_operating_point_failure_is_retried_until_an_option_finds_it(tmp_path, monkeypatch):
    # the fake ngspice finds the operating point only with the second retry option
    body = (f"echo \"$2\" >> {tmp_path}/calls\n"
            f"if grep -q '^.options rshunt=1e8$' \"$2\"; then echo {ngrun.FINISHED}; else {OP_FAILS}; fi")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body) + os.pathsep + os.environ["PATH"])
    text = ngrun.run(deck(tmp_path), RunError)
    assert "operating point found with .options rshunt=1e8 (a.retry1.sp)" in text
    assert (tmp_path / "calls").read_text().split() == ["a.sp", "a.retry0.sp", "a.retry1.sp"]
    assert (tmp_path / "a.retry1.sp").read_text() == "* deck\n.options rshunt=1e8\n.end\n"


def test_a_run_whose_operating_point_never_converges_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, OP_FAILS) + os.pathsep + os.environ["PATH"])
    with pytest.raises(RunError, match="Error"):
        ngrun.run(deck(tmp_path), RunError)
    assert sorted(p.name for p in tmp_path.glob("a.retry*.sp")) == ["a.retry0.sp", "a.retry1.sp", "a.retry2.sp"]


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    body = f"echo \"$2\" >> {tmp_path}/calls\necho 'Error: unknown subckt dtc'; echo {ngrun.FINISHED}"
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body) + os.pathsep + os.environ["PATH"])
    with pytest.raises(RunError, match="Error"):
        ngrun.run(deck(tmp_path), RunError)
    assert (tmp_path / "calls").read_text().split() == ["a.sp"]


def test_options_go_just_before_the_end_and_a_deck_without_end_fails():
    text = "* t\n.options method=trap rshunt=1e9\n.control\nrun\n.endc\n.end\n"
    assert ngrun.with_options(text, "rshunt=1e8").splitlines()[-2:] == [".options rshunt=1e8", ".end"]
    with pytest.raises(ValueError):
        ngrun.with_options("* t\n.tran 1p 1n\n", "gmin=1e-9")
