"""KLayout DRC wrapper: a kit cell is clean, damaged copies fail under the right rule,
and every way the deck can fail silently raises instead."""

import gdstk
import pytest

from serec.kit import NoKit
from serec.signoff import klayout_drc
from serec.signoff.klayout_drc import DrcError, drc, parse_report

from serec.kitcell import write_gds as kit_cell

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, 20)]


def test_kit_inv_is_clean(tmp_path):
    gds = kit_cell(INV, tmp_path / "inv.gds")
    assert drc(gds, INV, tmp_path / "run") == {}
    assert (tmp_path / "run" / f"{INV}.lyrdb").is_file()


def test_li1_moved_gives_li3(tmp_path):
    # The input pad (li1, 0.32..0.65 x 1.075..1.315) sits 0.18 um below the
    # output li1 strip; moved up 0.05 um the gap is 0.13 < li.3 = 0.17.
    def move(c):
        pad = next(p for p in shapes(c, 67)
                   if p.bounding_box() == ((0.32, 1.075), (0.65, 1.315)))
        pad.translate(0, 0.05)
    gds = kit_cell(INV, tmp_path / "inv_bad.gds", move=move)
    counts = drc(gds, INV, tmp_path / "run")
    assert counts.get("li.3", 0) > 0, counts


def test_poly_moved_gives_poly2(tmp_path):
    good = kit_cell(NAND, tmp_path / "nand.gds")
    assert drc(good, NAND, tmp_path / "good") == {}

    # Two gates 0.27 um apart; the right one moved 0.1 um left leaves 0.17 < poly.2 = 0.21.
    def move(c):
        right = next(p for p in shapes(c, 66) if p.bounding_box()[0][0] > 0.8)
        right.translate(-0.1, 0)
    bad = kit_cell(NAND, tmp_path / "nand_bad.gds", move=move)
    counts = drc(bad, NAND, tmp_path / "bad")
    assert counts.get("poly.2", 0) == 1, counts


def test_without_rule_groups_raises(tmp_path, monkeypatch):
    # Without feol/beol/offgrid the deck writes a report with no rules and
    # exits 0; the wrapper must refuse it.
    gds = kit_cell(INV, tmp_path / "inv_bad.gds",
                   move=lambda c: shapes(c, 66)[0].translate(0.3, 0))
    monkeypatch.setattr(klayout_drc, "FLAGS", ("thr=1",))
    with pytest.raises(DrcError, match="checked nothing"):
        drc(gds, INV, tmp_path / "run")


def test_missing_cell_raises(tmp_path):
    gds = kit_cell(INV, tmp_path / "inv.gds")
    with pytest.raises(DrcError, match="not in"):
        drc(gds, "no_such_cell", tmp_path / "run")
    with pytest.raises(DrcError, match="no GDS"):
        drc(tmp_path / "absent.gds", INV, tmp_path / "run")


def test_empty_cell_raises(tmp_path):
    lib = gdstk.Library()
    lib.new_cell("empty")
    lib.write_gds(str(tmp_path / "e.gds"))
    with pytest.raises(DrcError, match="no shapes"):
        drc(tmp_path / "e.gds", "empty", tmp_path / "run")


def test_no_report_raises_even_if_stale_one_exists(tmp_path, monkeypatch):
    # A 'klayout' that does nothing and exits 0; a clean stale report is lying around.
    gds = kit_cell(INV, tmp_path / "inv.gds")
    run = tmp_path / "run"
    assert drc(gds, INV, run) == {}
    monkeypatch.setattr(klayout_drc, "command", lambda *a: ["true"])
    with pytest.raises(DrcError, match="no report"):
        drc(gds, INV, run)


def test_error_in_log_raises(tmp_path, monkeypatch):
    gds = kit_cell(INV, tmp_path / "inv.gds")
    monkeypatch.setattr(klayout_drc, "command",
                        lambda *a: ["sh", "-c", "echo 'ERROR: boom'"])
    with pytest.raises(DrcError, match="boom"):
        drc(gds, INV, tmp_path / "run")


def test_bad_reports_raise(tmp_path):
    bad = tmp_path / "bad.lyrdb"
    bad.write_text("<report-database><items><item>")
    with pytest.raises(DrcError, match="unparseable"):
        parse_report(bad)
    other = tmp_path / "other.lyrdb"
    other.write_text("<report-database><top-cell>x</top-cell>"
                     "<categories/><items/></report-database>")
    with pytest.raises(DrcError, match="not 'y'"):
        parse_report(other, "y")
    with pytest.raises(DrcError, match="checked nothing"):
        parse_report(other, "x")


def test_counts_items_per_category(tmp_path):
    cats = "".join(f"<category><name>{n}</name></category>"
                   for n in ("poly.2", "m1.2", "poly_OFFGRID", "li.3"))
    items = "".join(f"<item><category>'{c}'</category></item>"
                    for c in ("li.3", "poly.2", "li.3"))
    r = tmp_path / "r.lyrdb"
    r.write_text(f"<report-database><top-cell>x</top-cell><categories>{cats}"
                 f"</categories><items>{items}</items></report-database>")
    assert parse_report(r, "x") == {"li.3": 2, "poly.2": 1}


def test_no_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NoKit, match="^nokit"):
        drc(tmp_path / "x.gds", INV, tmp_path / "run")
