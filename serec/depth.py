"""Depth on one ramp, the command line: `python3 -m serec.depth measure` simulates the chains
(serec.sim.depth) and writes lib/depth.yaml; `python3 -m serec.depth report FILE` runs OpenSTA on
them (serec.signoff.depth_sta) and writes the report (serec.signoff.depth_report)."""
from __future__ import annotations

import argparse
from pathlib import Path

from .sim.depth import run_all, run_flops, data
from .signoff.depth_report import report
from .signoff.depth_sta import sta_all
from .views.depth import load_data


def main(argv=None) -> int:
    from .rules import REPO, head_commit, load
    ap = argparse.ArgumentParser(prog="python3 -m serec.depth", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    m = sub.add_parser("measure", help="simulate every chain at every corner, frequency and load; write lib/depth.yaml")
    m.add_argument("--work", type=Path, default=Path("build/depth"))
    m.add_argument("--data", type=Path, default=REPO / "lib" / "depth.yaml")
    m.add_argument("--jobs", type=int)
    m.add_argument("--loads", help="loads (fF) to measure, comma-separated (default char.loads_ff); "
                   "the others are null in the data")
    rp = sub.add_parser("report", help="STA on every chain at its depth and one past; write the report")
    rp.add_argument("report", type=Path)
    rp.add_argument("--work", type=Path, default=Path("build/depth"))
    rp.add_argument("--data", type=Path, default=REPO / "lib" / "depth.yaml")
    rp.add_argument("--lib-dir", type=Path, default=REPO / "lib")
    rp.add_argument("--jobs", type=int)
    rp.add_argument("--stages", type=Path, help="a section of the fixes' counts (bench/depth_stages.py) to include")
    a = ap.parse_args(argv)
    r = load()
    if a.cmd == "measure":
        a.data.parent.mkdir(parents=True, exist_ok=True)
        if a.data.exists() and not a.data.is_file():
            raise SystemExit(f"python3 -m serec.depth: {a.data} is not a file")
        loads = [float(x) if "." in x else int(x) for x in a.loads.split(",")] if a.loads else r.char("loads_ff")
        bad = [x for x in loads if x not in r.char("loads_ff")] + \
            ([] if r.signoff("load_ff") in loads else [f"the sign-off load {r.signoff('load_ff')} is missing"])
        if bad:
            raise SystemExit(f"python3 -m serec.depth: --loads {a.loads}: {bad[0]} is not one of char.loads_ff "
                             f"{r.char('loads_ff')}" if not isinstance(bad[0], str) else f"python3 -m serec.depth: {bad[0]}")
        res = run_all(r, a.work, loads_ff=loads, jobs=a.jobs)
        fl = run_flops(r, a.work, jobs=a.jobs)
        a.data.write_text(data(r, res, fl, head_commit()))
        print(f"wrote {a.data}")
        return 0
    dep = load_data(r, a.data)
    timing = sta_all(r, dep, a.lib_dir, a.work, jobs=a.jobs)
    derated = [k for k in ("tt", "ss") if r.corner(k)["derate"] != "none"]
    plain = sta_all(r, dep, a.lib_dir, a.work, corners=derated, jobs=a.jobs, derate=False) if derated else {}
    nounc = sta_all(r, dep, a.lib_dir, a.work, jobs=a.jobs, uncertainty=False)
    stages = a.stages.read_text() if a.stages else ""
    a.report.write_text(report(r, dep, timing, head_commit(), plain, nounc, stages))
    print(a.report.read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
