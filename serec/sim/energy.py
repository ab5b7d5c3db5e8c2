"""Energy per cycle of one cell in one open ngspice session, for the energy report and for the
Liberty characterizer's clock-pin internal power.

**What is counted.** For every source the net energy it delivers over whole cycles, the integral
of -v*i over `cycles` whole periods, after the cell's settling periods from the start (an I-ECRL
cell discharged, `uic`; a kit cell at its DC operating point; the count is the rule table's
energy_settle, see `settle_count`) and starting `OFFSET` of a period into the next, where nothing
switches:
what a source takes back (an I-ECRL power clock recovering the output charge on its falling ramp)
is subtracted. Divided by the number of cycles. An I-ECRL cell's figure (`total`) is what its
power clocks deliver, PC + PC2; a kit cell's is what VPWR (with VPB on it) delivers. Apart from
it: VPWR of an I-ECRL cell (its n-wells only), the energy the ideal input sources deliver into
the input pins (`inputs`, both rails of a dual-rail input; the kit flip-flop's CLK among them
and also on its own), and an I-ECRL clock's gross delivered energy (the integral of the positive
part of its power, `gross`: net plus what it took back).

**Activity.** "toggle": the first true input (A; the flip-flops' D; the mux's A0) changes every
cycle, 0 1 0 1 ..., the other true inputs held at the value that lets the output follow it
(`held`: iecrl_nand2 and nand2_1 B = 1, iecrl_xor2 and xor2_1 B = 0, iecrl_or2 and or2_1 B = 0,
iecrl_mux2 and mux2_1 A1 = 0 and S = 0), so every output changes every cycle. "constant": the
toggled input held at 1 and the others as with "toggle". Dual-rail inputs move with their
complements (A and AB), in PC's valleys as the sign-off bench does (edges
bench.Bench.edge long, centred on the end of each cycle); the kit cells' inputs at the same
instants with the CMOS benches' input ramp (cmos_limits.yaml inverter.ramp_ps), and the kit
flip-flop's CLK a square wave at the same frequency, rising half a period after D moves, in both
activities. A power clock the cell does not use (PC2 of a gate) is held at 0 V, so it delivers 0.

**Outputs** are read every measured cycle, I-ECRL outputs at their clock's peak as the sign-off
bench reads them, kit outputs at the end of the cycle; `worst_high`/`worst_low` are the lowest
high and highest low of the reads as the cell's function says (the caller holds them to limits).

**Leakage** (`leakage`, `kit_leakage`, in the same session after the energy points): the power
each source delivers at the cell's DC operating point with the constant activity's inputs and the
power clocks at their peak; see the section below for why a DC point and what was measured.

Harness (serec.sim.harness) carries an I-ECRL cell; KitBench below carries a kit cell in the
same deck style (same rails, sources named V<port>, loads C<port>), on serec.sim.session.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells import logic as logicmod
from ..cells.netlist import CLOCKS
from ..rules import load as load_rules
from ..signoff.magic import subckt_ports
from . import bench
from .bench import RAILS, input_points
from .harness import alter_pwl, write_deck
from .session import Session

ACTIVITIES = ("toggle", "constant")
# The window: CYCLES whole periods starting OFFSET periods after the cell's settling periods from
# the start (settle_count: the rule table's energy_settle, measured per cell by
# bench/energy_settle.py). OFFSET puts the window's ends where no input or CLK edge is in progress
# (with the window's ends on the edges, the kit flip-flop's input energy read 2.0 to 2.5 fJ instead
# of 1.6 fJ) and every power clock ramps smoothly.
SETTLE = 1          # the fewest settling periods a figure is taken after (serec.sim.kitblock's too)
CYCLES = 2          # measured periods (even, so the window holds whole toggling patterns)
OFFSET = 0.25
STEPS = 2000        # the time step is at most T / STEPS (T / 500 stalls at 100 MHz)


@dataclass(frozen=True)
class KitCell:
    """A kit cell's function as this bench drives it: `inputs` are its data inputs, `clock` its
    clock pin (sampled on the rising edge) or None, `logic` output -> expression of the inputs."""
    name: str
    inputs: tuple[str, ...]
    logic: dict
    clock: str | None = None

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(self.logic)

    @property
    def sequential(self) -> bool:
        return self.clock is not None

    @property
    def true_inputs(self) -> tuple[str, ...]:
        return self.inputs


# The kit cells serec's cells are compared with (sky130_fd_sc_hd: Y = !(A & B), X = A ^ B, a
# positive-edge D flip-flop, X = A | B and X = S ? A1 : A0), each beside the serec cell of the same
# function (n2n2p_nand2 beside nand2_1 too, and both flip-flop forms, iecrl_dff and iecrl_dffpc,
# beside dfxtp_1). Their held inputs come from `held` as for serec's.
KIT_CELLS = {k.name: k for k in (
    KitCell("sky130_fd_sc_hd__nand2_1", ("A", "B"), {"Y": "!(A & B)"}),
    KitCell("sky130_fd_sc_hd__xor2_1", ("A", "B"), {"X": "A ^ B"}),
    KitCell("sky130_fd_sc_hd__dfxtp_1", ("D",), {"Q": "D"}, clock="CLK"),
    KitCell("sky130_fd_sc_hd__or2_1", ("A", "B"), {"X": "A | B"}),
    KitCell("sky130_fd_sc_hd__mux2_1", ("A0", "A1", "S"), {"X": "(S & A1) | (!S & A0)"}),
)}
PAIRS = {"iecrl_nand2": "sky130_fd_sc_hd__nand2_1", "n2n2p_nand2": "sky130_fd_sc_hd__nand2_1",
         "iecrl_xor2": "sky130_fd_sc_hd__xor2_1", "iecrl_dff": "sky130_fd_sc_hd__dfxtp_1",
         "iecrl_dffpc": "sky130_fd_sc_hd__dfxtp_1",
         "iecrl_or2": "sky130_fd_sc_hd__or2_1", "iecrl_mux2": "sky130_fd_sc_hd__mux2_1"}


def held(cell, toggled: str | None = None) -> dict[str, int]:
    """Values of the true inputs other than the toggled one (default the first) under which every
    output follows the toggled input: the first such vector counting up."""
    first = toggled or cell.true_inputs[0]
    rest = [p for p in cell.true_inputs if p != first]
    for vec in logicmod.vectors(tuple(rest)) if rest else [{}]:
        outs = [[logicmod.evaluate(e, {**vec, first: a}) for a in (0, 1)] for e in cell.logic.values()]
        if all(o[0] != o[1] for o in outs):
            return dict(vec)
    raise ValueError(f"{cell.name}: no held inputs let every output follow {first}")


def vectors(cell, activity: str, n: int, toggled: str | None = None) -> list[dict[str, int]]:
    """The true inputs of each of n cycles: the toggled input (default the first) 0 1 0 1 ...
    ("toggle") or 1 ("constant"), the others held (see `held`)."""
    if activity not in ACTIVITIES:
        raise ValueError(f"activity {activity!r} is not one of {', '.join(ACTIVITIES)}")
    first = toggled or cell.true_inputs[0]
    rest = held(cell, first)
    return [{**rest, first: (i % 2 if activity == "toggle" else 1)} for i in range(n)]


def square_points(period: float, stop: float, ramp: float, high: float) -> list[tuple[float, float]]:
    """A clock pin's PWL: low, rising at T/2 of every cycle and falling at its end (ramps centred)."""
    pts, i = [(0.0, 0.0)], 0
    while i * period < stop:
        up, down = (i + 0.5) * period, (i + 1) * period
        pts += [(up - ramp / 2, 0.0), (up + ramp / 2, high), (down - ramp / 2, high), (down + ramp / 2, 0.0)]
        i += 1
    return pts


def settle_count(cell: str, rules=None) -> int:
    """The settling periods of `cell` (serec's or the kit's) before its energy window: the rule
    table's energy_settle (Rules.energy_settle), of `rules` or else the default table."""
    return (rules or load_rules()).energy_settle(cell)


def settle_moves(series) -> list[float]:
    """How far a figure moves over two more settling periods: for a figure after k = 0, 1, ...
    periods (`series`, as `windows` gives them), |after k - after k + 2| / |after k + 2| for each k
    with a k + 2 (the window two periods on shares no period with it)."""
    return [abs(series[k] - series[k + 2]) / abs(series[k + 2]) for k in range(len(series) - 2)]


def settled(series, tol: float) -> int | None:
    """The fewest settling periods (at least SETTLE) from which every move of `series`
    (settle_moves) is at most `tol`; None if the last one is not (measure further)."""
    m = settle_moves(series)
    k = len(m)
    while k > 0 and m[k - 1] <= tol:
        k -= 1
    return None if k == len(m) else max(k, SETTLE)


def _windows(freq: float, cycles: int, settles) -> tuple[float, list[tuple[float, float]]]:
    """The period and each window [t0, t1] (s), one per settling count."""
    if cycles < 2 or cycles % 2:
        raise ValueError(f"cycles must be even and at least 2 (the toggling pattern repeats every two), not {cycles}")
    if not settles or any(not isinstance(k, int) or k < 0 for k in settles):
        raise ValueError(f"settling counts must be whole numbers of periods, got {settles!r}")
    T = 1 / freq
    return T, [((k + OFFSET) * T, (k + OFFSET + cycles) * T) for k in settles]


def _measure(h, sources: dict[str, tuple[str, str]], reads: dict[str, tuple[str, float]],
             gross: tuple[str, ...], T: float, wins: list[tuple[float, float]], stop: float,
             extra: dict[str, str] | None = None) -> dict[str, float]:
    """One transient: net energy of each source (name -> (node, source)) over each window [t0, t1]
    (`e_<name>_<window>`), gross energy of the `gross` ones (`g_...`), each read (name -> (node,
    time)) and the `extra` measurements (they may use each source's power p_<name> and each gross
    one's positive part q_<name>). Joules and volts."""
    lets, meas = {}, {}
    for n, (node, src) in sources.items():
        lets[f"p_{n}"] = f"-v({node})*i({src})"
    for n in gross:
        lets[f"q_{n}"] = f"(p_{n}+abs(p_{n}))/2"
    for w, (t0, t1) in enumerate(wins):
        for n in sources:
            meas[f"e_{n}_{w}"] = f"tran INTEG p_{n} FROM={t0:.9g} TO={t1:.9g}"
        for n in gross:
            meas[f"g_{n}_{w}"] = f"tran INTEG q_{n} FROM={t0:.9g} TO={t1:.9g}"
    for n, (node, t) in reads.items():
        meas[f"r_{n}"] = f"tran FIND v({node}) AT={t:.9g}"
    meas.update(extra or {})
    return h.tran(T / STEPS, stop, meas, lets)


def _levels(cell, vecs, got) -> dict:
    """Reads of the measured cycles [(cycle, vector)] judged by the function: every read, the
    lowest high and the highest low (None where no output was that level)."""
    highs, lows, peaks = [], [], []
    for k, vec in vecs:
        lv = {o: got[f"r_{o.lower()}_{k}"] for o in cell.outputs}
        peaks.append((vec, lv))
        for y, expr in cell.logic.items():
            want = logicmod.evaluate(expr, vec)
            if y + "B" in lv:       # dual rail
                hi, lo = (y, y + "B") if want else (y + "B", y)
                highs.append(lv[hi])
                lows.append(lv[lo])
            else:
                (highs if want else lows).append(lv[y])
    return {"peaks": peaks, "worst_high": min(highs) if highs else None, "worst_low": max(lows) if lows else None}


def _stimulus(h, clocking: dict, T: float, stop: float, activity: str, n: int, toggled: str | None):
    """The power clocks the cell uses (the others at 0 V) and the dual-rail inputs of n cycles
    of the activity (see the module's text) up to `stop`: (the vectors, the clocks used)."""
    topo = h.topo
    used = {s.clock for s in topo.stages}
    h.clocks({c: w for c, w in clocking.items() if c in used}, T, stop)
    vecs = vectors(topo, activity, n, toggled)
    vdd, edge = h.corner["vpwr"], bench.Bench.edge
    for p in topo.true_inputs:
        bits = [v[p] for v in vecs]
        h.drive(p, input_points(bits, T, edge, vdd))
        h.drive(p + "B", input_points([1 - b for b in bits], T, edge, vdd))
    return vecs, used


def per_cycle(h, clocking: dict, freq: float, activity: str, cycles: int = CYCLES,
              toggled: str | None = None, settle: int | None = None, split: bool = False) -> dict:
    """Energy per cycle of the I-ECRL cell in Harness `h` (see the module's text) at `freq` Hz:
    {'PC', 'PC2' (J, net, each power clock; 0 for a clock the cell does not use), 'total' (PC +
    PC2), 'VPWR', 'inputs' (J), 'gross' {used clock: J}, 'freq', 'activity', 'cycles', 'settle',
    'vectors' (the true inputs of every cycle), 'peaks', 'worst_high', 'worst_low'}. `clocking` is
    the rule table's (power clock -> waveform); the outputs carry the loads the harness holds. Every
    source of the harness is measured, so sources it adds (Harness `sources`) are left as set.
    `toggled`: the true input that toggles (default the first), the others held (see `held`).
    `settle`: settling periods before the window (default the cell's, settle_count). `split`: also
    'ramps', the same cycles split by clock ramp (see `windows`)."""
    settle = settle_count(h.topo.name) if settle is None else settle
    return windows(h, clocking, freq, activity, (settle,), cycles, toggled, split)[0]


def windows(h, clocking: dict, freq: float, activity: str, settles, cycles: int = CYCLES,
            toggled: str | None = None, split: bool = False) -> list[dict]:
    """per_cycle's figures after each of several settling counts, from one transient that runs to
    the end of the last window (a window's figure does not depend on what follows it): one dict
    per count, in the order of `settles`. With `split`, the first count's dict also holds 'ramps':
    where each power clock's energy goes in the `cycles` cycles after that count, clock -> {'rise',
    'fall' (J per cycle, net on its rising and on its falling ramp: delivered, taken back as a
    negative), 'fall_gross' (J per cycle it delivers while falling), 'high_at_mid_fall' (V, the
    lowest over those cycles of the output rail its stage drove high, read halfway down the falling
    ramp; None for a stage without output pins), 'clock_at_mid_fall' (V)}; the transient then runs
    on to the end of the last falling ramp."""
    topo = h.topo
    T, wins = _windows(freq, cycles, settles)
    stop = max(t1 for _, t1 in wins)
    edges = _ramp_edges(topo, clocking, T, settles[0], cycles) if split else {}
    b = bench.Bench(freq=freq, load=0.0, high_min=0.0, low_max=0.0, clocking=clocking)
    measured = sorted({k for s in settles for k in range(s, s + cycles)})
    reads = {f"{o.lower()}_{k}": (o.lower(), bench.read_time(topo, o, k, b)) for k in measured for o in topo.outputs}
    # the run holds every read too (iecrl_dffpc's Q of a cycle is read a period later)
    stop = max([stop] + [e[-1][3] for e in edges.values()] + [t + T / 20 for _, t in reads.values()])
    # the last window ends in the cycle after its last whole one
    vecs, used = _stimulus(h, clocking, T, stop, activity, max(max(settles) + cycles, int(stop / T)) + 1, toggled)
    sources = {p.lower(): (p.lower(), f"v{p.lower()}") for p in h.driven}
    sources["vpwr"] = ("vpwr", "vvpwr")
    clocks = tuple(c.lower() for c in clocking if c in h.driven and c in used)
    got = _measure(h, sources, reads, clocks, T, wins, stop, _ramp_meas(topo, edges))
    out = []
    for w, s in enumerate(settles):
        e = {k: got[f"e_{k}_{w}"] / cycles for k in sources}
        res = {c: e.get(c.lower(), 0.0) for c in ("PC", "PC2")}
        res.update(total=res["PC"] + res["PC2"], VPWR=e["vpwr"],
                   inputs=sum(e[p.lower()] for p in topo.inputs),
                   gross={c.upper(): got[f"g_{c}_{w}"] / cycles for c in clocks},
                   freq=freq, activity=activity, cycles=cycles, settle=s, vectors=vecs[:s + cycles + 1])
        res.update(_levels(topo, [(k, vecs[k]) for k in range(s, s + cycles)], got))
        out.append(res)
    if split:
        out[0]["ramps"] = _ramp_figures(topo, edges, got, cycles)
    return out


def _rails(topo, clock: str) -> list[str]:
    """The cell's output pins driven by the stages on `clock` (none for iecrl_dff's PC)."""
    return [o for s in topo.stages if s.clock == clock for o in s.outputs if o in topo.outputs]


def _ramp_edges(topo, clocking: dict, T: float, settle: int, cycles: int) -> dict:
    """clock -> per cycle after `settle`: (rise start, rise end, fall start, fall end), s, for
    each power clock the cell uses."""
    edges = {}
    for c in (c for c in clocking if any(s.clock == c for s in topo.stages)):
        w = clocking[c]
        fall = w["offset"] + w["rise"] + w["high"]
        edges[c] = [((k + w["offset"]) * T, (k + w["offset"] + w["rise"]) * T, (k + fall) * T,
                     (k + fall + w["fall"]) * T) for k in range(settle, settle + cycles)]
    return edges


def _ramp_meas(topo, edges: dict) -> dict[str, str]:
    """The measurements of the split by ramp (on _measure's power vectors p_<clock>, q_<clock>)."""
    meas = {}
    for c, es in edges.items():
        n = c.lower()
        for k, (r0, r1, f0, f1) in enumerate(es):
            meas[f"rise_{n}_{k}"] = f"tran INTEG p_{n} FROM={r0:.9g} TO={r1:.9g}"
            meas[f"fall_{n}_{k}"] = f"tran INTEG p_{n} FROM={f0:.9g} TO={f1:.9g}"
            meas[f"fallg_{n}_{k}"] = f"tran INTEG q_{n} FROM={f0:.9g} TO={f1:.9g}"
            meas[f"mid_{n}_{k}"] = f"tran FIND v({n}) AT={(f0 + f1) / 2:.9g}"
            for o in _rails(topo, c):
                meas[f"top_{o.lower()}_{k}"] = f"tran FIND v({o.lower()}) AT={f0:.9g}"
                meas[f"mid_{o.lower()}_{k}"] = f"tran FIND v({o.lower()}) AT={(f0 + f1) / 2:.9g}"
    return meas


def _ramp_figures(topo, edges: dict, got: dict, cycles: int) -> dict:
    out = {}
    for c in edges:
        n, ks = c.lower(), range(cycles)
        outs = [o.lower() for o in _rails(topo, c)]
        high = [got[f"mid_{max(outs, key=lambda o: got[f'top_{o}_{k}'])}_{k}"] for k in ks] if outs else []
        out[c] = {"rise": sum(got[f"rise_{n}_{k}"] for k in ks) / cycles,
                  "fall": sum(got[f"fall_{n}_{k}"] for k in ks) / cycles,
                  "fall_gross": sum(got[f"fallg_{n}_{k}"] for k in ks) / cycles,
                  "high_at_mid_fall": min(high) if high else None, "clock_at_mid_fall": got[f"mid_{n}_0"]}
    return out


class KitBench:
    """A kit cell in one ngspice session, in Harness's deck style: VPWR/VPB on `vpwr` (source
    Vvpwr), VGND/VNB on ground, every input and clock pin on a node of its lower-case name driven
    by a PWL source V<pin>, every output loaded by C<pin> of `load` farads."""

    def __init__(self, netlist: Path, cell: KitCell, corner: dict, workdir: Path, load: float):
        self.cell, self.corner = cell, corner
        self.netlist = Path(netlist).resolve()
        self.ports = subckt_ports(self.netlist, cell.name)
        rails = RAILS
        self.driven = [p for p in self.ports if p in cell.inputs or p == cell.clock]
        self.outputs = [p for p in self.ports if p in cell.outputs]
        unknown = [p for p in self.ports if p not in rails and p not in self.driven and p not in self.outputs]
        missing = [p for p in (*cell.inputs, *cell.outputs, *([cell.clock] if cell.clock else [])) if p not in self.ports]
        if unknown or missing:
            raise ValueError(f"{cell.name}: ports {unknown} have no place in the bench, {missing} are missing")
        deck = write_deck(workdir, cell.name, corner, self.netlist, self.ports, self.driven, self.outputs, load)
        self.session = Session(deck)

    def drive(self, port: str, points) -> None:
        if port not in self.driven:
            raise ValueError(f"{self.cell.name}: {port} is not a driven port")
        alter_pwl(self.session, port, points)

    def tran(self, step: float, stop: float, meas: dict[str, str], lets: dict[str, str] | None = None) -> dict[str, float]:
        """A transient from the cell's DC operating point with the sources' values at 0 s (a
        static CMOS cell has one). From a discharged start instead, nodes left floating between
        off devices kept charging through the window: xor2_1 held constant read about 0.015 fJ a
        cycle at 20 and at 100 MHz, falling as the window grew, where its leakage is 0.0007 and
        0.00015 fJ."""
        return self.session.measure(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", meas, lets)

    def op(self, lets: dict[str, str]) -> dict[str, float]:
        """The cell's DC operating point with the sources' values at 0 s; each `let` by name."""
        return self.session.op(lets)

    def close(self) -> None:
        self.session.close()

    def __enter__(self) -> "KitBench":
        return self

    def __exit__(self, *exc) -> None:
        self.close()


def kit_per_cycle(k: KitBench, freq: float, activity: str, ramp: float, cycles: int = CYCLES,
                  settle: int | None = None) -> dict:
    """Energy per cycle of the kit cell in KitBench `k` at `freq` Hz, inputs ramped over `ramp`
    seconds: {'VPWR' (J, net), 'total' (= VPWR), 'inputs' (J, every driven pin, CLK included),
    'CLK' (J, 0 without a clock pin), 'freq', 'activity', 'cycles', 'settle', 'vectors', 'peaks',
    'worst_high', 'worst_low'}. Outputs are read at the end of each measured cycle. `settle`:
    settling periods before the window (default the cell's, settle_count)."""
    settle = settle_count(k.cell.name) if settle is None else settle
    return kit_windows(k, freq, activity, ramp, (settle,), cycles)[0]


def kit_windows(k: KitBench, freq: float, activity: str, ramp: float, settles, cycles: int = CYCLES) -> list[dict]:
    """kit_per_cycle's figures after each of several settling counts, from one transient (as
    `windows`)."""
    cell = k.cell
    T, wins = _windows(freq, cycles, settles)
    n = max(settles) + cycles + 1
    stop = max(t1 for _, t1 in wins)
    vecs = vectors(cell, activity, n)
    vdd = k.corner["vpwr"]
    for p in cell.inputs:
        k.drive(p, input_points([v[p] for v in vecs], T, ramp, vdd))
    if cell.clock:
        k.drive(cell.clock, square_points(T, stop, ramp, vdd))
    measured = sorted({c for s in settles for c in range(s, s + cycles)})
    reads = {f"{o.lower()}_{c}": (o.lower(), (c + 1) * T - ramp) for c in measured for o in cell.outputs}
    sources = {p.lower(): (p.lower(), f"v{p.lower()}") for p in k.driven}
    sources["vpwr"] = ("vpwr", "vvpwr")
    got = _measure(k, sources, reads, (), T, wins, stop)
    out = []
    for w, s in enumerate(settles):
        e = {p: got[f"e_{p}_{w}"] / cycles for p in sources}
        res = {"VPWR": e["vpwr"], "total": e["vpwr"], "inputs": sum(e[p.lower()] for p in k.driven),
               "CLK": e[cell.clock.lower()] if cell.clock else 0.0,
               "freq": freq, "activity": activity, "cycles": cycles, "settle": s, "vectors": vecs[:s + cycles + 1]}
        res.update(_levels(cell, [(c, vecs[c]) for c in range(s, s + cycles)], got))
        out.append(res)
    return out


# ---- leakage ------------------------------------------------------------------------------
# The leakage point, in the same session as the energy points: the cell's DC operating point with
# the inputs at the constant activity's vector and each power clock the cell uses at its peak (a
# clock it does not use at 0 V): the state an evaluation leaves when the clock stops at its peak,
# settled. Each source's power there, -v*i, is the power the cell draws to hold that state, its
# leakage. A DC point rather than a transient held at the peak because some cells settle slowly:
# behind an on NMOS passing a high, a stack's inner node creeps up for microseconds. Measured
# (extracted, PC's power): iecrl_mux2 at tt drew 166.8 pW 1.5 to 2 periods of 5 MHz after PC had
# stopped, 46.4 pW 10 to 12 periods after, 32.39 pW 100 to 110 periods after, and 32.15 pW at the DC
# point; iecrl_xor2 at ss 259.5 pW 100 periods after, 259.3 pW at the DC point; iecrl_or2,
# n2n2p_nand2 and iecrl_dff equal the DC point within 0.01 % from 1.5 periods on.
# A kit gate's leakage is its DC point too (VPWR's power). A kit flip-flop has none here: with its
# clock still, its DC point has no one state (a latch holds either), and held after a clock pulse
# its VPWR power had not settled after 60 periods of 5 MHz (dfxtp_1 at tt: 137 pW 1.5 periods after
# the pulse, 66 pW 10 periods after, 58 pW 50 periods after).


def _const(v: float) -> list[tuple[float, float]]:
    return [(0.0, v), (1.0, v)]


def _op_figures(b, sources: list[str], outputs) -> dict[str, float]:
    """The operating point of bench `b` (Harness or KitBench): each source's power (W) and each
    output's voltage."""
    lets = {f"w_{p.lower()}": f"-v({p.lower()})*i(v{p.lower()})" for p in sources}
    lets["w_vpwr"] = "-v(vpwr)*i(vvpwr)"
    lets.update({f"o_{o.lower()}": f"v({o.lower()})" for o in outputs})
    return b.op(lets)


def leakage(h, clocking: dict) -> dict:
    """The leakage of the I-ECRL cell in Harness `h` (see above): {'PC', 'PC2' (W, the power each
    power clock delivers; 0 for a clock the cell does not use), 'total' (PC + PC2), 'VPWR',
    'inputs' (W), 'vector', 'peaks', 'worst_high', 'worst_low'}, the outputs judged at that point.
    `clocking` names the power clocks the rule table drives."""
    topo = h.topo
    used = {s.clock for s in topo.stages}
    missing = used - set(clocking)
    if missing:
        raise ValueError(f"{topo.name}: no waveform for {sorted(missing)}")
    for c in CLOCKS:
        if c in h.driven:
            h.drive(c, _const(h.corner["pc_peak"] if c in used else 0.0))
    (vec,) = vectors(topo, "constant", 1)
    vdd = h.corner["vpwr"]
    for p in topo.true_inputs:
        h.drive(p, _const(vdd * vec[p]))
        h.drive(p + "B", _const(vdd * (1 - vec[p])))
    got = _op_figures(h, h.driven, topo.outputs)
    res = {c: got[f"w_{c.lower()}"] if c in used and c in h.driven else 0.0 for c in ("PC", "PC2")}
    res.update(total=res["PC"] + res["PC2"], VPWR=got["w_vpwr"],
               inputs=sum(got[f"w_{p.lower()}"] for p in topo.inputs), vector=vec)
    res.update(_levels(topo, [(0, vec)], {f"r_{o.lower()}_0": got[f"o_{o.lower()}"] for o in topo.outputs}))
    return res


def kit_leakage(k: KitBench) -> dict:
    """The same for the kit gate in KitBench `k`: {'VPWR', 'total' (= VPWR), 'inputs' (W),
    'vector', 'peaks', 'worst_high', 'worst_low'}. A flip-flop raises ValueError (see above)."""
    cell = k.cell
    if cell.sequential:
        raise ValueError(f"{cell.name}: a flip-flop has no leakage point (its DC point holds no one state)")
    (vec,) = vectors(cell, "constant", 1)
    for p in cell.inputs:
        k.drive(p, _const(k.corner["vpwr"] * vec[p]))
    got = _op_figures(k, k.driven, cell.outputs)
    res = {"VPWR": got["w_vpwr"], "total": got["w_vpwr"], "inputs": sum(got[f"w_{p.lower()}"] for p in k.driven),
           "vector": vec}
    res.update(_levels(cell, [(0, vec)], {f"r_{o.lower()}_0": got[f"o_{o.lower()}"] for o in cell.outputs}))
    return res
