"""The cascade bench: dff -> iecrl_buf -> iecrl_nand2 -> iecrl_xor2 -> dff on the table's clocks.

Every cell is a netlist of its own (the Magic R+C extraction, or a schematic), each output
carries the sign-off load besides the next cell's gates. D, E and F are dual-rail inputs that
change in PC's valleys: D feeds the first flip-flop; E is the NAND's second input, F the XOR's.
For the PC cycle k the chain computes X = !(Q1 & E) ^ F with Q1 the D the first flip-flop took
in cycle k - 1, and the second flip-flop takes X in cycle k: its Q is read at its clock's peak
(serec.sim.bench.read_time). Every read (Q1, X, Q2) is judged against that model and the levels.
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from ..cells import TOPOLOGIES
from . import bench, ngspice
from .cascade import Cascade, Inst, wire

CELLS = ("iecrl_dff", "iecrl_buf", "iecrl_nand2", "iecrl_xor2")
# Fixed inputs, one bit a PC cycle: D holds every transition, E and F every pair with Q1.
SEQ = {"d": "0110010111000110", "e": "1101101100111011", "f": "0011011000101101"}


def expected(cycles: int) -> dict[str, dict[int, int]]:
    """Model values by PC cycle: q1 (read after cycle k's sampling), x and q2."""
    bit = {k: [int(c) for c in v] for k, v in SEQ.items()}
    q1 = {k: bit["d"][k] for k in range(cycles)}
    x = {k: (1 - (q1[k - 1] & bit["e"][k])) ^ bit["f"][k] for k in range(1, cycles)}
    return {"q1": q1, "x": x, "q2": dict(x)}


def build(netlists: dict[str, Path], corner: dict, freq: float, b: bench.Bench, cycles: int) -> Cascade:
    T = 1 / freq
    b = replace(b, freq=freq)
    dff, gate = TOPOLOGIES["iecrl_dff"], TOPOLOGIES["iecrl_xor2"]
    exp = expected(cycles)
    meas = {}
    for k in range(cycles):
        for o in ("", "b"):
            if k in exp["q1"]:
                meas[f"q1{o}_{k}"] = ("q1" + o, bench.read_time(dff, "Q", k, b))
            if k in exp["x"]:
                meas[f"x{o}_{k}"] = ("x" + o, bench.read_time(gate, "Y", k, b))
                meas[f"q2{o}_{k}"] = ("q2" + o, bench.read_time(dff, "Q", k, b))
    cas = Cascade(corner=corner, period=T, cycles=int(max(t for _, t in meas.values()) / T) + 1,
                  clocks={c.lower(): w for c, w in b.clocking.items()}, meas=meas)
    chain = [("dff1", "iecrl_dff", ("d",), ("q1",)), ("buf", "iecrl_buf", ("q1",), ("y1",)),
             ("nand", "iecrl_nand2", ("y1", "e"), ("n1",)), ("xor", "iecrl_xor2", ("n1", "f"), ("x",)),
             ("dff2", "iecrl_dff", ("x",), ("q2",))]
    for name, cell, ins, outs in chain:
        topo = TOPOLOGIES[cell]
        conn = wire(topo, dict(zip(topo.true_inputs, ins)), dict(zip(topo.logic, outs)), b.clocking)
        cas.insts.append(Inst(name, cell, netlists[cell], conn))
        for o in outs:
            cas.loads.update({o: b.load, o + "b": b.load})
    for node, bits in SEQ.items():      # the last bit held to the end
        cas.inputs[node] = ([int(c) for c in bits.ljust(cas.cycles, bits[-1])], b.clocking["PC"])
    return cas


def _rails(vals: dict[str, float], cycles: int):
    """(node, cycle, model bit, rail that must be high, its level, the other, its level) per read."""
    for node, want in expected(cycles).items():
        for k, v in want.items():
            hi, lo = (node, node + "b") if v else (node + "b", node)
            yield node, k, v, hi, vals[f"{hi}_{k}"], lo, vals[f"{lo}_{k}"]


def judge(vals: dict[str, float], cycles: int, b: bench.Bench) -> list[str]:
    return [f"cycle {k} {node}={v}: {hi} {h:.3f} V, {lo} {l:.3f} V"
            for node, k, v, hi, h, lo, l in _rails(vals, cycles) if h < b.high_min or l > b.low_max]


def worst_levels(vals: dict[str, float], cycles: int) -> dict[str, float]:
    """Over every read: the lowest rail that must be high, the highest that must be low."""
    reads = list(_rails(vals, cycles))
    return {"worst_high": min(r[4] for r in reads), "worst_low": max(r[6] for r in reads)}


def _one(args) -> dict:
    netlists, corner, freq, b, cycles, work = args
    cas = build(netlists, corner, freq, b, cycles)
    vals = cas.run(work, f"cascade_{corner['name']}_{freq / 1e6:g}MHz")
    return {"corner": corner["name"], "freq_mhz": freq / 1e6, "failures": judge(vals, cycles, b),
            "reads": len(vals), **worst_levels(vals, cycles), "netlists": netlists}


def run(netlists: dict[str, dict[str, Path]], corners: list[dict], b: bench.Bench, work: Path,
        freqs_mhz, jobs: int | None = None) -> list[dict]:
    """Every corner at every frequency, one ngspice run each in its own folder, runs in parallel.
    netlists: corner name -> cell -> netlist file."""
    cycles = len(SEQ["d"])
    args = [(netlists[c["name"]], c, f * 1e6, b, cycles, Path(work) / f"{c['name']}_{f:g}MHz")
            for c in corners for f in freqs_mhz]
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores()) as ex:
        return list(ex.map(_one, args))


def highest(results: list[dict], corner: str) -> float | None:
    """The highest frequency of the list at which every read was right (None: none)."""
    ok = [r["freq_mhz"] for r in results if r["corner"] == corner and not r["failures"]]
    return max(ok) if ok else None
