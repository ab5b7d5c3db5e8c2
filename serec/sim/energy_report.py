"""reports/energy.md and reports/energy.svg: energy per cycle of serec's I-ECRL cells beside the
kit's CMOS cells of the same function at the same load and activity (the central cells beside
sky130_fd_sc_hd__nand2_1, __xor2_1 and __dfxtp_1, n2n2p_nand2 beside nand2_1, every drive and
P1/P2 option of iecrl_or2 and iecrl_mux2 beside or2_1 and mux2_1), every corner and frequency of
the list, both activities (serec.sim.energy says what is counted); the leakage of every cell with
standard, hvt and long-L P1/P2 compared; the sites and area of serec's cells beside the kit's.

    python -m serec.sim.energy_report reports/energy.md [--work build/energy] [--jobs N] [--rules T]

Every cell is drawn (serec's) or written alone from the kit's GDS (serec.kitcell), extracted
once per corner with R and C in the corner's Magic style (serec.signoff.flow.extract), and
simulated in one ngspice session per cell and corner (every frequency, activity and the leakage
point), each in its own folder under --work; at most --jobs (default: the cores this process may
use) runs at once, one Magic or ngspice run each, the largest netlists simulated first. Each
job's wall time is printed as it ends. tests/test_14_energy.py regenerates both files and
compares their figures (within 1 %).
"""
from __future__ import annotations

import argparse
import itertools
import math
import re
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, ThreadPoolExecutor, wait
from pathlib import Path

from .. import kit, kitcell
from ..cells import DRIVES, LIBRARY_VARIANTS, PLOADS, TOPOLOGIES, variant_name, variants
from ..cells.netlist import MODELS
from ..signoff import flow
from . import bench, cmos, energy, ngspice
from .clocks import peak_time
from .harness import Harness

CORNERS = ("tt", "ss")
KIT_PREFIX = "sky130_fd_sc_hd__"


def _kit_drive(base: str, drive: int) -> str:
    """The kit cell of a serec cell's function at a drive: PAIRS gives its _1 (or2_1 -> or2_4)."""
    return energy.PAIRS[base].rsplit("_", 1)[0] + f"_{drive}"


# The report's groups of cells (one energy table each), every serec cell beside the kit cell of
# its function; the paper's other gates in every drive and P1/P2 option (serec.cells.variants).
GROUPS = {"central": ("iecrl_buf", "iecrl_nand2", "n2n2p_nand2", energy.PAIRS["iecrl_nand2"], "iecrl_xor2",
                      energy.PAIRS["iecrl_xor2"], "iecrl_dff", "iecrl_dffpc", energy.PAIRS["iecrl_dff"]),
          **{b: (*(variant_name(b, d, p) for d in DRIVES for p in PLOADS), *([energy.PAIRS[b]] if b in energy.PAIRS else []))
             for b in LIBRARY_VARIANTS}}
COLUMNS = tuple(dict.fromkeys(c for g in GROUPS.values() for c in g))      # every cell run
OURS = tuple(c for c in COLUMNS if not c.startswith(KIT_PREFIX))
KITS = tuple(c for c in COLUMNS if c.startswith(KIT_PREFIX))
# the cells of the plot: the central ones and each paper gate's X1 standard cell beside its kit cell
PLOTTED = tuple(dict.fromkeys([*GROUPS["central"], *(c for b in LIBRARY_VARIANTS for c in (b, energy.PAIRS.get(b)) if c)]))
# kit cells whose sites and area stand beside serec's: every drive of each paper gate's function,
# and the central cells' partners
FOOTPRINT_KIT = tuple(dict.fromkeys([*(_kit_drive(b, d) for b in LIBRARY_VARIANTS if b in energy.PAIRS for d in DRIVES),
                                     *(k for k in GROUPS["central"] if k.startswith(KIT_PREFIX))]))

# The paper's flip-flop saving against its conventional CMOS flip-flop, per MHz: the last column
# of its Table 1 (quoted for comparison beside ours, never as a pass mark).
PAPER = "Adiabatic Computing ... Gate-length Biasing Techniques"
PAPER_SAVING = {5: 77.5, 10: 75.5, 20: 79.7, 40: 83.7, 60: 85.3, 100: 85.9}
# the 2N-2N2P NAND2's description in the second reference
PAPER_2N2P = "Energy efficient MOS digital circuit for low power VLSI design, section 5.2 (Fig. 7(a))"


def short(cell: str) -> str:
    return cell[len(KIT_PREFIX):] if cell.startswith(KIT_PREFIX) else cell


# ---- the jobs -------------------------------------------------------------------------------
def _draw(r, cell: str, work: Path):
    return flow.drawn(flow.draw(r, cell), work / cell)


def _timed_draw(r, cell: str, work: Path):
    """A drawing in a worker process (Python draws on one core): (Drawn, seconds)."""
    t0 = time.time()
    return _draw(r, cell, work), time.time() - t0


def _draw_size(cell: str) -> int:
    """A serec cell's devices times its drive: the order its drawing starts in."""
    v = variants.parse(cell, LIBRARY_VARIANTS)
    return len(TOPOLOGIES[cell].devices) * (v[1] if v else 1)


def _size(net: Path) -> int:
    """A netlist's size (its lines): what its session costs, to start the largest first."""
    return sum(1 for _ in open(net))


# Cells whose energy is also split by clock ramp (energy.per_cycle's split, in the same transient)
# at the lowest frequencies: iecrl_dff, whose figure falls from 5 to 10 MHz (the report says why).
# Not iecrl_dffpc: toggling, its figure rises with the frequency at tt and at ss (24.40, 26.33, 29.10
# fJ at 5, 10, 20 MHz tt, bench/energy_settle.py's figures after its 2 settling periods), as every
# gate's does; the report checks that and says so (_flops_not_split).
RAMPS, RAMP_FREQS = ("iecrl_dff",), 3
# serec's flip-flop forms: the cells beside the kit's flip-flop
FLOPS = tuple(o for o, k in energy.PAIRS.items() if energy.KIT_CELLS[k].sequential)


def _serec_sim(r, cell: str, net: Path, corner: str, work: Path, freqs_mhz,
               toggled: list[dict] | None = None) -> tuple[list[dict], dict, list[dict]]:
    """One session on the extracted cell: every activity and frequency (a RAMPS cell also split by
    ramp at the RAMP_FREQS lowest, in the same transients), then the leakage point. `toggled`: the
    toggling points already run (energy.per_cycle's dicts, one per frequency of freqs_mhz), taken
    as they are."""
    c = r.corner(corner)
    clocking = {n: r.clock(n) for n in r.clocks}
    settle = r.energy_settle(cell)
    lowest = sorted(freqs_mhz)[:RAMP_FREQS] if cell in RAMPS else ()
    out, split = [], []
    given = {}
    if toggled is not None:
        if cell in RAMPS or [round(p["freq"] / 1e6, 9) for p in toggled] != [float(f) for f in freqs_mhz] \
                or any(p["activity"] != "toggle" or p["settle"] != settle for p in toggled):
            raise ValueError(f"{cell} {corner}: the toggling points given are not this report's")
        given = {f: p for f, p in zip(freqs_mhz, toggled)}
    with Harness(net, TOPOLOGIES[cell], c, work / cell / f"sim_{corner}", r.signoff("load_ff") * 1e-15) as h:
        for act in energy.ACTIVITIES:
            for f in freqs_mhz:
                got = given.get(f) if act == "toggle" else None
                p = {"cell": cell, "corner": corner, "mhz": f, "kit": False,
                     **(got or energy.per_cycle(h, clocking, f * 1e6, act, settle=settle, split=f in lowest))}
                if "ramps" in p:
                    split.append({"cell": cell, "corner": corner, "mhz": f, "activity": act, "clocks": p.pop("ramps")})
                out.append(p)
        leak = {"cell": cell, "corner": corner, "kit": False, **energy.leakage(h, clocking)}
    return out, leak, split


def _kit_sim(r, name: str, net: Path, corner: str, work: Path, freqs_mhz) -> tuple[list[dict], dict | None, list]:
    """The same for a kit cell (a flip-flop has no leakage point: None; no split by ramp)."""
    c = r.corner(corner)
    ramp = cmos.limits()["inverter"]["ramp_ps"] * 1e-12
    out = []
    with energy.KitBench(net, energy.KIT_CELLS[name], c, work / name / f"sim_{corner}",
                         r.signoff("load_ff") * 1e-15) as k:
        for act in energy.ACTIVITIES:
            for f in freqs_mhz:
                out.append({"cell": name, "corner": corner, "mhz": f, "kit": True,
                            **energy.kit_per_cycle(k, f * 1e6, act, ramp, settle=r.energy_settle(name))})
        kc = energy.KIT_CELLS[name]
        leak = None if kc.sequential else {"cell": name, "corner": corner, "kit": True, **energy.kit_leakage(k)}
    return out, leak, []


def run(r, work: Path, corners=CORNERS, freqs_mhz=None, jobs: int | None = None, log=None,
        given: dict | None = None, toggled: dict | None = None) -> dict:
    """Every cell at every corner, activity and frequency, and its leakage: {'points': [dict per
    point: cell, corner, mhz, kit, and the figures of energy.per_cycle / kit_per_cycle], 'leakage':
    [dict per cell and corner: cell, corner, kit, and energy.leakage / kit_leakage; no kit
    flip-flop], 'ramps': [dict per RAMPS cell, corner, activity and frequency: cell, corner, mhz,
    activity, 'clocks' (energy.windows' split)],
    'netlists': {(cell, corner): extracted netlist}, 'footprints': {serec cell: (width, height) nm
    of its prBoundary}, 'kit_footprints': {kit cell: kitcell.Footprint}, 'times': [(job, s)]}.
    `log(line)` hears each job's wall time as it ends. `given`: serec cell -> {"gds": its drawing,
    "nets": {corner: its R+C extraction}} made already (a sign-off run, as serec.signoff.charflow
    takes them): a cell given with every corner's extraction is neither drawn nor extracted again.
    `toggled`: (serec cell, corner) -> its toggling points already run on that extraction (a
    characterization's 'energy_points', serec.sim.char), not run again; a RAMPS cell's are not
    taken (its lowest frequencies are split by ramp in the same transients).
    A missing kit raises NoKit before anything runs."""
    freqs_mhz = freqs_mhz or tuple(r.char("freqs_mhz"))
    kit.pdk_root()
    specs = [r.corner(c)["name"] for c in corners]       # an unknown corner fails before any run
    work = Path(work).resolve()
    kit_fp = {n: kitcell.footprint(n) for n in FOOTPRINT_KIT}
    gds = {n: kitcell.write_gds(n, work / n / f"{n}.gds") for n in KITS}
    jobs = jobs or ngspice.cores()
    points, leaks, split, nets, fps, times = [], [], [], {}, {}, []
    # the ready tasks, (rank, n, kind, args), lowest rank first: draws first (they hold the extractions back;
    # the largest cell first; each in a worker process, as Python draws on one core whatever the
    # threads), then extractions, then sessions, the largest netlist first
    seq = itertools.count()
    given = {c: v for c, v in (given or {}).items() if c in OURS and all(k in v.get("nets", {}) for k in specs)}
    # toggling points are taken only where they were run on the extraction this report uses
    toggled = {k: v for k, v in (toggled or {}).items() if k[0] in given and k[0] not in RAMPS}
    ready = [(1 / (1 + _draw_size(c)), next(seq), "draw", (c,)) for c in OURS if c not in given]
    for c, v in given.items():
        d = flow.from_gds(Path(v["gds"]), c, r)
        fps[c] = (d.width, d.height)
        for k in specs:
            nets[(c, k)] = Path(v["nets"][k])
            ready.append((2 + 1 / (1 + _size(nets[(c, k)])), next(seq), "sim", (c, nets[(c, k)], k)))
    for n in KITS:
        w, h = kitcell.size(gds[n], n)
        ready += [(1, next(seq), "extract", (n, flow.Drawn(n, gds[n], w, h), c)) for c in specs]

    def task(kind, args):
        t0 = time.time()
        if kind == "extract":
            cell, d, c = args
            res = flow.extract(d, work / cell, r, c)
        else:
            cell, net, c = args
            if cell in KITS:
                res = _kit_sim(r, cell, net, c, work, freqs_mhz)
            else:
                res = _serec_sim(r, cell, net, c, work, freqs_mhz, toggled.get((cell, c)))
        return res, time.time() - t0

    with ThreadPoolExecutor(jobs) as ex, ProcessPoolExecutor(jobs) as px:
        pending = {}
        try:
            while ready or pending:
                while len(pending) < jobs and ready:
                    item = min(ready, key=lambda t: t[:2])
                    ready.remove(item)
                    fut = (px.submit(_timed_draw, r, item[3][0], work) if item[2] == "draw"
                           else ex.submit(task, item[2], item[3]))
                    pending[fut] = (item[2], item[3])
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for fut in done:
                    kind, args = pending.pop(fut)
                    res, dt = fut.result()
                    name = f"{kind} {' '.join(a for a in args if isinstance(a, str))}"
                    times.append((name, dt))
                    if log:
                        log(f"{name}: {dt:.1f} s")
                    if kind == "draw":
                        fps[args[0]] = (res.width, res.height)
                        for c in specs:
                            ready.append((1, next(seq), "extract", (args[0], res, c)))
                    elif kind == "extract":
                        nets[(args[0], args[2])] = res
                        ready.append((2 + 1 / (1 + _size(res)), next(seq), "sim", (args[0], res, args[2])))
                    else:
                        points += res[0]
                        if res[1] is not None:
                            leaks.append(res[1])
                        split += res[2]
        except BaseException:
            ex.shutdown(wait=True, cancel_futures=True)
            px.shutdown(wait=True, cancel_futures=True)
            raise
    order = {c: i for i, c in enumerate(COLUMNS)}
    points.sort(key=lambda p: (order[p["cell"]], specs.index(p["corner"]), energy.ACTIVITIES.index(p["activity"]), p["mhz"]))
    leaks.sort(key=lambda p: (order[p["cell"]], specs.index(p["corner"])))
    split.sort(key=lambda p: (order[p["cell"]], specs.index(p["corner"]), energy.ACTIVITIES.index(p["activity"]), p["mhz"]))
    return {"points": points, "leakage": leaks, "ramps": split, "netlists": nets, "footprints": fps, "kit_footprints": kit_fp,
            "times": times}


# ---- the report -----------------------------------------------------------------------------
def _fj(v: float) -> str:
    """Joules as fJ, four significant digits; below 1e-6 fJ (numerical noise of an integral of
    nothing, e.g. an input source with its input held) printed as 0."""
    return "0" if abs(v) < 1e-21 else f"{v * 1e15:.4g}"


def _nw(v: float) -> str:
    """Watts as nW, four significant digits; below 1e-6 nW printed as 0."""
    return "0" if abs(v) < 1e-15 else f"{v * 1e9:.4g}"


def _at(res: dict) -> dict:
    return {(p["cell"], p["corner"], p["activity"], p["mhz"]): p for p in res["points"]}


def _leak_at(res: dict) -> dict:
    return {(p["cell"], p["corner"]): p for p in res["leakage"]}


def levels_fail(p: dict, rules) -> bool:
    """The point's outputs missed a level: a high below level_high or a low above level_low."""
    hi, lo = p["worst_high"], p["worst_low"]
    return (hi is not None and hi < rules.signoff("level_high")) or (lo is not None and lo > rules.signoff("level_low"))


def _saving(ours: float, theirs: float) -> str:
    return f"{100 * (1 - ours / theirs):.1f}"


def _base(cell: str) -> str:
    """The cell whose topology a variant takes (its activity and function)."""
    return next((b for b in LIBRARY_VARIANTS if cell == b or cell.startswith(b + "_")), cell)


def _activity_text() -> str:
    rows = []
    for cell in dict.fromkeys(_base(c) for c in COLUMNS):
        c = energy.KIT_CELLS.get(cell) or TOPOLOGIES[cell]
        first = c.true_inputs[0]
        rest = energy.held(c)
        hold = ", ".join(f"{k} = {v}" for k, v in rest.items())
        dual = f" (and {first}B its complement)" if not cell.startswith(KIT_PREFIX) else ""
        clock = "; CLK runs in both" if getattr(c, "clock", None) else ""
        also = " (and every drive and P1/P2 option)" if cell in LIBRARY_VARIANTS else ""
        rows.append(f"| {short(cell)}{also} | {first}{dual} 0 1 0 1 ... | {first} = 1 | {hold or '-'}{clock} |")
    return "\n".join(["| cell | toggle: changes every cycle | constant: held | held in both |", "|---|---|---|---|", *rows])


OPTION = {"svt": "standard", "hvt": "hvt", "ll": "long L"}     # the P1/P2 options by name


def _option(cell: str) -> str:
    """A variant's P1/P2 option by name (standard for any other cell)."""
    v = variants.parse(cell, LIBRARY_VARIANTS)
    return OPTION[v[2] if v else "svt"]


def report(res: dict, rules) -> str:
    at = _at(res)
    corners = list(dict.fromkeys(p["corner"] for p in res["points"]))
    freqs = sorted({p["mhz"] for p in res["points"]})
    lf = min(freqs)
    load = rules.signoff("load_ff")
    clocks = ", ".join(f"{n} {{offset {w['offset']:g}, rise {w['rise']:g}, high {w['high']:g}, fall {w['fall']:g}}}"
                       for n, w in ((n, rules.clock(n)) for n in rules.clocks))
    ramp = cmos.limits()["inverter"]["ramp_ps"]
    cor = "; ".join(f"{c}: {rules.corner(c)['models']} models, {rules.corner(c)['temp']} C, Magic style "
                    f"{rules.corner(c)['magic_ext']}, power-clock peak {rules.corner(c)['pc_peak']:.2f} V, "
                    f"VPWR {rules.corner(c)['vpwr']:.2f} V" for c in corners)
    L = ["# Energy per cycle: serec's I-ECRL cells beside the kit's CMOS cells", "",
         "Generated by `python -m serec.sim.energy_report reports/energy.md` (serec/sim/energy_report.py on",
         "serec/sim/energy.py), with the plot reports/energy.svg; tests/test_14_energy.py regenerates both",
         "and compares every figure (within 1 %). Do not edit by hand.", "",
         f"**Cells.** serec's central cells ({_flops_text()}); n2n2p_nand2, the 2N-2N2P NAND2 of "
         f"{PAPER_2N2P} (iecrl_nand2 with a cross-coupled NMOS pair); "
         "iecrl_or2 and iecrl_mux2 in every drive (X1, _2, _4) and P1/P2 option (standard pfet_01v8, _hvt "
         f"pfet_01v8_hvt, _ll L {rules.long_l():g} um). Beside them the kit's sky130_fd_sc_hd cells of the same "
         "function: " + ", ".join(short(k) for k in KITS) + f" ({_shared_text()}).", "",
         "**Bench.** Every cell is its Magic R+C extraction in the corner's style: serec's cells drawn by "
         "serec, the kit's written alone from the kit's GDS (serec/kitcell.py) and extracted the same way. "
         f"Corners: {cor}. One ngspice session per cell and corner (one thread) runs every point and the "
         f"leakage point; {load:g} fF on every output (both rails of each of serec's, Y and YB or Q and QB, the kit "
         "cell's one output). "
         f"serec's cells run on the rule table's power clocks ({clocks}, fractions of the period, 0 V to "
         "the peak); a clock a cell does not use (PC2 of a gate) is held at 0 V. The kit cells' VPWR and "
         "VPB are on the corner's VPWR. Time step at most T/"
         f"{energy.STEPS}; serec's cells from a discharged start (`uic`: an I-ECRL output has no DC state), "
         "the kit's from their DC operating point.", "",
         "**What is counted.** The net energy a source delivers over whole cycles: the integral of "
         f"-v*i over {energy.CYCLES} periods, after the cell's settling periods ({_settle_text(rules)}) and "
         f"starting {energy.OFFSET:g} of a period into the next (where no input moves), divided by {energy.CYCLES}; "
         "what a source takes back is subtracted. **serec** = what the power clocks PC + PC2 deliver. "
         "**kit** = what VPWR delivers. Apart from these (tables below): serec's VPWR (its n-wells only), "
         "each power clock's gross delivered energy and what it took back, and the energy the ideal input "
         "sources deliver into the input pins (both rails of a dual-rail input; the kit flip-flop's CLK "
         "counted there, and given on its own).", "",
         "**Activity.** Inputs change at the end of each cycle, in PC's valley: serec's dual-rail "
         f"inputs (A and AB together) with {bench.Bench.edge * 1e9:g} ns edges as the sign-off bench "
         f"drives them, the kit's with {ramp:g} ps ramps (the CMOS benches' input ramp); the kit "
         "flip-flop's CLK is a square wave at the same frequency rising half a period after D moves. "
         "The held inputs are the values that let the output follow the toggled one, so every output "
         "changes every cycle when toggling:", "", _activity_text(), "",
         "**Leakage.** In the same session, the cell's DC operating point with the inputs at the constant "
         "activity's vector and each power clock the cell uses at its peak (PC2 of a gate at 0 V): the state "
         "an evaluation leaves when the clock stops at its peak, settled. The power each source delivers "
         "there is what the cell draws to hold that state, its leakage: serec's = PC + PC2 (VPWR, its "
         "n-wells, apart), the kit gates' = VPWR. A DC point, not a transient held at the peak, because "
         "some cells settle slowly (serec/sim/energy.py gives the measurements: iecrl_mux2's PC drew 5 times "
         "its settled leakage 1.5 periods of 5 MHz after the clock stopped, still 1.4 times 10 periods "
         "after). The outputs are judged at that point too. The kit flip-flop has no leakage point: with "
         "its clock still its DC point holds no one state, and held after a clock pulse it had not "
         "settled after 60 periods.", "",
         "Every output is read each measured cycle (serec's as the sign-off bench reads them, at the peak of "
         "its stage's clock after each stage before it has evaluated: "
         + "; ".join(f"{f}'s {' and '.join(TOPOLOGIES[f].stages[-1].outputs)} at {_read_text(f, rules)}" for f in FLOPS)
         + f"; the kit's at the end of the cycle) against the cell's function; a point marked `*` missed a level (high < "
         f"{rules.signoff('level_high')} V or low > {rules.signoff('level_low')} V).", "",
         "![energy per cycle](energy.svg)", ""]
    for act in energy.ACTIVITIES:
        L += [f"## Energy per cycle, {act} (fJ): serec from PC + PC2, kit from VPWR", ""]
        for g, cols in GROUPS.items():
            for c in corners:
                L += [f"**{c}, {g}**", "", "| MHz | " + " | ".join(short(x) for x in cols) + " |",
                      "|---|" + "---|" * len(cols)]
                for f in freqs:
                    cells = []
                    for x in cols:
                        p = at[(x, c, act, f)]
                        cells.append(_fj(p["total"]) + (" *" if levels_fail(p, rules) else ""))
                    L.append(f"| {f:g} | " + " | ".join(cells) + " |")
                L.append("")
    L += ["## Against the kit, for comparison, never as a pass mark", "",
          "Saving = 1 - serec / kit, in %, toggling (serec's figure from PC + PC2, the kit's from VPWR), each "
          "X1 standard cell against the kit's _1 cell of its function. Beside it the paper's flip-flop saving "
          "against its transmission-gate CMOS flip-flop, the last "
          f"column of its Table 1 ({PAPER}, Energy consumption comparisons); the paper simulates 45 nm devices "
          "with a 1.0 V peak (the same section), so its figures compare in kind only.", ""]
    pairs = list(energy.PAIRS.items())
    L += ["| corner | MHz | " + " | ".join(f"{short(o)} vs {short(k)} %" for o, k in pairs) + " | paper Table 1, flip-flop % |",
          "|---|---|" + "---|" * (len(pairs) + 1)]
    for c in corners:
        for f in freqs:
            s = [_saving(at[(o, c, "toggle", f)]["total"], at[(k, c, "toggle", f)]["total"]) for o, k in pairs]
            paper = f"{PAPER_SAVING[f]:g}" if f in PAPER_SAVING else "-"
            L.append(f"| {c} | {f:g} | " + " | ".join(s) + f" | {paper} |")
    L += ["", "Held constant, the kit's gates draw only their leakage (its flip-flop still clocks), while an I-ECRL "
          "cell still charges an output and recovers part of it every cycle; serec / kit, as a ratio:", "",
          "| corner | MHz | " + " | ".join(f"{short(o)} / {short(k)}" for o, k in pairs) + " |",
          "|---|---|" + "---|" * len(pairs)]
    for c in corners:
        for f in freqs:
            s = [f"{at[(o, c, 'constant', f)]['total'] / at[(k, c, 'constant', f)]['total']:.4g}" for o, k in pairs]
            L.append(f"| {c} | {f:g} | " + " | ".join(s) + " |")
    L += _ramp_section(res, corners)
    L += _leakage_section(res, rules, corners, lf)
    L += _footprint_section(res, rules)
    L += ["", "## serec's cells: every source (fJ per cycle)", "",
          "PC and PC2 net (the figure is their sum), PC delivered and taken back (delivered - net), "
          "VPWR (n-wells), the input sources; lowest high and highest low read on the outputs (V).", "",
          "| cell | corner | activity | MHz | PC net | PC2 net | PC delivered | PC taken back | PC2 delivered | "
          "VPWR | inputs | lowest high V | highest low V |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in res["points"]:
        if p["kit"]:
            continue
        g = p["gross"]
        L.append(f"| {p['cell']} | {p['corner']} | {p['activity']} | {p['mhz']:g} | {_fj(p['PC'])} | {_fj(p['PC2'])} | "
                 f"{_fj(g.get('PC', 0.0))} | {_fj(g.get('PC', 0.0) - p['PC'])} | {_fj(g.get('PC2', 0.0))} | "
                 f"{_fj(p['VPWR'])} | {_fj(p['inputs'])} | {p['worst_high']:.4f} | {p['worst_low']:.4f} |")
    L += ["", "## Kit cells: every source (fJ per cycle)", "",
          "VPWR (the figure), the input sources (CLK included) and CLK alone; the output's lowest high and "
          "highest low (V; '-' where the output held one value).", "",
          "| cell | corner | activity | MHz | VPWR | inputs | CLK | lowest high V | highest low V |",
          "|---|---|---|---|---|---|---|---|---|"]
    for p in res["points"]:
        if not p["kit"]:
            continue
        L.append(f"| {short(p['cell'])} | {p['corner']} | {p['activity']} | {p['mhz']:g} | {_fj(p['VPWR'])} | "
                 f"{_fj(p['inputs'])} | {_fj(p['CLK'])} | {_v(p['worst_high'])} | {_v(p['worst_low'])} |")
    bad = [p for p in res["points"] if levels_fail(p, rules)]
    badl = [p for p in res["leakage"] if levels_fail(p, rules)]
    L += ["", "## Points whose outputs missed a level", ""]
    L += [f"- {short(p['cell'])} {p['corner']} {p['activity']} {p['mhz']:g} MHz: lowest high "
          f"{p['worst_high']:.4f} V, highest low {p['worst_low']:.4f} V" for p in bad]
    L += [f"- {short(p['cell'])} {p['corner']} leakage point: lowest high {_v(p['worst_high'])} V, highest low "
          f"{_v(p['worst_low'])} V" for p in badl]
    if not bad and not badl:
        L.append("none")
    return "\n".join(L) + "\n"


def _stages_text(cell: str) -> str:
    """A flip-flop form's stages in order: 'M = D on PC, then Q = M on PC2', each stage whose latch
    PMOS are not the standard pfet_01v8 with their model."""
    parts = []
    for st in TOPOLOGIES[cell].stages:
        y, e = next(iter(st.logic.items()))
        kinds = sorted({d.kind for d in st.pmos} - {"pfet"})
        parts.append(f"{y} = {e} on {st.clock}" + (f" (latch PMOS {', '.join(MODELS[k].split('__')[-1] for k in kinds)})"
                                                     if kinds else ""))
    return ", then ".join(parts)


def _flops_text() -> str:
    """The flip-flop forms among the report's cells, each with its stages."""
    forms = [f"{f}: {_stages_text(f)}" for f in FLOPS]
    count = {2: "two", 3: "three"}.get(len(forms), str(len(forms)))
    return f"the D flip-flop in {count} forms, " + "; ".join(forms) if len(forms) > 1 else forms[0]


def _shared_text() -> str:
    """The kit cells that stand beside more than one of serec's cells: 'a and b both beside k'."""
    by = {}
    for o, k in energy.PAIRS.items():
        by.setdefault(k, []).append(o)
    return "; ".join(f"{' and '.join(os)} both beside {short(k)}" for k, os in by.items() if len(os) > 1)


def _read_text(cell: str, rules) -> str:
    """When a cell's last stage is read (bench.read_time on the rule table's clocks): 'PC2's peak
    0.5 of a period after the PC peak that took D'."""
    topo = TOPOLOGIES[cell]
    clocking = {n: rules.clock(n) for n in rules.clocks}
    b = bench.Bench(freq=1.0, load=0.0, high_min=0.0, low_max=0.0, clocking=clocking)
    first, last = topo.stages[0].clock, topo.stages[-1].clock
    lag = bench.read_time(topo, topo.stages[-1].outputs[0], 0, b) - peak_time(clocking[first], 0, 1.0)
    when = "a period" if math.isclose(lag, 1.0) else f"{lag:g} of a period"
    return f"{last}'s peak {when} after the {first} peak that took {topo.true_inputs[0]}"


def _flops_not_split(res: dict, corners) -> list[str]:
    """What the report says of the flip-flop forms it does not split by ramp: whether, toggling,
    each one's figure rises with the frequency at every corner, with its lowest three figures."""
    at = _at(res)
    fs = sorted({p["mhz"] for p in res["points"]})
    L = []
    for f in (f for f in FLOPS if f not in RAMPS):
        figs = {c: [at[(f, c, "toggle", m)]["total"] for m in fs] for c in corners}
        rising = [c for c in corners if all(a < b for a, b in zip(figs[c], figs[c][1:]))]
        low = "; ".join(f"{c}: " + ", ".join(_fj(e) for e in figs[c][:RAMP_FREQS]) for c in corners)
        lows = ", ".join(f"{m:g}" for m in fs[:RAMP_FREQS])
        if rising == list(corners):
            L.append(f"{f} is not split: toggling, its figure rises with the frequency at every corner, as every "
                     f"gate's does ({low} fJ at {lows} MHz).")
        else:
            L.append(f"{f} is not split, though toggling its figure does not rise with the frequency at "
                     f"{', '.join(c for c in corners if c not in rising)} ({low} fJ at {lows} MHz).")
    return L


def _settle_text(rules) -> str:
    """Where the settling counts come from and the report's cells grouped by count, the most
    common last: '... 2 for iecrl_xor2, iecrl_dff; 1 for every other cell'."""
    by = {}
    for c in COLUMNS:
        by.setdefault(rules.energy_settle(c), []).append(short(c))
    common = max(by, key=lambda k: len(by[k]))
    parts = [f"{k} for {', '.join(cs)}" for k, cs in sorted(by.items(), reverse=True) if k != common]
    tol = f"{rules.settle_tolerance * 100:g}"
    return ("the rule table's energy_settle, measured by bench/energy_settle.py (reports/energy_settle.md) as "
            f"the periods after which a figure moves by at most {tol} % over two more: "
            + "; ".join(parts + [f"{common} for every other cell"]))


def _v(x) -> str:
    return "-" if x is None else f"{x:.4f}"


def _ratio(x: float, ref: float) -> str:
    return f"{x / ref:.4g}"


def _ramp_section(res: dict, corners) -> list[str]:
    """Why iecrl_dff draws more at the lowest frequency than at the next: its figure split by
    clock and by ramp (res['ramps']), the explanation with the figures of the first corner; then
    what the other flip-flop forms' figures do (_flops_not_split)."""
    if not res.get("ramps"):
        return []
    (cell,) = RAMPS
    sp = {(p["corner"], p["activity"], p["mhz"]): p["clocks"] for p in res["ramps"] if p["cell"] == cell}
    at = _at(res)
    fs = sorted({k[2] for k in sp})
    f0, f1, f2 = fs[:3]
    c, c2 = corners[0], corners[-1]
    slave = TOPOLOGIES[cell].stages[-1]
    clk = slave.clock
    (first,) = [s.clock for s in TOPOLOGIES[cell].stages if s is not slave]
    q = slave.outputs[0]
    pull = next(d for d in slave.devices if d.kind == "nfet" and d.d == q)
    up = next(d for d in slave.devices if d.kind == "pfet" and d.d == q)

    def e(corner, act, f, what, sign=1):
        return _fj(sign * sp[(corner, act, f)][clk][what])

    def tot(corner, f, k="total"):
        return _fj(at[(cell, corner, "toggle", f)][k])

    def v(corner, act, f):
        return f"{sp[(corner, act, f)][clk]['high_at_mid_fall']:.2f}"

    L = ["", f"## Why {cell} draws more per cycle at {f0:g} MHz than at {f1:g} MHz", "",
         f"Toggling, {cell} draws {tot(c, f0)} fJ a cycle at {f0:g} MHz against {tot(c, f1)} fJ at {f1:g} MHz ({c}; "
         f"{c2}: {tot(c2, f0)} against {tot(c2, f1)}). {first} behaves as every gate's clock, its figure rising with the "
         f"frequency ({tot(c, f0, first)} against {tot(c, f1, first)} fJ); {clk}'s does not ({tot(c, f0, clk)} against "
         f"{tot(c, f1, clk)} fJ). Split by ramp over the same cycles (serec.sim.energy.windows, split), {clk}'s falling ramp "
         f"gives back {e(c, 'toggle', f0, 'fall', -1)} fJ at {f0:g} MHz against {e(c, 'toggle', f1, 'fall', -1)} fJ at "
         f"{f1:g} MHz and itself delivers {e(c, 'toggle', f0, 'fall_gross')} fJ while falling ({e(c, 'toggle', f1, 'fall_gross')} "
         f"at {f1:g} MHz, {e(c, 'toggle', f2, 'fall_gross')} at {f2:g} MHz; {e(c, 'constant', f0, 'fall_gross')} with the "
         f"inputs held), and halfway down that ramp the output rail that was high reads {v(c, 'toggle', f0)} V at {f0:g} MHz "
         f"against {v(c, 'toggle', f1)} V at {f1:g} MHz, {clk} being at "
         f"{sp[(c, 'toggle', f0)][clk]['clock_at_mid_fall']:.2f} V there ({v(c, 'constant', f0)} V with the inputs held; "
         f"{c2}: {v(c2, 'toggle', f0)} V against {v(c2, 'toggle', f1)} V). So the stored level does not leak away over a "
         f"longer low phase: it is pulled to ground while {clk} is recovering it. {clk}'s falling ramp is {first}'s rising "
         f"one, in which the master stage evaluates the next D. When D has changed, the master's new high rail rises with "
         f"{first} once {first} passes the PMOS threshold and turns on the slave's pull-down of the rail still high "
         f"({pull.name}, gate {pull.g}, on {q}): that rail is drained to ground instead of following {clk} back, and until "
         f"{clk} falls below the threshold the PMOS still on ({up.name}, gate {up.g}) carries current from {clk} into the "
         f"same pull-down. Both happen over a fixed stretch of the ramps with currents set by the ramps' voltages, so the "
         f"charge lost grows with the period, while the ramps' resistive loss falls with it: at {f2:g} MHz the stretch is too "
         f"short to drain much; from {f1:g} down to {f0:g} MHz the drain grows by more than the resistive loss falls. With the "
         f"inputs held no pull-down opens, and the figure rises with the frequency as every gate's does.", "",
         f"| corner | activity | MHz | {first} net | {clk} net | {clk} rising | {clk} falling | {clk} delivered falling | "
         f"high rail at mid-fall V | {clk} at mid-fall V |", "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, act, f), x in sorted(sp.items(), key=lambda kv: (corners.index(kv[0][0]), energy.ACTIVITIES.index(kv[0][1]), kv[0][2])):
        p = at[(cell, corner, act, f)]
        L.append(f"| {corner} | {act} | {f:g} | {_fj(p[first])} | {_fj(p[clk])} | {_fj(x[clk]['rise'])} | "
                 f"{_fj(x[clk]['fall'])} | {_fj(x[clk]['fall_gross'])} | {x[clk]['high_at_mid_fall']:.4f} | "
                 f"{x[clk]['clock_at_mid_fall']:.4f} |")
    L += ["", f"(fJ per cycle; rising and falling: {clk}'s net energy on each ramp, taken back negative; the high rail "
          "is the lowest over the measured cycles.)"]
    for line in _flops_not_split(res, corners):
        L += ["", line]
    return L


def _leakage_section(res: dict, rules, corners, lf) -> list[str]:
    at, lk = _at(res), _leak_at(res)
    ll = rules.long_l()
    L = ["", "## Leakage: standard, hvt and long-L P1/P2, for comparison, never as a pass mark", "",
         f"The paper ({PAPER}) puts long P1/P2 gates (Leakage reductions of I-ECRL circuits, Fig. 6) and "
         "high-Vt P1/P2 (the same section, Fig. 7) forward to cut leakage, and uses both in its s27 (Energy "
         f"consumption comparisons, Fig. 11). What our process shows, for every drive of {' and '.join(LIBRARY_VARIANTS)}: "
         f"_hvt (P1/P2 sky130_fd_pr__pfet_01v8_hvt) and _ll (P1/P2 L {ll:g} um) beside the standard cell "
         "(pfet_01v8, the drive's L), at each corner. **leakage** = the DC point above (the clock held at "
         "its peak, the inputs at the constant vector; PC + PC2 for serec, VPWR for the kit), in nW; "
         f"**constant** = energy per cycle with the inputs constant at {lf:g} MHz (what the cell spends when "
         f"nothing changes, at the slowest clock), in fJ; **leakage x T / constant** = the share of that "
         f"energy a cycle of leakage would make at {lf:g} MHz; **toggle** = energy per cycle toggling at {lf:g} "
         "MHz, what the option costs when the cell works. Each option's figure is also given as a ratio to "
         "the standard cell's (option / standard). The kit's _1 cell of the function closes each block.", "",
         "| cell | corner | P1/P2 | leakage nW | / standard | VPWR nW | constant fJ | / standard | "
         "leakage x T / constant | toggle fJ | / standard |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for b in LIBRARY_VARIANTS:
        for c in corners:
            for d in DRIVES:
                std = variant_name(b, d, "svt")
                ls, cs, ts = lk[(std, c)]["total"], at[(std, c, "constant", lf)]["total"], at[(std, c, "toggle", lf)]["total"]
                for p in PLOADS:
                    cell = variant_name(b, d, p)
                    q, k, t = lk[(cell, c)], at[(cell, c, "constant", lf)], at[(cell, c, "toggle", lf)]
                    L.append(f"| {cell} | {c} | {_option(cell)} | {_nw(q['total'])} | {_ratio(q['total'], ls)} | "
                             f"{_nw(q['VPWR'])} | {_fj(k['total'])} | {_ratio(k['total'], cs)} | "
                             f"{_ratio(q['total'] / (lf * 1e6), k['total'])} | {_fj(t['total'])} | {_ratio(t['total'], ts)} |")
            kc = energy.PAIRS.get(b)
            if kc is None:
                continue
            q, k, t = lk[(kc, c)], at[(kc, c, "constant", lf)], at[(kc, c, "toggle", lf)]
            L.append(f"| {short(kc)} | {c} | kit | {_nw(q['total'])} | - | - | {_fj(k['total'])} | - | "
                     f"{_ratio(q['total'] / (lf * 1e6), k['total'])} | {_fj(t['total'])} | - |")
    L += ["", "In short (ratios to the standard cell of the same drive at the same corner):", ""]
    for b in LIBRARY_VARIANTS:
        for d in DRIVES:
            for c in corners:
                std = variant_name(b, d, "svt")
                ls, cs = lk[(std, c)]["total"], at[(std, c, "constant", lf)]["total"]
                parts = [f"{OPTION[p]} leakage x {_ratio(lk[(variant_name(b, d, p), c)]['total'], ls)}, "
                         f"constant energy x {_ratio(at[(variant_name(b, d, p), c, 'constant', lf)]['total'], cs)}"
                         for p in PLOADS if p != "svt"]
                L.append(f"- {std}, {c} ({rules.corner(c)['temp']} C): standard {_nw(ls)} nW and {_fj(cs)} fJ; "
                         + "; ".join(parts) + ".")
    L += ["", "### Leakage of every cell (nW)", "",
          "PC, PC2 (serec; the figure is their sum) and VPWR (the kit's figure; serec's n-wells); the outputs' "
          "lowest high and highest low at that point (V; '-' where none). The kit flip-flop has none (above).", "",
          "| cell | corner | PC | PC2 | VPWR | lowest high V | highest low V |", "|---|---|---|---|---|---|---|"]
    for p in res["leakage"]:
        pc, pc2 = ("-", "-") if p["kit"] else (_nw(p["PC"]), _nw(p["PC2"]))
        L.append(f"| {short(p['cell'])} | {p['corner']} | {pc} | {pc2} | {_nw(p['VPWR'])} | {_v(p['worst_high'])} | "
                 f"{_v(p['worst_low'])} |")
    return L


def _footprint_section(res: dict, rules) -> list[str]:
    site, row = rules.tv("site.width"), rules.tv("row_height")
    fps, kfp = res["footprints"], res["kit_footprints"]
    L = ["", "## Sites and area", "",
         f"serec's cells on their own site ({rules.tv('site.name')}, {site:g} um wide, rows {row:g} um), "
         "the width from the drawn prBoundary; the kit's from its LEF (libs.ref/sky130_fd_sc_hd/lef: the "
         "macro's SITE and SIZE; the site's SIZE from its tech LEF), rows of the kit's site height.", "",
         "| cell | sites | width um | height um | area um2 |", "|---|---|---|---|---|"]
    for cell in OURS:
        w, h = fps[cell]
        L.append(f"| {cell} | {w / (site * 1e3):g} | {w / 1e3:g} | {h / 1e3:g} | {w * h * 1e-6:.4g} |")
    L += ["", "| kit cell | site | sites | width um | height um | area um2 |", "|---|---|---|---|---|---|"]
    for n in FOOTPRINT_KIT:
        f = kfp[n]
        L.append(f"| {short(n)} | {f.site} ({f.site_width / 1e3:g} x {f.site_height / 1e3:g} um) | {f.sites:g} | "
                 f"{f.width / 1e3:g} | {f.height / 1e3:g} | {f.area_um2:.4g} |")
    L += ["", "Drive by drive (area, um2; serec / kit as a ratio):", "",
          "| function | drive | " + " | ".join(f"serec {OPTION[p]}" for p in PLOADS)
          + " | kit | " + " | ".join(f"{OPTION[p]} / kit" for p in PLOADS) + " |",
          "|---|---|" + "---|" * (2 * len(PLOADS) + 1)]
    for b in (b for b in LIBRARY_VARIANTS if b in energy.PAIRS):
        for d in DRIVES:
            f = kfp[_kit_drive(b, d)]
            areas = [fps[variant_name(b, d, p)][0] * fps[variant_name(b, d, p)][1] * 1e-6 for p in PLOADS]
            L.append(f"| {b} | X{d} ({short(f.name)}) | " + " | ".join(f"{a:.4g}" for a in areas) + f" | {f.area_um2:.4g} | "
                     + " | ".join(_ratio(a, f.area_um2) for a in areas) + " |")
    return L


# ---- the plot -------------------------------------------------------------------------------
COLOURS = {"iecrl_buf": "#7f7f7f", "iecrl_nand2": "#1f77b4", "n2n2p_nand2": "#17becf", "iecrl_xor2": "#d62728",
           "iecrl_dff": "#2ca02c", "iecrl_dffpc": "#8c564b", "iecrl_or2": "#9467bd", "iecrl_mux2": "#ff7f0e"}
LEGEND_PER_ROW = 6
PANEL_W, PANEL_H, LEFT, TOP, GAP_X, GAP_Y = 380, 250, 70, 50, 90, 80


def _colour(cell: str) -> str:
    ours = next((o for o, k in energy.PAIRS.items() if k == cell), cell)
    return COLOURS[ours]


def svg(res: dict) -> str:
    """Energy per cycle against frequency, log-log: one panel per activity (rows) and corner
    (columns); serec's cells solid with dots, the kit's dashed with squares, pairs in one colour (a kit
    cell in that of the first of serec's cells beside it: dfxtp_1 in iecrl_dff's)."""
    at = _at(res)
    corners = list(dict.fromkeys(p["corner"] for p in res["points"]))
    freqs = sorted({p["mhz"] for p in res["points"]})
    fx0, fx1 = math.log10(freqs[0]), math.log10(freqs[-1])
    W = LEFT + len(corners) * PANEL_W + (len(corners) - 1) * GAP_X + 30
    H = (TOP + len(energy.ACTIVITIES) * PANEL_H + (len(energy.ACTIVITIES) - 1) * GAP_Y + 110
         + 22 * ((len(PLOTTED) - 1) // LEGEND_PER_ROW))
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}" '
           'font-family="sans-serif" font-size="12">',
           f'<rect width="{W}" height="{H}" fill="white"/>',
           f'<text x="{W / 2:.1f}" y="22" text-anchor="middle" font-size="15">Energy per cycle (fJ) against power-clock '
           'frequency: serec (PC + PC2) solid, kit (VPWR) dashed</text>']
    for i, act in enumerate(energy.ACTIVITIES):
        vals = [p["total"] * 1e15 for p in res["points"] if p["activity"] == act and p["total"] > 0
                and p["cell"] in PLOTTED]
        d0, d1 = math.floor(math.log10(min(vals))), math.ceil(math.log10(max(vals)))
        for j, c in enumerate(corners):
            x0, y0 = LEFT + j * (PANEL_W + GAP_X), TOP + i * (PANEL_H + GAP_Y)

            def X(f):
                return x0 + (math.log10(f) - fx0) / (fx1 - fx0) * PANEL_W

            def Y(e):
                return y0 + PANEL_H - (math.log10(e) - d0) / (d1 - d0) * PANEL_H

            out.append(f'<rect x="{x0}" y="{y0}" width="{PANEL_W}" height="{PANEL_H}" fill="none" stroke="black"/>')
            out.append(f'<text x="{x0 + PANEL_W / 2:.1f}" y="{y0 - 8}" text-anchor="middle" font-size="13">{c}, {act}</text>')
            for d in range(d0, d1 + 1):
                y = Y(10.0 ** d)
                out.append(f'<line x1="{x0}" y1="{y:.1f}" x2="{x0 + PANEL_W}" y2="{y:.1f}" stroke="#dddddd"/>')
                out.append(f'<text x="{x0 - 6}" y="{y + 4:.1f}" text-anchor="end">{10.0 ** d:g}</text>')
            for f in freqs:
                x = X(f)
                out.append(f'<line x1="{x:.1f}" y1="{y0}" x2="{x:.1f}" y2="{y0 + PANEL_H}" stroke="#eeeeee"/>')
                out.append(f'<text x="{x:.1f}" y="{y0 + PANEL_H + 16}" text-anchor="middle">{f:g}</text>')
            out.append(f'<text x="{x0 + PANEL_W / 2:.1f}" y="{y0 + PANEL_H + 34}" text-anchor="middle">MHz</text>')
            out.append(f'<text x="{x0 - 48}" y="{y0 + PANEL_H / 2:.1f}" text-anchor="middle" '
                       f'transform="rotate(-90 {x0 - 48} {y0 + PANEL_H / 2:.1f})">fJ per cycle</text>')
            for cell in PLOTTED:
                pts = [(X(f), Y(at[(cell, c, act, f)]["total"] * 1e15)) for f in freqs
                       if at[(cell, c, act, f)]["total"] > 0]
                kitcell_ = cell.startswith(KIT_PREFIX)
                dash = ' stroke-dasharray="6,4"' if kitcell_ else ""
                col = _colour(cell)
                out.append(f'<polyline fill="none" stroke="{col}" stroke-width="2"{dash} points="'
                           + " ".join(f"{x:.1f},{y:.1f}" for x, y in pts) + '"/>')
                for x, y in pts:
                    out.append(f'<rect x="{x - 3:.1f}" y="{y - 3:.1f}" width="6" height="6" fill="{col}"/>' if kitcell_
                               else f'<circle cx="{x:.1f}" cy="{y:.1f}" r="3" fill="{col}"/>')
    for n, cell in enumerate(PLOTTED):
        ly = TOP + len(energy.ACTIVITIES) * PANEL_H + (len(energy.ACTIVITIES) - 1) * GAP_Y + 55 + 22 * (n // LEGEND_PER_ROW)
        x = LEFT + (n % LEGEND_PER_ROW) * ((W - LEFT) // LEGEND_PER_ROW)
        dash = ' stroke-dasharray="6,4"' if cell.startswith(KIT_PREFIX) else ""
        out.append(f'<line x1="{x}" y1="{ly}" x2="{x + 24}" y2="{ly}" stroke="{_colour(cell)}" stroke-width="2"{dash}/>')
        out.append(f'<rect x="{x + 9}" y="{ly - 3}" width="6" height="6" fill="{_colour(cell)}"/>'
                   if cell.startswith(KIT_PREFIX) else f'<circle cx="{x + 12}" cy="{ly}" r="3" fill="{_colour(cell)}"/>')
        out.append(f'<text x="{x + 28}" y="{ly + 4}">{short(cell)}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


# ---- comparing a regenerated report with the committed one ----------------------------------
_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def differences(new: str, old: str, rel: float = 0.01) -> list[str]:
    """Where text `new` differs from `old`: any difference outside the numbers, or a number more
    than `rel` (relative to the old one) away. Empty when they agree."""
    a, b = _NUM.split(new), _NUM.split(old)
    na, nb = _NUM.findall(new), _NUM.findall(old)
    if a != b or len(na) != len(nb):
        bad = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
        return [f"text differs near {''.join(a[max(0, bad - 2):bad + 1])[-80:]!r} / {''.join(b[max(0, bad - 2):bad + 1])[-80:]!r}"]
    return [f"{x} against {y}" for x, y in zip(na, nb) if abs(float(x) - float(y)) > rel * abs(float(y))]


def main(argv=None) -> int:
    from ..rules import load
    ap = argparse.ArgumentParser(prog="python -m serec.sim.energy_report")
    ap.add_argument("report", help="the report to write (reports/energy.md); the plot goes beside it as .svg")
    ap.add_argument("--work", default="build/energy", help="drawings, extractions and one folder per session under it")
    ap.add_argument("--jobs", type=int, default=None, help="Magic/ngspice runs at once (default: the cores this process may use)")
    ap.add_argument("--rules", default=None, help="the rule table (default tech/sky130_16t.yaml)")
    a = ap.parse_args(argv)
    r = load(a.rules) if a.rules else load()
    t0 = time.time()
    res = run(r, Path(a.work), CORNERS, None, a.jobs, log=lambda line: print(f"{time.time() - t0:6.0f} s  {line}", flush=True))
    rep = Path(a.report)
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(report(res, r))
    rep.with_suffix(".svg").write_text(svg(res))
    print(f"{rep}, {rep.with_suffix('.svg')}: {len(res['points'])} points in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
