#!/usr/bin/env python3
"""Core-seconds of `serec char` per cell and corner, at this tree or at a git revision.

    python3 bench/char_cost.py [--rev REV] [--corners tt,ss] [--jobs N] [--out CSV] CELL ...

Each (cell, corner) is characterized by its own Python process (serec.signoff.flow.characterize,
the function `serec char` runs for it), whose CPU time and that of everything it started (ngspice,
Magic) is read from the kernel when it ends (os.wait4): user + sys seconds, whatever else the
machine is doing. At --rev the code is that revision's, checked out into a scratch worktree (its
characterize draws the cell at every corner); at this tree the cell is drawn once, that drawing's
seconds printed on its own row (corner "draw"), and each corner's run starts from it, as
`serec char` does. Several cells and corners run at once with --jobs (one thread each).
"""
from __future__ import annotations

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent

RUN = """
import sys
from pathlib import Path
from serec.rules import load
from serec.signoff import flow
cell, corner, work, gds = sys.argv[1:5]
r = load()
if corner == "draw":
    flow.drawn(flow.draw(r, cell), Path(work))
elif gds == "-":
    flow.characterize(cell, corner, r, Path(work))
else:
    flow.characterize(cell, corner, r, Path(work), gds=Path(gds))
"""


def cpu_seconds(tree: Path, args: list[str], cwd: Path) -> float:
    """User + sys seconds of one process and its waited-for children."""
    cwd.mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "PYTHONPATH": str(tree), "OMP_NUM_THREADS": "1"}
    p = subprocess.Popen([sys.executable, "-c", RUN, *args], cwd=tree, env=env,
                         stdout=subprocess.DEVNULL, stderr=open(cwd / "stderr.txt", "w"))
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    if p.returncode:
        raise RuntimeError(f"{args[:2]} failed ({p.returncode}): see {cwd / 'stderr.txt'}")
    return ru.ru_utime + ru.ru_stime


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--rev", help="a git revision to measure instead of this tree")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--out", help="also write the rows to this CSV")
    a = ap.parse_args()
    corners = [c for c in a.corners.split(",") if c]
    work = Path(tempfile.mkdtemp(prefix="char_cost_"))
    tree = REPO
    if a.rev:
        tree = work / "tree"
        subprocess.run(["git", "-C", str(REPO), "worktree", "add", "--detach", str(tree), a.rev], check=True,
                       capture_output=True)
    try:
        rows = []
        if a.rev:
            jobs = [(c, k, "-") for c in a.cells for k in corners]
        else:
            with ThreadPoolExecutor(a.jobs) as ex:
                draws = dict(zip(a.cells, ex.map(lambda c: cpu_seconds(tree, [c, "draw", str(work / c / "draw"), "-"],
                                                                     work / c / "draw"), a.cells)))
            rows += [(c, "draw", s) for c, s in draws.items()]
            jobs = [(c, k, str(work / c / "draw" / f"{c}.gds")) for c in a.cells for k in corners]
        with ThreadPoolExecutor(a.jobs) as ex:
            secs = list(ex.map(lambda j: cpu_seconds(tree, [j[0], j[1], str(work / j[0] / j[1]), j[2]],
                                                     work / j[0] / j[1]), jobs))
        rows += [(c, k, s) for (c, k, _), s in zip(jobs, secs)]
        label = a.rev or "this tree"
        print(f"core-seconds of serec char ({label}), user + sys of each run and its children")
        print("| cell | corner | core-s |\n|---|---|---|")
        for c, k, s in rows:
            print(f"| {c} | {k} | {s:.1f} |")
        print(f"| all | | {sum(s for *_, s in rows):.1f} |")
        if a.out:
            with open(a.out, "w", newline="") as f:
                w = csv.writer(f)
                w.writerow(["rev", "cell", "corner", "core_s"])
                w.writerows([(label, c, k, f"{s:.1f}") for c, k, s in rows])
    finally:
        if a.rev:
            subprocess.run(["git", "-C", str(REPO), "worktree", "remove", "--force", str(tree)], capture_output=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
