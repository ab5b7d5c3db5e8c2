"""Transient bench of a dual-rail I-ECRL cell on a triangular power clock, one ngspice run per corner.

All vectors run in one session: every vector of the cell's true inputs, counted up and then down
(so each vector is seen twice and each input both rises and falls). Inputs and their complements
change in the clock's valleys; Y and YB are read at every clock peak and judged against the cell's
functional model (the `logic` of its topology) and the level limits of the rule table.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..cells import logic as logicmod
from ..cells.netlist import Topology
from ..signoff.magic import subckt_ports


@dataclass(frozen=True)
class Bench:
    freq: float                 # power-clock frequency, Hz
    load: float                 # capacitance on each output, F
    high_min: float             # high output at the peak, at least (V)
    low_max: float              # low output at the peak, at most (V)
    edge: float = 0.5e-9        # input edge time, inside the valley

    @classmethod
    def from_rules(cls, r) -> "Bench":
        return cls(freq=r.signoff("pc_freq_mhz") * 1e6, load=r.signoff("load_ff") * 1e-15,
                   high_min=r.signoff("level_high"), low_max=r.signoff("level_low"))


def sequence(topo: Topology) -> list[dict[str, int]]:
    """Every vector of the true inputs, counting up, then the same counting down."""
    vs = logicmod.vectors(topo.true_inputs)
    return vs + vs[::-1]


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


def worst_levels(peaks) -> dict[str, float]:
    """The figures of a run: the lowest high and the highest low over all its peaks."""
    return {"worst_high": min(max(v.values()) for _, v in peaks),
            "worst_low": max(min(v.values()) for _, v in peaks)}


def _pwl(points) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def deck(netlist: Path, topo: Topology, corner: dict, b: Bench, vectors) -> str:
    lib = kit.tech_file("libs.tech", "combined", "sky130.lib.spice")
    T = 1 / b.freq
    n = len(vectors)
    peak, vdd = corner["pc_peak"], corner["vpwr"]
    pc = [(i * T / 2, peak if i % 2 else 0.0) for i in range(2 * n + 1)]
    sources = []
    for p in topo.true_inputs:
        for pin, inv in ((p, False), (p + "B", True)):
            pts = []
            for i, vec in enumerate(vectors):
                v = vdd if vec[p] != inv else 0.0
                # hold through the cycle; move half an edge before the next valley's centre
                pts += [(0.0 if i == 0 else i * T + b.edge / 2, v), ((i + 1) * T - b.edge / 2, v)]
            sources.append(f"V{pin.lower()} {pin.lower()} 0 PWL({_pwl(pts)})")
    conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "PC": "pc"}
    conn.update({p: p.lower() for p in topo.inputs + topo.outputs})
    ports = subckt_ports(netlist, topo.name)
    missing = [p for p in ports if p not in conn]
    if missing:
        raise ValueError(f"{topo.name}: ports {missing} have no connection in the bench")
    meas = [f".meas tran {o.lower()}_{i} FIND v({o.lower()}) AT={(i + 0.5) * T:.6g}"
            for i in range(n) for o in topo.outputs]
    return "\n".join([
        f"* {topo.name} at {corner['name']}: triangular PC 0..{peak} V at {b.freq:g} Hz, "
        f"{b.load:g} F per output, {corner['temp']} C",
        f".lib {lib} {corner['models']}",
        f".include {netlist}",
        ".option num_threads=1",
        f".temp {corner['temp']}",
        f"Vvpwr vpwr 0 {vdd}",
        f"Vpc pc 0 PWL({_pwl(pc)})",
        *sources,
        f"Xdut {' '.join(conn[p] for p in ports)} {topo.name}",
        *[f"C{o.lower()} {o.lower()} 0 {b.load:g}" for o in topo.outputs],
        # start discharged, as after a recovery phase; a floating node then needs no DC solution
        f".tran {T / 500:.6g} {n * T:.6g} uic",
        *meas,
        ".end", ""])


def run(netlist: Path, topo: Topology, corner: dict, workdir: Path, b: Bench, vectors=None) -> dict:
    """Simulate; returns {'corner', 'peaks': [(vector, {output: V})], 'failures': [...], 'netlist', 'deck', 'log'}.
    No failures: every peak is right and within the levels."""
    vectors = vectors or sequence(topo)
    workdir = Path(workdir).resolve()  # ngspice runs there: paths must not be relative
    netlist = Path(netlist).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    name = f"{topo.name}_{corner['name']}"
    sp = workdir / f"{name}.sp"
    sp.write_text(deck(netlist, topo, corner, b, vectors))
    log = workdir / f"{name}.log"
    log.unlink(missing_ok=True)
    p = subprocess.run(["ngspice", "-b", "-o", str(log), str(sp)], cwd=workdir, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text() if log.exists() else ""
    bad = [l for l in text.splitlines() if re.search(r"\berror\b|failed", l, re.I)]
    if p.returncode != 0 or bad or not text:
        raise RuntimeError(f"ngspice failed on {sp} (rc {p.returncode}): {bad[:5] or p.stderr[-500:]}")
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    peaks, failures = [], []
    for i, vec in enumerate(vectors):
        try:
            levels = {o: vals[f"{o.lower()}_{i}"] for o in topo.outputs}
        except KeyError as e:
            raise RuntimeError(f"{log}: measurement {e} missing") from e
        peaks.append((vec, levels))
        failures += [f"cycle {i} {f}" for f in judge(topo, vec, levels, b)]
    return {"corner": corner["name"], "peaks": peaks, "failures": failures, "netlist": netlist, "deck": sp, "log": log}
