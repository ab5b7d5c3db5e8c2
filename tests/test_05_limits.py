"""Every check with a limit: a case just past it on each side fails, one just inside passes."""
import pytest

import damage
from serec import pins
from serec.cells import TOPOLOGIES
from serec.signoff import flow
from serec.sim.bench import Bench, judge, judge_stored
from serec.views.lef import lef


@pytest.fixture
def bench(rules):
    b = Bench.from_rules(rules)
    assert (b.high_min, b.low_max) == (1.60, 0.10)
    return b


BUF = TOPOLOGIES["iecrl_buf"]


@pytest.mark.parametrize("a", [0, 1])
@pytest.mark.parametrize("high,low,ok", [
    (1.601, 0.099, True), (1.600, 0.100, True),       # just inside, and on the limits
    (1.599, 0.099, False), (1.601, 0.101, False),     # just past, each kind
])
def test_level_limits(bench, a, high, low, ok):
    levels = {"Y": high, "YB": low} if a else {"Y": low, "YB": high}
    assert (judge(BUF, {"A": a}, levels, bench) == []) == ok


@pytest.mark.parametrize("dv,ok", [(0.001, True), (0.0, True), (-0.001, False)])
@pytest.mark.parametrize("high", ["Q", "QB"])
def test_stored_level_limit(bench, dv, ok, high):
    """The flip-flop's stored high, on either output, against signoff.stored_min; the low output
    beside it is never taken for the stored level."""
    held = {"Q": 0.0, "QB": 0.0, high: bench.stored_min + dv}
    assert (judge_stored(held, bench) == []) == ok


def test_level_check_sees_a_swapped_edge(bench):
    """Right levels on the wrong rail: Y high while the model says Y = 0."""
    assert judge(BUF, {"A": 0}, {"Y": 1.79, "YB": 0.0}, bench)


def test_function_check_of_xor(bench):
    xor = TOPOLOGIES["iecrl_xor2"]
    good = {"Y": 0.0, "YB": 1.79}
    assert judge(xor, {"A": 1, "B": 1}, good, bench) == []
    assert judge(xor, {"A": 1, "B": 0}, good, bench)


def test_access_point_count_limit():
    one = {"A": [(230, 510)], "AB": [(1150, 510), (1150, 850)]}
    two = {"A": [(230, 510), (230, 850)], "AB": [(1150, 510), (1150, 850)]}
    assert pins.verdict(one) == ["A: 1 access point(s), needs 2"]
    assert pins.verdict(two) == []


def test_access_points_counted_from_a_lef(rules, buf):
    text = lef(buf)
    assert len(pins.access_points(rules, pins.parse_lef(text)["iecrl_buf"])["A"]) == 2
    shrunk = damage.shrink_lef_pin(text, "A", rules)
    assert len(pins.access_points(rules, pins.parse_lef(shrunk)["iecrl_buf"])["A"]) == 1


@pytest.mark.parametrize("counts,ok", [
    ({}, True), ({"poly.2": 0}, True), ({"poly.2": 1}, False), ({"a": 0, "b": 1}, False)])
def test_drc_count_limit(counts, ok):
    res = {"row": {"magic": {}, "klayout": counts}, "array": {"magic": {}, "klayout": {}}}
    assert flow.drc_clean(res) == ok


@pytest.mark.parametrize("by,caught", [(0, False), (5, True)])
def test_drc_tools_at_the_poly_spacing_limit(draw, tap, tmp_path, by, caught):
    """poly.2 exactly: both tools report 0; one grid step (5 nm) closer: both report at least 1."""
    cv = draw("iecrl_nand2")
    damage.poly_spacing_cut(cv, by=by)
    gds, top = flow.abutment_layouts(cv, tap, tmp_path)["row"]
    res = flow.run_drc(gds, top, tmp_path / "drc")
    magic = sum(n for k, n in res["magic"].items() if "(poly.2)" in k)
    klayout = res["klayout"].get("poly.2", 0)
    assert (magic >= 1, klayout >= 1) == (caught, caught), res
    if not caught:
        assert res == {"magic": {}, "klayout": {}}


@pytest.mark.parametrize("dx,ok", [(0, True), (5, False), (-5, False)])
def test_lef_on_shape_limit(rules, draw, tmp_path, dx, ok):
    cv = draw("iecrl_xor2")
    d = flow.drawn(cv, tmp_path)
    text = damage.move_lef_pin(lef(cv), "B", dx)
    bad = pins.lef_off_shape(pins.parse_lef(text)["iecrl_xor2"], pins.gds_pin_shapes(rules, d.gds, "iecrl_xor2"))
    assert (bad == []) == ok, bad


def test_lef_rect_just_inside_its_shape_passes(rules, draw, tmp_path):
    cv = draw("iecrl_xor2")
    d = flow.drawn(cv, tmp_path)
    g = rules.grid / 1e3
    text = damage._set_rect(lef(cv), damage._pin_rects(lef(cv), "B")[0],
                            lambda x0, y0, x1, y1: (x0 + g, y0 + g, x1 - g, y1 - g))
    assert pins.lef_off_shape(pins.parse_lef(text)["iecrl_xor2"], pins.gds_pin_shapes(rules, d.gds, "iecrl_xor2")) == []
