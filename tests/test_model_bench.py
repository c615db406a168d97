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


def test_model_figures_are_read_and_checked():
    text = "# lock reached\nspur_dbc = -41.25\njitter_ps = 1.031\nbw_mhz = 3.12\nsigma_e_ps = 0.91\n"
    figures = model.model_figures(text)
    assert figures["spur_dbc"] == -41.25 and figures["sigma_e_ps"] == 0.91
    for bad in (text.replace("bw_mhz = 3.12\n", ""), text.replace("-41.25", "nan"), text + "jitter_ps = 2\n"):
        with pytest.raises(model.BenchError):
            model.model_figures(bad)


def test_fcw_as_a_fraction():
    assert model.fcw_value("21+1/256") == 21 + 1 / 256
    assert model.fcw_value("22.125") == 22.125
    with pytest.raises(ValueError):
        model.fcw_value("21+1/")


def test_a_missing_model_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL", tmp_path / "no_such_model")
    with pytest.raises(model.BenchError, match="not built"):
        model.run_model(tmp_path / "x.params", tmp_path)
