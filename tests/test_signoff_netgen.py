"""netgen LVS wrapper: Magic-extracted kit inverter against small reference schematics."""
from pathlib import Path

import gdstk
import pytest


CELL = "sky130_fd_sc_hd__inv_1"

from serec.signoff import magic, netgen

from serec.kitcell import write_gds as kit_cell

# Devices as Magic extracts them: subcircuit calls, sizes in um without 'u' (scale 1u).
GOOD = f"""* reference inverter
.subckt {CELL} A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""


def extract(d: Path, damage=None) -> Path:
    gds = kit_cell(CELL, d / "inv.gds", move=damage)
    return magic.extract_lvs(gds, CELL, d / "run")


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("layout"))


def run(tmp_path, layout, schem_text, schem_cell=CELL):
    sch = tmp_path / "ref.spice"
    sch.write_text(schem_text)
    return netgen.lvs(layout, CELL, sch, schem_cell, tmp_path / "lvs")


def test_lvs_match(tmp_path, layout):
    r = run(tmp_path, layout, GOOD)
    assert r["match"] and r["unique"] and r["ok"]
    assert r["property_errors"] == 0
    assert r["final"] == "Final result: Circuits match uniquely."
    assert Path(r["report"]).is_file()


def test_lvs_property_error_is_a_failure(tmp_path, layout):
    r = run(tmp_path, layout, GOOD.replace("w=1 l=0.15", "w=0.8 l=0.15"))
    # netgen still says "match uniquely" on the topology; the W error must fail sign-off
    assert r["match"] and r["property_errors"] == 1
    assert not r["ok"]


def test_lvs_wrong_connection(tmp_path, layout):
    r = run(tmp_path, layout, GOOD.replace("XMP Y A VPWR", "XMP Y VGND VPWR"))
    assert not r["match"] and not r["ok"]
    assert r["final"] in ("Final result: Top level cell failed pin matching.",
                          "Final result: Netlists do not match.")


def test_lvs_missing_device(tmp_path, layout):
    text = "\n".join(ln for ln in GOOD.splitlines() if not ln.startswith("XMN")) + "\n"
    r = run(tmp_path, layout, text)
    assert not r["match"] and not r["ok"]


def test_lvs_wrong_device_type(tmp_path, layout):
    r = run(tmp_path, layout, GOOD.replace("pfet_01v8_hvt", "pfet_01v8"))
    assert not r["match"] and not r["ok"]


def test_lvs_bad_inputs_raise(tmp_path, layout):
    with pytest.raises(netgen.NetgenError, match="not found"):
        netgen.lvs(layout, CELL, tmp_path / "nothere.spice", CELL, tmp_path / "a")
    with pytest.raises(netgen.NetgenError):
        run(tmp_path, layout, GOOD, schem_cell="no_such_cell")


def test_lvs_damaged_layout(tmp_path):
    """A li1 bridge from input A to output Y in the layout fails LVS against GOOD."""
    def short_a_to_y(cell):
        cell.add(gdstk.rectangle((0.32, 1.075), (0.90, 1.315), layer=67, datatype=20))
    bad = extract(tmp_path, short_a_to_y)
    r = run(tmp_path, bad, GOOD)
    assert not r["match"] and not r["ok"]
