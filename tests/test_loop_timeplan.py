import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def test_behavioural_oscillator_keeps_the_short_plan():
    plan = loop.time_plan({"dco": ("oscillator", {}), "counter": ("counter_model", {})})
    assert plan.first_edge == pytest.approx(12e-9)
    assert plan.frequency_from == pytest.approx(8e-9)
    assert plan.reset_release == pytest.approx(8e-9)


def test_transistor_dco_waits_for_its_sub_node():
    plan = loop.time_plan({})
    assert plan.first_edge == pytest.approx(28e-9)
    assert plan.frequency_from == pytest.approx(24e-9)
    assert plan.reset_release == pytest.approx(24e-9)
    assert plan.frequency_from < plan.first_edge


def test_counter_stand_in_alone_still_waits():
    assert loop.time_plan({"counter": ("counter_model", {})}).first_edge == pytest.approx(28e-9)


def test_release_in_the_deck_follows_the_plan():
    corner = type("Corner", (), {"vdd": 0.7, "header": "h.spice", "netlist": "n.spice"})()
    deck = loop.deck_text(corner, {}, None, [28e-9], 29e-9, 3.6e-12, ["ckv"],
                          codes={node: 0 for node in loop.CODE_NODES})
    assert " 2.4e-08 0 2.402e-08 " in deck.split("Vrst")[1].split("\n")[0]
