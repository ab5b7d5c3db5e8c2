"""Damaged copies of freshly drawn cells, each caught by the check named."""
import subprocess
import sys
from dataclasses import replace

import pytest

import damage
from serec import pins
from serec.signoff import flow
from serec.sim.bench import Bench
from serec.views.lef import lef


@pytest.mark.parametrize("cut", [damage.poly_spacing_cut, damage.met1_spacing_cut])
def test_spacing_cut_in_nand2_caught_by_both_drc_tools(draw, tap, cut, tmp_path):
    cv = draw("iecrl_nand2")
    gap = cut(cv)
    rule = "poly.2" if "poly" in cut.__name__ else "met1.2"
    res = flow.drc(cv, tap, tmp_path)
    for layout in ("row", "array"):
        magic, klayout = res[layout]["magic"], res[layout]["klayout"]
        assert any(f"({rule})" in k for k in magic), f"Magic missed a {gap} nm gap: {magic}"
        assert klayout.get(rule.replace("met1.", "m1."), 0) > 0, f"KLayout missed a {gap} nm gap: {klayout}"


def test_cross_coupling_cut_caught_by_lvs(buf, tmp_path):
    damage.cut_cross_coupling(buf)
    assert not flow.lvs(buf, tmp_path)["match"]


def test_cross_coupling_cut_caught_by_simulation(buf, rules, tmp_path):
    damage.cut_cross_coupling(buf)
    assert flow.simulate(buf, tmp_path, rules, corners=("tt",))[0]["failures"]


def test_xor2_inputs_swapped_caught_by_simulation(draw, rules, tmp_path):
    cv = draw("iecrl_xor2")
    damage.swap_inputs(cv, "A", "AB")
    s = flow.simulate(cv, tmp_path, rules, corners=("tt",))[0]
    assert len(s["failures"]) >= len(s["peaks"]), s["failures"]   # every peak is inverted


def test_nand2_inner_node_cut_caught_by_lvs(draw, tmp_path):
    cv = draw("iecrl_nand2")
    damage.cut_inner_node(cv, "NY_1", "NY_2")
    assert not flow.lvs(cv, tmp_path)["match"]


def test_nand2_inner_node_cut_caught_by_simulation(draw, rules, tmp_path):
    cv = draw("iecrl_nand2")
    damage.cut_inner_node(cv, "NY_1", "NY_2")
    s = flow.simulate(cv, tmp_path, rules, corners=("tt",))[0]
    # Y can no longer be pulled low: the A = B = 1 peaks fail, the others pass
    bad = {tuple(sorted(v.items())) for v, _ in s["peaks"] if any(str(v) in f for f in s["failures"])}
    assert bad == {(("A", 1), ("B", 1))}, s["failures"]


def test_nand2_only_contact_of_b_removed_caught_by_lvs(draw, tmp_path):
    cv = draw("iecrl_nand2")
    damage.remove_only_contact(cv, "B")
    assert not flow.lvs(cv, tmp_path)["match"]


def test_xor2_lef_pin_moved_off_its_shape(rules, tmp_path):
    views = tmp_path / "v"
    p = subprocess.run([sys.executable, "-m", "serec", "draw", "iecrl_xor2", "--out", str(views)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    bad = tmp_path / "moved.lef"
    bad.write_text(damage.move_lef_pin((views / "iecrl_xor2.lef").read_text(), "B", rules.grid))
    p = subprocess.run([sys.executable, "-m", "serec", "pins", "iecrl_xor2", "--views", str(views), "--lef", str(bad)],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "REJECT B: LEF rect" in p.stderr, p.stderr


def test_lef_pin_shrunk_caught_by_pins(rules, buf, tmp_path):
    bad = damage.shrink_lef_pin(lef(buf), "A", rules)
    pts = pins.access_points(rules, pins.parse_lef(bad)["iecrl_buf"])
    assert len(pts["A"]) == 1, pts["A"]
    assert any(v.startswith("A: 1 access point") for v in pins.verdict(pts))


def test_true_complement_on_one_track_caught_by_pins(rules, buf):
    moved = damage.pin_onto_partner_track(lef(buf), "YB", "Y")
    pts = pins.access_points(rules, pins.parse_lef(moved)["iecrl_buf"])
    assert any("Y/YB share" in v for v in pins.verdict(pts)), pins.verdict(pts)


def test_dff_cut_between_stages_caught_by_lvs(draw, tmp_path):
    cv = draw("iecrl_dff")
    damage.cut_between_stages(cv)
    assert not flow.lvs(cv, tmp_path)["match"]


def test_dff_cut_between_stages_caught_by_simulation(draw, rules, tmp_path):
    cv = draw("iecrl_dff")
    damage.cut_between_stages(cv)
    s = flow.simulate(cv, tmp_path, rules, corners=("tt",))[0]
    assert s["failures"], "a floating stage-2 gate went unseen"


def test_dff_clocks_swapped_caught_by_simulation(draw, rules, tmp_path):
    """PC's waveform on PC2 and PC2's on PC: stage 2 evaluates before stage 1."""
    b = Bench.from_rules(rules)
    swapped = replace(b, clocking={"PC": b.clocking["PC2"], "PC2": b.clocking["PC"]})
    s = flow.simulate(draw("iecrl_dff"), tmp_path, rules, corners=("tt",), b=swapped)[0]
    assert s["failures"], "swapped clocks went unseen"


def test_inverter_input_contact_removed_caught_by_lvs(draw, tmp_path):
    cv = draw("cmos_inv")
    damage.remove_only_contact(cv, "A")
    assert not flow.lvs(cv, tmp_path)["match"]
