"""The sizing loop's simulated cost terms of one I-ECRL cell at one corner (SPEC, Sizing), every
vector in ONE ngspice session (serec.sim.harness) on the cell's extraction:

- levels and lag: one transient of the sign-off bench's vectors (serec.sim.bench.sequence: every
  vector of a gate counted up and down, the flip-flop's D sequence), each output read at its
  clock's peak as the sign-off bench reads it and judged by the same rules (a flip-flop's stored
  level too). The lag of a read is from the instant the output's own power clock rises through
  signoff.level_high (on the ideal waveform) to the instant the rail the function makes high
  rises through it; the figure is the worst over the reads.
- energy: serec.sim.energy.per_cycle with each true input toggling in turn, the others held where
  every output follows it; the figure is the largest.
Both at the loop's load on every output (the sign-off load unless told) and frequency.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from ..cells import logic as logicmod
from ..cells.netlist import Topology
from . import bench, energy
from .bench import input_points
from .harness import Harness


def _lag_and_levels(h: Harness, topo: Topology, b: bench.Bench) -> dict:
    vectors = bench.sequence(topo)
    T = 1 / b.freq
    used = {s.clock for s in topo.stages}
    reads = {(o, i): bench.read_time(topo, o, i, b) for i in range(len(vectors)) for o in topo.outputs}
    keep = bench.kept(topo, vectors)
    stores = {(o, i): bench.stored_time(topo, o, i, b) for i in keep for o in topo.holding}
    stop = max([*reads.values(), *stores.values()]) + T / 20
    h.clocks({c: w for c, w in b.clocking.items() if c in used}, T, stop)
    vdd = h.corner["vpwr"]
    for p in topo.true_inputs:
        bits = [v[p] for v in vectors]
        h.drive(p, input_points(bits, T, b.edge, vdd))
        h.drive(p + "B", input_points([1 - x for x in bits], T, b.edge, vdd))
    meas, crossing = {}, {}
    for (o, i), t in reads.items():
        meas[f"r_{o.lower()}_{i}"] = f"tran FIND v({o.lower()}) AT={t:.9g}"
    for (o, i), t in stores.items():
        meas[f"s_{o.lower()}_{i}"] = f"tran FIND v({o.lower()}) AT={t:.9g}"
    peak = h.corner["pc_peak"]
    for i, vec in enumerate(vectors):
        for y, expr in topo.logic.items():
            hi = y if logicmod.evaluate(expr, vec) else y + "B"
            w = b.clocking[topo.stage_of(hi).clock]
            t_peak = reads[(hi, i)]
            start = t_peak - (w["rise"] + w["high"] / 2) * T
            crossing[(hi, i)] = start + b.high_min / peak * w["rise"] * T
            meas[f"x_{hi.lower()}_{i}"] = (f"tran WHEN v({hi.lower()})={b.high_min:.9g} RISE=1 "
                                          f"FROM={start:.9g} TO={t_peak + T / 20:.9g}")
    got = h.tran(T / bench.STEPS, stop, meas, optional=frozenset(k for k in meas if k.startswith("x_")))
    peaks, failures, lags = [], [], {}
    for i, vec in enumerate(vectors):
        levels = {o: got[f"r_{o.lower()}_{i}"] for o in topo.outputs}
        peaks.append((vec, levels))
        failures += [f"cycle {i} {f}" for f in bench.judge(topo, vec, levels, b)]
        if i in keep:
            failures += [f"cycle {i} {f}" for f in bench.judge_stored({o: got[f"s_{o.lower()}_{i}"] for o in topo.holding}, b)]
    for (hi, i), tc in crossing.items():
        t = got[f"x_{hi.lower()}_{i}"]
        if t is None:
            failures.append(f"cycle {i} {hi} never reaches {b.high_min} V")
        else:
            lags[f"{hi}@{i}"] = t - tc
    return {"peaks": peaks, "failures": failures, "lags": lags, "arrived": len(lags) == len(crossing),
            **bench.worst_levels(peaks)}


def corner_costs(netlist: Path, topo: Topology, corner: dict, r, freq: float, workdir: Path,
                 load: float | None = None) -> dict:
    """{'corner', 'energy' (J, the largest over the toggled inputs), 'energy_by_input', 'lag' (s,
    the worst read; None when a high rail never arrives), 'lags', 'worst_high', 'worst_low' (V, over
    every read of both benches), 'failures' (level and function failures, one line each)}."""
    b = bench.Bench.from_rules(r)
    b = replace(b, freq=freq, load=b.load if load is None else load)
    with Harness(netlist, topo, corner, workdir, b.load) as h:
        lv = _lag_and_levels(h, topo, b)
        en = {p: energy.per_cycle(h, b.clocking, freq, "toggle", toggled=p) for p in topo.true_inputs}
    highs = [lv["worst_high"]] + [e["worst_high"] for e in en.values()]
    lows = [lv["worst_low"]] + [e["worst_low"] for e in en.values()]
    failures = list(lv["failures"])
    for p, e in en.items():
        if e["worst_high"] < b.high_min or e["worst_low"] > b.low_max:
            failures.append(f"toggling {p}: levels {e['worst_high']:.4f} / {e['worst_low']:.4f} V")
    return {"corner": corner["name"], "energy": max(e["total"] for e in en.values()),
            "energy_by_input": {p: e["total"] for p, e in en.items()},
            "lag": max(lv["lags"].values()) if lv["arrived"] else None,
            "lags": lv["lags"], "worst_high": min(highs), "worst_low": max(lows), "failures": failures}
