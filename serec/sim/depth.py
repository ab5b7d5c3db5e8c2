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

Provenance: every run carries the digest of its deck (deck_digest: the deck text with each
`.include`'s path replaced by the digest of the file's content, so it does not depend on where the
work folder or the kit is and changes with any included file) and of the R+C extractions it
includes (file_digest: sha256 of the file, its first 16 hex digits), and the commit that made it.
A run folder holds them in a key file beside its deck (<name>.key); a measurement started again
takes a finished run only where that file is there and equal (_run). The data holds them per run
(data); stale() names the cells whose extraction no longer matches the data.
"""
from __future__ import annotations

import hashlib
import json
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


# ---- digests: of an included file, of a deck, and the key file of a run ----------------------
DIGEST = 16                # hex digits kept of a sha256
_INCLUDE = re.compile(r"^([ \t]*\.include[ \t]+)(\S+)[ \t]*$", re.M | re.I)
_FILE_DIGESTS: dict = {}


def file_digest(path) -> str:
    """sha256 of a file's bytes, its first DIGEST hex digits (an R+C extraction's digest is this of
    the .pex.spice file a deck includes); memoized a process by path, inode, size and mtime."""
    path = Path(path).resolve()
    st = path.stat()
    key = (str(path), st.st_ino, st.st_size, st.st_mtime_ns)
    if key not in _FILE_DIGESTS:
        _FILE_DIGESTS[key] = hashlib.sha256(path.read_bytes()).hexdigest()[:DIGEST]
    return _FILE_DIGESTS[key]


extraction_digest = file_digest


def included(deck: str) -> list[str]:
    """The paths of the deck's .include lines, in order (the decks write them absolute)."""
    return [m.group(2) for m in _INCLUDE.finditer(deck)]


def deck_digest(deck: str) -> str:
    """The digest of a deck that does not depend on where its files are: sha256 (first DIGEST hex
    digits) of the deck text with the path of every .include line (the cells' R+C extractions, the
    kit's model files) replaced by file_digest() of the file it names. The same deck built in
    another work folder, or with the kit elsewhere, has the same digest; another deck, or an
    included file whose content changed, another. FileNotFoundError where an included file is
    missing."""
    text = _INCLUDE.sub(lambda m: m.group(1) + file_digest(m.group(2)), deck)
    return hashlib.sha256(text.encode()).hexdigest()[:DIGEST]


_HEAD: list = []


def _head() -> str:
    """serec.rules.head_commit() of this process, asked once."""
    if not _HEAD:
        from ..rules import head_commit
        _HEAD.append(head_commit())
    return _HEAD[0]


def run_key(deck: str, commit: str, how: str = "made") -> dict:
    """What a run's key file holds: the deck's digest (deck_digest), each included file's digest by
    its path, the commit that made the run and how the key came (HOW)."""
    return {"deck": deck_digest(deck), "files": {f: file_digest(f) for f in included(deck)},
            "commit": commit, "how": how}


HOW = {"made": "the run's key file was written when ngspice ran it: its deck and extractions hashed then",
       "adopted": "a run of code that wrote no key file, its key written afterwards by `python3 -m serec.depth "
                  "adopt` (its own deck, equal to the one this code builds; its extractions hashed then)",
       "rebuilt": "its own files were not kept: its deck digest is of the deck this code builds for it, and its "
                  "extraction digests of the extractions in the work folder when `python3 -m serec.depth "
                  "provenance` ran, not of files the run itself read"}


def write_key(work: Path, name: str, deck: str, commit: str, how: str = "made") -> dict:
    """work/<name>.key from run_key(); returns it."""
    key = run_key(deck, commit, how)
    f = Path(work).resolve() / f"{name}.key"
    tmp = f.with_suffix(".key.tmp")
    tmp.write_text(json.dumps(key, indent=1, sort_keys=True) + "\n")
    tmp.replace(f)
    return key


def read_key(work: Path, name: str) -> dict | None:
    """work/<name>.key, None where there is none or it does not parse."""
    try:
        key = json.loads((Path(work).resolve() / f"{name}.key").read_text())
    except (OSError, ValueError):
        return None
    return key if isinstance(key, dict) else None


def _key_is(work: Path, name: str, deck: str) -> bool:
    """work/<name>.key is there and names this deck with the content every included file has now."""
    key = read_key(work, name)
    if key is None:
        return False
    try:
        return key.get("deck") == deck_digest(deck)
    except OSError:                    # an included file gone
        return False


def _whole(text: str, reads) -> dict | None:
    """A log's values where it has no error line and every one of `reads`, else None."""
    vals = _values(text)
    return vals if not _bad_lines(text) and all(n in vals for n in reads) else None


def _run(deck: str, work: Path, name: str, reads: list[str] = (), commit: str | None = None) -> tuple[dict[str, float], Path]:
    """One ngspice run of `deck` in `work` (one thread): every measured value by name, and the log.
    A WHEN that never happens is an error line of ngspice's: the arrivals (ar_*) of rails that do
    not rise, the low rail or a wrong one, are such; any other error line, a non-zero exit or an
    empty log raises RuntimeError naming the log. A run ends by writing its key file
    (work/<name>.key, write_key: the deck's digest with every included file's content, `commit`,
    default this process's HEAD). A measurement started again in the same work folder takes a run
    already there instead of running it only where all hold: the same deck text, a key file whose
    deck digest is the deck's with the content its included files have now (a cell extracted again
    into another content is run again; a folder without a key file is run again), a log with no
    error line and every one of `reads` (ngspice prints the measurements only once the transient
    has ended, so a run cut off is run again)."""
    import os
    import subprocess
    from . import ngspice
    sp = Path(work).resolve() / f"{name}.sp"
    log = sp.with_suffix(".log")
    if reads and sp.is_file() and log.is_file() and sp.read_text() == deck and _key_is(work, name, deck):
        vals = _whole(log.read_text(), reads)
        if vals is not None:
            return vals, log
    (sp.parent / f"{name}.key").unlink(missing_ok=True)
    sp = ngspice.write(deck, work, name)
    log.unlink(missing_ok=True)
    p = subprocess.run(["ngspice", "-b", "-o", str(log), str(sp)], cwd=sp.parent, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text() if log.exists() else ""
    bad = _bad_lines(text)
    if p.returncode != 0 or bad or not text:
        raise RuntimeError(f"ngspice failed, log {log} (rc {p.returncode}): {bad[:5] or p.stderr[-300:]}")
    write_key(work, name, deck, commit or _head())
    return _values(text), log


def _prov(work: Path, name: str, nets: dict[str, Path], length: int) -> dict:
    """A finished run's provenance from its key file: {'deck', 'commit', 'how', 'length', 'x': cell ->
    the digest of its extraction, of the cells of `nets`}."""
    key = read_key(work, name)
    if key is None:
        raise RuntimeError(f"{Path(work).resolve() / name}.key: missing after the run")
    files = key.get("files", {})
    x = {}
    for cell, net in nets.items():
        f = str(Path(net).resolve())
        if f not in files:
            raise RuntimeError(f"{Path(work).resolve() / name}.key: no digest of {f} ({cell})")
        x[cell] = files[f]
    return {"deck": key["deck"], "commit": key["commit"], "how": key.get("how", "made"), "length": length, "x": x}


def chain_deck(chain: list[tuple[str, str]], nets: dict[str, Path], corner: dict, freq: float,
               b: bench.Bench) -> tuple[str, list[str]]:
    """The deck of one run of the chain and the reads its log must hold."""
    cas = build(chain, nets, corner, freq, b)
    lines, names = _extra(chain, freq, b, corner["pc_peak"])
    return (cas.deck("depth chain").replace(".end\n", "\n".join(lines) + "\n.end\n"),
            [n for n in names if n.startswith("lv_")])


def simulate(chain: list[tuple[str, str]], nets: dict[str, Path], corner: dict, freq: float, b: bench.Bench,
             work: Path, commit: str | None = None) -> list[dict]:
    """One run of the chain: per stage (0: the head), whether every read was right, the worst
    levels (lowest rail due high, highest due low) and the latest arrival after the ramp (s; None
    where the rail due high never crossed the arrival level before the peak)."""
    deck, reads = chain_deck(chain, nets, corner, freq, b)
    vals, log = _run(deck, work, "chain", reads, commit)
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


def measure(pattern, nets: dict[str, Path], corner: dict, freq: float, b: bench.Bench, work: Path,
            commit: str | None = None) -> dict:
    """{'depth': gates read right before the first wrong one, 'stages': simulate()'s list up to
    the first wrong gate, 'length': gates in the run}: a chain of first_length() gates, doubled
    while every gate reads right. Where the head itself reads wrong (the load on its rail and the
    first gate's input more than it drives to level_high by the peak: at 40 fF from 60 MHz on)
    there is no depth: {'depth': None, 'head_wrong': True, 'stages': the head's figures}.
    A measurement started again in the same folder starts at the length of the run the folder
    holds where the doubling reaches it (that run was started only after the shorter ones read
    all right), and _run takes that run if it is whole and its key file equal. 'prov': the
    provenance of the run that found the depth (_prov: its deck and extraction digests and the
    commit that made it, `commit` default this process's HEAD, or the one its key file names where
    the run was taken from the folder)."""
    n = first_length(freq, b.load)
    stored = _stored_length(work)
    m = n
    while stored is not None and m < stored:
        m *= 2
    if m == stored:
        n = m
    used = {c: nets[c] for c in _cells_of(pattern)}
    while True:
        st = simulate(stages(pattern, n), nets, corner, freq, b, work, commit)
        wrong = next((k for k in range(1, n + 1) if not st[k]["ok"]), None)
        if not st[0]["ok"]:
            return {"depth": None, "head_wrong": True, "stages": st[:1], "length": n,
                    "prov": _prov(work, "chain", used, n)}
        if wrong is not None:
            return {"depth": wrong - 1, "stages": st[:wrong + 1], "length": n, "prov": _prov(work, "chain", used, n)}
        if n >= MAX_LENGTH:
            raise RuntimeError(f"depth chain {pattern} at {corner['name']} {freq / 1e6:g} MHz: {n} gates all right")
        n *= 2


FLOPS = ("iecrl_dff", "iecrl_dffpc")
FLOP_CYCLES = 6            # a flip-flop's Q of cycle c is read up to 1.5 periods later: reads of cycles 1-4


def flop_deck(flop: str, nets: dict[str, Path], corner: dict, freq: float, b: bench.Bench,
              n: int) -> tuple[str, list, list[tuple[int, int]]]:
    """The deck of one flip-flop window run of n buffers (flop_window), the chain of buffers and
    the flip-flop reads (cycle, stage) it measures."""
    b = replace(b, freq=freq)
    T, w = 1 / freq, b.clocking["PC"]
    ft = TOPOLOGIES[flop]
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
    return cas.deck("depth flop").replace(".end\n", "\n".join(lines) + "\n.end\n"), chain, reads


def flop_window(flop: str, nets: dict[str, Path], corner: dict, freq: float, b: bench.Bench, work: Path,
                commit: str | None = None) -> dict:
    """A flip-flop's D against a chain of iecrl_buf: the head and n buffers, a copy of `flop` on
    every stage's output (its D), each Q and QB carrying the load; each copy's Q read at its read
    (serec.sim.bench.read_time) for cycles 1-4 against the D its stage held. {'stage': the first
    stage whose flip-flop reads wrong (None where a buffer goes wrong first), 'buffer_wrong': that
    buffer's stage, 'stages': the chain's stages up to either (simulate()'s figures of the buffers,
    'flop_ok' added), 'length': n, 'prov': the run's provenance (_prov)}; n doubled while every
    stage reads right."""
    b = replace(b, freq=freq)
    n = FIRST_LENGTH.get(round(freq / 1e6), 12)
    used = {c: nets[c] for c in ("iecrl_buf", flop)}
    while True:
        deck, chain, reads = flop_deck(flop, nets, corner, freq, b, n)
        vals, log = _run(deck, work, "flop", commit=commit)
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
            return {"stage": None, "buffer_wrong": bwrong, "stages": st[:bwrong + 1], "length": n,
                    "prov": _prov(work, "flop", used, n)}
        if wrong is not None:
            return {"stage": wrong, "buffer_wrong": None, "stages": st[:wrong + 1], "length": n,
                    "prov": _prov(work, "flop", used, n)}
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


def run_folder(work: Path, name: str, corner: str, mhz: float, load_ff: float) -> Path:
    """The folder of a chain's runs in a work folder (run_all)."""
    return Path(work).resolve() / "runs" / f"{name}_{corner}_{mhz:g}_{load_ff:g}"


def flop_folder(work: Path, flop: str, corner: str, mhz: float) -> Path:
    """The folder of a flip-flop window's runs in a work folder (run_flops)."""
    return Path(work).resolve() / "flops" / f"{flop}_{corner}_{mhz:g}"


def pex_path(work: Path, cell: str, corner: str) -> Path:
    """Where extractions() leaves a cell's R+C extraction in a work folder (serec.signoff.flow.extract:
    <out>/pex_<corner>/<cell>.pex.spice, out = work/cells/<cell>)."""
    return Path(work).resolve() / "cells" / cell / f"pex_{corner}" / f"{cell}.pex.spice"


def _extract_one(args):
    from ..rules import load
    table, cell, corner, work = args
    return (cell, corner), extractions(load(table), [cell], corner, Path(work))[cell]


def _measure_one(args):
    from ..rules import load
    table, name, corner, mhz, load_ff, nets, work, commit = args
    r = load(table)
    b = replace(bench.Bench.from_rules(r), load=load_ff * 1e-15)
    res = measure(chains()[name], nets, r.corner(corner), mhz * 1e6, b, Path(work), commit)
    return (name, corner, mhz, load_ff), res


def run_all(r, work: Path, corners=("tt", "ss"), freqs_mhz=None, names=None, loads_ff=None,
            jobs: int | None = None, table: Path | None = None) -> dict:
    """(chain name, corner, MHz, load fF) -> measure(): every chain of `names` (default: all of
    chains()) at every corner, frequency (default char.freqs_mhz) and load on every rail (default
    signoff.load_ff alone), one ngspice run a worker. Each result carries its run's provenance
    ('prov', measure()): a run made now names this process's HEAD commit."""
    from ..rules import TABLE, head_commit
    from . import ngspice
    commit = head_commit()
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
                  str(run_folder(work, n, k, f, ld)), commit)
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


# ---- the data: lib/depth.yaml ------------------------------------------------------------------
LEVELS = ("limit_high", "limit_low", "past_high", "past_low")
PIN_KEYS = ("depth", "stage_ns", "last_right_in_ns", "first_wrong_in_ns")


def run_name(key: tuple) -> str:
    """A run's name in the data: '<chain>|<corner>|<MHz>|<load>' or '<flop>|<corner>|<MHz>'."""
    return "|".join(x if isinstance(x, str) else f"{x:g}" for x in key)


def _number(x: str):
    v = float(x)
    return int(v) if v == int(v) else v


def run_key_of(name: str) -> tuple:
    """run_name()'s inverse: (chain, corner, MHz, load) or (flop, corner, MHz)."""
    parts = name.split("|")
    if len(parts) not in (3, 4):
        raise ValueError(f"depth data: run name {name!r} is not <chain>|<corner>|<MHz>[|<load>]")
    return (parts[0], parts[1], *(_number(x) for x in parts[2:]))


_RUN_CELLS: dict = {}


def _run_cells(name: str) -> list[str]:
    """The cells whose extractions a chain's or a flip-flop window's runs include."""
    if name not in _RUN_CELLS:
        _RUN_CELLS[name] = sorted({"iecrl_buf", name} if name in FLOPS else _cells_of(chains()[name]))
    return list(_RUN_CELLS[name])


def _need_prov(key: tuple, res: dict) -> dict:
    p = res.get("prov")
    if not p:
        raise RuntimeError(f"depth run {run_name(key)}: no provenance (measure() and flop_window() record it)")
    return p


def entries(r, results: dict, flops: dict) -> dict:
    """run key -> what the data holds of the run, in the data's units (ns, V, rounded as written):
    a chain's depth, head_wrong, stage_ns, last_right_in_ns, first_wrong_in_ns and, at the sign-off
    load, its LEVELS; a flip-flop window's last_right_in_ns and first_wrong_in_ns; and 'prov', the
    run's provenance. A mixed chain's at the sign-off load alone (the data holds no other)."""
    so = r.signoff("load_ff")
    out = {}
    for key, res in results.items():
        name, _, _, ld = key
        if "." not in name and ld != so:
            continue
        fig = figures(res)
        e = {"depth": fig["depth"], "head_wrong": bool(res.get("head_wrong"))}
        if "." in name:
            e.update(stage_ns=_ns(fig["stage"]), last_right_in_ns=_ns(fig["last_right_in"]),
                     first_wrong_in_ns=_ns(fig["first_wrong_in"]))
        if ld == so:
            e.update({x: _mv(fig[x]) for x in LEVELS})
        e["prov"] = _need_prov(key, res)
        out[key] = e
    for key, res in flops.items():
        fig = flop_figures(res)
        out[key] = {"last_right_in_ns": _ns(fig["last_right_in"]), "first_wrong_in_ns": _ns(fig["first_wrong_in"]),
                    "prov": _need_prov(key, res)}
    return out


def provenance(doc: dict) -> dict:
    """run key -> its provenance as the data holds it: {'deck', 'commit', 'length', 'how', 'x': cell ->
    the digest of its extraction (the run's own where it names one, else the data's extractions;
    None where neither holds the cell)}. {} for data without runs."""
    base = doc.get("extractions") or {}
    cells = doc.get("run_cells") or {}
    out = {}
    for name, v in (doc.get("runs") or {}).items():
        key = run_key_of(name)
        x = {c: (base.get(key[1]) or {}).get(c) for c in cells.get(key[0], [])}
        x.update(v.get("x") or {})
        out[key] = {"deck": v.get("deck"), "commit": v.get("commit"), "length": v.get("length"), "how": v.get("how"),
                    "x": x}
    return out


def entries_of(doc: dict) -> dict:
    """entries() read back from data (lib/depth.yaml as yaml.safe_load gives it): every run whose
    figures it holds, with its provenance where the data names one."""
    freqs, loads, so = doc["freqs_mhz"], doc["loads_ff"], doc["signoff_load_ff"]
    out = {}
    for cell, cv in doc["cells"].items():
        for k, kv in cv.items():
            for pin, pv in kv["pins"].items():
                if cell in FLOPS:
                    for f, right, wrong in zip(freqs, pv["last_right_in_ns"], pv["first_wrong_in_ns"]):
                        out[(cell, k, f)] = {"last_right_in_ns": right[0], "first_wrong_in_ns": wrong[0]}
                    continue
                hw = {tuple(x) for x in pv.get("head_wrong") or []}
                for i, f in enumerate(freqs):
                    for j, ld in enumerate(loads):
                        if pv["depth"][i][j] is None and (f, ld) not in hw:
                            continue               # not measured
                        e = {"depth": pv["depth"][i][j], "head_wrong": (f, ld) in hw,
                             **{x: pv[x][i][j] for x in PIN_KEYS[1:]}}
                        if ld == so:
                            e.update({x: pv[x][i] for x in LEVELS})
                        out[(f"{cell}.{pin}", k, f, ld)] = e
    for name, mv in (doc.get("mixed") or {}).items():
        for k, kv in mv.items():
            for i, f in enumerate(freqs):
                out[(name, k, f, so)] = {"depth": kv["depth"][i], "head_wrong": kv["depth"][i] is None,
                                         **{x: kv[x][i] for x in LEVELS}}
    for key, p in provenance(doc).items():
        if key not in out:
            raise ValueError(f"depth data: runs names {run_name(key)}, whose figures the data does not hold")
        out[key]["prov"] = p
    return out


def _most(values) -> str | None:
    from collections import Counter
    got = Counter(v for v in values if v is not None)
    return min(got, key=lambda v: (-got[v], v)) if got else None


def render(r, ents: dict, base: dict | None = None) -> str:
    """lib/depth.yaml's text from entries(): each gate's depth per corner and frequency at the
    sign-off load (the least over its inputs); per input, per frequency and load: the depth, the
    mean lag a stage adds, the latest right and the earliest wrong input arrival (ns), and at the
    sign-off load the worst levels of the last right gate and of the first wrong one; the mixed
    chains' depths and levels; each flip-flop's D against a buffer chain; the provenance of every
    run that has one. `base`: corner -> cell -> extraction digest the runs are written against
    (a run's own digest is written only where it differs); default the most common of the runs'."""
    import textwrap
    import yaml
    chain = {k: v for k, v in ents.items() if len(k) == 4}
    flop = {k: v for k, v in ents.items() if len(k) == 3}
    freqs = sorted({f for _, _, f, _ in chain})
    loads = list(r.char("loads_ff"))              # a load not measured: null in every list
    corners = list(dict.fromkeys(k for _, k, _, _ in chain))
    so = r.signoff("load_ff")
    get = lambda key, x: ents.get(key, {}).get(x)
    order = list(chains())

    by_cell: dict = {}                            # least() over one cell's chains, not all
    for key, e in chain.items():
        by_cell.setdefault(key[0].split(".")[0], {})[key] = e
    names = {n for n, _, _, _ in chain}
    cells: dict = {}
    mixed: dict = {}
    for name in order:
        if name not in names:
            continue
        if "." not in name:
            mixed[name] = {k: {"depth": [get((name, k, f, so), "depth") for f in freqs],
                               **{x: [get((name, k, f, so), x) for f in freqs] for x in LEVELS}} for k in corners}
            continue
        cell, pin = name.split(".")
        for k in corners:
            if k not in cells.get(cell, {}):
                cells.setdefault(cell, {})[k] = {"depth": [least(by_cell[cell], cell, k, f, so) for f in freqs], "pins": {}}
            c = cells[cell][k]
            p = {x: [[get((name, k, f, ld), x) for ld in loads] for f in freqs] for x in PIN_KEYS}
            p["head_wrong"] = [[f, ld] for f in freqs for ld in loads if get((name, k, f, ld), "head_wrong")]
            p.update({x: [get((name, k, f, so), x) for f in freqs] for x in LEVELS})
            c["pins"][pin] = p
    for (fl, k, f), e in sorted(flop.items()):
        c = cells.setdefault(fl, {}).setdefault(k, {"pins": {"D": {"last_right_in_ns": [], "first_wrong_in_ns": []}}})
        c["pins"]["D"]["last_right_in_ns"].append([e["last_right_in_ns"]])
        c["pins"]["D"]["first_wrong_in_ns"].append([e["first_wrong_in_ns"]])

    # provenance: the runs in the data's order, each against `base`
    keyed = sorted((k for k, e in ents.items() if e.get("prov")),
                   key=lambda k: (len(k) == 3, order.index(k[0]) if len(k) == 4 else 0, k[0],
                                  corners.index(k[1]) if k[1] in corners else len(corners), *k[2:]))
    base = {k: dict(v) for k, v in (base or {}).items()}
    seen: dict = {}
    for key in keyed:
        for c, d in ents[key]["prov"]["x"].items():
            seen.setdefault((key[1], c), []).append(d)
    for (k, c), ds in seen.items():
        if c not in base.get(k, {}):
            base.setdefault(k, {})[c] = _most(ds)
    base = {k: dict(sorted(v.items())) for k, v in base.items()}
    run_cells, runs = {}, {}
    for key in keyed:
        p = ents[key]["prov"]
        run_cells.setdefault(key[0], _run_cells(key[0]))
        if sorted(p["x"]) != run_cells[key[0]]:
            raise RuntimeError(f"depth run {run_name(key)}: extractions of {sorted(p['x'])}, "
                               f"its chain includes {run_cells[key[0]]}")
        v = {"deck": p["deck"], "commit": p["commit"], "length": p["length"], "how": p["how"]}
        own = {c: d for c, d in sorted(p["x"].items()) if base.get(key[1], {}).get(c) != d}
        if own:
            v["x"] = own
        runs[run_name(key)] = v
    bare = len(ents) - len(keyed)
    hows = {h: sum(1 for v in runs.values() if v["how"] == h) for h in HOW}
    doc = {"arrival_pct": r.char("arrival_pct"), "freqs_mhz": freqs, "loads_ff": loads, "signoff_load_ff": so,
           "cells": cells, "mixed": mixed, "extractions": base, "run_cells": run_cells, "runs": runs}
    head = ("# Depth on one ramp: written by `python3 -m serec.depth measure` (serec/sim/depth.py); do not edit.\n"
            "# cells.<gate>.<corner>.depth: the most gates of the kind after an input iecrl_buf that read right, per\n"
            "# frequency of freqs_mhz, signoff_load_ff on every rail (the least over the gate's inputs).\n"
            "# pins.<pin>: per frequency (rows) and load on every rail (columns, loads_ff): the chain's depth, the\n"
            "# mean lag (ns) a stage adds to the rails' arrival at arrival_pct of the peak, the latest input arrival\n"
            "# read right and the earliest read wrong (ns after the ramp starts; 0 right: an input set in the\n"
            "# valley); limit_/past_high/low: the worst levels (V) of the last right gate and the first wrong one\n"
            "# at signoff_load_ff; head_wrong: the [MHz, fF] where the input iecrl_buf itself read wrong (no\n"
            "# depth, every figure null there). A flip-flop's D (one column, signoff_load_ff): the same against a chain of\n"
            "# iecrl_buf, null where the buffers went wrong before any flip-flop. mixed: the MIXED chains at\n"
            "# signoff_load_ff (their runs at other loads are not in the data).\n"
            "# Provenance. extractions.<corner>.<cell>: sha256 (first 16 hex digits) of the cell's R+C extraction\n"
            "# (the pex_<corner>/<cell>.pex.spice the decks include). run_cells.<chain or flip-flop>: the cells whose\n"
            "# extractions its runs include. runs.\"<chain>|<corner>|<MHz>|<load fF>\" (a flip-flop window:\n"
            "# \"<flip-flop>|<corner>|<MHz>\"), the run that found the figures: deck, sha256 (16 hex) of its deck with\n"
            "# every .include's path replaced by the digest of the file's content (serec.sim.depth.deck_digest);\n"
            "# commit, the HEAD of the process that made the run (changes not committed in its tree are not named);\n"
            "# length, the gates (a window: buffers) of the run; x, the extraction digests of its own where they\n"
            "# differ from extractions; how:\n"
            + "".join(textwrap.fill(f"{h} ({hows[h]} runs): {t}", 104, initial_indent="#   ",
                                    subsequent_indent="#     ") + "\n" for h, t in HOW.items()) +
            "# A rebuilt run whose first wrong gate is the last gate of a length of the doubling has two lengths and\n"
            "# two decks: the data cannot tell whether that gate read wrong as the chain's last (its rail carrying\n"
            "# no next input) or only in the chain twice as long. A rebuilt flip-flop window has no deck and no\n"
            "# length (null): the data holds its arrivals, not the stage it ended at, which sets its length.\n"
            + (f"# {bare} runs whose figures the data holds have no provenance (measured before the data recorded it).\n"
               if bare else ""))
    # libyaml's emitter where it is there: the same text as PyYAML's (the committed data read back is
    # written the same with either, tests/test_27b_depth_data.py), a third of the time
    dumper = getattr(yaml, "CSafeDumper", yaml.SafeDumper)
    return head + yaml.dump(doc, Dumper=dumper, sort_keys=False, default_flow_style=None, width=200)


def data(r, results: dict, flops: dict, prior: dict | None = None) -> str:
    """lib/depth.yaml (render) from run_all()'s results (every load) and run_flops()'s (the sign-off
    load), every run with its provenance. `prior`: data already written (yaml.safe_load of the
    file): its runs the results do not hold are kept, figures and provenance alike (merge: a load
    measured now beside the loads measured before; the flip-flop windows kept where `flops` is
    empty). The extractions the runs are written against are the ones measured now, then the
    prior data's."""
    new = entries(r, results, flops)
    ents, base = dict(new), {}
    if prior is not None:
        for k in ("freqs_mhz", "loads_ff", "signoff_load_ff", "arrival_pct"):
            want = {"freqs_mhz": sorted({f for _, _, f, _ in results}) if results else prior["freqs_mhz"],
                    "loads_ff": list(r.char("loads_ff")), "signoff_load_ff": r.signoff("load_ff"),
                    "arrival_pct": r.char("arrival_pct")}[k]
            if prior.get(k) != want:
                raise ValueError(f"depth data to merge into: {k} {prior.get(k)!r}, this measurement's {want!r}")
        ents = {**entries_of(prior), **new}
        base = {k: dict(v) for k, v in (prior.get("extractions") or {}).items()}
    now: dict = {}
    for key, e in new.items():
        for c, d in e["prov"]["x"].items():
            now.setdefault((key[1], c), []).append(d)
    for (k, c), ds in now.items():
        base.setdefault(k, {})[c] = _most(ds)
    return render(r, ents, base)


# ---- provenance of runs whose folders were not kept; runs of code that wrote no key file --------
def lengths(first: int, depth: int | None, head_wrong: bool) -> list[int]:
    """The gates of the run that found a chain's depth, from its first length (first_length()):
    doubled until the first wrong gate (depth + 1) lies inside it; the first length where the head
    read wrong. Where that gate is the run's last, two: the run may have read it right there (the
    last gate's rail carries no next input) and found it wrong only twice as long."""
    if head_wrong:
        return [first]
    n = first
    while n < depth + 1:
        n *= 2
    return [n, 2 * n] if n == depth + 1 and n < MAX_LENGTH else [n]


def _nets(r, work: Path, cells, corners) -> dict:
    """(cell, corner) -> its R+C extraction in the work folder (pex_path), extracted there
    (extractions()) where it is not."""
    out = {}
    for k in corners:
        for c in cells:
            p = pex_path(work, c, k)
            out[(c, k)] = p if p.is_file() else extractions(r, [c], k, work)[c]
    return out


def rebuild(r, doc: dict, work: Path, made_at: dict) -> str:
    """The data with the provenance of every run that has none, rebuilt (how 'rebuilt'): the deck
    run_all()/run_flops() builds for it (a chain: its length from lengths(), two decks where there
    are two; a flip-flop window: none, the data does not set its length) from the extractions in
    `work` (pex_path; a cell not there extracted), their digests, and the commit that made it,
    `made_at`: load (fF) -> commit for the chains, 'flops' -> commit for the flip-flop windows.
    ValueError naming the loads of runs without provenance that `made_at` does not name."""
    ents = entries_of(doc)
    bare = [k for k, e in ents.items() if "prov" not in e]
    unnamed = sorted({("flops" if len(k) == 3 else f"{k[3]:g} fF") for k in bare
                      if (made_at.get("flops") if len(k) == 3 else made_at.get(k[3])) is None})
    if unnamed:
        raise ValueError(f"runs without provenance at {', '.join(unnamed)}: name the commit that made them")
    cells = sorted({c for k in bare for c in _run_cells(k[0])})
    nets = _nets(r, work, cells, sorted({k[1] for k in bare}))
    b0 = bench.Bench.from_rules(r)
    for key in bare:
        e = ents[key]
        x = {c: file_digest(nets[(c, key[1])]) for c in _run_cells(key[0])}
        if len(key) == 3:
            ents[key]["prov"] = {"deck": None, "commit": made_at["flops"], "length": None, "how": "rebuilt", "x": x}
            continue
        name, k, f, ld = key
        b = replace(b0, load=ld * 1e-15)
        ns = lengths(first_length(f * 1e6, b.load), e["depth"], e["head_wrong"])
        knets = {c: nets[(c, k)] for c in _run_cells(name)}
        decks = [deck_digest(chain_deck(stages(chains()[name], n), knets, r.corner(k), f * 1e6, b)[0]) for n in ns]
        ents[key]["prov"] = {"deck": decks[0] if len(decks) == 1 else decks, "commit": made_at[ld],
                             "length": ns[0] if len(ns) == 1 else ns, "how": "rebuilt", "x": x}
    return render(r, ents, doc.get("extractions"))


def adopt(r, work: Path, loads_ff, commit: str, corners=("tt", "ss"), freqs_mhz=None, names=None) -> dict:
    """Key files (how 'adopted', `commit`) for the chain runs in `work` made by code that wrote
    none, so that run_all() takes them: for every chain of `names` (default all), corner,
    frequency and load of `loads_ff`, the run its folder holds is adopted only where its chain.sp
    is the very deck this code builds for that chain at the length it holds, from the extractions
    in the work folder as they are now (pex_path), and its log holds every read and no error line.
    The extraction digests are those of the files now, not hashed when the run was made: the work
    folder's extractions must be the ones the run used (run_all extracts them before its runs).
    {'adopted', 'keyed' (a key file there already), 'absent' (no run), 'refused' (name, reason)}."""
    freqs_mhz = list(freqs_mhz or r.char("freqs_mhz"))
    out = {"adopted": [], "keyed": [], "absent": [], "refused": []}
    b0 = bench.Bench.from_rules(r)
    for name in names or chains():
        for k in corners:
            for f in freqs_mhz:
                for ld in loads_ff:
                    folder, label = run_folder(work, name, k, f, ld), run_name((name, k, f, ld))
                    n = _stored_length(folder)
                    if n is None:
                        out["absent"].append(label)
                        continue
                    if read_key(folder, "chain") is not None:
                        out["keyed"].append(label)
                        continue
                    nets = {c: pex_path(work, c, k) for c in _run_cells(name)}
                    gone = [str(p) for p in nets.values() if not p.is_file()]
                    if gone:
                        out["refused"].append((label, f"no extraction {gone[0]}"))
                        continue
                    deck, reads = chain_deck(stages(chains()[name], n), nets, r.corner(k), f * 1e6,
                                             replace(b0, load=ld * 1e-15))
                    log = folder / "chain.log"
                    if (folder / "chain.sp").read_text() != deck:
                        out["refused"].append((label, "its chain.sp is not the deck this code builds"))
                    elif not log.is_file() or _whole(log.read_text(), reads) is None:
                        out["refused"].append((label, "its log is cut off or has an error line"))
                    else:
                        write_key(folder, "chain", deck, commit, "adopted")
                        out["adopted"].append(label)
    return out


# ---- the data against the extractions now -------------------------------------------------------
def recorded(dep: dict) -> dict:
    """(cell, corner) -> the set of extraction digests the data holds for it (its extractions and
    every run's own)."""
    out: dict = {}
    for k, cells in (dep.get("extractions") or {}).items():
        for c, d in cells.items():
            out.setdefault((c, k), set()).add(d)
    for key, p in provenance(dep).items():
        for c, d in p["x"].items():
            out.setdefault((c, key[1]), set()).add(d)
    return out


def judged(dep: dict) -> tuple[list[str], list[str]]:
    """The cells and corners stale() judges: every gate and flip-flop the measurement covers
    (gates(), FLOPS), every cell of the data and of its runs; the data's corners."""
    rec = recorded(dep)
    corners = list(dict.fromkeys([*(dep.get("extractions") or {}),
                                  *(k for cv in (dep.get("cells") or {}).values() for k in cv), *(k for _, k in rec)]))
    cells = list(dict.fromkeys([*gates(), *FLOPS, *(dep.get("cells") or {}), *(c for c, _ in rec)]))
    return cells, corners


def _files(net) -> list[Path]:
    if net is None:
        return []
    return [Path(n) for n in net] if isinstance(net, (list, tuple)) else [Path(net)]


def stale(dep: dict, nets_by_corner: dict) -> list[tuple]:
    """(cell, corner, recorded, now) for every cell whose R+C extraction now does not match the
    data. nets_by_corner: corner -> cell -> the .pex.spice file, or a list of them (attempts of one
    drawing, fresh_extractions). A digest the data holds for a cell matches when one of its files
    has it; else a tuple names it (recorded), beside the digests of the files given (now: one
    digest, or the distinct ones in attempt order joined by ","); the data holding none (recorded
    None) or no file given (now None) is a mismatch too. The cells and corners: judged(). [] where
    all match."""
    rec = recorded(dep)
    cells, corners = judged(dep)
    out = []
    for k in corners:
        for c in cells:
            files = [f for f in _files((nets_by_corner.get(k) or {}).get(c)) if f.is_file()]
            have = list(dict.fromkeys(file_digest(f) for f in files))
            now = ",".join(have) or None
            for d in sorted(rec.get((c, k)) or {None}, key=str):
                if d is None or d not in have:
                    out.append((c, k, d, now))
    return out


# Magic writes one drawing's R+C extraction as one of a few files that differ in the last printed
# digit of a capacitance, run to run (iecrl_dff at tt: C39 0.36183f in 5 of 16 runs, 0.36184f in
# 11; iecrl_mux2_2_hvt at ss: C110 2.23405f or 2.23406f): the order its sums run in follows where
# its memory lands, which moves from run to run. Of the 48 cell and corner extractions the data
# holds, 46 came out as the data's file at the first attempt and two at the second (every cell
# drawn at 74df8c4's code, each attempt in a process of its own). A drawing that changed is never
# the data's file, at any attempt.
ATTEMPTS = 8


def _fresh_one(args):
    from ..rules import load
    table, cell, corner, folder = args
    return extractions(load(table) if table else load(), [cell], corner, Path(folder))[cell]


def fresh_extractions(dep: dict, work: Path, table=None, attempts: int = ATTEMPTS, jobs: int | None = None,
                      extract=_fresh_one, progress=None) -> dict:
    """corner -> cell -> [the .pex.spice of each attempt]: every cell stale() judges drawn and R+C
    extracted in a process of its own (work/attempt<i>/<corner>), again while no attempt is a file
    the data records for it, `attempts` at most in all. stale() on the result names the cells
    whose drawing no attempt turned into the data's file. `extract((table, cell, corner, folder))`
    returns the file (a module-level function: it runs in the pool)."""
    from . import ngspice
    rec = recorded(dep)
    cells, corners = judged(dep)
    out: dict = {k: {c: [] for c in cells} for k in corners}
    todo = [(c, k) for k in corners for c in cells]
    for i in range(attempts):
        if not todo:
            break
        args = [(None if table is None else str(table), c, k, str(Path(work) / f"attempt{i}" / k)) for c, k in todo]
        with ProcessPoolExecutor(max_workers=jobs or ngspice.cores(), max_tasks_per_child=1) as ex:
            for (c, k), f in zip(todo, ex.map(extract, args)):
                out[k][c].append(Path(f))
        # again: a cell the data records a digest for that no attempt has had yet
        todo = [(c, k) for c, k in todo
                if (rec.get((c, k), set()) - {None}) - {file_digest(f) for f in out[k][c]}]
        if progress:
            progress(f"depth: attempt {i + 1} of {attempts}: {len(todo)} cell extractions not yet the data's")
    return out


def _flop_one(args):
    from ..rules import load
    table, flop, corner, mhz, nets, work, commit = args
    r = load(table)
    return (flop, corner, mhz), flop_window(flop, nets, r.corner(corner), mhz * 1e6, bench.Bench.from_rules(r), Path(work),
                                            commit)


def run_flops(r, work: Path, corners=("tt", "ss"), freqs_mhz=None, jobs: int | None = None,
              table: Path | None = None) -> dict:
    """(flip-flop, corner, MHz) -> flop_window() at the sign-off load, every flip-flop of FLOPS (each
    with its run's provenance, as run_all)."""
    from ..rules import TABLE, head_commit
    from . import ngspice
    commit = head_commit()
    table = table or TABLE
    freqs_mhz = list(freqs_mhz or r.char("freqs_mhz"))
    work = Path(work).resolve()
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores()) as ex:
        cells = ["iecrl_buf", *FLOPS]
        nets = dict(ex.map(_extract_one, [(str(table), c, k, str(work)) for c in cells for k in corners]))
        tasks = [(str(table), fl, k, f, {c: nets[(c, k)] for c in ("iecrl_buf", fl)}, str(flop_folder(work, fl, k, f)),
                  commit)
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
