"""The driven bench: an I-ECRL cell whose inputs come from library cells on the same power-clock
ramp, as in a block, not from ideal sources settled in the valley.

Each input pair of the cell (A/AB, ...) is the output pair of a driver instance on PC whose own
inputs change in PC's valleys; the driver evaluates on the same ramp as the cell, so the cell's
input rails rise late, with the ramp. A driver is one of
  - 'buf':  an X1 iecrl_buf;
  - 'x1':   the cell's own kind at X1 (its variant family's X1: iecrl_or2_hvt for iecrl_or2_2_hvt);
  - 'own':  the cell itself (at its drive).
A flip-flop has only the 'buf' driver: its own outputs are not on PC.
Every configuration is a circuit of its own in ONE ngspice run a corner (one thread). The cell's
outputs carry its rated load (signoff.load_ff x its drive); each driver's outputs carry the
driver's rated load besides the cell's inputs. The cell sees every vector of the sign-off bench
(serec.sim.bench.sequence), in the same order; a driver with several inputs takes, for a wanted
output bit, the vectors that give it in turn.

The verdict per read (the cell's outputs at serec.sim.bench.read_time): the rail the function
makes high at least signoff.level_high and the other at most signoff.level_low (a flip-flop's
stored level as the sign-off bench judges it), and the high rail through the upper slew fraction
(char.slew_pct) before its read: the instant after which the Liberty writes a through arc a full
period late (serec.sim.char.Cell.late). The bench runs at signoff.pc_freq_mhz, the SDC's period.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells import TOPOLOGIES, logic as logicmod
from ..cells.netlist import Topology
from . import bench
from .cascade import Cascade, Inst, wire

DRIVERS = ("buf", "x1", "own")
# Time steps a period: 0.05 ns at 20 MHz. Against the sign-off bench's 2500 (bench.STEPS), every
# worst level of iecrl_or2_4, iecrl_mux2_4 and iecrl_xor2 at ss, and of the old iecrl_or2_4 (X1's
# pull-downs, failing) at tt and ss, moved by at most 0.1 mV, in half the time; the hand bench
# (tests/cases/driven_x4_hand.sp) runs at 2500 and is held to 2 mV of this one.
STEPS = 1000


@dataclass(frozen=True)
class Driver:
    label: str          # one of DRIVERS
    cell: str           # its subckt name
    netlist: Path       # the file holding it (its R+C extraction)
    load: float         # F on each of its outputs, besides the cell's inputs
    kind: str = ""      # the library cell it is (default `cell`)


def driver_cells(cell: str) -> dict[str, str]:
    """label -> the library cell that drives `cell` in that configuration (see the module's text)."""
    from ..cells import variant_of, variants
    topo = TOPOLOGIES[cell]
    if topo.sequential:
        return {"buf": "iecrl_buf"}
    base, drive, pload = variant_of(cell) or (cell, 1, "svt")
    return {"buf": "iecrl_buf", "x1": variants.name(base, 1, pload), "own": cell}


def drive_of(cell: str) -> int:
    from ..cells import variant_of
    v = variant_of(cell)
    return v[1] if v else 1


def _driver_bits(kind: Topology, bits: list[int]) -> dict[str, list[int]]:
    """Inputs of a driver of kind `kind` that make its first output follow `bits`: for each wanted
    bit, the vectors giving it, taken in turn."""
    y, expr = next(iter(kind.logic.items()))
    vs = logicmod.vectors(kind.true_inputs)
    giving = {b: [v for v in vs if logicmod.evaluate(expr, v) == b] for b in (0, 1)}
    seen = {0: 0, 1: 0}
    out = {p: [] for p in kind.true_inputs}
    for b in bits:
        v = giving[b][seen[b] % len(giving[b])]
        seen[b] += 1
        for p in kind.true_inputs:
            out[p].append(v[p])
    return out


@dataclass(frozen=True)
class Read:
    config: str                 # the driver configuration's label
    cycle: int
    vector: dict                # the cell's true inputs
    levels: dict[str, str]      # output rail -> measurement of its level at the read
    peaks: dict[str, str]       # the high rail -> measurement of its highest level, ramp start to read
    stored: dict[str, str]      # output rail -> measurement of its stored level (a flip-flop's kept bits)


def build(cell: str, netlist: Path, drivers: list[Driver], corner: dict, b: bench.Bench,
          load: float) -> tuple[Cascade, list[Read], list[str]]:
    """The deck of every configuration of `drivers` (Cascade), its reads, and the MAX measurement
    lines the Cascade does not write. `load`: F on each of the cell's outputs."""
    topo = TOPOLOGIES[cell]
    T = 1 / b.freq
    vectors = bench.sequence(topo)
    reads_at = {(o, i): bench.read_time(topo, o, i, b) for i in range(len(vectors)) for o in topo.outputs}
    keep = bench.kept(topo, vectors)
    stores = {(o, i): bench.stored_time(topo, o, i, b) for i in keep for o in topo.holding}
    stop = max([*reads_at.values(), *stores.values()]) + T / 20
    cas = Cascade(corner=corner, period=T, cycles=int(stop / T) + 1,
                  clocks={c.lower(): w for c, w in b.clocking.items()}, edge=b.edge, steps=STEPS)
    reads, extra = [], []
    for d in drivers:
        kind, q = TOPOLOGIES[d.kind or d.cell], d.label
        ins = {}
        for p in topo.true_inputs:
            ins[p] = node = f"{q}_{p.lower()}"
            dins = {}
            for dp, seq in _driver_bits(kind, [v[p] for v in vectors]).items():
                dins[dp] = src = f"{q}_{p.lower()}_{dp.lower()}"
                cas.inputs[src] = (seq + [seq[-1]] * (cas.cycles - len(seq)), b.clocking["PC"])
            cas.insts.append(Inst(f"{q}_drv_{p.lower()}", d.cell, d.netlist,
                                  wire(kind, dins, {next(iter(kind.logic)): node}, b.clocking)))
            cas.loads.update({node: d.load, node + "b": d.load})
        outs = {y: f"{q}_{y.lower()}" for y in topo.logic}
        cas.insts.append(Inst(f"{q}_dut", cell, netlist, wire(topo, ins, outs, b.clocking)))
        for node in outs.values():
            cas.loads.update({node: load, node + "b": load})
        for i, vec in enumerate(vectors):
            levels, peaks, stored = {}, {}, {}
            for o in topo.outputs:
                levels[o] = f"{q}_r_{o.lower()}_{i}"
                cas.meas[levels[o]] = (f"{q}_{o.lower()}", reads_at[(o, i)])
                if (o, i) in stores:
                    stored[o] = f"{q}_s_{o.lower()}_{i}"
                    cas.meas[stored[o]] = (f"{q}_{o.lower()}", stores[(o, i)])
            for y, expr in topo.logic.items():
                hi = y if logicmod.evaluate(expr, vec) else y + "B"
                w = b.clocking[topo.stage_of(hi).clock]
                t_rd = reads_at[(hi, i)]
                peaks[hi] = f"{q}_x_{hi.lower()}_{i}"
                # the highest level from the ramp's start to the read: a crossing looked for with
                # WHEN fails a batch run where it never comes
                extra.append(f".meas tran {peaks[hi]} MAX v({q}_{hi.lower()}) "
                             f"FROM={t_rd - (w['rise'] + w['high'] / 2) * T:.9g} TO={t_rd:.9g}")
            reads.append(Read(q, i, vec, levels, peaks, stored))
    return cas, reads, extra


def judge(topo: Topology, reads: list[Read], got: dict[str, float], b: bench.Bench, slew_hi: float,
          corner: str = "") -> dict:
    """The verdict of measured reads (see the module's text): {'corner', 'configs': {label:
    {'worst_high', 'worst_low', 'failures'}}, 'worst_high' (the lowest level of a rail the function
    makes high, over every read of every configuration: near 0 V where a read is wrong),
    'worst_low' (the highest level of a rail it makes low), 'failures' (one line each, its
    configuration first)}. A measurement missing from `got` raises KeyError: nothing unread passes."""
    configs: dict = {}
    for rd in reads:
        c = configs.setdefault(rd.config, {"highs": [], "lows": [], "failures": []})
        levels = {o: got[m] for o, m in rd.levels.items()}
        for y, expr in topo.logic.items():
            hi, lo = (y, y + "B") if logicmod.evaluate(expr, rd.vector) else (y + "B", y)
            c["highs"].append(levels[hi])
            c["lows"].append(levels[lo])
        fails = bench.judge(topo, rd.vector, levels, b)
        if rd.stored:
            fails += bench.judge_stored({o: got[m] for o, m in rd.stored.items()}, b)
        for hi, m in rd.peaks.items():
            if got[m] < slew_hi:
                fails.append(f"{hi} reaches {got[m]:.4f} V < {slew_hi:.3f} V before its read")
        c["failures"] += [f"{rd.config}: cycle {rd.cycle} {f}" for f in fails]
    out = {"corner": corner, "configs": {}, "failures": []}
    for q, c in configs.items():
        out["configs"][q] = {"worst_high": min(c["highs"]), "worst_low": max(c["lows"]), "failures": c["failures"]}
        out["failures"] += c["failures"]
    out["worst_high"] = min(c["worst_high"] for c in out["configs"].values())
    out["worst_low"] = max(c["worst_low"] for c in out["configs"].values())
    return out


def run(cell: str, netlist: Path, drivers: list[Driver], corner: dict, b: bench.Bench, load: float,
        work: Path, slew_hi: float) -> dict:
    """One corner, one ngspice run in `work`: judge()'s verdict, with 'deck' (the deck's path).
    slew_hi: V, the upper slew level (char.slew_pct's upper fraction of the peak)."""
    from . import ngspice
    if not drivers:
        raise ValueError(f"{cell}: no driver configuration to run")
    cas, reads, extra = build(cell, netlist, drivers, corner, b, load)
    deck = cas.deck(f"driven {cell}")
    assert deck.endswith("\n.end\n")
    deck = deck[:-len(".end\n")] + "\n".join(extra) + "\n.end\n"
    names = [*cas.meas, *(m for rd in reads for m in rd.peaks.values())]
    sp = ngspice.write(deck, work, "driven")
    got = ngspice.run(sp, names)
    return {**judge(TOPOLOGIES[cell], reads, got, b, slew_hi, corner["name"]), "deck": sp}


def slew_high(r, corner: dict) -> float:
    """V: the upper slew level of a rising rail (char.slew_pct's upper fraction of the peak)."""
    return r.char("slew_pct")[1] / 100 * corner["pc_peak"]


def renamed(netlist: Path, cell: str, new: str, work: Path) -> Path:
    """A copy of `netlist` in `work` whose subckt `cell` is called `new` (two drawings of one cell
    in one deck: a sizing iterate and the table's X1)."""
    import re
    text = Path(netlist).read_text()
    text, n = re.subn(rf"^(\.subckt\s+){re.escape(cell)}(\s)", rf"\g<1>{new}\2", text, flags=re.M | re.I)
    if n != 1:
        raise ValueError(f"{netlist}: {n} subckt lines of {cell}, not one")
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{new}.spice"
    out.write_text(text)
    return out


def check(r, cell: str, netlist: Path, nets: dict[str, Path], corner: dict, work: Path,
          b: bench.Bench | None = None, load: float | None = None, drive: int | None = None) -> dict:
    """The driven bench of `cell` (its R+C extraction `netlist`) at one corner with every driver of
    driver_cells; `nets`: driver cell -> its extraction at this corner ('own' is `netlist` itself;
    a driver of the cell's own name, the X1 while an X1 is sized, is taken from `nets` under a name
    of its own). b: the bench (default the table's: the sign-off frequency); drive: the cell's
    drive (default its name's: a sizing iterate is drawn under its X1 name); load: F on each of
    its outputs and the 'own' driver's (default the rated load, signoff.load_ff x the drive)."""
    b = b or bench.Bench.from_rules(r)
    drive = drive_of(cell) if drive is None else drive
    load = b.load * drive if load is None else load
    drivers = []
    for q, dc in driver_cells(cell).items():
        if q == "own":
            drivers.append(Driver(q, cell, netlist, load, kind=cell))
            continue
        if dc == cell and Path(nets.get(dc, netlist)).resolve() == Path(netlist).resolve():
            continue            # an X1 cell's own kind at X1 is 'own'
        net, name = nets[dc], dc
        if dc == cell:
            name = f"{cell}_drv_{q}"
            net = renamed(net, dc, name, work)
        drivers.append(Driver(q, name, net, b.load * (drive_of(dc) if dc != cell else 1), kind=dc))
    return run(cell, netlist, drivers, corner, b, load, work, slew_high(r, corner))
