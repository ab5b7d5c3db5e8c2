"""Damaged copies of a freshly drawn iecrl_buf, each caught by the check named."""
import sys
import subprocess

import pytest

import damage
from serec import pins
from serec.signoff import flow
from serec.views.lef import lef


@pytest.mark.parametrize("cut", [damage.poly_spacing_cut, damage.met1_spacing_cut])
def test_spacing_cut_caught_by_both_drc_tools(buf, tap, cut, tmp_path):
    gap = cut(buf)
    rule = "poly.2" if "poly" in cut.__name__ else "met1.2"
    res = flow.drc(buf, tap, tmp_path)
    for layout in ("row", "array"):
        magic, klayout = res[layout]["magic"], res[layout]["klayout"]
        assert any(f"({rule})" in k for k in magic), f"Magic missed a {gap} nm gap: {magic}"
        kl_rule = rule.replace("met1.", "m1.")
        assert klayout.get(kl_rule, 0) > 0, f"KLayout missed a {gap} nm gap: {klayout}"


def test_cross_coupling_cut_caught_by_lvs(buf, tmp_path):
    damage.cut_cross_coupling(buf)
    res = flow.lvs(buf, tmp_path)
    assert not res["match"], res["final"]


def test_cross_coupling_cut_caught_by_simulation(buf, tmp_path):
    damage.cut_cross_coupling(buf)
    sims = flow.simulate(buf, tmp_path, corners=("tt",))
    assert sims[0]["failures"], sims[0]["peaks"]


def test_only_contact_removed_caught_by_lvs(buf, tmp_path):
    damage.remove_only_contact(buf, "A")
    res = flow.lvs(buf, tmp_path)
    assert not res["match"], res["final"]


def test_inputs_swapped_caught_by_simulation(buf, tmp_path):
    damage.swap_inputs(buf, "A", "AB")
    sims = flow.simulate(buf, tmp_path, corners=("tt",))
    assert sims[0]["failures"], sims[0]["peaks"]


def test_lef_pin_shrunk_caught_by_pins(rules, buf, tmp_path):
    bad = tmp_path / "iecrl_buf.lef"
    bad.write_text(damage.shrink_lef_pin(lef(buf), "A", rules))
    pts = pins.access_points(rules, pins.parse_lef(bad.read_text())["iecrl_buf"])
    assert len(pts["A"]) == 1, pts["A"]
    p = subprocess.run([sys.executable, "-m", "serec", "pins", "iecrl_buf", "--lef", str(bad)], capture_output=True, text=True)
    assert p.returncode != 0 and "REJECT A:" in p.stderr, p.stderr


def test_true_complement_on_one_track_caught_by_pins(rules, buf):
    """YB's port moved onto Y's column: the pair shares a track."""
    text = lef(buf)
    m = pins.parse_lef(text)["iecrl_buf"]
    y_x0, _, y_x1, _ = m.pins["Y"]["li1"][0]
    yb_x0, _, yb_x1, _ = m.pins["YB"]["li1"][0]
    moved = text.replace(f"RECT {yb_x0 / 1e3:.3f}", f"RECT {y_x0 / 1e3:.3f}", 1).replace(
        f" {yb_x1 / 1e3:.3f} 3.045", f" {y_x1 / 1e3:.3f} 3.045", 1)
    pts = pins.access_points(rules, pins.parse_lef(moved)["iecrl_buf"])
    assert any("Y/YB share" in v for v in pins.verdict(pts)), pins.verdict(pts)
