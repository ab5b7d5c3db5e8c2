"""A flip-flop's Q read by gates (serec.sim.flopread): for each flip-flop form and each way of
reading Q, the R+C-extracted simulation's verdict and OpenSTA's verdict on the same netlist must
agree at tt and ss; the committed reports/flopread.md holds the same figures; the first case is
re-simulated in a deck written apart from serec/sim (tests/cases/flopread_hand.sp) and agrees with
serec's levels within 2 mV. The verdicts' limits, the worst levels and STA's slack are each
checked on both sides and in both orders."""
import re
from pathlib import Path

import pytest

import handdeck
from conftest import shared_signoffs
from serec.rules import REPO
from serec.signoff import sta as stamod
from serec.sim import bench, flopread

CORNERS = ("tt", "ss")
REPORT = REPO / "reports" / "flopread.md"
HAND_TOL = 0.002        # V


@pytest.fixture(scope="module")
def results(rules, tmp_path_factory, request):
    """Every case of every form at tt and ss: on the extractions of the session's sign-off run
    where another module makes them anyway."""
    given = {c: v["nets"] for c, v in shared_signoffs(request, ("signed_central",)).items()}
    work = tmp_path_factory.mktemp("flopread")
    return {"res": flopread.run_all(rules, work, CORNERS, given=given), "work": work}


KEYS = [(f, c, k) for f in flopread.FORMS for c in flopread.CASES for k in CORNERS]


@pytest.mark.parametrize("form,case,corner", KEYS, ids=[f"{f}-{c}-{k}" for f, c, k in KEYS])
def test_sta_agrees_with_the_simulation(results, form, case, corner):
    s, t = results["res"][corner]["sim"][(form, case)], results["res"][corner]["sta"][(form, case)]
    assert s["ok"] == t["ok"], (f"{form} {case} at {corner}: STA {'meets' if t['ok'] else 'fails'} "
                                f"(setup {t['setup']:.4f} ns, hold {t['hold']:.4f} ns), the simulation reads "
                                f"{'right' if s['ok'] else 'wrong'} ({s['reads'] - len(s['wrong'])} of {s['reads']}; "
                                f"{'; '.join(s['wrong'][:3])})")


@pytest.mark.parametrize("case", list(flopread.CASES))
@pytest.mark.parametrize("corner", CORNERS)
def test_the_library_flip_flop_reads_right(results, case, corner):
    """iecrl_dffpc, the flip-flop whose Q a gate reads directly: every case right."""
    s = results["res"][corner]["sim"][("iecrl_dffpc", case)]
    assert s["ok"], s["wrong"]


def _committed_rows() -> dict:
    text = REPORT.read_text()
    rows = re.findall(r"^\| (iecrl_\w+) \| (\w+) \| (tt|ss) \| (\d+) of (\d+) \| ([\d.]+) \| ([\d.]+) \| (-?[\d.]+) \| "
                      r"(-?[\d.]+) \| (right|wrong) \| (meets|fails) \| (yes|no) \|$", text, re.M)
    return {(f, c, k): (int(a), int(n), float(h), float(l), float(su), float(ho), v, s) for f, c, k, a, n, h, l, su, ho, v, s, _ in rows}


def test_committed_report_holds_every_case():
    rows = _committed_rows()
    assert set(rows) == set(KEYS), sorted(set(KEYS) ^ set(rows))


def test_committed_report_is_the_run(results):
    """Each committed figure against this run: reads and verdicts the same, levels within 2 mV,
    slack within 1 ps."""
    rows = _committed_rows()
    bad = []
    for f, c, k in KEYS:
        s, t = results["res"][k]["sim"][(f, c)], results["res"][k]["sta"][(f, c)]
        right, n, hi, lo, su, ho, v, st = rows[(f, c, k)]
        if (right, n) != (s["reads"] - len(s["wrong"]), s["reads"]) or v != ("right" if s["ok"] else "wrong") \
                or st != ("meets" if t["ok"] else "fails"):
            bad.append(f"{f} {c} {k}: verdicts")
        if abs(hi - s["worst_high"]) > HAND_TOL or abs(lo - s["worst_low"]) > HAND_TOL:
            bad.append(f"{f} {c} {k}: levels {hi}/{lo} against {s['worst_high']:.4f}/{s['worst_low']:.4f}")
        if abs(su - t["setup"]) > 1e-3 or abs(ho - t["hold"]) > 1e-3:
            bad.append(f"{f} {c} {k}: slack {su}/{ho} against {t['setup']:.4f}/{t['hold']:.4f}")
    assert not bad, bad


# ---- the deck written apart from serec/sim ---------------------------------------------------
# The case "series" typed from its description: Y = !(Q & P), Q of cycle k being D of cycle k - 1.
HAND_D = "0110100111001011010"
HAND_P = "1101101100111011011"


def _pwl(bits: str, inverse: bool) -> str:
    """Each bit a 50 ns cycle, changing over 0.5 ns centred on k x 50 ns."""
    lv = [(1.8 if (b == "1") != inverse else 0.0) for b in bits]
    pts = [(0.0, lv[0])]
    for k in range(1, len(lv)):
        pts += [(k * 50e-9 - 0.25e-9, lv[k - 1]), (k * 50e-9 + 0.25e-9, lv[k])]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def hand_series(form: str, nets: dict, corner: dict, out: Path) -> dict:
    wire = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "PC": "clk", "PC2": "clk2"}
    ff = handdeck.instance("Xff", form, nets[form], {**wire, "D": "ind", "DB": "indb", "Q": "nq", "QB": "nqb"})
    buf = handdeck.instance("Xbuf", "iecrl_buf", nets["iecrl_buf"], {**wire, "A": "inp", "AB": "inpb", "Y": "np", "YB": "npb"})
    nand = handdeck.instance("Xnand", "iecrl_nand2", nets["iecrl_nand2"],
                             {**wire, "A": "nq", "AB": "nqb", "B": "np", "BB": "npb", "Y": "outy", "YB": "outyb"})
    stdout = handdeck.run("flopread_hand.sp", out, f"hand_{form}_{corner['name']}.sp", models=corner["models"],
                          temp=corner["temp"], includes="\n".join(f".include {p}" for p in sorted({str(v) for v in nets.values()})),
                          dpwl=_pwl(HAND_D, False), dbpwl=_pwl(HAND_D, True), ppwl=_pwl(HAND_P, False),
                          pbpwl=_pwl(HAND_P, True), xff=ff, xbuf=buf, xnand=nand)
    got = [(float(a), float(b)) for a, b in re.findall(r"^hy = (\S+)\s*\nhyb = (\S+)$", stdout, re.M)]
    assert len(got) == len(HAND_D) - 1, stdout[-1500:]
    highs, lows = [], []
    for k, (y, yb) in enumerate(got, 1):
        want = 1 - (int(HAND_D[k - 1]) & int(HAND_P[k]))
        hi, lo = (y, yb) if want else (yb, y)
        highs.append(hi)
        lows.append(lo)
    return {"worst_high": min(highs), "worst_low": max(lows)}


def test_hand_deck_stimulus_is_the_benchs():
    assert (HAND_D, HAND_P) == (flopread.SEQ["d"], flopread.SEQ["p"])
    assert [g.cell for g in flopread.CASES["series"][1]] == ["iecrl_buf", "iecrl_nand2"]


@pytest.mark.parametrize("form", flopread.FORMS)
@pytest.mark.parametrize("corner", CORNERS)
def test_hand_deck_agrees_on_the_first_case(results, rules, form, corner, tmp_path):
    hand = hand_series(form, results["res"][corner]["nets"], rules.corner(corner), tmp_path)
    s = results["res"][corner]["sim"][(form, "series")]
    assert abs(hand["worst_high"] - s["worst_high"]) <= HAND_TOL, (hand, s["worst_high"])
    assert abs(hand["worst_low"] - s["worst_low"]) <= HAND_TOL, (hand, s["worst_low"])


# ---- the verdicts at their limits ------------------------------------------------------------
def _reads(form, case, high, low, pick=None):
    """Every read of a case at `high`/`low`, or only read `pick` (cycle) at them and the others clean."""
    y = flopread.output(form, case)
    got = {}
    for k, v in flopread.expected(case, flopread.cycles()).items():
        h, l = (high, low) if pick in (None, k) else (1.8, 0.0)
        got[f"{y}_{k}"], got[f"{y}b_{k}"] = (h, l) if v else (l, h)
    return got


@pytest.mark.parametrize("high,low,ok", [(1.6, 0.1, True), (1.5999, 0.0, False), (1.8, 0.1001, False)])
def test_judge_at_the_level_limits(rules, high, low, ok):
    b = bench.Bench.from_rules(rules)
    assert flopread.judge("iecrl_dffpc", "series", _reads("iecrl_dffpc", "series", high, low, pick=5), b)["ok"] is ok


def test_judge_one_read_fails_alone(rules):
    b = bench.Bench.from_rules(rules)
    res = flopread.judge("iecrl_dff", "chain", _reads("iecrl_dff", "chain", 1.2, 0.0, pick=7), b)
    assert not res["ok"] and len(res["wrong"]) == 1 and res["wrong"][0].startswith("cycle 7 ")


def test_judge_worst_levels_in_both_orders(rules):
    """The lowest high and the highest low, whichever read holds them."""
    b = bench.Bench.from_rules(rules)
    for first, second in ((3, 11), (11, 3)):
        got = _reads("iecrl_dffpc", "valley", 1.7, 0.02)
        y = flopread.output("iecrl_dffpc", "valley")
        exp = flopread.expected("valley", flopread.cycles())
        for k, (h, l) in ((first, (1.65, 0.05)), (second, (1.75, 0.01))):
            got[f"{y}_{k}"], got[f"{y}b_{k}"] = (h, l) if exp[k] else (l, h)
        res = flopread.judge("iecrl_dffpc", "valley", got, b)
        assert (res["worst_high"], res["worst_low"]) == (1.65, 0.05)


def test_judge_a_missing_read_is_no_pass(rules):
    b = bench.Bench.from_rules(rules)
    got = _reads("iecrl_dffpc", "series", 1.8, 0.0)
    got.pop(next(iter(got)))
    with pytest.raises(KeyError):
        flopread.judge("iecrl_dffpc", "series", got, b)


def _sta_result(slacks: dict) -> dict:
    return {"to": slacks, "log": Path("sta.log")}


def test_sta_verdict_at_zero_and_one_rail_alone(monkeypatch, rules, tmp_path):
    """Setup or hold 0 meets, -0.0001 ns fails, on one output rail of one case with every other
    path clean; the worst is taken of both rails, in either order."""
    outs = [o for f in flopread.FORMS for c in flopread.CASES for o in (flopread.output(f, c), flopread.output(f, c) + "b")]
    y = flopread.output("iecrl_dff", "valley")
    for rail, mx, mn, ok in ((y, 0.0, 0.0, True), (y + "b", -0.0001, 2.0, False), (y, 2.0, -0.0001, False),
                             (y + "b", 0.0, 3.0, True)):
        slacks = {o: {"max": 2.0, "min": 2.0} for o in outs}
        slacks[rail] = {"max": mx, "min": mn}
        monkeypatch.setattr(stamod, "run", lambda *a, _s=slacks, **k: _sta_result(_s))
        res = flopread.sta(rules, "tt", REPO / "lib" / rules.corner("tt")["liberty"], tmp_path)
        assert res[("iecrl_dff", "valley")]["ok"] is ok
        assert res[("iecrl_dff", "valley")]["setup"] == min(mx, 2.0)
        assert all(v["ok"] for k, v in res.items() if k != ("iecrl_dff", "valley"))


def test_sta_without_a_path_is_an_error(monkeypatch, rules, tmp_path):
    outs = [o for f in flopread.FORMS for c in flopread.CASES for o in (flopread.output(f, c), flopread.output(f, c) + "b")]
    slacks = {o: {"max": 2.0, "min": 2.0} for o in outs}
    slacks[flopread.output("iecrl_dffpc", "chain")] = {"max": None, "min": 2.0}
    monkeypatch.setattr(stamod, "run", lambda *a, **k: _sta_result(slacks))
    with pytest.raises(stamod.StaError):
        flopread.sta(rules, "tt", REPO / "lib" / rules.corner("tt")["liberty"], tmp_path)


def test_sta_on_a_library_without_the_cell_fails(rules, tmp_path):
    lib = tmp_path / "cut.lib"
    text = (REPO / "lib" / rules.corner("tt")["liberty"]).read_text()
    lib.write_text(text.replace("cell (iecrl_dffpc)", "cell (iecrl_dffpc_gone)", 1))
    with pytest.raises(stamod.StaError):
        flopread.sta(rules, "tt", lib, tmp_path / "run")
