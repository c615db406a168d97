import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise AssertionError(f"no subcircuit {name} in {path}")


@pytest.mark.parametrize("block", loop.BLOCKS)
def test_block_ports_match_the_transistor_subcircuits(block):
    assert len(subckt_ports(ROOT / "spice" / f"{block}.sp", block)) == len(loop.BLOCK_PORTS[block])


@pytest.mark.parametrize("block, name", sorted(loop.FITTED.items()) + sorted(loop.GENERIC.items()))
def test_block_ports_match_the_behavioural_subcircuits(block, name):
    ports = subckt_ports(ROOT / "benches" / "behavioural" / f"{name}.sp", name)
    assert len(ports) == len(loop.BLOCK_PORTS[block])


def table(swing=2.77e3):
    # 41.16 kHz a code, 5.53125 GHz at fine 2536
    return loop.DcoTable(81, 1536, 5.53125e9 - 1000 * 41.16e3, 2560, 5.53125e9 + 24 * 41.16e3, swing, swing)


def test_presets_from_the_table():
    presets = loop.Presets(table(), 0.733e-12, 1 / 5.53125e9)
    assert presets.k_fine == pytest.approx(41.16e3)
    assert presets.prop_step == pytest.approx(2.77e3)
    # kick of one prop unit is half its swing: 78 kHz x 22.125/22 / 1.385 kHz = 56.6 units
    assert presets.alpha == 57
    # half the swing of 57 units, 78.9 kHz, is 1.92 codes below the target's code
    assert presets.fine == 2536 - 2
    assert presets.k == pytest.approx(1 / 5.53125e9 / 0.733e-12)


def test_presets_refuse_a_swing_of_the_wrong_sign_or_a_code_off_the_bank():
    with pytest.raises(loop.BenchError):
        loop.Presets(table(swing=-2.77e3), 0.733e-12, 1 / 5.53125e9)
    with pytest.raises(loop.BenchError):
        loop.Presets(table(), 0.2e-12, 1 / 5.53125e9)
    with pytest.raises(loop.BenchError):
        loop.Presets(table(), 0.733e-12, 1 / 6.4e9)
    with pytest.raises(loop.BenchError):
        loop.Presets(table(), 0.733e-12, 1 / 5.4e9)


def test_codes_follow_the_presets():
    presets = loop.Presets(table(), 0.733e-12, 1 / 5.53125e9)
    codes = presets.codes()
    assert sum(codes[f"band{bit}"] << bit for bit in range(7)) == 81
    assert sum(codes[f"fine{bit}"] << bit for bit in range(14)) == presets.fine
    assert sum(codes[f"prop{bit}"] << bit for bit in range(7)) == presets.alpha
    assert set(codes) == set(loop.CODE_NODES)


def test_start_shift_puts_the_error_on_the_alignment_cycle():
    presets = loop.Presets(table(), 0.733e-12, 1 / 5.53125e9)
    period = presets.period
    drift = loop.ALIGN_CYCLE * (loop.FCW % 1) * period
    shift = loop.start_shift(20e-12, presets, 15e-12)
    assert 0 <= shift < period
    # delaying the reference by shift lowers the error by shift, modulo a DCO period
    assert (20e-12 - drift - shift - 15e-12) % period == pytest.approx(0, abs=1e-18) or \
        (20e-12 - drift - shift - 15e-12) % period == pytest.approx(period, abs=1e-18)
