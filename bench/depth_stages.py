#!/usr/bin/env python3
"""What each cut of the depth model's pessimism does: OpenSTA on every depth chain at its limit, one
past and one less, with the Liberty of each stage of the model, counted by cause.

    python3 bench/depth_stages.py --char-work build/char --before-rev df2cbf9 \
        --data-no5 DATA_WITHOUT_5FF.yaml --work build/depth_stages --out build/depth_stages.md

Stages, each a Liberty written from the same characterization figures (the JSON files `serec char
all --work DIR` keeps; serec.signoff.charflow.kept) and the same planted chains:
- before: the Liberty and lib/depth.yaml of --before-rev, as committed there (the through arcs
  written at char.loads_ff, the points at their total load read off a line between them);
- points: the table's loads at each measured point's total load (load + the next gate's pin) and
  char.loads_ff, each valued at the measured points alone and linear between them (this script's
  arc_at_points: the late term and a point with no depth act only at the points);
- steps: serec.views.depth as it is (arc_at: the late term and the full period stepping STEP_FF
  from the sign-off point and from a point with no depth), on the data without the 5 fF chains;
- 5 fF: the same with lib/depth.yaml (the 5 fF chains measured: the light columns no longer take
  the 10 fF lag).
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


def arc_at_points(pts, so, x, peak, period):
    """The through arc with the late term and a point with no depth valued at the measured points
    alone and read off the line between two points (the 'points' stage)."""
    def at(pt):
        if pt[4]:
            return period
        w_so = next(q[3] for q in pts if q[1] == so)
        return pt[2] if pt[1] == so or pt[3] >= w_so else max(pt[2], peak - pt[3])
    if x <= pts[0][0]:
        return at(pts[0])
    hi = next((n for n, pt in enumerate(pts) if pt[0] > x), len(pts) - 1)
    a, b = pts[max(hi - 1, 0)], pts[hi]
    return at(a) + (at(b) - at(a)) * (x - a[0]) / (b[0] - a[0])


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
    # points: this script's arc_at_points in the model
    keep = model.arc_at
    model.arc_at = arc_at_points
    try:
        charflow.write(r, corners, figs, a.work / "points" / "lib", cells, dep_no5)
    finally:
        model.arc_at = keep
    res["points"] = stage(r, "points", a.work / "points" / "lib", dep5, a.work, a.jobs)
    charflow.write(r, corners, figs, a.work / "steps" / "lib", cells, dep_no5)
    res["steps"] = stage(r, "steps", a.work / "steps" / "lib", dep5, a.work, a.jobs)
    charflow.write(r, corners, figs, a.work / "5ff" / "lib", cells, dep5)
    res["5 fF"] = stage(r, "5ff", a.work / "5ff" / "lib", dep5, a.work, a.jobs)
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
