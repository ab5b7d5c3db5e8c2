"""What the depth data's extractions were made from: each cell's drawing and each corner's
extraction setup (lib/depth_sources.yaml), and the check that today's are the same.

Magic does not write one drawing's R+C extraction as the same file twice: from run to run it
numbers a net's pieces otherwise (n2n2p_nand2 at tt: VGND.t3 in one file where another has VGND.t1,
the devices in another order) and a capacitance's last printed digit can move (iecrl_dff at tt:
C39 0.36183f in 5 of 16 runs, 0.36184f in 11); which file comes out follows the process's
surroundings, not the drawing. So the data's extraction digests (serec.sim.depth: extractions, each
run's x) name what each run simulated, and a later extraction of the same drawing need not match
them. This file holds instead what an extraction is a function of, each exactly:
- drawings.<cell>: the digest of the cell's GDS as drawn, its shapes and labels (drawing_digest;
  not the file's bytes: gdstk writes the time into it);
- setup.<corner>: the digest of the extraction's setup (setup_digest): Magic's version, the kit's
  Magic tech file and startup file, serec's extraction script, the Python that turns Magic's
  output into the .pex.spice (magic.extract_pex and magic.canonical), and the corner's extraction
  style;
- extractions: the data's extraction digests these were recorded against.
`python3 -m serec.depth sources` writes it only where every extraction digest of the data is
reproduced: each cell drawn now and extracted in a process of its own, again while it is not the
data's file (serec.sim.depth.fresh_extractions); so each drawing recorded is one the data's
extraction came from. stale_sources() names each cell whose drawing, and each corner whose setup,
is not the one recorded, and a data whose extraction digests are not the ones the file was
recorded against (the chains measured again: run the command again)."""
from __future__ import annotations

import hashlib
import inspect
import json
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import yaml

from . import depth

DIGEST = depth.DIGEST
SOURCES = "depth_sources.yaml"


def _sha(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:DIGEST]


def drawing_digest(gds: Path) -> str:
    """sha256 (first DIGEST hex digits) of a GDS's shapes and labels, each cell's, in one order:
    (cell, layer, datatype, points) of every polygon, (cell, layer, texttype, text, origin) of
    every label, sorted."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    items = []
    for c in lib.cells:
        for p in c.polygons:
            pts = sorted((round(float(x), 4), round(float(y), 4)) for x, y in p.points)
            items.append(["p", c.name, p.layer, p.datatype, pts])
        for lb in c.labels:
            items.append(["l", c.name, lb.layer, lb.texttype, lb.text,
                          [round(float(lb.origin[0]), 4), round(float(lb.origin[1]), 4)]])
    items.sort(key=lambda x: json.dumps(x))
    return _sha(json.dumps(items))


def magic_version() -> str:
    """`magic --version`'s line (RuntimeError when Magic does not answer with one)."""
    from ..kit import tool
    out = subprocess.run([tool("magic"), "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [ln.strip() for ln in out.stdout.splitlines() if ln.strip()]
    if out.returncode != 0 or len(lines) != 1:
        raise RuntimeError(f"magic --version: exit {out.returncode}, {out.stdout!r}: no version line")
    return lines[0]


def setup_parts(r, corner: str) -> dict:
    """What an R+C extraction at `corner` is made with, besides the drawing: name -> its text's or
    file's digest (the style and Magic's version as they are)."""
    from ..kit import tech_file
    from ..signoff import magic
    return {"magic": magic_version(),
            "tech": depth.file_digest(tech_file("libs.tech", "magic", "sky130A.tech")),
            "magicrc": depth.file_digest(tech_file("libs.tech", "magic", "sky130A.magicrc")),
            "script": depth.file_digest(magic.HERE / "magic_extract_pex.tcl"),
            "python": _sha(inspect.getsource(magic.extract_pex) + inspect.getsource(magic.canonical)),
            "style": r.corner(corner)["magic_ext"]}


def setup_digest(r, corner: str) -> str:
    return _sha(json.dumps(setup_parts(r, corner), sort_keys=True))


def _draw_one(args):
    from ..rules import load
    from ..signoff import flow
    table, cell, folder = args
    r = load(table) if table else load()
    return drawing_digest(flow.drawn(flow.draw(r, cell), Path(folder)).gds)


def now(r, cells, corners, work: Path, table=None, jobs: int | None = None) -> dict:
    """{'drawings': cell -> drawing_digest of the cell drawn now (work/<cell>, each in a process
    of its own), 'setup': corner -> setup_digest}."""
    from . import ngspice
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores(), max_tasks_per_child=1) as ex:
        dg = list(ex.map(_draw_one, [(None if table is None else str(table), c, str(Path(work) / c)) for c in cells]))
    return {"drawings": dict(zip(cells, dg)), "setup": {k: setup_digest(r, k) for k in corners}}


def text(dep: dict, got: dict) -> str:
    """lib/depth_sources.yaml's text: now()'s digests and the data's extraction digests."""
    cells, corners = depth.judged(dep)
    doc = {"drawings": {c: got["drawings"][c] for c in cells},
           "setup": {k: got["setup"][k] for k in corners},
           "extractions": {k: dict(sorted((c, sorted(v)) for (c, kk), v in depth.recorded(dep).items() if kk == k))
                           for k in corners}}
    head = ("# What lib/depth.yaml's extractions were made from: written by `python3 -m serec.depth sources`\n"
            "# (serec/sim/depth_sources.py, which says why an extraction's own digest cannot be matched later);\n"
            "# do not edit. drawings.<cell>: the digest of its GDS's shapes and labels; setup.<corner>: of Magic's\n"
            "# version, the kit's Magic tech and startup files, serec's extraction script and the Python that\n"
            "# cleans its output, and the corner's style; extractions: the data's digests these were recorded\n"
            "# against, each reproduced from these drawings when the file was written.\n")
    return head + yaml.safe_dump(doc, sort_keys=False, default_flow_style=False, width=200)


def load(path: Path) -> dict:
    """The sources file read back; ValueError naming the file where it is missing or not one."""
    path = Path(path)
    try:
        doc = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise ValueError(f"{path}: cannot be read: {' '.join(str(e).split())}")
    if not isinstance(doc, dict) or not all(isinstance(doc.get(k), dict) for k in ("drawings", "setup", "extractions")):
        raise ValueError(f"{path}: not a depth sources file (drawings, setup and extractions, each a mapping)")
    return doc


def stale_sources(dep: dict, src: dict, got: dict) -> list[str]:
    """One line for each cell whose drawing now (got: now()) is not the one src records, each
    corner whose setup is not, each cell or corner of the data src has no record of, and each
    cell and corner whose extraction digests in the data are not the ones src was recorded against.
    [] where all match."""
    cells, corners = depth.judged(dep)
    out = []
    for c in cells:
        was, is_ = (src.get("drawings") or {}).get(c), got["drawings"].get(c)
        if was is None or was != is_:
            out.append(f"{c}: drawn as {is_ or 'nothing'}, the data's extractions came from {was or 'no recorded drawing'}")
    for k in corners:
        was, is_ = (src.get("setup") or {}).get(k), got["setup"].get(k)
        if was is None or was != is_:
            out.append(f"{k}: extraction setup {is_ or 'unknown'}, the data's extractions were made with "
                       f"{was or 'no recorded setup'}")
    rec = depth.recorded(dep)
    for k in corners:
        for c in cells:
            want = sorted(str(d) for d in rec.get((c, k), {None}))
            have = sorted(str(d) for d in ((src.get("extractions") or {}).get(k) or {}).get(c) or [])
            if want != have:
                out.append(f"{c} {k}: the data's extraction digests {', '.join(want)}, the sources file was "
                           f"recorded against {', '.join(have) or 'none'}")
    return out
