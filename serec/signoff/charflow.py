"""`serec char`: cells characterized at each corner, then each corner's Liberty file written from
their figures and the chains' (lib/depth.yaml, serec.sim.depth: through arcs and setups). Each
cell is drawn once for every corner; every (cell, corner) is one ngspice session in its own
folder, one thread, in parallel, slowest first (a run starts as soon as its drawing is there).

The figures of each cell are kept as JSON beside its session (<work>/<corner>/<cell>.json): the
Liberty is written from them, and the tests compare a fresh run with the committed file.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from ..cells import MORE, TOPOLOGIES
from ..rules import TABLE, Rules, load
from ..sim import ngspice
from ..views import depth
from ..views import liberty
from . import flow

# `serec char GROUP`: the central cells with devices and the physical ones; the issue-14 cells
GROUPS = {"core": (*flow.CHAR_CORE, *flow.CHAR_PHYSICAL), "more": tuple(MORE)}
GROUPS["all"] = GROUPS["core"] + GROUPS["more"]


def _draw(args) -> str:
    cell, table, work = args
    t0 = time.time()
    r = load(table)
    return str(flow.drawn(flow.draw(r, cell), Path(work)).gds), time.time() - t0


def _one(args) -> dict:
    cell, corner, table, work, gds, net = args
    t0 = time.time()
    Path(work).mkdir(parents=True, exist_ok=True)
    fig = flow.characterize(cell, corner, load(table), Path(work), gds=gds and Path(gds), net=net and Path(net))
    (Path(work) / f"{cell}.json").write_text(json.dumps(fig, indent=1))
    # one thread a run, one run a core: its wall time is its core-seconds (bench/char_cost.py)
    return {**fig, "seconds": time.time() - t0}


def _cost(cell: str) -> int:
    """Rough order of a cell's run: its vectors times its inputs (slowest first)."""
    topo = TOPOLOGIES[cell]
    return (2 ** len(topo.true_inputs)) * (1 + len(topo.true_inputs)) if topo.devices else 0


def run(r: Rules, corners, work: Path, out: Path, cells=GROUPS["core"], jobs: int | None = None,
        table: Path = TABLE, given: dict | None = None) -> dict[str, dict]:
    """Characterize `cells` at every corner; write out/<each corner's liberty file> with them in
    the order given. `given`: cell -> {"gds": its drawing, "nets": {corner: its R+C extraction}}
    made already (a test's sign-off run): those are not drawn or extracted again. Per corner: its
    file, cells, figures and the wall time until its last cell was done."""
    corners = [r.corner(c) for c in corners]          # an unknown corner fails before any run
    names = [c["name"] for c in corners]
    work = Path(work).resolve()
    given = given or {}
    t0 = time.time()
    gds = {c: str(v["gds"]) for c, v in given.items() if c in cells and v.get("gds")}
    nets = {(c, k): str(n) for c, v in given.items() if c in cells for k, n in v.get("nets", {}).items()}
    drawn_s: dict[str, float] = {}
    done: dict[str, float] = {}
    figs: dict[tuple[str, str], dict] = {}
    started: set = set()
    dep = depth.load_data(r)                           # before any run: a missing file is one line
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores()) as ex:
        pending = {}

        def submit(fn, a, what):
            pending[ex.submit(fn, a)] = what

        for c in sorted((c for c in cells if c not in gds), key=lambda c: -_cost(c)):
            submit(_draw, (c, str(table), str(work / "cells" / c)), ("draw", c))

        def ready():
            """Start every (cell, corner) run whose drawing is there, the costliest first."""
            for c in sorted(cells, key=lambda c: -_cost(c)):
                for k in names:
                    if (c, k) in started or c not in gds:
                        continue
                    started.add((c, k))
                    submit(_one, (c, k, str(table), str(work / k), gds[c], nets.get((c, k))), ("char", (c, k)))

        ready()
        while pending:
            fin, _ = wait(pending, return_when=FIRST_COMPLETED)
            for f in fin:
                what, key = pending.pop(f)
                if what == "draw":
                    gds[key], drawn_s[key] = f.result()
                else:
                    figs[key] = f.result()
                    done[key[1]] = time.time() - t0
            ready()
    res = write(r, names, figs, out, cells, dep)
    for c in names:
        res[c].update({"wall_s": done.get(c, 0.0), "draw_s": drawn_s})
    return res


def write(r: Rules, corners, figs: dict, out: Path, cells, dep: dict) -> dict[str, dict]:
    """Each corner's Liberty file in `out` from the cells' figures (cell, corner) -> figures with
    the chains' of `dep` added (serec.views.depth.into_figures). Per corner: its file, cells and
    figures."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    res = {}
    for k in corners:
        c = r.corner(k)
        lib = out / c["liberty"]
        cf = [depth.into_figures(figs[(cell, k)], dep, r) for cell in cells]
        lib.write_text(liberty.library(c, cf, r, dep))
        res[k] = {"liberty": lib, "cells": list(cells), "figs": cf}
    return res


def kept(work: Path, corners, cells) -> dict:
    """(cell, corner) -> the figures a run of `run` kept in `work` (<work>/<corner>/<cell>.json);
    a missing or unreadable one is a RuntimeError naming it."""
    figs = {}
    for k in corners:
        for cell in cells:
            f = Path(work) / k / f"{cell}.json"
            try:
                figs[(cell, k)] = json.loads(f.read_text())
            except (OSError, ValueError) as e:
                raise RuntimeError(f"{f}: no figures kept ({e.__class__.__name__})") from None
    return figs
