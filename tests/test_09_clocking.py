"""Clocking: the table's power clocks run gate -> dff -> gate in one cycle on the hand schematics
at tt and ss; the flip-flop with its two clock pins swapped fails that bench; the level judge at
its limits; `serec clocks` is the text in README.md; the resolve threshold of iecrl_buf (the
smallest DC input level it turns into a full output, overturning the opposite bit) is found at tt
and ss on the hand schematic, and holds 10 mV either side of it."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from serec.cli import main
from serec.signoff import flow
from serec.sim import clocking, ngspice
from serec.sim.cascade import Cascade, Inst

REPO = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss"]
SCHEMATIC = REPO / "schematics" / "iecrl_buf.spice"


@pytest.fixture(scope="module")
def runs(rules, tmp_path_factory):
    """(wiring, corner) -> chain result at pc_freq_mhz. 'swapped': the dff's stage 1 on PC2's
    waveform and stage 2 on PC's; Q is still judged at PC2's peaks, where the scheme says it is valid."""
    f = rules.signoff("pc_freq_mhz") * 1e6
    pc, pc2 = rules.clock("PC"), rules.clock("PC2")
    work = tmp_path_factory.mktemp("clocking")
    wiring = {"table": (pc, pc2), "swapped": (pc2, pc)}
    with ThreadPoolExecutor(ngspice.cores()) as ex:
        futs = {(w, c): ex.submit(clocking.chain, rules, c, f, *wiring[w], work / f"{w}_{c}", q_clock=pc2)
                for w in wiring for c in CORNERS}
        return {k: v.result() for k, v in futs.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_table_clocking_runs_gate_dff_gate_in_one_cycle(runs, corner):
    r = runs[("table", corner)]
    assert r["latency"] == 1
    assert r["failures"] == []


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_dff_clock_pins_fail(runs, corner):
    # Measured on PC/PC2 = triangles T/2 apart: g2 still follows D one cycle late (the chain's
    # clock hand-offs are the same set), but Q is near 0 V at PC2's peaks, so the Q checks fail.
    r = runs[("swapped", corner)]
    assert r["failures"]


@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("high,low,ok", [
    (1.600, 0.100, True), (1.601, 0.099, True),      # on the limits, and inside
    (1.599, 0.100, False), (1.600, 0.101, False),    # just past, each rail
])
def test_judge_at_its_limits(rules, bit, high, low, ok):
    hmin, lmax = rules.signoff("level_high"), rules.signoff("level_low")
    assert (hmin, lmax) == (1.60, 0.10)
    true_v, comp_v = (high, low) if bit else (low, high)
    assert (clocking.judge("Y", bit, true_v, comp_v, hmin, lmax) == []) == ok


def test_judge_sees_the_wrong_rail(rules):
    assert clocking.judge("Y", 0, 1.79, 0.0, 1.6, 0.1)


def test_cascade_fails_loudly_on_a_bad_measurement(rules, tmp_path):
    """ngspice exits 0 when a .meas fails; the runner must not."""
    rail = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    pc = rules.clock("PC")
    c = Cascade(rules.corner("tt"), 50e-9, 2)
    c.insts = [Inst("g", "iecrl_buf", REPO / "schematics" / "iecrl_buf.spice",
                    {"A": "a", "AB": "ab", "Y": "y", "YB": "yb", "PC": "pc", "PC2": "pc", **rail})]
    c.clocks = {"pc": pc}
    c.inputs = {"a": ([1, 0], pc)}
    c.meas = {"y0": ("y", 25e-9), "bad": ("xg.nosuchnode", 25e-9)}
    with pytest.raises(RuntimeError, match=r"\.log"):
        c.run(tmp_path)


def test_clocks_text_is_in_readme(capsys):
    assert main(["clocks"]) == 0
    text = capsys.readouterr().out
    readme = (REPO / "README.md").read_text()
    block = readme.split("<!-- clocks -->\n", 1)[1].split("<!-- /clocks -->", 1)[0]
    lines = block.splitlines()
    assert lines[0] == "```" and lines[-1] == "```", "the block is one fenced text block"
    assert "\n".join(lines[1:-1]) + "\n" == text


@pytest.fixture(scope="module")
def buf_pex(rules, tmp_path_factory):
    """corner -> the drawn iecrl_buf's R+C extraction in the corner's style."""
    work = tmp_path_factory.mktemp("buf")
    d = flow.drawn(flow.draw(rules, "iecrl_buf"), work)
    return {c: flow.extract(d, work, rules, c) for c in CORNERS}


@pytest.fixture(scope="module")
def thresholds(rules, buf_pex, tmp_path_factory):
    """corner -> resolve_levels of the extracted buffer (each corner's bisection in its own folders)."""
    work = tmp_path_factory.mktemp("resolve")
    with ThreadPoolExecutor(len(CORNERS)) as ex:
        futs = {c: ex.submit(clocking.resolve_levels, buf_pex[c], c, rules, work / c) for c in CORNERS}
        return {c: f.result() for c, f in futs.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_resolve_threshold_is_found(thresholds, corner):
    t = thresholds[corner]
    assert 0 < t["threshold"] < 1.8
    assert t["threshold"] == max(t["A"], t["AB"])
    assert t["runs"] == 1 + clocking.RESOLVE_STEPS      # a count of runs, not a time
    assert 0 < t["step"] <= 0.005


@pytest.mark.parametrize("corner", CORNERS)
def test_stored_level_limit_is_above_the_threshold(thresholds, rules, corner):
    """signoff.stored_min is justified: a flip-flop's stored level at that limit still resolves
    the next stage (the limit one threshold-step lower would not be)."""
    t = thresholds[corner]["threshold"]
    assert rules.signoff("stored_min") >= t, f"stored_min {rules.signoff('stored_min')} V below the {corner} threshold {t:.4f} V"
    assert rules.signoff("stored_min") - 0.005 < max(v["threshold"] for v in thresholds.values()), \
        "stored_min is more than 5 mV above the worst threshold: state why"


@pytest.mark.parametrize("corner", CORNERS)
def test_resolve_threshold_holds_either_side(thresholds, buf_pex, rules, corner, tmp_path):
    """Each case 10 mV above its threshold resolves; 10 mV below it does not (one run)."""
    t = thresholds[corner]
    pts = {f"{c}_{side}": (c, t[c] + d) for c in clocking.RESOLVE_CASES for side, d in (("above", 0.010), ("below", -0.010))}
    res = clocking.resolve_run(buf_pex[corner], corner, rules, pts, tmp_path)
    for c in clocking.RESOLVE_CASES:
        assert res[f"{c}_above"] == [], res[f"{c}_above"]
        assert res[f"{c}_below"], f"{c} at {t[c] - 0.010:.4f} V resolved, below its threshold {t[c]:.4f} V"


def test_resolve_run_judges_the_wanted_rail(rules, tmp_path):
    """A full level resolves in both cases; no level (0 V) leaves the opposite bit, which fails."""
    res = clocking.resolve_run(SCHEMATIC, "tt", rules, {"a_full": ("A", 1.8), "ab_full": ("AB", 1.8),
                                                        "a_none": ("A", 0.0), "ab_none": ("AB", 0.0)}, tmp_path)
    assert res["a_full"] == [] and res["ab_full"] == []
    assert res["a_none"] and res["ab_none"]
