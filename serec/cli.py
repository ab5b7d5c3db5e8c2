"""serec command line. Bad input gets one line naming it and a non-zero exit, never a traceback,
and leaves no half-written output."""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

from . import pins as pinsmod
from . import rules as rulesmod
from .kit import NoKit

VIEWS = Path("build/cells")


class UsageError(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    """argparse, but a bad command line is one line too (`serec CMD: ...`), not the usage text."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message} (see {self.prog} -h)\n")


def _rules_check(a) -> int:
    try:
        import yaml
        data = yaml.safe_load(Path(a.table).read_text())
    except Exception as e:  # unreadable or not YAML
        print(f"{a.table}: cannot read: {e}", file=sys.stderr)
        return 1
    errs = rulesmod.check_table(data)
    for e in errs:
        print(f"{a.table}: {e}", file=sys.stderr)
    if not errs:
        print(f"{a.table}: ok")
    return 1 if errs else 0


def _cells(a) -> int:
    from .cells import DRAW
    print(" ".join(DRAW))
    return 0


def _variant(a) -> str:
    """The cell --drive and --pload name (SPEC, Pins: iecrl_mux2_4_hvt), or the cell as given."""
    if a.drive is None and a.pload is None:
        return a.cell
    from .cells import BASES, variants
    if a.cell not in BASES:
        raise UsageError(f"--drive and --pload take an I-ECRL cell by its base name ({', '.join(BASES)}), "
                         f"not {a.cell!r}")
    drive = a.drive or 1
    if drive not in variants.DRIVES:
        raise UsageError(f"--drive {drive}: the drives are {', '.join(map(str, variants.DRIVES))}")
    pload = a.pload or "svt"
    if pload not in variants.PLOADS:
        raise UsageError(f"--pload {pload!r}: the P1/P2 options are {', '.join(variants.PLOADS)}")
    return variants.name(a.cell, drive, pload)


def _draw(a) -> int:
    from .signoff import flow
    r = rulesmod.load(a.table)
    cell = _variant(a)
    if a.sizes:
        from .sizing import read_sizes
        if cell != a.cell and (a.drive or 1) != 1:
            raise UsageError("--sizes sets an X1 cell's sizes; a drive's are the table's")
        # every size is checked against the cell's box before anything is drawn or written
        r = r.with_sizes(a.cell, read_sizes(Path(a.sizes)))
    cv = flow.draw(r, cell)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    # write into a scratch folder beside the target, then move: a failure leaves nothing behind
    with tempfile.TemporaryDirectory(dir=out, prefix=".draw_") as tmp:
        views = flow.write_views(cv, Path(tmp))
        for k, p in views.items():
            dst = out / p.name
            shutil.move(str(p), dst)
            print(f"{k}: {dst}")
    return 0


def _need(path: Path, what: str) -> Path:
    if not path.is_file():
        raise UsageError(f"no {what}: {path} (run serec draw first)")
    return path


def _pins(a) -> int:
    r = rulesmod.load(a.table)
    views = Path(a.views)
    lef_file = _need(Path(a.lef) if a.lef else views / f"{a.cell}.lef", f"LEF for {a.cell}")
    gds_file = _need(Path(a.gds) if a.gds else views / f"{a.cell}.gds", f"GDS for {a.cell}")
    macros = pinsmod.parse_lef(lef_file.read_text())
    if a.cell not in macros:
        raise UsageError(f"{lef_file}: no MACRO {a.cell}")
    try:
        shapes = pinsmod.gds_pin_shapes(r, gds_file, a.cell)
    except Exception as e:
        raise UsageError(f"{gds_file}: {e}") from e
    pts = pinsmod.access_points(r, macros[a.cell])
    for p, v in sorted(pts.items()):
        print(f"{p}: {len(v)} " + " ".join(f"({x / 1e3:.3f},{y / 1e3:.3f})" for x, y in v))
    bad = pinsmod.verdict(pts) + pinsmod.lef_off_shape(macros[a.cell], shapes)
    for b in bad:
        print(f"REJECT {b}", file=sys.stderr)
    return 1 if bad else 0


def _signoff(a) -> int:
    from .signoff import report
    r = rulesmod.load(a.table)
    # report.signoff refuses an unknown corner before it writes anything
    res = report.signoff(a.cell, Path(a.views), Path(a.out), r, [c for c in a.corners.split(",") if c])
    print(json.dumps(res["summary"]))
    print(f"{a.cell}: {'PASS' if res['ok'] else 'FAIL'}")
    return 0 if res["ok"] else 1


def _clocks(a) -> int:
    from .sim import clocking, clocks
    r = rulesmod.load(a.table)
    if not a.study:
        print(clocks.ascii_plot({n: r.clock(n) for n in r.clocks}), end="")
        return 0
    res = clocking.study(r, Path(a.work), jobs=a.jobs)
    out = Path(a.study)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(clocking.report(res, r))
    print(f"{out}: {len(res['rows'])} runs in {res['wall_s']:.0f} s")
    return 0


def _char(a) -> int:
    from .signoff import charflow
    r = rulesmod.load(a.table)
    corners = [c for c in a.corners.split(",") if c]
    for c in corners:
        r.corner(c)                      # an unknown corner fails before any run
    if a.group not in charflow.GROUPS:
        raise UsageError(f"unknown cell group {a.group!r} (serec char knows: {', '.join(charflow.GROUPS)})")
    res = charflow.run(r, corners, Path(a.work), Path(a.out), cells=charflow.GROUPS[a.group], jobs=a.jobs)
    for c, v in res.items():
        print(f"{v['liberty']}: {len(v['cells'])} cells, corner {c} done after {v['wall_s']:.0f} s")
    libs = [Path(a.out) / r.corner(c)["liberty"] for c in r.data["corners"]]
    if all(p.is_file() for p in libs):
        # the Verilog views take their delays from every corner's Liberty (min:typ:max)
        from .views.verilog import write_all
        for p in write_all(libs, Path(a.verilog), cells=charflow.GROUPS[a.group], rules=r):
            print(f"verilog: {p}")
    return 0


def _datasheet(a) -> int:
    from .views import datasheet as ds
    r = rulesmod.load(a.table)
    so = Path(a.signoff) if a.signoff else Path("build/signoff") / a.cell
    libs = {c: Path(a.lib) / r.corner(c)["liberty"] for c in r.data["corners"]}
    inp = ds.Inputs(a.cell, libs, so / f"{a.cell}.json", Path(a.energy), Path(a.gds) if a.gds else None)
    try:
        pdf, placed = ds.write(inp, r, Path(a.out))
    except ds.DatasheetError as e:
        raise UsageError(str(e)) from None
    print(f"{pdf}: one page, {len(placed)} figures")
    return 0


def _block(a) -> int:
    from .block import flow as block
    r = rulesmod.load(a.table)
    corners = [c for c in a.corners.split(",") if c]
    for c in corners:
        r.corner(c)                      # an unknown corner fails before any run
    from .block import route
    from .signoff import klayout_drc, magic, netgen, sta
    try:
        res = block.run(a.block, Path(a.out) / a.block, r, corners, jobs=a.jobs, table=Path(a.table),
                        folder=Path(a.dir) if a.dir else None)
    except (route.OpenRoadError, magic.MagicError, netgen.NetgenError, klayout_drc.DrcError, sta.StaError) as e:
        raise UsageError(f"{a.block}: {' '.join(str(e).split())}") from None
    rt = res["route"]
    logic = sum(n for c, n in rt["cells"].items() if c not in res["physical_cells"])
    print(f"route: {logic} cells and {sum(res['physical_cells'].values())} tap/fill, die {rt['die']} um, core "
          f"{rt['core']} um, utilisation {rt['utilisation']:.1%}, router violations per iteration "
          f"{rt['violations_per_iteration']}")
    print(f"drc: magic {sum(res['drc']['magic'].values())}, klayout {sum(res['drc']['klayout'].values())}; "
          f"lvs: {res['lvs']['final']}")
    for c, s in res["sta"].items():
        print(f"sta {c} (OpenRCX {s['openrcx']}): worst setup slack {s['setup_ns']} ns ({' -> '.join(s['paths']['max'])}), "
              f"hold {s['hold_ns']} ns ({' -> '.join(s['paths']['min'])})")
    for c, s in res["sim"].items():
        print(f"sim {c}: R+C extraction against the LVS extraction: {s['same_circuit']['final']}")
        print(f"sim {c}: {s['reads'] - 2 * len(s['failures'])} of {s['reads']} reads right, worst high "
              f"{s['worst_high']:.3f} V, worst low {s['worst_low'] * 1e3:.1f} mV, {s['energy']['total'] * 1e15:.2f} fJ a cycle")
    for f in res["failures"]:
        print(f"FAIL {f}", file=sys.stderr)
    print(f"{a.block}: {'PASS' if res['ok'] else 'FAIL'} ({Path(a.out) / a.block / (a.block + '.json')}, "
          f"{res['wall_s']['total']:.0f} s)")
    return 0 if res["ok"] else 1


def _size(a) -> int:
    from . import sizing
    r = rulesmod.load(a.table)
    corners = tuple(c for c in a.corners.split(",") if c)
    cost = tuple(t for t in a.cost.split(",") if t)
    start = sizing.read_sizes(Path(a.start)) if a.start else None
    freq = sizing.number("--freq", a.freq, float)
    iterations = sizing.number("--iterations", a.iterations, int) if a.iterations else sizing.loop_setting(r, "iterations")
    stall = sizing.number("--stall", a.stall, int) if a.stall else sizing.loop_setting(r, "stall")
    jobs = sizing.number("--jobs", a.jobs, int) if a.jobs else len(os.sched_getaffinity(0))
    sizes = sizing.check(r, a.cell, corners, freq, cost, a.pload, iterations, stall, start, jobs)
    drive = sizing.number("--drive", a.drive, int) if a.drive else 1
    if drive not in sizing.DRIVES:
        raise sizing.SizingError(f"--drive must be one of {', '.join(map(str, sizing.DRIVES))}, not {drive}")
    load = sizing.number("--load", a.load, float) * 1e-15 if a.load else drive * r.signoff("load_ff") * 1e-15
    if not (load > 0 and load < float("inf")):
        raise sizing.SizingError(f"--load must be a positive capacitance in fF, not {a.load!r}")
    o = sizing.Options(cell=a.cell, corners=corners, freq=freq, cost=cost, pload=a.pload, load=load, drive=drive,
                       iterations=iterations, stall=stall, jobs=jobs,
                       out=Path(a.out) if a.out else Path("build/size") / a.cell, start=sizes)
    res = sizing.run(r, o, echo=lambda line: print(line, flush=True))
    ch = res["chosen"]
    if ch is None:
        print(f"{a.cell}: no feasible iterate; nothing chosen", file=sys.stderr)
        return 1
    print(f"chosen: iterate {ch['iterate']} ({', '.join(f'{k} {ch[k]:g}' for k in sizing.KEYS)}): {o.out / 'chosen.yaml'}")
    if a.apply:
        sizing.apply(Path(a.table), a.cell, ch)
        print(f"applied to {a.table} cells.{a.cell}")
    return 0


def _on_views(p: argparse.ArgumentParser) -> argparse.ArgumentParser:
    """A command that reads a drawn cell's views."""
    p.add_argument("cell")
    p.add_argument("--views", default=str(VIEWS), help="folder of the drawn views (default build/cells)")
    return p


def main(argv=None) -> int:
    ap = Parser(prog="serec")
    ap.add_argument("--table", default=str(rulesmod.TABLE), help="rule table (default tech/sky130_16t.yaml)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    rc = sub.add_parser("rules").add_subparsers(dest="what", required=True).add_parser("check")
    rc.add_argument("table")
    rc.set_defaults(func=_rules_check)
    sub.add_parser("cells", help="names of the cells serec draws").set_defaults(func=_cells)
    d = sub.add_parser("draw")
    d.add_argument("cell")
    d.add_argument("--out", default=str(VIEWS))
    d.add_argument("--drive", type=int, help="1, 2 or 4 (X1 default): the drive variant, sizes from the table")
    d.add_argument("--pload", help="P1/P2: svt (pfet_01v8, default), hvt (pfet_01v8_hvt), ll (long L)")
    d.add_argument("--sizes", help="a YAML of device sizes (um; keys of the table's cells: entry) inside "
                   "the cell's size box (sizing: in the table); default the table's sizes")
    d.set_defaults(func=_draw)
    p = _on_views(sub.add_parser("pins"))
    p.add_argument("--lef", help="check this LEF instead of VIEWS/<cell>.lef")
    p.add_argument("--gds", help="the GDS the LEF pins must lie on (default VIEWS/<cell>.gds)")
    p.set_defaults(func=_pins)
    s = _on_views(sub.add_parser("signoff"))
    s.add_argument("--out", default="build/signoff")
    s.add_argument("--corners", default="tt,ss")
    s.set_defaults(func=_signoff)
    k = sub.add_parser("clocks", help="the table's power clocks as text; --study: the flip-flop clocking study")
    k.add_argument("--study", metavar="REPORT", help="run the study, write its report (e.g. reports/clocking.md)")
    k.add_argument("--work", default="build/clocking", help="one folder per ngspice run under it")
    k.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a core)")
    k.set_defaults(func=_clocks)
    ch = sub.add_parser("char", help="Liberty from ngspice runs on the extracted cells")
    ch.add_argument("group", help="core: the central cells (with tap and fill); more: the cells after them "
                    "(iecrl_or2, iecrl_mux2 and their variants, n2n2p_nand2); all: both")
    ch.add_argument("--corners", default="tt,ss")
    ch.add_argument("--out", default="lib", help="folder of the Liberty files (default lib)")
    ch.add_argument("--work", default="build/char", help="one folder per cell and corner under it")
    ch.add_argument("--jobs", type=int, help="cells at once (default: one a core)")
    ch.add_argument("--verilog", default="verilog", help="folder of the Verilog views, written once every "
                    "corner's Liberty is in --out (default verilog)")
    ch.set_defaults(func=_char)
    ds = sub.add_parser("datasheet", help="a one-page PDF of the cell: OUT/CELL.pdf")
    ds.add_argument("cell")
    ds.add_argument("--out", default="build/datasheets")
    ds.add_argument("--lib", default="lib", help="folder of the corners' Liberty files (default lib)")
    ds.add_argument("--signoff", help="folder holding CELL.json of serec signoff (default build/signoff/CELL)")
    ds.add_argument("--energy", default="reports/energy.md", help="the energy report (default reports/energy.md)")
    ds.add_argument("--gds", help="the cell's GDS (default: the cell drawn afresh)")
    ds.set_defaults(func=_datasheet)
    bl = sub.add_parser("block", help="place and route a block of blocks/ in OpenROAD, then sign it off")
    bl.add_argument("block", help="the block's name: a folder of blocks/ (demo3ff, allcells) or of --dir")
    bl.add_argument("--dir", help="the block's folder (default blocks/BLOCK): BLOCK.v, config.yaml, stimulus.yaml")
    bl.add_argument("--out", default="build/block", help="run folder: OUT/BLOCK (default build/block)")
    bl.add_argument("--corners", default="tt,ss")
    bl.add_argument("--jobs", type=int, help="sign-off steps at once (default: one a core)")
    bl.set_defaults(func=_block)
    sz = sub.add_parser("size", help="the sizing loop: draw, sign off, extract, simulate, adjust W and L")
    sz.add_argument("cell")
    sz.add_argument("--corners", default="tt,ss")
    sz.add_argument("--freq", default="20e6", help="power-clock frequency, Hz (default 20e6)")
    sz.add_argument("--cost", default="energy,delay,area,access", help="cost terms, comma-separated")
    sz.add_argument("--pload", default="svt", help="P1/P2: svt (pfet_01v8), ll (long L), hvt")
    sz.add_argument("--drive", help="1, 2 or 4: the drive the sizes are for (its rated load, drive x "
                    "signoff.load_ff, and its drivers in the driven bench); default 1")
    sz.add_argument("--load", help="fF on each output (default the rated load, drive x signoff.load_ff)")
    sz.add_argument("--iterations", help="iterate budget, a count (default: the table's sizing.loop)")
    sz.add_argument("--stall", help="stop after this many iterates in a row add nothing to the front")
    sz.add_argument("--start", help="a sizes YAML to start from (default: the table's sizes)")
    sz.add_argument("--jobs", help="iterates at once (default: one a core)")
    sz.add_argument("--out", help="run folder (default build/size/CELL)")
    sz.add_argument("--apply", action="store_true", help="write the chosen sizes into the table")
    sz.set_defaults(func=_size)
    a = ap.parse_args(argv)
    from .cells.generator import NoLayout
    from .signoff.flow import SignoffInputError
    from .sizing import SizingError
    try:
        return a.func(a)
    except NoKit as e:
        print(str(e), file=sys.stderr)
        return 2
    except (rulesmod.RuleError, SignoffInputError, UsageError, NoLayout, SizingError) as e:
        print(f"serec: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
