"""CMOS benches (serec/sim/cmos.py) on the R+C extractions of cmos_inv and tie, at tt and ss: the
figures pass their windows (serec/sim/cmos_limits.yaml), agree with benches written by hand apart
from serec/sim (tests/cases/cmos_*.sp: own sources, own method, own measurements) tightly enough
to see a factor of 2, a rise/fall swap and a best figure taken for the worst; each window has cases
just past it on each side and just inside; damaged schematics fail the checks."""
import re
from pathlib import Path

import pytest

import handdeck
from serec.signoff import flow
from serec.sim import cmos

INV = flow.SCHEMATICS / "cmos_inv.spice"
TIE = flow.SCHEMATICS / "tie.spice"
CORNERS = ["tt", "ss"]
LIM = cmos.limits()
# Measured on the schematics at tt / ss: the hand benches agree within 1 uV (switching point),
# 0.002 ps (delays) and 60 uV (tie levels: ngspice's reltol on a transient against an op point).
TOL_VM = 0.1e-3     # V; Y crossing VPWR/2 taken for Y = A is 3.1 / 0.53 mV off, the mirrored point 75 mV
TOL_DELAY = 1e-12   # s; the two edges differ by 18 ps or more
TOL_LEVEL = 0.5e-3  # V; the tie's LO is 24 mV or more, its HI 96 mV or more below the unloaded level


@pytest.fixture(scope="module")
def figs(signed_central):
    """{corner: (inverter figures, tie figures)} on each cell's R+C extraction in the corner's
    style (the figures carry the netlist they came from): flow.simulate_cmos of the session's
    sign-off run."""
    runs = {name: {s["corner"]: s for s in signed_central[name]["sims"]} for name in ("cmos_inv", "tie")}
    return {c: (runs["cmos_inv"][c], runs["tie"][c]) for c in CORNERS}


def hand(deck: str, netlist: Path, cell: str, corner: dict, wire: dict, out: Path, names: list[str]) -> dict:
    """Run a hand bench of tests/cases on `netlist`; the printed values of `names`."""
    wire = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "PC": "0", "PC2": "0", **wire}
    stdout = handdeck.run(deck, out, deck, models=corner["models"], netlist=netlist, temp=corner["temp"],
                          xdut=handdeck.instance("Xcell", cell, netlist, wire))
    got = {}
    for n in names:
        m = re.findall(rf"^{re.escape(n)} = (\S+)$", stdout, re.M)
        assert len(m) == 1, (n, stdout[-2000:])
        got[n] = float(m[0])
    return got


@pytest.mark.parametrize("corner", CORNERS)
def test_figures_pass(figs, corner):
    inv, tie = figs[corner]
    assert inv["failures"] == [] and tie["failures"] == [], (inv, tie)
    assert inv["tplh"] > 0 and inv["tphl"] > 0 and 0 < inv["vm"] < inv["vpwr"]


def vm_disagrees(fig: dict, hand_vm: float) -> bool:
    return abs(fig["vm"] - hand_vm) > TOL_VM


@pytest.mark.parametrize("corner", CORNERS)
def test_switching_point_matches_a_hand_bench(rules, figs, corner, tmp_path):
    fig = figs[corner][0]
    vm = hand("cmos_vtc.sp", figs[corner][0]["netlist"], "cmos_inv", rules.corner(corner), {"A": "m", "Y": "m"}, tmp_path, ["v(m)"])["v(m)"]
    assert not vm_disagrees(fig, vm), (fig["vm"], vm)
    assert vm_disagrees({"vm": fig["vm"] * 2}, vm) and vm_disagrees({"vm": fig["vm"] / 2}, vm)
    assert vm_disagrees({"vm": fig["vpwr"] - fig["vm"]}, vm)       # the mirrored point


def delays_disagree(fig: dict, lh: float, hl: float) -> bool:
    return any(abs(a - b) > TOL_DELAY for a, b in ((fig["tplh"], lh), (fig["tphl"], hl), (fig["tp"], max(lh, hl))))


@pytest.mark.parametrize("corner", CORNERS)
def test_delays_match_a_hand_bench(rules, figs, corner, tmp_path):
    assert LIM["inverter"]["ramp_ps"] == 100 and rules.signoff("load_ff") == 10   # the hand bench's edges and load
    fig = figs[corner][0]
    h = hand("cmos_delay.sp", figs[corner][0]["netlist"], "cmos_inv", rules.corner(corner), {"A": "in", "Y": "out"}, tmp_path, ["lh", "hl"])
    assert not delays_disagree(fig, h["lh"], h["hl"]), (fig, h)
    for k in ("tplh", "tphl", "tp"):
        assert delays_disagree({**fig, k: fig[k] * 2}, h["lh"], h["hl"])
        assert delays_disagree({**fig, k: fig[k] / 2}, h["lh"], h["hl"])
    assert delays_disagree({**fig, "tplh": fig["tphl"], "tphl": fig["tplh"]}, h["lh"], h["hl"])   # rise/fall swap
    assert delays_disagree({**fig, "tp": min(fig["tplh"], fig["tphl"])}, h["lh"], h["hl"])        # best for worst


def levels_disagree(fig: dict, hi: float, lo: float) -> bool:
    return abs(fig["hi"] - hi) > TOL_LEVEL or abs(fig["lo"] - lo) > TOL_LEVEL


@pytest.mark.parametrize("corner", CORNERS)
def test_tie_levels_match_a_hand_bench(rules, figs, corner, tmp_path):
    assert LIM["tie"]["load_ua"] == 10                                      # the hand bench's load
    fig = figs[corner][1]
    h = hand("cmos_tie.sp", figs[corner][1]["netlist"], "tie", rules.corner(corner), {"HI": "hi", "LO": "lo"}, tmp_path, ["v(hi)", "v(lo)"])
    hi, lo = h["v(hi)"], h["v(lo)"]
    assert not levels_disagree(fig, hi, lo), (fig, h)
    assert levels_disagree({**fig, "lo": fig["lo"] * 2}, hi, lo) and levels_disagree({**fig, "lo": fig["lo"] / 2}, hi, lo)
    assert levels_disagree({**fig, "hi": fig["hi"] / 2}, hi, lo)
    assert levels_disagree({**fig, "hi": fig["lo"], "lo": fig["hi"]}, hi, lo)                      # swapped
    assert levels_disagree({**fig, "hi": fig["vpwr"]}, hi, lo) and levels_disagree({**fig, "lo": 0.0}, hi, lo)  # unloaded


def test_tie_limits_are_the_library_levels(rules):
    for c in CORNERS:
        assert rules.corner(c)["vpwr"] - LIM["tie"]["hi_drop_max_v"] == pytest.approx(rules.signoff("level_high"))
    assert LIM["tie"]["lo_max_v"] == rules.signoff("level_low")


MV, PS = 1e-3, 1e-12


@pytest.mark.parametrize("off,ok", [(-51, False), (-49, True), (0, True), (49, True), (51, False)])
def test_switching_point_window(off, ok):
    assert LIM["inverter"]["vm_window_v"] == 0.050
    assert (cmos.judge_switching_point({"vm": 0.9 + off * MV, "vpwr": 1.8}, LIM) == []) == ok


@pytest.mark.parametrize("edge", ["tplh", "tphl"])
@pytest.mark.parametrize("ps,ok", [(139.9, True), (140.0, True), (140.1, False)])
def test_delay_bound(edge, ps, ok):
    assert LIM["inverter"]["delay_max_ps"] == 140
    fig = {"tplh": 50 * PS, "tphl": 50 * PS, edge: ps * PS}
    assert (cmos.judge_delays(fig, LIM) == []) == ok


@pytest.mark.parametrize("hi,lo,ok", [(1.601, 0.099, True), (1.599, 0.099, False), (1.601, 0.101, False)])
def test_tie_levels_limits(hi, lo, ok):
    assert (cmos.judge_tie({"hi": hi, "lo": lo, "vpwr": 1.8, "load_ua": 10}, LIM) == []) == ok


def damaged(src: Path, out: Path, sub: tuple[str, str]) -> Path:
    text = src.read_text()
    assert sub[0] in text
    out.write_text(text.replace(sub[0], sub[1]))
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_half_strength_pull_up_fails(rules, corner, tmp_path):
    """The pfet at half width: switching point -83 / -65 mV off mid-rail, tplh 145 / 160 ps."""
    net = damaged(INV, tmp_path / "inv.spice", ("pfet_01v8 w=1.00", "pfet_01v8 w=0.50"))
    res = cmos.check_inverter(net, rules.corner(corner), tmp_path, rules.signoff("load_ff"), LIM)
    assert any("switching point" in f for f in res["failures"]), res
    assert any(f.startswith("tplh") for f in res["failures"]), res


@pytest.mark.parametrize("corner", CORNERS)
def test_tie_with_its_cross_wiring_cut_fails(rules, corner, tmp_path):
    """Each device's gate on its own drain instead of the other output: both levels fail."""
    net = damaged(TIE, tmp_path / "tie.spice", ("XMP HI LO VPWR", "XMP HI HI VPWR"))
    net.write_text(net.read_text().replace("XMN LO HI VGND", "XMN LO LO VGND"))
    res = cmos.check_tie(net, rules.corner(corner), tmp_path, LIM)
    assert len(res["failures"]) == 2, res


def test_bench_fails_loudly_on_a_dead_output(rules, tmp_path):
    """No pull-down: Y never falls, the tphl measurement fails, and the bench raises (ngspice exits 0)."""
    net = tmp_path / "inv.spice"
    net.write_text("\n".join(l for l in INV.read_text().splitlines() if not l.startswith("XMN")) + "\n")
    with pytest.raises(RuntimeError, match="ngspice failed|missing"):
        cmos.delays(net, rules.corner("tt"), tmp_path, 10, 100)


def test_bench_refuses_an_unknown_port(rules, tmp_path):
    net = damaged(INV, tmp_path / "inv.spice", (".subckt cmos_inv A Y", ".subckt cmos_inv A Y Z"))
    with pytest.raises(ValueError, match="Z"):
        cmos.switching_point(net, rules.corner("tt"), tmp_path)
