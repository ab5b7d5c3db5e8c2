"""iecrl_buf sign-off: DRC (Magic full, KLayout deck) between taps and in an array, LVS, simulation
of the extracted cell at tt and ss, pin access, committed LEF, and no equal kit cell."""
import sys
import subprocess

import pytest

from serec import pins
from serec.signoff import flow, kitxor
from serec.sim.bench import Bench
from serec.views.lef import lef, site_lef

CELL = "iecrl_buf"


@pytest.fixture(scope="module")
def drawn(rules):
    return flow.draw(rules, CELL), flow.draw(rules, "tap")


@pytest.fixture(scope="module")
def drc(drawn, tmp_path_factory):
    cv, tap = drawn
    return flow.drc(cv, tap, tmp_path_factory.mktemp("drc"))


@pytest.mark.parametrize("layout", ["row", "array"])
@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc_clean(drc, layout, tool):
    assert drc[layout][tool] == {}, f"{tool} DRC on {layout}_{CELL}: {drc[layout][tool]}"


def test_lvs_unique_match(drawn, tmp_path):
    res = flow.lvs(drawn[0], tmp_path)
    assert res["match"] and res["unique"], res["final"]
    assert res["property_errors"] == 0


@pytest.fixture(scope="module")
def sims(drawn, tmp_path_factory):
    return {s["corner"]: s for s in flow.simulate(drawn[0], tmp_path_factory.mktemp("sim"))}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_cell_follows_input(sims, corner):
    s, b = sims[corner], Bench()
    assert not s["failures"], s["failures"]
    assert {a for a, _, _ in s["peaks"]} == {0, 1}, "both input values must be simulated"
    for a, y, yb in s["peaks"]:
        hi, lo = (y, yb) if a else (yb, y)
        assert hi >= b.high_min and lo < b.low_max


def test_extraction_has_parasitics(sims):
    text = next(iter(sims.values()))["deck"].read_text()
    inc = [l.split(None, 1)[1] for l in text.splitlines() if l.startswith(".include")][0]
    net = open(inc).read().splitlines()
    assert any(l.startswith("C") for l in net), "no parasitic capacitors"
    assert any(l.startswith("R") for l in net), "no parasitic resistors"


def test_pin_access(rules, drawn):
    p = subprocess.run([sys.executable, "-m", "serec", "pins", CELL], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    pts = pins.access_points(rules, pins.parse_lef(lef(drawn[0]))[CELL])
    assert set(pts) == {"A", "AB", "Y", "YB"}
    assert all(len(set(v)) >= 2 for v in pts.values())
    assert pins.verdict(pts) == []


@pytest.mark.parametrize("cell", [CELL, "tap"])
def test_committed_lef_is_regenerated(rules, cell):
    committed = flow.committed_lef(cell)
    assert committed.exists(), f"{committed} is not committed"
    assert committed.read_text() == lef(flow.draw(rules, cell))


def test_committed_site_lef(rules):
    assert flow.committed_lef(rules.tv("site.name")).read_text() == site_lef(rules)


@pytest.mark.parametrize("cell", [CELL, "tap"])
def test_no_equal_kit_cell(rules, cell, tmp_path):
    views = flow.write_views(flow.draw(rules, cell), tmp_path, mag=False)
    stats = kitxor.compare(views["gds"], cell)
    assert stats["kit_cells_compared"] > 400
    assert stats["equal"] == []


def test_draw_writes_every_view(tmp_path):
    p = subprocess.run([sys.executable, "-m", "serec", "draw", CELL, "--out", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for ext in ("gds", "mag", "cdl", "lef"):
        f = tmp_path / f"{CELL}.{ext}"
        assert f.exists() and f.stat().st_size > 0, f
    assert "sky130_fd_pr__pfet_01v8" in (tmp_path / f"{CELL}.cdl").read_text()


def test_cdl_matches_hand_schematic(rules, tmp_path):
    from serec.signoff import netgen
    views = flow.write_views(flow.draw(rules, CELL), tmp_path / "v", mag=False)
    res = netgen.lvs(views["cdl"], CELL, flow.SCHEMATICS / f"{CELL}.spice", CELL, tmp_path / "n")
    assert res["ok"], res["final"]
