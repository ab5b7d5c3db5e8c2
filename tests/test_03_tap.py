"""tap: the extracted cell has the hand schematic's ports and no devices; LEF and XOR are in test_02.
`serec signoff` passes the tap and a fill cell (the fill cells' own tests are in test_03a_fill)."""
from conftest import SIGNOFF_BY_COMMAND
from serec.signoff import flow, magic
from serec.layout.canvas import write_gds


def test_tap_extracts_to_its_schematic(signed_central):
    """flow.lvs of the tap, from the session's sign-off run (`serec signoff`'s summary)."""
    res = signed_central["tap"]["lvs"]
    assert res["ok"], res["final"]
    assert "'PC', 'PC2', 'VGND', 'VPWR'" in res["final"]


import pytest


@pytest.mark.parametrize("port", ["PC", "PC2"])
def test_tap_check_fails_on_a_lost_port(tap, tmp_path, port):
    tap.labels[:] = [l for l in tap.labels if l.text != port]
    assert not flow.lvs(tap, tmp_path)["ok"]


def test_tap_ties_the_nwell(rules, buf, tap, tmp_path):
    """Alone, iecrl_buf's nwell has no tap (nwell.4, LU.2/LU.3 in full DRC); between taps it has."""
    gds = tmp_path / "buf.gds"
    write_gds([buf.to_gds_cell()], gds)
    alone = magic.drc(gds, "iecrl_buf", tmp_path / "alone")
    assert any("nwell.4" in k for k in alone) and any("LU.3" in k for k in alone), alone
    gds_row, top = flow.abutment_layouts(buf, tap, tmp_path / "row")["row"]
    assert magic.drc(gds_row, top, tmp_path / "row" / "magic") == {}


@pytest.mark.parametrize("cell", ["tap", "fill1"])
def test_signoff_command_passes_a_cell_without_devices(signed_central, cell):
    """`serec draw` and `serec signoff` as the session's sign-off run ran them (conftest
    SIGNOFF_BY_COMMAND)."""
    assert cell in SIGNOFF_BY_COMMAND
    p = signed_central[cell]["commands"]["draw"]
    assert p.returncode == 0, p.stderr
    p = signed_central[cell]["commands"]["signoff"]
    assert p.returncode == 0 and f"{cell}: PASS" in p.stdout, p.stdout + p.stderr
