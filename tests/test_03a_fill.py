"""Fill cells fill1, fill2, fill4, fill8: the frame alone. DRC clean (Magic full, KLayout deck) in a
row of taps and gates and in a three-row array with a flipped row, no devices and the hand
schematic's ports, committed LEF (CLASS CORE SPACER), no equal kit cell. Damaged copies: an nwell
split in a fill, a one-site gap in place of fill1, a lost port, a stray device, a kit fill copied."""
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from serec.kitcell import write_gds as kit_cell
from serec import rules as rulesmod
from serec.cells import DRAW, TOPOLOGIES
from serec.layout.arrays import abutment_array
from serec.layout.canvas import Canvas, write_gds
from serec.signoff import flow, kitxor
from serec.views.lef import lef

FILLS = ["fill1", "fill2", "fill4", "fill8"]
# A row of taps, gates and every fill, 13.8 um between its taps (the table's tap spacing is 14.72).
ROW = ["iecrl_buf", "fill1", "iecrl_nand2", "fill2", "fill4", "fill8"]
NWELL_2A = "N-well spacing < 1.27um (nwell.2a)"     # Magic's description of the kit rule


def row_drc(rules, names, tap, out, swap=None):
    """DRC of tap | names | tap in one row; `swap` maps a name to a (damaged) Canvas drawn instead."""
    swap = swap or {}
    cells = [flow.drawn(swap.get(n) or flow.draw(rules, n), out / "cells") for n in names]
    gds = out / "row.gds"
    write_gds(abutment_array("row_fills", cells, tap, rows=1, per_row=len(cells)), gds)
    return flow.run_drc(gds, "row_fills", out / "drc")


def split_nwell(cv: Canvas, gap: int) -> None:
    """Cut a gap of `gap` nm across the cell's nwell in its middle: two nwell pieces."""
    (nw,) = cv.on("nwell")
    g = cv.rules.grid
    x0 = (cv.width - gap) // 2 // g * g
    cv.rects.remove(nw)
    cv.rects += [replace(nw, x1=x0), replace(nw, x0=x0 + gap)]


def empty_site(rules) -> Canvas:
    """A one-site placeholder that draws nothing: the row is left with a gap."""
    return Canvas(rules, "gap1", width=rules.t("site.width"), height=rules.t("row_height"))


@pytest.mark.parametrize("name", FILLS)
def test_fill_is_the_frame_alone(rules, name):
    cv = DRAW[name](rules)
    n = int(name[4:])
    assert (cv.width, cv.height) == (n * rules.t("site.width"), rules.t("row_height"))
    assert not TOPOLOGIES[name].devices
    assert not {s.layer for s in cv.rects} & {"diff", "tap", "poly", "licon1"}
    assert set(cv.pins) == {"VPWR", "VGND", *rules.clocks}
    for net in cv.pins:   # rails and clock tracks run the full width, so they abut
        assert any(s.x0 == 0 and s.x1 == cv.width for s in cv.on("met1.pin", net)), net
    (nw,) = cv.on("nwell")
    assert (nw.x0, nw.x1) == (0, cv.width)


# the layouts whose DRC the tests below judge: the row, the array, and the damaged rows
SPLITS = (5, 0, -5)            # fill8's nwell gap: nwell.2a less this (nm)
CASES = ("row", "array", "gap", *(f"split{by}" for by in SPLITS), "split_site")


def case_drc(case: str, out: Path) -> dict:
    """flow.run_drc's counts of one layout of CASES, drawn here (in a worker process)."""
    rules = rulesmod.load()
    tap = flow.drawn(flow.draw(rules, "tap"), out / "tap")
    if case == "row":
        return row_drc(rules, ROW, tap, out)
    if case == "array":
        # three rows (middle flipped), each starting one cell further along ROW, middle cell mirrored
        cells = [flow.drawn(flow.draw(rules, n), out / n) for n in ROW]
        gds, top = flow.mixed_array(cells, tap, out, name="array_fills")
        return flow.run_drc(gds, top, out / "drc")
    if case == "gap":
        # an empty site in place of fill1
        return row_drc(rules, ["gap1" if n == "fill1" else n for n in ROW], tap, out, swap={"gap1": empty_site(rules)})
    cv = DRAW["fill8"](rules)
    split_nwell(cv, rules.t("site.width") if case == "split_site" else rules["nwell.2a"] - int(case[5:]))
    return row_drc(rules, ROW, tap, out, swap={"fill8": cv})


@pytest.fixture(scope="module")
def drcs(tmp_path_factory) -> dict:
    """The DRC of every layout of CASES once, side by side (one worker a core: each runs Magic,
    then KLayout)."""
    base = tmp_path_factory.mktemp("fill_drc")
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        futs = {c: ex.submit(case_drc, c, base / c) for c in CASES}
        return {c: f.result() for c, f in futs.items()}


def test_row_of_taps_gates_and_fills_is_clean(drcs):
    assert drcs["row"] == {"magic": {}, "klayout": {}}


def test_three_row_array_of_gates_and_fills_is_clean(drcs):
    """Three rows (middle flipped), each starting one cell further along ROW, middle cell mirrored."""
    assert drcs["array"] == {"magic": {}, "klayout": {}}


@pytest.mark.parametrize("name", FILLS)
def test_each_fill_between_taps_and_in_an_array(name, signed_central):
    """flow.drc of the fill between taps and in an array, from the session's sign-off run."""
    res = signed_central[name]["summary"]["drc"]
    assert res == {k: {"magic": {}, "klayout": {}} for k in ("row", "array")}, res


def test_one_site_gap_splits_the_nwell(drcs):
    """The row with an empty site in place of fill1: both tools see the nwell split (nwell.2a)."""
    res = drcs["gap"]
    assert res["magic"].get(NWELL_2A, 0) >= 1, res
    assert res["klayout"].get("nwell.2a", 0) >= 1, res


@pytest.mark.parametrize("by,caught", [(5, True), (0, False), (-5, False)])
def test_nwell_split_in_a_fill_at_the_spacing_limit(rules, drcs, by, caught):
    """fill8's nwell cut in two, in the row: a gap one grid step under nwell.2a fails in both tools;
    a gap of exactly nwell.2a, or one step wider, leaves two legal (tapped) nwells and passes."""
    assert by in SPLITS and abs(by) in (0, rules.grid)
    res = drcs[f"split{by}"]
    if caught:
        assert res["magic"].get(NWELL_2A, 0) >= 1 and res["klayout"].get("nwell.2a", 0) >= 1, res
    else:
        assert res == {"magic": {}, "klayout": {}}, res


def test_nwell_split_by_a_site_in_a_fill(drcs):
    res = drcs["split_site"]
    assert res["magic"].get(NWELL_2A, 0) >= 1 and res["klayout"].get("nwell.2a", 0) >= 1, res


@pytest.mark.parametrize("name", FILLS)
def test_fill_extracts_to_its_schematic(name, signed_central):
    """flow.lvs of the fill, from the session's sign-off run."""
    res = signed_central[name]["lvs"]
    assert res["ok"], res["final"]
    assert "['PC', 'PC2', 'VGND', 'VPWR'] against ['PC', 'PC2', 'VGND', 'VPWR']" in res["final"]


def test_fill_check_fails_on_a_lost_port(draw, tmp_path):
    cv = draw("fill2")
    cv.labels[:] = [l for l in cv.labels if l.text != "PC2"]
    res = flow.lvs(cv, tmp_path)
    assert not res["ok"], res["final"]


def test_fill_check_fails_on_a_stray_device(rules, draw, tmp_path):
    """A minimum nfet (diff under a poly gate) drawn into fill8's nsdm: extracted, so rejected."""
    cv = draw("fill8")
    x, y = cv.width // 2, rules.t("ndiff_bottom")
    w, l, ext, cap = rules["difftap.2"], rules["poly.1a"], rules["poly.7"], rules["poly.8"]
    cv.rect("diff", x - l // 2 - ext, y, x + l - l // 2 + ext, y + w)
    cv.rect("poly", x - l // 2, y - cap, x + l - l // 2, y + w + cap)
    res = flow.lvs(cv, tmp_path)
    assert not res["ok"], res["final"]
    # the ports still agree: the device alone is what fails it
    assert "['PC', 'PC2', 'VGND', 'VPWR'] against ['PC', 'PC2', 'VGND', 'VPWR']" in res["final"]


@pytest.mark.parametrize("name", FILLS)
def test_committed_lef_is_regenerated(rules, name):
    text = lef(flow.draw(rules, name))
    assert flow.committed_lef(name).read_text() == text
    assert "  CLASS CORE SPACER ;\n" in text
    assert "PIN PC2" in text and "PIN PC\n" in text


def test_committed_lef_check_sees_a_changed_class(rules):
    text = lef(flow.draw(rules, "fill1")).replace("CORE SPACER", "CORE")
    assert flow.committed_lef("fill1").read_text() != text


@pytest.mark.parametrize("name", FILLS)
def test_no_equal_kit_cell(rules, name, tmp_path):
    views = flow.write_views(flow.draw(rules, name), tmp_path, mag=False)
    stats = kitxor.compare(views["gds"], name)
    assert stats["kit_cells_compared"] > 400
    assert stats["equal"] == []


def test_kit_fill_copied_is_found(tmp_path):
    gds = kit_cell("sky130_fd_sc_hd__fill_1", tmp_path / "fill1.gds", rename="fill1")
    assert kitxor.equal_kit_cells(gds, "fill1") == ["sky130_fd_sc_hd__fill_1"]
