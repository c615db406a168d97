import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bandwidth_cases  # noqa: E402

REPORT = """# loop model (event-driven, Verilated logic), corner tt_0p70v_25c
# gains: prop 47 x 1699.5 Hz = 79.9 kHz a decision, rho 8/256 LSB x 1.176 = 0.95 kHz a decision, K_BB 1.1 /ps
# closed-loop peaking 1.07 dB; largest fractional spur at 0.0 kHz over 131072 cycles
locked = 1
sigma_e_ps = 0.7180
spur_dbc = -inf
jitter_ps = 0.6330
bw_mhz = 3.339
"""


def test_report_figures():
    figures = bandwidth_cases.parse(REPORT)
    assert figures["prop"] == 47
    assert figures["peaking_db"] == pytest.approx(1.07)
    assert figures["bw_mhz"] == pytest.approx(3.339)
    assert figures["sigma_e_ps"] == pytest.approx(0.718)
    assert figures["jitter_ps"] == pytest.approx(0.633)
    assert figures["spur_dbc"] == float("-inf")
    assert figures["locked"] == 1


@pytest.mark.parametrize("line", ["bw_mhz = 3.339", "# gains: prop", "# closed-loop peaking", "jitter_ps"])
def test_missing_line_fails(line):
    text = "\n".join(row for row in REPORT.splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        bandwidth_cases.parse(text)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        bandwidth_cases.parse(REPORT.replace("bw_mhz = 3.339", "bw_mhz = fast"))


def test_every_case_listed():
    cases = bandwidth_cases.cases()
    assert len(cases) == 40
    assert len(set(cases)) == 40
    assert ("ss_0p665v_125c", "21+1/256", 0, 0.4) in cases
    assert ("ff_0p735v_m40c", "22", 0, 0.2) in cases
    assert ("tt_0p70v_25c", "24", -3, 0.0) in cases


def figures(**changes):
    base = {"bw_mhz": 3.0, "jitter_ps": 0.7, "locked": 1, "spur_dbc": -50.0}
    base.update(changes)
    return base


@pytest.mark.parametrize("bw, holds", [(1.99, False), (2.0, True), (4.5, True), (4.51, False)])
def test_window_edges(bw, holds):
    assert bandwidth_cases.inside("22", figures(bw_mhz=bw)) is holds


def test_spur_judged_at_the_fractional_fcw_only():
    assert not bandwidth_cases.inside("21+1/256", figures(spur_dbc=-34.9))
    assert bandwidth_cases.inside("21+1/256", figures(spur_dbc=-35.0))
    assert bandwidth_cases.inside("22", figures(spur_dbc=-34.9))


def test_jitter_and_lock():
    assert not bandwidth_cases.inside("22", figures(jitter_ps=5.0))
    assert not bandwidth_cases.inside("22", figures(locked=0))
