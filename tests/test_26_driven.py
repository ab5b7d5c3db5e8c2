"""The driven bench (serec.sim.driven): a cell's inputs from library cells on the same ramp.

- Its verdict on measured reads, at each limit and on each side (levels, the flip-flop's stored
  level, the upper slew level before the read), one configuration failing while the others pass,
  and its worst levels on unequal inputs in both orders.
- A bench written by hand apart from serec/sim (tests/cases/driven_x4_hand.sp) of iecrl_or2_4 fed
  by two X1 iecrl_buf on the same ramp agrees with serec's verdict and worst levels (2 mV) at tt
  and ss, on the table's iecrl_or2_4 and on a copy at the sizes the table held before the drives
  were sized on this bench (X1's 0.42 um pull-downs under a 1.47 um latch), which fails it.
- That copy fails the bench in sign-off (serec.signoff.report) and in `serec size`'s feasibility.
- A bench that cannot run fails: no driver, a missing driver netlist, a netlist without its subckt.
"""
import copy
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import handdeck
from serec import rules as rulesmod, sizing
from serec.cells import TOPOLOGIES
from serec.signoff import flow, report
from serec.sim import bench, driven

CORNERS = ["tt", "ss"]
# iecrl_or2_4 as the table held it before this bench sized the drives: X1's pull-downs
OLD_X4 = {"wn": 0.42, "ln": 0.15, "wp": 1.47, "lp": 0.15}
MV = 2e-3


def old_rules(r):
    data = copy.deepcopy(r.data)
    data["cells"]["iecrl_or2_4"] = dict(OLD_X4)
    return rulesmod.Rules(data)


@pytest.fixture(scope="module")
def nets(rules, tmp_path_factory):
    """(sizes, cell, corner) -> R+C extraction: iecrl_buf and iecrl_or2_4 from the table, and the
    old iecrl_or2_4, each drawn once, the extractions in parallel."""
    out = tmp_path_factory.mktemp("driven_nets")
    drawn = {("table", "iecrl_buf"): flow.drawn(flow.draw(rules, "iecrl_buf"), out / "table" / "iecrl_buf"),
             ("table", "iecrl_or2_4"): flow.drawn(flow.draw(rules, "iecrl_or2_4"), out / "table" / "iecrl_or2_4"),
             ("old", "iecrl_or2_4"): flow.drawn(flow.draw(old_rules(rules), "iecrl_or2_4"), out / "old" / "iecrl_or2_4")}
    jobs = {(s, c, k): (d, out / s / c) for (s, c), d in drawn.items() for k in CORNERS}
    with ThreadPoolExecutor(4) as ex:
        futs = {key: ex.submit(flow.extract, d, o, rules, key[2]) for key, (d, o) in jobs.items()}
        return {key: f.result() for key, f in futs.items()}


# -- the verdict on measured reads ------------------------------------------------------------------

def _reads(levels: dict[str, dict[int, tuple[float, float, float]]], topo="iecrl_buf"):
    """Reads of iecrl_buf (Y = A) over the vectors A = 0, 1: config -> cycle -> (Y, YB, peak of the
    high rail); returns (reads, got)."""
    reads, got = [], {}
    for q, cyc in levels.items():
        for i, (y, yb, pk) in cyc.items():
            vec = {"A": i % 2}
            hi = "Y" if vec["A"] else "YB"
            names = {"Y": f"{q}_y_{i}", "YB": f"{q}_yb_{i}"}
            got.update({names["Y"]: y, names["YB"]: yb, f"{q}_pk_{i}": pk})
            reads.append(driven.Read(q, i, vec, names, {hi: f"{q}_pk_{i}"}, {}))
    return reads, got


def _bench(rules):
    return bench.Bench.from_rules(rules)


def _good(i):
    return (1.7, 0.0, 1.7) if i % 2 else (0.0, 1.7, 1.7)


def _verdict(rules, levels):
    reads, got = _reads(levels)
    return driven.judge(TOPOLOGIES["iecrl_buf"], reads, got, _bench(rules), 1.62)


@pytest.mark.parametrize("case,ok", [
    ("high 1.60", True), ("high 1.5999", False),
    ("low 0.10", True), ("low 0.1001", False),
    ("peak 1.62", True), ("peak 1.6199", False),
])
def test_each_limit_on_each_side(rules, case, ok):
    """In one configuration of three, cycle 1 (A = 1: Y high) at the limit or just past it."""
    kind, v = case.split()
    v = float(v)
    y, yb, pk = 1.7, 0.0, 1.7
    if kind == "high":
        y = v
    elif kind == "low":
        yb = v
    else:
        pk = v
    levels = {q: {i: _good(i) for i in range(4)} for q in driven.DRIVERS}
    levels["x1"][1] = (y, yb, pk)
    res = _verdict(rules, levels)
    assert (not res["failures"]) is ok, res["failures"]
    if not ok:
        assert all(f.startswith("x1: cycle 1 ") for f in res["failures"]), res["failures"]
        assert not res["configs"]["buf"]["failures"] and not res["configs"]["own"]["failures"]


@pytest.mark.parametrize("q", driven.DRIVERS)
@pytest.mark.parametrize("term", ["high", "low", "peak"])
def test_one_configuration_failing_alone_fails_the_cell(rules, q, term):
    levels = {c: {i: _good(i) for i in range(4)} for c in driven.DRIVERS}
    bad = {"high": (1.5, 0.0, 1.7), "low": (1.7, 0.2, 1.7), "peak": (1.7, 0.0, 1.61)}[term]
    levels[q][3] = bad
    res = _verdict(rules, levels)
    assert res["failures"] and all(f.startswith(f"{q}: cycle 3 ") for f in res["failures"]), res


def test_stored_level_limit(rules):
    """The flip-flop's kept bit: at stored_min it passes, 0.1 mV under it fails."""
    b = _bench(rules)
    for v, ok in ((b.stored_min, True), (b.stored_min - 1e-4, False)):
        rd = driven.Read("buf", 0, {"D": 1}, {"Q": "q", "QB": "qb"}, {"Q": "pk"}, {"Q": "sq", "QB": "sqb"})
        res = driven.judge(TOPOLOGIES["iecrl_dff"], [rd], {"q": 1.7, "qb": 0.0, "pk": 1.7, "sq": v, "sqb": 0.0},
                           b, 1.62)
        assert (not res["failures"]) is ok, res


@pytest.mark.parametrize("order", ["buf first", "own first"])
def test_worst_levels_over_configurations_in_both_orders(rules, order):
    """Unequal configurations: the cell's worst high is the least high of any, its worst low the
    greatest low; min and max swapped would pick the other configuration's figure."""
    levels = {"buf": {i: _good(i) for i in range(4)}, "own": {i: _good(i) for i in range(4)}}
    levels["buf"][1] = (1.65, 0.02, 1.7)        # buf: the lower high
    levels["own"][2] = (0.05, 1.75, 1.75)       # own: the higher low (Y low, A = 0)
    if order == "own first":
        levels = {"own": levels["own"], "buf": levels["buf"]}
    res = _verdict(rules, levels)
    assert res["worst_high"] == pytest.approx(1.65) and res["worst_low"] == pytest.approx(0.05)
    assert res["configs"]["buf"]["worst_high"] == pytest.approx(1.65)
    assert res["configs"]["own"]["worst_low"] == pytest.approx(0.05)
    assert not res["failures"]


def test_a_measurement_not_read_is_no_pass(rules):
    reads, got = _reads({"buf": {i: _good(i) for i in range(2)}})
    del got["buf_yb_0"]
    with pytest.raises(KeyError):
        driven.judge(TOPOLOGIES["iecrl_buf"], reads, got, _bench(rules), 1.62)


# -- the configurations -------------------------------------------------------------------------------

def test_driver_cells():
    assert driven.driver_cells("iecrl_or2_2_hvt") == {"buf": "iecrl_buf", "x1": "iecrl_or2_hvt", "own": "iecrl_or2_2_hvt"}
    assert driven.driver_cells("iecrl_mux2_4") == {"buf": "iecrl_buf", "x1": "iecrl_mux2", "own": "iecrl_mux2_4"}
    assert driven.driver_cells("iecrl_dff") == {"buf": "iecrl_buf"}
    assert driven.drive_of("iecrl_mux2_4_ll") == 4 and driven.drive_of("iecrl_nand2") == 1


@pytest.mark.parametrize("kind", ["iecrl_buf", "iecrl_nand2", "iecrl_or2", "iecrl_xor2", "iecrl_mux2", "n2n2p_nand2"])
def test_a_driver_gives_each_wanted_bit(kind):
    """The driver's inputs for a bit sequence make its output that sequence, and use more than one
    vector for a bit where several give it."""
    from serec.cells import logic
    topo = TOPOLOGIES[kind]
    bits = [0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0]
    ins = driven._driver_bits(topo, bits)
    expr = next(iter(topo.logic.values()))
    got = [logic.evaluate(expr, {p: ins[p][i] for p in topo.true_inputs}) for i in range(len(bits))]
    assert got == bits
    if len(topo.true_inputs) > 1:
        ones = {tuple(ins[p][i] for p in topo.true_inputs) for i, b in enumerate(bits) if b}
        zeros = {tuple(ins[p][i] for p in topo.true_inputs) for i, b in enumerate(bits) if not b}
        assert len(ones) > 1 or len(zeros) > 1


def test_no_driver_or_no_netlist_is_no_pass(rules, nets, tmp_path):
    c = rules.corner("tt")
    net = nets[("table", "iecrl_or2_4", "tt")]
    with pytest.raises(ValueError, match="no driver"):
        driven.run("iecrl_or2_4", net, [], c, _bench(rules), 40e-15, tmp_path / "none", 1.62)
    with pytest.raises(KeyError):
        driven.check(rules, "iecrl_or2_4", net, {"iecrl_buf": nets[("table", "iecrl_buf", "tt")]}, c, tmp_path / "x1")
    gone = tmp_path / "gone.spice"
    with pytest.raises(Exception):
        driven.run("iecrl_or2_4", net, [driven.Driver("buf", "iecrl_buf", gone, 10e-15)], c, _bench(rules),
                   40e-15, tmp_path / "gone", 1.62)
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subckt\n")
    with pytest.raises(Exception):
        driven.run("iecrl_or2_4", net, [driven.Driver("buf", "iecrl_buf", empty, 10e-15)], c, _bench(rules),
                   40e-15, tmp_path / "empty", 1.62)
    with pytest.raises(ValueError, match="subckt"):
        driven.renamed(empty, "iecrl_or2", "iecrl_or2_drv_x1", tmp_path / "ren")


# -- the hand bench -------------------------------------------------------------------------------------

# typed from the deck's header: (A, B) per cycle and Y = A | B
VECTORS = [(0, 0), (0, 1), (1, 0), (1, 1), (1, 1), (1, 0), (0, 1), (0, 0)]
HAND_RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "PC": "pc", "PC2": "pc2"}


def hand_bench(buf: Path, gate: Path, corner: dict, out: Path) -> dict:
    assert (corner["vpwr"], corner["pc_peak"]) == (1.8, 1.8), "the hand deck types 1.8 V"
    fill = {"x_bufa": handdeck.instance("Xbufa", "iecrl_buf", buf, HAND_RAILS | {"A": "a_in", "AB": "a_inb", "Y": "a", "YB": "ab"}),
            "x_bufb": handdeck.instance("Xbufb", "iecrl_buf", buf, HAND_RAILS | {"A": "b_in", "AB": "b_inb", "Y": "b", "YB": "bb"}),
            "x_or": handdeck.instance("Xor", "iecrl_or2_4", gate, HAND_RAILS | {"A": "a", "AB": "ab", "B": "b", "BB": "bb",
                                                                              "Y": "y", "YB": "yb"})}
    stdout = handdeck.run("driven_x4_hand.sp", out, f"hand_{corner['name']}.sp", models=corner["models"],
                          temp=corner["temp"], period=f"{1 / 20e6:.9g}",
                          includes=f".include {buf}\n.include {gate}", **fill)
    got = {n: [float(v) for v in re.findall(rf"^{n} = (\S+)$", stdout, re.M)] for n in ("hy", "hyb", "my", "myb")}
    assert all(len(v) == 8 for v in got.values()), {n: len(v) for n, v in got.items()}
    failures, highs, lows = [], [], []
    for k, (a, b) in enumerate(VECTORS):
        y = a | b
        hi, lo, pk = (got["hy"][k], got["hyb"][k], got["my"][k]) if y else (got["hyb"][k], got["hy"][k], got["myb"][k])
        highs.append(hi)
        lows.append(lo)
        if hi < 1.60 or lo > 0.10 or pk < 0.9 * 1.8:
            failures.append(f"cycle {k}: high {hi:.3f} V, low {lo:.3f} V, peak {pk:.3f} V")
    return {"failures": failures, "worst_high": min(highs), "worst_low": max(lows)}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sizes", ["table", "old"])
def test_hand_bench_agrees_with_the_driven_bench(rules, nets, corner, sizes, tmp_path):
    c = rules.corner(corner)
    buf, gate = nets[("table", "iecrl_buf", corner)], nets[(sizes, "iecrl_or2_4", corner)]
    b = bench.Bench.from_rules(rules)
    assert b.freq == pytest.approx(20e6) and b.load == pytest.approx(10e-15)      # what the deck types
    ours = driven.run("iecrl_or2_4", gate, [driven.Driver("buf", "iecrl_buf", buf, b.load)], c, b, 4 * b.load,
                      tmp_path / "serec", driven.slew_high(rules, c))
    hand = hand_bench(buf, gate, c, tmp_path / "hand")
    assert bool(ours["failures"]) == bool(hand["failures"]), (ours["failures"], hand["failures"])
    assert ours["worst_high"] == pytest.approx(hand["worst_high"], abs=MV)
    assert ours["worst_low"] == pytest.approx(hand["worst_low"], abs=MV)
    # the copy at the old sizes fails; the table's cell works
    assert bool(hand["failures"]) is (sizes == "old"), hand


def test_old_sizes_fail_the_driven_bench_in_signoff(rules, tmp_path):
    """The old iecrl_or2_4 signed off as `serec signoff` does: the ideal bench passes it, the driven
    bench fails it (at tt and at ss), so the sign-off fails."""
    r = old_rules(rules)
    flow.write_views(flow.draw(r, "iecrl_or2_4"), tmp_path / "views", mag=False)
    so = report.signoff("iecrl_or2_4", tmp_path / "views", tmp_path / "signoff", r)
    s = so["summary"]
    assert not so["ok"]
    assert all(not s["sim"][c]["failures"] for c in CORNERS), s["sim"]
    assert all(s["driven"][c]["failures"] for c in CORNERS), s["driven"]


def test_old_sizes_are_infeasible_in_size(rules, tmp_path):
    """One iterate of `serec size iecrl_or2 --drive 4` at the old sizes: infeasible, the driven bench
    the reason."""
    row = sizing.evaluate(0, rules, "iecrl_or2", dict(OLD_X4), ("tt", "ss"), 20e6, tmp_path / "it", 40e-15, "svt", 4)
    assert row["feasible"] == 0 and "driven" in row["reason"], row
    assert row["lvs"] == "match" and row["drc_magic"] == 0
    assert float(row["driven_high_tt"]) < 1.6
