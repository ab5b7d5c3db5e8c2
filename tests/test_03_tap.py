"""tap: the extracted cell has the hand schematic's ports and no devices; LEF and XOR are in test_02."""
from serec.signoff import flow, magic
from serec.layout.canvas import write_gds


def _ports_and_devices(spice, cell):
    ports = magic.subckt_ports(spice, cell)
    devices = [l for l in spice.read_text().splitlines() if l[:1] and l[0] in "XxMm"]
    return set(ports), devices


def test_tap_extracts_to_its_schematic(rules, tap, tmp_path):
    gds = tmp_path / "tap.gds"
    write_gds([tap.to_gds_cell()], gds)
    got = _ports_and_devices(magic.extract_lvs(gds, "tap", tmp_path / "x"), "tap")
    want = _ports_and_devices(flow.SCHEMATICS / "tap.spice", "tap")
    assert got == want == ({"PC", "VPWR", "VGND"}, [])


def test_tap_ties_the_nwell(rules, buf, tap, tmp_path):
    """Alone, iecrl_buf's nwell has no tap (nwell.4, LU.2/LU.3 in full DRC); between taps it has."""
    gds = tmp_path / "buf.gds"
    write_gds([buf.to_gds_cell()], gds)
    alone = magic.drc(gds, "iecrl_buf", tmp_path / "alone")
    assert any("nwell.4" in k for k in alone) and any("LU.3" in k for k in alone), alone
    gds_row, top = flow.abutment_layouts(buf, tap, tmp_path / "row")["row"]
    assert magic.drc(gds_row, top, tmp_path / "row" / "magic") == {}
