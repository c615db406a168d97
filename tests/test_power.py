import stat
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import ngrun  # noqa: E402
import paramfile  # noqa: E402
import power  # noqa: E402
import waveform  # noqa: E402

VDD = 0.7
PERIOD = 1 / 5.5e9
START, END = 16e-9, 96e-9


# power from a supply current

def uneven_grid(start, stop, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 3.6e-12, int((stop - start) / 1.5e-12))
    return start + np.concatenate([[0], np.cumsum(steps)])


def test_a_steady_current_with_ripple_gives_its_power():
    time = uneven_grid(10e-9, 100e-9)
    # 2 mA drawn with a 1 mA ripple at the DCO's rate, which whole reference cycles average out
    current = -(2e-3 + 1e-3 * np.sin(2 * np.pi * 5.5e9 * time))
    assert power.mean_power_mw(time, current, VDD, START, END) == pytest.approx(1.4, rel=2e-3)


def test_only_the_window_counts():
    time = np.linspace(0, 100e-9, 20001)
    # 3 mA for the window's first half and none after, and 50 mA outside it
    current = np.where(time < (START + END) / 2, -3e-3, 0.0)
    current[(time < START) | (time > END)] = -50e-3
    assert power.mean_power_mw(time, current, VDD, START, END) == pytest.approx(1.05, rel=1e-3)


def test_a_supply_that_takes_power_back_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(waveform.EdgeError):
        power.mean_power_mw(time, np.full(time.size, 2e-3), VDD, START, END)
    with pytest.raises(waveform.EdgeError):
        power.mean_power_mw(time, np.zeros(time.size), VDD, START, END)


@pytest.mark.parametrize("start, end", [(5e-9, 120e-9), (-1e-9, 50e-9), (50e-9, 40e-9)])
def test_a_window_outside_the_run_fails(start, end):
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(waveform.EdgeError):
        power.mean_power_mw(time, np.full(time.size, -1e-3), VDD, start, end)


def test_a_garbled_current_fails():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full(time.size, -1e-3)
    current[500] = np.nan
    with pytest.raises(waveform.EdgeError):
        power.mean_power_mw(time, current, VDD, START, END)
    with pytest.raises(waveform.EdgeError):
        power.mean_power_mw(time, current[:-1], VDD, START, END)


# ckout at 5.5 GHz through the window

def output_edges(period, first=0.3e-9, stop=97e-9):
    return np.arange(first, stop, period)


def test_the_output_at_5p5_ghz_passes():
    count, worst = power.check_output(output_edges(PERIOD), START, END, 5.5e9)
    assert count == 440
    assert abs(worst) < 1e-9


def test_the_output_at_half_the_frequency_fails():
    with pytest.raises(waveform.EdgeError):
        power.check_output(output_edges(2 * PERIOD), START, END, 5.5e9)


@pytest.mark.parametrize("missing", [3, 200, 438])
def test_a_missing_edge_fails(missing):
    edges = output_edges(PERIOD)
    inside = np.flatnonzero(edges >= START)
    with pytest.raises(waveform.EdgeError):
        power.check_output(np.delete(edges, inside[missing]), START, END, 5.5e9)


@pytest.mark.parametrize("stop", [50e-9, 95.9e-9, 15e-9])
def test_an_output_that_stops_in_the_window_fails(stop):
    edges = output_edges(PERIOD)
    with pytest.raises(waveform.EdgeError):
        power.check_output(edges[edges < stop], START, END, 5.5e9)


def test_an_output_that_starts_late_fails():
    with pytest.raises(waveform.EdgeError):
        power.check_output(output_edges(PERIOD, first=30e-9), START, END, 5.5e9)


def test_the_worst_period_is_found_in_both_orders():
    edges = output_edges(PERIOD)
    first, second = np.searchsorted(edges, [30e-9, 70e-9])
    # one period 0.6% long and a later one 0.8% short, then the other way round
    for long_at, short_at, expected in ((first, second, -0.008), (second, first, -0.008)):
        periods = np.full(edges.size - 1, PERIOD)
        periods[long_at] *= 1.006
        periods[short_at] *= 0.992
        shifted = edges[0] + np.concatenate([[0], np.cumsum(periods)])
        assert power.check_output(shifted, START, END, 5.5e9)[1] == pytest.approx(expected, abs=1e-9)
    periods = np.full(edges.size - 1, PERIOD)
    periods[first] *= 0.994
    periods[second] *= 1.008
    shifted = edges[0] + np.concatenate([[0], np.cumsum(periods)])
    assert power.check_output(shifted, START, END, 5.5e9)[1] == pytest.approx(0.008, abs=1e-9)


def test_a_period_off_by_more_than_the_tolerance_fails():
    edges = output_edges(PERIOD)
    periods = np.full(edges.size - 1, PERIOD)
    periods[np.searchsorted(edges, 60e-9)] *= 1.012
    with pytest.raises(waveform.EdgeError):
        power.check_output(edges[0] + np.concatenate([[0], np.cumsum(periods)]), START, END, 5.5e9)


def test_settling_between_the_halves():
    assert power.settled_change(5.50, 5.52) == pytest.approx(0.02 / 5.51)
    with pytest.raises(waveform.EdgeError):
        power.settled_change(5.40, 5.52)
    with pytest.raises(waveform.EdgeError):
        power.settled_change(5.52, 5.40)


# the run's table

def write_table(path, names, rows=40, garble=None):
    time = np.linspace(0, 100e-9, rows)
    lines = [" ".join(["time", *names])]
    for index, instant in enumerate(time):
        values = [f"{instant:.12e}"] + [f"{-1e-3 if name.startswith('i(') else 0.35:.6e}" for name in names]
        if garble == index:
            values[-1] = "1.0e-3x"
        lines.append(" ".join(values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_table_gives_every_block_its_current(tmp_path):
    time, ckout, currents = power.read_run(write_table(tmp_path / "power.data", ["v(ckout)", *power.supply_names()]))
    assert set(currents) == set(loop.BLOCKS)
    assert time.size == ckout.size == currents["outbuf"].size == 40


def test_a_missing_supply_fails(tmp_path):
    names = [name for name in ["v(ckout)", *power.supply_names()] if name != "i(vdd_sampler)"]
    with pytest.raises(waveform.EdgeError):
        power.read_run(write_table(tmp_path / "power.data", names))


def test_a_garbled_table_fails(tmp_path):
    with pytest.raises(waveform.EdgeError):
        power.read_run(write_table(tmp_path / "power.data", ["v(ckout)", *power.supply_names()], garble=7))
    with pytest.raises(waveform.EdgeError):
        power.read_run(tmp_path / "absent.data")


def fake_ngspice(folder, body):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return str(tool.parent)


def table_body(tmp_path):
    source = write_table(tmp_path / "source.data", ["v(ckout)", *power.supply_names()])
    return f"cp {source} loop.data"


def test_a_finished_run_is_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f"{table_body(tmp_path)}\necho {ngrun.FINISHED}")
                       + os.pathsep + os.environ["PATH"])
    run = tmp_path / "run"
    run.mkdir()
    time, _, currents = power.simulate("* deck\n.end\n", run)
    assert time.size == 40 and (run / "power.data").is_file()


def test_an_unfinished_run_fails(tmp_path, monkeypatch):
    # the table is complete but the deck's last echo never came
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, table_body(tmp_path)) + os.pathsep + os.environ["PATH"])
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(loop.BenchError):
        power.simulate("* deck\n.end\n", run)


def test_a_run_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f"echo {ngrun.FINISHED}") + os.pathsep + os.environ["PATH"])
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(loop.BenchError):
        power.simulate("* deck\n.end\n", run)


# preset codes from a parameter file

def write_params(path, points):
    path.write_text("# model bench with every band of FCW 20 to 24 at commit abc1234\n"
                    + "".join(f"dco_point {band} {fine} {hz!r}\n" for band, fine, hz in points)
                    + "dco_prop_step_hz 2000.0\ndtc_delay 0 1.7e-10\ndtc_delay 511 5.7880e-10\n")
    return path


def test_the_preset_takes_the_model_band_and_fine_code(tmp_path):
    # band 11 holds 5.5 GHz nearer its centre code than band 10 does
    points = [(10, 0, 5.20e9), (10, 8192, 5.45e9), (10, 16383, 5.80e9),
              (11, 0, 5.25e9), (11, 8192, 5.49e9), (11, 16383, 5.85e9)]
    chosen = power.preset(write_params(tmp_path / "tt.params", points))
    assert chosen.band == 11
    assert chosen.fine == 8192 + round(0.01e9 / (0.36e9 / 8191))
    assert chosen.frequency == pytest.approx(5.5e9, abs=25e3)
    assert chosen.prop == 39
    # 0.8 ps a code, so half a DCO period is 113.6 codes
    assert chosen.dtc_code == 114
    assert chosen.commit == "abc1234"


def test_a_table_without_the_target_fails(tmp_path):
    points = [(10, 0, 4.20e9), (10, 8192, 4.45e9), (10, 16383, 4.80e9)]
    with pytest.raises(loop.BenchError):
        power.preset(write_params(tmp_path / "tt.params", points))


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "tt.params"
    path.write_text("dco_point 10 0 5.2e9x\n")
    with pytest.raises(paramfile.ParamFileError):
        power.preset(path)
    with pytest.raises(paramfile.ParamFileError):
        power.preset(tmp_path / "absent.params")


def test_the_codes_spell_the_preset():
    chosen = power.Preset(85, 8699, 35, 116, 5.5e9, Path("x"), None)
    levels = power.code_levels(chosen)
    assert set(levels) == set(loop.CODE_NODES)
    assert sum(levels[f"fine{bit}"] << bit for bit in range(14)) == 8699
    assert sum(levels[f"band{bit}"] << bit for bit in range(7)) == 85
    assert sum(levels[f"code{bit}"] << bit for bit in range(9)) == 116
    assert levels["pb"] == 0
