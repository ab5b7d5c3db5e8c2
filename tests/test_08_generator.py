"""The generator: topologies agree with their functions, layouts come from the topology and the
rule table alone, and drawing is deterministic."""
import pytest

from conftest import WITH_DEVICES
from serec.cells import CENTRAL, DRAW, TOPOLOGIES, logic
from serec.cells.netlist import IECRL_DFF, Topology, check, cmos, iecrl, iecrl_stage
from serec.layout.canvas import write_gds


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_networks_agree_with_the_function(name):
    assert check(TOPOLOGIES[name]) == []


def test_a_wrong_network_is_caught():
    bad = iecrl("bad_nand2", ("A", "AB", "B", "BB"), {"Y": "!(A & B)"},
                {"Y": ("S", "A", "B"), "YB": ("S", "AB", "BB")})     # AND-ed complements: wrong
    errs = check(bad)
    assert errs and all("YB" in e for e in errs)


def test_a_wrong_cmos_network_is_caught():
    bad = cmos("bad_nand2", ("A", "B"), {"Y": "!(A & B)"}, {"Y": ("S", "A", "B")}, {"Y": ("S", "A", "B")})
    errs = check(bad)       # the pull-up must be A, B in parallel
    assert errs and all("network of Y" in e for e in errs)


def test_a_wrong_flip_flop_stage_is_caught():
    s1, s2 = IECRL_DFF.stages
    bad2 = iecrl_stage({"Q": "M"}, {"Q": "M", "QB": "MB"}, "PC2", ("P3", "P4"))   # stage 2 inverts
    bad = Topology(**{**IECRL_DFF.__dict__, "stages": (s1, bad2)})
    errs = check(bad)
    assert errs and all("network of Q" in e for e in errs)


@pytest.mark.parametrize("expr,vec,want", [
    ("!(A & B)", {"A": 1, "B": 1}, 0), ("A ^ B", {"A": 1, "B": 0}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0), ("~A ^ B", {"A": 1, "B": 1}, 1)])
def test_logic_evaluator(expr, vec, want):
    assert logic.evaluate(expr, vec) == want


def test_logic_evaluator_refuses_unknown_names():
    with pytest.raises(ValueError):
        logic.evaluate("A & Q", {"A": 1})


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_devices_follow_the_topology(rules, name):
    """One gate per device of the topology, each on the net the topology gives it."""
    cv = DRAW[name](rules)
    topo = TOPOLOGIES[name]
    gates = {k[5:]: v for k, v in cv.tags.items() if k.startswith("gate:")}
    assert set(gates) == {d.name for d in topo.devices}
    for d in topo.devices:
        assert gates[d.name].net == d.g


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_drawing_is_deterministic(rules, name, tmp_path):
    from serec.cells import generator as gen
    a = DRAW[name](rules)
    gen._PLANS.clear()
    b = DRAW[name](rules)
    write_gds([a.to_gds_cell()], tmp_path / "a.gds")
    write_gds([b.to_gds_cell()], tmp_path / "b.gds")
    assert sorted(a.rects, key=repr) == sorted(b.rects, key=repr)


def test_gds_is_the_same_file_whenever_written(rules, tmp_path):
    """One drawing written twice, a second and more apart, is the same file byte for byte: the GDS
    carries serec's fixed time (canvas.GDS_TIME), not the clock's (gdstk's default)."""
    import time
    cell = DRAW["iecrl_buf"](rules).to_gds_cell()
    write_gds([cell], tmp_path / "a.gds")
    time.sleep(1.1)
    write_gds([cell], tmp_path / "b.gds")
    assert (tmp_path / "a.gds").read_bytes() == (tmp_path / "b.gds").read_bytes()


def test_cells_fit_the_row_and_the_site(rules):
    for name in CENTRAL:      # the other cells: tests/test_21_more_cells.py
        cv = DRAW[name](rules)
        assert cv.height == rules.t("row_height")
        assert cv.width % rules.t("site.width") == 0


def _shapes(cv):
    return sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist()))) for p in cv.to_gds_cell().polygons)


def test_the_plan_memo_draws_the_same_cell(rules, tmp_path, monkeypatch):
    """serec.cells.generator's plan memo: a drawing from the recorded candidate equals the searched
    one; a record naming a candidate that does not route (or one past MAX_TRIES), or a record of
    another table, falls back to the search and still draws the same cell."""
    import json
    from serec import rules as rulesmod
    from serec.cells import generator as gen
    monkeypatch.setenv(gen.PLAN_CACHE, str(tmp_path))
    gen._PLANS.clear()
    first = DRAW["iecrl_nand2"](rules)
    (memo,) = tmp_path.glob("iecrl_nand2_*.json")
    fi, pi, second = json.loads(memo.read_text())
    calls = []
    real = gen._try
    monkeypatch.setattr(gen, "_try", lambda *a: calls.append(a[2:]) or real(*a))
    for record in ([fi, pi, second], [0, 0, False], [fi, gen.MAX_TRIES, second]):
        memo.write_text(json.dumps(record))
        gen._PLANS.clear()
        calls.clear()
        assert _shapes(DRAW["iecrl_nand2"](rules)) == _shapes(first), record
        if record == [fi, pi, second]:
            assert len(calls) == 1                 # straight to the recorded candidate
        elif (fi, pi, second) != (0, 0, False):
            assert len(calls) > 1                  # a wrong record: the search ran
    other = rulesmod.Rules({**rules.data, "char": {**rules.data["char"], "steps": 251}})
    assert gen._memo_file(other, TOPOLOGIES["iecrl_nand2"], rules.sizes("iecrl_nand2")) != memo
