"""The cascade dff -> iecrl_buf -> iecrl_nand2 -> iecrl_xor2 -> dff on the cells' R+C extractions
(serec.signoff.flow.cascade, one run per corner and frequency, run once for this module):
pc_freq_mhz passes at every corner, the committed reports/cascade.md equals the regenerated one,
and the figure (the highest passing frequency per corner) is checked by a bench written by hand
apart from serec/sim (tests/cases/cascade_hand.sp): at the figure it passes and at the next
frequency of the list it fails, as the cascade bench says, and its worst levels agree."""
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import handdeck
from conftest import shared_signoffs
from serec.signoff import flow
from serec.sim import cascade_report, pipeline

REPO = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss"]
HAND_JOBS = 3           # hand-deck ngspice runs at once


@pytest.fixture(scope="module")
def cascade(rules, tmp_path_factory, request):
    """flow.cascade at tt and ss over the whole frequency list: results, its folder, wall time; on
    the extractions of the session's sign-off run where another module makes them anyway."""
    out = tmp_path_factory.mktemp("cascade")
    t0 = time.time()
    res = flow.cascade(rules, out, CORNERS, given=shared_signoffs(request, ("signed_central",)))
    return {"results": res, "out": out, "wall_s": time.time() - t0}


def _result(cascade, corner, mhz):
    (r,) = [r for r in cascade["results"] if r["corner"] == corner and r["freq_mhz"] == mhz]
    return r


def test_every_point_ran(cascade, rules):
    got = sorted((r["corner"], r["freq_mhz"]) for r in cascade["results"])
    assert got == sorted((c, f) for c in CORNERS for f in rules.char("freqs_mhz"))
    assert all(r["reads"] == 2 * (16 + 15 + 15) for r in cascade["results"])   # Q1 16, X 15, Q2 15, two rails


@pytest.mark.parametrize("corner", CORNERS)
def test_pc_freq_passes(cascade, rules, corner):
    r = _result(cascade, corner, rules.signoff("pc_freq_mhz"))
    assert r["failures"] == []


def test_committed_report_is_regenerated(cascade, rules):
    text = cascade_report.report(cascade["results"], rules)
    (cascade["out"] / "cascade.md").write_text(text)
    committed = REPO / "reports" / "cascade.md"
    assert committed.exists(), "reports/cascade.md is not committed"
    assert committed.read_text() == text, f"regenerated report differs: see {cascade['out'] / 'cascade.md'}"


# ---- the hand-written bench ------------------------------------------------------------------
# Typed from the bench's specification, apart from serec/sim/pipeline.py: the input bits (as in
# the deck's header) and what each read must hold.
D, E, F = "0110010111000110", "1101101100111011", "0011011000101101"


def hand_model() -> dict[str, list[tuple[int, int]]]:
    """node -> [(k, bit)]: Q1 holds D(k); X = !(D(k-1) & E(k)) ^ F(k) for k >= 1; Q2 holds X(k)."""
    x = [(k, (1 - (int(D[k - 1]) & int(E[k]))) ^ int(F[k])) for k in range(1, 16)]
    return {"q1": [(k, int(D[k])) for k in range(16)], "x": x, "q2": list(x)}


# Wiring typed by hand from the pin names (SPEC: inputs X/XB, outputs Y/YB, Q/QB).
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "PC": "pc", "PC2": "pc2"}
INSTANCES = {
    "x_dff1": ("Xdff1", "iecrl_dff", {"D": "d", "DB": "db", "Q": "q1", "QB": "q1b"}),
    "x_buf": ("Xbuf", "iecrl_buf", {"A": "q1", "AB": "q1b", "Y": "y1", "YB": "y1b"}),
    "x_nand": ("Xnand", "iecrl_nand2", {"A": "y1", "AB": "y1b", "B": "e", "BB": "eb", "Y": "n1", "YB": "n1b"}),
    "x_xor": ("Xxor", "iecrl_xor2", {"A": "n1", "AB": "n1b", "B": "f", "BB": "fb", "Y": "x", "YB": "xb"}),
    "x_dff2": ("Xdff2", "iecrl_dff", {"D": "x", "DB": "xb", "Q": "q2", "QB": "q2b"}),
}


def hand_bench(nets: dict[str, Path], corner: dict, mhz: float, out: Path) -> dict:
    """Run the hand deck at `mhz`; {'failures': [...], 'worst_high', 'worst_low'} by the hand model."""
    assert (corner["vpwr"], corner["pc_peak"]) == (1.8, 1.8), "the hand deck types 1.8 V"
    fill = {k: handdeck.instance(inst, cell, nets[cell], RAILS | conn) for k, (inst, cell, conn) in INSTANCES.items()}
    stdout = handdeck.run("cascade_hand.sp", out, f"hand_{corner['name']}_{mhz:g}MHz.sp", models=corner["models"],
                          temp=corner["temp"], period=f"{1 / (mhz * 1e6):.9g}",
                          includes="\n".join(f".include {p}" for p in sorted(set(map(str, nets.values())))), **fill)
    got = {n: [float(v) for v in re.findall(rf"^h{n} = (\S+)$", stdout, re.M)]
           for n in ("q1", "q1b", "x", "xb", "q2", "q2b")}
    assert all(len(v) == 16 for v in got.values()), {n: len(v) for n, v in got.items()}
    failures, highs, lows = [], [], []
    for node, reads in hand_model().items():
        for k, bit in reads:
            hi, lo = (got[node][k], got[node + "b"][k]) if bit else (got[node + "b"][k], got[node][k])
            highs.append(hi)
            lows.append(lo)
            if hi < 1.60 or lo > 0.10:
                failures.append(f"cycle {k} {node}={bit}: high {hi:.3f} V, low {lo:.3f} V")
    return {"failures": failures, "worst_high": min(highs), "worst_low": max(lows)}


def failing_reads(failures: list[str]) -> set[str]:
    """'cycle 6 x=1' of each failure line (both benches start their lines so)."""
    out = set()
    for line in failures:
        m = re.match(r"cycle \d+ \w+=[01]", line)
        assert m, line
        out.add(m.group(0))
    return out


def figure_and_next(results, corner):
    """The highest passing frequency of the list and the next one above it (None where there is none)."""
    best = pipeline.highest(results, corner)
    freqs = sorted({r["freq_mhz"] for r in results if r["corner"] == corner})
    above = [f for f in freqs if best is None or f > best]
    return best, (above[0] if above else None)


@pytest.fixture(scope="module")
def hand(cascade, rules):
    """(corner, MHz) -> hand-bench result at the figure and the next frequency, on the netlists
    flow.cascade extracted and simulated."""
    jobs = {}
    for c in CORNERS:
        nets = _result(cascade, c, rules.char("freqs_mhz")[0])["netlists"]
        assert all(p.is_file() for p in nets.values()), nets
        for f in figure_and_next(cascade["results"], c):
            if f is not None:
                jobs[(c, f)] = (nets, rules.corner(c), f, cascade["out"] / "hand" / f"{c}_{f:g}MHz")
    t0 = time.time()
    with ThreadPoolExecutor(HAND_JOBS) as ex:
        futs = {k: ex.submit(hand_bench, *a) for k, a in jobs.items()}
        res = {k: v.result() for k, v in futs.items()}
    res["wall_s"] = time.time() - t0
    return res


# The worst levels of the two benches. Measured: equal to the uV at tt 40, ss 20 and ss 40 MHz;
# at tt 60 MHz 0.53 mV apart on the high and 0.18 mV on the low (0.1 %). A halved or doubled
# figure must fall outside: worst highs 0.8 to 1.8 V, worst lows 3.3 mV to 0.16 V.
TOL_HIGH = 0.005    # V
TOL_LOW = 0.05      # relative
TOL_LOW_FLOOR = 0.5e-3  # V


def levels_disagree(fig: dict, hand: dict) -> list[str]:
    bad = []
    if abs(fig["worst_high"] - hand["worst_high"]) > TOL_HIGH:
        bad.append(f"worst high {fig['worst_high']:.4f} V, hand bench {hand['worst_high']:.4f} V")
    if abs(fig["worst_low"] - hand["worst_low"]) > max(TOL_LOW * abs(hand["worst_low"]), TOL_LOW_FLOOR):
        bad.append(f"worst low {fig['worst_low']:.4f} V, hand bench {hand['worst_low']:.4f} V")
    return bad


@pytest.mark.parametrize("corner", CORNERS)
def test_figure_holds_on_a_hand_written_bench(cascade, hand, corner):
    best, nxt = figure_and_next(cascade["results"], corner)
    assert best is not None, f"{corner}: nothing passes"
    assert hand[(corner, best)]["failures"] == [], f"{corner} at {best:g} MHz"
    if nxt is not None:
        assert hand[(corner, nxt)]["failures"], f"{corner} at {nxt:g} MHz: the hand bench passes where the cascade fails"


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_bench_levels_agree(cascade, hand, corner):
    for f in figure_and_next(cascade["results"], corner):
        if f is None:
            continue
        r = fig = _result(cascade, corner, f)
        h = hand[(corner, f)]
        assert bool(h["failures"]) == bool(r["failures"]), (corner, f, h["failures"], r["failures"])
        assert failing_reads(h["failures"]) == failing_reads(r["failures"]), (corner, f, h["failures"], r["failures"])
        assert levels_disagree(fig, h) == [], (corner, f)
        # tight enough to see a factor of 2 and a swapped sense
        assert levels_disagree({**fig, "worst_high": fig["worst_high"] / 2}, h)
        assert levels_disagree({**fig, "worst_low": fig["worst_low"] * 2}, h)
        assert levels_disagree({**fig, "worst_low": fig["worst_low"] / 2}, h)
        assert levels_disagree({"worst_high": fig["worst_low"], "worst_low": fig["worst_high"]}, h)
