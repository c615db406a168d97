import pickle
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blockcache  # noqa: E402
import blockparams  # noqa: E402

NETLIST = """* two cells and the DTC
.subckt inv vdd vss a y fins=2
N1 y a vdd vdd pmos_rvt l=20n nfin={fins} $ pull-up
N2 y a vss vss nmos_rvt l=20n nfin={fins}
.ends inv

.subckt osc vdd vss en y
X1 vdd vss en m inv fins=4
X2 vdd vss m
+ y inv fins=2
.ends osc

.subckt dtc_stage vdd vss a y
N1 y a vdd vdd pmos_rvt l=20n nfin=2
.ends dtc_stage

.subckt dtc vdd vss a y
Xs vdd vss a y dtc_stage
.ends dtc
"""

HEADER = ".include models.pm\n.temp 25\n.param vdd=0.7\n"


def key(netlist=NETLIST, header=HEADER, values=(5.25e9, True), name="DCO"):
    return blockcache.branch_key(name, header, netlist, ("dtc",), values, sources=("blockcache.py",))


def test_parse_joins_continuations_and_finds_children():
    cells, top = blockcache.parse(NETLIST)
    assert set(cells) == {"inv", "osc", "dtc_stage", "dtc"}
    assert cells["osc"][1] == {"inv"}
    assert any(line.endswith("y inv fins=2") for line in cells["osc"][0])
    assert top == []


def test_kept_cells_leave_out_the_dtc_and_its_own_children():
    cells, _ = blockcache.parse(NETLIST)
    assert blockcache.kept_cells(cells, ["dtc"]) == {"osc", "inv"}
    assert blockcache.kept_cells(cells, []) == {"osc", "inv", "dtc", "dtc_stage"}


def test_key_ignores_the_dtc_and_comments():
    base, kept = key()
    assert kept == {"osc", "inv"}
    assert key(NETLIST.replace("Xs vdd vss a y dtc_stage", "Xs vdd vss y a dtc_stage"))[0] == base
    assert key(NETLIST.replace("nfin=2\n.ends dtc_stage", "nfin=3\n.ends dtc_stage"))[0] == base
    assert key(NETLIST.replace("$ pull-up", "$ another remark").replace("* two cells", "* 2 cells"))[0] == base


def test_key_follows_every_kept_cell_the_header_and_the_values():
    base, _ = key()
    assert key(NETLIST.replace("X1 vdd vss en m inv fins=4", "X1 vdd vss en m inv fins=3"))[0] != base
    assert key(NETLIST.replace("N2 y a vss vss nmos_rvt", "N2 y a vss vss nmos_lvt"))[0] != base
    assert key(NETLIST.replace("+ y inv", "+ z inv"))[0] != base
    assert key(header=HEADER.replace("25", "125"))[0] != base
    assert key(values=(5.5e9, True))[0] != base
    assert key(name="sampler")[0] != base


@pytest.mark.parametrize("netlist, says", [
    (NETLIST.replace(".ends dtc\n", ""), "has no .ends"),
    (NETLIST.replace("m inv fins=4", "m buf fins=4"), "does not define"),
    (NETLIST.replace(".ends osc", ".subckt again a b\n.ends osc"), "starts inside"),
    (NETLIST + ".subckt inv a b\n.ends inv\n", "defined twice"),
    ("+ y inv\n" + NETLIST, "continuation line comes first"),
])
def test_a_garbled_netlist_fails(netlist, says):
    with pytest.raises(blockcache.CacheError, match=says):
        key(netlist)


def test_leaving_out_a_cell_the_netlist_lacks_fails():
    with pytest.raises(blockcache.CacheError, match="to leave out"):
        blockcache.branch_key("DCO", HEADER, NETLIST, ("nokit_dtc",), ())


def test_deck_check(tmp_path):
    good = tmp_path / "a"
    good.mkdir()
    (good / "one.sp").write_text("* deck\n.include cells.sp\n.subckt meas a b\nR1 a b 1k\n.ends meas\n"
                                 "Xosc vdd 0 en y osc\nXm y 0 meas\n.tran 1p 1n\n.end\n")
    assert blockcache.check_decks([good, tmp_path / "missing"], {"osc", "inv"}) == 1
    bad = tmp_path / "b"
    bad.mkdir()
    (bad / "two.sp").write_text("* deck\nXosc vdd 0 en y osc\nXd vdd 0 y z dtc\n.end\n")
    with pytest.raises(blockcache.CacheError, match="two.sp instantiates dtc"):
        blockcache.check_decks([good, bad], {"osc", "inv"})


def run_cached(store, key_text, function, folders, name="DCO"):
    lines = []

    def log(text):
        lines.append(f"# {text}")

    result = blockcache.cached(store, "tt", name, key_text, {"osc", "inv"}, function, folders, log, lambda: lines)
    return result, lines


def test_a_branch_is_measured_once_and_read_back(tmp_path):
    calls = []
    folder = tmp_path / "dco"
    folder.mkdir()

    def measure():
        calls.append(1)
        (folder / "run.sp").write_text("Xosc vdd 0 en y osc\n")
        run_cached.lines_hook.append("# band 85, K_fine 27.8 kHz")
        return {"band": 85, "centres": {0: 2.95e9, 63: 4.40e9}, "points": [(85, 7399, 5.25e9)]}

    store = tmp_path / "store"
    lines = []
    run_cached.lines_hook = lines

    def log(text):
        lines.append(f"# {text}")

    first = blockcache.cached(store, "tt", "DCO", "a" * 64, {"osc", "inv"}, measure, [folder], log, lambda: lines)
    assert calls == [1]
    assert any("decks instantiate only the 2 subcircuits" in line for line in lines)
    lines.clear()
    again = blockcache.cached(store, "tt", "DCO", "a" * 64, {"osc", "inv"}, measure, [folder], log, lambda: lines)
    assert calls == [1]
    assert again == first and again["centres"][63] == 4.40e9
    assert "read from tt_DCO_" in lines[0]
    assert "# band 85, K_fine 27.8 kHz" in lines
    other = blockcache.cached(store, "tt", "DCO", "b" * 64, {"osc", "inv"}, measure, [folder], log, lambda: lines)
    assert calls == [1, 1] and other == first


def test_a_branch_whose_deck_reaches_a_left_out_cell_is_not_kept(tmp_path):
    folder = tmp_path / "dco"
    folder.mkdir()

    def measure():
        (folder / "run.sp").write_text("Xd vdd 0 y z dtc\n")
        return 1

    with pytest.raises(blockcache.CacheError, match="leaves out"):
        run_cached(tmp_path / "store", "c" * 64, measure, [folder])
    assert not list((tmp_path / "store").glob("*.pickle"))


def test_a_garbled_store_fails(tmp_path):
    store = tmp_path / "store"
    store.mkdir()
    (store / f"tt_DCO_{'d' * 24}.pickle").write_bytes(b"not a pickle")
    with pytest.raises(blockcache.CacheError, match="cannot be read"):
        run_cached(store, "d" * 64, lambda: 1, [tmp_path])
    (store / f"tt_DCO_{'e' * 24}.pickle").write_bytes(pickle.dumps({"result": 1}))
    with pytest.raises(blockcache.CacheError, match="cannot be read"):
        run_cached(store, "e" * 64, lambda: 1, [tmp_path])


def test_kept_branches_inside_the_side_by_side_branches(tmp_path):
    """The model bench's path: kept_branch inside blockparams.branches, logs in branch order."""
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    corner = blockparams.Corner("tt", header, netlist, tmp_path, 0.7, 1.5e-16)
    calls = []

    def dco():
        calls.append("dco")
        blockparams.log("DCO measured")
        return {"dco": 1}

    def dtc():
        blockparams.log("DTC measured")
        return {"dtc": 2}

    store = tmp_path / "store"

    def kept():
        return blockparams.kept_branch(corner, store, "DCO", dco, [tmp_path / "dco"], (5.25e9,))

    assert blockparams.branches([kept, dtc]) == [{"dco": 1}, {"dtc": 2}]
    assert blockparams.branches([kept, dtc]) == [{"dco": 1}, {"dtc": 2}]
    assert calls == ["dco"]
    netlist.write_text(NETLIST.replace("fins=4", "fins=6"))
    assert blockparams.branches([kept, dtc]) == [{"dco": 1}, {"dtc": 2}]
    assert calls == ["dco", "dco"]
    netlist.write_text(NETLIST.replace(".ends osc", ""))
    with pytest.raises(blockparams.BlockError, match="DCO branch: subcircuit dtc_stage starts inside osc"):
        blockparams.branches([kept, dtc])
