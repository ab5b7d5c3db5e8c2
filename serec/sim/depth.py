"""Depth on one ramp (SPEC, Figures: Depth): how many I-ECRL gates on PC a chain holds and still
reads right, measured from the cells' Magic R+C extractions, and what OpenSTA says of the same
chains with the committed Liberty.

A chain: an input iecrl_buf (the head) whose dual-rail input comes from sources that change in
PC's valleys (as a flip-flop's output stage on PC has its input settled before the ramp), then
gates on PC, each driving the next through one input (the chained pin). A gate's other inputs come
from an iecrl_buf of their own on PC, its input held at the value under which the chained pin
decides the output (`sides`), one buffer a gate and side input: every input a gate of the chain
sees is a rail rising with PC from a driver of its own, as in a block. Every output rail carries signoff.load_ff besides the next gate's input. The head's
input toggles every cycle (held data reads right at every depth; toggling data is the worst case,
../shared/TOOLS.md "Single-ramp cascade depth"). The run is CYCLES periods from a discharged start
(`uic`), at most T/STEPS a time step; each gate's output pair is read at PC's peak of cycles 1 to
CYCLES - 1 against the function: the rail the function makes high at least signoff.level_high,
the other at most signoff.level_low. A chain's depth: the number of gates before the first gate
read wrong in any cycle (0: the first gate after the head is wrong). A run whose gates all read
right is run again twice as long, so the depth found always has a wrong gate after it.

Arrival (reported, not judged): when the rail the function makes high crosses ARRIVAL of the peak,
rising, after its ramp starts; the latest over the cycles read.

Chains measured (`chains`): every input of every I-ECRL gate of the library (a cell's depth is the
least over its inputs) and the mixed chains of MIXED. The data (`data`, lib/depth.yaml) is read by
the timing model (serec.views.depth); OpenSTA on the same chains is serec.signoff.depth_sta, the
report serec.signoff.depth_report, the command line `python3 -m serec.depth`.
"""
from __future__ import annotations

import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from ..cells import TOPOLOGIES
from ..cells import logic as logicmod
from . import bench, clocks as clk
from .cascade import Cascade, Inst, wire

CYCLES = 5                 # periods a run: reads in cycles 1-4, each toggle direction twice
STEPS = 500                # time steps a period at most (the same depths and arrivals within
                           # 0.01 ns as at T/2000 on nand2 tt 20 MHz, xor2 ss 20, mux2 tt 40, buf ss 100)
ARRIVAL = 0.5              # the arrival level: a fraction of the power clock's peak
FIRST_LENGTH = {5: 34, 10: 18, 20: 10, 40: 6, 60: 4, 100: 3}   # gates in a chain's first run, by MHz,
LOAD_LENGTH = {2: 2.0, 5: 1.5, 10: 1.0, 20: 0.8, 40: 0.6}       # times this by the load on every rail (fF)
MAX_LENGTH = 160           # a chain still right at this length is an error, not a depth

# mixed chains: these stages (cell, chained pin) repeated to the chain's length
MIXED = {"mixed": (("iecrl_nand2", "A"), ("iecrl_xor2", "A"), ("iecrl_or2", "A"), ("iecrl_mux2", "A0"),
                   ("n2n2p_nand2", "A"), ("iecrl_buf", "A"))}


def gates() -> list[str]:
    """The library's I-ECRL gates (no flip-flops), in the library's order."""
    from ..cells import LIBRARY
    return [c for c in LIBRARY if TOPOLOGIES[c].devices and TOPOLOGIES[c].stages
            and TOPOLOGIES[c].stages[0].clock and not TOPOLOGIES[c].sequential]


def sides(cell: str, pin: str) -> dict[str, int]:
    """The other true inputs' values under which `pin` decides the output Y (the first such vector
    in serec.cells.logic's order): nand2 B = 1, or2 B = 0, xor2 B = 0, mux2 through A0: S = 0."""
    topo = TOPOLOGIES[cell]
    others = [p for p in topo.true_inputs if p != pin]
    y = next(iter(topo.logic))
    for v in logicmod.vectors(tuple(others)) if others else [{}]:
        if logicmod.evaluate(topo.logic[y], {**v, pin: 0}) != logicmod.evaluate(topo.logic[y], {**v, pin: 1}):
            return dict(v)
    raise ValueError(f"{cell}: {pin} decides no output")


def chains() -> dict[str, tuple[tuple[str, str], ...]]:
    """name -> the stages it repeats: '<cell>.<pin>' for every input of every gate, and MIXED."""
    out = {f"{c}.{p}": ((c, p),) for c in gates() for p in TOPOLOGIES[c].true_inputs}
    return {**out, **MIXED}


def stages(pattern, n: int) -> list[tuple[str, str]]:
    return [pattern[k % len(pattern)] for k in range(n)]


def values(chain: list[tuple[str, str]], head: int) -> list[int]:
    """Y of the head and of every gate for the head's input bit `head`."""
    out = [head]
    for cell, pin in chain:
        topo = TOPOLOGIES[cell]
        out.append(logicmod.evaluate(next(iter(topo.logic.values())), {**sides(cell, pin), pin: out[-1]}))
    return out


def node(k: int) -> str:
    """The true rail of stage k's output (k = 0: the head)."""
    return f"s{k}"


def build(chain: list[tuple[str, str]], nets: dict[str, Path], corner: dict, freq: float, b: bench.Bench) -> Cascade:
    b = replace(b, freq=freq)
    T = 1 / freq
    pc = b.clocking["PC"]
    cas = Cascade(corner=corner, period=T, cycles=CYCLES, steps=STEPS,
                  clocks={c.lower(): w for c, w in b.clocking.items()})
    buf = TOPOLOGIES["iecrl_buf"]
    cas.inputs["d"] = ([k % 2 for k in range(CYCLES)], pc)
    cas.insts.append(Inst("head", "iecrl_buf", nets["iecrl_buf"], wire(buf, {"A": "d"}, {"Y": node(0)}, b.clocking)))
    for k, (cell, pin) in enumerate(chain, 1):
        topo = TOPOLOGIES[cell]
        ins = {pin: node(k - 1)}
        for p, v in sides(cell, pin).items():
            # each side input from an iecrl_buf of its own (driving that one pin and the load, as
            # the head drives the first gate), its input held at v
            src, out = f"h{k}{p.lower()}", f"hy{k}{p.lower()}"
            if src not in cas.inputs:
                cas.inputs[src] = ([v] * CYCLES, pc)
            cas.insts.append(Inst(f"hb{k}{p.lower()}", "iecrl_buf", nets["iecrl_buf"],
                                  wire(buf, {"A": src}, {"Y": out}, b.clocking)))
            cas.loads.update({out: b.load, out + "b": b.load})
            ins[p] = out
        cas.insts.append(Inst(f"g{k}", cell, nets[cell], wire(topo, ins, {next(iter(topo.logic)): node(k)}, b.clocking)))
    for k in range(len(chain) + 1):
        cas.loads.update({node(k): b.load, node(k) + "b": b.load})
    return cas


def _extra(chain, freq: float, b: bench.Bench, peak: float, cycles: int = CYCLES) -> tuple[list[str], list[str]]:
    """The deck's reads (both rails at PC's peak) and arrivals (the rail due high): .meas lines and
    their names."""
    T, w = 1 / freq, b.clocking["PC"]
    lines, names = [], []
    for c in range(1, cycles):
        t0, tp = clk.rise_time(w, c, T), clk.peak_time(w, c, T)
        for k, v in enumerate(values(chain, c % 2)):
            for rail in ("", "b"):
                n = node(k) + rail
                lines.append(f".meas tran lv_{n}_{c} FIND v({n}) AT={tp:.9g}")
                names.append(f"lv_{n}_{c}")
            hi = node(k) + ("" if v else "b")
            lines.append(f".meas tran ar_{hi}_{c} WHEN v({hi})={ARRIVAL * peak:.6g} RISE=1 FROM={t0:.9g} TO={tp:.9g}")
    return lines, names


def _bad_lines(text: str) -> list[str]:
    import re
    return [ln for ln in text.splitlines() if re.search(r"\berror\b|failed", ln, re.I)
            and not re.search(r"(measure\s+|\.meas tran )ar_s\d+b?_\d+\b", ln, re.I)]


def _values(text: str) -> dict[str, float]:
    import re
    return {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}


def _run(deck: str, work: Path, name: str, reads: list[str] = ()) -> tuple[dict[str, float], Path]:
    """One ngspice run of `deck` in `work` (one thread): every measured value by name, and the log.
    A WHEN that never happens is an error line of ngspice's: the arrivals (ar_*) of rails that do
    not rise, the low rail or a wrong one, are such; any other error line, a non-zero exit or an
    empty log raises RuntimeError naming the log. A measurement started again in the same work
    folder takes a run already there instead of running it: the same deck text, a log with no
    error line and every one of `reads` (ngspice prints the measurements only once the transient
    has ended, so a run cut off is run again)."""
    import os
    import subprocess
    from . import ngspice
    sp = Path(work).resolve() / f"{name}.sp"
    log = sp.with_suffix(".log")
    if reads and sp.is_file() and log.is_file() and sp.read_text() == deck:
        text = log.read_text()
        vals = _values(text)
        if not _bad_lines(text) and all(n in vals for n in reads):
            return vals, log
    sp = ngspice.write(deck, work, name)
    log.unlink(missing_ok=True)
    p = subprocess.run(["ngspice", "-b", "-o", str(log), str(sp)], cwd=sp.parent, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text() if log.exists() else ""
    bad = _bad_lines(text)
    if p.returncode != 0 or bad or not text:
        raise RuntimeError(f"ngspice failed, log {log} (rc {p.returncode}): {bad[:5] or p.stderr[-300:]}")
    return _values(text), log


def simulate(chain: list[tuple[str, str]], nets: dict[str, Path], corner: dict, freq: float, b: bench.Bench,
             work: Path) -> list[dict]:
    """One run of the chain: per stage (0: the head), whether every read was right, the worst
    levels (lowest rail due high, highest due low) and the latest arrival after the ramp (s; None
    where the rail due high never crossed the arrival level before the peak)."""
    cas = build(chain, nets, corner, freq, b)
    lines, names = _extra(chain, freq, b, corner["pc_peak"])
    reads = [n for n in names if n.startswith("lv_")]
    vals, log = _run(cas.deck("depth chain").replace(".end\n", "\n".join(lines) + "\n.end\n"), work, "chain", reads)
    missing = [n for n in reads if n not in vals]
    if missing:
        raise RuntimeError(f"{log}: reads missing: {missing[:5]}")
    return _judge(chain, vals, freq, b, range(1, CYCLES))


def _judge(chain, vals: dict, freq: float, b: bench.Bench, cycles) -> list[dict]:
    """Per stage: every read right, the worst levels, the latest arrival (see simulate)."""
    T, w = 1 / freq, b.clocking["PC"]
    out = [{"ok": True, "worst_high": None, "worst_low": None, "arrival": None, "_arr": []} for _ in range(len(chain) + 1)]
    for c in cycles:
        t0 = clk.rise_time(w, c, T)
        for k, v in enumerate(values(chain, c % 2)):
            hi, lo = (node(k), node(k) + "b") if v else (node(k) + "b", node(k))
            h, l = vals[f"lv_{hi}_{c}"], vals[f"lv_{lo}_{c}"]
            s = out[k]
            s["ok"] = s["ok"] and h >= b.high_min and l <= b.low_max
            s["worst_high"] = h if s["worst_high"] is None else min(s["worst_high"], h)
            s["worst_low"] = l if s["worst_low"] is None else max(s["worst_low"], l)
            a = vals.get(f"ar_{hi}_{c}")
            s["_arr"].append(None if a is None else a - t0)
    for s in out:
        arr = s.pop("_arr")
        s["arrival"] = None if None in arr else max(arr)
    return out


def first_length(freq: float, load: float) -> int:
    """Gates in a chain's first run: more at lower frequencies and lighter loads (the chains read
    right deeper there); a fixed rule, so a run repeats exactly."""
    n = FIRST_LENGTH.get(round(freq / 1e6), 12) * LOAD_LENGTH.get(round(load * 1e15), 1.0)
    return max(3, int(n + 0.5))


def _stored_length(work: Path) -> int | None:
    """Gates in the chain run the folder holds (its chain.sp), None where it holds none."""
    import re
    sp = Path(work).resolve() / "chain.sp"
    if not sp.is_file():
        return None
    return len(re.findall(r"^Xg\d+ ", sp.read_text(), re.M)) or None


def measure(pattern, nets: dict[str, Path], corner: dict, freq: float, b: bench.Bench, work: Path) -> dict:
    """{'depth': gates read right before the first wrong one, 'stages': simulate()'s list up to
    the first wrong gate, 'length': gates in the run}: a chain of first_length() gates, doubled
    while every gate reads right. Where the head itself reads wrong (the load on its rail and the
    first gate's input more than it drives to level_high by the peak: at 40 fF from 60 MHz on)
    there is no depth: {'depth': None, 'head_wrong': True, 'stages': the head's figures}.
    A measurement started again in the same folder starts at the length of the run the folder
    holds where the doubling reaches it (that run was started only after the shorter ones read
    all right), and _run takes that run if it is whole."""
    n = first_length(freq, b.load)
    stored = _stored_length(work)
    m = n
    while stored is not None and m < stored:
        m *= 2
    if m == stored:
        n = m
    while True:
        st = simulate(stages(pattern, n), nets, corner, freq, b, work)
        wrong = next((k for k in range(1, n + 1) if not st[k]["ok"]), None)
        if not st[0]["ok"]:
            return {"depth": None, "head_wrong": True, "stages": st[:1], "length": n}
        if wrong is not None:
            return {"depth": wrong - 1, "stages": st[:wrong + 1], "length": n}
        if n >= MAX_LENGTH:
            raise RuntimeError(f"depth chain {pattern} at {corner['name']} {freq / 1e6:g} MHz: {n} gates all right")
        n *= 2


FLOPS = ("iecrl_dff", "iecrl_dffpc")
FLOP_CYCLES = 6            # a flip-flop's Q of cycle c is read up to 1.5 periods later: reads of cycles 1-4


def flop_window(flop: str, nets: dict[str, Path], corner: dict, freq: float, b: bench.Bench, work: Path) -> dict:
    """A flip-flop's D against a chain of iecrl_buf: the head and n buffers, a copy of `flop` on
    every stage's output (its D), each Q and QB carrying the load; each copy's Q read at its read
    (serec.sim.bench.read_time) for cycles 1-4 against the D its stage held. {'stage': the first
    stage whose flip-flop reads wrong (None where a buffer goes wrong first), 'buffer_wrong': that
    buffer's stage, 'stages': the chain's stages up to either (simulate()'s figures of the buffers,
    'flop_ok' added)}; n doubled while every stage reads right."""
    b = replace(b, freq=freq)
    T, w = 1 / freq, b.clocking["PC"]
    ft = TOPOLOGIES[flop]
    n = FIRST_LENGTH.get(round(freq / 1e6), 12)
    while True:
        chain = stages((("iecrl_buf", "A"),), n)
        cas = build(chain, nets, corner, freq, b)
        cas.cycles = FLOP_CYCLES
        cas.inputs["d"] = ([k % 2 for k in range(FLOP_CYCLES)], w)
        for k in range(n + 1):
            cas.insts.append(Inst(f"f{k}", flop, nets[flop], wire(ft, {"D": node(k)}, {"Q": f"q{k}"}, b.clocking)))
            cas.loads.update({f"q{k}": b.load, f"q{k}b": b.load})
        lines, _ = _extra(chain, freq, b, corner["pc_peak"], FLOP_CYCLES)
        reads = []
        for c in range(1, FLOP_CYCLES):
            t = bench.read_time(ft, "Q", c, b)
            if t >= (FLOP_CYCLES - 0.05) * T:
                continue
            for k in range(n + 1):
                for rail in ("", "b"):
                    lines.append(f".meas tran fq_{k}{rail}_{c} FIND v(q{k}{rail}) AT={t:.9g}")
                reads.append((c, k))
        vals, log = _run(cas.deck("depth flop").replace(".end\n", "\n".join(lines) + "\n.end\n"), work, "flop")
        st = _judge(chain, vals, freq, b, range(1, FLOP_CYCLES))
        ok = [True] * (n + 1)
        for c, k in reads:
            v = values(chain, c % 2)[k]
            hi, lo = (f"fq_{k}", f"fq_{k}b") if v else (f"fq_{k}b", f"fq_{k}")
            if f"{hi}_{c}" not in vals or f"{lo}_{c}" not in vals:
                raise RuntimeError(f"{log}: flip-flop reads missing ({hi}_{c})")
            ok[k] = ok[k] and vals[f"{hi}_{c}"] >= b.high_min and vals[f"{lo}_{c}"] <= b.low_max
        for k in range(n + 1):
            st[k]["flop_ok"] = ok[k]
        wrong = next((k for k in range(n + 1) if not ok[k]), None)
        bwrong = next((k for k in range(n + 1) if not st[k]["ok"]), None)
        if bwrong is not None and (wrong is None or bwrong <= wrong):
            # the buffers go wrong first: every flip-flop before was right, the latest input the
            # bench brings is the last right buffer's
            return {"stage": None, "buffer_wrong": bwrong, "stages": st[:bwrong + 1], "length": n}
        if wrong is not None:
            return {"stage": wrong, "buffer_wrong": None, "stages": st[:wrong + 1], "length": n}
        if n >= MAX_LENGTH:
            raise RuntimeError(f"{flop} window at {corner['name']} {freq / 1e6:g} MHz: {n} stages all right")
        n *= 2


def extractions(r, cells, corner: str, work: Path) -> dict[str, Path]:
    """cell -> its R+C extraction at `corner`, drawn and extracted in work/cells/<cell>."""
    from ..signoff import flow
    nets = {}
    for cell in cells:
        d = flow.drawn(flow.draw(r, cell), Path(work) / "cells" / cell)
        nets[cell] = flow.extract(d, Path(work) / "cells" / cell, r, corner)
    return nets


def _cells_of(pattern) -> set[str]:
    return {"iecrl_buf", *(c for c, _ in pattern)}


def _extract_one(args):
    from ..rules import load
    table, cell, corner, work = args
    return (cell, corner), extractions(load(table), [cell], corner, Path(work))[cell]


def _measure_one(args):
    from ..rules import load
    table, name, corner, mhz, load_ff, nets, work = args
    r = load(table)
    b = replace(bench.Bench.from_rules(r), load=load_ff * 1e-15)
    res = measure(chains()[name], nets, r.corner(corner), mhz * 1e6, b, Path(work))
    return (name, corner, mhz, load_ff), res


def run_all(r, work: Path, corners=("tt", "ss"), freqs_mhz=None, names=None, loads_ff=None,
            jobs: int | None = None, table: Path | None = None) -> dict:
    """(chain name, corner, MHz, load fF) -> measure(): every chain of `names` (default: all of
    chains()) at every corner, frequency (default char.freqs_mhz) and load on every rail (default
    signoff.load_ff alone), one ngspice run a worker."""
    from ..rules import TABLE
    from . import ngspice
    table = table or TABLE
    freqs_mhz = list(freqs_mhz or r.char("freqs_mhz"))
    loads_ff = list(loads_ff or [r.signoff("load_ff")])
    all_chains = chains()
    names = list(names or all_chains)
    cells = sorted(set().union(*(_cells_of(all_chains[n]) for n in names)))
    work = Path(work).resolve()
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores()) as ex:
        nets = dict(ex.map(_extract_one, [(str(table), c, k, str(work)) for c in cells for k in corners]))
        tasks = [(str(table), n, k, f, ld, {c: nets[(c, k)] for c in _cells_of(all_chains[n])},
                  str(work / "runs" / f"{n}_{k}_{f:g}_{ld:g}"))
                 for n in names for k in corners for f in freqs_mhz for ld in loads_ff]
        # the long chains (low frequencies, light loads) first, so the pool ends together
        tasks.sort(key=lambda t: (t[3], t[4]))
        return _progress(ex, _measure_one, tasks, "chains",
                         lambda k, v: f"{k[0]} {k[1]} {k[2]:g} MHz {k[3]:g} fF: depth {v['depth']}")


def _w(st: list[dict], k: int) -> float | None:
    """The arrival (s) of stage k, 0 for k = -1 (an input set in the valley)."""
    return 0.0 if k < 0 else st[k]["arrival"]


def figures(res: dict) -> dict:
    """A measured chain's figures: depth N, the arrival of its last right stage A_N (s), the
    gates' mean lag per stage (A_N - A_0) / N (for N = 0, A_0: the head from an input set in the
    valley), the latest right input arrival A_(N-1) and the earliest wrong one A_N."""
    if res.get("head_wrong"):
        return {k: None for k in ("depth", "stage", "last_right_in", "first_wrong_in", "limit_high", "limit_low",
                                  "past_high", "past_low")}
    st, n = res["stages"], res["depth"]
    a0, an = _w(st, 0), _w(st, n)
    return {"depth": n, "stage": (an - a0) / n if n else a0, "last_right_in": _w(st, n - 1), "first_wrong_in": an,
            "limit_high": st[n]["worst_high"], "limit_low": st[n]["worst_low"],
            "past_high": st[n + 1]["worst_high"], "past_low": st[n + 1]["worst_low"]}


def least(results: dict, cell: str, corner: str, mhz: float, load_ff: float) -> int:
    """A cell's depth: the least over the chains through its inputs (a head read wrong at this
    load is an error: the depth at the sign-off load is the library's figure)."""
    got = {n: v for (n, k, f, ld), v in results.items()
           if n.split(".")[0] == cell and "." in n and k == corner and f == mhz and ld == load_ff}
    wrong = [n for n, v in got.items() if v.get("head_wrong")]
    if wrong:
        raise RuntimeError(f"depth chain {wrong[0]} at {corner} {mhz:g} MHz {load_ff:g} fF: the head reads wrong")
    return min(v["depth"] for v in got.values())


def flop_figures(res: dict) -> dict:
    """A flip-flop's D against a buffer chain: the latest input arrival read right (s) and the
    earliest read wrong (None where the buffers went wrong first)."""
    st = res["stages"]
    if res["stage"] is None:
        return {"last_right_in": _w(st, res["buffer_wrong"] - 1), "first_wrong_in": None}
    return {"last_right_in": _w(st, res["stage"] - 1), "first_wrong_in": _w(st, res["stage"])}


def _ns(x):
    return None if x is None else round(x * 1e9, 4)


def _mv(x):
    return None if x is None else round(x, 4)


def data(r, results: dict, flops: dict, commit: str) -> str:
    """lib/depth.yaml from run_all()'s results (every load) and run_flops()'s (the sign-off load):
    each gate's depth per corner and frequency at the sign-off load (the least over its inputs);
    per input, per frequency and load: the depth, the mean lag a stage adds, the latest right and
    the earliest wrong input arrival (ns), and at the sign-off load the worst levels of the last
    right gate and of the first wrong one; the mixed chains' depths and levels; each flip-flop's D
    against a buffer chain."""
    import yaml
    freqs = sorted({f for _, _, f, _ in results})
    loads = list(r.char("loads_ff"))              # a load not measured: null in every list
    corners = list(dict.fromkeys(k for _, k, _, _ in results))
    so = r.signoff("load_ff")

    def levels(name, k):
        fig = [figures(results[(name, k, f, so)]) for f in freqs]
        return {key: [_mv(g[key]) for g in fig] for key in ("limit_high", "limit_low", "past_high", "past_low")}

    cells: dict = {}
    mixed: dict = {}
    for name in chains():
        if not any(n == name for n, _, _, _ in results):
            continue
        if "." not in name:
            mixed[name] = {k: {"depth": [results[(name, k, f, so)]["depth"] for f in freqs], **levels(name, k)}
                           for k in corners}
            continue
        cell, pin = name.split(".")
        for k in corners:
            c = cells.setdefault(cell, {}).setdefault(k, {"depth": [least(results, cell, k, f, so) for f in freqs],
                                                          "pins": {}})
            fig = {(f, ld): figures(results[(name, k, f, ld)]) for f in freqs for ld in loads
                   if (name, k, f, ld) in results}
            col = lambda f, ld, key, conv=lambda x: x: conv(fig[(f, ld)][key]) if (f, ld) in fig else None
            c["pins"][pin] = {"depth": [[col(f, ld, "depth") for ld in loads] for f in freqs],
                              "stage_ns": [[col(f, ld, "stage", _ns) for ld in loads] for f in freqs],
                              "last_right_in_ns": [[col(f, ld, "last_right_in", _ns) for ld in loads] for f in freqs],
                              "first_wrong_in_ns": [[col(f, ld, "first_wrong_in", _ns) for ld in loads] for f in freqs],
                              "head_wrong": [[f, ld] for f in freqs for ld in loads
                                             if results.get((name, k, f, ld), {}).get("head_wrong")],
                              **levels(name, k)}
    for (flop, k, f), res in sorted(flops.items(), key=lambda x: (x[0][0], x[0][1], x[0][2])):
        fig = flop_figures(res)
        c = cells.setdefault(flop, {}).setdefault(k, {"pins": {"D": {"last_right_in_ns": [], "first_wrong_in_ns": []}}})
        d = c["pins"]["D"]
        d["last_right_in_ns"].append([_ns(fig["last_right_in"])])
        d["first_wrong_in_ns"].append([_ns(fig["first_wrong_in"])])
    doc = {"commit": commit, "arrival_pct": r.char("arrival_pct"), "freqs_mhz": freqs, "loads_ff": loads,
           "signoff_load_ff": so, "cells": cells, "mixed": mixed}
    head = ("# Depth on one ramp: written by `python3 -m serec.depth measure` (serec/sim/depth.py); do not edit.\n"
            "# cells.<gate>.<corner>.depth: the most gates of the kind after an input iecrl_buf that read right, per\n"
            "# frequency of freqs_mhz, signoff_load_ff on every rail (the least over the gate's inputs).\n"
            "# pins.<pin>: per frequency (rows) and load on every rail (columns, loads_ff): the chain's depth, the\n"
            "# mean lag (ns) a stage adds to the rails' arrival at arrival_pct of the peak, the latest input arrival\n"
            "# read right and the earliest read wrong (ns after the ramp starts; 0 right: an input set in the\n"
            "# valley); limit_/past_high/low: the worst levels (V) of the last right gate and the first wrong one\n"
            "# at signoff_load_ff; head_wrong: the [MHz, fF] where the input iecrl_buf itself read wrong (no\n"
            "# depth, every figure null there). A flip-flop's D (one column, signoff_load_ff): the same against a chain of\n"
            "# iecrl_buf, null where the buffers went wrong before any flip-flop. mixed: the MIXED chains.\n")
    return head + yaml.safe_dump(doc, sort_keys=False, default_flow_style=None, width=200)


def _flop_one(args):
    from ..rules import load
    table, flop, corner, mhz, nets, work = args
    r = load(table)
    return (flop, corner, mhz), flop_window(flop, nets, r.corner(corner), mhz * 1e6, bench.Bench.from_rules(r), Path(work))


def run_flops(r, work: Path, corners=("tt", "ss"), freqs_mhz=None, jobs: int | None = None,
              table: Path | None = None) -> dict:
    """(flip-flop, corner, MHz) -> flop_window() at the sign-off load, every flip-flop of FLOPS."""
    from ..rules import TABLE
    from . import ngspice
    table = table or TABLE
    freqs_mhz = list(freqs_mhz or r.char("freqs_mhz"))
    work = Path(work).resolve()
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores()) as ex:
        cells = ["iecrl_buf", *FLOPS]
        nets = dict(ex.map(_extract_one, [(str(table), c, k, str(work)) for c in cells for k in corners]))
        tasks = [(str(table), fl, k, f, {c: nets[(c, k)] for c in ("iecrl_buf", fl)}, str(work / "flops" / f"{fl}_{k}_{f:g}"))
                 for fl in FLOPS for k in corners for f in freqs_mhz]
        tasks.sort(key=lambda t: t[3])
        return _progress(ex, _flop_one, tasks, "flip-flop windows", lambda k, v: f"{k[0]} {k[1]} {k[2]:g} MHz")


def _progress(ex, fn, tasks: list, what: str, line) -> dict:
    """Every task of `tasks` run by `fn` in the pool `ex`, one line on stdout as each ends
    ("depth: 12 of 1908 chains, NAME ..."), the results as a dict in the order of `tasks`."""
    from concurrent.futures import as_completed
    futs = [ex.submit(fn, t) for t in tasks]
    for i, fut in enumerate(as_completed(futs), 1):
        k, v = fut.result()
        print(f"depth: {i} of {len(tasks)} {what}, {line(k, v)}", flush=True)
    return dict(f.result() for f in futs)
