"""reports/energy.md and reports/energy.svg: energy per cycle of serec's central I-ECRL cells beside
the kit's sky130_fd_sc_hd__nand2_1, __xor2_1 and __dfxtp_1 at the same load and activity, every
corner and frequency of the list, both activities (serec.sim.energy says what is counted).

    python -m serec.sim.energy_report reports/energy.md [--work build/energy] [--jobs N]

Every cell is drawn (serec's) or written alone from the kit's GDS (serec.kitcell), extracted
with R and C in the corner's Magic style (serec.signoff.flow.extract), and simulated in one
ngspice session per cell and corner, each in its own folder under --work; at most --jobs
(default: the cores this process may use) runs at once, one Magic or ngspice run each.
tests/test_14_energy.py regenerates both files and compares their figures (within 1 %).
"""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from .. import kit, kitcell
from ..cells import TOPOLOGIES
from ..signoff import flow
from . import bench, cmos, energy, ngspice
from .harness import Harness

CORNERS = ("tt", "ss")
OURS = ("iecrl_buf", "iecrl_nand2", "iecrl_xor2", "iecrl_dff")
DRAW_ORDER = ("iecrl_xor2", "iecrl_nand2", "iecrl_dff", "iecrl_buf")   # slowest to draw first
KIT_ORDER = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__nand2_1")  # slowest first
COLUMNS = ("iecrl_buf", "iecrl_nand2", "sky130_fd_sc_hd__nand2_1", "iecrl_xor2", "sky130_fd_sc_hd__xor2_1",
           "iecrl_dff", "sky130_fd_sc_hd__dfxtp_1")
KIT_PREFIX = "sky130_fd_sc_hd__"

# The paper's flip-flop saving against its conventional CMOS flip-flop, per MHz: the last column
# of its Table 1 (quoted for comparison beside ours, never as a pass mark).
PAPER = "reference/000_d1cb8df2b6ddee4f.txt"
PAPER_TABLE1 = (115, 124)           # lines of Table 1
PAPER_SETUP = 103                   # line stating its simulator, technology and 1.0 V peak
PAPER_SAVING = {5: 77.5, 10: 75.5, 20: 79.7, 40: 83.7, 60: 85.3, 100: 85.9}


def short(cell: str) -> str:
    return cell[len(KIT_PREFIX):] if cell.startswith(KIT_PREFIX) else cell


def _draw(r, cell: str, work: Path):
    return flow.drawn(flow.draw(r, cell), work / cell)


def _serec_job(r, cell: str, drawn, corner: str, work: Path, freqs_mhz) -> tuple[Path, list[dict]]:
    """Extract one drawn cell in the corner's style; one session, every activity and frequency."""
    c = r.corner(corner)
    net = flow.extract(drawn, work / cell, r, corner)
    clocking = {n: r.clock(n) for n in r.clocks}
    out = []
    with Harness(net, TOPOLOGIES[cell], c, work / cell / f"sim_{corner}", r.signoff("load_ff") * 1e-15) as h:
        for act in energy.ACTIVITIES:
            for f in freqs_mhz:
                out.append({"cell": cell, "corner": corner, "mhz": f, "kit": False,
                            **energy.per_cycle(h, clocking, f * 1e6, act)})
    return net, out


def _kit_job(r, name: str, gds: Path, corner: str, work: Path, freqs_mhz) -> tuple[Path, list[dict]]:
    """The same for a kit cell: its extraction from the kit's GDS, one session."""
    c = r.corner(corner)
    w, h = kitcell.size(gds, name)
    net = flow.extract(flow.Drawn(name, gds, w, h), work / name, r, corner)
    ramp = cmos.limits()["inverter"]["ramp_ps"] * 1e-12
    out = []
    with energy.KitBench(net, energy.KIT_CELLS[name], c, work / name / f"sim_{corner}",
                         r.signoff("load_ff") * 1e-15) as k:
        for act in energy.ACTIVITIES:
            for f in freqs_mhz:
                out.append({"cell": name, "corner": corner, "mhz": f, "kit": True,
                            **energy.kit_per_cycle(k, f * 1e6, act, ramp)})
    return net, out


def run(r, work: Path, corners=CORNERS, freqs_mhz=None, jobs: int | None = None) -> dict:
    """Every cell at every corner, activity and frequency: {'points': [dict per point: cell,
    corner, mhz, kit, and the figures of energy.per_cycle / kit_per_cycle], 'netlists':
    {(cell, corner): extracted netlist}}. A missing kit raises NoKit before anything runs."""
    freqs_mhz = freqs_mhz or tuple(r.char("freqs_mhz"))
    kit.pdk_root()
    specs = [r.corner(c)["name"] for c in corners]       # an unknown corner fails before any run
    work = Path(work).resolve()
    gds = {n: kitcell.write_gds(n, work / n / f"{n}.gds") for n in KIT_ORDER}
    jobs = jobs or ngspice.cores()
    points, nets = [], {}
    with ThreadPoolExecutor(jobs) as ex:
        pending = {ex.submit(_draw, r, cell, work): ("draw", cell) for cell in DRAW_ORDER}
        pending.update({ex.submit(_kit_job, r, n, gds[n], c, work, freqs_mhz): ("sim", n, c)
                        for n in KIT_ORDER for c in specs})
        try:
            while pending:
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for fut in done:
                    tag = pending.pop(fut)
                    if tag[0] == "draw":
                        pending.update({ex.submit(_serec_job, r, tag[1], fut.result(), c, work, freqs_mhz):
                                        ("sim", tag[1], c) for c in specs})
                    else:
                        net, pts = fut.result()
                        nets[(tag[1], tag[2])] = net
                        points += pts
        except BaseException:
            ex.shutdown(wait=True, cancel_futures=True)
            raise
    order = {c: i for i, c in enumerate(COLUMNS)}
    points.sort(key=lambda p: (order[p["cell"]], specs.index(p["corner"]), energy.ACTIVITIES.index(p["activity"]), p["mhz"]))
    return {"points": points, "netlists": nets}


def _fj(v: float) -> str:
    """Joules as fJ, four significant digits; below 1e-6 fJ (numerical noise of an integral of
    nothing, e.g. an input source with its input held) printed as 0."""
    return "0" if abs(v) < 1e-21 else f"{v * 1e15:.4g}"


def _at(res: dict) -> dict:
    return {(p["cell"], p["corner"], p["activity"], p["mhz"]): p for p in res["points"]}


def levels_fail(p: dict, rules) -> bool:
    """The point's outputs missed a level: a high below level_high or a low above level_low."""
    hi, lo = p["worst_high"], p["worst_low"]
    return (hi is not None and hi < rules.signoff("level_high")) or (lo is not None and lo > rules.signoff("level_low"))


def _saving(ours: float, theirs: float) -> str:
    return f"{100 * (1 - ours / theirs):.1f}"


def _activity_text() -> str:
    rows = []
    for cell in COLUMNS:
        c = energy.KIT_CELLS.get(cell) or TOPOLOGIES[cell]
        first = c.true_inputs[0]
        rest = energy.held(c)
        hold = ", ".join(f"{k} = {v}" for k, v in rest.items())
        dual = f" (and {first}B its complement)" if not cell.startswith(KIT_PREFIX) else ""
        clock = "; CLK runs in both" if getattr(c, "clock", None) else ""
        rows.append(f"| {short(cell)} | {first}{dual} 0 1 0 1 ... | {first} = 1 | {hold or '-'}{clock} |")
    return "\n".join(["| cell | toggle: changes every cycle | constant: held | held in both |", "|---|---|---|---|", *rows])


def report(res: dict, rules) -> str:
    at = _at(res)
    corners = list(dict.fromkeys(p["corner"] for p in res["points"]))
    freqs = sorted({p["mhz"] for p in res["points"]})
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
         "**Bench.** Every cell is its Magic R+C extraction in the corner's style: serec's cells drawn by "
         "serec, the kit's written alone from the kit's GDS (serec/kitcell.py) and extracted the same way. "
         f"Corners: {cor}. One ngspice session per cell and corner (one thread) runs every point; "
         f"{load:g} fF on every output (Y and YB each for serec's cells, the kit cell's one output). "
         f"serec's cells run on the rule table's power clocks ({clocks}, fractions of the period, 0 V to "
         "the peak); a clock a cell does not use (PC2 of a gate) is held at 0 V. The kit cells' VPWR and "
         "VPB are on the corner's VPWR. Time step at most T/"
         f"{energy.STEPS}; serec's cells from a discharged start (`uic`: an I-ECRL output has no DC state), "
         "the kit's from their DC operating point.", "",
         "**What is counted.** The net energy a source delivers over whole cycles: the integral of "
         f"-v*i over {energy.CYCLES} periods, after {energy.SETTLE} settling period and starting "
         f"{energy.OFFSET:g} of a period into the next (where no input moves), divided by {energy.CYCLES}; "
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
         "Every output is read each measured cycle (serec's at its clock's peak, the kit's at the end of "
         f"the cycle) against the cell's function; a point marked `*` missed a level (high < "
         f"{rules.signoff('level_high')} V or low > {rules.signoff('level_low')} V).", "",
         "![energy per cycle](energy.svg)", ""]
    for act in energy.ACTIVITIES:
        L += [f"## Energy per cycle, {act} (fJ): serec from PC + PC2, kit from VPWR", ""]
        for c in corners:
            L += [f"**{c}**", "", "| MHz | " + " | ".join(short(x) for x in COLUMNS) + " |",
                  "|---|" + "---|" * len(COLUMNS)]
            for f in freqs:
                cells = []
                for x in COLUMNS:
                    p = at[(x, c, act, f)]
                    cells.append(_fj(p["total"]) + (" *" if levels_fail(p, rules) else ""))
                L.append(f"| {f:g} | " + " | ".join(cells) + " |")
            L.append("")
    a, b = PAPER_TABLE1
    L += ["## Against the kit, for comparison, never as a pass mark", "",
          "Saving = 1 - serec / kit, in %, toggling (serec's figure from PC + PC2, the kit's from VPWR). "
          "Beside it the paper's flip-flop saving against its transmission-gate CMOS flip-flop, the last "
          f"column of its Table 1 ({PAPER} lines {a}-{b}); the paper simulates 45 nm devices with a 1.0 V "
          f"peak ({PAPER} line {PAPER_SETUP}), so its figures compare in kind only.", ""]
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
        hi = "-" if p["worst_high"] is None else f"{p['worst_high']:.4f}"
        lo = "-" if p["worst_low"] is None else f"{p['worst_low']:.4f}"
        L.append(f"| {short(p['cell'])} | {p['corner']} | {p['activity']} | {p['mhz']:g} | {_fj(p['VPWR'])} | "
                 f"{_fj(p['inputs'])} | {_fj(p['CLK'])} | {hi} | {lo} |")
    bad = [p for p in res["points"] if levels_fail(p, rules)]
    L += ["", "## Points whose outputs missed a level", ""]
    L += [f"- {short(p['cell'])} {p['corner']} {p['activity']} {p['mhz']:g} MHz: lowest high "
          f"{p['worst_high']:.4f} V, highest low {p['worst_low']:.4f} V" for p in bad] or ["none"]
    return "\n".join(L) + "\n"


# ---- the plot -------------------------------------------------------------------------------
COLOURS = {"iecrl_buf": "#7f7f7f", "iecrl_nand2": "#1f77b4", "iecrl_xor2": "#d62728", "iecrl_dff": "#2ca02c"}
PANEL_W, PANEL_H, LEFT, TOP, GAP_X, GAP_Y = 380, 250, 70, 50, 90, 80


def _colour(cell: str) -> str:
    ours = next((o for o, k in energy.PAIRS.items() if k == cell), cell)
    return COLOURS[ours]


def svg(res: dict) -> str:
    """Energy per cycle against frequency, log-log: one panel per activity (rows) and corner
    (columns); serec's cells solid with dots, the kit's dashed with squares, pairs in one colour."""
    at = _at(res)
    corners = list(dict.fromkeys(p["corner"] for p in res["points"]))
    freqs = sorted({p["mhz"] for p in res["points"]})
    fx0, fx1 = math.log10(freqs[0]), math.log10(freqs[-1])
    W = LEFT + len(corners) * PANEL_W + (len(corners) - 1) * GAP_X + 30
    H = TOP + len(energy.ACTIVITIES) * PANEL_H + (len(energy.ACTIVITIES) - 1) * GAP_Y + 110
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}" '
           'font-family="sans-serif" font-size="12">',
           f'<rect width="{W}" height="{H}" fill="white"/>',
           f'<text x="{W / 2:.1f}" y="22" text-anchor="middle" font-size="15">Energy per cycle (fJ) against power-clock '
           'frequency: serec (PC + PC2) solid, kit (VPWR) dashed</text>']
    for i, act in enumerate(energy.ACTIVITIES):
        vals = [p["total"] * 1e15 for p in res["points"] if p["activity"] == act and p["total"] > 0]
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
            for cell in COLUMNS:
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
    ly = TOP + len(energy.ACTIVITIES) * PANEL_H + (len(energy.ACTIVITIES) - 1) * GAP_Y + 55
    for n, cell in enumerate(COLUMNS):
        x = LEFT + n * ((W - LEFT) // len(COLUMNS))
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
    a = ap.parse_args(argv)
    r = load()
    t0 = time.time()
    res = run(r, Path(a.work), CORNERS, None, a.jobs)
    rep = Path(a.report)
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(report(res, r))
    rep.with_suffix(".svg").write_text(svg(res))
    print(f"{rep}, {rep.with_suffix('.svg')}: {len(res['points'])} points in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
