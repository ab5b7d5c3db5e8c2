"""Verilog views with specify blocks, written by serec.views.verilog from the Liberty (issue 7, item 3),
for every cell of the library (issue 15, item 1).

(a) iverilog -g2012 -gspecify compiles every view, alone (with and without USE_POWER_PINS) and all
    together, with no message but Icarus's note that it does not run timing checks; the ports are
    the topology's, in its order.
(b) a testbench per cell, written here from the Python functional model (serec.cells.logic over
    every input vector, counted up then down; the flip-flop's D_SEQUENCE of serec/sim/bench.py),
    drives the clocks as the SDC does (from the rule table's clocking: PC rising at 0 and falling at
    T/2, PC2 shifted by T/2, T = 1 / signoff.pc_freq_mhz = 50 ns), changes the inputs while the
    first stage's clock is 0, and reads each output just before its clock's falling edge (the
    flip-flop's Q at PC2's falling edge one cycle later); every read must agree with the model, at
    typical and at maximum delays. It also reads the outputs just before the clock rises again (they
    must have held while the inputs moved on) and drives each rail pair equal (the outputs must
    be x). Edges of two clocks at one instant come rising first, each in its own delta cycle (the
    order that would race a value through both stages of the flip-flop). And the rising-edge
    delays take effect: an output is still x just before its clock's rise plus the Liberty delay
    and right just after.
(c) the test reads the Liberty files and the Verilog and compares every specify number with its
    Liberty entry at the sign-off point, computed here on its own (min:typ:max = tt:tt:ss), both
    ways: nothing missing, nothing extra.
(d) Yosys reads each Liberty file (read_liberty -lib, then read_liberty, which also builds each
    cell's functions) with no warning and no error, and makes a module of each cell with the cell's
    pins as ports; OpenSTA reads each (read_liberty) with no warning and no error. The Liberty
    holds every cell of the library, the physical ones with area and pg pins and no timing.
(e) the committed views equal the regenerated ones.
The Liberty under test is the committed lib/; the reader's own tests read tests/cases/liberty_small.lib.
Each check is shown failing on a damaged copy. The writer's own refusals (a sign-off point off the
table, a missing corner, an unknown arc, a Liberty function that disagrees with the cell) and the
Liberty reader's errors (naming the line) are tested too.
"""
from __future__ import annotations

import copy
import math
import os
import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from serec import rules as rulesmod
from serec.cells import LIBRARY, MORE, TOPOLOGIES
from serec.cells import logic as logicmod
from serec.sim.bench import D_SEQUENCE, sequence
from serec.views import libparse as lp
from serec.views import verilog as vmod

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SMALL = CASES / "liberty_small.lib"
LIB_FILES = ("serec_tt_025C_1v80.lib", "serec_ss_100C_1v80.lib")     # SPEC: liberty.files

CELLS = tuple(LIBRARY)      # every cell: the Liberty holds them all, each has a view
PHYSICAL = tuple(c for c in CELLS if not TOPOLOGIES[c].inputs and not TOPOLOGIES[c].outputs)
LOGIC_CELLS = tuple(c for c in CELLS if c not in PHYSICAL)


def COMMITTED(cell: str) -> Path:
    return REPO / "verilog" / f"{cell}.v"

# tie: SPEC "tie (outputs HI, LO)"; the topology holds no logic for it.
CONSTANTS = {"tie": {"HI": "1", "LO": "0"}}
EPS = 0.001          # ns: reads this long before an edge (the views' time precision, 1 ps)
GAP = 0.01           # ns either side of a clock's rise plus its Liberty delay (test_edge_delays_take_effect)
from serec.block.rtlsim import IVERILOG_NOTE  # noqa: E402


# --- the Liberty pair and the views -----------------------------------------------------------------
@pytest.fixture(scope="module")
def libs() -> list[Path]:
    """[tt, ss]: the committed Liberty files."""
    return [REPO / "lib" / f for f in LIB_FILES]


@pytest.fixture(scope="module")
def parsed(libs) -> dict[str, lp.Group]:
    """corner -> library, read by the generic reader."""
    out = {}
    for p in libs:
        lib = lp.read(p)
        out[re.match(r"serec_([a-z]+)_", lib.arg).group(1)] = lib
    assert sorted(out) == ["ss", "tt"], out
    return out


@pytest.fixture(scope="module")
def views(libs, rules, tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("verilog")
    written = vmod.write_all(libs, d, rules=rules)       # the default: every cell of the library
    assert sorted(p.name for p in written) == sorted(f"{c}.v" for c in CELLS)
    return d


def holding_problems(lib: lp.Group) -> list[str]:
    """The library's cells are every cell of the library, once each; a physical cell has an area, pg
    pins and no timing group and no output (nothing a flow could time)."""
    names = [c.arg for c in lib.groups("cell")]
    out = []
    if set(names) != set(CELLS):
        out.append(f"{lib.arg}: cells {sorted(set(names) ^ set(CELLS))} differ from the library")
    out += [f"{lib.arg}: cell {n} twice" for n in sorted({n for n in names if names.count(n) > 1})]
    for c in lib.groups("cell"):
        if c.arg in PHYSICAL:
            if not c.has("area") or not c.groups("pg_pin"):
                out.append(f"{lib.arg}: physical cell {c.arg} without area or pg_pin")
            if any(p.groups("timing") or p.get("direction", "").strip() != "input" for p in c.groups("pin")):
                out.append(f"{lib.arg}: physical cell {c.arg} has timing or an output")
    return out


def test_liberty_holds_the_cells(parsed):
    for lib in parsed.values():
        assert holding_problems(lib) == []


def test_holding_check_fails_on_damaged_liberty(libs):
    text = Path(libs[0]).read_text()
    gone = re.sub(r"cell \(fill4\)", "cell (fill4_old)", text, count=1)
    assert gone != text and len(holding_problems(lp.parse(gone, "gone.lib"))) == 1
    k = text.index("cell (tap)")
    timed = text[:k] + text[k:].replace("{", "{\n    pin (PC) { direction : input; timing () { related_pin : \"PC2\"; } }", 1)
    assert holding_problems(lp.parse(timed, "timed.lib")) == [f"{lp.parse(text, 'x').arg}: physical cell tap has timing or an output"]


# --- (a) iverilog compiles every view -----------------------------------------------------------------
def iverilog(files, out: Path, top: str | None = None, defines=(), delays: str = "typ") -> list[str]:
    """Compile; problems: a non-zero exit or any message but the timing-check note."""
    cmd = ["iverilog", "-g2012", "-gspecify", f"-T{delays}", "-o", str(out)]
    cmd += [f"-D{d}" for d in defines] + (["-s", top] if top else []) + [str(f) for f in files]
    p = subprocess.run(cmd, capture_output=True, text=True)
    problems = [l for l in (p.stdout + p.stderr).splitlines() if l.strip() and not IVERILOG_NOTE.match(l)]
    if p.returncode != 0:
        problems.append(f"iverilog exit {p.returncode}")
    return problems


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)], ids=["signal", "power_pins"])
def test_view_compiles(views, cell, defines, tmp_path):
    assert iverilog([views / f"{cell}.v"], tmp_path / "a.vvp", top=cell, defines=defines) == []


def test_views_compile_together(views, tmp_path):
    files = sorted(views.glob("*.v"))
    assert len(files) == len(CELLS)
    assert iverilog(files, tmp_path / "all.vvp") == []


def test_compile_check_fails_on_damaged_views(views, tmp_path):
    good = (views / "iecrl_nand2.v").read_text()
    broken = tmp_path / "iecrl_nand2.v"
    broken.write_text(good.replace("endmodule", ""))
    assert any("exit" in p for p in iverilog([broken], tmp_path / "b.vvp", top="iecrl_nand2"))
    # a view without its timescale, read before one with: Icarus only warns, and that is a problem too
    notime = tmp_path / "cmos_inv.v"
    notime.write_text((views / "cmos_inv.v").read_text().replace(vmod.TIMESCALE, ""))
    got = iverilog([notime, views / "iecrl_nand2.v"], tmp_path / "c.vvp")
    assert got and not any("exit" in p for p in got), got


def ports(text: str) -> tuple[list[str], list[str], dict[str, str]]:
    """(signal ports, ports inside `ifdef USE_POWER_PINS, direction of each) of a view's module."""
    head = re.search(r"^module\s+\w+\s*\((.*?)\);", text, re.S | re.M).group(1)
    sig, power, inside = [], [], False
    for line in head.splitlines():
        s = line.strip()
        if s.startswith("`ifdef USE_POWER_PINS"):
            inside = True
        elif s.startswith("`endif"):
            inside = False
        else:
            (power if inside else sig).extend(w for w in re.split(r"[\s,]+", s) if w)
    dirs = dict((n, d) for d, n in re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", text, re.M))
    return sig, power, dirs


def port_problems(text: str, cell: str) -> list[str]:
    t = TOPOLOGIES[cell]
    sig, power, dirs = ports(text)
    out = []
    if re.search(r"^module\s+(\w+)", text, re.M).group(1) != cell:
        out.append(f"{cell}: module name")
    if sig != list(t.inputs + t.outputs + t.clocks):
        out.append(f"{cell}: signal ports {sig}, topology {list(t.inputs + t.outputs + t.clocks)}")
    if power != list(t.supplies):
        out.append(f"{cell}: power ports {power}, topology {list(t.supplies)}")
    want = {**{p: "input" for p in t.inputs + t.clocks}, **{p: "output" for p in t.outputs},
            **{p: "inout" for p in t.supplies}}
    if dirs != want:
        out.append(f"{cell}: directions {dirs}, want {want}")
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_ports_in_topology_order(views, cell):
    assert port_problems((views / f"{cell}.v").read_text(), cell) == []


def test_port_check_fails_on_damaged_views(views):
    text = (views / "iecrl_nand2.v").read_text()
    swapped = text.replace("module iecrl_nand2 (A, AB, B, BB,", "module iecrl_nand2 (AB, A, B, BB,")
    assert swapped != text and port_problems(swapped, "iecrl_nand2")
    out_of_ifdef = text.replace("`ifdef USE_POWER_PINS\n    , VPWR", "\n    , VPWR", 1)
    assert out_of_ifdef != text and port_problems(out_of_ifdef, "iecrl_nand2")
    wrong_dir = text.replace("    output YB;", "    input YB;")
    assert wrong_dir != text and port_problems(wrong_dir, "iecrl_nand2")


# --- (b) testbenches from the functional model ------------------------------------------------------
def _edges(w: dict, T: float, n: int) -> tuple[list[float], list[float]]:
    """SDC edges of a clock over n periods: rising at the start of each ramp, falling at its peak."""
    return ([(w["offset"] + k) * T for k in range(n)], [(w["offset"] + k + w["rise"] + w["high"]) * T for k in range(n)])


def _through_stages(t, o: str, edges: dict, start: float, which: int) -> float:
    """The edge (which: 0 rising, 1 falling) of o's stage for the data the first stage takes at its
    edge `start`: each later stage takes it at its own clock's first such edge after the stage
    before (iecrl_dff's Q at PC2's after PC's; iecrl_dffpc's at PC's after that)."""
    at = start
    last = t.stages.index(t.stage_of(o)) if t.stages else 0
    for st in t.stages[1:last + 1]:
        at = min(x for x in edges[st.clock][which] if x > at + 1e-9)
    return at


def _expect(cell: str, vec: dict) -> dict[str, str]:
    """Each output's value for the vector by the Python model ('x' for a non-complementary pair)."""
    t = TOPOLOGIES[cell]
    if cell in CONSTANTS:
        return dict(CONSTANTS[cell])
    if vec.get("_x"):
        return {o: "x" for o in t.outputs}
    out = {}
    for y, e in t.logic.items():
        v = logicmod.evaluate(e, vec)
        out[y] = str(v)
        if y + "B" in t.outputs:
            out[y + "B"] = str(1 - v)
    return out


def bench(cell: str, r) -> tuple[str, list[tuple[str, int, dict, dict]]]:
    """(testbench text, reads): each read is (kind, vector number, vector, expected outputs); kind
    P is the read before the output clock's falling edge, H the read just before it rises again.
    Edges of two clocks at one instant (PC rising at PC2's peak) come rising first, each in its
    own delta cycle: the order that would let a value race through both stages of the flip-flop."""
    t = TOPOLOGIES[cell]
    T = 1000.0 / r.signoff("pc_freq_mhz")
    clocked = [s.clock for s in t.stages if s.clock]
    first = clocked[0] if clocked else "PC"          # static CMOS: inputs on PC's grid
    vecs = [dict(v) for v in sequence(t)] if t.inputs else [{} for _ in range(3)]
    if clocked:     # each rail pair driven equal (both 1, then both 0): the outputs must be x
        for p in t.true_inputs:
            for both in (1, 0):
                vecs.append({**{q: 0 for q in t.true_inputs}, p: both, "_x": True, "_both": p})
    n = len(vecs) + 4
    edges = {c: _edges(r.clock(c), T, n) for c in t.clocks}
    ev: list[tuple[float, int, str]] = []
    for c, (rises, falls) in edges.items():
        ev += [(x, 0, f"{c} = 1;") for x in rises] + [(x, 1, f"{c} = 0;") for x in falls]
    reads = []
    fr, ff = edges[first]
    fmt = " ".join("%b" for _ in t.outputs)
    for i, vec in enumerate(vecs):
        if t.inputs:
            apply = (ff[i] + fr[i + 1]) / 2          # the middle of the first clock's low phase
            sets = []
            for p in t.true_inputs:
                v = vec[p]
                vb = v if vec.get("_both") == p else 1 - v
                sets.append(f"{p} = 1'b{v};")
                if p + "B" in t.inputs:
                    sets.append(f"{p}B = 1'b{vb};")
            ev.append((apply, 2, " ".join(sets)))
        want = _expect(cell, vec)
        done = ff[i + 1]                              # the first stage's peak of the vector's cycle
        for kind in ("P", "H"):
            times = {}
            for o in t.outputs:
                oc = t.stage_of(o).clock or first
                fall = _through_stages(t, o, edges, done, 1)
                times[o] = fall if kind == "P" else min(x for x in edges[oc][0] if x > fall)
            if kind == "H" and not clocked:
                continue                              # static CMOS follows its inputs: nothing held
            at = min(times.values()) - EPS
            assert all(abs(x - EPS - at) < 1e-9 for x in times.values()), times
            ev.append((at, 3, f'$display("{kind} {i} {fmt}", {", ".join(t.outputs)});'))
            reads.append((kind, i, vec, want))
    ev.sort(key=lambda e: (e[0], e[1]))
    regs = list(t.inputs) + list(t.clocks)
    lines = [vmod.TIMESCALE, "module tb;"]
    lines += [f"    reg {p} = 1'b0;" for p in regs]
    lines += [f"    wire {o};" for o in t.outputs]
    lines.append(f"    {cell} dut ({', '.join(f'.{p}({p})' for p in t.inputs + t.outputs + t.clocks)});")
    lines.append("    initial begin")
    now = 0.0
    for k, (at, _, stmt) in enumerate(ev):
        if at > now + 1e-12:
            lines.append(f"        #{at - now:.6f};")
            now = at
        elif k:
            lines.append("        #0;")       # same time: yield, so the views see the edges one by one
        lines.append(f"        {stmt}")
    lines += ["        #1 $finish;", "    end", "endmodule", ""]
    return "\n".join(lines), reads


def function_problems(view: Path, cell: str, r, workdir: Path, delays: str = "typ") -> list[str]:
    """Every read of the cell's testbench that disagrees with the Python model (empty: all agree)."""
    text, reads = bench(cell, r)
    tb = workdir / f"tb_{cell}.v"
    tb.write_text(text)
    vvp = workdir / f"tb_{cell}_{delays}.vvp"
    problems = iverilog([view, tb], vvp, top="tb", delays=delays)
    if problems:
        return problems
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    got = [l.split() for l in p.stdout.splitlines() if re.match(r"^[PH] \d+ ", l)]
    t = TOPOLOGIES[cell]
    if p.returncode != 0 or len(got) != len(reads):
        return [f"{cell}: vvp exit {p.returncode}, {len(got)} reads of {len(reads)}: {p.stdout[-500:]} {p.stderr[-500:]}"]
    out = []
    for (kind, i, vec, want), line in zip(reads, got):
        assert line[:2] == [kind, str(i)], (line, kind, i)
        for o, v in zip(t.outputs, line[2:]):
            if v.lower() != want[o]:
                shown = {k: v for k, v in vec.items() if not k.startswith("_")}
                what = f" with {vec['_both']}/{vec['_both']}B equal" if vec.get("_x") else ""
                out.append(f"{cell} ({delays}) vector {i} {shown}{what}: {o} = {v} at the "
                           f"{'peak' if kind == 'P' else 'end of the low phase'}, the model says {want[o]}")
    return out


@pytest.mark.parametrize("delays", ["typ", "max"])
@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_view_agrees_with_the_model(views, rules, cell, delays, tmp_path):
    assert function_problems(views / f"{cell}.v", cell, rules, tmp_path, delays) == []


def test_bench_reads_every_vector(rules):
    """The benches read what the brief asks: every vector of a gate (twice: counted up and down),
    the flip-flop's whole D sequence, each twice (peak and held), plus the x cases."""
    _, reads = bench("iecrl_nand2", rules)
    normal = [r for r in reads if not r[2].get("_x")]
    assert len(normal) == 2 * 2 * 4 and {tuple(sorted(r[2].items())) for r in normal} == \
        {tuple(sorted(v.items())) for v in logicmod.vectors(("A", "B"))}
    _, reads = bench("iecrl_mux2", rules)
    normal = [r for r in reads if not r[2].get("_x")]
    assert len(normal) == 2 * 2 * 8 and {tuple(sorted(r[2].items())) for r in normal} == \
        {tuple(sorted(v.items())) for v in logicmod.vectors(("A0", "A1", "S"))}
    assert len([r for r in reads if r[2].get("_x")]) == 2 * 2 * 3      # each of 3 pairs both 1, both 0
    _, reads = bench("iecrl_dff", rules)
    assert "".join(str(r[2]["D"]) for r in reads if r[0] == "P" and not r[2].get("_x")) == D_SEQUENCE


DAMAGES = [
    # (cell, what, old, new, what the failures must say)
    ("iecrl_nand2", "Y and YB exchanged", "    assign Y = Y_r;\n    assign YB = YB_r;",
     "    assign Y = YB_r;\n    assign YB = Y_r;", "at the peak"),
    ("iecrl_nand2", "function NAND made NOR", "? (!(A & B))", "? (!(A | B))", "{'A': 0, 'B': 1}"),
    ("iecrl_nand2", "transparent while PC is 0", "if (PC === 1'b1)", "if (1'b1)", "end of the low phase"),
    ("iecrl_nand2", "no rail check", "((A ^ AB) & (B ^ BB)) === 1'b1 ?", "1'b1 ?", "equal"),
    ("iecrl_dff", "stage 2 on PC", "if (PC2 === 1'b1)", "if (PC === 1'b1)", "end of the low phase"),
    ("iecrl_dff", "stage 1 on PC2", "if (PC === 1'b1)", "if (PC2 === 1'b1)", "at the peak"),
    ("iecrl_dff", "blocking stage outputs", "<=", "=", "end of the low phase"),
    ("cmos_inv", "Y = A", "assign Y = !A;", "assign Y = A;", "at the peak"),
    ("tie", "HI and LO exchanged", "assign HI = 1'b1;\n    assign LO = 1'b0;",
     "assign HI = 1'b0;\n    assign LO = 1'b1;", "HI = 0"),
    ("iecrl_mux2", "S and A1 swapped", "? ((S & A1) | (!S & A0))", "? ((A1 & S) | (!A1 & A0))", "{'A0': 1, 'A1': 0, 'S': 1}"),
    ("iecrl_mux2_4_ll", "no check of the S pair", "((S ^ SB) & (A1 ^ A1B) & (A0 ^ A0B)) === 1'b1 ?",
     "((A1 ^ A1B) & (A0 ^ A0B)) === 1'b1 ?", "with S/SB equal"),
    ("iecrl_or2_2_hvt", "OR made AND", "? (A | B)", "? (A & B)", "{'A': 0, 'B': 1}"),
    ("n2n2p_nand2", "Y and YB exchanged", "    assign Y = Y_r;\n    assign YB = YB_r;",
     "    assign Y = YB_r;\n    assign YB = Y_r;", "at the peak"),
]


@pytest.mark.parametrize("cell,what,old,new,says", DAMAGES, ids=[f"{d[0]}-{d[1]}" for d in DAMAGES])
def test_bench_fails_on_a_damaged_view(views, rules, tmp_path, cell, what, old, new, says):
    text = (views / f"{cell}.v").read_text()
    assert old in text, (cell, old)
    bad = tmp_path / f"{cell}.v"
    bad.write_text(text.replace(old, new))
    got = function_problems(bad, cell, rules, tmp_path)
    assert got and any(says in g for g in got), (what, got)


def edge_delay_problems(view: Path, cell: str, libs: dict[str, lp.Group], r, workdir: Path, delays: str) -> list[str]:
    """The rising-edge delays take effect in simulation: from a start at x, one valid vector applied
    in the first valley; each output must still be x `GAP` ns before its clock's rise plus the
    Liberty's delay at the sign-off point (typ: tt, max: ss), and hold the model's value `GAP` ns
    after."""
    t = TOPOLOGIES[cell]
    T = 1000.0 / r.signoff("pc_freq_mhz")
    entries = liberty_entries(cell, libs, r)
    edge = {k[2]: k[1] for k in entries if k[0] == "edge"}
    first = t.stages[0].clock
    vec = {p: 1 for p in t.true_inputs}
    want = _expect(cell, vec)
    fr, ff = _edges(r.clock(first), T, 4)
    apply = (ff[0] + fr[1]) / 2
    sets = " ".join(f"{p} = 1'b1; {p}B = 1'b0;" for p in t.true_inputs)
    ev = [(apply, 2, sets)]
    for c in t.clocks:      # edges at one instant: rising first, each in its own delta cycle
        rises, falls = _edges(r.clock(c), T, 4)
        ev += [(x, 0, f"{c} = 1;") for x in rises] + [(x, 1, f"{c} = 0;") for x in falls]
    reads = []
    for o in t.outputs:
        if o not in edge:
            return [f"{cell}: no rising-edge path to {o}"]
        rise = _through_stages(t, o, {c: _edges(r.clock(c), T, 4) for c in t.clocks}, fr[1], 0)
        d = entries[("edge", edge[o], o)][0][{"typ": "tt", "max": "ss"}[delays]]
        for dt, v in ((-GAP, "x"), (GAP, want[o])):
            reads.append((rise + d + dt, o, v))
    ev += [(at, 3, f'$display("R {o} %b", {o});') for at, o, _ in reads]
    ev.sort(key=lambda e: (e[0], e[1]))
    lines = [vmod.TIMESCALE, "module tb;"] + [f"    reg {p} = 1'b0;" for p in t.inputs + t.clocks]
    lines += [f"    wire {o};" for o in t.outputs]
    lines += [f"    {cell} dut ({', '.join(f'.{p}({p})' for p in t.inputs + t.outputs + t.clocks)});", "    initial begin"]
    now = 0.0
    for at, _, stmt in ev:
        lines.append(f"        #{at - now:.6f} {stmt}")
        now = at
    lines += ["        #1 $finish;", "    end", "endmodule", ""]
    tb = workdir / f"tbd_{cell}.v"
    tb.write_text("\n".join(lines))
    vvp = workdir / f"tbd_{cell}_{delays}.vvp"
    problems = iverilog([view, tb], vvp, top="tb", delays=delays)
    if problems:
        return problems
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    got = [l.split() for l in p.stdout.splitlines() if l.startswith("R ")]
    if len(got) != len(reads):
        return [f"{cell}: {len(got)} reads of {len(reads)}"]
    return [f"{cell} ({delays}): {o} = {g[2]} at {at:.3f} ns, expected {v}"
            for (at, o, v), g in zip(sorted(reads), got) if g[2].lower() != v]



@pytest.mark.parametrize("delays", ["typ", "max"])
@pytest.mark.parametrize("cell", [c for c in LOGIC_CELLS if any(s.clock for s in TOPOLOGIES[c].stages)])
def test_edge_delays_take_effect(views, parsed, rules, cell, delays, tmp_path):
    assert edge_delay_problems(views / f"{cell}.v", cell, parsed, rules, tmp_path, delays) == []


def test_edge_delay_check_fails_without_the_delay(views, parsed, rules, tmp_path):
    """The same view with its rising-edge delays halved: the outputs come too early."""
    text = (views / "iecrl_nand2.v").read_text()
    bad = tmp_path / "iecrl_nand2.v"
    bad.write_text(re.sub(r"(\(posedge PC => \(\w+ : .*\)\) = \()([^)]*)\)",
                          lambda m: m.group(1) + ":".join(str(float(x) / 2) for x in m.group(2).split(":")) + ")", text))
    assert bad.read_text() != text
    got = edge_delay_problems(bad, "iecrl_nand2", parsed, rules, tmp_path, "typ")
    assert got and all("expected x" in g for g in got), got


# --- (c) every specify number against its Liberty entry ----------------------------------------------
SPEC_PATH = re.compile(r"^\s*\((?:(posedge)\s+)?(\w+)\s*(=>|-=>|\*>)\s*\(?\s*(\w+)\b.*?\)\s*=\s*\(([^()]*)\)\s*;\s*$")
SPEC_CHECK = re.compile(r"^\s*\$setuphold\(\s*posedge\s+(\w+)\s*,\s*(\w+)\s*,\s*([^,]+?)\s*,\s*([^,]+?)\s*\)\s*;\s*$")


def specify_entries(text: str) -> tuple[dict, list[str]]:
    """key -> list of (min, typ, max) per number, from the view's specify block; and bad lines."""
    m = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.S | re.M)
    entries, bad = {}, []
    if not m:
        return entries, bad

    def mtm(s):
        parts = s.split(":")
        return tuple(float(x) for x in parts) if len(parts) == 3 else None
    for line in m.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        p, c = SPEC_PATH.match(line), SPEC_CHECK.match(line)
        if p:
            edge, src, op, dst, nums = p.groups()
            key = ("edge" if edge else f"comb{op}", src, dst)
            vals = [mtm(x.strip()) for x in nums.split(",")]
        elif c:
            key = ("setuphold", c.group(1), c.group(2))
            vals = [mtm(c.group(3)), mtm(c.group(4))]
        else:
            bad.append(line.strip())
            continue
        if key in entries or None in vals:
            bad.append(line.strip())
        entries[key] = vals
    return entries, bad


def _point(words, x: float, what: str) -> int:
    """Position of x in an index printed as `words`: the entry x rounds to at the printed digits."""
    def decimals(w):
        m = re.fullmatch(r"-?\d*\.?(\d*)", w)
        return len(m.group(1)) if m else 12
    hits = [k for k, w in enumerate(words) if round(x, decimals(w)) == float(w)]
    assert len(hits) == 1, f"{what}: {x} is not one point of ({', '.join(words)})"
    return hits[0]


def liberty_entries(cell: str, libs: dict[str, lp.Group], r) -> dict:
    """key -> list of {corner: value} per number, from the Liberty at the sign-off point, as the
    issue defines it (computed here, apart from the writer)."""
    t = TOPOLOGIES[cell]
    f = r.signoff("pc_freq_mhz")
    out: dict = {}
    for corner, lib in libs.items():
        assert lib.get("time_unit") == "1ns" and [a.strip() for a in lib.complex("capacitive_load_unit")] == ["1", "pf"]
        lo, hi = float(lib.get("slew_lower_threshold_pct_rise")), float(lib.get("slew_upper_threshold_pct_rise"))

        def transition(clock):
            return (hi - lo) / 100 * r.clock(clock)["rise"] * 1000.0 / f
        cg = lib.group("cell", cell)
        # I-ECRL cells: tables on the power clock's transition; static CMOS: on the input's
        iecrl = any(s.clock for s in t.stages)
        load = r.signoff("load_ff") / 1000.0
        checks: dict = {}
        for pin in cg.groups("pin"):
            for arc in pin.groups("timing"):
                tt, rel = arc.get("timing_type"), arc.get("related_pin")
                if tt in ("falling_edge", "setup_falling"):
                    continue
                x1 = transition(rel if rel in t.clocks else t.stages[0].clock) if iecrl else \
                    r.char("cmos_signoff_slew_ns")

                def val(name):
                    tg = arc.group(name)
                    tab = lp.table(tg)
                    if iecrl and rel not in t.clocks and tg.has("index_1"):
                        # its own index: the input rail's transition per frequency, rising: falling frequency
                        freqs = sorted(r.char("freqs_mhz"), reverse=True)
                        assert len(tab.index_1) == len(freqs) and list(tab.index_1) == sorted(tab.index_1)
                        i = freqs.index(f)
                    else:
                        i = _point(tab.text_index_1, x1, f"{cell} {pin.arg} {tt} {name} index_1")
                    j = _point(tab.text_index_2, load, f"{cell} {pin.arg} {tt} {name} index_2") if tab.index_2 else 0
                    return float(tab.text_rows[i][j])
                if tt == "rising_edge":
                    key, vals = ("edge", rel, pin.arg), [val("cell_rise")]
                elif tt == "combinational":
                    op = {"positive_unate": "=>", "negative_unate": "-=>"}.get(arc.get("timing_sense", ""), "*>")
                    names = ["cell_rise"] + (["cell_fall"] if arc.groups("cell_fall") else [])
                    key, vals = (f"comb{op}", rel, pin.arg), [val(n) for n in names]
                elif tt in ("setup_rising", "hold_rising"):
                    name = "rise_constraint" if arc.groups("rise_constraint") else "fall_constraint"
                    checks.setdefault(("setuphold", rel, pin.arg), {})[tt] = val(name)
                    continue
                else:
                    raise AssertionError(f"{cell}: timing_type {tt} unknown to the test")
                slot = out.setdefault(key, [dict() for _ in vals])
                for k, v in enumerate(vals):
                    slot[k][corner] = v
        for key, d in checks.items():
            slot = out.setdefault(key, [dict(), dict()])
            slot[0][corner], slot[1][corner] = d["setup_rising"], d["hold_rising"]
    return out


def specify_problems(text: str, cell: str, libs: dict[str, lp.Group], r) -> list[str]:
    got, bad = specify_entries(text)
    want = liberty_entries(cell, libs, r)
    out = [f"{cell}: specify line not understood: {b}" for b in bad]
    for key in sorted(set(want) | set(got)):
        if key not in got:
            out.append(f"{cell}: {key} is in the Liberty but not in the specify block")
            continue
        if key not in want:
            out.append(f"{cell}: {key} is in the specify block but not in the Liberty")
            continue
        if len(got[key]) != len(want[key]):
            out.append(f"{cell}: {key} has {len(got[key])} delays, the Liberty {len(want[key])}")
            continue
        for k, (g, w) in enumerate(zip(got[key], want[key])):
            lib3 = (w["tt"], w["tt"], w["ss"])
            if not all(math.isclose(a, b, rel_tol=1e-12, abs_tol=1e-15) for a, b in zip(g, lib3)):
                out.append(f"{cell}: {key} number {k}: specify {g}, Liberty (tt:tt:ss) {lib3}")
    return out


@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_specify_equals_liberty(views, parsed, rules, cell):
    text = (views / f"{cell}.v").read_text()
    assert specify_problems(text, cell, parsed, rules) == []


def test_specify_covers_the_arcs(views, parsed, rules):
    """The comparison is not empty: every I-ECRL gate carries edge, through and setup/hold entries
    (an edge to each output, a check on each input rail), the flip-flop edge and setup/hold, the
    inverter one arc with rise and fall."""
    entries = {c: liberty_entries(c, parsed, rules) for c in LOGIC_CELLS}
    kinds = {c: {k[0] for k in e} for c, e in entries.items()}
    gates = [c for c in LOGIC_CELLS if TOPOLOGIES[c].stages[0].clock and not TOPOLOGIES[c].sequential]
    assert set(MORE) < set(gates)
    for c in gates:
        t = TOPOLOGIES[c]
        assert kinds[c] == {"edge", "comb=>", "setuphold"}, c
        assert {k[2] for k in entries[c] if k[0] == "edge"} == set(t.outputs), c
        assert {k[2] for k in entries[c] if k[0] == "setuphold"} == set(t.inputs), c
    assert kinds["iecrl_dff"] == {"edge", "setuphold"}
    assert kinds["cmos_inv"] == {"comb-=>"}
    assert kinds["tie"] == set()


def _arc(lib: lp.Group, cell: str, tt: str, name: str, nth: int) -> tuple[str, str, lp.Group]:
    """(pin, related pin, table) of the nth timing group of type `tt` with a table `name` in the cell."""
    found = [(pin.arg, a.get("related_pin"), a.group(name)) for pin in lib.group("cell", cell).groups("pin")
             for a in pin.groups("timing") if a.get("timing_type") == tt and a.groups(name)]
    assert len(found) > nth, (cell, tt, name, len(found))
    return found[nth]


def scale_entry(path: Path, group: lp.Group, i: int, j: int, factor: Decimal) -> str:
    """The Liberty text with entry [i][j] of the table `group` multiplied by `factor` (a 1-D table
    prints its column as one string)."""
    if not lp.table(group).index_2:
        i, j = 0, i
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    start = sum(len(l) for l in lines[: group.attributes("values")[0].line - 1])
    m = re.compile(r"values\s*\(").search(text, start)
    pos = m.end()
    strings = list(re.finditer(r'"([^"]*)"', text[pos:]))
    s = strings[i]
    words = list(re.finditer(r"[^,\s]+", s.group(1)))
    w = words[j]
    a = pos + s.start(1) + w.start()
    b = pos + s.start(1) + w.end()
    return text[:a] + format(Decimal(w.group()) * factor, "f") + text[b:]


HALVED = [
    # (corner, cell, timing_type, table, which of the cell's arcs of that type)
    ("tt", "iecrl_nand2", "rising_edge", "cell_rise", 0),
    ("ss", "iecrl_nand2", "rising_edge", "cell_rise", 1),
    ("tt", "iecrl_nand2", "combinational", "cell_rise", 0),
    ("ss", "iecrl_nand2", "combinational", "cell_rise", 3),
    ("tt", "iecrl_nand2", "hold_rising", "fall_constraint", 2),
    ("ss", "iecrl_nand2", "setup_rising", "rise_constraint", 0),
    ("tt", "iecrl_dff", "rising_edge", "cell_rise", 0),
    ("ss", "iecrl_dff", "hold_rising", "fall_constraint", 1),
    ("tt", "cmos_inv", "combinational", "cell_rise", 0),
    ("ss", "cmos_inv", "combinational", "cell_fall", 0),
    ("tt", "iecrl_mux2", "rising_edge", "cell_rise", 1),
    ("ss", "iecrl_mux2_4_hvt", "combinational", "cell_rise", 5),
    ("tt", "iecrl_mux2_2_ll", "setup_rising", "rise_constraint", 4),
    ("ss", "iecrl_or2_4", "hold_rising", "fall_constraint", 3),
    ("tt", "n2n2p_nand2", "combinational", "cell_rise", 2),
]


@pytest.mark.parametrize("corner,cell,tt,name,nth", HALVED, ids=[f"{h[0]}-{h[1]}-{h[2]}-{h[3]}-{h[4]}" for h in HALVED])
def test_halved_liberty_delay_is_caught(views, libs, parsed, rules, tmp_path, corner, cell, tt, name, nth):
    """A Liberty delay halved at the sign-off point: the comparison with the views written from
    the good files names it; halving the entry next to it (another load) is not reported, so the
    comparison reads the sign-off point."""
    src = next(p for p in libs if parsed[corner].source == str(p))
    pin, rel, tg = _arc(parsed[corner], cell, tt, name, nth)
    tab = lp.table(tg)
    T = 1000.0 / rules.signoff("pc_freq_mhz")
    lo = float(parsed[corner].get("slew_lower_threshold_pct_rise"))
    hi = float(parsed[corner].get("slew_upper_threshold_pct_rise"))
    topo = TOPOLOGIES[cell]
    clock = rel if rel in topo.clocks else topo.stages[0].clock
    x1 = (hi - lo) / 100 * rules.clock(clock)["rise"] * T if clock else rules.char("cmos_signoff_slew_ns")
    if clock and rel not in topo.clocks and tg.has("index_1"):    # a through arc's own index, one per frequency
        i = sorted(rules.char("freqs_mhz"), reverse=True).index(rules.signoff("pc_freq_mhz"))
    else:
        i = _point(tab.text_index_1, x1, "index_1")
    j = _point(tab.text_index_2, rules.signoff("load_ff") / 1000, "index_2") if tab.index_2 else 0
    text = (views / f"{cell}.v").read_text()
    damaged = tmp_path / Path(src).name
    damaged.write_text(scale_entry(src, tg, i, j, Decimal("0.5")))
    bad = {**parsed, corner: lp.read(damaged)}
    got = specify_problems(text, cell, bad, rules)
    assert len(got) == 1 and f"'{rel}', '{pin}')" in got[0], got
    if tab.index_2:
        damaged.write_text(scale_entry(src, tg, i, (j + 1) % len(tab.index_2), Decimal("0.5")))
        assert specify_problems(text, cell, {**parsed, corner: lp.read(damaged)}, rules) == []


def test_damaged_specify_is_caught(views, parsed, rules):
    text = (views / "iecrl_nand2.v").read_text()
    line = next(l for l in text.splitlines() if l.strip().startswith("(posedge PC => (Y :"))
    a, b, c = re.search(r"= \(([^)]*)\);", line).group(1).split(":")
    retyped = text.replace(line, line.replace(f"{a}:{b}:{c}", f"{a}:{c}:{b}"))   # typ and max exchanged
    assert retyped != text and specify_problems(retyped, "iecrl_nand2", parsed, rules)
    dropped = text.replace(line + "\n", "")
    assert any("not in the specify" in p for p in specify_problems(dropped, "iecrl_nand2", parsed, rules))
    extra = text.replace(line, line + "\n        (negedge PC => (Y : 1'bx)) = (1:1:1);")
    assert specify_problems(extra, "iecrl_nand2", parsed, rules)
    hold = next(l for l in text.splitlines() if "$setuphold(posedge PC, A," in l)
    s, h = re.search(r"A, ([^,]+), ([^)]+)\)", hold).groups()
    swapped = text.replace(hold, hold.replace(f"A, {s}, {h})", f"A, {h}, {s})"))
    assert swapped != text and specify_problems(swapped, "iecrl_nand2", parsed, rules)
    # a variant's view with its base's numbers (a copy of the X1 svt specify block)
    block = re.compile(r"^    specify$.*?^    endspecify$", re.S | re.M)
    variant = (views / "iecrl_or2_4_hvt.v").read_text()
    copied = block.sub(lambda m: block.search((views / "iecrl_or2.v").read_text()).group(0), variant)
    assert copied != variant and specify_problems(copied, "iecrl_or2_4_hvt", parsed, rules)


# --- (d) Yosys and OpenSTA read each Liberty file ---------------------------------------------------------
def _complaints(text: str, path: Path) -> list[str]:
    """Lines of a tool's output with a warning or an error in them (the file's own name aside)."""
    text = text.replace(str(path), "<lib>")
    return [l for l in text.splitlines() if re.search(r"warning|error", l, re.I)]


def yosys_problems(path: Path) -> list[str]:
    """read_liberty -lib, then read_liberty into an empty design (which builds every function and
    flip-flop): a non-zero exit, any line with a warning or an error, or modules and ports (-lib)
    that are not the Liberty's cells and pins."""
    env = {**os.environ, "TMPDIR": "/tmp"}
    p = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}; select -list =*; design -reset; read_liberty {path}"],
                       capture_output=True, text=True, env=env)
    text = p.stdout + p.stderr
    out = _complaints(text, path) + ([f"yosys exit {p.returncode}"] if p.returncode else [])
    lib = lp.read(path)
    want = {c.arg: {p.arg for p in c.groups("pin")} for c in lib.groups("cell")}
    got: dict[str, set] = {}
    for l in text.splitlines():
        m = re.fullmatch(r"([A-Za-z_]\w*)(?:/([A-Za-z_]\w*))?", l.strip())
        if m and (m.group(2) or m.group(1) in want):       # a module without ports is its name alone
            got.setdefault(m.group(1), set()).update([m.group(2)] if m.group(2) else [])
    if got != want:
        out.append(f"yosys modules {got}, Liberty cells {want}")
    return out


def test_yosys_reads_the_liberty(libs):
    for p in libs:
        assert yosys_problems(p) == [], p


def test_yosys_check_fails_on_damaged_liberty(libs, tmp_path):
    text = Path(libs[0]).read_text()
    bad = tmp_path / "bad_direction.lib"
    bad.write_text(text.replace("direction : output;", "direction : outptu;", 1))
    assert any("ERROR" in p for p in yosys_problems(bad))
    internal = tmp_path / "internal_pin.lib"      # Yosys -lib makes no port of an internal pin
    internal.write_text(text.replace("direction : input;", "direction : internal;", 1))
    assert any("modules" in p for p in yosys_problems(internal))
    # a function naming a pin the cell does not have: only the full read (not -lib) sees it
    k = text.index("cell (iecrl_mux2)")
    unknown = tmp_path / "unknown_pin.lib"
    unknown.write_text(text[:k] + re.sub(r'function : "\(', 'function : "(S2 & ', text[k:], count=1))
    got = yosys_problems(unknown)
    assert got == ["ERROR: Can't resolve wire name S2 in iecrl_mux2.", "yosys exit 1"], got
    twice = tmp_path / "twice.lib"                # a cell defined twice
    k = text.index("cell (iecrl_or2_2)")
    twice.write_text(text[:k] + text[k:].replace("cell (iecrl_or2_2)", "cell (iecrl_or2)", 1))
    assert any("ERROR" in p and "iecrl_or2" in p for p in yosys_problems(twice))


def sta_problems(path: Path, work: Path) -> list[str]:
    """OpenSTA's read_liberty alone: a non-zero exit, any line with a warning or an error, or library
    cells and pins that are not the Liberty's (the pins with the state variables of its ff groups)."""
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / "read.tcl"
    tcl.write_text(f"read_liberty {path}\n"
                   "foreach c [get_lib_cells */*] { set ps {}\n"
                   "  foreach p [get_lib_pins -quiet [get_full_name $c]/*] { lappend ps [get_name $p] }\n"
                   "  puts \"cell [get_name $c]: [lsort $ps]\" }\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=work, capture_output=True, text=True)
    out = _complaints(p.stdout + p.stderr, path)
    if p.returncode != 0:
        return out + [f"sta exit {p.returncode}"]
    got = {m.group(1): set(m.group(2).split()) for m in re.finditer(r"^cell (\S+): (.*)$", p.stdout, re.M)}
    lib = lp.read(path)
    want = {c.arg: {q.arg for q in c.groups("pin")} | {a.strip() for g in c.groups("ff") for a in g.args}
            for c in lib.groups("cell")}
    if got != want:
        out.append(f"sta library cells {got}, Liberty cells {want}")
    return out


def test_sta_reads_the_liberty(libs, tmp_path):
    for k, p in enumerate(libs):
        assert sta_problems(p, tmp_path / str(k)) == [], p


# Liberty damages OpenSTA warns about (it reads an unknown attribute or group without a word, as
# does Yosys): an unknown timing_type, a function naming no pin, a table on a template the library
# does not define, a time unit it does not know.
STA_DAMAGES = [
    ("timing_type", "timing_type : rising_edge;", "timing_type : rising_edgy;", "Warning"),
    ("function", 'function : "(', 'function : "(S2 & ', "unknown port S2"),
    ("template", "rise_power (serec_clock_power)", "rise_power (serec_clock_pwr)", "template serec_clock_pwr not found"),
    ("unit", 'time_unit : "1ns";', 'time_unit : "1nx";', "unknown unit suffix"),
]


@pytest.mark.parametrize("what,old,new,says", STA_DAMAGES, ids=[d[0] for d in STA_DAMAGES])
def test_sta_check_fails_on_damaged_liberty(libs, tmp_path, what, old, new, says):
    text = Path(libs[1]).read_text()
    k = text.index("cell (iecrl_mux2_4_ll)") if what != "unit" else 0
    bad = tmp_path / Path(libs[1]).name
    bad.write_text(text[:k] + text[k:].replace(old, new, 1))
    assert bad.read_text() != text
    got = sta_problems(bad, tmp_path / "work")
    assert got and says in got[0], got        # (OpenSTA 3.1.0 then crashes on exit after the function's)


# --- (e) committed views --------------------------------------------------------------------------------
def committed_problems(regenerated: Path, committed) -> list[str]:
    out = []
    for cell in CELLS:
        c = committed(cell)
        if not c.exists():
            out.append(f"{c}: missing")
        elif c.read_text() != (regenerated / f"{cell}.v").read_text():
            out.append(f"{c}: differs from the view regenerated from the Liberty")
    return out


def test_committed_views_equal_regenerated(views):
    assert committed_problems(views, COMMITTED) == []


def test_committed_check_fails_on_a_stale_view(views, tmp_path):
    for cell in CELLS:
        (tmp_path / f"{cell}.v").write_text(COMMITTED(cell).read_text())
    text = (tmp_path / "iecrl_nand2.v").read_text()
    # one digit of the first specify delay changed
    stale = re.sub(r"(\) = \(\d*)(\d)", lambda m: m.group(1) + str((int(m.group(2)) + 1) % 10), text, count=1)
    assert stale != text
    (tmp_path / "iecrl_nand2.v").write_text(stale)
    got = committed_problems(views, lambda cell: tmp_path / f"{cell}.v")
    assert len(got) == 1 and "iecrl_nand2" in got[0], got


# --- the writer's refusals ------------------------------------------------------------------------------
def _rules_with(rules, **signoff):
    data = copy.deepcopy(rules.data)
    data["signoff"].update(signoff)
    return rulesmod.Rules(data)


def test_writer_refuses_a_point_off_the_table(libs, rules, tmp_path):
    # 25 MHz: the clock's transition (12 ns at 20-80 %) is no index point; 11 fF is no load point
    with pytest.raises(vmod.VerilogError, match="not a point of the index"):
        vmod.write_all(libs, tmp_path, cells=["iecrl_nand2"], rules=_rules_with(rules, pc_freq_mhz=25))
    with pytest.raises(vmod.VerilogError, match="not a point of the index"):
        vmod.write_all(libs, tmp_path, cells=["iecrl_dff"], rules=_rules_with(rules, load_ff=11))
    assert not list(tmp_path.glob("*.v"))


def test_writer_refuses_a_cmos_table_without_the_signoff_slew(libs, rules, tmp_path):
    text = Path(libs[0]).read_text()
    tmpl = re.search(r"lu_table_template \(serec_cmos_load\) \{.*?index_1 \(\"([^\"]*)\"\)", text, re.S)
    words = [w.strip() for w in tmpl.group(1).split(",")]
    k = _point(words, rules.char("cmos_signoff_slew_ns"), "cmos index_1")
    changed = words[:k] + [format(Decimal(words[k]) * Decimal("1.1"), "f")] + words[k + 1:]
    bad = tmp_path / Path(libs[0]).name
    bad.write_text(text[:tmpl.start(1)] + ", ".join(changed) + text[tmpl.end(1):])
    with pytest.raises(vmod.VerilogError, match="not a point of the index"):
        vmod.write_all([bad, libs[1]], tmp_path / "out", cells=["cmos_inv"], rules=rules)


def test_writer_refuses_other_slew_thresholds(libs, rules, tmp_path):
    """The clock's transition is computed with char.slew_pct: a Liberty measured otherwise is refused."""
    text = Path(libs[1]).read_text()
    bad = tmp_path / Path(libs[1]).name
    old = re.search(r"slew_upper_threshold_pct_rise : [^;]*;", text).group(0)
    bad.write_text(text.replace(old, "slew_upper_threshold_pct_rise : 80;"))
    with pytest.raises(vmod.VerilogError, match="char.slew_pct"):
        vmod.write_all([libs[0], bad], tmp_path / "out", cells=["iecrl_dff"], rules=rules)


def test_writer_needs_both_corners(libs, rules, tmp_path):
    with pytest.raises(vmod.VerilogError, match="corners ss, tt needed"):
        vmod.write_all([libs[0]], tmp_path, cells=["tie"], rules=rules)
    with pytest.raises(vmod.VerilogError, match="second library"):
        vmod.write_all([libs[0], libs[0]], tmp_path, cells=["tie"], rules=rules)


def test_writer_refuses_a_missing_cell(libs, rules, tmp_path):
    text = Path(libs[0]).read_text()
    bad = tmp_path / Path(libs[0]).name
    bad.write_text(text.replace("cell (iecrl_dff)", "cell (iecrl_dff_gone)", 1))
    with pytest.raises(vmod.VerilogError, match="0 cells iecrl_dff"):
        vmod.write_all([bad, libs[1]], tmp_path / "out", cells=["iecrl_dff"], rules=rules)
    # the default (every cell, as `serec char` writes them) with one variant missing from ss
    text = Path(libs[1]).read_text()
    bad = tmp_path / Path(libs[1]).name
    bad.write_text(text.replace("cell (iecrl_mux2_2_ll)", "cell (iecrl_mux2_2_ll_gone)", 1))
    with pytest.raises(vmod.VerilogError, match="0 cells iecrl_mux2_2_ll"):
        vmod.write_all([libs[0], bad], tmp_path / "out", rules=rules)
    assert not (tmp_path / "out").exists()


def test_writer_refuses_an_unknown_arc(libs, rules, tmp_path):
    text = Path(libs[0]).read_text()
    bad = tmp_path / Path(libs[0]).name
    k = text.index("timing_type : falling_edge;", text.index("cell (iecrl_nand2)"))
    bad.write_text(text[:k] + text[k:].replace("timing_type : falling_edge;", "timing_type : three_state_enable;", 1))
    with pytest.raises(vmod.VerilogError, match="three_state_enable"):
        vmod.write_all([bad, libs[1]], tmp_path / "out", cells=["iecrl_nand2"], rules=rules)


def test_writer_refuses_a_liberty_function_that_disagrees(libs, rules, tmp_path):
    text = Path(libs[0]).read_text()
    y = re.search(r"cell \(iecrl_nand2\).*?pin \(Y\) \{.*?function : \"([^\"]*)\"", text, re.S)
    bad = tmp_path / Path(libs[0]).name
    bad.write_text(text[:y.start(1)] + y.group(1).replace("|", "&") + text[y.end(1):])
    with pytest.raises(vmod.VerilogError, match="function of Y"):
        vmod.write_all([bad, libs[1]], tmp_path / "out", cells=["iecrl_nand2"], rules=rules)


def test_cli(libs, tmp_path):
    args = [a for p in libs for a in ("--lib", str(p))]
    p = subprocess.run([sys.executable, "-m", "serec.views.verilog", *args, "--out", str(tmp_path / "v"),
                        "--cell", "iecrl_nand2", "--cell", "tap"], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert sorted(x.name for x in (tmp_path / "v").iterdir()) == ["iecrl_nand2.v", "tap.v"]
    p = subprocess.run([sys.executable, "-m", "serec.views.verilog", "--lib", str(libs[0]), "--out",
                        str(tmp_path / "w")], capture_output=True, text=True)
    assert p.returncode == 1 and "error:" in p.stderr and not (tmp_path / "w").exists()


# --- the Liberty reader ---------------------------------------------------------------------------------
def test_reader_reads_the_shape():
    lib = lp.read(SMALL)
    assert lib.name == "library" and lib.arg == "serec_tt_025C_1v80"
    assert lib.complex("capacitive_load_unit") == ["1", "pf"] and lib.get("time_unit") == "1ns"
    y = lib.group("cell", "iecrl_nand2").group("pin", "Y")
    assert y.get("function") == "(AB | BB)" and y.path == "library(serec_tt_025C_1v80)/cell(iecrl_nand2)/pin(Y)"
    arc = y.groups("timing")[0]
    t = lp.table(arc.group("cell_rise"))       # values over six continued lines
    assert t.variables == ("input_net_transition", "total_output_net_capacitance")
    assert len(t.rows) == len(t.index_1) == 6 and all(len(r) == len(t.index_2) == 5 for r in t.rows)
    assert t.at(20, 0.01) == float(t.text_at(20.0, 0.01)) == 13.375
    c = lp.table(lib.group("cell", "iecrl_nand2").group("pin", "A").groups("timing")[0].group("rise_constraint"))
    assert c.index_2 == () and len(c.rows) == 6 and all(len(r) == 1 for r in c.rows)


def test_reader_syntax():
    text = ('/* head\n comment */ library (x) { // note\n  a : 1.5 ;\n  b : "p q" \n  c (1, \\\n 2);\n'
            '  d : 1.0 * VDD;\n  lu_table_template (t) { variable_1 : total_output_net_capacitance;\n'
            '    index_1 ("1, 2"); }\n  cell (k) { pin (Z) { timing () { cell_rise (t) { values ("3, 4"); } } } ; }\n'
            '  s (scalar) { values ("7"); }\n}\n')
    lib = lp.parse(text, "s.lib")
    assert (lib.get("a"), lib.get("b"), lib.complex("c"), lib.get("d")) == ("1.5", "p q", ["1", "2"], "1.0 * VDD")
    assert lib.attributes("c")[0].line == 5 and lib.group("cell", "k").line == 10
    t = lp.table(lib.group("cell", "k").group("pin", "Z").group("timing").group("cell_rise"))
    assert (t.index_1, t.rows) == ((1.0, 2.0), ((3.0,), (4.0,)))
    assert lp.table(lib.group("s")).rows == ((7.0,),)


@pytest.mark.parametrize("text,line,says", [
    ('library (x) {\n  a : 1;\n  b (1, 2\n}\n', 4, "argument list opened on line 3"),
    ('library (x) {\n  a : ;\n}\n', 2, "has no value"),
    ('library (x) {\n  cell (y) {\n    pin (A) { x : 1; }\n', 2, "not closed"),
    ('library (x) {\n  /* open\n}\n', 2, "comment not closed"),
    ('library (x) {\n  q : "abc\n}\n', 2, "string not closed"),
    ('library (x) {\n}\nlibrary (y) {\n}\n', 1, "one top-level group"),
    ('library (x) {\n  a b;\n}\n', 2, "expected ':' or '('"),
    ('library (x) {\n  t (u) { values ("1, 2"); }\n}\n', 2, "template 'u'"),
    ('library (x) {\n  lu_table_template (u) { variable_1 : a; variable_2 : b;\n index_1 ("1, 2"); index_2 ("1"); }\n'
     '  t (u) {\n values ("1", "2", "3"); }\n}\n', 5, "3 rows"),
])
def test_reader_errors_name_the_line(text, line, says):
    with pytest.raises(lp.LibertyError) as e:
        lib = lp.parse(text, "bad.lib")
        lp.table(lib.groups()[-1])
    assert str(e.value).startswith(f"bad.lib:{line}:") and says in str(e.value), str(e.value)


def test_reader_exact_points():
    assert lp.index_of(["3.0000", "15.0000"], 15.000000000000002) == 1
    assert lp.index_of(["6.6667"], 0.8 * 25 / 3) == 0                      # 6.66667 printed to 4 digits
    for x in (15.0001, 14.6):
        with pytest.raises(lp.LibertyError, match="no interpolation"):
            lp.index_of(["3.0000", "15.0000"], x)
    with pytest.raises(lp.LibertyError):
        lp.index_of(["15"], 14.6)                                         # a coarse print is no licence
