"""The central cells with devices, each signed off: DRC (Magic full, KLayout deck) between taps and
in an array, LVS against the hand schematic, pin access, committed LEF, no equal kit cell; and each
I-ECRL cell (the gates and the two flip-flops) simulated from its extraction at tt and ss against its
functional model. The CMOS cells' own DC and transient tests are in test_11_cmos.py."""
import subprocess
import sys

import pytest

import handdeck
from conftest import IECRL_CELLS, WITH_DEVICES
from serec.cells import CENTRAL
from serec import pins
from serec.cells import TOPOLOGIES
from serec.signoff import flow, kitxor, netgen
from serec.sim.bench import worst_levels
from serec.views.lef import lef, site_lef


def _drawn(rules, name, tmp_path_factory):
    return name, flow.drawn(flow.draw(rules, name), tmp_path_factory.mktemp(name))


@pytest.fixture(scope="module", params=WITH_DEVICES)
def cell(request, rules, tmp_path_factory):
    """(name, Drawn) of a cell with devices, drawn once for this module."""
    return _drawn(rules, request.param, tmp_path_factory)


@pytest.fixture(scope="module", params=IECRL_CELLS)
def gate(request, rules, tmp_path_factory):
    """(name, Drawn) of an I-ECRL cell (gate or flip-flop), drawn once for this module."""
    return _drawn(rules, request.param, tmp_path_factory)


@pytest.fixture(scope="module")
def tap_drawn(rules, tmp_path_factory):
    return flow.drawn(flow.draw(rules, "tap"), tmp_path_factory.mktemp("tap"))


@pytest.fixture(scope="module")
def drc(cell, signed_central):
    """flow.drc of the cell between taps and in an array, from the session's sign-off run."""
    return signed_central[cell[0]]["summary"]["drc"]


@pytest.mark.parametrize("layout", ["row", "array"])
@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc_clean(cell, drc, layout, tool):
    assert drc[layout][tool] == {}, f"{tool} DRC on {layout}_{cell[0]}: {drc[layout][tool]}"


def test_lvs_unique_match(cell, signed_central):
    """flow.lvs of the cell, from the session's sign-off run."""
    res = signed_central[cell[0]]["lvs"]
    assert res["match"] and res["unique"], res["final"]
    assert res["property_errors"] == 0


@pytest.fixture(scope="module")
def sims(gate, signed_central):
    """flow.simulate at tt and ss, from the session's sign-off run."""
    return {s["corner"]: s for s in signed_central[gate[0]]["sims"]}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_cell_matches_its_model(gate, sims, corner, rules):
    s = sims[corner]
    topo = TOPOLOGIES[gate[0]]
    assert not s["failures"], s["failures"]
    seen = {tuple(sorted(v.items())) for v, _ in s["peaks"]}
    assert len(seen) == 2 ** len(topo.true_inputs), "every input vector must be simulated"
    assert f".temp {rules.corner(corner)['temp']}" in s["deck"].read_text()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_driven_bench_passes(gate, signed_central, corner):
    """The cell's inputs from library cells on the same ramp (serec.sim.driven, a step of its
    sign-off): every read right, every configuration run."""
    name = gate[0]
    s = signed_central[name]["summary"]["driven"][corner]
    assert not s["failures"], s["failures"]
    from serec.sim import driven
    want = {q for q, dc in driven.driver_cells(name).items() if q == "own" or dc != name}
    assert set(s["configs"]) == want


def test_extraction_has_parasitics(sims):
    net = next(iter(sims.values()))["netlist"].read_text().splitlines()
    assert any(l.startswith("C") for l in net), "no parasitic capacitors"
    assert any(l.startswith("R") for l in net), "no parasitic resistors"


def test_each_corner_extracts_in_its_own_style(sims, rules):
    for corner, s in sims.items():
        log = (s["netlist"].parent / "magic_extract_pex.log").read_text()
        assert f'Extraction style is now "{rules.corner(corner)["magic_ext"]}"' in log


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_level_figures_match_a_hand_written_bench(gate, sims, corner, rules, tmp_path):
    s = sims[corner]
    hand, stored = handdeck.levels(gate[0], s["netlist"], rules.corner(corner), tmp_path)
    assert all(h >= 1.60 and l <= 0.10 for h, l in hand), hand      # right sense at every peak
    fig = worst_levels(s["peaks"])
    if s["stored"]:
        assert len(stored) == len(s["stored"]) == 5, (stored, s["stored"])
        fig["worst_stored"] = min(v for _, v in s["stored"])
        assert handdeck.figures_disagree(fig, hand, stored) == []
        # a halved stored level, and the best taken for the worst, are seen
        assert handdeck.figures_disagree({**fig, "worst_stored": fig["worst_stored"] / 2}, hand, stored)
        assert handdeck.figures_disagree({**fig, "worst_stored": max(v for _, v in s["stored"])}, hand, stored)
    assert handdeck.figures_disagree(fig, hand, stored) == []
    # the comparison is tight enough to see a factor of 2 and a swapped sense
    assert handdeck.figures_disagree({**fig, "worst_high": fig["worst_high"] / 2}, hand)
    assert handdeck.figures_disagree({**fig, "worst_low": fig["worst_low"] * 2}, hand)
    assert handdeck.figures_disagree({"worst_high": fig["worst_low"], "worst_low": fig["worst_high"]}, hand)
    # ... and the best level taken for the worst, on highs and on lows
    assert handdeck.figures_disagree({**fig, "worst_high": max(max(v.values()) for _, v in s["peaks"])}, hand)
    assert handdeck.figures_disagree({**fig, "worst_low": min(min(v.values()) for _, v in s["peaks"])}, hand)


def test_pin_access_and_lef_on_shapes(rules, cell, tmp_path):
    name = cell[0]
    p = subprocess.run([sys.executable, "-m", "serec", "draw", name, "--out", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    p = subprocess.run([sys.executable, "-m", "serec", "pins", name, "--views", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    macro = pins.parse_lef((tmp_path / f"{name}.lef").read_text())[name]
    pts = pins.access_points(rules, macro)
    topo = TOPOLOGIES[name]
    assert set(pts) == set(topo.inputs + topo.outputs)
    assert all(len(set(v)) >= 2 for v in pts.values())
    assert pins.verdict(pts) == []
    assert pins.lef_off_shape(macro, pins.gds_pin_shapes(rules, tmp_path / f"{name}.gds", name)) == []


@pytest.mark.parametrize("name", CENTRAL)
def test_committed_lef_is_regenerated(rules, name):
    committed = flow.committed_lef(name)
    assert committed.exists(), f"{committed} is not committed"
    assert committed.read_text() == lef(flow.draw(rules, name))


def test_committed_site_lef(rules):
    assert flow.committed_lef(rules.tv("site.name")).read_text() == site_lef(rules)


@pytest.mark.parametrize("name", CENTRAL)
def test_no_equal_kit_cell(rules, name, tmp_path):
    views = flow.write_views(flow.draw(rules, name), tmp_path, mag=False)
    stats = kitxor.compare(views["gds"], name)
    assert stats["kit_cells_compared"] > 400
    assert stats["equal"] == []


def test_draw_writes_every_view(cell, tmp_path):
    name = cell[0]
    p = subprocess.run([sys.executable, "-m", "serec", "draw", name, "--out", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for ext in ("gds", "mag", "cdl", "lef"):
        f = tmp_path / f"{name}.{ext}"
        assert f.exists() and f.stat().st_size > 0, f
    assert "sky130_fd_pr__pfet_01v8" in (tmp_path / f"{name}.cdl").read_text()
    assert not [x for x in tmp_path.iterdir() if x.name.startswith(".draw_")], "scratch folder left behind"


def test_cdl_matches_hand_schematic(rules, cell, tmp_path):
    name = cell[0]
    views = flow.write_views(flow.draw(rules, name), tmp_path / "v", mag=False)
    res = netgen.lvs(views["cdl"], name, flow.SCHEMATICS / f"{name}.spice", name, tmp_path / "n")
    assert res["ok"], res["final"]


def test_mixed_array_of_all_cells_is_clean(rules, tap_drawn, tmp_path):
    """Every cell with devices side by side in three rows (middle row flipped, cells mirrored), a tap
    wherever a run of cells would pass flow.max_run (with iecrl_dffpc the row is too long for taps
    at its ends alone: Magic found LU.2 and LU.3 in its middle)."""
    cells = [flow.drawn(flow.draw(rules, g), tmp_path / g) for g in WITH_DEVICES]
    gds, top = flow.mixed_array(cells, tap_drawn, tmp_path, r=rules)
    res = flow.run_drc(gds, top, tmp_path / "drc")
    assert res == {"magic": {}, "klayout": {}}, res


def test_signoff_command(rules, tmp_path):
    """`serec signoff` on drawn views: every step passes (the buffer, the smallest gate)."""
    views = tmp_path / "views"
    for c in ("iecrl_buf",):
        p = subprocess.run([sys.executable, "-m", "serec", "draw", c, "--out", str(views)], capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        p = subprocess.run([sys.executable, "-m", "serec", "signoff", c, "--views", str(views), "--out", str(tmp_path / "so")],
                           capture_output=True, text=True)
        assert p.returncode == 0 and f"{c}: PASS" in p.stdout, p.stdout + p.stderr
