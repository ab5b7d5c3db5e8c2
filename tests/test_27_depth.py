"""Depth on one ramp (SPEC, Figures: Depth; serec.sim.depth): the committed lib/depth.yaml against
the rule table and the library; OpenSTA with the committed Liberty on every chain at its depth and
one gate longer (planted: each input of each gate, X1 and every drive and variant, and the mixed
chain, at each corner and characterization frequency): the first must meet, the second fail; a
sample of the data simulated again; a deck written apart from serec/sim (tests/cases/depth_hand.sp)
on a chain at its limit and one past it, against serec's levels; the figures the Liberty takes
from the data (the window, the lag a stage adds) at their limits and in both orders."""
import re
from pathlib import Path

import pytest
import yaml

import handdeck
from serec.cells import LIBRARY, TOPOLOGIES
from serec.rules import REPO
from serec.sim import bench, depth
from serec.signoff import depth_report, depth_sta, sta as stamod
from serec.views import depth as model

DATA = REPO / "lib" / "depth.yaml"
CORNERS = ("tt", "ss")
HAND_TOL = 0.002            # V: the hand deck against serec's levels


@pytest.fixture(scope="module")
def dep(rules):
    return model.load_data(rules)


def test_data_holds_every_gate_and_flip_flop(dep, rules):
    gates = depth.gates()
    assert gates and set(gates) <= set(LIBRARY)
    for c in gates:
        for k in CORNERS:
            d = dep["cells"][c][k]
            assert len(d["depth"]) == len(rules.char("freqs_mhz")), (c, k)
            assert set(d["pins"]) == set(TOPOLOGIES[c].true_inputs), (c, k)
            for p, v in d["pins"].items():
                for key in ("depth", "stage_ns", "last_right_in_ns", "first_wrong_in_ns"):
                    assert [len(row) for row in v[key]] == [len(rules.char("loads_ff"))] * len(rules.char("freqs_mhz")), (c, k, p, key)
    for fl in depth.FLOPS:
        for k in CORNERS:
            assert len(dep["cells"][fl][k]["pins"]["D"]["last_right_in_ns"]) == len(rules.char("freqs_mhz"))
    for m in depth.MIXED:
        assert set(dep["mixed"][m]) == set(CORNERS)


def test_a_cells_depth_is_the_least_over_its_inputs(dep, rules):
    so = dep["loads_ff"].index(dep["signoff_load_ff"])
    for c in depth.gates():
        for k in CORNERS:
            pins = dep["cells"][c][k]["pins"].values()
            want = [min(p["depth"][i][so] for p in pins) for i in range(len(dep["freqs_mhz"]))]
            assert dep["cells"][c][k]["depth"] == want, (c, k)


def test_data_for_another_table_is_refused(rules, tmp_path):
    text = DATA.read_text()
    bad = tmp_path / "depth.yaml"
    bad.write_text(text.replace("arrival_pct: 50", "arrival_pct: 60"))
    with pytest.raises(model.DepthDataError, match="arrival_pct"):
        model.load_data(rules, bad)
    bad.write_text(re.sub(r"^freqs_mhz: .*$", "freqs_mhz: [5, 10, 20, 40, 60]", text, flags=re.M))
    with pytest.raises(model.DepthDataError, match="freqs_mhz"):
        model.load_data(rules, bad)


def test_missing_or_garbled_data_is_one_line(rules, tmp_path):
    with pytest.raises(model.DepthDataError, match="missing"):
        model.load_data(rules, tmp_path / "none.yaml")
    bad = tmp_path / "depth.yaml"
    bad.write_text("cells: [1, 2\n")
    with pytest.raises(model.DepthDataError, match="not YAML"):
        model.load_data(rules, bad)
    bad.write_text(DATA.read_text().replace("iecrl_nand2:", "iecrl_nandx:"))
    dep = model.load_data(rules, bad)
    with pytest.raises(model.DepthDataError, match="no iecrl_nand2"):
        model.window_ns(dep, "iecrl_nand2", "tt", "A")


def test_committed_liberty_header_states_the_depths(dep, rules):
    for k in CORNERS:
        text = (REPO / "lib" / rules.corner(k)["liberty"]).read_text()
        for c in depth.gates():
            want = " / ".join(str(n) for n in dep["cells"][c][k]["depth"])
            assert re.search(rf"^ \*   {c}: {re.escape(want)}$", text, re.M), (k, c, want)


# ---- the window and the lag the Liberty takes -------------------------------------------------
def _dep(rights, wrongs, stage=None, loads=(10,)):
    return {"loads_ff": list(loads), "signoff_load_ff": 10, "freqs_mhz": [40],
            "cells": {"g": {"tt": {"pins": {"A": {"last_right_in_ns": rights, "first_wrong_in_ns": wrongs,
                                                   "stage_ns": stage}}}}}}


def test_window_is_the_midpoint_at_its_limits():
    assert model.window_ns(_dep([[10.0]], [[12.0]]), "g", "tt", "A") == [11.0]
    # a flip-flop: nothing read wrong, the latest right
    assert model.window_ns(_dep([[10.0]], [[None]]), "g", "tt", "A") == [10.0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_window_is_the_signoff_loads_in_either_order(order):
    """Two loads (10 and 40 fF) with unequal windows (midpoints 11 and 8.5), in both orders: the
    setup takes the sign-off load's (10 fF), not the earlier or the later of the two."""
    pairs = [(10.0, 12.0), (8.0, 9.0)]
    rights = [[pairs[i][0] for i in order]]
    wrongs = [[pairs[i][1] for i in order]]
    want = (pairs[order[0]][0] + pairs[order[0]][1]) / 2
    assert model.window_ns(_dep(rights, wrongs, loads=(10, 40)), "g", "tt", "A") == [want]


def test_a_head_read_wrong_has_no_figures_and_no_depth_at_the_signoff_load():
    res = {"depth": None, "head_wrong": True, "stages": [{"ok": False}], "length": 4}
    assert set(depth.figures(res).values()) == {None}
    with pytest.raises(RuntimeError, match="head reads wrong"):
        depth.least({("iecrl_nand2.A", "tt", 60, 10): res, ("iecrl_nand2.B", "tt", 60, 10): {"depth": 2}},
                    "iecrl_nand2", "tt", 60, 10)


def test_a_measurement_started_again_starts_at_the_stored_length(tmp_path):
    """The folder's chain.sp of 24 gates: a first length of 6 doubles to it (6, 12, 24), one of
    5 never reaches it and starts at 5."""
    (tmp_path / "chain.sp").write_text("".join(f"Xg{k} a b iecrl_nand2\n" for k in range(1, 25)) + "Xhead a b\n")
    assert depth._stored_length(tmp_path) == 24
    assert depth._stored_length(tmp_path / "none") is None


def test_the_signoff_load_not_measured_is_an_error():
    with pytest.raises(model.DepthDataError, match="sign-off load"):
        model.window_ns(_dep([[None, 1.0]], [[None, 2.0]], loads=(10, 40)), "g", "tt", "A")


def test_chain_figures_in_both_orders():
    """figures(): the lag a stage adds is (A_N - A_0) / N, the window's ends A_(N-1) and A_N;
    unequal arrivals in either order of the head and the last right gate."""
    st = [{"arrival": a, "worst_high": 1.7, "worst_low": 0.0, "ok": True} for a in (15e-9, 18e-9, 20e-9, 21e-9)]
    st.append({"arrival": None, "worst_high": 0.2, "worst_low": 1.7, "ok": False})
    f = depth.figures({"depth": 3, "stages": st})
    assert f["stage"] == pytest.approx(2e-9) and f["last_right_in"] == 20e-9 and f["first_wrong_in"] == 21e-9
    assert (f["past_high"], f["past_low"]) == (0.2, 1.7)
    f0 = depth.figures({"depth": 0, "stages": st[:1] + st[-1:]})
    assert f0["stage"] == 15e-9 and f0["last_right_in"] == 0.0 and f0["first_wrong_in"] == 15e-9


def test_into_figures_writes_the_windows_and_a_period_where_wrong(rules, dep):
    fig = {"kind": "iecrl", "cell": "iecrl_nand2", "corner": "tt", "freqs": [f * 1e6 for f in rules.char("freqs_mhz")],
           "clock_tr": {"PC": [1e-9] * 6, "PC2": [1e-9] * 6},
           "constraints": {r: {"clock": "PC", "hold_rising": [0.0] * 6, "wrong": [0, 0, 0, 0, 0, 1]}
                           for r in ("A", "AB", "B", "BB")},
           "cap": {"B": 1e-15, "BB": 3e-15, "A": 2e-15, "AB": 2e-15}}
    out = model.into_figures(fig, dep, rules)
    win = model.window_ns(dep, "iecrl_nand2", "tt", "A")
    T = 1 / 20e6
    assert out["constraints"]["A"]["setup_rising"][2] == pytest.approx(-win[2] * 1e-9)
    assert out["constraints"]["AB"]["setup_falling"][2] == pytest.approx(T / 2 - win[2] * 1e-9)
    assert out["constraints"]["B"]["setup_rising"][5] == pytest.approx(1 / 100e6)
    arcs = {(a["related"], a["output"]) for a in out["data_arcs"].values()}
    assert arcs == {("A", "YB"), ("AB", "Y"), ("B", "YB"), ("BB", "Y")}
    # each arc stands at the total load its rail carries in the chain: the next gate's B (into Y)
    # or BB (into YB)
    peak = _peaks(rules)
    for rail, o, pin in (("BB", "Y", "B"), ("B", "YB", "BB")):
        loads, st = model.arcs_ns(dep, "iecrl_nand2", "tt", "B", fig["cap"][pin] * 1e15, peak)
        assert out["data_arcs"][f"{rail}>{o}"]["loads_ff"] == pytest.approx(loads)
        assert out["data_arcs"][f"{rail}>{o}"]["rise"][2] == pytest.approx([x * 1e-9 for x in st[2]])
    assert model.arcs_ns(dep, "iecrl_nand2", "tt", "B", 1.0, peak) != model.arcs_ns(dep, "iecrl_nand2", "tt", "B", 3.0, peak)


def _peaks(rules):
    """The peak's time after PC's ramp starts (ns), per characterization frequency."""
    from serec.sim import clocks as clk
    w = rules.clock("PC")
    return [(clk.peak_time(w, 1, 1e-6 / f) - clk.rise_time(w, 1, 1e-6 / f)) * 1e9 for f in rules.char("freqs_mhz")]


# ---- the setups the committed Liberty writes -------------------------------------------------
def _setup_misses(text: str, dep: dict, rules, corner: str) -> list[str]:
    """Every I-ECRL input rail's setup_rising and setup_falling entries in a Liberty text that are
    neither the window of lib/depth.yaml (setup_rising = -W, setup_falling = t_peak - W) nor the
    whole period with its peak time (a frequency where the cell is wrong however the rail comes),
    within tol.liberty_regen. The rows follow the clock transition, which falls as the frequency
    rises: row j is the j-th highest frequency."""
    from serec.views import libparse
    from serec.sim import clocks as clk
    lib = libparse.parse(text)
    freqs = sorted(rules.char("freqs_mhz"), reverse=True)
    out = []
    for cell in depth.gates() + list(depth.FLOPS):
        topo = TOPOLOGIES[cell]
        w = rules.clock(topo.stages[0].clock)
        for p in topo.true_inputs:
            win = dict(zip(rules.char("freqs_mhz"), model.window_ns(dep, cell, corner, p)))
            for rail in (p, p + "B"):
                pin = lib.group("cell", cell).group("pin", rail)
                for ttype, kind in (("setup_rising", "rise_constraint"), ("setup_falling", "rise_constraint")):
                    found = [t for t in pin.groups("timing") if t.get("timing_type") == ttype]
                    if len(found) != 1:
                        out.append(f"{cell}/{rail} {ttype}: {len(found)} tables")
                        continue
                    t = libparse.table(found[0].group(kind))
                    if list(t.index_1) != sorted(t.index_1) or len(t.rows) != len(freqs):
                        out.append(f"{cell}/{rail} {ttype}: rows not one a frequency")
                        continue
                    for f, row in zip(freqs, t.rows):
                        T = 1e3 / f
                        pk = (clk.peak_time(w, 1, T) - clk.rise_time(w, 1, T))
                        want = (-win[f], T) if ttype == "setup_rising" else (pk - win[f], pk + T)
                        if not any(abs(row[0] - x) <= max(0.01 * abs(x), 0.0005) for x in want):
                            out.append(f"{cell}/{rail} {ttype} {f} MHz: {row[0]:.4f} ns, not {want[0]:.4f} or {want[1]:.4f}")
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_setups_are_the_windows(dep, rules, corner):
    text = (REPO / "lib" / rules.corner(corner)["liberty"]).read_text()
    assert _setup_misses(text, dep, rules, corner) == []


@pytest.mark.parametrize("damage", ["setup_from_hold_xor2", "setup_from_hold_dffpc"])
def test_a_setup_taken_from_the_hold_is_caught(dep, rules, damage):
    """The setup damages tests/test_16_resim.py leaves here (libdamage.setup_from_hold on iecrl_xor2's
    A and iecrl_dffpc's D) each move entries off the windows."""
    import libdamage
    cell, pin = {"setup_from_hold_xor2": ("iecrl_xor2", "A"), "setup_from_hold_dffpc": ("iecrl_dffpc", "D")}[damage]
    text = (REPO / "lib" / rules.corner("tt")["liberty"]).read_text()
    bad = libdamage.setup_from_hold(text, cell, pin, "PC")
    misses = _setup_misses(bad, dep, rules, "tt")
    assert misses and all(m.startswith(f"{cell}/{pin} setup_rising") for m in misses), misses


# ---- a measurement started again takes the runs it finished -----------------------------------
def _no_ngspice(monkeypatch, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))


def test_a_finished_run_is_taken_again_and_a_cut_one_is_run(monkeypatch, tmp_path):
    """_run takes a run already in its folder only with the same deck and a log holding every read
    and no error line; else it runs ngspice (here not on PATH, so trying is an error)."""
    deck = "* d\n.end\n"
    (tmp_path / "chain.sp").write_text(deck)
    (tmp_path / "chain.log").write_text("lv_s0_1 = 1.7e+00\nlv_s0b_1 = 1.0e-03\n")
    depth.write_key(tmp_path, "chain", deck, "abc1234")          # the key file a finished run leaves
    _no_ngspice(monkeypatch, tmp_path)
    vals, _ = depth._run(deck, tmp_path, "chain", ["lv_s0_1", "lv_s0b_1"])
    assert vals == {"lv_s0_1": 1.7, "lv_s0b_1": 0.001}
    full = "lv_s0_1 = 1.7e+00\nlv_s0b_1 = 1.0e-03\n"
    for reads, log, sp in ((["lv_s0_1", "lv_s0b_1", "lv_s1_1"], full, deck),           # a read missing (cut off)
                           (["lv_s0_1"], "lv_s0_1 = 1.7\nError: no such vector\n", deck),   # an error line
                           (["lv_s0_1"], full, "* another\n.end\n"),                    # another deck
                           ([], full, deck)):                                           # no reads asked
        (tmp_path / "chain.log").write_text(log)
        (tmp_path / "chain.sp").write_text(sp)
        depth.write_key(tmp_path, "chain", deck, "abc1234")      # each case but its own flaw a finished run
        with pytest.raises((RuntimeError, FileNotFoundError)):
            depth._run(deck, tmp_path, "chain", reads)


# ---- STA on the planted chains ----------------------------------------------------------------
@pytest.fixture(scope="module")
def timing(rules, dep, tmp_path_factory):
    return depth_sta.sta_all(rules, dep, REPO / "lib", tmp_path_factory.mktemp("depth_sta"))


def _got(timing, corner, mhz, side):
    got = {n: v for (n, k, f, s), v in timing.items() if k == corner and f == mhz and s == side}
    assert got, (corner, mhz, side)
    return got


FREQS = (5, 10, 20, 40, 60, 100)


def _no_pass(got: dict, corner: str, mhz: float) -> None:
    """No chain of `got` (chains one past their limit) meets STA."""
    wrong = sorted(n for n, v in got.items() if v["ok"])
    assert not wrong, (f"{len(wrong)} of {len(got)} chains one past their limit at {corner} {mhz} MHz: STA meets " +
                       ", ".join(f"{n} (setup {got[n]['setup']:.3f} ns)" for n in wrong[:8]))


@pytest.fixture(scope="module")
def timing_no_derate(rules, dep, tmp_path_factory):
    return depth_sta.sta_all(rules, dep, REPO / "lib", tmp_path_factory.mktemp("depth_sta_no_derate"), corners=("ss",),
                             derate=False)


@pytest.mark.parametrize("corner,mhz", [(k, f) for k in CORNERS for f in FREQS])
def test_sta_fails_every_chain_one_past_its_limit(timing, corner, mhz):
    """Every chain (each input of each gate, the mixed chain) at `corner` and `mhz`, one gate longer
    than its depth: STA fails it (never optimistic)."""
    _no_pass(_got(timing, corner, mhz, "past"), corner, mhz)


@pytest.mark.parametrize("mhz", FREQS)
def test_sta_without_the_derate_still_fails_every_chain_one_past_its_limit(timing_no_derate, mhz):
    """The same at ss without SPEC's derate (tt has none): the through arcs alone, not the margin,
    make STA fail every chain one gate past its depth."""
    _no_pass(_got(timing_no_derate, "ss", mhz, "past"), "ss", mhz)


@pytest.fixture(scope="module")
def timing_no_uncertainty(rules, dep, tmp_path_factory):
    return depth_sta.sta_all(rules, dep, REPO / "lib", tmp_path_factory.mktemp("depth_sta_no_unc"), uncertainty=False)


@pytest.mark.parametrize("corner,mhz,cause", [(k, f, c) for k in CORNERS for f in FREQS for c in depth_report.CAUSES])
def test_sta_meets_every_chain_at_its_limit(timing, timing_no_derate, timing_no_uncertainty, corner, mhz, cause):
    """The same chains at their depth: STA meets each. One case a corner, frequency and cause of a
    failure (serec.signoff.depth_report.cause: it meets without the corner's derate, without the
    clock uncertainty, its worst path starts at a gate's own clock arc, or other), so that a cause
    that is not listed fails CI where the others are listed misses."""
    got = _got(timing, corner, mhz, "limit")
    wrong = sorted(n for n, v in got.items() if not v["ok"] and
                   depth_report.cause((n, corner, mhz, "limit"), v, timing_no_derate, timing_no_uncertainty) == cause)
    assert not wrong, (f"{len(wrong)} of {len(got)} chains at their limit at {corner} {mhz} MHz fail STA ({cause}): " +
                       ", ".join(f"{n} (setup {got[n]['setup']:.3f} ns)" for n in wrong[:8]))


def test_a_limit_fails_cause_is_the_first_that_holds():
    """cause(): derate before uncertainty before the clock arc; 'other' where none holds."""
    key = ("c", "ss", 20, "limit")
    ok, bad = {key: {"ok": True}}, {key: {"ok": False}}
    clocked, plain_start = {"start": "c_limit_g3"}, {"start": "c_limit_d"}
    assert depth_report.cause(key, clocked, ok, ok) == "derate"
    assert depth_report.cause(key, clocked, bad, ok) == "uncertainty"
    assert depth_report.cause(key, clocked, bad, bad) == "clock arc"
    assert depth_report.cause(key, plain_start, bad, bad) == "other"
    assert depth_report.cause(key, plain_start, {}, {}) == "other"


@pytest.mark.parametrize("corner,mhz", [(k, f) for k in CORNERS for f in FREQS])
def test_sta_meets_every_chain_one_less_than_its_limit(timing, corner, mhz):
    """The same chains one gate shorter than their depth: STA meets each."""
    got = _got(timing, corner, mhz, "less")
    wrong = sorted(n for n, v in got.items() if not v["ok"])
    assert not wrong, (f"{len(wrong)} of {len(got)} chains one less than their limit at {corner} {mhz} MHz: STA fails " +
                       ", ".join(f"{n} (setup {got[n]['setup']:.3f} ns)" for n in wrong))


def test_through_arcs_halved_pass_a_chain_past_its_limit(rules, dep, tmp_path):
    """A copy of the tt Liberty with iecrl_nand2's through arcs from A's rails halved
    (libdamage.halve_delay): STA on the iecrl_nand2.A chain one gate past its depth at 20 MHz, which
    the committed file fails, meets it: the planted chains see a factor of 2 in those arcs."""
    import libdamage
    text = (REPO / "lib" / rules.corner("tt")["liberty"]).read_text()
    for pin, related in (("YB", "A"), ("Y", "AB")):
        text = libdamage.halve_delay(text, "iecrl_nand2", pin, related, "combinational")
    (tmp_path / "half.lib").write_text(text)
    chain = depth_sta.planted(dep, "tt")[("iecrl_nand2.A", 20, "past")]
    good = depth_sta.sta(rules, "tt", 20, {"c": chain}, REPO / "lib" / rules.corner("tt")["liberty"], tmp_path / "good")
    bad = depth_sta.sta(rules, "tt", 20, {"c": chain}, tmp_path / "half.lib", tmp_path / "half")
    assert not good["c"]["ok"] and bad["c"]["ok"], (good, bad)


def test_sta_of_a_chain_with_no_path_is_an_error(rules, tmp_path):
    """A Liberty without iecrl_nand2: OpenSTA cannot link the chain, which is an error, not a pass."""
    lib = (REPO / "lib" / rules.corner("tt")["liberty"]).read_text()
    start = lib.index("  cell (iecrl_nand2)")
    end = lib.index("  cell (", start + 10)
    (tmp_path / "cut.lib").write_text(lib[:start] + lib[end:])
    with pytest.raises(stamod.StaError):
        depth_sta.sta(rules, "tt", 20, {"c": [("iecrl_nand2", "A")]}, tmp_path / "cut.lib", tmp_path / "w")


# ---- the data simulated again -----------------------------------------------------------------
SAMPLE = [("iecrl_nand2.A", "tt", 20), ("iecrl_xor2.B", "ss", 20), ("iecrl_mux2.S", "tt", 40), ("mixed", "ss", 10)]


@pytest.fixture(scope="module")
def again(rules, tmp_path_factory):
    out = {}
    work = tmp_path_factory.mktemp("depth_again")
    from concurrent.futures import ProcessPoolExecutor
    from serec.sim import ngspice
    with ProcessPoolExecutor(max_workers=min(4, ngspice.cores())) as ex:
        futs = {(n, k, f): ex.submit(depth.run_all, rules, work / f"{n}_{k}_{f}", (k,), (f,), (n,), None, 1)
                for n, k, f in SAMPLE}
        for key, fut in futs.items():
            out[key] = fut.result()[(key[0], key[1], key[2], rules.signoff("load_ff"))]
    return out


@pytest.mark.parametrize("name,corner,mhz", SAMPLE)
def test_committed_data_is_a_fresh_run(dep, again, rules, name, corner, mhz):
    """Depth the same, the levels within 2 mV and the window's ends and the stage lag within
    tol.liberty_regen (1 % or 0.5 ps)."""
    i = dep["freqs_mhz"].index(mhz)
    got = depth.figures(again[(name, corner, mhz)])
    if "." in name:
        cell, pin = name.split(".")
        so = dep["loads_ff"].index(dep["signoff_load_ff"])
        d = dep["cells"][cell][corner]["pins"][pin]
        assert d["depth"][i][so] == got["depth"]
        for key, fk in (("stage_ns", "stage"), ("last_right_in_ns", "last_right_in"), ("first_wrong_in_ns", "first_wrong_in")):
            want = d[key][i][so]
            assert abs(want - got[fk] * 1e9) <= max(0.01 * abs(want), 0.0005), (key, want, got[fk])
    else:
        d = dep["mixed"][name][corner]
        assert d["depth"][i] == got["depth"]
    for key in ("limit_high", "limit_low", "past_high", "past_low"):
        assert abs(d[key][i] - got[key]) <= HAND_TOL, (key, d[key][i], got[key])


# ---- the deck written apart from serec/sim -----------------------------------------------------
def _hand(nets: dict, corner: dict, n: int, out: Path) -> dict:
    wire = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "PC": "clk", "PC2": "clk2"}
    lines, loads = [], []
    for ch, length in (("l", n), ("p", n + 1)):
        lines.append(handdeck.instance(f"X{ch}head", "iecrl_buf", nets["iecrl_buf"],
                                       {**wire, "A": "ind", "AB": "indb", "Y": f"{ch}0", "YB": f"{ch}0b"}))
        nodes = [f"{ch}0"]
        for k in range(1, length + 1):
            y = f"{ch}_last" if k == length else f"{ch}{k}"
            prev = f"{ch}{k - 1}"
            lines.append(handdeck.instance(f"X{ch}h{k}", "iecrl_buf", nets["iecrl_buf"],
                                           {**wire, "A": "inh", "AB": "inhb", "Y": f"{ch}h{k}", "YB": f"{ch}h{k}b"}))
            lines.append(handdeck.instance(f"X{ch}g{k}", "iecrl_nand2", nets["iecrl_nand2"],
                                           {**wire, "A": prev, "AB": prev + "b", "B": f"{ch}h{k}", "BB": f"{ch}h{k}b",
                                            "Y": y, "YB": y + "b"}))
            nodes += [y, f"{ch}h{k}"]
        loads += [f"C{x} {x} 0 10f\nC{x}b {x}b 0 10f" for x in nodes]
    stdout = handdeck.run("depth_hand.sp", out, f"depth_hand_{corner['name']}.sp", models=corner["models"],
                          temp=corner["temp"], n=n, m=n + 1,
                          includes="\n".join(f".include {p}" for p in sorted({str(v) for v in nets.values()})),
                          cells="\n".join(lines), loads="\n".join(loads))
    rows = re.findall(r"^ly = (\S+)\s*\nlyb = (\S+)\s*\npy = (\S+)\s*\npyb = (\S+)$", stdout, re.M)
    assert len(rows) == 4, stdout[-1500:]
    res = {}
    for ch, length, col in (("l", n, 0), ("p", n + 1, 2)):
        highs, lows = [], []
        for c, row in enumerate(rows, 1):
            want = c % 2                               # D of cycle c, through `length` inverters
            if length % 2:
                want = 1 - want
            y, yb = float(row[col]), float(row[col + 1])
            hi, lo = (y, yb) if want else (yb, y)
            highs.append(hi)
            lows.append(lo)
        res[ch] = {"worst_high": min(highs), "worst_low": max(lows)}
    return res


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_deck_agrees_at_the_limit_and_one_past(dep, rules, corner, tmp_path):
    """iecrl_nand2 through A at 20 MHz: the chain at its depth reads right and one gate more reads
    wrong in the hand deck, and both last gates' worst levels are serec's within 2 mV."""
    i = dep["freqs_mhz"].index(20)
    so = dep["loads_ff"].index(dep["signoff_load_ff"])
    n = dep["cells"]["iecrl_nand2"][corner]["pins"]["A"]["depth"][i][so]
    assert n >= 1
    nets = depth.extractions(rules, ["iecrl_buf", "iecrl_nand2"], corner, tmp_path)
    hand = _hand(nets, rules.corner(corner), n, tmp_path / "hand")
    b = bench.Bench.from_rules(rules)
    mine = {ch: depth.simulate(depth.stages(depth.chains()["iecrl_nand2.A"], length), nets, rules.corner(corner),
                               20e6, b, tmp_path / ch)[-1] for ch, length in (("l", n), ("p", n + 1))}
    hi, lo = rules.signoff("level_high"), rules.signoff("level_low")
    assert hand["l"]["worst_high"] >= hi and hand["l"]["worst_low"] <= lo, hand
    assert hand["p"]["worst_high"] < hi or hand["p"]["worst_low"] > lo, hand
    for ch in ("l", "p"):
        for key in ("worst_high", "worst_low"):
            assert abs(hand[ch][key] - mine[ch][key]) <= HAND_TOL, (ch, key, hand[ch][key], mine[ch][key])
