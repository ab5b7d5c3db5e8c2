"""Kit-copy check: a copied kit cell (even renamed) is found, a 5 nm shift is not,
and an absent or empty cell raises."""

import gdstk
import pytest

from serec.kit import NoKit
from serec.signoff.kitxor import KitXorError, compare, equal_kit_cells

from serec.kitcell import write_gds as kit_cell

INV = "sky130_fd_sc_hd__inv_1"
OR2 = "sky130_fd_sc_hd__or2_1"


def shift_poly(c, dx=0.005):
    next(p for p in c.polygons if (p.layer, p.datatype) == (66, 20)).translate(dx, 0)


def test_copy_is_equal(tmp_path):
    gds = kit_cell(INV, tmp_path / "inv.gds")
    assert equal_kit_cells(gds, INV) == [INV]


def test_renamed_copy_is_equal(tmp_path):
    gds = kit_cell(INV, tmp_path / "mine.gds", rename="serec_inv")
    stats = compare(gds, "serec_inv")
    assert stats["equal"] == [INV]
    assert stats["kit_cells_compared"] == 446
    assert stats["xor_runs"] >= 1


def test_two_identical_kit_cells_both_found(tmp_path):
    # or2_1 and lpflow_inputiso1p_1 are drawn alike on these four layers.
    gds = kit_cell(OR2, tmp_path / "or2.gds", rename="x")
    assert equal_kit_cells(gds, "x") == ["sky130_fd_sc_hd__lpflow_inputiso1p_1", OR2]


def test_shifted_poly_is_not_equal(tmp_path):
    gds = kit_cell(INV, tmp_path / "inv5.gds", rename="x", move=shift_poly)
    assert equal_kit_cells(gds, "x") == []


def test_change_that_passes_prefilter_is_caught_by_xor(tmp_path):
    # The li1 input pad moved 0.005 um right stays inside the li1 bounding box
    # and touches nothing, so bbox and area (the pre-filter) are unchanged:
    # only the XOR can tell, and it must.
    def move(c):
        pad = next(p for p in c.polygons if (p.layer, p.datatype) == (67, 20)
                   and p.bounding_box() == ((0.32, 1.075), (0.65, 1.315)))
        pad.translate(0.005, 0)
    gds = kit_cell(INV, tmp_path / "pad.gds", rename="x", move=move)
    stats = compare(gds, "x")
    assert stats["xor_runs"] == 1
    assert stats["equal"] == []


@pytest.mark.parametrize("name,move", [(INV, None), (INV, shift_poly), (OR2, None)])
def test_prefilter_hides_nothing(tmp_path, name, move):
    gds = kit_cell(name, tmp_path / "c.gds", rename="x", move=move)
    fast = compare(gds, "x")
    slow = compare(gds, "x", prefilter=False)
    assert slow["xor_runs"] == slow["kit_cells_compared"] == 446
    assert fast["equal"] == slow["equal"]


def test_absent_cell_raises(tmp_path):
    gds = kit_cell(INV, tmp_path / "inv.gds")
    with pytest.raises(KitXorError, match="not in"):
        equal_kit_cells(gds, "nope")
    with pytest.raises(KitXorError, match="no GDS"):
        equal_kit_cells(tmp_path / "absent.gds", INV)


def test_empty_cell_raises(tmp_path):
    lib = gdstk.Library()
    lib.new_cell("empty")
    c = lib.new_cell("only_nwell")
    c.add(gdstk.rectangle((0, 0), (1, 1), layer=64, datatype=20))
    lib.write_gds(str(tmp_path / "e.gds"))
    for name in ("empty", "only_nwell"):
        with pytest.raises(KitXorError, match="no shapes"):
            equal_kit_cells(tmp_path / "e.gds", name)


def test_no_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NoKit, match="^nokit"):
        equal_kit_cells(tmp_path / "x.gds", INV)
