"""Verilog views, one file per cell (verilog/<cell>.v), with specify blocks written from the Liberty.

The model of each cell kind (every file's header repeats the part that applies to it):

- An I-ECRL stage is a dual-rail latch, level-sensitive on its power clock. While the clock is 1
  (the ramp: from the SDC's rising edge at the start of the ramp to its falling edge at the peak)
  the outputs follow {Y, YB} = {f, !f} of the true inputs, f being the stage's `logic`; if a rail
  pair is not complementary (equal, x or z) while the clock is 1, both outputs go to x; while the
  clock is 0 the outputs hold. A clock that is x or z drives the outputs to x. The rails' return to
  zero between cycles is not modelled: in a digital simulation it would race at the phase
  boundaries (a gate's inputs and its clock fall together), so the model holds instead. Stage
  outputs change by non-blocking assignment: a clock rising in the time step another falls (PC
  at PC2's peak) lets no value through two stages, whichever edge comes first.
- A gate is one such stage on PC. iecrl_dff is two: stage 1 on PC (M = D), stage 2 on PC2
  (Q = M, QB = !M).
- Static CMOS (cmos_inv): Y = !A, continuous. tie: HI = 1, LO = 0 (from the Liberty's functions).
- Physical cells (tap, fill*): their ports, no logic.
- Ports in the topology's order: inputs, outputs, power clocks, then the supplies inside
  `ifdef USE_POWER_PINS` (the supplies are not used by the model).

The specify block, from the two Liberty files (min:typ:max = tt:tt:ss), each number one table
entry at the sign-off point, never interpolated (a point off the table is an error):

- I-ECRL tables on the template's index_1 (the power clock's transitions, one per frequency of
  char.freqs_mhz): the clock's transition at signoff.pc_freq_mhz, (slew_upper - slew_lower) % of
  its ramp (its `rise` fraction of the period in the table's `clocking`), with the Liberty's own
  slew thresholds (which must equal char.slew_pct); a data rail's table on the template takes the
  transition of the clock of the cell's first stage;
- a through arc's table (from an input rail) with its own index_1 (one transition per
  characterization frequency, rising, so in falling frequency: the clock's ramp, as every I-ECRL
  rail's): the entry of signoff.pc_freq_mhz by that order; the index must have one entry per
  frequency. Every table of
  an arc related to a clock is read at the clock's transition, whether its index_1 is the
  template's or its own;
- static CMOS tables: the input transition char.cmos_signoff_slew_ns; every table: the load
  signoff.load_ff;
- rising_edge arcs -> `(posedge CLK => (O : data)) = (cell_rise);` one delay for both output
  transitions (the pair is decided together as the clock ramps up);
- combinational arcs -> `(R => O)` (positive_unate), `(R -=> O)` (negative_unate), `(R *> O)`
  otherwise: `(cell_rise)` alone, or `(cell_rise, cell_fall)` when the arc has both;
- setup_rising + hold_rising of a pin -> `$setuphold(posedge CLK, PIN, setup, hold);`, setup the
  setup_rising table and hold the hold_rising table (negative values allowed);
- not in the model, listed in the header: falling_edge arcs (the recovery of the rails as the
  clock ramps down, which the model does not have) and setup_falling (rail up before the peak;
  the model follows the rails through the whole ramp, and Verilog's $setup takes no negative
  limit). Any other timing_type is an error, so nothing is dropped unseen.

`write_all(libs, out)` writes every cell of the library (serec.cells.LIBRARY); `python3 -m serec.views.verilog --lib A.lib
--lib B.lib --out verilog/` does the same from the command line.
"""
from __future__ import annotations

import argparse
import re
import sys
import textwrap
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .. import rules as rulesmod
from ..cells import LIBRARY, TOPOLOGIES
from ..cells import logic as logicmod
from ..cells.netlist import Topology
from ..sim import clocks as clk
from . import libparse as lp

# min:typ:max of every specify number, by corner (a Liberty is the corner whose corners.<c>.liberty names it).
MTM = ("tt", "tt", "ss")
TIMESCALE = "`timescale 1ns/1ps"

# timing_type -> how the model takes it (None: listed in the header, not in the model)
TIMING_TYPES = {"rising_edge": "edge", "combinational": "comb", "setup_rising": "setup",
                "hold_rising": "hold", "falling_edge": None, "setup_falling": None}
TRANSITION_VARS = ("input_net_transition", "related_pin_transition", "constrained_pin_transition")
LOAD_VARS = ("total_output_net_capacitance",)


class VerilogError(ValueError):
    """A Liberty or cell the Verilog writer cannot take; str() names the file, line and cell."""


# --- the Liberty pair ------------------------------------------------------------------------------
def corner_of(lib: lp.Group, corners: dict) -> str:
    """The corner a library is for: the one whose `liberty` file in the rule table has the library's
    name (corners.tt.liberty serec_tt_025C_1v80.lib: library serec_tt_025C_1v80)."""
    names = {Path(c["liberty"]).stem: n for n, c in corners.items()}
    if lib.arg not in names:
        raise VerilogError(f"{lib.where}: library {lib.arg!r} is no corner's Liberty in the rule table "
                           f"({', '.join(f'{n}: {s}' for s, n in names.items())})")
    return names[lib.arg]


def load_libs(paths, r: rulesmod.Rules) -> dict[str, lp.Group]:
    """corner -> library, one per corner of MTM, no more."""
    out: dict[str, lp.Group] = {}
    for p in paths:
        try:
            lib = lp.read(p)
        except lp.LibertyError as e:
            raise VerilogError(str(e)) from e
        c = corner_of(lib, r.data["corners"])
        if c in out:
            raise VerilogError(f"{lib.where}: a second library for corner {c} (the first is {out[c].source})")
        out[c] = lib
    need = sorted(set(MTM))
    if sorted(out) != need:
        raise VerilogError(f"Liberty files for corners {', '.join(need)} needed, got "
                           f"{', '.join(sorted(out)) or 'none'} ({', '.join(map(str, paths))})")
    return out


def _time_unit_ns(lib: lp.Group) -> Decimal:
    u = lib.get("time_unit")
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", u)
    if not m:
        raise VerilogError(f"{lib.attributes('time_unit')[0].where}: time_unit {u!r} is not a time")
    return Decimal(m.group(1)) * {"ps": Decimal("0.001"), "ns": Decimal(1), "us": Decimal(1000)}[m.group(2)]


def _cap_unit_ff(lib: lp.Group) -> Decimal:
    a = lib.complex("capacitive_load_unit")
    if len(a) != 2 or a[1].strip().lower() not in ("ff", "pf") or not re.fullmatch(r"\d+(\.\d*)?", a[0].strip()):
        raise VerilogError(f"{lib.attributes('capacitive_load_unit')[0].where}: capacitive_load_unit {a} is not (n, ff|pf)")
    return Decimal(a[0].strip()) * (Decimal(1000) if a[1].strip().lower() == "pf" else Decimal(1))


@dataclass(frozen=True)
class Point:
    """The sign-off point of one library, in its own units."""
    lib: lp.Group
    r: rulesmod.Rules

    @property
    def time_ns(self) -> Decimal:
        return _time_unit_ns(self.lib)

    def clock_transition(self, clock: str) -> float:
        """The power clock's transition at signoff.pc_freq_mhz, in the library's time unit."""
        lib = self.lib
        if lib.has("slew_derate_from_library") and float(lib.get("slew_derate_from_library")) != 1.0:
            raise VerilogError(f"{lib.attributes('slew_derate_from_library')[0].where}: slew_derate_from_library "
                               "is not 1: the index is not the thresholds' transition")
        lo, hi = lib.number("slew_lower_threshold_pct_rise"), lib.number("slew_upper_threshold_pct_rise")
        if [lo, hi] != [float(x) for x in self.r.char("slew_pct")]:
            raise VerilogError(f"{lib.attributes('slew_lower_threshold_pct_rise')[0].where}: slew thresholds {lo:g}/{hi:g} % "
                               f"are not the rule table's char.slew_pct {self.r.char('slew_pct')}")
        if clock not in self.r.clocks:
            raise VerilogError(f"{lib.where}: {clock} is not a power clock of the rule table ({', '.join(self.r.clocks)})")
        period_ns = 1000.0 / self.r.signoff("pc_freq_mhz")
        return clk.transition(self.r.clock(clock), period_ns, (lo / 100, hi / 100)) / float(self.time_ns)

    @property
    def cmos_ns(self) -> Decimal:
        return Decimal(str(self.r.char("cmos_signoff_slew_ns")))

    @property
    def cmos_transition(self) -> float:
        return float(self.cmos_ns / self.time_ns)

    def freq_rank(self) -> int:
        """Position of signoff.pc_freq_mhz among char.freqs_mhz in falling order (rising transition)."""
        freqs = sorted(self.r.char("freqs_mhz"), reverse=True)
        f = self.r.signoff("pc_freq_mhz")
        if f not in freqs:
            raise VerilogError(f"signoff.pc_freq_mhz {f} is not one of char.freqs_mhz {freqs}")
        return freqs.index(f)

    @property
    def load(self) -> float:
        return float(Decimal(str(self.r.signoff("load_ff"))) / _cap_unit_ff(self.lib))

    def describe(self, topo: Topology) -> str:
        lines = [f"load {self.r.signoff('load_ff'):g} fF"]
        if any(s.clock for s in topo.stages):
            for c in dict.fromkeys(s.clock for s in topo.stages if s.clock):
                lines.append(f"{c} transition {self.clock_transition(c) * float(self.time_ns):g} ns "
                             f"at {self.r.signoff('pc_freq_mhz'):g} MHz")
        elif topo.inputs:
            lines.append(f"input transition {self.cmos_ns} ns")
        return ", ".join(lines)


def _transition(pt: Point, topo: Topology, pin: str) -> float:
    """The transition a table's index_1 means for `pin` of `topo` at the sign-off point."""
    if pin in topo.clocks:
        return pt.clock_transition(pin)
    clocked = [s.clock for s in topo.stages if s.clock]
    if clocked:
        return pt.clock_transition(clocked[0])    # a data rail rides its first stage's clock ramp
    return pt.cmos_transition


def entry(pt: Point, topo: Topology, tg: lp.Group, arc: lp.Group, pin: str) -> str:
    """The value of table group `tg` (in timing group `arc` of pin `pin`) at the sign-off point,
    in ns, as the Liberty prints it (scaled by its time unit)."""
    t = lp.table(tg)
    rel = arc.get("related_pin").strip()
    # a through arc of an I-ECRL cell with its own index: one transition per frequency
    own = tg.has("index_1") and any(s.clock for s in topo.stages) and rel not in topo.clocks
    pos = []
    try:
        for k, var in enumerate(t.variables[: (2 if t.index_2 else 1 if t.index_1 else 0)]):
            words = (t.text_index_1, t.text_index_2)[k]
            if k == 0 and own and var in TRANSITION_VARS:
                if len(words) != len(pt.r.char("freqs_mhz")):
                    raise VerilogError(f"{tg.attributes('index_1')[0].where}: {tg.path}: its own index_1 has "
                                       f"{len(words)} entries, char.freqs_mhz {len(pt.r.char('freqs_mhz'))}")
                pos.append(pt.freq_rank())
                continue
            if var in ("input_net_transition", "related_pin_transition"):
                x = _transition(pt, topo, rel)
            elif var == "constrained_pin_transition":
                x = _transition(pt, topo, pin)
            elif var in LOAD_VARS:
                x = pt.load
            else:
                raise VerilogError(f"{t.where}: {tg.name}: index variable {var!r} has no sign-off point")
            pos.append(lp.index_of(words, x, f"{t.where}: {tg.path}: {var}"))
    except lp.LibertyError as e:
        raise VerilogError(f"{e} (the sign-off point must be a table point)") from e
    i, j = (pos + [0, 0])[:2]
    return format(Decimal(t.text_rows[i][j]) * pt.time_ns, "f")


# --- arcs ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Arc:
    kind: str                  # edge | comb | setuphold
    src: str                   # clock or related pin
    dst: str                   # output pin, or the constrained pin
    values: tuple              # one dict corner -> ns text per number of the entry
    what: tuple                # the Liberty source of each number, for the header
    sense: str = ""            # combinational: the timing_sense


def _one(arc: lp.Group, names: tuple[str, ...]) -> list[lp.Group]:
    return [g for g in arc.groups() if g.name in names]


def cell_arcs(cells: dict[str, lp.Group], topo: Topology, points: dict[str, Point]) -> tuple[list[Arc], list[str]]:
    """The arcs of one cell in the model, and the Liberty arcs left out (for the header)."""
    found: dict[tuple, dict] = {}
    left: list[str] = []
    for corner, cell in cells.items():
        pt = points[corner]
        for pin in cell.groups("pin"):
            for arc in pin.groups("timing"):
                tt = arc.get("timing_type", "combinational").strip()
                rel = arc.get("related_pin").strip()
                if len(rel.split()) != 1:
                    raise VerilogError(f"{arc.where}: {arc.path}: related_pin {rel!r}: a timing group needs one pin")
                if tt not in TIMING_TYPES:
                    raise VerilogError(f"{arc.where}: {arc.path}: timing_type {tt} is not one the model knows "
                                       f"({', '.join(TIMING_TYPES)})")
                kind = TIMING_TYPES[tt]
                if kind is None:
                    note = f"{pin.arg} {tt} on {rel}"
                    if note not in left:
                        left.append(note)
                    continue
                if kind in ("edge", "comb"):
                    tabs = {g.name: g for g in _one(arc, ("cell_rise", "cell_fall"))}
                    if "cell_rise" not in tabs:
                        raise VerilogError(f"{arc.where}: {arc.path}: {tt} without cell_rise")
                    names = ("cell_rise", "cell_fall") if "cell_fall" in tabs else ("cell_rise",)
                    if kind == "edge" and rel not in topo.clocks:
                        raise VerilogError(f"{arc.where}: {arc.path}: {tt} related to {rel}, not a power clock")
                    key = (kind, rel, pin.arg)
                    sense = arc.get("timing_sense", "non_unate").strip()
                else:
                    tabs = {g.name: g for g in _one(arc, ("rise_constraint", "fall_constraint"))}
                    if len(tabs) != 1:
                        raise VerilogError(f"{arc.where}: {arc.path}: {tt} needs exactly one of rise_constraint, "
                                           f"fall_constraint for $setuphold, has {len(tabs)}")
                    names = tuple(tabs)
                    if rel not in topo.clocks:
                        raise VerilogError(f"{arc.where}: {arc.path}: {tt} related to {rel}, not a power clock")
                    key = (kind, rel, pin.arg)
                    sense = ""
                slot = found.setdefault(key, {"sense": {}, "values": {}, "what": {}})
                if corner in slot["values"]:
                    raise VerilogError(f"{arc.where}: {arc.path}: a second {tt} arc from {rel}")
                slot["sense"][corner] = sense
                slot["values"][corner] = tuple(entry(pt, topo, tabs[n], arc, pin.arg) for n in names)
                slot["what"][corner] = (f"{pin.arg} {tt} on {rel}: {', '.join(names)}",)
    arcs: list[Arc] = []
    for key, slot in found.items():
        missing = set(cells) - set(slot["values"])
        if missing:
            raise VerilogError(f"{cells[sorted(missing)[0]].where}: {topo.name}: the {key[0]} arc {key[1]} -> {key[2]} "
                               f"is in {', '.join(sorted(set(cells) - missing))} but not in {', '.join(sorted(missing))}")
        if len({len(v) for v in slot["values"].values()}) != 1 or len(set(slot["sense"].values())) != 1:
            raise VerilogError(f"{topo.name}: the {key[0]} arc {key[1]} -> {key[2]} differs in shape between corners")
        n = len(next(iter(slot["values"].values())))
        vals = tuple({c: slot["values"][c][k] for c in cells} for k in range(n))
        arcs.append(Arc(kind=key[0], src=key[1], dst=key[2], values=vals, what=next(iter(slot["what"].values())),
                        sense=next(iter(slot["sense"].values()))))
    # setup and hold of one pin become one $setuphold
    out: list[Arc] = []
    checks: dict[tuple, dict] = {}
    for a in arcs:
        if a.kind in ("setup", "hold"):
            checks.setdefault((a.src, a.dst), {})[a.kind] = a
        else:
            out.append(a)
    for (clk, pin), d in checks.items():
        if set(d) != {"setup", "hold"}:
            raise VerilogError(f"{topo.name}: pin {pin} has {' and '.join(d)} on {clk} but $setuphold needs setup_rising "
                               "and hold_rising")
        out.append(Arc(kind="setuphold", src=clk, dst=pin, values=d["setup"].values + d["hold"].values,
                       what=d["setup"].what + d["hold"].what))
    order = {p: i for i, p in enumerate(topo.ports)}
    rank = {"edge": 0, "comb": 1, "setuphold": 2}
    out.sort(key=lambda a: (rank[a.kind], order.get(a.dst, 99), order.get(a.src, 99)))
    return out, left


def mtm(values: dict) -> str:
    return ":".join(values[c] for c in MTM)


# --- functions -------------------------------------------------------------------------------------
def _liberty_function(expr: str) -> str:
    """A Liberty function in the syntax logic.evaluate reads (! & | ^ and parentheses)."""
    if "'" in expr:
        raise VerilogError(f"function {expr!r}: postfix ' is not supported")
    return re.sub(r"\s+", " ", expr.replace("*", "&").replace("+", "|")).strip()


def check_functions(cell: lp.Group, topo: Topology) -> dict[str, str]:
    """The Liberty functions of the outputs against the topology's logic on every vector of the true
    inputs (dual rail: the complement rails carry the inverse). Returns the constant outputs
    (function "0"/"1"), which the topology does not hold (tie)."""
    consts: dict[str, str] = {}
    true = topo.true_inputs
    for o in topo.outputs:
        pin = cell.group("pin", o)
        f = pin.get("function", None)
        where = pin.where
        if f is None:
            if topo.logic:
                raise VerilogError(f"{where}: {topo.name}: output {o} has no function")
            continue
        f = f.strip()
        if f in ("0", "1"):
            consts[o] = f
            continue
        if topo.sequential:
            continue      # Q/QB are functions of the ff's state (IQ/IQN); checked by the benches
        base = o[:-1] if o.endswith("B") and o[:-1] in topo.logic else o
        if base not in topo.logic:
            raise VerilogError(f"{where}: {topo.name}: output {o} has function {f!r} but the cell's logic has none")
        for vec in logicmod.vectors(true):
            rails = {**vec, **{p + "B": 1 - v for p, v in vec.items() if p + "B" in topo.inputs}}
            want = logicmod.evaluate(topo.logic[base], vec)
            if base != o:
                want = 1 - want
            try:
                got = logicmod.evaluate(_liberty_function(f), rails)
            except ValueError as e:
                raise VerilogError(f"{where}: {topo.name}: function of {o}: {e}") from e
            if got != want:
                raise VerilogError(f"{where}: {topo.name}: function of {o} {f!r} is {got} at {vec}; the cell's "
                                   f"logic says {want}")
    return consts


# --- text ------------------------------------------------------------------------------------------
HEADER_IECRL = """\
Behaviour: every I-ECRL stage is a dual-rail latch, level-sensitive on its power clock. While the
clock is 1 (the ramp, from the SDC rising edge at its start to the falling edge at the peak) the
stage's outputs follow {X, XB} = {f, !f} of its true inputs; a rail pair that is not
complementary (equal, x or z) while the clock is 1 drives both outputs to x; a clock at x or z
does too; while the clock is 0 the outputs hold. The rails' return to zero between cycles is not
modelled: in a digital simulation it would race at the phase boundaries, so the outputs hold
instead. A stage's outputs change by non-blocking assignment, so a clock rising in the same time
step as another falls (PC rises at PC2's peak) does not let a new value through both stages,
whichever edge the simulator takes first. Data is sampled at the clock's rise; the outputs are
valid at its peak."""
HEADER_CMOS = """\
Behaviour: static CMOS on VPWR/VGND, continuous; the power-clock tracks pass through unused."""
KIND_TEXT = {
    "edge": "rising_edge arcs are edge-sensitive paths from the clock's rising edge, one delay (cell_rise) for "
            "both output transitions, the pair being decided together as the clock ramps up",
    "comb": "combinational arcs are paths from the input pin, with cell_rise alone for both output transitions "
            "or cell_rise and cell_fall",
    "setuphold": "setup_rising with hold_rising of a pin is $setuphold on the clock's rising edge",
}
HEADER_PHYS = """\
A physical cell: its ports, no logic (the power-clock tracks and rails pass through)."""


def _stage_gates(stage) -> list[str]:
    def leaves(e):
        return [e] if isinstance(e, str) else [x for p in e[1:] for x in leaves(p)]
    seen: list[str] = []
    for net in list(stage.pull.values()) + list(stage.up.values()):
        for g in leaves(net):
            if g not in seen:
                seen.append(g)
    return seen


def _ports(topo: Topology) -> list[str]:
    sig = list(topo.inputs) + list(topo.outputs) + list(topo.clocks)
    lines = [f"module {topo.name} ({', '.join(sig)}"]
    if topo.supplies:
        lines += ["`ifdef USE_POWER_PINS", f"    , {', '.join(topo.supplies)}", "`endif"]
    lines.append(");")
    for p in topo.inputs:
        lines.append(f"    input {p};")
    for p in topo.outputs:
        lines.append(f"    output {p};")
    for p in topo.clocks:
        lines.append(f"    input {p};")
    if topo.supplies:
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"    inout {p};" for p in topo.supplies]
        lines.append("`endif")
    return lines


def _iecrl_body(topo: Topology) -> list[str]:
    lines: list[str] = []
    outs = set(topo.outputs)
    internal = [n for s in topo.stages for n in s.outputs if n not in outs]
    if internal:
        lines.append(f"    reg {', '.join(internal)};        // between the stages")
    lines.append(f"    reg {', '.join(n + '_r' for n in topo.outputs)};")
    for k, s in enumerate(topo.stages, 1):
        gates = _stage_gates(s)
        pairs = [g for g in gates if g + "B" in gates]
        odd = [g for g in gates if g not in pairs and not (g.endswith("B") and g[:-1] in pairs)]
        if odd:
            raise VerilogError(f"{topo.name}: stage {k} reads {odd}, which are not dual-rail pairs")
        ok = " & ".join(f"({g} ^ {g}B)" for g in pairs)
        ok = ok if len(pairs) > 1 else ok[1:-1]
        reg = {n: (n if n not in outs else n + "_r") for n in s.outputs}
        lines += ["", f"    // stage {k} on {s.clock}: " + "; ".join(f"{y} = {e}, {y}B = !({e})" for y, e in s.logic.items())]
        lines += ["    always @*", f"        if ({s.clock} === 1'b1) begin"]
        for y, e in s.logic.items():
            lines.append(f"            {reg[y]} <= ({ok}) === 1'b1 ? ({e}) : 1'bx;")
            lines.append(f"            {reg[y + 'B']} <= ({ok}) === 1'b1 ? !({e}) : 1'bx;")
        lines.append(f"        end else if ({s.clock} !== 1'b0) begin")
        for n in s.outputs:
            lines.append(f"            {reg[n]} <= 1'bx;")
        lines.append("        end")
    lines.append("")
    lines += [f"    assign {n} = {n}_r;" for n in topo.outputs]
    return lines


def _specify(topo: Topology, arcs: list[Arc]) -> list[str]:
    if not arcs:
        return []
    lines = ["", "    specify"]
    for a in arcs:
        nums = ", ".join(mtm(v) for v in a.values)
        if a.kind == "edge":
            data = topo.logic.get(a.dst) or (f"!({topo.logic[a.dst[:-1]]})" if a.dst[:-1] in topo.logic else "1'bx")
            lines.append(f"        (posedge {a.src} => ({a.dst} : {data})) = ({nums});")
        elif a.kind == "comb":
            op = {"positive_unate": "=>", "negative_unate": "-=>"}.get(a.sense, "*>")
            lines.append(f"        ({a.src} {op} {a.dst}) = ({nums});")
        else:
            setup, hold = (mtm(v) for v in a.values)
            lines.append(f"        $setuphold(posedge {a.src}, {a.dst}, {setup}, {hold});")
    lines.append("    endspecify")
    return lines


def _comment(text: str) -> list[str]:
    return [("// " + l).rstrip() for l in text.splitlines()]


def view(topo: Topology, libs: dict[str, lp.Group] | None, r: rulesmod.Rules) -> str:
    """The Verilog text of one cell. `libs` (corner -> library) may be None for a physical cell."""
    name = topo.name
    head = [f"{name}: Verilog view written by serec.views.verilog from the cell's topology"
            + (" and the Liberty files." if topo.inputs or topo.outputs else "."),
            "Do not edit: regenerate (python3 -m serec.views.verilog)."]
    body: list[str] = []
    arcs: list[Arc] = []
    left: list[str] = []
    logic_cell = bool(topo.inputs or topo.outputs)
    if logic_cell:
        if libs is None:
            raise VerilogError(f"{name}: a cell with logic needs the Liberty files")
        cells = {}
        for c, lib in libs.items():
            found = lib.groups("cell", name)
            if len(found) != 1:
                raise VerilogError(f"{lib.where}: library {lib.arg} has {len(found)} cells {name}")
            cells[c] = found[0]
        consts = {}
        for c, cell in cells.items():
            pins = [p.arg for p in cell.groups("pin")]
            extra = [p for p in pins if p not in topo.ports]
            missing = [p for p in topo.inputs + topo.outputs if p not in pins]
            if extra or missing:
                raise VerilogError(f"{cell.where}: {name}: Liberty pins {extra} are not ports of the cell, "
                                   f"ports {missing} have no Liberty pin")
            got = check_functions(cell, topo)
            if consts and got != consts:
                raise VerilogError(f"{cell.where}: {name}: constant outputs {got} differ from the other corner's {consts}")
            consts = got
        points = {c: Point(lib, r) for c, lib in libs.items()}
        arcs, left = cell_arcs(cells, topo, points)
        files = ", ".join(f"{c}: {Path(libs[c].source).name} (library {libs[c].arg})" for c in dict.fromkeys(MTM))
        funcs = [f"{o} = {e}, {o}B = !({e})" if o + "B" in topo.outputs else f"{o} = {e}" for o, e in topo.logic.items()]
        funcs += [f"{o} = {v}" for o, v in consts.items() if o not in topo.logic]
        if topo.sequential:
            funcs = [", ".join(funcs) + ", one clock phase later: " + "; ".join(
                f"stage {k} on {st.clock}: " + ", ".join(f"{y} = {e}, {y}B = !({e})" for y, e in st.logic.items())
                for k, st in enumerate(topo.stages, 1))]
        head += ["", "Function: " + "; ".join(funcs) + "."]
        if any(s.clock for s in topo.stages):
            head += ["", HEADER_IECRL]
            body = _iecrl_body(topo)
        else:
            head += ["", HEADER_CMOS]
            body = [""]
            for o in topo.outputs:
                e = topo.logic.get(o)
                if e is None and o not in consts:
                    raise VerilogError(f"{name}: output {o} has neither logic nor a constant Liberty function")
                body.append(f"    assign {o} = {e};" if e is not None else f"    assign {o} = 1'b{consts[o]};")
        own = any(a.kind == "comb" for a in arcs) and any(s.clock for s in topo.stages)
        head += ["", f"Specify, min:typ:max = {':'.join(MTM)} from {files}; each number is one table entry at "
                 f"the sign-off point ({points[MTM[1]].describe(topo)}"
                 + (f"; the through arcs' tables, indexed by their input rail's transition at each "
                    f"characterization frequency, at the {r.signoff('pc_freq_mhz'):g} MHz entry" if own else "")
                 + "), never interpolated."]
        kinds = {a.kind for a in arcs}
        said = [text for k, text in KIND_TEXT.items() if k in kinds]
        if said:
            head.append("In the specify block: " + "; ".join(said) + ". From the Liberty:")
        else:
            head.append("The Liberty has no timing arcs for this cell: no specify block.")
        for a in arcs:
            head.append(f"  {a.src} -> {a.dst}: " + ", ".join(a.what))
        if left:
            head += ["Not in the model: falling_edge arcs (the rails' recovery as the clock ramps down; the model "
                     "holds instead) and setup_falling (the model follows the rails through the whole ramp; "
                     "Verilog's $setup takes no negative limit):", "  " + "; ".join(left)]
    else:
        head += ["", HEADER_PHYS]
    ports = ", ".join(topo.inputs + topo.outputs + topo.clocks) + (f"; inside USE_POWER_PINS: {', '.join(topo.supplies)}"
                                                                   if topo.supplies else "")
    head += ["", f"Ports, in the topology's order: {ports}."]
    out = _comment("\n".join(_wrap(l) for l in head))
    out += ["", TIMESCALE, "`celldefine"] + _ports(topo) + body + _specify(topo, arcs) + ["endmodule", "`endcelldefine", ""]
    return "\n".join(out)


def _wrap(paragraph: str, width: int = 95) -> str:
    """A header paragraph wrapped to `width`; a list item ("  ...") keeps its indent."""
    if not paragraph:
        return ""
    indent = re.match(r" *", paragraph).group(0)
    return textwrap.fill(" ".join(paragraph.split()), width=width, initial_indent=indent,
                         subsequent_indent=indent + "    " if indent else "", break_on_hyphens=False,
                         break_long_words=False)


def write_all(libs: list[Path], out: Path, cells=None, rules: rulesmod.Rules | None = None) -> list[Path]:
    """Write out/<cell>.v for every cell in `cells` (default: every cell of the library, serec.cells.LIBRARY)
    from the Liberty files `libs` (one per corner of MTM). Returns the files written. Any problem (a
    cell with logic that a Liberty does not hold among them) is a VerilogError and nothing is written."""
    r = rules or rulesmod.load()
    parsed = load_libs([Path(p) for p in libs], r)
    names = list(LIBRARY) if cells is None else list(cells)
    unknown = [c for c in names if c not in TOPOLOGIES]
    if unknown:
        raise VerilogError(f"unknown cells {unknown}")
    texts = {c: view(TOPOLOGIES[c], parsed, r) for c in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for c, text in texts.items():
        p = out / f"{c}.v"
        p.write_text(text)
        written.append(p)
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m serec.views.verilog",
                                 description="Write verilog/<cell>.v for every cell from the Liberty files.")
    ap.add_argument("--lib", action="append", required=True, help="a Liberty file (one per corner: tt and ss)")
    ap.add_argument("--out", required=True, help="directory for <cell>.v")
    ap.add_argument("--cell", action="append", help="only this cell (repeatable); default every cell of the library")
    ap.add_argument("--rules", default=str(rulesmod.TABLE), help="the rule table")
    a = ap.parse_args(argv)
    try:
        for p in write_all([Path(x) for x in a.lib], Path(a.out), cells=a.cell, rules=rulesmod.load(a.rules)):
            print(p)
    except (VerilogError, rulesmod.RuleError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
