"""Which clocks should the flip-flop's two stages get so that gate -> dff -> gate works in one cycle?

Bench (hand schematics): dual-rail D -> iecrl_buf g1 on PC -> iecrl_dff (stage 1 on its PC pin,
stage 2 on its PC2 pin, each wired to a candidate clock) -> iecrl_buf g2 on PC, 10 fF on every
output. D changes in PC's valleys. At PC's peak of cycle k, g1 must hold D(k) and g2 D(k-1);
at each peak of the flip-flop's output clock Q must hold D of the latest PC peak before it.
Candidates are in clocking_candidates.yaml; `serec clocks --study` runs them and writes the report.

Beside it, the resolve threshold (resolve_levels, resolve_threshold): the smallest DC input level an
iecrl_buf on PC turns into full output levels when it held the opposite bit, on any netlist of the
buffer (the hand schematic, or its Magic R+C extraction); the study reports both at every corner.
"""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from .. import kit
from ..rules import REPO
from ..signoff.magic import subckt_ports
from . import clocks, ngspice
from .bench import RAILS
from .cascade import Cascade, Inst

CANDIDATES = Path(__file__).with_name("clocking_candidates.yaml")
SCHEMATICS = REPO / "schematics"
# 16 cycles; each transition 0->1, 1->0, 1->1, 0->0 at least three times
SEQ = (0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1)
DECIDE = 0.25           # a stage decides once its clock passes about |Vtp|: a quarter of the peak


def judge(name: str, bit: int, true_v: float, comp_v: float, high_min: float, low_max: float) -> list[str]:
    """Failures of one dual-rail output at one peak: the rail the bit makes high must reach
    high_min, the other stay at or below low_max."""
    hi, lo = (true_v, comp_v) if bit else (comp_v, true_v)
    out = []
    if not hi >= high_min:
        out.append(f"{name} want {bit}: high rail {hi:.4f} V < {high_min} V")
    if not lo <= low_max:
        out.append(f"{name} want {bit}: low rail {lo:.4f} V > {low_max} V")
    return out


def load_candidates(rules, path: Path = CANDIDATES) -> dict[str, dict]:
    """name -> {what, stage1, stage2, tracks}; a stage given as 'PC' is the gates' clock itself."""
    pc = rules.clock("PC")
    out = {}
    for name, c in yaml.safe_load(Path(path).read_text())["candidates"].items():
        s1, s2 = (pc if c[k] == "PC" else dict(c[k]) for k in ("stage1", "stage2"))
        distinct = [pc] + [w for i, w in enumerate((s1, s2)) if w != pc and w not in (s1, s2)[:i]]
        out[name] = {"what": c["what"], "stage1": s1, "stage2": s2, "tracks": len(distinct)}
    return out


def _ramps(w: dict, T: float, lo: float, hi: float):
    """Cycle indices j (may be negative) whose ramp start lies in [lo, hi)."""
    j = math.ceil(lo / T - w["offset"] - 1e-9)
    while clocks.rise_time(w, j, T) < hi - 1e-15:
        yield j
        j += 1


def chain(rules, corner: str, freq: float, stage1: dict, stage2: dict, workdir: Path,
          q_clock: dict | None = None, bits=SEQ) -> dict:
    """Run the gate -> dff -> gate bench with the flip-flop's pins PC, PC2 on stage1, stage2.
    Q is judged at the peaks of q_clock (default stage2: where the scheme says Q is valid).
    Returns failures (one-cycle latency, levels), latency (0/1/2 or None: which delay g2's logic
    follows), worst levels, and the levels the next stage sees as it decides."""
    q_clock = q_clock or stage2
    pc = rules.clock("PC")
    T, n = 1 / freq, len(bits)
    hmin, lmax, load = rules.signoff("level_high"), rules.signoff("level_low"), rules.signoff("load_ff") * 1e-15
    c = Cascade(rules.corner(corner), T, n)
    node = {}
    for key, w in (("pc", pc), ("s1", stage1), ("s2", stage2)):
        node[key] = next((k for k, v in c.clocks.items() if v == w), key)
        c.clocks[node[key]] = w
    rail = RAILS
    buf, dff = SCHEMATICS / "iecrl_buf.spice", SCHEMATICS / "iecrl_dff.spice"
    c.insts = [
        Inst("g1", "iecrl_buf", buf, {"A": "d", "AB": "db", "Y": "a", "YB": "ab", "PC": "pc", "PC2": "pc", **rail}),
        Inst("dff", "iecrl_dff", dff, {"D": "a", "DB": "ab", "Q": "q", "QB": "qb",
                                       "PC": node["s1"], "PC2": node["s2"], **rail}),
        Inst("g2", "iecrl_buf", buf, {"A": "q", "AB": "qb", "Y": "y", "YB": "yb", "PC": "pc", "PC2": "pc", **rail})]
    c.inputs = {"d": (list(bits), pc)}
    c.loads = {x: load for x in ("a", "ab", "q", "qb", "y", "yb")}

    checks = []          # (label, true meas, comp meas, bit)
    for k in range(n):
        t = clocks.peak_time(pc, k, T)
        c.meas.update({f"a_{k}": ("a", t), f"ab_{k}": ("ab", t), f"y_{k}": ("y", t), f"yb_{k}": ("yb", t)})
        checks.append((f"cycle {k} g1.Y", f"a_{k}", f"ab_{k}", bits[k]))
        if k >= 1:
            checks.append((f"cycle {k} g2.Y", f"y_{k}", f"yb_{k}", bits[k - 1]))
    for j in _ramps(q_clock, T, 0, c.stop):
        t = clocks.peak_time(q_clock, j, T)
        k = math.floor((t - clocks.peak_time(pc, 0, T)) / T + 1e-9)   # latest PC peak at or before t
        if 0 <= k and t < c.stop - T / 100:
            c.meas.update({f"q_{j}": ("q", t), f"qb_{j}": ("qb", t)})
            checks.append((f"Q peak {t * 1e9:.4g} ns", f"q_{j}", f"qb_{j}", bits[k]))
    # what stage 2 and g2 see as they decide: the start of their ramp and about |Vtp| into it
    seen = {"m": ("xdff.m", "xdff.mb", stage2), "q": ("q", "qb", pc)}
    for key, (p, m, w) in seen.items():
        for j in _ramps(w, T, T, c.stop - w["rise"] * T):
            for when, t in (("start", clocks.rise_time(w, j, T)), ("decide", clocks.rise_time(w, j, T) + DECIDE * w["rise"] * T)):
                c.meas[f"{key}{when}p_{j}"] = (p, t)
                c.meas[f"{key}{when}n_{j}"] = (m, t)
    v = c.run(Path(workdir), f"chain_{corner}")

    failures, highs, lows = [], [], []
    for label, tv, cv, bit in checks:
        failures += judge(label, bit, v[tv], v[cv], hmin, lmax)
        highs.append(v[tv] if bit else v[cv])
        lows.append(v[cv] if bit else v[tv])
    logic = [v[f"y_{k}"] > v[f"yb_{k}"] for k in range(n)]
    latency = next((L for L in (1, 0, 2) if all(logic[k] == bool(bits[k - L]) for k in range(2, n))), None)
    if latency != 1:
        failures.insert(0, f"g2 follows D with latency {latency}, not one cycle")
    res = {"corner": corner, "freq": freq, "failures": failures, "latency": latency,
           "worst_high": min(highs), "worst_low": max(lows)}
    for key in seen:
        for when in ("start", "decide"):
            js = [k.rsplit("_", 1)[1] for k in v if k.startswith(f"{key}{when}p_")]
            res[f"{key}_{when}"] = min(max(v[f"{key}{when}p_{j}"], v[f"{key}{when}n_{j}"]) for j in js)
    return res


def _run(job):
    rules, name, cand, corner, mhz, work = job
    r = chain(rules, corner, mhz * 1e6, cand["stage1"], cand["stage2"], work / name / f"{corner}_{mhz}MHz")
    return dict(r, cand=name, mhz=mhz)


def study(rules, work: Path, jobs: int | None = None, freqs=None, path: Path = CANDIDATES,
          corners=("tt", "ss")) -> dict:
    """Every candidate at every frequency at tt; those passing anywhere at tt again at ss.
    Beside them, the resolve threshold of iecrl_buf at every corner on its hand schematic and on
    its Magic R+C extraction (`thresholds`)."""
    freqs = freqs or tuple(rules.char("freqs_mhz"))
    jobs = max(1, jobs or ngspice.cores())
    cands = load_candidates(rules, path)
    t0 = time.time()
    nets = threshold_netlists(rules, Path(work) / "resolve", corners)     # Magic, before any ngspice
    rows = []
    with ThreadPoolExecutor(jobs) as ex:
        thr = [(kind, c, ex.submit(resolve_levels, net, c, rules, Path(work) / "resolve" / f"{kind}_{c}"))
               for (kind, c), net in nets.items()]
        rows += ex.map(_run, [(rules, n, c, "tt", f, Path(work)) for n, c in cands.items() for f in freqs])
        good = [n for n in cands if any(not r["failures"] for r in rows if r["cand"] == n)]
        rows += ex.map(_run, [(rules, n, cands[n], "ss", f, Path(work)) for n in good for f in freqs])
        thresholds = [dict(f.result(), netlist=kind, corner=c) for kind, c, f in thr]
    return {"cands": cands, "rows": rows, "freqs": list(freqs), "wall_s": time.time() - t0, "jobs": jobs,
            "thresholds": thresholds}


def _w(w: dict) -> str:
    return "{" + ", ".join(f"{k}: {w[k]:g}" for k in ("offset", "rise", "high", "fall")) + "}"


def score(res: dict, name: str, hmin: float, lmax: float):
    """Rank: two tracks first, then (freq, corner) points passed, then the smallest margin there."""
    ok = [r for r in res["rows"] if r["cand"] == name and not r["failures"]]
    margin = min((min(r["worst_high"] - hmin, lmax - r["worst_low"]) for r in ok), default=-1)
    return (res["cands"][name]["tracks"] == 2, len(ok), margin)


def report(res: dict, rules) -> str:
    cands, rows, freqs = res["cands"], res["rows"], res["freqs"]
    pc = rules.clock("PC")
    hmin, lmax = rules.signoff("level_high"), rules.signoff("level_low")
    out = ["# Clocking of the flip-flop against the gates' power clock", "",
           "Generated by `serec clocks --study reports/clocking.md` (serec/sim/clocking.py, candidates in",
           "serec/sim/clocking_candidates.yaml); do not edit by hand.", "",
           "**Question.** Gates run on the single-phase triangle PC " + _w(pc) + " (fractions of the period T;",
           "output valid at its peak). The I-ECRL flip-flop is a two-stage buffer chain on two-phase clocks",
           "(shared/reference/000_d1cb8df2b6ddee4f.txt line 50: flip-flops on two-phase non-overlapping clocks;",
           "lines 71-73: a stage whose clock falls below |Vtp| stores about |Vtp|; line 78: D reaches Q one",
           "period later). Which clocks should stage 1 (pin PC) and stage 2 (pin PC2) get so that",
           "gate -> dff -> gate works in one cycle?", "",
           f"**Bench.** Hand schematics, {rules.signoff('load_ff'):g} fF on every output, `.tran ... uic` from a discharged "
           f"start, one ngspice run per point (one thread). Dual-rail D = {''.join(map(str, SEQ))} changes in PC's valleys -> "
           "iecrl_buf g1 on PC -> iecrl_dff -> iecrl_buf g2 on PC. Judged: g1 at every PC peak (D(k)); g2 at PC peak "
           "k >= 1 (D(k-1), one-cycle latency); Q at every peak of stage 2's clock (D of the latest PC peak before it). "
           f"High rail >= {hmin} V, low rail <= {lmax} V. *Latency*: the delay g2's logic follows (1 required). "
           f"*M seen*: min over cycles of max(M, MB) inside the dff when stage 2's ramp starts / when stage 2's clock "
           f"reaches {DECIDE:g} of its peak (about |Vtp|, where it decides); *Q seen*: the same for Q/QB at g2's ramp. "
           "Every candidate runs at tt; those passing at any frequency at tt run at ss as well.", "",
           f"Study wall time {res['wall_s']:.0f} s, at most {res['jobs']} ngspice runs at once.", "",
           "## Candidates", "",
           "| candidate | stage 1 (pin PC) | stage 2 (pin PC2) | tracks | what |", "|---|---|---|---|---|"]
    for n, c in cands.items():
        s1 = "PC" if c["stage1"] == pc else _w(c["stage1"])
        out.append(f"| {n} | {s1} | {_w(c['stage2'])} | {c['tracks']} | {c['what']} |")
    out += ["", "Tracks: 2 means the template's PC and PC2 suffice (stage 1 is PC itself); 3 needs a third "
            "power-clock track.", "", "## Summary (failing points out of the frequencies run)", "",
            "| candidate | tracks | " + " | ".join(f"{f} MHz tt/ss" for f in freqs) + " |",
            "|---|---|" + "---|" * len(freqs)]

    def cell(n, f, corner):
        r = next((r for r in rows if r["cand"] == n and r["mhz"] == f and r["corner"] == corner), None)
        return "-" if r is None else ("ok" if not r["failures"] else str(len(r["failures"])))
    for n in cands:
        out.append(f"| {n} | {cands[n]['tracks']} | " + " | ".join(f"{cell(n, f, 'tt')}/{cell(n, f, 'ss')}" for f in freqs) + " |")
    out += ["", "## Every point", "",
            "| candidate | corner | MHz | failures | latency | worst high V | worst low V | M seen start / decide V | Q seen start / decide V |",
            "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: (list(cands).index(r["cand"]), r["corner"] != "tt", r["mhz"])):
        out.append(f"| {r['cand']} | {r['corner']} | {r['mhz']} | {len(r['failures'])} | {r['latency']} | "
                   f"{r['worst_high']:.3f} | {r['worst_low']:.3f} | {r['m_start']:.3f} / {r['m_decide']:.3f} | "
                   f"{r['q_start']:.3f} / {r['q_decide']:.3f} |")
    ranked = sorted(cands, key=lambda n: score(res, n, hmin, lmax), reverse=True)
    out += ["", "## Ranking", "", "Needs only PC and PC2 first, then the (frequency, corner) points passed, then the "
            "smallest level margin at those points (min of worst high - high limit and low limit - worst low).", "",
            "| candidate | tracks | points passed / run | smallest margin mV |", "|---|---|---|---|"]
    for n in ranked:
        two, k, m = score(res, n, hmin, lmax)
        run = sum(r["cand"] == n for r in rows)
        out.append(f"| {n} | {cands[n]['tracks']} | {k} / {run} | {m * 1000:.0f} |" if k else f"| {n} | {cands[n]['tracks']} | 0 / {run} | - |")
    best = ranked[0]
    c = cands[best]
    ok = [r for r in rows if r["cand"] == best and not r["failures"]]
    where = {k: [r["mhz"] for r in ok if r["corner"] == k] for k in ("tt", "ss")}
    mine = [r for r in rows if r["cand"] == best]
    out += ["", "## Recommendation", "",
            f"**{best}** ({c['what']}; {c['tracks']} power-clock tracks). It passes at tt at "
            f"{', '.join(map(str, where['tt'])) or 'no'} MHz and at ss at {', '.join(map(str, where['ss'])) or 'no'} MHz; "
            f"smallest margin {score(res, best, hmin, lmax)[2] * 1000:.0f} mV. Over all its points stage 2 decides while "
            f"stage 1's high output is still at {min(r['m_decide'] for r in mine):.2f} V or more, and g2 decides while Q "
            f"is at {min(r['q_decide'] for r in mine):.2f} V or more: neither waits on a stored level.", ""]
    if c["stage1"] == pc:
        out += ["Rule-table entries (tech/sky130_16t.yaml, `clocking:`):", "", "```yaml",
                f"  PC: {_w(pc)}", f"  PC2: {_w(c['stage2'])}", "```"]
    else:
        out += [f"Needs a third track: stage 1 {_w(c['stage1'])}, stage 2 {_w(c['stage2'])}."]
    if res.get("thresholds"):
        out += [""] + threshold_section(res["thresholds"], rules, best, mine)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------
# Resolve threshold: how high must a stored level be for the next stage to resolve it?
#
# A buffer on PC first holds the opposite bit for one period at full input levels; in PC's next
# valley its input changes to a DC level V on A with AB at 0 V (case "A": Y must go high; the
# mirror, case "AB": AB at V, A at 0 V, YB must go high). At every later peak of PC its high rail
# must reach level_high and its low rail stay at or below level_low (sign-off load on each
# output, pc_freq_mhz). The threshold is the smallest such V, found by bisection on [0, PC's
# peak]; the worse (higher) of the two cases is the buffer's.
#
# Why the opposite bit first: the latch keeps its previous state when its input is weak (its old
# high output stays at about |Vtp| through the low phase and holds the other PMOS off), so the
# level must overturn the previous bit. Measured on the schematic at tt from a discharged start
# with the level applied at t = 0 instead: the step of the sources at t = 0 (uic) kicked the
# outputs apart, and with A anywhere from 0.05 V to 0.50 V the buffer resolved the wrong way
# in its first cycle and never recovered; a discharged start decides nothing.

RESOLVE_STEPS = 9       # halvings of [0, 1.8 V]: 1.8 / 2**9 = 3.5 mV, within the 5 mV asked
RESOLVE_CYCLES = 4      # periods simulated: cycle 0 holds the opposite bit, 1..3 the level
RESOLVE_CASES = ("A", "AB")


def resolve_run(netlist: Path, corner: str, rules, points: dict[str, tuple[str, float]], work: Path,
                cell: str = "iecrl_buf") -> dict[str, list[str]]:
    """One ngspice run of independent buffers on the table's clocks, one per point
    name -> (case, V): after a period holding the opposite bit at full levels, case "A" holds A
    at V and AB at 0 V (Y must be high), "AB" the mirror. Returns name -> failures at PC's
    peaks of cycles 1 .. RESOLVE_CYCLES - 1 (empty: the buffer resolves the level)."""
    c = rules.corner(corner)
    netlist = Path(netlist).resolve()
    T = 1 / (rules.signoff("pc_freq_mhz") * 1e6)
    stop = RESOLVE_CYCLES * T
    load = rules.signoff("load_ff") * 1e-15
    hmin, lmax = rules.signoff("level_high"), rules.signoff("level_low")
    pc = rules.clock("PC")
    edge = 0.5e-9
    change = (pc["offset"] + 1 - (1 - pc["rise"] - pc["high"] - pc["fall"]) / 2) * T    # PC's first valley
    ports = subckt_ports(netlist, cell)
    lines = [f"* resolve threshold of {cell} at {corner}: {1 / T:g} Hz, {RESOLVE_CYCLES} periods, the opposite bit "
             f"in the first, then a DC level from {change:.6g} s",
             kit.fet_models(c['models']), f".include {netlist}", ".option num_threads=1", f".temp {c['temp']}",
             f"Vvpwr vpwr 0 {c['vpwr']}"]
    for n in rules.clocks:
        pts = clocks.points(rules.clock(n), T, stop, c["pc_peak"])
        lines.append(f"V{n.lower()} {n.lower()} 0 PWL({' '.join(f'{t:.6g} {v:.6g}' for t, v in pts)})")
    peaks = [clocks.peak_time(pc, k, T) for k in range(1, RESOLVE_CYCLES)]
    meas = []
    for i, (name, (case, v)) in enumerate(points.items()):
        if case not in RESOLVE_CASES:
            raise ValueError(f"point {name}: case {case!r} is not one of {RESOLVE_CASES}")
        lvl, oth = f"lv{i}", f"ot{i}"     # the input taking the level, the other input
        conn = {**RAILS, "Y": f"y{i}", "YB": f"yb{i}",
                "A": lvl if case == "A" else oth, "AB": oth if case == "A" else lvl,
                **{n: n.lower() for n in rules.clocks}}
        missing = [p for p in ports if p not in conn]
        if missing:
            raise ValueError(f"{netlist}: ports {missing} of {cell} have no connection")
        t0, t1, vdd = change - edge / 2, change + edge / 2, c["vpwr"]
        lines += [f"* point {name}: the opposite bit, then {case} at {v:.6g} V and the other input at 0 V",
                  f"V{lvl} {lvl} 0 PWL(0 0 {t0:.6g} 0 {t1:.6g} {v:.6g})",
                  f"V{oth} {oth} 0 PWL(0 {vdd:g} {t0:.6g} {vdd:g} {t1:.6g} 0)",
                  f"X{i} {' '.join(conn[p] for p in ports)} {cell}", f"Cy{i} y{i} 0 {load:g}", f"Cyb{i} yb{i} 0 {load:g}"]
        for k, t in enumerate(peaks):
            meas += [(f"y{i}_{k}", f"y{i}", t), (f"yb{i}_{k}", f"yb{i}", t)]
    lines.append(f".tran {T / 2000:.6g} {stop:.6g} uic")
    lines += [f".meas tran {m} FIND v({node}) AT={t:.6g}" for m, node, t in meas]
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sp = work / f"resolve_{corner}.sp"
    sp.write_text("\n".join(lines + [".end", ""]))
    vals = ngspice.run(sp, [m for m, _, _ in meas])
    out = {}
    for i, (name, (case, v)) in enumerate(points.items()):
        out[name] = [f for k, t in enumerate(peaks)
                     for f in judge(f"{case}={v:.4f} V peak {t * 1e9:.4g} ns", int(case == "A"),
                                    vals[f"y{i}_{k}"], vals[f"yb{i}_{k}"], hmin, lmax)]
    return out


def resolve_levels(netlist: Path, corner: str, rules, work: Path, steps: int = RESOLVE_STEPS) -> dict:
    """Bisection of each case's resolve threshold, both cases in lockstep (one ngspice run a
    step), after one run at the ends 0 V and PC's peak; always 1 + steps runs.
    Returns {"A": V, "AB": V, "threshold": the worse, "step": final interval width, "runs": n}.
    A case already resolving at 0 V has threshold 0; one not resolving at the peak raises."""
    peak = rules.corner(corner)["pc_peak"]
    work = Path(work)
    ends = resolve_run(netlist, corner, rules, {f"{c}_{e}": (c, v) for c in RESOLVE_CASES
                                                  for e, v in (("lo", 0.0), ("hi", peak))}, work / "run_0")
    lo, hi = {}, {}
    for c in RESOLVE_CASES:
        if ends[f"{c}_hi"]:
            raise RuntimeError(f"{netlist} at {corner}: does not resolve with {c} at the clock peak: {ends[f'{c}_hi']}")
        lo[c], hi[c] = (None, 0.0) if not ends[f"{c}_lo"] else (0.0, peak)
    for s in range(1, steps + 1):
        mid = {c: (lo[c] + hi[c]) / 2 for c in RESOLVE_CASES if lo[c] is not None}
        if not mid:
            break
        res = resolve_run(netlist, corner, rules, {c: (c, v) for c, v in mid.items()}, work / f"run_{s}")
        for c, v in mid.items():
            if res[c]:
                lo[c] = v
            else:
                hi[c] = v
    width = max(hi[c] - lo[c] for c in RESOLVE_CASES if lo[c] is not None) if any(
        lo[c] is not None for c in RESOLVE_CASES) else 0.0
    return {"A": hi["A"], "AB": hi["AB"], "threshold": max(hi.values()), "step": width, "runs": 1 + steps}


def resolve_threshold(netlist: Path, corner: str, rules, work: Path, steps: int = RESOLVE_STEPS) -> float:
    """The smallest DC input level (V) a buffer on PC resolves, the worse of A and its mirror AB."""
    return resolve_levels(netlist, corner, rules, work, steps)["threshold"]


NETLIST_KINDS = {"schematic": "hand schematic schematics/iecrl_buf.spice",
                 "extracted": "Magic R+C extraction of the drawn cell, in the corner's style"}


def threshold_netlists(rules, work: Path, corners=("tt", "ss")) -> dict[tuple[str, str], Path]:
    """(kind, corner) -> iecrl_buf netlist: the hand schematic, and the drawn cell's Magic R+C
    extraction in each corner's style."""
    from ..signoff import flow, magic
    specs = [rules.corner(c) for c in corners]
    d = flow.drawn(flow.draw(rules, "iecrl_buf"), Path(work) / "cell")
    out = {("schematic", c["name"]): SCHEMATICS / "iecrl_buf.spice" for c in specs}
    for c in specs:
        out[("extracted", c["name"])] = magic.extract_pex(d.gds, "iecrl_buf", Path(work) / f"pex_{c['name']}",
                                                          style=c["magic_ext"])
    return out


def threshold_section(thr: list[dict], rules, best: str | None = None, best_rows=()) -> list[str]:
    """The report's section on the resolve threshold (rows of resolve_levels plus netlist, corner)."""
    hmin, lmax = rules.signoff("level_high"), rules.signoff("level_low")
    steps = thr[0]["runs"] - 1
    peak = rules.corner(thr[0]["corner"])["pc_peak"]
    out = ["## Resolve threshold: how high a stored level must be", "",
           "A stage's stored high must be high enough for the next stage to resolve it. **Bench** "
           f"(`resolve_levels`): an iecrl_buf on PC at {rules.signoff('pc_freq_mhz'):g} MHz, "
           f"{rules.signoff('load_ff'):g} fF on Y and on YB, `.tran ... uic`, {RESOLVE_CYCLES} periods. In the first "
           "period it holds the opposite bit at full input levels; in PC's next valley the input changes to a DC "
           "level V on A with AB at 0 V (case A: Y must go high), or the mirror (case AB: AB at V, A at 0 V, YB must "
           f"go high). At every later peak of PC the high rail must reach {hmin} V and the other stay at or below "
           f"{lmax} V. The threshold is the smallest V that passes: one run at 0 V and {peak:g} V, then {steps} "
           f"halvings ({1 + steps} ngspice runs, final interval {peak / 2 ** steps * 1000:.1f} mV; the smallest level "
           "seen to pass is given). The buffer's threshold is the worse of the two cases.", "",
           "Why the opposite bit first: a weakly driven latch keeps its previous state (its old high output stays "
           "at about |Vtp| through the low phase and holds the other PMOS off), so the level has to overturn the "
           "previous bit. From a discharged start with the level applied at t = 0 instead (seen once on the "
           "schematic at tt while this bench was written), the sources' step at t = 0 kicked the outputs apart and with A anywhere from 0.05 V to "
           "0.50 V the buffer resolved the wrong way in its first period and never recovered.", "",
           "| netlist | corner | case A (AB at 0 V) V | case AB (A at 0 V) V | threshold V |", "|---|---|---|---|---|"]
    for t in thr:
        out.append(f"| {t['netlist']} | {t['corner']} | {t['A']:.3f} | {t['AB']:.3f} | {t['threshold']:.3f} |")
    worst = max(thr, key=lambda t: t["threshold"])
    out += ["", "Netlists: " + "; ".join(f"{k}: {v}" for k, v in NETLIST_KINDS.items()) + ".", "",
            f"**Worst: {worst['threshold']:.3f} V** ({worst['netlist']}, {worst['corner']}). A stored high below this "
            "does not let the next stage overturn its previous bit in one cycle; a flip-flop's stored-level limit "
            f"must be at least this (the rule table's `signoff.stored_min` is {rules.signoff('stored_min'):g} V)."]
    if best and best_rows:
        m = min(r["m_decide"] for r in best_rows)
        q = min(r["q_decide"] for r in best_rows)
        out += ["", f"With the recommended {best} no stage decides on a stored level: stage 2 decides with M at "
                f"{m:.2f} V or more and g2 with Q at {q:.2f} V or more (the table above), "
                f"{min(m, q) - worst['threshold']:.2f} V above the worst threshold."]
    return out
