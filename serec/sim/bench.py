"""Transient bench of a dual-rail I-ECRL cell on a triangular power clock, one ngspice run per corner.

All vectors run in one session: the inputs change in the clock's valleys and every output is read
at the clock's peaks.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..signoff.magic import subckt_ports

VDD = 1.8


@dataclass(frozen=True)
class Bench:
    freq: float = 20e6          # power-clock frequency
    load: float = 5e-15         # capacitance on each output
    vectors: tuple[int, ...] = (1, 1, 0, 0, 1, 0)   # value of A in each clock cycle
    edge: float = 0.5e-9        # input edge time, inside the valley
    high_min: float = 1.6       # high output at the peak, at least
    low_max: float = 0.1        # low output at the peak, below


def deck(netlist: Path, cell: str, corner: str, b: Bench) -> str:
    lib = kit.tech_file("libs.tech", "combined", "sky130.lib.spice")
    T = 1 / b.freq
    n = len(b.vectors)
    pc = " ".join(f"{i * T / 2:.6g} {VDD if i % 2 else 0}" for i in range(2 * n + 1))
    a_pts, ab_pts = [], []
    for i, v in enumerate(b.vectors):
        t = i * T
        hi = VDD if v else 0.0
        a_pts += [f"{t:.6g} {hi}", f"{t + T - b.edge / 2:.6g} {hi}"]
        ab_pts += [f"{t:.6g} {VDD - hi}", f"{t + T - b.edge / 2:.6g} {VDD - hi}"]
    # the first point must be at 0; later points shift by half an edge so inputs move in the valley
    a_pts[0], ab_pts[0] = a_pts[0].replace(a_pts[0].split()[0], "0", 1), ab_pts[0].replace(ab_pts[0].split()[0], "0", 1)
    conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "PC": "pc",
            "A": "a", "AB": "ab", "Y": "y", "YB": "yb"}
    ports = subckt_ports(netlist, cell)
    missing = [p for p in ports if p not in conn]
    if missing:
        raise ValueError(f"{cell}: ports {missing} have no connection in the bench")
    meas = []
    for i in range(n):
        tp = (i + 0.5) * T
        for node in ("y", "yb"):
            meas.append(f".meas tran {node}_{i} FIND v({node}) AT={tp:.6g}")
    return "\n".join([
        f"* {cell} at {corner}: triangular PC 0..{VDD} V at {b.freq:g} Hz, {b.load:g} F per output",
        f".lib {lib} {corner}",
        f".include {netlist}",
        ".option num_threads=1",
        f"Vvpwr vpwr 0 {VDD}",
        f"Vpc pc 0 PWL({pc})",
        f"Va a 0 PWL({' '.join(a_pts)})",
        f"Vab ab 0 PWL({' '.join(ab_pts)})",
        f"Xdut {' '.join(conn[p] for p in ports)} {cell}",
        f"Cy y 0 {b.load:g}",
        f"Cyb yb 0 {b.load:g}",
        # start discharged, as after a recovery phase; a floating node then needs no DC solution
        f".tran {T / 500:.6g} {n * T:.6g} uic",
        *meas,
        ".end", ""])


def run(netlist: Path, cell: str, corner: str, workdir: Path, b: Bench = Bench()) -> dict:
    """Simulate; returns {'peaks': [(A, Y, YB), ...], 'failures': [...]} (empty failures: pass)."""
    workdir = Path(workdir).resolve()  # ngspice runs there: paths must not be relative
    workdir.mkdir(parents=True, exist_ok=True)
    sp = workdir / f"{cell}_{corner}.sp"
    sp.write_text(deck(netlist.resolve(), cell, corner, b))
    log = workdir / f"{cell}_{corner}.log"
    p = subprocess.run(["ngspice", "-b", "-o", str(log), str(sp)], cwd=workdir,
                       capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text() if log.exists() else ""
    bad = [l for l in text.splitlines() if re.search(r"\berror\b|failed", l, re.I)]
    if p.returncode != 0 or bad or not text:
        raise RuntimeError(f"ngspice failed on {sp} (rc {p.returncode}): {bad[:5] or p.stderr[-500:]}")
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    peaks, failures = [], []
    for i, a in enumerate(b.vectors):
        try:
            y, yb = vals[f"y_{i}"], vals[f"yb_{i}"]
        except KeyError as e:
            raise RuntimeError(f"{log}: measurement {e} missing") from e
        peaks.append((a, y, yb))
        hi, lo = (y, yb) if a else (yb, y)
        if hi < b.high_min:
            failures.append(f"cycle {i} A={a}: high output {hi:.3f} V < {b.high_min} V")
        if lo > b.low_max:
            failures.append(f"cycle {i} A={a}: low output {lo:.3f} V > {b.low_max} V")
    return {"corner": corner, "peaks": peaks, "failures": failures, "deck": sp, "log": log}
