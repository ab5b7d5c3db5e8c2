"""Depth on one ramp, the command line: `python3 -m serec.depth measure` simulates the chains
(serec.sim.depth) and writes lib/depth.yaml; `python3 -m serec.depth report FILE` runs OpenSTA on
them (serec.signoff.depth_sta) and writes the report (serec.signoff.depth_report).

The data's provenance: `measure --merge` measures the loads given and keeps the others from the
data; `adopt` writes key files for the runs of a work folder made by code that wrote none (so
`measure` takes them); `provenance` rebuilds it for runs whose folders were not kept; `stale` names
the cells whose extraction in a work folder (or, with --fresh, drawn and extracted anew) no longer
matches the data; `sources` records the drawings and the extraction setup the data's
extractions came from (lib/depth_sources.yaml: serec/sim/depth_sources.py says why)."""
from __future__ import annotations

import argparse
from pathlib import Path

from .sim.depth import run_all, run_flops, data
from .sim import depth as simdepth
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
                   "the others are null in the data, or kept from it with --merge")
    m.add_argument("--merge", action="store_true",
                   help="keep every load not measured now from the --data file, figures and provenance; the "
                   "flip-flop windows (at the sign-off load) are kept too unless the sign-off load is measured")
    m.add_argument("--flops", action="store_true", help="with --merge: run the flip-flop windows again all the same")
    ad = sub.add_parser("adopt", help="key files for the chain runs of a work folder made by code that wrote none")
    ad.add_argument("--work", type=Path, default=Path("build/depth"))
    ad.add_argument("--loads", required=True, help="loads (fF) of the runs, comma-separated")
    ad.add_argument("--commit", required=True, help="the commit whose code made the runs")
    pv = sub.add_parser("provenance", help="rebuild the provenance of the data's runs that have none")
    pv.add_argument("--work", type=Path, default=Path("build/depth"), help="the extractions (work/cells/<cell>/pex_<corner>)")
    pv.add_argument("--data", type=Path, default=REPO / "lib" / "depth.yaml")
    pv.add_argument("--made-at", required=True,
                    help="the commit that made the runs, per load and for the flip-flop windows: 10=abc1234,flops=abc1234")
    st = sub.add_parser("stale", help="the cells whose extraction in the work folder does not match the data; exit 1 if any")
    st.add_argument("--work", type=Path, default=Path("build/depth"))
    st.add_argument("--data", type=Path, default=REPO / "lib" / "depth.yaml")
    st.add_argument("--fresh", action="store_true",
                    help="draw and extract every cell anew in --work/fresh, each in a process of its own and again "
                         "while it is not the data's file (serec.sim.depth.fresh_extractions), instead of the "
                         "extractions a measurement left in --work")
    st.add_argument("--jobs", type=int)
    so = sub.add_parser("sources", help="draw and extract every cell anew; where each reproduces the data's "
                        "extractions, write the drawings and extraction setup they came from (lib/depth_sources.yaml)")
    so.add_argument("--work", type=Path, default=Path("build/depth/sources"))
    so.add_argument("--data", type=Path, default=REPO / "lib" / "depth.yaml")
    so.add_argument("--out", type=Path, default=REPO / "lib" / "depth_sources.yaml")
    so.add_argument("--jobs", type=int)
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
        loads = _loads(r, a.loads) if a.loads else r.char("loads_ff")
        so = r.signoff("load_ff")
        if so not in loads and not a.merge:
            raise SystemExit(f"python3 -m serec.depth: the sign-off load {so} is missing (or --merge)")
        if a.flops and not a.merge:
            raise SystemExit("python3 -m serec.depth: --flops goes with --merge (without it the windows are run)")
        prior = _prior(r, a.data) if a.merge else None
        res = run_all(r, a.work, loads_ff=loads, jobs=a.jobs)
        fl = run_flops(r, a.work, jobs=a.jobs) if so in loads or a.flops or not a.merge else {}
        a.data.write_text(data(r, res, fl, prior))
        print(f"wrote {a.data}")
        return 0
    if a.cmd == "adopt":
        got = simdepth.adopt(r, a.work, _loads(r, a.loads), a.commit)
        print(f"depth adopt: {len(got['adopted'])} runs adopted at {a.commit}, {len(got['keyed'])} with a key file "
              f"already, {len(got['absent'])} not in {a.work}, {len(got['refused'])} refused")
        for name, why in got["refused"]:
            print(f"  refused {name}: {why}")
        return 1 if got["refused"] else 0
    if a.cmd == "provenance":
        made_at = {}
        for item in a.made_at.split(","):
            k, _, c = item.partition("=")
            if not c:
                raise SystemExit(f"python3 -m serec.depth: --made-at {item!r} is not LOAD=COMMIT or flops=COMMIT")
            made_at["flops" if k == "flops" else _loads(r, k)[0]] = c
        try:
            text = simdepth.rebuild(r, _prior(r, a.data), a.work, made_at)
        except ValueError as e:
            raise SystemExit(f"python3 -m serec.depth: {e}")
        a.data.write_text(text)
        print(f"wrote {a.data}")
        return 0
    if a.cmd == "sources":
        from .sim import depth_sources
        dep = _prior(r, a.data)
        cells, corners = simdepth.judged(dep)
        nets = simdepth.fresh_extractions(dep, a.work / "extract", jobs=a.jobs, progress=print)
        bad = simdepth.stale(dep, nets)
        for c, k, was, now in bad:
            print(f"{c} {k}: data {was or 'none'}, {simdepth.ATTEMPTS} extractions of the drawing now gave {now or 'none'}")
        if bad:
            print(f"depth sources: {len(bad)} of the data's extractions are not reproduced from today's drawings; "
                  f"{a.out} not written")
            return 1
        got = depth_sources.now(r, cells, corners, a.work / "draw", jobs=a.jobs)
        a.out.write_text(depth_sources.text(dep, got))
        print(f"wrote {a.out}: {len(cells)} drawings, {len(corners)} extraction setups")
        return 0
    if a.cmd == "stale":
        dep = _prior(r, a.data)
        cells, corners = simdepth.judged(dep)
        if a.fresh:
            nets = simdepth.fresh_extractions(dep, a.work / "fresh", jobs=a.jobs, progress=print)
        else:
            nets = {k: {c: simdepth.pex_path(a.work, c, k) for c in cells} for k in corners}
        bad = simdepth.stale(dep, nets)
        for c, k, was, now in bad:
            print(f"{c} {k}: data {was or 'none'}, {a.work} {now or 'no extraction'}")
        print(f"depth stale: {len(bad)} of {len(cells) * len(corners)} cell extractions do not match {a.data}")
        return 1 if bad else 0
    dep = load_data(r, a.data)
    timing = sta_all(r, dep, a.lib_dir, a.work, jobs=a.jobs)
    derated = [k for k in ("tt", "ss") if r.corner(k)["derate"] != "none"]
    plain = sta_all(r, dep, a.lib_dir, a.work, corners=derated, jobs=a.jobs, derate=False) if derated else {}
    nounc = sta_all(r, dep, a.lib_dir, a.work, jobs=a.jobs, uncertainty=False)
    stages = a.stages.read_text() if a.stages else ""
    a.report.write_text(report(r, dep, timing, head_commit(), plain, nounc, stages))
    print(a.report.read_text())
    return 0


def _loads(r, text: str) -> list:
    """Loads (fF) of a comma-separated list, each one of char.loads_ff (SystemExit otherwise)."""
    loads = [float(x) if "." in x else int(x) for x in text.split(",")]
    bad = [x for x in loads if x not in r.char("loads_ff")]
    if bad:
        raise SystemExit(f"python3 -m serec.depth: --loads {text}: {bad[0]} is not one of char.loads_ff {r.char('loads_ff')}")
    return loads


def _prior(r, path: Path) -> dict:
    """The data in `path`, checked against the rule table (serec.views.depth.load_data)."""
    from .views.depth import DepthDataError
    try:
        doc = load_data(r, path)
    except DepthDataError as e:
        raise SystemExit(f"python3 -m serec.depth: {e}")
    doc.pop("path", None)
    return doc


if __name__ == "__main__":
    raise SystemExit(main())
