"""Energy per cycle of the central I-ECRL cells beside the kit's nand2_1, xor2_1 and dfxtp_1
(serec.sim.energy through serec.sim.energy_report, every cell, corner, activity and frequency run
once for this module, each cell drawn or written from the kit and extracted with R and C):
every point ran with the stated activity and the outputs right; the committed reports/energy.md
and reports/energy.svg equal the regenerated ones outside their numbers and within 1 % in each;
the figure of iecrl_buf at tt, 20 MHz, toggling agrees within 5 % with a bench written by hand
apart from serec/sim (tests/cases/energy_hand.sp: its own clocks and sources, the energy
integrated by a circuit instead of .meas INTEG, its own window), and that comparison fails for a
doubled figure and for the gross energy (what the clock takes back not subtracted)."""
import re
import time
from pathlib import Path

import pytest

import handdeck
from serec.kit import NoKit
from serec.sim import energy, energy_report, ngspice

REPO = Path(__file__).resolve().parent.parent
TOL_REGEN = 0.01        # each regenerated figure within 1 % of the committed one
TOL_HAND = 0.05         # per_cycle within 5 % of the hand bench (measured: 0.02 %)


@pytest.fixture(scope="module")
def run(rules, tmp_path_factory):
    """energy_report.run at tt and ss, every frequency: results, its folder, wall time."""
    out = tmp_path_factory.mktemp("energy")
    t0 = time.time()
    res = energy_report.run(rules, out, energy_report.CORNERS, None, ngspice.cores())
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


# The activity as the task states it, typed here: the input that toggles and what the others hold.
ACTIVITY = {"iecrl_buf": ("A", {}), "iecrl_nand2": ("A", {"B": 1}), "iecrl_xor2": ("A", {"B": 0}),
            "iecrl_dff": ("D", {}), "sky130_fd_sc_hd__nand2_1": ("A", {"B": 1}),
            "sky130_fd_sc_hd__xor2_1": ("A", {"B": 0}), "sky130_fd_sc_hd__dfxtp_1": ("D", {})}


def test_activity_is_the_stated_one(run):
    for p in run["points"]:
        moving, rest = ACTIVITY[p["cell"]]
        seq = [v[moving] for v in p["vectors"]]
        want = [i % 2 for i in range(len(seq))] if p["activity"] == "toggle" else [1] * len(seq)
        assert seq == want, (p["cell"], p["activity"], seq)
        assert all({k: v[k] for k in rest} == rest and set(v) == {moving, *rest} for v in p["vectors"]), p["cell"]


def test_outputs_right(run, rules):
    """Every kit point, and every point of serec's cells at the sign-off frequency and below,
    reads the function's levels on its outputs at every measured cycle."""
    hi, lo = rules.signoff("level_high"), rules.signoff("level_low")
    for p in run["points"]:
        if p["kit"] or p["mhz"] <= rules.signoff("pc_freq_mhz"):
            assert not energy_report.levels_fail(p, rules), (p["cell"], p["corner"], p["activity"], p["mhz"])
    # the judgement itself, just past each level and just inside
    p = {"worst_high": hi, "worst_low": lo}
    assert not energy_report.levels_fail(p, rules)
    assert energy_report.levels_fail({**p, "worst_high": hi - 1e-3}, rules)
    assert energy_report.levels_fail({**p, "worst_low": lo + 1e-3}, rules)


def test_what_is_counted(run):
    """serec's figure is PC + PC2, a gate's PC2 delivers nothing, every clock took energy back
    (gross above net), and toggling costs more than holding, for every cell and point."""
    for p in run["points"]:
        if p["kit"]:
            assert p["total"] == p["VPWR"]
            assert (p["CLK"] > 0) == (p["cell"] == "sky130_fd_sc_hd__dfxtp_1")
            continue
        assert p["total"] == pytest.approx(p["PC"] + p["PC2"], rel=1e-12)
        assert (p["PC2"] == 0.0) == (p["cell"] != "iecrl_dff")
        for c, g in p["gross"].items():
            assert g > p[c] > 0, (p["cell"], p["corner"], p["activity"], p["mhz"], c)
    for p in run["points"]:
        if p["activity"] == "toggle":
            held = _point(run, p["cell"], p["corner"], "constant", p["mhz"])
            assert p["total"] > held["total"], (p["cell"], p["corner"], p["mhz"])


# ---- the committed report and plot ----------------------------------------------------------
@pytest.mark.parametrize("name", ["energy.md", "energy.svg"])
def test_committed_report_is_regenerated(run, rules, name):
    text = energy_report.report(run, rules) if name.endswith(".md") else energy_report.svg(run)
    (run["out"] / name).write_text(text)
    committed = REPO / "reports" / name
    assert committed.exists(), f"reports/{name} is not committed"
    assert energy_report.differences(text, committed.read_text(), TOL_REGEN) == [], \
        f"regenerated {name} differs: see {run['out'] / name}"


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


def test_no_kit_says_nokit(rules, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nothing"))
    with pytest.raises(NoKit, match="nokit"):
        energy_report.run(rules, tmp_path / "work", jobs=1)
    assert not (tmp_path / "work").exists(), "nothing may be written without the kit"
