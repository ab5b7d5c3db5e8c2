"""`serec size`: bad input refused before anything is written, and the loop's front logic (dominance,
the front, what adds to it, the chosen point) against hand-made rows and the independent reading
of tests/frontcheck.py; each limit with a case just past it and one just inside."""
from __future__ import annotations

import frontcheck
import pytest
from conftest import one_line_error, serec

from serec import sizing
from serec.rules import RuleError

CORNERS = ("tt", "ss")
COST = ("energy", "delay", "area", "access")


def row(i, e=(10.0, 12.0), d=(170.0, 210.0), sites=13, access=2, feasible=1, high=1.78, low=0.001, **sizes):
    r = {"iterate": i, "wn": 0.42, "ln": 0.15, "wp": 0.42, "lp": 0.15, **sizes, "sites": sites, "access": access,
         "drc_magic": 0, "drc_klayout": 0, "lvs": "match", "feasible": feasible, "reason": ""}
    for c, ev, dv in zip(CORNERS, e, d):
        r.update({f"energy_{c}_fJ": ev, f"delay_{c}_ps": dv, f"worst_high_{c}": high, f"worst_low_{c}": low,
                  f"driven_high_{c}": high, f"driven_low_{c}": low})
    return r


def as_csv(rows):
    """The rows as the CSV reader hands them back (every value text)."""
    return [{k: str(v) for k, v in r.items()} for r in rows]


# -- bad input: one line, exit 1, nothing written ----------------------------------------------

@pytest.mark.parametrize("args,word", [
    (["iecrl_nosuch"], "iecrl_nosuch"),
    (["cmos_inv"], "cmos_inv"),
    (["iecrl_xor2", "--cost", "energy,speed"], "speed"),
    (["iecrl_xor2", "--corners", "tt,ff9"], "ff9"),
    (["iecrl_xor2", "--freq", "0"], "--freq"),
    (["iecrl_xor2", "--freq=-1e6"], "--freq"),
    (["iecrl_xor2", "--freq", "fast"], "--freq"),
    (["iecrl_xor2", "--iterations", "0"], "--iterations"),
    (["iecrl_xor2", "--iterations", "2.5"], "--iterations"),
    (["iecrl_xor2", "--jobs", "0"], "--jobs"),
    (["iecrl_xor2", "--pload", "lvt"], "lvt"),
])
def test_bad_arguments(tmp_path, args, word):
    out = tmp_path / "run"
    one_line_error(serec("size", *args, "--out", out), word)
    assert not out.exists()


def test_bad_sizes_files(tmp_path, rules):
    """A start file with an unknown key, or a value above its maximum, below its minimum or off
    its step: one line naming it; a file just inside each limit is taken."""
    box = rules.size_box("iecrl_xor2")
    lo, hi, step = box["wn"]
    cases = {"unknown": ({"wx": 0.42}, "wx"), "above": ({"wn": round(hi + step, 6)}, "wn"),
             "below": ({"wn": round(lo - step, 6)}, "wn"), "offstep": ({"wn": round(lo + step / 2, 6)}, "wn")}
    for name, (sizes, word) in cases.items():
        f = tmp_path / f"{name}.yaml"
        f.write_text("".join(f"{k}: {v}\n" for k, v in sizes.items()))
        out = tmp_path / f"run_{name}"
        one_line_error(serec("size", "iecrl_xor2", "--start", f, "--out", out), word)
        assert not out.exists()
    for v in (lo, hi):
        got = sizing.check(rules, "iecrl_xor2", CORNERS, 20e6, COST, "svt", 1, 1, {"wn": v})
        assert got["wn"] == v


def test_limits_just_inside(rules):
    """The smallest values the loop takes: one iterate, a stall of one, one job, any positive frequency."""
    assert sizing.check(rules, "iecrl_xor2", ("tt",), 1e-3, ("access",), "svt", 1, 1, None, 1)
    with pytest.raises(sizing.SizingError):
        sizing.check(rules, "iecrl_xor2", ("tt",), 0.0, ("access",), "svt", 1, 1, None, 1)
    with pytest.raises(sizing.SizingError):
        sizing.check(rules, "iecrl_xor2", ("tt",), 20e6, ("access",), "svt", 1, 0, None, 1)
    with pytest.raises(RuleError):
        sizing.check(rules, "iecrl_xor2", ("tt",), 20e6, ("access",), "svt", 1, 1, {"lp": 0.1}, 1)


def test_long_l_starts_20_percent_above_minimum(rules):
    lo = rules.size_box("iecrl_xor2")["lp"][0]
    assert rules.long_l() == pytest.approx(1.2 * lo) == pytest.approx(0.18)
    assert sizing.check(rules, "iecrl_xor2", CORNERS, 20e6, COST, "ll", 1, 1, None)["lp"] == pytest.approx(0.18)
    with pytest.raises(sizing.SizingError):
        sizing.check(rules, "iecrl_xor2", CORNERS, 20e6, COST, "ll", 1, 1, {"lp": 0.17})


# -- the front ----------------------------------------------------------------------------------

def test_dominance_senses():
    t = sizing.terms(row(0), CORNERS, COST)
    assert t == (12.0, 210.0, 13, 2)                      # worst corner of energy and delay
    for i, better in enumerate([(11.9, 210.0, 13, 2), (12.0, 209.9, 13, 2), (12.0, 210.0, 12, 2), (12.0, 210.0, 13, 3)]):
        assert sizing.dominates(better, t, COST), COST[i]
        assert not sizing.dominates(t, better, COST), COST[i]
    assert not sizing.dominates(t, t, COST)
    assert not sizing.dominates((11.0, 220.0, 13, 2), t, COST)     # one better, one worse


def test_front_and_what_adds_to_it():
    rows = [row(0), row(1, e=(9.0, 11.0)), row(2, d=(160.0, 200.0), e=(11.0, 13.0)),
            row(3, e=(9.0, 11.0), sites=14),                       # dominated by 1
            row(4, e=(5.0, 6.0), feasible=0),                      # infeasible, never on it
            row(5, e=(9.0, 11.0))]                                 # equal to 1: adds nothing
    fr = sizing.front(rows, CORNERS, COST)
    assert [r["iterate"] for r in fr] == [1, 2]
    assert [sizing.adds_to_front(r, rows[:i], CORNERS, COST) for i, r in enumerate(rows)] == \
        [True, True, True, False, False, False]
    assert sizing.choose(rows, rows[0], CORNERS, COST)["iterate"] == 1
    assert frontcheck.problems(as_csv(rows), as_csv(fr), COST, 1.6, 0.1) == []


def test_chosen_point_is_never_worse_than_the_start():
    """2 has the least energy but a worse lag than the start: 1 is chosen."""
    rows = [row(0), row(1, e=(11.0, 11.5)), row(2, e=(8.0, 9.0), d=(180.0, 220.0))]
    assert sizing.choose(rows, rows[0], CORNERS, COST)["iterate"] == 1
    rows[1]["energy_ss_fJ"] = 13.0                                  # now worse than the start
    assert sizing.choose(rows, rows[0], CORNERS, COST)["iterate"] == 0


def test_the_independent_reading_catches_a_bad_front():
    rows = [row(0), row(1, e=(9.0, 11.0)), row(2, d=(160.0, 200.0), e=(11.0, 13.0)), row(3, e=(9.0, 11.0), sites=14),
            row(4, e=(9.5, 10.0), d=(175.0, 215.0), high=1.599)]
    fr = sizing.front(rows, CORNERS, COST)
    # row 4's level is below level_high but its flag says feasible: the loop trusts the flag ...
    assert 4 in [r["iterate"] for r in fr]
    # ... the reading does not
    assert any("iterate 4" in p and "infeasible" in p for p in frontcheck.problems(as_csv(rows), as_csv(fr), COST, 1.6, 0.1))
    ok = [r for r in fr if r["iterate"] != 4]
    rows[4].update(worst_high_tt=1.6, worst_high_ss=1.6,            # just inside: feasible, on the front
                   driven_high_tt=1.6, driven_high_ss=1.6)
    assert frontcheck.problems(as_csv(rows), as_csv(sizing.front(rows, CORNERS, COST)), COST, 1.6, 0.1) == []
    rows[4].update(worst_high_tt=1.599, worst_high_ss=1.599)
    assert frontcheck.problems(as_csv(rows), as_csv(ok), COST, 1.6, 0.1) == []
    # the driven bench's levels alone, at one corner: just inside and just past each limit
    for key, v, bad in (("driven_high_ss", 1.6, False), ("driven_high_ss", 1.599, True),
                        ("driven_low_tt", 0.1, False), ("driven_low_tt", 0.1001, True)):
        one = [dict(r, **{key: v}) if r["iterate"] == 2 else r for r in rows]
        assert any("iterate 2" in p and "infeasible" in p
                   for p in frontcheck.problems(as_csv(one), as_csv(sizing.front(one, CORNERS, COST)), COST, 1.6, 0.1)) is bad
    # a dominated point left on the front
    assert any("dominated" in p for p in frontcheck.problems(as_csv(rows), as_csv(ok + [rows[3]]), COST, 1.6, 0.1))
    # a front point missing
    assert any("missing" in p for p in frontcheck.problems(as_csv(rows), as_csv(ok[:1]), COST, 1.6, 0.1))


def test_a_reversed_sense_is_caught(monkeypatch):
    """Two rows apart in one term only: the loop's front with that term's sense reversed keeps the
    wrong one, and the independent reading says so."""
    better = {"energy": {"e": (9.0, 11.0)}, "delay": {"d": (160.0, 200.0)}, "area": {"sites": 12}, "access": {"access": 3}}
    for term in COST:
        rows = [row(0), row(1, **better[term])]
        assert [r["iterate"] for r in sizing.front(rows, CORNERS, COST)] == [1]
        assert frontcheck.problems(as_csv(rows), as_csv(sizing.front(rows, CORNERS, COST)), COST, 1.6, 0.1) == []
        monkeypatch.setitem(sizing.TERMS, term, "max" if sizing.TERMS[term] == "min" else "min")
        bad = sizing.front(rows, CORNERS, COST)
        assert [r["iterate"] for r in bad] == [0], term
        assert frontcheck.problems(as_csv(rows), as_csv(bad), COST, 1.6, 0.1), term
        monkeypatch.undo()


def test_neighbours_stay_in_the_box(rules):
    box = rules.size_box("iecrl_xor2")
    start = {"wn": box["wn"][0], "ln": 0.15, "wp": box["wp"][0], "lp": box["lp"][0]}
    moves = {k: box[k][2] for k in sizing.FREE}
    got = sizing.neighbours(start, moves, box)
    assert sorted((k, s[k]) for s in got for k in sizing.FREE if s[k] != start[k]) == sorted(
        (k, round(box[k][0] + box[k][2], 6)) for k in sizing.FREE)
    top = {"wn": box["wn"][1], "ln": 0.15, "wp": box["wp"][1], "lp": box["lp"][1]}
    assert all(s[k] <= box[k][1] + 1e-9 for s in sizing.neighbours(top, moves, box) for k in sizing.FREE)


def test_apply_writes_the_table_entry(tmp_path, rules):
    from serec import rules as rulesmod
    table = tmp_path / "t.yaml"
    table.write_text(rulesmod.TABLE.read_text())
    sizes = {"wn": 0.84, "ln": 0.15, "wp": 0.63, "lp": 0.2}
    sizing.apply(table, "iecrl_xor2", sizes)
    r2 = rulesmod.load(table)
    assert r2.sizes("iecrl_xor2") == {"wn": 840, "ln": 150, "wp": 630, "lp": 200}
    assert r2.sizes("iecrl_nand2") == rules.sizes("iecrl_nand2")
    assert table.read_text().count("\n") == rulesmod.TABLE.read_text().count("\n")


def test_a_failing_tool_or_a_missed_level_makes_the_iterate_infeasible(tmp_path, rules):
    """One iterate of iecrl_buf at tt: with an extraction style Magic refuses, the tool's message is
    the reason; at 2 GHz the outputs miss level_high, and the reason says which; at 20 MHz it is
    feasible. Each time a row comes back and the loop could go on."""
    import copy
    sizes = {k: v / 1e3 for k, v in rules.sizes("iecrl_buf").items()}
    data = copy.deepcopy(rules.data)
    data["corners"]["tt"]["magic_ext"] = "ngspice(nosuch)"
    broken = type(rules)(data)
    row = sizing.evaluate(0, broken, "iecrl_buf", sizes, ("tt",), 20e6, tmp_path / "tool")
    assert row["feasible"] == 0 and row["reason"].startswith("sim tt:") and "nosuch" in row["reason"], row
    row = sizing.evaluate(1, rules, "iecrl_buf", sizes, ("tt",), 2e9, tmp_path / "fast")
    assert row["feasible"] == 0 and "high" in row["reason"], row
    # the driven bench cannot run at 2 GHz (its 0.5 ns input edges fill the valley): a reason too
    assert "tt driven bench: " in row["reason"] and "edge" in row["reason"], row
    assert row["drc_magic"] == 0 and row["lvs"] == "match"
    row = sizing.evaluate(2, rules, "iecrl_buf", sizes, ("tt",), 20e6, tmp_path / "ok")
    assert row["feasible"] == 1 and row["reason"] == "", row
