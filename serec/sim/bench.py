"""Transient bench of a dual-rail I-ECRL cell on the table's power clocks, one ngspice run per corner.

All vectors run in one session: for a gate every vector of its true inputs, counted up and then
down (so each vector is seen twice and each input both rises and falls); for the flip-flop a
fixed D sequence holding every transition. Inputs and their complements change in the valleys of
PC (the gates' clock). An output is read at the first peak of its own stage's clock at or after
PC's peak of the vector's cycle, and judged against the cell's functional model (the `logic` of
its topology) and the level limits of the rule table. A flip-flop's stored level (its high
output as its clock ends the low phase, in cycles where it keeps its bit) is judged too.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from . import clocks as clk, ngspice
from ..cells import logic as logicmod
from ..cells.netlist import Topology
from ..signoff.magic import subckt_ports


# How every bench wires a cell's rails and bodies: VPWR and VPB on the `vpwr` node, VGND and VNB on ground.
RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def input_points(bits, period: float, edge: float, high: float) -> list[tuple[float, float]]:
    """PWL of an input holding bits[i] through cycle i, each change an `edge` long ramp centred
    on the cycle boundary (PC's valley)."""
    pts = []
    for i, b in enumerate(bits):
        v = high if b else 0.0
        pts += [(0.0 if i == 0 else i * period + edge / 2, v), ((i + 1) * period - edge / 2, v)]
    return pts


@dataclass(frozen=True)
class Bench:
    freq: float                 # power-clock frequency, Hz
    load: float                 # capacitance on each output, F
    high_min: float             # high output at the peak, at least (V)
    low_max: float              # low output at the peak, at most (V)
    clocking: dict = field(default_factory=dict)   # power clock -> waveform (fractions of the period)
    stored_min: float = 0.0     # a flip-flop's stored high at the end of the low phase, at least (V)
    edge: float = 0.5e-9        # input edge time, inside the valley

    @classmethod
    def from_rules(cls, r) -> "Bench":
        return cls(freq=r.signoff("pc_freq_mhz") * 1e6, load=r.signoff("load_ff") * 1e-15,
                   high_min=r.signoff("level_high"), low_max=r.signoff("level_low"),
                   clocking={n: r.clock(n) for n in r.clocks}, stored_min=r.signoff("stored_min"))


# Time steps a period: 0.02 ns at 20 MHz. Levels move by tens of uV between 0.1 and 0.02 ns.
STEPS = 2500

# The flip-flop's D, one bit a cycle: 0->1, 1->1, 1->0, 0->0 each seen more than once.
D_SEQUENCE = "011001011100"


def sequence(topo: Topology) -> list[dict[str, int]]:
    """A gate: every vector of the true inputs, counting up, then the same counting down.
    A flip-flop: D_SEQUENCE."""
    if topo.sequential:
        (d,) = topo.true_inputs
        return [{d: int(b)} for b in D_SEQUENCE]
    vs = logicmod.vectors(topo.true_inputs)
    return vs + vs[::-1]


def read_time(topo: Topology, out: str, cycle: int, b: Bench) -> float:
    """When `out` is read for the vector of `cycle`: the first stage's peak of that cycle, then
    each later stage up to `out`'s at its own clock's first peak after the stage before it
    (iecrl_dff's Q at PC2's peak after PC's; iecrl_dffpc's Q at the next PC peak after that)."""
    T = 1 / b.freq
    t = clk.peak_time(b.clocking[topo.stages[0].clock], cycle, T)
    last = topo.stages.index(topo.stage_of(out))
    for st in topo.stages[1:last + 1]:
        w = b.clocking[st.clock]
        j = cycle - 2
        while clk.peak_time(w, j, T) <= t + 1e-15:
            j += 1
        t = clk.peak_time(w, j, T)
    return t


def kept(topo: Topology, vectors) -> list[int]:
    """Cycles after which a flip-flop keeps its bit (the next D is the same): the stored level is
    read at the end of those low phases. When D changes, stage 1 writes the new bit while stage 2
    is low, so there is nothing to hold."""
    if not topo.holding:
        return []
    return [i for i in range(len(vectors) - 1) if vectors[i + 1] == vectors[i]]


def stored_time(topo: Topology, out: str, cycle: int, b: Bench) -> float:
    """End of the low phase after `out` was read for `cycle`: its clock's next rise."""
    T = 1 / b.freq
    w = b.clocking[topo.stage_of(out).clock]
    return read_time(topo, out, cycle, b) + (1 - w["rise"] - w["high"] / 2) * T


def judge(topo: Topology, vec: dict[str, int], levels: dict[str, float], b: Bench) -> list[str]:
    """Failures of one clock peak: each true output against the functional model and the levels."""
    out = []
    for y, expr in topo.logic.items():
        want = logicmod.evaluate(expr, vec)
        hi, lo = (y, y + "B") if want else (y + "B", y)
        if levels[hi] < b.high_min:
            out.append(f"{vec}: {hi} high {levels[hi]:.4f} V < {b.high_min} V")
        if levels[lo] > b.low_max:
            out.append(f"{vec}: {lo} low {levels[lo]:.4f} V > {b.low_max} V")
    return out


def judge_stored(held: dict[str, float], b: Bench) -> list[str]:
    """A stored bit: the higher output at the end of the low phase must keep b.stored_min."""
    o, v = max(held.items(), key=lambda kv: kv[1])
    return [] if v >= b.stored_min else [f"{o} stored {v:.4f} V < {b.stored_min} V"]


def worst_levels(peaks) -> dict[str, float]:
    """The figures of a run: the lowest high and the highest low over all its peaks."""
    return {"worst_high": min(max(v.values()) for _, v in peaks),
            "worst_low": max(min(v.values()) for _, v in peaks)}


def _pwl(points) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def deck(netlist: Path, topo: Topology, corner: dict, b: Bench, vectors) -> str:
    T = 1 / b.freq
    n = len(vectors)
    peak, vdd = corner["pc_peak"], corner["vpwr"]
    reads = {(o, i): read_time(topo, o, i, b) for i in range(n) for o in topo.outputs}
    stores = {(o, i): stored_time(topo, o, i, b) for i in kept(topo, vectors) for o in topo.holding}
    stop = max([*reads.values(), *stores.values()]) + T / 20
    sources = [f"V{c.lower()} {c.lower()} 0 PWL({_pwl(clk.points(w, T, stop, peak))})" for c, w in b.clocking.items()]
    for p in topo.true_inputs:
        for pin, inv in ((p, False), (p + "B", True)):
            pts = input_points([vec[p] != inv for vec in vectors], T, b.edge, vdd)
            sources.append(f"V{pin.lower()} {pin.lower()} 0 PWL({_pwl(pts)})")
    conn = dict(RAILS)
    conn.update({p: p.lower() for p in topo.inputs + topo.outputs + tuple(b.clocking)})
    ports = subckt_ports(netlist, topo.name)
    missing = [p for p in ports if p not in conn]
    if missing:
        raise ValueError(f"{topo.name}: ports {missing} have no connection in the bench")
    meas = [f".meas tran {o.lower()}_{i} FIND v({o.lower()}) AT={t:.6g}" for (o, i), t in reads.items()]
    meas += [f".meas tran stored_{o.lower()}_{i} FIND v({o.lower()}) AT={t:.6g}" for (o, i), t in stores.items()]
    return "\n".join([
        f"* {topo.name} at {corner['name']}: power clocks {', '.join(b.clocking)} 0..{peak} V at {b.freq:g} Hz, "
        f"{b.load:g} F per output, {corner['temp']} C",
        kit.fet_models(corner['models']),
        f".include {netlist}",
        ".option num_threads=1",
        f".temp {corner['temp']}",
        f"Vvpwr vpwr 0 {vdd}",
        *sources,
        f"Xdut {' '.join(conn[p] for p in ports)} {topo.name}",
        *[f"C{o.lower()} {o.lower()} 0 {b.load:g}" for o in topo.outputs],
        # start discharged, as after a recovery phase; a floating node then needs no DC solution
        f".tran {T / STEPS:.6g} {stop:.6g} uic",
        *meas,
        ".end", ""])


def run(netlist: Path, topo: Topology, corner: dict, workdir: Path, b: Bench, vectors=None) -> dict:
    """Simulate; returns {'corner', 'peaks': [(vector, {output: V})], 'stored': [(vector, V)],
    'failures': [...], 'netlist', 'deck', 'log'}. No failures: every peak is right and within the
    levels, and a flip-flop's stored high at least b.stored_min."""
    vectors = vectors or sequence(topo)
    netlist = Path(netlist).resolve()      # ngspice runs in workdir: paths must not be relative
    sp = ngspice.write(deck(netlist, topo, corner, b, vectors), workdir, f"{topo.name}_{corner['name']}")
    keep = kept(topo, vectors)
    vals = ngspice.run(sp, [f"{o.lower()}_{i}" for i in range(len(vectors)) for o in topo.outputs]
                       + [f"stored_{o.lower()}_{i}" for i in keep for o in topo.holding])
    peaks, stored, failures = [], [], []
    for i, vec in enumerate(vectors):
        levels = {o: vals[f"{o.lower()}_{i}"] for o in topo.outputs}
        held = {o: vals[f"stored_{o.lower()}_{i}"] for o in topo.holding} if i in keep else {}
        peaks.append((vec, levels))
        failures += [f"cycle {i} {f}" for f in judge(topo, vec, levels, b)]
        if held:
            stored.append((vec, max(held.values())))
            failures += [f"cycle {i} {f}" for f in judge_stored(held, b)]
    return {"corner": corner["name"], "peaks": peaks, "stored": stored, "failures": failures,
            "netlist": netlist, "deck": sp, "log": sp.with_suffix(".log")}
