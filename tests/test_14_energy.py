"""Energy per cycle of serec's I-ECRL cells beside the kit's CMOS cells (the central cells beside
nand2_1, xor2_1 and dfxtp_1, both flip-flop forms iecrl_dff and iecrl_dffpc beside dfxtp_1,
n2n2p_nand2 beside nand2_1, every drive and P1/P2 option of iecrl_or2 and iecrl_mux2 beside or2_1
and mux2_1), their leakage and their sites and area (serec.sim.energy
through serec.sim.energy_report, every cell, corner, activity and frequency run once for this
module, each cell drawn or written from the kit and extracted with R and C): every point ran with
the stated activity and the outputs right, at the leakage point too; the committed
reports/energy.md and reports/energy.svg equal the regenerated ones outside their numbers and
within 1 % in each, and a damaged leakage figure, a damaged area and a damaged energy figure each
make the regenerated report differ; the figure of iecrl_buf at tt, 20 MHz, toggling agrees within
5 % with a bench written by hand apart from serec/sim (tests/cases/energy_hand.sp: its own clocks
and sources, the energy integrated by a circuit instead of .meas INTEG, its own window), and that
comparison fails for a doubled figure and for the gross energy (what the clock takes back not
subtracted); the leakage of iecrl_or2_hvt at ss agrees with a transient written by hand
(tests/cases/leak_hand.sp) and that comparison fails for a doubled figure, for the standard cell's
figure and for VPWR's; the kit's footprints (from its LEF) are the boxes its GDS draws, and a
damaged LEF is caught. Settling (issue 15): every point was taken after its cell's count in the rule
table (energy_settle); on the run's extraction of iecrl_xor2 (tt), iecrl_dff (ss) and iecrl_dffpc
(tt) at 100 MHz, toggling, the figure after the table's count moves by at most the table's
tolerance over two more periods while the one after a period fewer moves by more (a count one lower
and one higher are each caught); the table's check refuses a missing section, a bad tolerance, a
count that is not a whole number of periods from 1 and a library cell without a count. iecrl_dff's
split by ramp (the report's explanation of its 5 MHz figure) adds up to each clock's net energy per
cycle; iecrl_dffpc, not split, draws more toggling at every frequency than at the one below, at
every corner. Of serec's cells only the flip-flops' PC2 delivers energy."""
import copy
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

import handdeck
from conftest import shared_signoffs, shared_toggling
from serec import kitcell
from serec import rules as rulesmod
from serec.cells import TOPOLOGIES
from serec.kit import NoKit
from serec.sim import energy, energy_report, ngspice
from serec.sim.harness import Harness

REPO = Path(__file__).resolve().parent.parent
TOL_REGEN = 0.01        # each regenerated figure within 1 % of the committed one
TOL_HAND = 0.05         # per_cycle within 5 % of the hand bench (measured: 0.02 %)


@pytest.fixture(scope="module")
def run(rules, tmp_path_factory, request):
    """energy_report.run at tt and ss, every frequency: results, its folder, wall time. serec's
    cells that the session's sign-off runs draw and extract anyway start from those drawings and
    extractions (conftest.shared_signoffs), and their toggling points are the session's
    characterizations' (conftest.shared_toggling: the same energy.per_cycle on the same
    extraction, which char runs at the sign-off load); the rest are drawn, extracted and run here."""
    out = tmp_path_factory.mktemp("energy")
    given = shared_signoffs(request)
    # the toggling points the session's characterizations ran on those same extractions
    toggled = {k: v for k, v in shared_toggling(request).items() if k[0] in given}
    t0 = time.time()
    res = energy_report.run(rules, out, energy_report.CORNERS, None, ngspice.cores(), given=given, toggled=toggled)
    res["toggled_given"] = sorted(toggled)
    return {**res, "out": out, "wall_s": time.time() - t0}


def _point(run, cell, corner, activity, mhz):
    (p,) = [p for p in run["points"] if (p["cell"], p["corner"], p["activity"], p["mhz"]) == (cell, corner, activity, mhz)]
    return p


def test_every_point_ran(run, rules):
    got = sorted((p["cell"], p["corner"], p["activity"], p["mhz"]) for p in run["points"])
    want = sorted((c, k, a, f) for c in energy_report.COLUMNS for k in energy_report.CORNERS
                  for a in energy.ACTIVITIES for f in rules.char("freqs_mhz"))
    assert got == want
    assert set(run["netlists"]) == {(c, k) for c in energy_report.COLUMNS for k in energy_report.CORNERS}
    assert all(p["cycles"] == energy.CYCLES for p in run["points"])
    # one leakage point per cell and corner, but for the kit flip-flop
    got = sorted((p["cell"], p["corner"]) for p in run["leakage"])
    assert got == sorted((c, k) for c in energy_report.COLUMNS for k in energy_report.CORNERS
                         if c != "sky130_fd_sc_hd__dfxtp_1")
    assert set(run["footprints"]) == set(energy_report.OURS)
    assert set(run["kit_footprints"]) >= {f"sky130_fd_sc_hd__{f}_{d}" for f in ("or2", "mux2") for d in (1, 2, 4)}


def test_every_new_cell_is_in_the_report():
    """The cells of issue 14, typed here: every drive and P1/P2 option of or2 and mux2, the
    2N-2N2P NAND2 and the kit's or2_1 and mux2_1."""
    typed = {f"iecrl_{f}{d}{p}" for f in ("or2", "mux2") for d in ("", "_2", "_4") for p in ("", "_hvt", "_ll")}
    typed |= {"n2n2p_nand2", "sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__mux2_1"}
    assert typed <= set(energy_report.COLUMNS)


# The activity as the task states it, typed here: the input that toggles and what the others hold.
ACTIVITY = {"iecrl_buf": ("A", {}), "iecrl_nand2": ("A", {"B": 1}), "iecrl_xor2": ("A", {"B": 0}),
            "iecrl_dff": ("D", {}), "iecrl_dffpc": ("D", {}), "sky130_fd_sc_hd__nand2_1": ("A", {"B": 1}),
            "sky130_fd_sc_hd__xor2_1": ("A", {"B": 0}), "sky130_fd_sc_hd__dfxtp_1": ("D", {}),
            "n2n2p_nand2": ("A", {"B": 1}), "sky130_fd_sc_hd__or2_1": ("A", {"B": 0}),
            "sky130_fd_sc_hd__mux2_1": ("A0", {"A1": 0, "S": 0}),
            **{f"iecrl_or2{d}{p}": ("A", {"B": 0}) for d in ("", "_2", "_4") for p in ("", "_hvt", "_ll")},
            **{f"iecrl_mux2{d}{p}": ("A0", {"A1": 0, "S": 0}) for d in ("", "_2", "_4") for p in ("", "_hvt", "_ll")}}


def test_activity_is_the_stated_one(run):
    for p in run["points"]:
        moving, rest = ACTIVITY[p["cell"]]
        seq = [v[moving] for v in p["vectors"]]
        want = [i % 2 for i in range(len(seq))] if p["activity"] == "toggle" else [1] * len(seq)
        assert seq == want, (p["cell"], p["activity"], seq)
        assert all({k: v[k] for k in rest} == rest and set(v) == {moving, *rest} for v in p["vectors"]), p["cell"]
    for p in run["leakage"]:            # the constant vector
        moving, rest = ACTIVITY[p["cell"]]
        assert p["vector"] == {moving: 1, **rest}, (p["cell"], p["vector"])


def test_outputs_right(run, rules):
    """Every kit point, and every point of serec's cells at the sign-off frequency and below,
    reads the function's levels on its outputs at every measured cycle."""
    hi, lo = rules.signoff("level_high"), rules.signoff("level_low")
    for p in run["points"]:
        if p["kit"] or p["mhz"] <= rules.signoff("pc_freq_mhz"):
            assert not energy_report.levels_fail(p, rules), (p["cell"], p["corner"], p["activity"], p["mhz"])
    for p in run["leakage"]:            # the state held at the leakage point is the function's
        assert not energy_report.levels_fail(p, rules), (p["cell"], p["corner"], "leakage")
        assert p["worst_high"] is not None or p["worst_low"] is not None, p["cell"]
    # the judgement itself, just past each level and just inside
    p = {"worst_high": hi, "worst_low": lo}
    assert not energy_report.levels_fail(p, rules)
    assert energy_report.levels_fail({**p, "worst_high": hi - 1e-3}, rules)
    assert energy_report.levels_fail({**p, "worst_low": lo + 1e-3}, rules)


# serec's cells with a stage on PC2, typed here: both flip-flop forms
ON_PC2 = ("iecrl_dff", "iecrl_dffpc")


def test_both_flip_flop_forms_beside_dfxtp_1():
    """iecrl_dff and iecrl_dffpc, typed here, are the cells beside the kit's flip-flop, in the
    central table and in the plot."""
    kit = "sky130_fd_sc_hd__dfxtp_1"
    assert {o for o, k in energy.PAIRS.items() if k == kit} == set(ON_PC2)
    central = energy_report.GROUPS["central"]
    assert central.index("iecrl_dff") < central.index("iecrl_dffpc") < central.index(kit)
    assert set(ON_PC2) <= set(energy_report.PLOTTED) and energy_report.FLOPS == ON_PC2


def test_what_is_counted(run):
    """serec's figure is PC + PC2, a gate's PC2 delivers nothing (only the flip-flops' delivers),
    every clock took energy back (gross above net), and toggling costs more than holding, for
    every cell and point."""
    for p in run["points"]:
        if p["kit"]:
            assert p["total"] == p["VPWR"]
            assert (p["CLK"] > 0) == (p["cell"] == "sky130_fd_sc_hd__dfxtp_1")
            continue
        assert p["total"] == pytest.approx(p["PC"] + p["PC2"], rel=1e-12, abs=0)
        assert (p["PC2"] == 0.0) == (p["cell"] not in ON_PC2)
        for c, g in p["gross"].items():
            assert g > p[c] > 0, (p["cell"], p["corner"], p["activity"], p["mhz"], c)
    for p in run["points"]:
        if p["activity"] == "toggle":
            held = _point(run, p["cell"], p["corner"], "constant", p["mhz"])
            assert p["total"] > held["total"], (p["cell"], p["corner"], p["mhz"])
    # leakage: serec's figure is PC + PC2, a gate's PC2 delivers nothing, every clock it uses and
    # every kit gate's VPWR deliver power (never take it)
    for p in run["leakage"]:
        if p["kit"]:
            assert p["total"] == p["VPWR"] > 0, p["cell"]
            continue
        assert p["total"] == pytest.approx(p["PC"] + p["PC2"], rel=1e-12, abs=0)
        assert (p["PC2"] == 0.0) == (p["cell"] not in ON_PC2), p["cell"]
        assert p["PC"] > 0 and (p["cell"] not in ON_PC2 or p["PC2"] > 0), (p["cell"], p["corner"])


# ---- the committed report and plot ----------------------------------------------------------
@pytest.mark.parametrize("name", ["energy.md", "energy.svg"])
def test_committed_report_is_regenerated(run, rules, name):
    text = energy_report.report(run, rules) if name.endswith(".md") else energy_report.svg(run)
    (run["out"] / name).write_text(text)
    committed = REPO / "reports" / name
    assert committed.exists(), f"reports/{name} is not committed"
    assert energy_report.differences(text, committed.read_text(), TOL_REGEN) == [], \
        f"regenerated {name} differs: see {run['out'] / name}"


def _damaged(run, what):
    """A deep copy of the run with one figure changed by `what(copy)`."""
    bad = {k: copy.deepcopy(v) for k, v in run.items() if k != "out"}
    what(bad)
    return bad


def _one(rows, cell, corner):
    (p,) = [p for p in rows if (p["cell"], p["corner"]) == (cell, corner)]
    return p


def test_regeneration_catches_damaged_figures(run, rules):
    """The comparison of a regenerated report catches a leakage figure 2 % off, a serec cell one
    site wider, a kit cell one site wider and an energy figure 2 % off, each on its own: the
    report of the damaged run differs from the run's own report in that figure."""
    clean = energy_report.report(run, rules)
    diff = energy_report.differences

    def leak(b):
        _one(b["leakage"], "iecrl_or2_hvt", "tt")["PC"] *= 1.02
        _one(b["leakage"], "iecrl_or2_hvt", "tt")["total"] *= 1.02

    def width(b):
        w, h = b["footprints"]["iecrl_mux2"]
        b["footprints"]["iecrl_mux2"] = (w + round(rules.tv("site.width") * 1e3), h)

    def kit_width(b):
        f = b["kit_footprints"]["sky130_fd_sc_hd__or2_4"]
        b["kit_footprints"]["sky130_fd_sc_hd__or2_4"] = kitcell.Footprint(
            f.name, f.site, f.site_width, f.site_height, f.width + f.site_width, f.height)

    def energy_(b):
        _point(b, "iecrl_mux2_ll", "ss", "constant", 5)["total"] *= 1.02

    for name, what in (("leakage", leak), ("width", width), ("kit width", kit_width), ("energy", energy_)):
        assert diff(energy_report.report(_damaged(run, what), rules), clean, TOL_REGEN), f"a damaged {name} passes"
    p = _one(run["leakage"], "iecrl_or2_hvt", "tt")
    assert any(d.startswith(energy_report._nw(p["total"] * 1.02)) for d in
               diff(energy_report.report(_damaged(run, leak), rules), clean, TOL_REGEN))


def test_regeneration_tolerance():
    """1 % either way passes, just past it either way fails, and so does any change of the text."""
    old = "| tt | 20 | 100 | x |"
    diff = energy_report.differences
    assert diff(old, old) == []
    assert diff("| tt | 20 | 100.99 | x |", old, TOL_REGEN) == []
    assert diff("| tt | 20 | 99.01 | x |", old, TOL_REGEN) == []
    assert diff("| tt | 20 | 101.01 | x |", old, TOL_REGEN)
    assert diff("| tt | 20 | 98.99 | x |", old, TOL_REGEN)
    assert diff("| ss | 20 | 100 | x |", old, TOL_REGEN)
    assert diff("| tt | 20 | 100 | x * |", old, TOL_REGEN)
    assert diff("| tt | 20 | 100 | 3 | x |", old, TOL_REGEN)


# ---- the hand-written bench -----------------------------------------------------------------
HAND_CELL, HAND_CORNER, HAND_MHZ = "iecrl_buf", "tt", 20
# wiring typed by hand from the pin names
HAND_WIRE = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "PC": "clk", "PC2": "clk2",
             "A": "in_a", "AB": "in_ab", "Y": "out_y", "YB": "out_yb"}


@pytest.fixture(scope="module")
def hand(run, rules):
    """The hand bench on the netlist the run extracted and simulated: energy per cycle (J)."""
    corner = rules.corner(HAND_CORNER)
    assert (corner["vpwr"], corner["pc_peak"], rules.signoff("load_ff")) == (1.8, 1.8, 10), \
        "the hand deck types 1.8 V and 10 fF"
    net = run["netlists"][(HAND_CELL, HAND_CORNER)]
    stdout = handdeck.run("energy_hand.sp", run["out"] / "hand", models=corner["models"], netlist=net,
                          temp=corner["temp"], xdut=handdeck.instance("Xcell", HAND_CELL, net, HAND_WIRE))
    (fj,) = re.findall(r"^hand_fj = (\S+)$", stdout, re.M)
    return float(fj) * 1e-15


def disagree(fig: float, hand: float) -> bool:
    return abs(fig - hand) > TOL_HAND * abs(hand)


def test_hand_bench_agrees(run, hand):
    p = _point(run, HAND_CELL, HAND_CORNER, "toggle", HAND_MHZ)
    assert not disagree(p["total"], hand), f"per_cycle {p['total']:.4e} J, hand bench {hand:.4e} J"


def test_hand_bench_catches_damage(run, hand):
    p = _point(run, HAND_CELL, HAND_CORNER, "toggle", HAND_MHZ)
    assert disagree(2 * p["total"], hand), "a doubled figure passes"
    assert disagree(p["gross"]["PC"], hand), "the gross energy (nothing taken back) passes"
    # just inside and just past 5 % on each side
    assert not disagree(hand * (1 + TOL_HAND - 1e-4), hand)
    assert not disagree(hand * (1 - TOL_HAND + 1e-4), hand)
    assert disagree(hand * (1 + TOL_HAND + 1e-4), hand)
    assert disagree(hand * (1 - TOL_HAND - 1e-4), hand)


@pytest.mark.parametrize("cell,corner,mhz", [("iecrl_buf", "tt", 20), ("iecrl_mux2_4_ll", "ss", 100)])
def test_toggling_point_equals_a_run_here(run, rules, tmp_path, cell, corner, mhz):
    """A toggling point of the report (taken from the session's characterization where it ran on
    the same extraction: run["toggled_given"]) equals energy.per_cycle run here, in a session of
    its own, on the extraction the report used: the same figures to the digit ngspice prints."""
    p = _point(run, cell, corner, "toggle", mhz)
    with Harness(run["netlists"][(cell, corner)], TOPOLOGIES[cell], rules.corner(corner), tmp_path,
                 rules.signoff("load_ff") * 1e-15) as h:
        got = energy.per_cycle(h, {n: rules.clock(n) for n in rules.clocks}, mhz * 1e6, "toggle",
                               settle=rules.energy_settle(cell))
    assert {k: p[k] for k in ("PC", "PC2", "total", "VPWR", "inputs")} == \
        {k: got[k] for k in ("PC", "PC2", "total", "VPWR", "inputs")}, (cell, corner, mhz)


def test_no_kit_says_nokit(rules, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nothing"))
    with pytest.raises(NoKit, match="nokit"):
        energy_report.run(rules, tmp_path / "work", jobs=1)
    assert not (tmp_path / "work").exists(), "nothing may be written without the kit"


# ---- the hand-written leakage bench -----------------------------------------------------------
LEAK_CELL, LEAK_CORNER = "iecrl_or2_hvt", "ss"
TOL_LEAK = 0.02         # serec's DC point within 2 % of the hand transient (measured: 0.001 %)
LEAK_WIRE = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "PC": "clk", "PC2": "clk2",
             "A": "in_a", "AB": "in_ab", "B": "in_b", "BB": "in_bb", "Y": "out_y", "YB": "out_yb"}


@pytest.fixture(scope="module")
def hand_leak(run, rules):
    """The hand leakage bench on the netlist the run extracted: PC's leakage (W) and Y, YB (V)."""
    corner = rules.corner(LEAK_CORNER)
    assert (corner["vpwr"], corner["pc_peak"], rules.signoff("load_ff")) == (1.8, 1.8, 10), \
        "the hand deck types 1.8 V and 10 fF"
    net = run["netlists"][(LEAK_CELL, LEAK_CORNER)]
    stdout = handdeck.run("leak_hand.sp", run["out"] / "hand_leak", models=corner["models"], netlist=net,
                          temp=corner["temp"], xdut=handdeck.instance("Xcell", LEAK_CELL, net, LEAK_WIRE))
    got = {k: float(v) for k, v in re.findall(r"^(hand_\w+)\s*=\s*(\S+)", stdout, re.M)}
    assert got["hand_y"] > 1.7 and got["hand_yb"] < 0.1, got      # the state Y = A | B = 1
    return got["hand_pc_w"]


def test_hand_leakage_agrees(run, hand_leak):
    p = _one(run["leakage"], LEAK_CELL, LEAK_CORNER)
    assert not disagree_leak(p["total"], hand_leak), f"leakage {p['total']:.4e} W, hand bench {hand_leak:.4e} W"


def disagree_leak(fig: float, hand: float) -> bool:
    return abs(fig - hand) > TOL_LEAK * abs(hand)


def test_hand_leakage_catches_damage(run, hand_leak):
    p = _one(run["leakage"], LEAK_CELL, LEAK_CORNER)
    assert disagree_leak(2 * p["total"], hand_leak), "a doubled figure passes"
    std = _one(run["leakage"], "iecrl_or2", LEAK_CORNER)
    assert disagree_leak(std["total"], hand_leak), "the standard cell's figure passes for the hvt cell's"
    assert disagree_leak(p["VPWR"], hand_leak), "VPWR's figure passes for the power clock's"
    assert not disagree_leak(hand_leak * (1 + TOL_LEAK - 1e-4), hand_leak)
    assert disagree_leak(hand_leak * (1 + TOL_LEAK + 1e-4), hand_leak)
    assert disagree_leak(hand_leak * (1 - TOL_LEAK - 1e-4), hand_leak)


# ---- footprints -------------------------------------------------------------------------------
def _boxes(gds: Path) -> set[tuple[int, int, int, int]]:
    """Every rectangle of the (one) cell in `gds`, as (x0, y0, x1, y1) nm."""
    (cell,) = gdstk.read_gds(str(gds)).cells
    out = set()
    for poly in cell.polygons:
        (x0, y0), (x1, y1) = poly.bounding_box()
        if len(poly.points) == 4 and abs(poly.area() - (x1 - x0) * (y1 - y0)) < 1e-9:
            out.add(tuple(round(v * 1e3) for v in (x0, y0, x1, y1)))
    return out


def test_kit_footprints_are_the_gds_boxes(run, tmp_path):
    """Each kit footprint (LEF SIZE) is a rectangle the kit's GDS draws at the origin, and a
    whole number of its site; a LEF copy one site wider gives a footprint the GDS does not draw."""
    for name, f in run["kit_footprints"].items():
        boxes = _boxes(kitcell.write_gds(name, tmp_path / f"{name}.gds"))
        assert (0, 0, f.width, f.height) in boxes, name
        assert f.width % f.site_width == 0 and f.height == f.site_height, name
    name = "sky130_fd_sc_hd__mux2_4"
    f = run["kit_footprints"][name]
    lef = kitcell.tech_file(*kitcell.LEF).read_text()
    macro = lef.index(f"MACRO {name}\n")
    size = lef.index("SIZE", macro)
    line = lef[size:lef.index(";", size)]
    wider = f"SIZE {(f.width + f.site_width) / 1e3:.3f} BY {f.height / 1e3:.3f} "
    (tmp_path / "damaged.lef").write_text(lef[:size] + wider + lef[size + len(line):])
    bad = kitcell.footprint(name, lef=tmp_path / "damaged.lef")
    assert bad.width == f.width + f.site_width
    assert (0, 0, bad.width, bad.height) not in _boxes(tmp_path / f"{name}.gds"), "a damaged LEF passes"


def test_serec_footprints_are_whole_sites(run, rules):
    site, row = rules.t("site.width"), rules.t("row_height")
    for cell, (w, h) in run["footprints"].items():
        assert w % site == 0 and h == row, (cell, w, h)
    assert (run["footprints"]["iecrl_or2"][0] + 10) % site != 0      # the check itself


# ---- settling ---------------------------------------------------------------------------------
def unsettled(points, rules) -> list[str]:
    """Points not taken after their cell's settling count in the rule table."""
    return [f"{p['cell']} {p['corner']} {p['activity']} {p['mhz']:g}: {p['settle']}" for p in points
            if p["settle"] != rules.energy_settle(p["cell"])]


def test_points_taken_after_the_tables_count(run, rules):
    assert unsettled(run["points"], rules) == []
    bad = _damaged(run, lambda b: _point(b, "iecrl_xor2", "ss", "toggle", 100).update(settle=energy.SETTLE))
    assert unsettled(bad["points"], rules), "a point taken after one period fewer passes"


# Points of reports/energy_settle.md that set a count above one: iecrl_xor2's largest move,
# iecrl_dff's at ss, just past the tolerance (0.18 % after one period, 0.003 % after two), and
# iecrl_dffpc's at tt (24 % after one period, 0.011 % after two, bench/energy_settle.py); 100 MHz
# is also the cheapest transient.
SETTLE_POINTS = (("iecrl_xor2", "tt"), ("iecrl_dff", "ss"), ("iecrl_dffpc", "tt"))
SETTLE_MHZ = 100


def settle_faults(series: dict[int, float], count: int, tol: float) -> list[str]:
    """What is wrong with `count` as a settling count on `series` (periods -> energy per cycle):
    the figure after `count` periods moves by more than `tol` over two more, or the one after a
    period fewer does not (the count is more than the figure needs)."""
    def move(k):
        return abs(series[k] - series[k + 2]) / abs(series[k + 2])
    faults = []
    if move(count) > tol:
        faults.append(f"after {count} periods the figure still moves {move(count):.3%}")
    if count > energy.SETTLE and move(count - 1) <= tol:
        faults.append(f"after {count - 1} periods the figure already moves only {move(count - 1):.3%}")
    return faults


@pytest.fixture(scope="module")
def settling(run, rules):
    """(cell, corner) -> (the table's count, {periods: figure}) for count - 2 .. count + 3
    periods, one transient each on the netlist the run extracted, the cells side by side."""
    clocking = {n: rules.clock(n) for n in rules.clocks}

    def series(cell, corner):
        count = rules.energy_settle(cell)
        ks = tuple(range(max(count - 2, 0), count + 4))
        with Harness(run["netlists"][(cell, corner)], TOPOLOGIES[cell], rules.corner(corner),
                     run["out"] / "settle" / cell, rules.signoff("load_ff") * 1e-15) as h:
            figs = energy.windows(h, clocking, SETTLE_MHZ * 1e6, "toggle", ks)
        return count, {k: p["total"] for k, p in zip(ks, figs)}

    with ThreadPoolExecutor(min(len(SETTLE_POINTS), ngspice.cores())) as ex:
        return dict(zip(SETTLE_POINTS, ex.map(lambda cc: series(*cc), SETTLE_POINTS)))


def test_tables_settling_count_holds(settling, rules):
    for (cell, corner), (count, series) in settling.items():
        assert count > energy.SETTLE, f"{cell} no longer needs more than {energy.SETTLE} period"
        assert settle_faults(series, count, rules.settle_tolerance) == [], (cell, corner)


def test_settling_check_catches_a_wrong_count(settling, rules):
    """A count one lower has not settled, one higher settles a period late: each is caught."""
    tol = rules.settle_tolerance
    for (cell, corner), (count, series) in settling.items():
        assert any("still moves" in f for f in settle_faults(series, count - 1, tol)), (cell, corner)
        assert any("already moves" in f for f in settle_faults(series, count + 1, tol)), (cell, corner)


def test_report_figure_is_the_settled_window(run, settling, rules):
    """The report's figure (per_cycle after the table's count) is the settling bench's figure
    after that count (windows), not the one after a period fewer."""
    for (cell, corner), (count, series) in settling.items():
        p = _point(run, cell, corner, "toggle", SETTLE_MHZ)
        assert p["total"] == pytest.approx(series[count], rel=1e-4, abs=0), (cell, corner)
        assert p["total"] != pytest.approx(series[count - 1], rel=rules.settle_tolerance, abs=0), (cell, corner)


def test_settle_table_is_checked(rules):
    assert rulesmod.check_energy_settle(rules.data) == []
    cells = "energy_settle.cells"
    for change, entry in (
            (lambda d: d.pop("energy_settle"), "energy_settle: missing"),
            (lambda d: d["energy_settle"].update(tolerance_pct=0), "energy_settle.tolerance_pct"),
            (lambda d: d["energy_settle"].update(tolerance_pct=100), "energy_settle.tolerance_pct"),
            (lambda d: d["energy_settle"]["cells"].update(iecrl_xor2=0), f"{cells}.iecrl_xor2"),
            (lambda d: d["energy_settle"]["cells"].update(iecrl_xor2=1.5), f"{cells}.iecrl_xor2"),
            (lambda d: d["energy_settle"]["cells"].update(iecrl_xor2=True), f"{cells}.iecrl_xor2"),
            (lambda d: d["energy_settle"]["cells"].pop("iecrl_or2_4_hvt"), f"{cells}.iecrl_or2_4_hvt: missing")):
        data = copy.deepcopy(rules.data)
        change(data)
        errs = rulesmod.check_table(data)
        assert errs and all(entry in e for e in errs), (entry, errs)


def test_settle_lookup(rules):
    """A cell's own count; a variant without one takes its base's; any other cell is refused."""
    own = rules.data["energy_settle"]["cells"]
    assert rules.energy_settle("iecrl_xor2") == own["iecrl_xor2"]
    assert "iecrl_xor2_2" not in own and rules.energy_settle("iecrl_xor2_2") == own["iecrl_xor2"]
    other = rulesmod.Rules(copy.deepcopy(rules.data))
    other.data["energy_settle"]["cells"]["iecrl_xor2"] += 1
    assert other.energy_settle("iecrl_xor2_2") == own["iecrl_xor2"] + 1
    with pytest.raises(rulesmod.RuleError, match="cmos_inv"):
        rules.energy_settle("cmos_inv")
    assert energy.settle_count("iecrl_xor2") == own["iecrl_xor2"]
    assert energy.settle_count("iecrl_xor2", other) == own["iecrl_xor2"] + 1


# ---- the flip-flop's split by ramp ------------------------------------------------------------
def split_faults(run) -> list[str]:
    """Splits whose rising and falling ramps do not add up to the clock's net energy per cycle
    (the same cycles, each ramp integrated on its own) within 0.1 % of what the rising ramp
    delivers (the net is a small difference of the two), or whose falling ramp delivers less than
    nothing or more than the rising one."""
    faults = []
    for x in run["ramps"]:
        p = _point(run, x["cell"], x["corner"], x["activity"], x["mhz"])
        where = f"{x['cell']} {x['corner']} {x['activity']} {x['mhz']:g}"
        for c, r in x["clocks"].items():
            if abs(r["rise"] + r["fall"] - p[c]) > 1e-3 * r["rise"]:
                faults.append(f"{where} {c}: ramps add to {r['rise'] + r['fall']:.4e} J, net {p[c]:.4e} J")
            if not 0 <= r["fall_gross"] < r["rise"]:
                faults.append(f"{where} {c}: falling delivered {r['fall_gross']:.4e} J")
    return faults


def test_dff_split_by_ramp(run, rules):
    lowest = sorted(rules.char("freqs_mhz"))[:energy_report.RAMP_FREQS]
    assert {x["cell"] for x in run["ramps"]} == set(energy_report.RAMPS)
    assert {(x["corner"], x["activity"], x["mhz"]) for x in run["ramps"]} == \
        {(c, a, f) for c in energy_report.CORNERS for a in energy.ACTIVITIES for f in lowest}
    assert split_faults(run) == []
    bad = _damaged(run, lambda b: b["ramps"][0]["clocks"]["PC2"].update(fall=0.0))
    assert split_faults(bad), "a falling ramp that gives nothing back passes"
    # the explanation's premise, at every corner: toggling, PC2's falling ramp gives back less at
    # the lowest frequency than at the next, and delivers more while falling
    for c in energy_report.CORNERS:
        by = {x["mhz"]: x["clocks"]["PC2"] for x in run["ramps"] if (x["corner"], x["activity"]) == (c, "toggle")}
        slow, fast = by[lowest[0]], by[lowest[1]]
        assert -slow["fall"] < -fast["fall"] and slow["fall_gross"] > fast["fall_gross"], c


def test_dffpc_figure_rises_with_the_frequency(run, rules):
    """iecrl_dffpc is not split by ramp (energy_report.RAMPS) because, toggling, it draws more at
    every frequency than at the one below, at every corner (unlike iecrl_dff from 5 to 10 MHz); the
    report says so with its three lowest figures."""
    assert "iecrl_dffpc" not in energy_report.RAMPS
    freqs = sorted(rules.char("freqs_mhz"))
    text = energy_report.report(run, rules)
    for c in energy_report.CORNERS:
        figs = [_point(run, "iecrl_dffpc", c, "toggle", f)["total"] for f in freqs]
        assert all(a < b for a, b in zip(figs, figs[1:])), (c, figs)
        low = f"{c}: " + ", ".join(energy_report._fj(e) for e in figs[:energy_report.RAMP_FREQS])
        assert low in text, low
    assert "iecrl_dffpc is not split: toggling, its figure rises with the frequency at every corner" in text
