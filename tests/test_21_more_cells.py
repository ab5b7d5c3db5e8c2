"""The cells after the central ones (issue 14): iecrl_or2 and iecrl_mux2 in every drive (X1, X2, X4)
and P1/P2 option (standard, hvt, long L), and the 2N-2N2P NAND2. Each passes what the central
cells pass (tests/test_02_gates.py): DRC in both tools between taps and in its own three-row array,
LVS against its hand schematic (a variant: its base's at the table's sizes, P1/P2 hvt for _hvt),
the R+C-extracted simulation at tt and ss on every vector, the levels against a hand bench,
`serec pins`, the committed LEF, no equal kit cell; and every cell of the library in one mixed
abutment array. Each cell is signed off once (`serec signoff`'s steps: one draw, one extraction
per corner), the cells in parallel, one tool run a core; every test here reads that one run."""
import copy
import subprocess
import sys
from dataclasses import replace

import pytest

import damage
import handdeck
from serec import rules as rulesmod
from serec import sizing
from serec.cells import CENTRAL, MORE, TOPOLOGIES, variant_of
from serec.signoff import flow
from serec.sim import driven

HVT = [c for c in MORE if c.endswith("_hvt")]


@pytest.fixture(scope="module")
def signed(signed_more) -> dict:
    """The session's one sign-off run of the new cells (tests/more_cells.py)."""
    return signed_more


@pytest.fixture(params=MORE)
def cell(request, signed):
    return request.param, signed[request.param]


def test_the_library_lists_every_new_cell():
    """18 variants of the two gates and the comparison gate, after the central cells (CI's order)."""
    assert len(MORE) == 19 and MORE[-1] == "n2n2p_nand2"
    assert {variant_of(c) for c in MORE[:-1]} == {
        (b, d, p) for b in ("iecrl_or2", "iecrl_mux2") for d in (1, 2, 4) for p in ("svt", "hvt", "ll")}
    p = subprocess.run([sys.executable, "-m", "serec", "cells"], capture_output=True, text=True)
    assert p.stdout.split() == CENTRAL + MORE


@pytest.mark.parametrize("layout", ["row", "array"])
@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc_clean(cell, layout, tool):
    assert cell[1]["summary"]["drc"][layout][tool] == {}, f"{tool} DRC on {layout}_{cell[0]}"


def test_lvs_unique_match(cell):
    lvs = cell[1]["summary"]["lvs"]
    assert lvs["ok"] and "uniquely" in lvs["final"] and lvs["property_errors"] == 0, lvs


def test_fits_the_row_and_the_site(cell, rules):
    assert cell[1]["height"] == rules.t("row_height")
    assert cell[1]["width"] % rules.t("site.width") == 0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_cell_matches_its_model(cell, corner, rules):
    name, res = cell
    s = next(x for x in res["sims"] if x["corner"] == corner)
    assert not s["failures"], s["failures"]
    seen = {tuple(sorted(v.items())) for v, _ in s["peaks"]}
    assert len(seen) == 2 ** len(TOPOLOGIES[name].true_inputs), "every input vector must be simulated"
    assert f".temp {rules.corner(corner)['temp']}" in s["deck"].read_text()
    assert any(ln.startswith("R") for ln in s["netlist"].read_text().splitlines()), "no parasitic resistors"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_driven_bench_passes(cell, corner):
    """The cell's inputs from library cells on the same ramp (serec.sim.driven, a step of its
    sign-off): an X1 iecrl_buf, its kind's X1 and itself, every read right."""
    name, res = cell
    s = res["summary"]["driven"][corner]
    assert not s["failures"], s["failures"][:6]
    assert set(s["configs"]) == ({"buf", "own"} if driven.drive_of(name) == 1 else {"buf", "x1", "own"})


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_level_figures_match_a_hand_written_bench(cell, corner, rules):
    name, res = cell
    s = next(x for x in res["sims"] if x["corner"] == corner)
    hand, _ = res["hand"][corner]
    lv = rules.data["signoff"]
    assert all(h >= lv["level_high"] and lo <= lv["level_low"] for h, lo in hand), hand
    fig = res["summary"]["sim"][corner]
    assert handdeck.figures_disagree(fig, hand) == []
    # tight enough to see a factor of 2, a swapped sense and the best level taken for the worst
    assert handdeck.figures_disagree({**fig, "worst_high": fig["worst_high"] / 2}, hand)
    assert handdeck.figures_disagree({**fig, "worst_low": fig["worst_low"] * 2}, hand)
    assert handdeck.figures_disagree({"worst_high": fig["worst_low"], "worst_low": fig["worst_high"]}, hand)
    assert handdeck.figures_disagree({**fig, "worst_high": max(max(v.values()) for _, v in s["peaks"])}, hand)
    best_low = min(min(v.values()) for _, v in s["peaks"])
    if not handdeck.figures_disagree({**fig, "worst_low": best_low}, hand):
        # unseen only where every low of the cell's reads lies within the tolerance of the worst (seen:
        # iecrl_mux2_4_ll at tt, 0.926 to 0.930 mV): whichever were taken, the figure is right within it
        assert fig["worst_low"] - best_low <= 2 * handdeck.TOL_LOW * fig["worst_low"], (fig, best_low)


def test_pins(cell):
    name, res = cell
    topo = TOPOLOGIES[name]
    got = res["summary"]["pins"]
    assert set(got) == set(topo.inputs + topo.outputs)
    assert all(n >= 2 for n in got.values()), got
    assert res["summary"]["pins_rejected"] == []


def test_committed_lef_is_regenerated(cell):
    assert flow.committed_lef(cell[0]).is_file(), f"{flow.committed_lef(cell[0])} is not committed"
    assert cell[1]["summary"]["lef_equals_committed"]


def test_no_equal_kit_cell(cell):
    assert cell[1]["summary"]["equal_kit_cells"] == []


def test_signoff_verdict(cell):
    assert cell[1]["ok"]


@pytest.mark.parametrize("name", HVT)
def test_hvt_cells_draw_hvtp_and_call_the_hvt_pfet(signed, name):
    """hvtp over the P1/P2 strip, the CDL's P1/P2 on pfet_01v8_hvt (LVS then holds the layout to it)."""
    res = signed[name]
    assert len(res["hvtp"]) == 1 and res["hvtp"][0].x0 == 0 and res["hvtp"][0].x1 == res["width"]
    p = [ln for ln in res["cdl"].splitlines() if ln.startswith("XP")]
    assert p and all(" sky130_fd_pr__pfet_01v8_hvt " in ln for ln in p), p


def test_mixed_array_of_every_cell_is_clean(rules, signed, tmp_path):
    """Every cell of the library with devices side by side in three rows (middle row flipped, cells
    mirrored): hvt beside standard cells, the drives beside each other. The new cells as signed off."""
    tap = flow.drawn(flow.draw(rules, "tap"), tmp_path / "tap")
    cells = [flow.drawn(flow.draw(rules, c), tmp_path / c) for c in CENTRAL if TOPOLOGIES[c].devices]
    cells += [flow.from_gds(signed[c]["gds"], c, rules) for c in MORE]
    gds, top = flow.mixed_array(cells, tap, tmp_path, r=rules)
    assert flow.run_drc(gds, top, tmp_path / "drc") == {"magic": {}, "klayout": {}}


def test_draw_by_drive_and_pload(tmp_path):
    """`serec draw CELL --drive --pload` writes every view under the variant's name (SPEC, Pins)."""
    p = subprocess.run([sys.executable, "-m", "serec", "draw", "iecrl_or2", "--drive", "4", "--pload", "hvt",
                        "--out", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for ext in ("gds", "mag", "cdl", "lef"):
        f = tmp_path / f"iecrl_or2_4_hvt.{ext}"
        assert f.is_file() and f.stat().st_size > 0, f
    assert "sky130_fd_pr__pfet_01v8_hvt" in (tmp_path / "iecrl_or2_4_hvt.cdl").read_text()
    # any I-ECRL cell takes the P1/P2 option
    p = subprocess.run([sys.executable, "-m", "serec", "draw", "iecrl_nand2", "--pload", "ll", "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and (tmp_path / "iecrl_nand2_ll.gds").is_file(), p.stderr
    # a drive the table has no sizes for (SHORTFALLS row 17) is refused in one line, nothing written
    p = subprocess.run([sys.executable, "-m", "serec", "draw", "iecrl_xor2", "--drive", "4", "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode == 1 and p.stderr.strip().count("\n") == 0 and "cells.iecrl_xor2_4" in p.stderr, p.stderr
    assert not list(tmp_path.glob("iecrl_xor2_4*"))


# -- faults (issue 14, item 4): each damaged copy is caught ----------------------------------------

def _mux_select_and_data_exchanged(draw):
    cv = draw("iecrl_mux2")
    damage.swap_inputs(cv, "S", "A1")
    damage.swap_inputs(cv, "SB", "A1B")
    return cv


def test_mux_select_and_data_exchanged_caught_by_lvs(draw, tmp_path):
    assert not flow.lvs(_mux_select_and_data_exchanged(draw), tmp_path)["match"]


def test_mux_select_and_data_exchanged_caught_by_simulation(draw, rules, tmp_path):
    s = flow.simulate(_mux_select_and_data_exchanged(draw), tmp_path, rules, corners=("tt",))[0]
    # A1 ? S : A0 differs from S ? A1 : A0 only where S != A1 and A0 = 1 (then one gives A0, the other 0)
    bad = {tuple(v[p] for p in ("A0", "A1", "S")) for v, _ in s["peaks"] if any(str(v) in f for f in s["failures"])}
    assert bad == {(1, 0, 1), (1, 1, 0)}, s["failures"]


def test_n2n2p_cross_coupled_nmos_cut_caught_by_lvs(draw, tmp_path):
    cv = draw("n2n2p_nand2")
    damage.cut_gate(cv, "NY_x", "YB")
    assert not flow.lvs(cv, tmp_path)["match"]


def test_hvt_cell_without_hvtp_caught_by_lvs(draw, signed_more, tmp_path):
    assert signed_more["iecrl_or2_hvt"]["lvs"]["ok"]          # the undamaged cell: its sign-off's LVS
    cv = draw("iecrl_or2_hvt")
    cv.rects[:] = [x for x in cv.rects if x.layer != "hvtp"]
    res = flow.lvs(cv, tmp_path / "bad")
    assert not res["match"], res["final"]          # P1/P2 extract as pfet_01v8: another device type


def test_long_l_cell_drawn_at_minimum_l_caught_by_lvs(draw, tmp_path):
    cv = replace(draw("iecrl_or2"), name="iecrl_or2_ll")       # P1/P2 at 0.15 um, named long-L
    res = flow.lvs(cv, tmp_path)
    assert res["match"] and res["property_errors"] > 0 and not res["ok"], res


def test_x4_cell_with_x1_devices_caught_by_lvs(rules, signed_more, tmp_path):
    """An X4 drawn with X1's devices (X1's pull-downs and latch) is caught by LVS against the X4's
    reference. The undamaged cell: its sign-off's LVS."""
    data = copy.deepcopy(rules.data)
    data["cells"]["iecrl_or2_4"] = dict(data["cells"]["iecrl_or2"])
    cv = flow.draw(rulesmod.Rules(data), "iecrl_or2_4")
    assert flow.lvs(cv, tmp_path / "bad", r=rules)["property_errors"] > 0
    assert signed_more["iecrl_or2_4"]["lvs"]["ok"]


# -- drives: the table's X2/X4 entries follow the README's rule on the committed runs ---------------

DRIVES = rulesmod.REPO / "reports" / "drives"
DRIVEN = sorted(f.name[:-len("_x1_iterates.csv")] for f in DRIVES.glob("*_x1_iterates.csv"))


def test_every_library_gate_has_its_drive_runs():
    assert {"iecrl_or2", "iecrl_mux2"} <= set(DRIVEN)


@pytest.mark.parametrize("base", DRIVEN)
def test_drive_sizes_follow_the_rule(rules, base):
    x1 = sizing.read_csv(DRIVES / f"{base}_x1_iterates.csv")[0]
    assert {k: float(x1[k]) for k in sizing.KEYS} == rules.data["cells"][base]    # the X1 run is the table's X1
    for k in (2, 4):
        rows = sizing.read_csv(DRIVES / f"{base}_x{k}_iterates.csv")
        row = sizing.pick_drive(rules, base, x1, rows)
        if row is None:          # no iterate as fast as X1: no entry, and the shortfall list says so
            assert f"{base}_{k}" not in rules.data["cells"]
            assert f"{base}_{k}" in (rulesmod.REPO / "SHORTFALLS.md").read_text()
            continue
        assert {key: float(row[key]) for key in sizing.KEYS} == rules.data["cells"][f"{base}_{k}"], k
        # the lag limit: the pick at exactly X1's worst lag stays; 0.1 ps past it, another is taken
        ref = max(float(x1[f"delay_{c}_ps"]) for c in sizing.DRIVE_CORNERS)
        worst = max(sizing.DRIVE_CORNERS, key=lambda c: float(row[f"delay_{c}_ps"]))
        at = [dict(x, **{f"delay_{worst}_ps": f"{ref:.1f}"}) if x is row else x for x in rows]
        assert sizing.pick_drive(rules, base, x1, at)["iterate"] == row["iterate"]
        past = [dict(x, **{f"delay_{worst}_ps": f"{ref + 0.1:.1f}"}) if x is row else x for x in rows]
        assert sizing.pick_drive(rules, base, x1, past)["iterate"] != row["iterate"]


def test_size_takes_the_hvt_variant_at_a_load(tmp_path):
    """`serec size --pload hvt --load 20`: the iterate is the _hvt cell (LVS against the hvt reference)
    carrying 20 fF; its lag is past the X1 standard cell's at 10 fF (reports/drives)."""
    out = tmp_path / "run"
    p = subprocess.run([sys.executable, "-m", "serec", "size", "iecrl_or2", "--pload", "hvt", "--load", "20",
                        "--iterations", "1", "--corners", "tt", "--jobs", "1", "--out", str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    row = sizing.read_csv(out / "iterates.csv")[0]
    assert row["feasible"] == "1" and row["lvs"] == "match", row
    assert (out / "it000" / "views" / "iecrl_or2_hvt.gds").is_file()
    assert "pfet_01v8_hvt" in (out / "it000" / "views" / "iecrl_or2_hvt.cdl").read_text()
    x1 = sizing.read_csv(DRIVES / "iecrl_or2_x1_iterates.csv")[0]
    assert float(row["delay_tt_ps"]) > float(x1["delay_tt_ps"])
