"""A transient bench of several instances: subcircuits wired by node name, power clocks from
waveform dicts (serec.sim.clocks), dual-rail inputs from bit sequences, loads and
`FIND v(node) AT=t` measurements. One ngspice run, one thread, in its own folder.

Internal nodes of an instance are measured as `x<instance>.<node>` (ngspice's flat names).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..signoff.magic import subckt_ports
from . import bench, clocks, ngspice


def wire(topo, ins: dict[str, str], outs: dict[str, str], clocks) -> dict[str, str]:
    """An I-ECRL cell's ports -> nodes: the rails and bodies as every bench wires them, each power
    clock on its lower-case node, each true input p on ins[p] (its complement on ins[p] + 'b'),
    each output y of the function on outs[y] (its complement on outs[y] + 'b')."""
    conn = {**bench.RAILS, **{c: c.lower() for c in clocks}}
    for p in topo.true_inputs:
        conn[p], conn[p + "B"] = ins[p], ins[p] + "b"
    for y in topo.logic:
        conn[y], conn[y + "B"] = outs[y], outs[y] + "b"
    return conn


@dataclass(frozen=True)
class Inst:
    name: str                   # instance name; the deck calls it x<name>
    cell: str                   # subckt name
    netlist: Path               # file holding .subckt cell
    conn: dict[str, str]        # port -> node; every port of the subckt must be wired


@dataclass
class Cascade:
    corner: dict                # rules.corner(): models, temp, pc_peak, vpwr, name
    period: float               # s
    cycles: int                 # simulated periods
    insts: list[Inst] = field(default_factory=list)
    clocks: dict[str, dict] = field(default_factory=dict)     # node -> waveform (fractions of T)
    inputs: dict[str, tuple] = field(default_factory=dict)    # node -> (bits, waveform of the valleys)
    loads: dict[str, float] = field(default_factory=dict)     # node -> F
    meas: dict[str, tuple[str, float]] = field(default_factory=dict)  # name -> (node, time)
    integ: dict[str, tuple[str, float, float]] = field(default_factory=dict)  # name -> (expr, from, to)
    single: tuple[str, ...] = ()  # inputs driven on one rail (no complement source)
    series_ohm: float = 0.0     # each clock and input source through this resistor (0: none); an
                                # extracted block's coupling C closes loops of ideal sources otherwise
    edge: float = 0.5e-9        # input edge time, centred in the valley
    steps: int = 2000           # max time steps a period (T/500 stalled, 'timestep too small', at 100 MHz)
    klu: bool = False           # KLU instead of SPARSE: same figures, faster on large extracted netlists

    @property
    def stop(self) -> float:
        return self.cycles * self.period

    def valley(self, w: dict, i: int) -> float:
        """Centre of the 0 V phase just before the clock's i-th ramp (its start when there is none)."""
        low = 1 - w["rise"] - w["high"] - w["fall"]
        return (w["offset"] + i - low / 2) * self.period

    def dual_rail(self, node: str, bits, w: dict) -> list[str]:
        """Sources for node and node+'b': bit i holds from the valley before ramp i to the next."""
        vdd = self.corner["vpwr"]
        out = []
        for n, inv in ((node, 0),) + (() if node in self.single else ((node + "b", 1),)):
            lv = [vdd if b != inv else 0.0 for b in bits]
            pts = [(0.0, lv[0])]
            for i in range(1, len(lv)):
                t = self.valley(w, i)
                if t - self.edge / 2 <= pts[-1][0]:
                    raise ValueError(f"input {node}: valley {i} at {t:g} s leaves no room for the edge")
                pts += [(t - self.edge / 2, lv[i - 1]), (t + self.edge / 2, lv[i])]
            out += self.source(n, f"PWL({_pwl(pts)})")
        return out

    def source(self, node: str, wave: str) -> list[str]:
        """V<node> driving `node`, through R<node> when series_ohm is set."""
        if not self.series_ohm:
            return [f"V{node} {node} 0 {wave}"]
        return [f"V{node} {node}_src 0 {wave}", f"R{node} {node}_src {node} {self.series_ohm:g}"]

    def deck(self, title: str = "cascade") -> str:
        c = self.corner
        incs = dict.fromkeys(str(Path(i.netlist).resolve()) for i in self.insts)
        lines = [f"* {title} at {c['name']}: {1 / self.period:g} Hz, {self.cycles} periods, {c['temp']} C",
                 kit.fet_models(c['models']), *[f".include {p}" for p in incs],
                 ".option num_threads=1", *([".option klu"] if self.klu else []), f".temp {c['temp']}",
                 f"Vvpwr vpwr 0 {c['vpwr']}"]
        for node, w in self.clocks.items():
            lines += self.source(node, f"PWL({_pwl(clocks.points(w, self.period, self.stop, c['pc_peak']))})")
        for node, (bits, w) in self.inputs.items():
            if len(bits) < self.cycles:
                raise ValueError(f"input {node}: {len(bits)} bits for {self.cycles} periods")
            lines += self.dual_rail(node, bits[:self.cycles], w)
        for i in self.insts:
            ports = subckt_ports(Path(i.netlist), i.cell)
            missing = [p for p in ports if p not in i.conn]
            if missing or set(i.conn) - set(ports):
                raise ValueError(f"instance {i.name} ({i.cell}): ports {missing} unwired, "
                                 f"{sorted(set(i.conn) - set(ports))} unknown")
            lines.append(f"X{i.name} {' '.join(i.conn[p] for p in ports)} {i.cell}")
        lines += [f"C{n} {n} 0 {f:g}" for n, f in self.loads.items()]
        # start discharged, as after a recovery phase: a floating node then needs no DC solution
        lines.append(f".tran {self.period / self.steps:.6g} {self.stop:.6g} uic")
        for name, (node, t) in self.meas.items():
            if not 0 <= float(f"{t:.6g}") < float(f"{self.stop:.6g}"):   # ngspice fails AT=stop
                raise ValueError(f"measurement {name} at {t:g} s is outside [0, {self.stop:g}) s")
            lines.append(f".meas tran {name} FIND v({node}) AT={t:.6g}")
        for name, (expr, t0, t1) in self.integ.items():
            if not 0 <= t0 < t1 < self.stop:     # ngspice cuts a window at the end of the run silently
                raise ValueError(f"integral {name} over [{t0:g}, {t1:g}] s is not inside the run (0, {self.stop:g}) s")
            lines.append(f".meas tran {name} INTEG par('{expr}') FROM={t0:.9g} TO={t1:.9g}")
        return "\n".join(lines + [".end", ""])

    def run(self, workdir: Path, name: str = "cascade") -> dict[str, float]:
        return ngspice.run(ngspice.write(self.deck(name), workdir, name), [*self.meas, *self.integ])


def _pwl(points) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
