"""Magic sign-off wrappers on a kit cell (sky130_fd_sc_hd__inv_1), good and damaged."""
import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from serec.kit import tech_file

CELL = "sky130_fd_sc_hd__inv_1"

from serec.signoff import magic

from serec.kitcell import write_gds as kit_cell

TAP_FAULTS = {  # a lone cell without tap cells; seen in drc(full) only
    "All nwells must contain metal-connected N+ taps (nwell.4)": 1,
    "P-diff distance to N-tap must be < 15.0um (LU.3)": 2,
    "N-diff distance to P-tap must be < 15.0um (LU.2)": 2,
}


def met1_near_rail(cell):
    # VGND met1 rail ends at y=0.24; a met1 block 0.06 above it (rule met1.2: 0.14)
    cell.add(gdstk.rectangle((0.30, 0.30), (0.90, 0.60), layer=68, datatype=20))


def li1_spacing(cell):
    # stretch the input pad A (li1 x 0.32..0.65) to 0.12 from the output Y li1
    # (x >= 0.82 at this height; rule li.3: 0.17)
    cell.add(gdstk.rectangle((0.32, 1.075), (0.70, 1.315), layer=67, datatype=20))


def short_a_to_y(cell):
    # li1 bridge from the A pad to Y: the two nets merge
    cell.add(gdstk.rectangle((0.32, 1.075), (0.90, 1.315), layer=67, datatype=20))


def test_drc_good_cell_shows_only_tap_faults(tmp_path):
    gds = kit_cell(CELL, tmp_path / "inv.gds")
    errs = magic.drc(gds, CELL, tmp_path / "run")
    # a lone kit cell is clean except the tap / latch-up checks of drc(full)
    assert errs == TAP_FAULTS


@pytest.mark.parametrize("damage,rule", [(met1_near_rail, "(met1.2)"), (li1_spacing, "(li.3)")])
def test_drc_damaged_cell_adds_errors(tmp_path, damage, rule):
    gds = kit_cell(CELL, tmp_path / "bad.gds", move=damage)
    errs = magic.drc(gds, CELL, tmp_path / "run")
    extra = {k: v for k, v in errs.items() if k not in TAP_FAULTS}
    assert sum(errs.values()) > sum(TAP_FAULTS.values())
    assert any(rule in k for k in extra), errs


def test_drc_missing_gds_or_cell_raises(tmp_path):
    gds = kit_cell(CELL, tmp_path / "inv.gds")
    with pytest.raises(magic.MagicError, match="not found"):
        magic.drc(tmp_path / "nothere.gds", CELL, tmp_path / "r1")
    with pytest.raises(magic.MagicError, match="is not in"):
        magic.drc(gds, "sky130_fd_sc_hd__nand2_1", tmp_path / "r2")  # in the kit, not in gds


def test_tcl_script_exits_nonzero_on_its_own(tmp_path):
    """The Tcl guard itself (not only Python's): missing GDS -> exit 1, not Magic's 0."""
    env = dict(os.environ, SEREC_GDS=str(tmp_path / "nothere.gds"), SEREC_CELL=CELL,
               SEREC_OUT=str(tmp_path / "drc.txt"),
               SEREC_TCL=str(Path(magic.__file__).parent))
    rc = tech_file("libs.tech", "magic", "sky130A.magicrc")
    script = Path(magic.__file__).with_name("magic_drc.tcl")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       cwd=tmp_path, env=env, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    assert p.returncode == 1
    assert "SEREC_ERROR: GDS file not found" in p.stdout + p.stderr
    assert not (tmp_path / "drc.txt").exists()


def test_gds_to_mag(tmp_path):
    gds = kit_cell(CELL, tmp_path / "inv.gds")
    mag = magic.gds_to_mag(gds, CELL, tmp_path / "mag")
    assert mag == (tmp_path / "mag" / f"{CELL}.mag").resolve()
    text = mag.read_text()
    assert text.startswith("magic") and "tech sky130A" in text
    assert "<< poly >>" in text and "flabel" in text
    with pytest.raises(magic.MagicError):
        magic.gds_to_mag(gds, "nosuchcell", tmp_path / "mag2")


def _devices(spice: Path):
    return [ln.split() for ln in spice.read_text().splitlines() if ln.startswith("X")]


def test_extract_lvs(tmp_path):
    gds = kit_cell(CELL, tmp_path / "inv.gds")
    spice = magic.extract_lvs(gds, CELL, tmp_path / "run")
    assert sorted(magic.subckt_ports(spice, CELL)) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    devs = _devices(spice)
    assert len(devs) == 2
    models = sorted(d[5] for d in devs)
    assert models == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    for d in devs:
        assert d[2] == "A" and d[1] == "Y"  # gate A, drain Y


def test_extract_lvs_sees_a_short(tmp_path):
    gds = kit_cell(CELL, tmp_path / "short.gds", move=short_a_to_y)
    spice = magic.extract_lvs(gds, CELL, tmp_path / "run")
    for d in _devices(spice):
        assert d[1] == d[2]  # gate and drain are one net now


def test_extract_pex(tmp_path):
    gds = kit_cell(CELL, tmp_path / "inv.gds")
    spice = magic.extract_pex(gds, CELL, tmp_path / "run")
    assert sorted(magic.subckt_ports(spice, CELL)) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    n = magic.pex_elements(spice)
    assert n["X"] == 2 and n["R"] >= 5 and n["C"] >= 10, n
    text = spice.read_text()
    assert "**FLOATING" not in text
    # coupling cap between the input and the output nets
    assert re.search(r"^C\d+ (Y A|A Y) [\d.]+f", text, re.M)


def test_extract_pex_in_ngspice(tmp_path):
    """The PEX netlist loads in ngspice with the kit's combined lib and switches."""
    gds = kit_cell(CELL, tmp_path / "inv.gds")
    spice = magic.extract_pex(gds, CELL, tmp_path / "run")
    ports = magic.subckt_ports(spice, CELL)
    conn = {"A": "a", "Y": "y", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    lib = tech_file("libs.tech", "combined", "sky130.lib.spice")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""* pex inv
.lib {lib} tt
.include {spice}
.option num_threads=1
X1 {' '.join(conn[p] for p in ports)} {CELL}
Vdd vdd 0 1.8
Va a 0 pulse(0 1.8 0.5n 50p 50p 1n 2n)
Cl y 0 2f
.tran 5p 2n
.meas tran tpd trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.end
""")
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                       text=True)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert "failed" not in log and "Error" not in log, log
    m = re.search(r"tpd\s*=\s*([-\d.eE+]+)", log)
    assert m, log
    assert 1e-12 < float(m.group(1)) < 200e-12


NETLIST = """* test
.subckt c A B
X0 A B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 B A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 A VGND 0.1f
C1 B VGND 0.2f
R0 A A.t1 12.5
R1 B B.t1 7.5
.ends
"""


def test_canonical_netlist_is_one_order():
    """Magic writes one extraction in a changing order; serec sorts each kind of element, so any
    order of the same elements gives the same text, and a changed value does not."""
    lines = NETLIST.splitlines()
    shuffled = "\n".join(lines[:2] + [lines[3], lines[2], lines[5], lines[4].replace("C0", "C7"),
                                       lines[7].replace("R1", "R0"), lines[6].replace("R0", "R1")] + lines[8:]) + "\n"
    assert shuffled != NETLIST
    assert magic.canonical(shuffled) == magic.canonical(NETLIST)
    assert magic.canonical(NETLIST.replace("0.2f", "0.3f")) != magic.canonical(NETLIST)
    assert magic.canonical(NETLIST).splitlines()[:2] == lines[:2] and magic.canonical(NETLIST).endswith(".ends\n")
    # a capacitor's and a resistor's two nodes written the other way round: the same text
    swapped = NETLIST.replace("C0 A VGND 0.1f", "C0 VGND A 0.1f").replace("R1 B B.t1 7.5", "R1 B.t1 B 7.5")
    assert swapped != NETLIST and magic.canonical(swapped) == magic.canonical(NETLIST)
    # a transistor's terminals are not swapped (drain and source, gate and bulk differ)
    assert magic.canonical(NETLIST.replace("X0 A B VGND", "X0 VGND B A")) != magic.canonical(NETLIST)


def test_extract_pex_twice_gives_the_same_text(tmp_path):
    """Two extractions of one GDS, written in Magic's changing order, are the same netlist."""
    from serec.rules import load
    from serec.signoff import flow
    r = load()
    d = flow.drawn(flow.draw(r, "iecrl_nand2"), tmp_path / "cell")
    a, b = (flow.extract(d, tmp_path / f"x{i}", r, "tt").read_text() for i in (0, 1))
    assert a == b
