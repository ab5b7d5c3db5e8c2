"""The central cells with devices, each signed off: DRC (Magic full, KLayout deck) between taps and
in an array, LVS against the hand schematic, pin access, committed LEF, no equal kit cell; and each
I-ECRL cell (the gates and the flip-flop) simulated from its extraction at tt and ss against its
functional model. The CMOS cells' own DC and transient tests are in test_11_cmos.py."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

import handdeck
from conftest import IECRL_CELLS, WITH_DEVICES
from serec.cells import DRAW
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
def drc(cell, tap_drawn, tmp_path_factory):
    return flow.drc(cell[1], tap_drawn, tmp_path_factory.mktemp("drc"))


@pytest.mark.parametrize("layout", ["row", "array"])
@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc_clean(cell, drc, layout, tool):
    assert drc[layout][tool] == {}, f"{tool} DRC on {layout}_{cell[0]}: {drc[layout][tool]}"


def test_lvs_unique_match(cell, tmp_path):
    res = flow.lvs(cell[1], tmp_path)
    assert res["match"] and res["unique"], res["final"]
    assert res["property_errors"] == 0


@pytest.fixture(scope="module")
def sims(gate, rules, tmp_path_factory):
    return {s["corner"]: s for s in flow.simulate(gate[1], tmp_path_factory.mktemp("sim"), rules)}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_cell_matches_its_model(gate, sims, corner, rules):
    s = sims[corner]
    topo = TOPOLOGIES[gate[0]]
    assert not s["failures"], s["failures"]
    seen = {tuple(sorted(v.items())) for v, _ in s["peaks"]}
    assert len(seen) == 2 ** len(topo.true_inputs), "every input vector must be simulated"
    assert f".temp {rules.corner(corner)['temp']}" in s["deck"].read_text()


def test_extraction_has_parasitics(sims):
    net = next(iter(sims.values()))["netlist"].read_text().splitlines()
    assert any(l.startswith("C") for l in net), "no parasitic capacitors"
    assert any(l.startswith("R") for l in net), "no parasitic resistors"


def test_each_corner_extracts_in_its_own_style(sims, rules):
    for corner, s in sims.items():
        log = (s["netlist"].parent / "magic_extract_pex.log").read_text()
        assert f'Extraction style is now "{rules.corner(corner)["magic_ext"]}"' in log


# The level figures checked against benches written by hand (tests/cases/levels_*.sp), with the
# functions and input sequences typed apart from serec's logic and bench: (deck, Y of the inputs).
BY_HAND = {"iecrl_buf": ("levels_1in.sp", [(0,), (1,), (1,), (0,)], lambda a: a),
           "iecrl_nand2": ("levels_2in.sp", [(0, 0), (0, 1), (1, 0), (1, 1), (1, 1), (1, 0), (0, 1), (0, 0)],
                           lambda a, b: 1 - (a & b)),
           "iecrl_xor2": ("levels_2in.sp", [(0, 0), (0, 1), (1, 0), (1, 1), (1, 1), (1, 0), (0, 1), (0, 0)],
                          lambda a, b: a ^ b),
           "iecrl_dff": ("levels_dff.sp", [(d,) for d in (0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0)], lambda d: d)}
TOL_STORED = 0.002  # V
# Measured: the two benches agree within 1 uV and 0.03 %; over its vectors a cell's highs
# spread 0.07 to 0.6 mV and its lows 2.6 % to 2.3x, so taking the best for the worst is seen.
TOL_HIGH = 20e-6    # V
TOL_LOW = 0.02      # relative


def hand_bench(name: str, netlist: Path, corner: dict, out: Path) -> tuple[list[tuple[float, float]], list[float]]:
    """(level the hand-written function says is high, the other) at each peak of the hand deck,
    and the stored levels it prints (flip-flop only: the higher output at each)."""
    deck, seq, fn = BY_HAND[name]
    wire = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "PC": "clk", "PC2": "clk2", "Y": "out_y",
            "YB": "out_yb", "A": "in_a", "AB": "in_ab", "B": "in_b", "BB": "in_bb", "D": "in_d", "DB": "in_db",
            "Q": "out_q", "QB": "out_qb"}
    stdout = handdeck.run(deck, out, models=corner["models"], netlist=netlist, temp=corner["temp"],
                          xdut=handdeck.instance("Xcell", name, netlist, wire))
    # `print` writes "name = value" with single spaces; the .meas echo pads its names
    got = [float(v) for v in re.findall(r"^hyb? = (\S+)$", stdout, re.M)]
    pairs = list(zip(got[0::2], got[1::2]))
    assert len(pairs) == len(seq), stdout[-2000:]
    held = [float(v) for v in re.findall(r"^syb? = (\S+)$", stdout, re.M)]
    stored = [max(a, b) for a, b in zip(held[0::2], held[1::2])]
    return [(y, yb) if fn(*vec) else (yb, y) for vec, (y, yb) in zip(seq, pairs)], stored


def figures_disagree(fig: dict, hand: list[tuple[float, float]], stored: list[float] = ()) -> list[str]:
    """The reported worst levels (and worst stored level) against the hand bench's, beyond
    TOL_HIGH / TOL_LOW / TOL_STORED."""
    hi, lo = min(h for h, _ in hand), max(l for _, l in hand)
    bad = []
    if stored and abs(fig["worst_stored"] - min(stored)) > TOL_STORED:
        bad.append(f"worst stored {fig['worst_stored']:.4f} V, hand bench {min(stored):.4f} V")
    if abs(fig["worst_high"] - hi) > TOL_HIGH:
        bad.append(f"worst high {fig['worst_high']:.6f} V, hand bench {hi:.6f} V")
    if abs(fig["worst_low"] - lo) > TOL_LOW * lo:
        bad.append(f"worst low {fig['worst_low']:.4e} V, hand bench {lo:.4e} V")
    return bad


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_level_figures_match_a_hand_written_bench(gate, sims, corner, rules, tmp_path):
    s = sims[corner]
    hand, stored = hand_bench(gate[0], s["netlist"], rules.corner(corner), tmp_path)
    assert all(h >= 1.60 and l <= 0.10 for h, l in hand), hand      # right sense at every peak
    fig = worst_levels(s["peaks"])
    if s["stored"]:
        assert len(stored) == len(s["stored"]) == 5, (stored, s["stored"])
        fig["worst_stored"] = min(v for _, v in s["stored"])
        assert figures_disagree(fig, hand, stored) == []
        # a halved stored level, and the best taken for the worst, are seen
        assert figures_disagree({**fig, "worst_stored": fig["worst_stored"] / 2}, hand, stored)
        assert figures_disagree({**fig, "worst_stored": max(v for _, v in s["stored"])}, hand, stored)
    assert figures_disagree(fig, hand, stored) == []
    # the comparison is tight enough to see a factor of 2 and a swapped sense
    assert figures_disagree({**fig, "worst_high": fig["worst_high"] / 2}, hand)
    assert figures_disagree({**fig, "worst_low": fig["worst_low"] * 2}, hand)
    assert figures_disagree({"worst_high": fig["worst_low"], "worst_low": fig["worst_high"]}, hand)
    # ... and the best level taken for the worst, on highs and on lows
    assert figures_disagree({**fig, "worst_high": max(max(v.values()) for _, v in s["peaks"])}, hand)
    assert figures_disagree({**fig, "worst_low": min(min(v.values()) for _, v in s["peaks"])}, hand)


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


@pytest.mark.parametrize("name", list(DRAW))
def test_committed_lef_is_regenerated(rules, name):
    committed = flow.committed_lef(name)
    assert committed.exists(), f"{committed} is not committed"
    assert committed.read_text() == lef(flow.draw(rules, name))


def test_committed_site_lef(rules):
    assert flow.committed_lef(rules.tv("site.name")).read_text() == site_lef(rules)


@pytest.mark.parametrize("name", list(DRAW))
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
    """Every cell with devices side by side in three rows (middle row flipped, cells mirrored)."""
    cells = [flow.drawn(flow.draw(rules, g), tmp_path / g) for g in WITH_DEVICES]
    gds, top = flow.mixed_array(cells, tap_drawn, tmp_path)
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
