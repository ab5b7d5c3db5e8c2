"""A block's net loads from its R+C extraction (serec.block.loads) and the STA verdict that takes the
worse of OpenRCX's and those (serec.block.flow.worse). No tool runs: the extractions are planted
text; tests/test_03e_parity6.py and the other block tests run the real ones."""
from pathlib import Path

import pytest

from serec.block import flow, loads
from serec.views.structural import Instance, Module

# a buffer u1 driving u2's A through net y (and its complement yb); ports a/ab in, z/zb out
MODULE = Module("two", ["a", "ab", "z", "zb", "PC"], inputs=["a", "ab", "PC"], outputs=["z", "zb"], wires=["y", "yb"],
                instances=[Instance("iecrl_buf", "u1", {"A": "a", "AB": "ab", "Y": "y", "YB": "yb", "PC": "PC"}),
                           Instance("iecrl_buf", "u2", {"A": "y", "AB": "yb", "Y": "z", "YB": "zb", "PC": "PC"})])
# Magic names y after u1.Y (pieces .t0/.n1), yb after u2.AB; a_1_2 is inside a cell
BLOCK = """* planted
.subckt two a ab z zb PC VGND VPWR
C0 u1.Y.t0 VGND 2f
C1 u1.Y.n1 u2.AB 1.5f
C2 u1.Y.t0 u1.Y.n1 0.25f
C3 u2.AB VGND 500a
C4 a VGND 0.004p
C5 ab VGND 3e-15
C6 z VGND 1f
C7 zb a_1_2 1f
C8 PC VGND 9f
C9 a_1_2 VGND 7f
.ends
"""
OWN = """* iecrl_buf's own
C0 Y VGND 0.5f
C1 A VNB 0.25f
C2 AB VGND 0.25f
C3 YB AB 0.1f
"""


@pytest.fixture
def files(tmp_path):
    blk, own = tmp_path / "two.pex.spice", tmp_path / "iecrl_buf.pex.spice"
    blk.write_text(BLOCK)
    own.write_text(OWN)
    return blk, {"iecrl_buf": own}


def test_net_caps_count_a_coupling_on_both_nets_and_a_piece_once(files):
    caps = loads.net_caps(files[0])
    assert caps["u1.Y"] == pytest.approx(2 + 1.5 + 0.25)
    assert caps["u2.AB"] == pytest.approx(1.5 + 0.5)
    assert caps["a"] == pytest.approx(4) and caps["ab"] == pytest.approx(3)


def test_wire_loads_are_the_extraction_less_the_cells_own(files):
    got = loads.wire_loads(files[0], MODULE, files[1], clocks=["PC"])
    assert set(got) == {"a", "ab", "y", "yb", "z", "zb"}          # no rail, no clock
    # y: 3.75 fF on u1.Y's pieces less u1's Y (0.5) and u2's A (0.25)
    assert got["y"] == pytest.approx(3.75 - 0.5 - 0.25)
    # yb: 2.0 less u1's YB (0.1) and u2's AB (0.25 + 0.1)
    assert got["yb"] == pytest.approx(2.0 - 0.1 - 0.35)
    assert got["a"] == pytest.approx(4 - 0.25) and got["z"] == pytest.approx(1 - 0.5)
    # a net whose cells hold more than the block puts on it: 0, not less
    assert got["zb"] == pytest.approx(1 - 0.1)


@pytest.mark.parametrize("damage", ["unknown label", "net missing", "garbled value", "cell missing"])
def test_wire_loads_refuse_what_they_cannot_place(files, damage):
    blk, own = files
    if damage == "unknown label":
        blk.write_text(BLOCK.replace("u2.AB VGND", "u9.AB VGND"))
        match = "u9.AB"
    elif damage == "net missing":
        blk.write_text(BLOCK.replace("C6 z VGND 1f\n", ""))
        match = "net z "
    elif damage == "garbled value":
        blk.write_text(BLOCK.replace("500a", "500x"))
        match = "500x"
    else:
        own = {}
        match = "iecrl_buf"
    with pytest.raises(ValueError, match=match):
        loads.wire_loads(blk, MODULE, own, clocks=["PC"])


def _view(setup, hold, to, pair, name):
    return {"corner": "tt", "setup_ns": setup, "hold_ns": hold, "paths": {"max": (f"{name}-s", "e"), "min": (f"{name}-h", "e")},
            "to": to, "pair": pair, "log": f"{name}.log", "loads_ff": {"y": 1.0}, "spef": "x.spef", "openrcx": "nom"}


@pytest.mark.parametrize("order", ["pex worse at setup", "openrcx worse at setup"])
def test_worse_takes_each_least_slack_in_either_order(order):
    """Unequal slacks both ways: the setup and the hold each from its own worse view, every endpoint's
    and pair's the least of the two, None only where neither view has a path."""
    a = _view(1.0, 0.2, {"z": {"max": 1.0, "min": 0.3}, "zb": {"max": None, "min": None}},
              {"u1/A>z": {"max": 2.0, "min": None}}, "rcx")
    b = _view(0.5, 0.4, {"z": {"max": 1.5, "min": 0.1}, "zb": {"max": 2.0, "min": None}},
              {"u1/A>z": {"max": 3.0, "min": 0.7}}, "pex")
    if order == "openrcx worse at setup":
        a, b = {**b, "paths": a["paths"], "log": a["log"]}, {**a, "paths": b["paths"], "log": b["log"]}
    got = flow.worse(a, b)
    assert got["setup_ns"] == 0.5 and got["hold_ns"] == 0.2
    assert got["to"]["z"] == {"max": 1.0, "min": 0.1}
    assert got["to"]["zb"] == {"max": 2.0, "min": None}
    assert got["pair"]["u1/A>z"] == {"max": 2.0, "min": 0.7}
    s_from = "pex" if order == "pex worse at setup" else "openrcx"
    h_from = "openrcx" if order == "pex worse at setup" else "pex"
    assert (got["setup_from"], got["hold_from"]) == (s_from, h_from)
    assert got["paths"]["max"][0] == ("pex-s" if s_from == "pex" else "rcx-s")
    assert got["paths"]["min"][0] == ("rcx-h" if h_from == "openrcx" else "pex-h")
    assert got["views"]["openrcx"]["setup_ns"] == a["setup_ns"] and got["views"]["pex"]["setup_ns"] == b["setup_ns"]
    assert got["spef"] == "x.spef" and got["pex_loads_ff"] == {"y": 1.0}
