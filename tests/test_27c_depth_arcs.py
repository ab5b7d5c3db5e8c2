"""The through arcs of depth on one ramp (serec.views.depth): the function arc_at and the tables
arcs_ns writes, on small made-up data at their limits and in both orders; the committed Liberty's
through arcs against lib/depth.yaml, read at each measured point's total load (the load plus the
next gate's pin capacitance, where OpenSTA looks them up) with the expected value worked out here
from the data alone; and planted model bugs (tests/cases/depth_bugs/*.patch, each applied to a copy
of serec/views/depth.py) that the same checks must catch: the through arcs doubled or halved, the
setup windows moved one stage either way, one measured point marked wrong, and the late term
binding at the sign-off point itself."""
import importlib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from serec.cells import TOPOLOGIES
from serec.rules import REPO
from serec.sim import clocks as clk
from serec.sim import depth as simdepth
from serec.views import depth as model
from serec.views import libparse

CORNERS = ("tt", "ss")
BUGS = REPO / "tests" / "cases" / "depth_bugs"
TOL_NS, TOL_REL = 0.0005, 0.01          # tol.liberty_regen: 1 % or 0.5 ps


# ---- arc_at and arcs_ns on made-up points ------------------------------------------------------
def _data(stage, rights, wrongs, depth=None, wrong=(), loads=(2, 5, 10, 20, 40)):
    """One pin at 40 MHz (period 25 ns) over `loads`; depth 3 wherever a lag is given."""
    depth = depth or [None if s is None else 3 for s in stage]
    return {"loads_ff": list(loads), "signoff_load_ff": 10, "freqs_mhz": [40],
            "cells": {"g": {"tt": {"pins": {"A": {"stage_ns": [stage], "last_right_in_ns": [rights],
                                                   "first_wrong_in_ns": [wrongs], "depth": [depth],
                                                   "head_wrong": [list(w) for w in wrong]}}}}}}


def _at(loads, row, x):
    """The table's value at x, as OpenSTA reads it: linear between its loads, the end segments
    extended."""
    k = next((i for i in range(1, len(loads) - 1) if x <= loads[i]), len(loads) - 1)
    return row[k - 1] + (row[k] - row[k - 1]) * (x - loads[k - 1]) / (loads[k] - loads[k - 1])


PEAK, T = 12.5, 25.0
LAGS = [None, 0.8, 1.0, 1.5, 2.5]
LATE_W = [None, 11.5, 11.0, 9.5, 8.0]          # windows earlier under more load (ns)
EARLY_W = [None, 11.0, 11.0, 11.5, 11.5]       # windows no earlier than the sign-off load's


def _arcs(lags, wins, cap=1.0, **kw):
    rights = [None if w is None else w - 0.5 for w in wins]
    wrongs = [None if w is None else w + 0.5 for w in wins]
    return model.arcs_ns(_data(lags, rights, wrongs, **kw), "g", "tt", "A", cap, [PEAK])


@pytest.mark.parametrize("cap", [0.0, 1.0, 2.7])
def test_each_measured_point_stands_at_its_total_load(cap):
    """With windows no earlier than the sign-off load's, the table holds each lag at load + cap
    exactly, and the sign-off load itself (a Verilog delay point) among its loads."""
    loads, (row,) = _arcs(LAGS, EARLY_W, cap)
    for ld, lag in zip((5, 10, 20, 40), LAGS[1:]):
        assert _at(loads, row, ld + cap) == pytest.approx(lag, abs=1e-4), (ld, cap)
    assert {2, 5, 10, 20, 40} <= set(loads) and loads == sorted(loads)


def test_a_lighter_load_than_measured_takes_the_lightest_points_lag():
    loads, (row,) = _arcs(LAGS, EARLY_W, 1.0)
    assert _at(loads, row, 2.0) == pytest.approx(0.8) and _at(loads, row, 0.5) == pytest.approx(0.8)


@pytest.mark.parametrize("order", ["lag", "window"])
def test_a_heavier_load_takes_the_larger_of_lag_and_peak_less_window(order):
    """At 20 fF (+ 1 fF) the window 9.5 ns lies before the sign-off load's 11.0: the arc is
    max(lag, 12.5 - W), each term the larger in one case (lag 1.5 against 3.0; lag 3.5 against
    3.0); at the sign-off point itself the lag alone (its own setup checks it)."""
    lags = list(LAGS)
    lags[3] = 1.5 if order == "window" else 3.5
    loads, (row,) = _arcs(lags, LATE_W, 1.0)
    assert _at(loads, row, 21.0) == pytest.approx(3.0 if order == "window" else 3.5)
    assert _at(loads, row, 11.0) == pytest.approx(1.0)
    # between the sign-off point and the next: the line between their values
    assert _at(loads, row, 16.0) == pytest.approx((1.0 + (3.0 if order == "window" else 3.5)) / 2)
    # a lighter load whose window is later than the sign-off load's: the lag alone
    assert _at(loads, row, 6.0) == pytest.approx(0.8)


def test_the_sign_off_point_holds_between_two_late_neighbours():
    """Windows earlier than the sign-off load's on both sides: only the sign-off point keeps the lag."""
    wins = [None, 9.0, 11.0, 9.5, 8.0]
    loads, (row,) = _arcs(LAGS, wins, 1.0)
    assert _at(loads, row, 11.0) == pytest.approx(1.0)
    assert _at(loads, row, 6.0) == pytest.approx(PEAK - 9.0)


@pytest.mark.parametrize("late", ["head_wrong", "depth0"])
def test_a_point_with_no_depth_is_a_full_period_and_its_neighbour_keeps_its_value(late):
    """At 20 fF the chain's head read wrong, or its first gate (depth 0, whose 'lag' is the head's
    arrival): the arc is one period there and on the line to its neighbours, while the sign-off
    point keeps its lag."""
    lags, depth = list(LAGS), [None, 3, 3, 3, 3]
    kw = {}
    if late == "head_wrong":
        lags[3] = None
        kw["wrong"] = [(40, 20)]
        depth[3] = None
    else:
        lags[3] = 17.0
        depth[3] = 0
    loads, (row,) = _arcs(lags, EARLY_W, 1.0, depth=depth, **kw)
    assert _at(loads, row, 21.0) == pytest.approx(T)
    assert _at(loads, row, 16.0) == pytest.approx((1.0 + T) / 2)
    assert _at(loads, row, 31.0) == pytest.approx((T + 2.5) / 2)
    assert _at(loads, row, 11.0) == pytest.approx(1.0)
    assert _at(loads, row, 8.5) == pytest.approx(0.9)


def test_the_sign_off_load_not_measured_is_an_error():
    with pytest.raises(model.DepthDataError, match="sign-off load"):
        _arcs([None, 0.8, None, 1.5, 2.5], [None, 11.0, None, 11.0, 11.0])


# ---- the committed Liberty's through arcs against the data -----------------------------------
def _peak_ns(rules, mhz: float) -> float:
    w = rules.clock("PC")
    T = 1e-6 / mhz
    return (clk.peak_time(w, 1, T) - clk.rise_time(w, 1, T)) * 1e9


def _expected(dep, rules, cell, corner, pin, i, j) -> float | None:
    """The through arc of `pin` at frequency i and load j, from the data alone (None: not measured):
    one period where the point has no depth (head wrong or depth 0); the lag at the sign-off load
    and wherever the window is no earlier than the sign-off load's; else the larger of the lag and
    the peak less the window."""
    p = dep["cells"][cell][corner]["pins"][pin]
    f, ld = dep["freqs_mhz"][i], dep["loads_ff"][j]
    if [f, ld] in (p.get("head_wrong") or []) or p["depth"][i][j] == 0:
        return 1e3 / f
    if p["stage_ns"][i][j] is None:
        return None
    so = dep["loads_ff"].index(dep["signoff_load_ff"])
    win = lambda k: (p["last_right_in_ns"][i][k] + p["first_wrong_in_ns"][i][k]) / 2
    lag = p["stage_ns"][i][j]
    if j == so or win(j) >= win(so):
        return lag
    return max(lag, _peak_ns(rules, f) - win(j))


def _reader(topo, p, o) -> str:
    """The pin the rail o drives in the chain: the next gate's p (o true) or pB."""
    return p if o == next(iter(topo.logic)) else p + "B"


def arc_misses(get, cap, dep, rules, corner, cells=None) -> list[str]:
    """Every measured point of every I-ECRL gate's through arcs where the table `get(cell, rail,
    out) -> (loads fF, {MHz: row ns})` read at load + cap(cell, reader pin) is not the expected
    value (within tol.liberty_regen), and every table that is missing."""
    out = []
    for cell in cells or simdepth.gates():
        topo = TOPOLOGIES[cell]
        for p, rail, o in model.deciding(topo):
            got = get(cell, rail, o)
            if got is None:
                out.append(f"{cell} {rail}>{o}: no through arc")
                continue
            loads, rows = got
            c = cap(cell, _reader(topo, p, o))
            for i, f in enumerate(dep["freqs_mhz"]):
                for j, ld in enumerate(dep["loads_ff"]):
                    want = _expected(dep, rules, cell, corner, p, i, j)
                    if want is None:
                        continue
                    have = _at(loads, rows[f], ld + c)
                    if abs(have - want) > max(TOL_REL * abs(want), TOL_NS):
                        out.append(f"{cell} {rail}>{o} {f:g} MHz {ld:g} fF (+{c:.3f}): {have:.4f} ns, not {want:.4f}")
    return out


def _liberty_get(lib, freqs):
    def get(cell, rail, o):
        pin = lib.group("cell", cell).group("pin", o)
        found = [t for t in pin.groups("timing") if t.get("related_pin").strip('"') == rail
                 and t.get("timing_type", "combinational") == "combinational"]
        if len(found) != 1:
            return None
        t = libparse.table(found[0].group("cell_rise"))
        loads = [float(x) * 1e3 for x in t.index_2]
        # rows follow the clock transition, which falls as the frequency rises
        return loads, dict(zip(sorted(freqs, reverse=True), [list(map(float, r)) for r in t.rows]))
    return get


def _liberty_cap(lib):
    return lambda cell, pin: float(lib.group("cell", cell).group("pin", pin).get("capacitance")) * 1e3


@pytest.fixture(scope="module")
def dep(rules):
    return model.load_data(rules)


@pytest.fixture(scope="module")
def libs(rules):
    return {k: libparse.parse((REPO / "lib" / rules.corner(k)["liberty"]).read_text()) for k in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_through_arcs_are_the_chains(dep, rules, libs, corner):
    lib = libs[corner]
    misses = arc_misses(_liberty_get(lib, dep["freqs_mhz"]), _liberty_cap(lib), dep, rules, corner)
    assert misses == [], f"{len(misses)} points: " + "; ".join(misses[:8])


def _figs(mod, dep, rules, corner, lib) -> dict:
    """Each I-ECRL gate's figures after `mod`.into_figures, from made-up characterization figures
    whose pin capacitances are the committed Liberty's (the chains' data decides the rest)."""
    freqs = [f * 1e6 for f in rules.char("freqs_mhz")]
    out = {}
    for cell in simdepth.gates():
        topo = TOPOLOGIES[cell]
        caps = {p: float(lib.group("cell", cell).group("pin", p).get("capacitance")) * 1e-12 for p in topo.inputs}
        fig = {"kind": "iecrl", "cell": cell, "corner": corner, "freqs": freqs,
               "clock_tr": {"PC": [1e-9] * len(freqs), "PC2": [1e-9] * len(freqs)},
               "constraints": {r: {"clock": "PC", "hold_rising": [0.0] * len(freqs), "wrong": [0] * len(freqs)}
                               for r in topo.inputs},
               "cap": caps}
        out[cell] = mod.into_figures(fig, dep, rules)
    return out


def _figs_get(figs, freqs):
    def get(cell, rail, o):
        a = figs[cell]["data_arcs"].get(f"{rail}>{o}")
        if a is None:
            return None
        return a["loads_ff"], {f: [x * 1e9 for x in row] for f, row in zip(freqs, a["rise"])}
    return get


def setup_misses(figs, dep, rules, corner) -> list[str]:
    """Every I-ECRL gate input rail whose setup_rising is not minus the window at the sign-off load
    worked out here ((latest right + earliest wrong) / 2), or whose setup_falling is not the peak's
    time less it (within tol.liberty_regen)."""
    out = []
    so = dep["loads_ff"].index(dep["signoff_load_ff"])
    for cell, fig in figs.items():
        for p in TOPOLOGIES[cell].true_inputs:
            d = dep["cells"][cell][corner]["pins"][p]
            for rail in (p, p + "B"):
                c = fig["constraints"][rail]
                for i, f in enumerate(dep["freqs_mhz"]):
                    w = (d["last_right_in_ns"][i][so] + d["first_wrong_in_ns"][i][so]) / 2
                    for key, want in (("setup_rising", -w), ("setup_falling", _peak_ns(rules, f) - w)):
                        have = c[key][i] * 1e9
                        if abs(have - want) > max(TOL_REL * abs(want), TOL_NS):
                            out.append(f"{cell}/{rail} {key} {f:g} MHz: {have:.4f} ns, not {want:.4f}")
    return out


def _model_copy(tmp_path, bug: str | None):
    """serec/views/depth.py copied into a package of its own under tmp_path, `bug`'s patch applied
    (None: unchanged), imported as a module."""
    shutil.copytree(REPO / "serec", tmp_path / "copy" / "serec_copy", dirs_exist_ok=True,
                    ignore=shutil.ignore_patterns("__pycache__"))
    if bug is not None:
        p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(BUGS / f"{bug}.patch")],
                           cwd=tmp_path / "copy" / "serec_copy", capture_output=True, text=True)
        assert p.returncode == 0, p.stdout + p.stderr
    sys.path.insert(0, str(tmp_path / "copy"))
    try:
        for k in [k for k in sys.modules if k == "serec_copy" or k.startswith("serec_copy.")]:
            del sys.modules[k]
        mod = importlib.import_module("serec_copy.views.depth")
    finally:
        sys.path.remove(str(tmp_path / "copy"))
    return mod


def _checks(mod, dep, rules, libs, corner="tt") -> list[str]:
    figs = _figs(mod, dep, rules, corner, libs[corner])
    get = _figs_get(figs, dep["freqs_mhz"])
    return arc_misses(get, _liberty_cap(libs[corner]), dep, rules, corner) + setup_misses(figs, dep, rules, corner)


def test_the_model_as_it_is_passes_the_checks(dep, rules, libs, tmp_path):
    assert _checks(_model_copy(tmp_path, None), dep, rules, libs) == []


BUG_NAMES = sorted(p.stem for p in BUGS.glob("*.patch"))


def test_every_planted_model_bug_is_here():
    assert BUG_NAMES == ["arcs_doubled", "arcs_halved", "late_term_at_signoff", "one_point_wrong",
                         "window_one_stage_earlier", "window_one_stage_later"]
    for b in BUG_NAMES:
        first = (BUGS / f"{b}.patch").read_text().splitlines()[0]
        assert first.startswith("A deliberate test bug"), (b, first)


@pytest.mark.parametrize("bug", BUG_NAMES)
def test_a_planted_model_bug_is_caught(dep, rules, libs, tmp_path, bug):
    misses = _checks(_model_copy(tmp_path, bug), dep, rules, libs)
    assert misses, f"{bug}: the arcs and setups still match the data"
