"""The re-simulation bench of the Liberty, written apart from serec/sim: SPEC's "one arc per cell re-simulates in a bench written separately from the
characterizer within 5 % or 2 ps, whichever is larger" (tol.resim), and at least one figure of
every Liberty entry type but the setups: setup_rising and setup_falling, like the gates'
combinational through arcs, come from chains of gates on one ramp (serec/sim/depth.py,
lib/depth.yaml) and are compared by tests/test_27_depth.py with its own hand deck
(tests/cases/depth_hand.sp); `COMPARED_ELSEWHERE` says so.

Written apart from serec/sim on purpose: nothing here or in the decks imports serec.sim.char,
.harness, .session or .energy. What is shared with the characterizer is the *definitions* of the
figures (serec/sim/char.py's text: thresholds, reference instants, criteria, the sign-off point),
which the hand-written decks tests/cases/resim_*.sp state in their headers with the numbers
typed in (`DECK_CONSTANTS` holds the rule-table values they were typed from; a test compares
them). The thresholds: a rising rail has arrived when it crosses char.arrival_pct of the peak
(50 %: 0.9 V), a falling rail has gone when it falls below signoff.level_high (1.6 V); an I-ECRL
output's rising transition is its clock's own ramp between the slew fractions (10 to 90 %: 20 ns
at 20 MHz), which each deck measures on its own clock source. Also shared: the cells are drawn
and extracted by serec.signoff.flow (the netlist under test), the Liberty is read by
serec.views.libparse, the decks are run by tests/handdeck.py.

How the bench differs from the characterizer (one interactive session per cell that alters its
sources point by point): one batch deck per cell with every figure in its own copy of the cell in
one transient (its own sources, typed as repeated PWLs); steps of 20 ps, 50 ps in the hold
searches, 0.1 ns in the own-lag decks (their lags within 0.25 ps of 20 ps steps'; the
characterizer: T/250, 0.2 ns at 20 MHz); the worst over the vectors taken here from each vector's
own copy; the rising transition measured on the deck's clock source (the characterizer writes the
clock's ramp from the rule table); energy over cycles 2 and 3 valley to valley (the
characterizer: two periods from a quarter period after the cell's settling periods, the rule
table's energy_settle, 1.25 T to 3.25 T after one, 2.25 T to 4.25 T after two as for the
flip-flops); leakage from one operating point of one copy per vector with its own supplies (the
characterizer: an operating point per vector in its session), with the same rule for a mean below
ngspice's current resolution (abstol 1 pA times VPWR, 1.8 pW: the figure is 0; the decks apply
it, and print the mean as computed as res_leakage_op); the inverter from its operating point (the
characterizer: from a discharged start); hold found by bisections run side by side in ngspice's
control loop, 13 halvings (37.5 ns/8192 = 4.6 ps), on behavioural inputs of the characterizer's
shape (the dropping rail falling with PC's slope) moved by DC sources, the instant measured on the
waveform (the characterizer: 10 halvings, 37 ps at 20 MHz, the instant computed from the PWL it
wrote).
An output's clock arcs are measured from the ramp of its clock that ends in its read (the
characterizer's definition): a gate's from PC's ramp of the inputs' cycle, iecrl_dff's Q from
PC2's ramp that follows, iecrl_dffpc's Q (stage 3, on PC again) from PC's ramp of the next cycle.

The cell's own lag. An I-ECRL output follows its power clock's ramp, so its
delay is mostly the ramp: at 20 MHz the ideal clock crosses the arrival level (0.9 V) 12.5 ns
after the ramp starts, of a cell_rise of about 15.5 ns; 5 % of the delay is about 0.8 ns, while
what the cell adds is 3.0 to 3.3 ns at the sign-off point (1.0 to 7.1 ns over the points below),
and 5 % of the whole delay would let a lag a quarter off pass. So an arc's delay is compared as the
cell's OWN LAG: the Liberty's entry minus the ideal clock's crossing of the same threshold
(`ideal_crossing`, from the rule table), against the bench's output crossing minus its own clock
source's crossing (each deck measures both). The sign-off point's cell_rise and cell_fall
comparisons (20 MHz, 10 fF) are own lags for that reason (cell_fall's ideal crossing of 1.6 V is
2.78 ns after the peak: 5 % of 2.94 ns is 147 ps, of its lag of 0.16 ns 8 ps); and one arc of
every cell with an I-ECRL clock arc (the central gates and flip-flops and every cell of
serec.cells.MORE, each variant on its base's deck, tests/cases/resim_lag_*.sp) is compared at
LAG_POINTS: 2 and 40 fF (the ends of the load axis) at 20 MHz (the sign-off frequency) and 40 MHz.
40 MHz because it is the fastest of char.freqs_mhz at which every cell's output reaches the upper
slew fraction before its read at 40 fF (at 60 MHz eight cells, and at 100 MHz more, are written a
full period late there: a figure of no lag), and an own lag at 0.9 V is 23 to 38 % shorter at
40 MHz than at 20 MHz (measured by these decks on every cell, X1 to X4, standard, hvt and ll), so
a row of the other frequency is seen.

`within_resim(lib, sim, is_time)` is the gate; `run_all` draws, extracts and simulates;
`FIGURES` lists every comparison (its Liberty lookup and its bench value), `compare` applies
the gate to all of them.
"""
from __future__ import annotations

import re
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Callable

import handdeck
import more_cells
from serec import kit
from serec import rules as rulesmod
from serec.cells import MORE
from serec.signoff import flow
from serec.views import libparse

REPO = Path(__file__).resolve().parent.parent
# The Liberty under test: the committed one (developed against the runs written to /tmp/exp/lib and
# /tmp/exp/lib2 before they were committed; switching is this one line).
LIB = REPO / "lib" / "serec_tt_025C_1v80.lib"
CORNER = "tt"

# deck -> the cell it simulates; the decks with hold searches first (iecrl_dffpc's, about 45 s on
# one core, the longest run; xor2's after the longest drawing)
DECKS = {
    "resim_dffpc.sp": "iecrl_dffpc",
    "resim_xor2_hold.sp": "iecrl_xor2",
    "resim_xor2.sp": "iecrl_xor2",
    "resim_nand2.sp": "iecrl_nand2",
    "resim_dff.sp": "iecrl_dff",
    "resim_buf.sp": "iecrl_buf",
    "resim_inv.sp": "cmos_inv",
    "resim_tie.sp": "tie",
}
# drawn and extracted in this order (iecrl_xor2's generator takes the longest by far)
CELLS = ("iecrl_xor2", "iecrl_nand2", "iecrl_dff", "iecrl_dffpc", "iecrl_buf", "cmos_inv", "tie")

# The own-lag comparisons: (MHz, fF) points, and the cells with an I-ECRL clock arc compared there
LAG_POINTS = [(20, 2), (20, 40), (40, 2), (40, 40)]
LAG_CELLS = ("iecrl_buf", "iecrl_nand2", "iecrl_xor2", "iecrl_dff", "iecrl_dffpc", *MORE)
# base cell (handdeck.base) -> its own-lag deck, the output rail compared and that rail's clock;
# a drive or P1/P2 variant runs its base's deck on its own netlist (wired by port name)
LAG_DECKS = {
    "iecrl_buf": ("resim_lag_buf.sp", "Y", "PC"),
    "iecrl_nand2": ("resim_lag_nand2.sp", "Y", "PC"),
    "iecrl_xor2": ("resim_lag_xor2.sp", "Y", "PC"),
    "iecrl_dff": ("resim_lag_dff.sp", "Q", "PC2"),
    "iecrl_dffpc": ("resim_lag_dffpc.sp", "Q", "PC"),     # Q on stage 3, on PC: the ramp of its read
    "iecrl_or2": ("resim_lag_or2.sp", "Y", "PC"),
    "iecrl_mux2": ("resim_lag_mux2.sp", "Y", "PC"),
    "n2n2p_nand2": ("resim_lag_nand2.sp", "Y", "PC"),      # iecrl_nand2's pins and function
}


def lag_deck(cell: str) -> tuple[str, str, str]:
    return LAG_DECKS[handdeck.base(cell)]


# every run: key -> (deck, cell); a lag deck's run is keyed by the cell it ran on
RUNS = {**{d: (d, c) for d, c in DECKS.items()}, **{f"lag:{c}": (lag_deck(c)[0], c) for c in LAG_CELLS}}

# The rule-table values the decks' numbers were typed from (signoff, char, clocking, corner):
# if the table changes, the decks must be rewritten, and test_16 says so.
DECK_CONSTANTS = {
    ("signoff", "level_high"): 1.6, ("signoff", "level_low"): 0.1, ("signoff", "load_ff"): 10,
    ("signoff", "pc_freq_mhz"): 20, ("char", "slew_pct"): [10, 90], ("char", "slew_fall_pct"): [80, 90],
    ("char", "freqs_mhz"): [5, 10, 20, 40, 60, 100], ("char", "loads_ff"): [2, 5, 10, 20, 40],
    ("char", "cmos_signoff_slew_ns"): 0.1, ("char", "arrival_pct"): 50,
    ("clock", "PC"): {"offset": 0.0, "rise": 0.5, "high": 0.0, "fall": 0.5},
    ("clock", "PC2"): {"offset": 0.5, "rise": 0.5, "high": 0.0, "fall": 0.5},
    ("corner", "models"): "tt", ("corner", "temp"): 25, ("corner", "pc_peak"): 1.8, ("corner", "vpwr"): 1.8,
}


@lru_cache(maxsize=1)
def rules():
    return rulesmod.load()


def table_value(kind: str, key: str, r=None):
    """The rule table's value of a DECK_CONSTANTS entry."""
    r = r or rules()
    if kind == "signoff":
        return r.signoff(key)
    if kind == "char":
        return r.char(key)
    if kind == "clock":
        return dict(r.clock(key))
    return r.corner(CORNER)[key]


# ngspice's current resolution: its default abstol, which no deck changes
ABSTOL = 1e-12


def leakage_resolution(r=None) -> float:
    """The least leakage the definition keeps (W): abstol times VPWR; a mean of smaller magnitude
    is the figure 0 (serec/sim/char.py's rule; the decks apply it with this number typed in)."""
    return ABSTOL * (r or rules()).corner(CORNER)["vpwr"]


# ---- the gate ---------------------------------------------------------------------------------
def resim_limit(sim: float, is_time: bool) -> float:
    """SPEC tol.resim's limit around a bench value: resim_pct % of |sim| or, for a time, resim_ps
    ps if that is larger (SI units: s, F, J, W)."""
    r = rules()
    limit = r.char("resim_pct") / 100 * abs(sim)
    return max(limit, r.char("resim_ps") * 1e-12) if is_time else limit


def within_resim(lib: float, sim: float, is_time: bool) -> bool:
    """A Liberty figure agrees with the re-simulation when |lib - sim| is within resim_limit."""
    return abs(lib - sim) <= resim_limit(sim, is_time)


# ---- running the decks ------------------------------------------------------------------------
def run_deck(deck: str, cell: str, netlist: Path, out: Path) -> dict[str, float]:
    """One deck of tests/cases on a cell's extraction (batch ngspice, one thread); its results."""
    stdout = handdeck.run(deck, Path(out) / f"{Path(deck).stem}_{cell}", deck, netlist=Path(netlist).resolve(),
                          xdut=handdeck.instance("Xc", cell, netlist, handdeck.wire(netlist, cell)))
    return handdeck.parse(stdout)


def extract(cells: list[str], out: Path) -> dict[str, Path]:
    """Freshly drawn cells' R+C extractions in the corner's Magic style (serec.signoff.flow), in
    one process: a drive's standard and hvt forms share the generator's routed plan."""
    r = rules()
    return {c: flow.extract(flow.drawn(flow.draw(r, c), Path(out) / c), Path(out) / c, r, CORNER) for c in cells}


def draw_groups(cells) -> list[list[str]]:
    """The cells to draw, in groups drawn by one process each, the longest first: the new cells'
    groups (tests/more_cells.py: the mux2 drawings take longest), then CELLS."""
    cells = set(cells)
    groups = [[c for c in g if c in cells] for g in more_cells._jobs()]
    return [g for g in groups if g] + [[c] for c in CELLS if c in cells]


def run_all(out: Path, jobs: int, netlists: dict[str, Path] | None = None) -> dict[str, dict[str, float]]:
    """Every run of RUNS, at most `jobs` processes at once (each drawing, extraction or ngspice run
    uses one core): the cells of `netlists` (cell -> its R+C extraction at CORNER, made by another
    test of the session) on those, the others drawn and extracted here; each cell's decks start as
    soon as its netlist exists. {run key: results}. A missing kit raises NoKit ('nokit') before
    anything runs."""
    kit.tech_file("libs.tech", "combined", "sky130.lib.spice")
    out = Path(out)
    netlists = dict(netlists or {})
    needed = {c for _, c in RUNS.values()}
    res: dict[str, dict[str, float]] = {}
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        pending = {}

        def start(cell: str, netlist: Path) -> None:
            for key, (deck, c) in RUNS.items():
                if c == cell:
                    pending[ex.submit(run_deck, deck, cell, netlist, out / "decks")] = ("deck", key)

        for g in draw_groups(needed - set(netlists)):
            pending[ex.submit(extract, g, out / "cells")] = ("extract", g)
        for c in needed & set(netlists):
            start(c, netlists[c])
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for f in done:
                what, name = pending.pop(f)
                if what == "extract":
                    for c, net in f.result().items():
                        start(c, net)
                else:
                    res[name] = f.result()
    return res


# ---- what is compared -------------------------------------------------------------------------
def units(lib: libparse.Group) -> dict[str, float]:
    """SI value of the library's time, capacitance, energy (V^2 x capacitance) and leakage units."""
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

    def one(text: str, unit: str) -> float:
        m = re.fullmatch(rf"\s*([0-9.]*)\s*([munpf]?){unit}\s*", text, re.I)
        assert m, f"unit {text!r} is not a multiple of {unit}"
        return float(m.group(1) or 1) * scale[m.group(2).lower()]

    cap = lib.complex("capacitive_load_unit")
    volt = one(lib.get("voltage_unit"), "V")
    c = float(cap[0]) * one(cap[1], "f")
    return {"time": one(lib.get("time_unit"), "s"), "cap": c, "energy": volt * volt * c,
            "leakage": one(lib.get("leakage_power_unit"), "W")}


def _cell(lib, cell):
    return lib.group("cell", cell)


def _timing(lib, cell: str, pin: str, related: str, ttype: str) -> libparse.Group:
    found = [t for t in _cell(lib, cell).group("pin", pin).groups("timing")
             if t.get("related_pin") == related and t.get("timing_type", "combinational") == ttype]
    assert len(found) == 1, f"{cell}/{pin}: {len(found)} timing groups {related} {ttype}"
    return found[0]


def clock_transition(clock: str, mhz: float, r=None) -> float:
    """The clock's transition at `mhz` (its ramp between the slew fractions, s): the index_1 of
    that frequency's row."""
    r = r or rules()
    lo, hi = r.char("slew_pct")
    return (hi - lo) / 100 * r.clock(clock)["rise"] / (mhz * 1e6)


def signoff_point(r=None) -> dict[str, float]:
    """The table point every I-ECRL figure is read at, in seconds and farads: the clock's
    transition (its ramp between the slew fractions) at pc_freq_mhz, the sign-off load; and the
    CMOS point: cmos_signoff_slew_ns."""
    r = r or rules()
    return {"clock_tr": clock_transition("PC", r.signoff("pc_freq_mhz"), r), "load": r.signoff("load_ff") * 1e-15,
            "cmos_slew": r.char("cmos_signoff_slew_ns") * 1e-9}


def arc_group(lib, cell: str, pin: str, related: str, ttype: str, table: str) -> libparse.Group:
    return _timing(lib, cell, pin, related, ttype).group(table)


def fastest_point(r=None) -> dict[str, float]:
    """The table's corner of the fastest clock and the smallest load (s, F)."""
    r = r or rules()
    return {"clock_tr": clock_transition("PC", max(r.char("freqs_mhz")), r), "load": min(r.char("loads_ff")) * 1e-15}


def _arc(cell, pin, related, ttype, table, cmos=False, point=signoff_point):
    def get(lib):
        u, p = units(lib), point()
        x1 = (signoff_point()["cmos_slew"] if cmos else p["clock_tr"]) / u["time"]
        return libparse.table(arc_group(lib, cell, pin, related, ttype, table)).at(x1, p["load"] / u["cap"]) * u["time"]
    return get


def ideal_crossing(clock: str, mhz: float, edge: str = "rising_edge", r=None) -> float:
    """When the ideal power clock crosses the library's threshold (s): rising, the arrival level
    (char.arrival_pct of the peak) after its ramp starts (half the ramp, 12.5 ns at 20 MHz);
    falling, level_high after its peak ((1.8 - 1.6) / 1.8 of the fall, 2.78 ns at 20 MHz)."""
    r = r or rules()
    w = r.clock(clock)
    if edge == "rising_edge":
        return r.char("arrival_pct") / 100 * w["rise"] / (mhz * 1e6)
    return (1 - r.signoff("level_high") / r.corner(CORNER)["pc_peak"]) * w["fall"] / (mhz * 1e6)


def _lag(cell, pin, clock, edge="rising_edge", mhz=None, ff=None):
    """The Liberty's own lag of an I-ECRL clock arc at a table entry (never interpolated): its
    cell_rise (cell_fall) minus the ideal clock's crossing; the sign-off point by default."""
    def get(lib):
        r, u = rules(), units(lib)
        f, c = mhz or r.signoff("pc_freq_mhz"), (ff or r.signoff("load_ff")) * 1e-15
        table = "cell_rise" if edge == "rising_edge" else "cell_fall"
        entry = libparse.table(arc_group(lib, cell, pin, clock, edge, table)).at(clock_transition(clock, f) / u["time"], c / u["cap"])
        return entry * u["time"] - ideal_crossing(clock, f, edge)
    return get


def _ref(clock, edge="rising_edge", mhz=None):
    """The crossing `_lag` subtracts (s)."""
    return lambda: ideal_crossing(clock, mhz or rules().signoff("pc_freq_mhz"), edge)


def _constraint(cell, pin, clock, ttype, table):
    def get(lib):
        u = units(lib)
        return libparse.table(arc_group(lib, cell, pin, clock, ttype, table)).at(signoff_point()["clock_tr"] / u["time"]) * u["time"]
    return get


def _cap(cell, pin):
    return lambda lib: _cell(lib, cell).group("pin", pin).number("capacitance") * units(lib)["cap"]


def energy_group(lib, cell: str, clock: str) -> libparse.Group:
    return _cell(lib, cell).group("pin", clock).group("internal_power").group("rise_power")


def _energy(cell, clock):
    def get(lib):
        u = units(lib)
        return libparse.table(energy_group(lib, cell, clock)).at(signoff_point()["clock_tr"] / u["time"]) * u["energy"]
    return get


def _leakage(cell):
    return lambda lib: _cell(lib, cell).number("cell_leakage_power") * units(lib)["leakage"]


def _one(deck, name):
    return lambda res: res[deck][name]


def _worst(deck, prefix, least=2):
    """The largest over the vectors (the characterizer's worst), from res_<prefix><vector>."""
    def get(res):
        vs = [v for k, v in res[deck].items() if k.startswith(prefix)]
        assert len(vs) >= least, f"{deck}: fewer than {least} vectors of {prefix}"
        return max(vs)
    return get


@dataclass(frozen=True)
class Figure:
    name: str                              # what the Liberty calls it
    cell: str
    kind: str                              # one of KINDS
    lib: Callable                          # parsed Liberty -> SI value
    sim: Callable                          # {deck: results} -> SI value
    is_time: bool
    ref: Callable = lambda: 0.0            # an own lag: the ideal crossing taken off the entry (s)


B, N, X, D, I, T = "resim_buf.sp", "resim_nand2.sp", "resim_xor2.sp", "resim_dff.sp", "resim_inv.sp", "resim_tie.sp"
DP = "resim_dffpc.sp"
XH = "resim_xor2_hold.sp"
FIGURES = [
    # iecrl_buf: PC -> Y both edges (one vector makes Y high), A/AB/PC/PC2 capacitance, leakage;
    # every I-ECRL rise_transition is the arc's clock's ramp, measured on the deck's own source
    Figure("iecrl_buf Y rising_edge cell_rise lag", "iecrl_buf", "delay", _lag("iecrl_buf", "Y", "PC"), _one(B, "res_y_lag"), True, _ref("PC")),
    Figure("iecrl_buf Y rising_edge rise_transition", "iecrl_buf", "transition", _arc("iecrl_buf", "Y", "PC", "rising_edge", "rise_transition"), _one(B, "res_y_rise_tr"), True),
    Figure("iecrl_buf Y falling_edge cell_fall lag", "iecrl_buf", "delay", _lag("iecrl_buf", "Y", "PC", "falling_edge"), _one(B, "res_y_fall_lag"), True,
           _ref("PC", "falling_edge")),
    Figure("iecrl_buf Y falling_edge fall_transition", "iecrl_buf", "transition", _arc("iecrl_buf", "Y", "PC", "falling_edge", "fall_transition"), _one(B, "res_y_fall_tr"), True),
    Figure("iecrl_buf A capacitance", "iecrl_buf", "capacitance", _cap("iecrl_buf", "A"), _one(B, "res_cap_a"), False),
    Figure("iecrl_buf AB capacitance", "iecrl_buf", "capacitance", _cap("iecrl_buf", "AB"), _one(B, "res_cap_ab"), False),
    Figure("iecrl_buf PC capacitance", "iecrl_buf", "capacitance", _cap("iecrl_buf", "PC"), _one(B, "res_cap_pc"), False),
    Figure("iecrl_buf PC2 capacitance", "iecrl_buf", "capacitance", _cap("iecrl_buf", "PC2"), _one(B, "res_cap_pc2"), False),
    Figure("iecrl_buf cell_leakage_power", "iecrl_buf", "leakage", _leakage("iecrl_buf"), _one(B, "res_leakage"), False),
    # iecrl_nand2: PC -> Y rising_edge, the lag the worst of the three vectors that make Y high; A's
    # capacitance, the larger of B = 0 and B = 1; PC's energy per cycle
    Figure("iecrl_nand2 Y rising_edge cell_rise lag", "iecrl_nand2", "delay", _lag("iecrl_nand2", "Y", "PC"), _worst(N, "res_y_lag_"), True, _ref("PC")),
    Figure("iecrl_nand2 Y rising_edge rise_transition", "iecrl_nand2", "transition", _arc("iecrl_nand2", "Y", "PC", "rising_edge", "rise_transition"), _one(N, "res_y_rise_tr"), True),
    Figure("iecrl_nand2 A capacitance", "iecrl_nand2", "capacitance", _cap("iecrl_nand2", "A"), _worst(N, "res_cap_a_"), False),
    Figure("iecrl_nand2 PC internal_power rise_power", "iecrl_nand2", "energy", _energy("iecrl_nand2", "PC"), _one(N, "res_energy_pc"), False),
    # iecrl_xor2: PC -> Y rising_edge, the lag the worst of two vectors; A's hold against PC, leakage
    Figure("iecrl_xor2 Y rising_edge cell_rise lag", "iecrl_xor2", "delay", _lag("iecrl_xor2", "Y", "PC"), _worst(X, "res_y_lag_"), True, _ref("PC")),
    Figure("iecrl_xor2 Y rising_edge rise_transition", "iecrl_xor2", "transition", _arc("iecrl_xor2", "Y", "PC", "rising_edge", "rise_transition"), _one(X, "res_y_rise_tr"), True),
    # ... and at 100 MHz, 2 fF (the table's fastest row: a 100 MHz clock's ramp, 4 ns)
    Figure("iecrl_xor2 Y rising_edge rise_transition at 100 MHz, 2 fF", "iecrl_xor2", "transition",
           _arc("iecrl_xor2", "Y", "PC", "rising_edge", "rise_transition", point=fastest_point), _one(X, "res_y100_rise_tr"), True),
    Figure("iecrl_xor2 A hold_rising", "iecrl_xor2", "hold", _constraint("iecrl_xor2", "A", "PC", "hold_rising", "fall_constraint"), _worst(XH, "res_hold_rising_"), True),
    # ... and its leakage over the four vectors (where the operating-point definition moved the
    # figure most: the earlier Liberty's 100 ns transient mean was 263 pW)
    Figure("iecrl_xor2 cell_leakage_power", "iecrl_xor2", "leakage", _leakage("iecrl_xor2"), _one(X, "res_leakage"), False),
    # iecrl_dff: PC2 -> Q both edges, D/PC/PC2 capacitance, both clocks' energy, leakage
    Figure("iecrl_dff Q rising_edge cell_rise lag", "iecrl_dff", "delay", _lag("iecrl_dff", "Q", "PC2"), _one(D, "res_q_lag"), True, _ref("PC2")),
    Figure("iecrl_dff Q rising_edge rise_transition", "iecrl_dff", "transition", _arc("iecrl_dff", "Q", "PC2", "rising_edge", "rise_transition"), _one(D, "res_q_rise_tr"), True),
    Figure("iecrl_dff Q falling_edge cell_fall lag", "iecrl_dff", "delay", _lag("iecrl_dff", "Q", "PC2", "falling_edge"), _one(D, "res_q_fall_lag"), True,
           _ref("PC2", "falling_edge")),
    Figure("iecrl_dff Q falling_edge fall_transition", "iecrl_dff", "transition", _arc("iecrl_dff", "Q", "PC2", "falling_edge", "fall_transition"), _one(D, "res_q_fall_tr"), True),
    Figure("iecrl_dff D capacitance", "iecrl_dff", "capacitance", _cap("iecrl_dff", "D"), _one(D, "res_cap_d"), False),
    Figure("iecrl_dff PC capacitance", "iecrl_dff", "capacitance", _cap("iecrl_dff", "PC"), _one(D, "res_cap_pc"), False),
    Figure("iecrl_dff PC2 capacitance", "iecrl_dff", "capacitance", _cap("iecrl_dff", "PC2"), _one(D, "res_cap_pc2"), False),
    Figure("iecrl_dff PC internal_power rise_power", "iecrl_dff", "energy", _energy("iecrl_dff", "PC"), _one(D, "res_energy_pc"), False),
    Figure("iecrl_dff PC2 internal_power rise_power", "iecrl_dff", "energy", _energy("iecrl_dff", "PC2"), _one(D, "res_energy_pc2"), False),
    Figure("iecrl_dff cell_leakage_power", "iecrl_dff", "leakage", _leakage("iecrl_dff"), _one(D, "res_leakage"), False),
    # iecrl_dffpc: PC -> Q both edges, measured on the PC ramp that ends in Q's read (one PC cycle
    # after D); D/PC/PC2 capacitance, both clocks' energy, leakage; D's hold against PC (one
    # vector: D = 1 after D = 0)
    Figure("iecrl_dffpc Q rising_edge cell_rise lag", "iecrl_dffpc", "delay", _lag("iecrl_dffpc", "Q", "PC"), _one(DP, "res_q_lag"), True, _ref("PC")),
    Figure("iecrl_dffpc Q rising_edge rise_transition", "iecrl_dffpc", "transition", _arc("iecrl_dffpc", "Q", "PC", "rising_edge", "rise_transition"), _one(DP, "res_q_rise_tr"), True),
    Figure("iecrl_dffpc Q falling_edge cell_fall lag", "iecrl_dffpc", "delay", _lag("iecrl_dffpc", "Q", "PC", "falling_edge"), _one(DP, "res_q_fall_lag"), True,
           _ref("PC", "falling_edge")),
    Figure("iecrl_dffpc Q falling_edge fall_transition", "iecrl_dffpc", "transition", _arc("iecrl_dffpc", "Q", "PC", "falling_edge", "fall_transition"), _one(DP, "res_q_fall_tr"), True),
    Figure("iecrl_dffpc D capacitance", "iecrl_dffpc", "capacitance", _cap("iecrl_dffpc", "D"), _one(DP, "res_cap_d"), False),
    Figure("iecrl_dffpc PC capacitance", "iecrl_dffpc", "capacitance", _cap("iecrl_dffpc", "PC"), _one(DP, "res_cap_pc"), False),
    Figure("iecrl_dffpc PC2 capacitance", "iecrl_dffpc", "capacitance", _cap("iecrl_dffpc", "PC2"), _one(DP, "res_cap_pc2"), False),
    Figure("iecrl_dffpc PC internal_power rise_power", "iecrl_dffpc", "energy", _energy("iecrl_dffpc", "PC"), _one(DP, "res_energy_pc"), False),
    Figure("iecrl_dffpc PC2 internal_power rise_power", "iecrl_dffpc", "energy", _energy("iecrl_dffpc", "PC2"), _one(DP, "res_energy_pc2"), False),
    Figure("iecrl_dffpc cell_leakage_power", "iecrl_dffpc", "leakage", _leakage("iecrl_dffpc"), _one(DP, "res_leakage"), False),
    Figure("iecrl_dffpc D hold_rising", "iecrl_dffpc", "hold", _constraint("iecrl_dffpc", "D", "PC", "hold_rising", "fall_constraint"), _one(DP, "res_hold_rising_d"), True),
    # cmos_inv: A -> Y at the sign-off slew and load, leakage
    Figure("cmos_inv Y cell_rise", "cmos_inv", "delay", _arc("cmos_inv", "Y", "A", "combinational", "cell_rise", cmos=True), _one(I, "res_cell_rise"), True),
    Figure("cmos_inv Y cell_fall", "cmos_inv", "delay", _arc("cmos_inv", "Y", "A", "combinational", "cell_fall", cmos=True), _one(I, "res_cell_fall"), True),
    Figure("cmos_inv Y rise_transition", "cmos_inv", "transition", _arc("cmos_inv", "Y", "A", "combinational", "rise_transition", cmos=True), _one(I, "res_rise_tr"), True),
    Figure("cmos_inv Y fall_transition", "cmos_inv", "transition", _arc("cmos_inv", "Y", "A", "combinational", "fall_transition", cmos=True), _one(I, "res_fall_tr"), True),
    Figure("cmos_inv cell_leakage_power", "cmos_inv", "leakage", _leakage("cmos_inv"), _one(I, "res_leakage"), False),
    # tie: leakage
    Figure("tie cell_leakage_power", "tie", "leakage", _leakage("tie"), _one(T, "res_leakage"), False),
]


def lag_name(cell: str, mhz: int, ff: int) -> str:
    return f"{cell} {lag_deck(cell)[1]} rising_edge cell_rise lag at {mhz} MHz, {ff} fF"


# one arc of every cell with an I-ECRL clock arc, its own lag at each of LAG_POINTS: the worst over
# the vectors the deck runs (every one that makes the rail high)
LAGS = [Figure(lag_name(c, f, ff), c, "delay", _lag(c, lag_deck(c)[1], lag_deck(c)[2], mhz=f, ff=ff),
               _worst(f"lag:{c}", f"res_lag_{f}_{ff}_", least=1), True, _ref(lag_deck(c)[2], mhz=f))
        for c in LAG_CELLS for f, ff in LAG_POINTS]
FIGURES += LAGS
# The Liberty's entry types, and those compared here: all but the setups (setup_rising and
# setup_falling), which the Liberty takes from chains of gates on one ramp (serec/sim/depth.py) and
# tests/test_27_depth.py compares.
ENTRY_TYPES = ("delay", "transition", "setup", "hold", "capacitance", "energy", "leakage")
COMPARED_ELSEWHERE = {"setup": "tests/test_27_depth.py"}
KINDS = tuple(k for k in ENTRY_TYPES if k not in COMPARED_ELSEWHERE)


@dataclass(frozen=True)
class Row:
    figure: Figure
    lib: float
    sim: float
    ok: bool

    @property
    def diff(self) -> str:
        """The difference as the gate sees it: in % of |sim|, and in ps for a time."""
        d = self.lib - self.sim
        pct = f"{100 * d / abs(self.sim):+.2f} %" if self.sim else "0 (both 0)" if not d else "inf %"
        return pct + (f" / {d * 1e12:+.2f} ps" if self.figure.is_time else "")


def compare(lib: libparse.Group, res: dict, figures=FIGURES) -> list[Row]:
    rows = []
    for f in figures:
        lv, sv = f.lib(lib), f.sim(res)
        rows.append(Row(f, lv, sv, within_resim(lv, sv, f.is_time)))
    return rows


def si(v: float, is_time: bool, kind: str) -> str:
    if is_time:
        return f"{v * 1e9:.5g} ns"
    return {"capacitance": f"{v * 1e15:.5g} fF", "energy": f"{v * 1e15:.5g} fJ",
            "leakage": f"{v * 1e12:.5g} pW"}[kind]


def table_text(rows: list[Row]) -> str:
    """The comparison as a Markdown table."""
    out = ["| figure | Liberty | resim | difference | within |", "|---|---|---|---|---|"]
    for r in rows:
        f = r.figure
        out.append(f"| {f.name} | {si(r.lib, f.is_time, f.kind)} | {si(r.sim, f.is_time, f.kind)} | {r.diff} | "
                   f"{'yes' if r.ok else 'NO'} |")
    return "\n".join(out)


def lag_table_text(rows: list[Row]) -> str:
    """The own lags of LAGS, a cell a row: Liberty / bench (ps) at each of LAG_POINTS, and the
    largest difference as the gate sees it (in % of its limit)."""
    by = {r.figure.name: r for r in rows}
    out = ["| cell | " + " | ".join(f"{f} MHz, {c} fF: Liberty / bench ps" for f, c in LAG_POINTS) + " | worst, % of the limit |",
           "|---|" + "---|" * (len(LAG_POINTS) + 1)]
    for cell in LAG_CELLS:
        rs = [by[lag_name(cell, f, c)] for f, c in LAG_POINTS]
        worst = max(abs(r.lib - r.sim) / resim_limit(r.sim, True) for r in rs)
        out.append(f"| {cell} | " + " | ".join(f"{r.lib * 1e12:.2f} / {r.sim * 1e12:.2f}" for r in rs)
                   + f" | {100 * worst:.0f} %{'' if all(r.ok for r in rs) else ' NO'} |")
    return "\n".join(out)

