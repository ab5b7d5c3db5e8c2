#!/usr/bin/env python3
"""What each cut of the depth model's pessimism does: OpenSTA on every depth chain at its limit, one
past and one less, with the Liberty of each stage of the model, counted by cause.

    python3 bench/depth_stages.py --char-work build/char --before-rev df2cbf9 \
        --data-no5 DATA_WITHOUT_5FF.yaml --work build/depth_stages --out build/depth_stages.md

Stages, each a Liberty written from the same characterization figures (the JSON files `serec char
all --work DIR` keeps; serec.signoff.charflow.kept) and timed on the same planted chains:
- before: the Liberty of --before-rev as committed there (the through arcs written at
  char.loads_ff, the points at their total load read off a line between them, so a heavier
  load's late term bends the segment down to the sign-off point's total);
- points: serec.views.depth as it is, on the data without the 5 fF chains (--data-no5): each
  through arc's table has its own loads, each measured point's total load (the load plus the next
  gate's pin) and char.loads_ff, so the sign-off point's total is a breakpoint: below it nothing
  late is interpolated, and a chain there meets exactly its lag;
- 5 fF: the same with lib/depth.yaml (the 5 fF chains measured: the light loads no longer take
  the 10 fF lag);
- steps (measured, not taken): the late term and a point with no depth holding from STEP_FF past
  the points (this script's arc_at_steps), on lib/depth.yaml: a reader whose pin is heavier than
  the chain's own next pin then takes the whole late term at once.
Each stage is timed with SPEC's SDC, without the corner's derate and without the clock uncertainty
(analyses), and counted by serec.signoff.depth_report.counts. The output is a Markdown section for
`python3 -m serec.depth report --stages`.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from serec.rules import head_commit, load  # noqa: E402
from serec.signoff import charflow  # noqa: E402
from serec.signoff.depth_report import CAUSES, counts  # noqa: E402
from serec.signoff.depth_sta import sta_all  # noqa: E402
from serec.views import depth as model  # noqa: E402


STEP_FF = 0.01


def arc_at_steps(pts, so, x, peak, period):
    """The 'steps' stage: the late term (peak less the window) and one period beside a point with
    no depth hold from STEP_FF past the points; at the points themselves the model's values."""
    exact = next((pt for pt in pts if abs(pt[0] - x) < 1e-6), None)
    if exact is not None:
        return model.point_value(pts, so, exact, peak, period)
    if x < pts[0][0]:
        return model.point_value(pts, so, pts[0], peak, period)
    hi = next((n for n, pt in enumerate(pts) if pt[0] > x), len(pts) - 1)
    a, b = pts[max(hi - 1, 0)], pts[hi]
    if a[4] or b[4]:
        return period
    t = (x - a[0]) / (b[0] - a[0])
    lag, win = a[2] + t * (b[2] - a[2]), a[3] + t * (b[3] - a[3])
    w_so = next(q[3] for q in pts if q[1] == so)
    return lag if win >= w_so else max(lag, peak - win)


def arcs_steps(dep, cell, corner, pin, cap_ff, peak_ns):
    """model.arcs_ns with STEP_FF either side of every point among the table's loads."""
    loads, _ = keep_arcs(dep, cell, corner, pin, cap_ff, peak_ns)
    pts = model._points(dep, cell, corner, pin, cap_ff)
    xs = sorted({round(x, 9) for x in loads} | {round(pt[0] + d, 9) for row in pts for pt in row
                                                for d in (-STEP_FF, STEP_FF) if pt[0] + d > 0})
    so = dep["signoff_load_ff"]
    return xs, [[round(arc_at_steps(row, so, x, peak_ns[i], round(1e3 / f, 4)), 4) for x in xs]
                for i, (f, row) in enumerate(zip(dep["freqs_mhz"], pts))]


keep_arcs = model.arcs_ns


def _git_show(rev: str, path: str, to: Path) -> Path:
    to.parent.mkdir(parents=True, exist_ok=True)
    to.write_text(subprocess.run(["git", "show", f"{rev}:{path}"], cwd=REPO, check=True, capture_output=True,
                                 text=True).stdout)
    return to


def stage(r, name: str, lib_dir: Path, dep_planted: dict, work: Path, jobs: int) -> dict:
    print(f"depth stages: {name}: STA", flush=True)
    t = sta_all(r, dep_planted, lib_dir, work / name, jobs=jobs)
    plain = sta_all(r, dep_planted, lib_dir, work / name, corners=["ss"], jobs=jobs, derate=False)
    nounc = sta_all(r, dep_planted, lib_dir, work / name, jobs=jobs, uncertainty=False)
    return counts(t, plain, nounc)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--char-work", type=Path, required=True)
    ap.add_argument("--before-rev", required=True)
    ap.add_argument("--data-no5", type=Path, required=True, help="lib/depth.yaml without the 5 fF chains")
    ap.add_argument("--work", type=Path, default=Path("build/depth_stages"))
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    r = load()
    cells = charflow.GROUPS["all"]
    corners = ["tt", "ss"]
    figs = charflow.kept(a.char_work, corners, cells)
    dep5 = model.load_data(r)
    dep_no5 = model.load_data(r, a.data_no5)
    res = {}
    # before: the committed files of --before-rev
    before = a.work / "before" / "lib"
    for k in corners:
        _git_show(a.before_rev, f"lib/{r.corner(k)['liberty']}", before / r.corner(k)["liberty"])
    res["before"] = stage(r, "before", before, dep5, a.work, a.jobs)
    charflow.write(r, corners, figs, a.work / "points" / "lib", cells, dep_no5)
    res["points"] = stage(r, "points", a.work / "points" / "lib", dep5, a.work, a.jobs)
    charflow.write(r, corners, figs, a.work / "5ff" / "lib", cells, dep5)
    res["5 fF"] = stage(r, "5ff", a.work / "5ff" / "lib", dep5, a.work, a.jobs)
    model.arcs_ns = arcs_steps
    try:
        charflow.write(r, corners, figs, a.work / "steps" / "lib", cells, dep5)
    finally:
        model.arcs_ns = keep_arcs
    res["steps (not taken)"] = stage(r, "steps", a.work / "steps" / "lib", dep5, a.work, a.jobs)
    L = ["## The cuts of the model's pessimism, one at a time", "",
         f"`python3 bench/depth_stages.py --before-rev {a.before_rev} ...` at commit {head_commit()}: each stage's "
         "Liberty written from the same characterization figures, STA on the same planted chains (bench/"
         "depth_stages.py says what each stage is). Counts as in the table above; the causes are of the limit "
         "fails.", "",
         "| stage | corner | past: STA meets | limit: STA fails | " + " | ".join(CAUSES) + " | less: STA fails |",
         "|---|---|---|---|" + "---|" * len(CAUSES) + "---|"]
    for s, c in res.items():
        for k in corners:
            x = c[k]
            L.append(f"| {s} | {k} | {x['past_pass']} of {x['past']} | {x['limit_fail']} of {x['limit']} | "
                     + " | ".join(str(x[y]) for y in CAUSES) + f" | {x['less_fail']} of {x['less']} |")
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text("\n".join(L) + "\n")
    print(a.out.read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
