"""`serec char`: every central cell characterized at a corner, cells in parallel (one ngspice
session each, one thread), then the corner's Liberty file written from their figures.

The figures of each cell are kept as JSON beside its session (build/char/<corner>/<cell>.json):
the Liberty is written from them, and the tests compare a fresh run with the committed file.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from ..rules import TABLE, Rules, load
from ..sim import ngspice
from ..views import liberty
from . import flow


def _one(args) -> dict:
    cell, corner, table, work = args
    fig = flow.characterize(cell, corner, load(table), Path(work))
    (Path(work) / f"{cell}.json").write_text(json.dumps(fig, indent=1))
    return fig


def run(r: Rules, corners, work: Path, out: Path, cells=flow.CHAR_CORE, jobs: int | None = None,
        table: Path = TABLE) -> dict[str, dict]:
    """Characterize `cells` at every corner, all (cell, corner) pairs in parallel, slowest cells
    first; write out/<each corner's liberty file>. Per corner: its file, cells, figures and the
    wall time until its last cell was done."""
    corners = [r.corner(c) for c in corners]          # an unknown corner fails before any run
    work = Path(work).resolve()
    t0 = time.time()
    args = [(cell, c["name"], str(table), str(work / c["name"])) for cell in cells for c in corners]
    for a in args:
        Path(a[3]).mkdir(parents=True, exist_ok=True)
    done: dict[str, float] = {}
    figs: dict[tuple[str, str], dict] = {}
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores()) as ex:
        futs = {ex.submit(_one, a): a for a in args}
        for f in as_completed(futs):
            cell, corner = futs[f][:2]
            figs[(cell, corner)] = f.result()
            done[corner] = time.time() - t0
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    res = {}
    for c in corners:
        lib = out / c["liberty"]
        cf = [figs[(cell, c["name"])] for cell in cells]
        lib.write_text(liberty.library(c, cf, r))
        res[c["name"]] = {"liberty": lib, "cells": list(cells), "wall_s": done[c["name"]], "figs": cf}
    return res
