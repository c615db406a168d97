import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco  # noqa: E402
import dcochar  # noqa: E402
import oxide  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

NETLIST = """* two levels
.subckt inner a y vdd vss w=1
NP y a vdd vdd pmos_rvt l=20n nfin={w} $ sized
NN y a vss vss nmos_rvt l=20n
+ nfin={w}
.ends inner
.subckt outer in out vdd vss
X1 in mid vdd vss inner w=2
X2 mid out vdd vss inner
Cw mid vss 1f
.ends outer
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = oxide.flatten(oxide.read_subckts(NETLIST), "outer", "xo", ["a", "b", "vdd", "0"])
    names = {d.name: d for d in devices}
    assert set(names) == {"xo.x1.np", "xo.x1.nn", "xo.x2.np", "xo.x2.nn"}
    assert names["xo.x1.np"] == oxide.Device("xo.x1.np", "xo.mid", "a", "vdd", "vdd")
    assert names["xo.x2.nn"] == oxide.Device("xo.x2.nn", "b", "xo.mid", "0", "0")
    assert oxide.saved_nodes(devices) == ["a", "b", "vdd", "xo.mid"]


def test_flatten_fails_on_a_wrong_port_count_or_an_unknown_subcircuit():
    subckts = oxide.read_subckts(NETLIST)
    with pytest.raises(oxide.OxideError):
        oxide.flatten(subckts, "outer", "xo", ["a", "b", "vdd"])
    with pytest.raises(oxide.OxideError):
        oxide.flatten(subckts, "nokit_cell", "xo", ["a"])


def test_a_subcircuit_without_ends_fails():
    with pytest.raises(oxide.OxideError):
        oxide.read_subckts(".subckt open a b\nNN a b 0 0 nmos_rvt l=20n\n")


def two_devices():
    return [oxide.Device("x.first", "d1", "g1", "0", "0"), oxide.Device("x.second", "d2", "g2", "s2", "vdd")]


def test_largest_finds_the_known_stress_with_its_terminal():
    time = np.linspace(0, 1e-9, 101)
    ramp = np.linspace(0, 1, 101)
    voltages = {"g1": 0.7 * np.ones(101), "d1": -0.1 * ramp, "g2": np.zeros(101), "d2": 0.3 * np.ones(101),
                "s2": 0.2 * np.ones(101), "vdd": 0.7 * np.ones(101)}
    found = oxide.largest(two_devices(), time, voltages)
    # gate 0.7 V against a drain that falls to -0.1 V at the end, over a body at 0.7 V from ground
    assert found.volts == pytest.approx(0.8)
    assert (found.device, found.terminal) == ("x.first", "drain")
    assert found.time == pytest.approx(1e-9)


def test_largest_picks_the_worst_whichever_device_comes_first():
    time = np.linspace(0, 1e-9, 11)
    flat = np.ones(11)
    voltages = {"g1": 0.5 * flat, "d1": 0.0 * flat, "g2": 0.0 * flat, "d2": 0.1 * flat, "s2": 0.1 * flat,
                "vdd": 0.9 * flat}
    for devices in (two_devices(), two_devices()[::-1]):
        found = oxide.largest(devices, time, voltages)
        assert (found.device, found.terminal, round(found.volts, 6)) == ("x.second", "body", 0.9)
    voltages["vdd"] = 0.2 * flat
    for devices in (two_devices(), two_devices()[::-1]):
        found = oxide.largest(devices, time, voltages)
        assert (found.device, found.terminal, round(found.volts, 6)) == ("x.first", "drain", 0.5)


def test_largest_leaves_out_the_time_before_start():
    time = np.linspace(0, 1e-9, 11)
    gate = np.where(time < 0.5e-9, 2.0, 0.6)
    voltages = {"g1": gate, "d1": np.zeros(11)}
    device = [oxide.Device("x.first", "d1", "g1", "0", "0")]
    assert oxide.largest(device, time, voltages, start=0.5e-9).volts == pytest.approx(0.6)
    assert oxide.largest(device, time, voltages).volts == pytest.approx(2.0)


def test_largest_fails_on_missing_or_garbled_waveforms():
    time = np.linspace(0, 1e-9, 11)
    device = [oxide.Device("x.first", "d1", "g1", "0", "0")]
    with pytest.raises(oxide.OxideError):
        oxide.largest(device, time, {"g1": np.zeros(11)})
    with pytest.raises(oxide.OxideError):
        oxide.largest(device, time, {"g1": np.zeros(11), "d1": np.full(11, np.nan)})
    with pytest.raises(oxide.OxideError):
        oxide.largest(device, time, {"g1": np.zeros(11), "d1": np.zeros(10)})
    with pytest.raises(oxide.OxideError):
        oxide.largest(device, time, {"g1": np.zeros(11), "d1": np.zeros(11)}, start=2e-9)
    with pytest.raises(oxide.OxideError):
        oxide.largest([], time, {})


def test_the_dco_flattens_to_every_transistor_it_has():
    with open(os.path.join(ROOT, "spice", "dco.sp")) as handle:
        text = handle.read()
    devices = oxide.flatten(oxide.read_subckts(text), "dco", "xdco", dcochar.dco_nodes())
    written = sum(1 for line in text.splitlines() if line.strip()[:1] in "NM")
    assert len(devices) > written
    nodes = oxide.saved_nodes(devices)
    assert {"xdco.r1", "xdco.sub", "xdco.x1.mp", "xdco.xb6.p1", "xdco.xout.a1", "ckv", "pb"} <= set(nodes)
    assert not any(node.startswith("xdco.vss") or node == "xdco.vdd" for node in nodes)


def test_the_oxide_deck_saves_and_writes_the_vectors_it_is_given(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    deck = dcochar.deck_text(str(header), "cells.spice", dco.OXIDE_RUN, dco.OXIDE_TIMING, 0.7, "oxide.data",
                             vectors=["v(xdco.sub)", "v(xdco.x1.mp)"])
    assert ".save v(xdco.sub) v(xdco.x1.mp)" in deck
    assert "wrdata oxide.data v(xdco.sub) v(xdco.x1.mp)" in deck


def test_the_oxide_run_steps_the_fine_code_by_half_the_bank_at_most():
    for before, after in zip(dco.OXIDE_RUN, dco.OXIDE_RUN[1:]):
        assert abs(before.fine - after.fine) <= dcochar.FINE_CENTRE
    assert any(p.prop == dcochar.PROP_TOP and p.pb for p in dco.OXIDE_RUN)
    assert any(p.prop == dcochar.PROP_TOP and not p.pb for p in dco.OXIDE_RUN)
    assert {p.band for p in dco.OXIDE_RUN} >= {0, dcochar.BANDS - 1}
