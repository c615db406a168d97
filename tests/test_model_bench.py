import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import paramfile  # noqa: E402


def sample_params():
    return {
        "corner": "tt_0p70v_25c",
        "wire_cap": 1.5e-16,
        "max_step_s": 2.5e-12,
        "fcw": 21 + 1 / 256,
        "reference_hz": 250e6,
        "dco_band": 81,
        "dco_point": [(80, 0, 5.21e9), (80, 16383, 5.55e9), (81, 0, 5.24e9), (81, 8192, 5.41e9)],
        "dco_prop_step_hz": 2.6e3,
        "dco_skew_s": -1.3e-12,
        "dco_kvdd_hz_per_v": 6.1e9,
        "dco_ktemp_hz_per_k": -2.2e6,
        "dtc_delay": [(0, 60.1e-12), (1, 60.83e-12), (2, 61.5e-12)],
        "sampler_offset_s": 0.7e-12,
        "sampler_noise_rms_s": 0.15e-12,
        "sampler_metastable_s": 1e-30,
        "dco_white_dbc_hz_1mhz": -96.6,
        "dco_flicker_corner_hz": 3.1e5,
        "dtc_noise_rms_s": 0.2e-12,
        "reference_floor_dbc_hz": -150,
    }


def test_parameter_file_round_trip(tmp_path):
    params = sample_params()
    path = tmp_path / "tt.params"
    text = paramfile.write(path, params, ["a comment"])
    assert text.startswith("# a comment\ncorner tt_0p70v_25c\n")
    assert "\ndco_point 81 8192 5410000000.0\n" in text
    back = paramfile.read(path)
    assert set(back) == set(params)
    for key, value in params.items():
        if isinstance(value, list):
            assert [tuple(row) for row in back[key]] == [tuple(float(v) for v in row) for row in value]
        elif isinstance(value, str):
            assert back[key] == value
        else:
            assert back[key] == pytest.approx(value, rel=1e-15)


def test_a_missing_key_fails(tmp_path):
    params = sample_params()
    del params["sampler_offset_s"]
    with pytest.raises(paramfile.ParamFileError, match="sampler_offset_s"):
        paramfile.write(tmp_path / "x.params", params)
    full = tmp_path / "full.params"
    paramfile.write(full, sample_params())
    full.write_text("\n".join(line for line in full.read_text().splitlines() if not line.startswith("dtc_noise")))
    with pytest.raises(paramfile.ParamFileError, match="dtc_noise_rms_s"):
        paramfile.read(full)


def test_the_loop_bench_may_leave_out_the_noise(tmp_path):
    params = {key: value for key, value in sample_params().items() if key not in paramfile.NOISE_KEYS}
    required = paramfile.required(noise=False)
    paramfile.write(tmp_path / "loop.params", params, required=required)
    assert "sampler_offset_s" in paramfile.read(tmp_path / "loop.params", required=required)


@pytest.mark.parametrize("line", ["dco_gain 4e4", "dco_point 81 8192", "dco_band 8l", "fcw nan",
                                  "sampler_offset_s 1e-12\nsampler_offset_s 2e-12"])
def test_garbled_unknown_or_doubled_items_fail(tmp_path, line):
    path = tmp_path / "bad.params"
    good = paramfile.write(tmp_path / "good.params", sample_params())
    path.write_text(good.replace("sampler_offset_s 7e-13\n", "") + line + "\n")
    with pytest.raises(paramfile.ParamFileError):
        paramfile.read(path)


def test_writer_refuses_unknown_keys_and_bad_values(tmp_path):
    for change in ({"dco_gain": 1.0}, {"fcw": float("nan")}, {"corner": "tt 0p70"}, {"dtc_delay": []}):
        params = sample_params()
        params.update(change)
        with pytest.raises(paramfile.ParamFileError):
            paramfile.write(tmp_path / "x.params", params)


REPORT = """# loop model (event-driven, Verilated logic), corner tt_0p70v_25c
# closed-loop peaking 0.93 dB; largest fractional spur at 0.0 kHz over 131072 cycles
locked = 1
sigma_e_ps = 0.7217
spur_dbc = -41.25
jitter_ps = 0.6357
bw_mhz = 3.143
"""


def test_model_figures_are_read_and_checked():
    figures = model.model_figures(REPORT)
    assert figures == {"locked": 1.0, "sigma_e_ps": 0.7217, "spur_dbc": -41.25, "jitter_ps": 0.6357,
                       "bw_mhz": 3.143, "peaking_db": 0.93}
    # a whole FCW has no fractional tone
    assert model.model_figures(REPORT.replace("-41.25", "-inf"))["spur_dbc"] == float("-inf")


@pytest.mark.parametrize("bad", [
    REPORT.replace("bw_mhz = 3.143\n", ""),
    REPORT.replace("locked = 1\n", ""),
    REPORT + "jitter_ps = 2\n",
    REPORT.replace("0.6357", "nan"),
    REPORT.replace("3.143", "inf"),
    REPORT.replace("-41.25", "inf"),
    REPORT.replace("0.7217", "0.72.17"),
    REPORT.replace("locked = 1", "locked = 2"),
    REPORT + "Segmentation fault\n",
    REPORT.replace("# closed-loop peaking 0.93 dB", "# closed-loop peaking"),
    REPORT + "# closed-loop peaking 1.2 dB\n",
])
def test_a_missing_doubled_or_garbled_figure_fails(bad):
    with pytest.raises(model.BenchError):
        model.model_figures(bad)


def test_the_plan_at_each_process():
    tt = model.figure_plan("tt")
    names = [name for name, _, _ in tt]
    assert names[:3] == ["spur_dbc", "jitter_ps", "bw_mhz"]
    assert names.count("jitter_ps") == 4 and names.count("bw_fcw_mhz") == 3
    assert names.count("spur_fcw_dbc") == 2 and names.count("bw_dco_noise_mhz") == 8
    assert "bw_sampler_noise_mhz" not in names
    assert [run.fcw for name, run, _ in tt if name == "bw_fcw_mhz"] == ["20", "22", "24"]
    spur = [run for name, run, figure in tt if name == "spur_fcw_dbc"]
    assert [run.fcw for run in spur] == ["20+1/1024", "23+1023/1024"]
    assert all(run.fast_cycles == model.SPUR_FCW_CALIBRATION_CYCLES == 4_000_000 for run in spur)
    noise = sorted((run.fcw, run.dco_noise_db) for name, run, _ in tt if name == "bw_dco_noise_mhz")
    assert noise == sorted((fcw, db) for fcw in ("20", "22", "24", "21+1/256") for db in (3.0, -3.0))
    # 21+1/256, three FCWs, two spur runs and eight noise runs
    assert len(model.plan_runs(tt)) == 14
    assert model.band_fcws(tt) == [20, 20 + 1 / 1024, 21 + 1 / 256, 22, 23 + 1023 / 1024, 24]

    ss = [(run.fcw, run.sampler_white_ps, figure) for name, run, figure in model.figure_plan("ss")
          if name == "bw_sampler_noise_mhz"]
    ff = [(run.fcw, run.sampler_white_ps, figure) for name, run, figure in model.figure_plan("ff")
          if name == "bw_sampler_noise_mhz"]
    assert ss == [("21+1/256", 0.0, "bw_mhz"), ("21+1/256", 0.2, "bw_mhz"), ("21+1/256", 0.4, "bw_mhz")]
    assert ff == [("22", 0.0, "bw_mhz"), ("22", 0.2, "bw_mhz"), ("22", 0.4, "bw_mhz")]
    # the runs without added noise are the plain ones
    assert len(model.plan_runs(model.figure_plan("ss"))) == len(model.plan_runs(model.figure_plan("ff"))) == 16
    for process in ("", "sf", None):
        with pytest.raises(model.BenchError, match="process"):
            model.figure_plan(process)


def test_the_plan_at_a_raised_wire_load_is_the_target_run_alone():
    for process in ("tt", "ss", "ff"):
        plan = model.figure_plan(process, base_only=True)
        assert [name for name, _, _ in plan] == ["spur_dbc", "jitter_ps", "bw_mhz"]
        assert model.plan_runs(plan) == [model.Run("21+1/256")]
        assert model.band_fcws(plan) == [21 + 1 / 256]
    assert model.plan_runs(model.figure_plan("tt", "22", base_only=True)) == [model.Run("22")]
    with pytest.raises(model.BenchError, match="process"):
        model.figure_plan("sf", base_only=True)


def test_run_arguments():
    assert model.Run("22").arguments() == ["--fcw", "22", "--seed", "1"]
    run = model.Run("21+1/256", dco_noise_db=-3.0, sampler_white_ps=0.2, fast_cycles=2_000_000)
    assert run.arguments() == ["--fcw", "21+1/256", "--seed", "1", "--dco-noise-db", "-3",
                               "--sampler-white-ps", "0.2", "--fast-cycles", "2000000"]
    assert model.Run("22", sampler_white_ps=0.0) == model.Run("22")
    assert len({model.Run(f).folder_name() for f in ("20", "20+1/1024", "23+1023/1024")}) == 3


def figures(bw, jitter=0.6, spur=-50.0, locked=1.0):
    return {"locked": locked, "sigma_e_ps": 0.7, "spur_dbc": spur, "jitter_ps": jitter, "bw_mhz": bw,
            "peaking_db": 0.9}


def test_printed_figures_follow_the_plan():
    plan = model.figure_plan("ff")
    results = {run: figures(bw=float(index), jitter=10.0 + index, spur=-60.0 - index)
               for index, run in enumerate(model.plan_runs(plan))}
    lines = model.printed_figures(plan, results)
    assert len(lines) == len(plan) == 22
    assert lines[:3] == ["spur_dbc = -60.0000", "jitter_ps = 10.0000", "bw_mhz = 0.0000"]
    runs = model.plan_runs(plan)
    assert lines[3:5] == [f"bw_fcw_mhz = {runs.index(model.Run('20')):.4f}",
                          f"jitter_ps = {10 + runs.index(model.Run('20')):.4f}"]
    assert lines[-3] == f"bw_sampler_noise_mhz = {runs.index(model.Run('22')):.4f}"
    # a spur the plan prints must be a tone, not the -inf of a whole FCW
    results[model.plan_runs(plan)[0]] = figures(bw=3.0, spur=float("-inf"))
    with pytest.raises(model.BenchError, match="spur_dbc"):
        model.printed_figures(plan, results)


def test_runs_side_by_side_and_a_failed_run_fails(tmp_path, monkeypatch, capsys):
    plan = model.figure_plan("tt")
    called = []

    def run_model(params, folder, run):
        called.append(run)
        if run == model.Run("24", dco_noise_db=3.0):
            return None, "exit code 1 (the loop did not hold lock while measured)"
        return figures(bw=3.0, locked=0.0 if run.fcw == "20" else 1.0), ""

    monkeypatch.setattr(model, "run_model", run_model)
    with pytest.raises(model.BenchError, match="1 of 14 model runs failed: FCW 24, DCO noise \\+3 dB"):
        model.run_plan(tmp_path / "x.params", tmp_path, plan, jobs=3)
    assert sorted(map(repr, called)) == sorted(map(repr, model.plan_runs(plan)))
    out = capsys.readouterr().out
    # a run that did not lock is reported and still gives its figures
    assert "# model FCW 20, noise at its estimate: bw_mhz 3.000, peaking 0.90 dB, sigma_e 0.7000 ps" in out
    assert "NOT LOCKED" in out and "failed" in out


def test_fcw_as_a_fraction():
    assert model.fcw_value("21+1/256") == 21 + 1 / 256
    assert model.fcw_value("22.125") == 22.125
    with pytest.raises(ValueError):
        model.fcw_value("21+1/")


def test_a_missing_model_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL", tmp_path / "no_such_model")
    with pytest.raises(model.BenchError, match="not built"):
        model.run_model(tmp_path / "x.params", tmp_path)
