"""The Liberty files (serec char): OpenSTA reads both; OpenSTA on the cascade of the dff issue agrees
with the simulated cascade (reports/cascade.md) at every corner and frequency; the committed figures
equal a fresh characterization within tol.liberty_regen (CI regenerates); damaged copies are caught."""
import math
import re
from pathlib import Path

import pytest

from libregen import compare, regen_within
from serec.rules import REPO
from serec.signoff import charflow, sta
from serec.views import libparse
from serec.views.sdc import sdc

LIB = REPO / "lib"
CASES = Path(__file__).parent / "cases"
CASCADE = REPO / "reports" / "cascade.md"
# the cascade's ports: the outputs the bench reads are due at their clock's peak; the others only carry the load
OUTPUTS = {"q1": "PC2", "q1b": "PC2", "x": "PC", "xb": "PC", "q2": "PC2", "q2b": "PC2",
           "y1": None, "y1b": None, "n1": None, "n1b": None}
INPUTS = ["d", "db", "e", "eb", "f", "fb"]


def committed(rules, corner: str) -> Path:
    return LIB / rules.corner(corner)["liberty"]


def cascade_verdicts() -> dict[tuple[str, float], bool]:
    """(corner, MHz) -> every read right, from the committed cascade report's table."""
    text = CASCADE.read_text()
    head = re.search(r"^\| corner \|(.+)\| highest passing \|$", text, re.M).group(1)
    freqs = [float(f.split()[0]) for f in head.split("|")]
    out = {}
    for corner, cells in re.findall(r"^\| (tt|ss) \|((?: [^|]+ \|){%d}) [\d.]+ MHz \|$" % len(freqs), text, re.M):
        for f, v in zip(freqs, cells.split("|")):
            out[(corner, f)] = v.strip() == "ok"
    return out


def sta_at(rules, corner: str, lib: Path, freq_mhz: float, work: Path) -> dict:
    """OpenSTA on the cascade with the block SDC's rules: no path from its inputs (set in the
    valley) through an I-ECRL output (serec.views.sdc)."""
    from serec.block.design import gate_outputs
    from serec.views import structural
    gates = gate_outputs(structural.parse((CASES / "cascade_sta.v").read_text()))
    text = sdc(rules, corner, OUTPUTS, INPUTS, freq_mhz * 1e6, gates)
    return sta.run([lib], CASES / "cascade_sta.v", "cascade", text, work / f"{corner}_{freq_mhz:g}")


def test_sta_reads_both_libraries(rules, tmp_path):
    for corner in ("tt", "ss"):
        res = sta_at(rules, corner, committed(rules, corner), rules.signoff("pc_freq_mhz"), tmp_path)
        assert math.isfinite(res["setup"]) and math.isfinite(res["hold"])
        assert "iecrl_xor2" in res["report"] or "iecrl_nand2" in res["report"], res["report"]


def test_sta_wrapper_fails_on_a_broken_library(rules, tmp_path):
    """A Liberty OpenSTA cannot read, or a netlist cell it lacks, is an error, not a pass."""
    broken = tmp_path / "broken.lib"
    broken.write_text(committed(rules, "tt").read_text().replace("cell (iecrl_xor2)", "cell (iecrl_xor9)"))
    with pytest.raises(sta.StaError):
        sta_at(rules, "tt", broken, 20, tmp_path)
    cut = tmp_path / "cut.lib"
    cut.write_text(committed(rules, "tt").read_text()[:-200])
    with pytest.raises(sta.StaError):
        sta_at(rules, "tt", cut, 20, tmp_path / "cut")


def verdicts(rules, tmp_path, libs: dict[str, Path]) -> dict[tuple[str, float], tuple[bool, float, float]]:
    out = {}
    for corner, lib in libs.items():
        for f in rules.char("freqs_mhz"):
            res = sta_at(rules, corner, lib, f, tmp_path)
            out[(corner, float(f))] = (res["setup"] >= 0 and res["hold"] >= 0, res["setup"], res["hold"])
    return out


def test_sta_agrees_with_the_simulated_cascade(rules, tmp_path):
    """At each corner and frequency of the list, OpenSTA meets timing exactly where every read of
    the simulated cascade was right."""
    sim = cascade_verdicts()
    assert len(sim) == 2 * len(rules.char("freqs_mhz"))
    got = verdicts(rules, tmp_path, {c: committed(rules, c) for c in ("tt", "ss")})
    wrong = {k: (v, sim[k]) for k, v in got.items() if v[0] != sim[k]}
    assert not wrong, f"STA (meets, setup ns, hold ns) against the simulation: {wrong}"
    # both verdicts occur at each corner, so agreement is not a constant
    for corner in ("tt", "ss"):
        assert {v[0] for k, v in got.items() if k[0] == corner} == {True, False}


def test_sta_sees_a_slower_xor(rules, tmp_path):
    """The agreement is not blind: the XOR's through arcs twice as slow fail tt at 40 MHz, where
    the cascade passed."""
    text = committed(rules, "tt").read_text()
    cell = text[text.index("cell (iecrl_xor2)"):]
    cell = cell[:cell.index("\n  cell (")] if "\n  cell (" in cell else cell
    slow = _scale_through_arcs(cell, 2.0)
    lib = tmp_path / "slow.lib"
    lib.write_text(text.replace(cell, slow))
    res = sta_at(rules, "tt", lib, 40, tmp_path / "slow")
    assert res["setup"] < 0, res["report"]


def _scale_through_arcs(cell: str, k: float) -> str:
    """The cell's combinational cell_rise tables with every value times k (and at least +1 ns)."""
    out, pos = [], 0
    for m in re.finditer(r"timing_type : combinational;\s*cell_rise \(\w+\) \{\s*index_1 \([^)]*\);\s*"
                         r"(?:index_2 \([^)]*\);\s*)?values \(([^;]*)\);", cell):
        vals = m.group(1)
        new = re.sub(r"-?[\d.]+(?:e-?\d+)?", lambda v: f"{max(float(v.group()) * k, float(v.group()) + 1):.6g}", vals)
        out.append(cell[pos:m.start(1)] + new)
        pos = m.end(1)
    assert out, "no through arc found"
    return "".join(out) + cell[pos:]


# ---- regeneration: every committed figure against a fresh run

@pytest.fixture(scope="module")
def fresh(char_core):
    """Both corners characterized again (CI regenerates): the session's characterization of the
    central cells (conftest.char_core)."""
    return {c: v["liberty"] for c, v in char_core.items()}


def test_committed_liberty_holds_every_cell(rules):
    """One Liberty a corner for every cell serec draws: the central cells with devices, tap and
    fill (area and supplies), then the cells after them, in `serec char all`'s order."""
    for corner in ("tt", "ss"):
        cells = [c.arg for c in libparse.read(committed(rules, corner)).groups("cell")]
        assert cells == list(charflow.GROUPS["all"]), (corner, cells)


def test_committed_liberty_equals_a_fresh_run(rules, fresh):
    for corner, lib in fresh.items():
        bad = compare(committed(rules, corner), lib, rules)
        assert not bad, f"{corner}: {len(bad)} figures off, first {bad[:5]}"


def test_regen_gate_just_past_each_limit(rules):
    pct, ps = rules.char("regen_pct"), rules.char("regen_ps")
    want = 10.0                                      # ns: 1 % is 100 ps, above the 0.5 ps floor
    for sign in (1, -1):
        assert regen_within(want * (1 + sign * 0.0099), want, True, pct, ps)
        assert not regen_within(want * (1 + sign * 0.0101), want, True, pct, ps)
        small = 0.010                                # ns: 1 % is 0.1 ps, the 0.5 ps floor rules
        assert regen_within(small + sign * 0.00049, small, True, pct, ps)
        assert not regen_within(small + sign * 0.00051, small, True, pct, ps)
        assert regen_within(2.0 * (1 + sign * 0.0099), 2.0, False, pct, ps)       # pF, pJ, nW: 1 % only
        assert not regen_within(2.0 * (1 + sign * 0.0101), 2.0, False, pct, ps)
        assert not regen_within(0.010 + sign * 0.00049, 0.010, False, pct, ps)   # no floor for them


def test_regen_compare_catches_damaged_copies(rules, fresh, tmp_path):
    """Each damaged copy of the committed tt file differs from the fresh run."""
    from libdamage import DAMAGES
    text = committed(rules, "tt").read_text()
    for name, damage in DAMAGES.items():
        bad = tmp_path / f"{name}.lib"
        bad.write_text(damage(text))
        assert bad.read_text() != text, name
        assert compare(bad, fresh["tt"], rules), f"{name} not caught"


# -- the figures of the late points and of arcs over vectors ------------------------------------

@pytest.mark.parametrize("order", ["low first", "high first"])
def test_late_line_names_the_lowest_level_in_either_order(order):
    """A point late for several vectors: its line carries the lowest level at the read."""
    from serec.sim import char
    pts = [("A -> Y at 5 MHz, 40 fF", 0.20, 1.62), ("A -> Y at 5 MHz, 40 fF", 0.90, 1.62)]
    if order == "high first":
        pts.reverse()
    assert char.late_lines(pts) == ["A -> Y at 5 MHz, 40 fF: 0.200 V at its read, under 1.620 V"]
    assert char.late_lines([("S: wrong at 100 MHz with the input at its best", None, None)]) == \
        ["S: wrong at 100 MHz with the input at its best"]


@pytest.mark.parametrize("order", ["measured first", "unmeasured first"])
def test_worst_over_vectors_takes_the_largest_and_skips_an_unmeasured_figure(order):
    """An arc's figures over the vectors: the largest of each; a transition not measured (None, a
    load where the chain's rail does not reach the upper slew level) counts for nothing."""
    from serec.sim import char
    figs = [{"rise": 2e-9, "in_tr": 1e-9}, {"rise": 3e-9, "in_tr": None}]
    if order == "unmeasured first":
        figs.reverse()
    res = {}
    for f in figs:
        char._worst(res, "k", f)
    assert res["k"] == {"rise": 3e-9, "in_tr": 1e-9}
    res = {}
    char._worst(res, "k", {"rise": 1e-9, "in_tr": None})
    assert res["k"]["in_tr"] is None


def late_points(text: str) -> list[tuple[str, float]]:
    """(cell, MHz) of every late point the Liberty header lists (its 'Points no path can meet' block)."""
    m = re.search(r"Points no path can meet.*?\*/", text, re.S)
    assert m, "no late-point block in the header"
    out = []
    for ln in m.group(0).splitlines():
        hit = re.match(r"^ \*   (\w+): .*? at ([\d.]+) MHz", ln)
        if hit:
            out.append((hit.group(1), float(hit.group(2))))
    return out


def late_at_or_below(text: str, mhz: float) -> list[tuple[str, float]]:
    return [p for p in late_points(text) if p[1] <= mhz]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_no_point_is_late_at_the_sdc_period(rules, corner):
    """Every through and clock arc of every cell is met at sdc.pc_period (signoff.pc_freq_mhz) and
    below: no late point in the header at or under that frequency. A header with one such point
    added (just at it) is caught; one just above it is not."""
    mhz = rules.signoff("pc_freq_mhz")
    text = committed(rules, corner).read_text()
    assert late_points(text), "the header lists the late points above the SDC's frequency"
    assert late_at_or_below(text, mhz) == []
    block_end = text.index("\n */") + 1
    for f, caught in ((mhz, True), (40.0, False)):
        bad = text[:block_end] + f" *   iecrl_or2_4: A -> Y at {f:g} MHz, 40 fF: 1.000 V at its read, under 1.620 V\n" + text[block_end:]
        assert bool(late_at_or_below(bad, mhz)) is caught, f
