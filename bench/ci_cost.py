#!/usr/bin/env python3
"""What CI costs: .ci/run on a fresh clone, each test file's wall and CPU seconds, tool runs per cell.

    python3 bench/ci_cost.py run [--rev REV] [--cpus 0,1] --out DIR
    python3 bench/ci_cost.py report DIR [DIR ...] [--md FILE]

`run` clones REV (default HEAD) of this repository into DIR/clone and runs `bash .ci/run` there as
CI does (HOME empty, CI=true, standard input closed), pinned to --cpus with taskset when given. Two
things ride along that change nothing in the run itself:
- a pytest plugin (bench/ci_cost_plugin.py, given by PYTEST_ADDOPTS) writes each test phase's start,
  end and CPU seconds (the pytest process and its reaped children: pool workers, tools) to
  DIR/tests.jsonl;
- a folder of small wrappers put first on PATH logs every start of magic, netgen, klayout, ngspice,
  openroad, sta, yosys and iverilog (time, folder, arguments and a digest of the input it reads,
  where the arguments name it) to DIR/tools.tsv, then runs the tool itself (exec).
.ci/run's own output goes to DIR/ci.txt, its wall time and the CPU seconds of all it ran (the kernel's
count for the process tree, as it is waited for) to DIR/run.json. A test file's CPU counts the
processes it waited for: work a test session starts early and waits for at its end (tests/warm.py,
tests/more_cells.py) is in the run's total only.

`report` reads such folders and prints, for each: .ci/run's wall time and exit (and, past SPEC's
3600 s, a line saying so: .ci/run itself fails on no number of seconds), each test file's
wall and CPU seconds (its tests' setup, call and teardown), the ten slowest tests, and the tool runs
per cell and per test file, with the runs of one tool on one input more than once (by digest;
ngspice's interactive sessions read their decks later and have none). A cell is the longest cell
name of `serec cells` (and demo3ff) found in the run's folder or arguments.
"""
from __future__ import annotations

import argparse
import collections
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
TOOLS = ("magic", "netgen", "klayout", "ngspice", "openroad", "sta", "yosys", "iverilog")
COUNTED = ("magic", "netgen", "klayout", "ngspice")
SPEC_S = 3600          # SPEC's CI section: CI ends within 60 minutes (a figure measured here, not a gate in CI)

# The digest of what a run reads, where its arguments say: Magic's job script, extraction style and GDS,
# netgen's two staged netlists, KLayout's input=GDS, ngspice -b's deck.
WRAPPER = r"""#!/bin/bash
real=@REAL@
in=""
case @TOOL@ in
  magic) [ -n "${SEREC_GDS:-}" ] && [ -f "$SEREC_GDS" ] && in="${!#}:${SEREC_EXT_STYLE:-}:$(md5sum < "$SEREC_GDS" | cut -c1-16)";;
  netgen) [ -f layout.spice ] && in="$(cat layout.spice schematic.spice 2>/dev/null | md5sum | cut -c1-16)";;
  klayout) for a in "$@"; do case "$a" in input=*) f="${a#input=}"; [ -f "$f" ] && in="$(md5sum < "$f" | cut -c1-16)";; esac; done;;
  ngspice) [ "${1:-}" = "-b" ] && [ -f "${!#}" ] && in="$(md5sum < "${!#}" | cut -c1-16)";;
esac
args="$*"
printf '%s\t%s\t%s\t%s\t%s\n' "$(date +%s.%N)" @TOOL@ "$PWD" "$in" "${args//$'\n'/ }" >> "@LOG@"
exec "$real" "$@"
"""


def wrappers(folder: Path, log: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    for t in TOOLS:
        real = shutil.which(t)
        if real is None:
            continue
        w = folder / t
        w.write_text(WRAPPER.replace("@REAL@", real).replace("@TOOL@", t).replace("@LOG@", str(log)))
        w.chmod(0o755)
    return folder


def run(rev: str, cpus: str | None, out: Path) -> int:
    out = out.resolve()
    if out.exists():
        sys.exit(f"ci_cost: {out} exists; give a new folder")
    out.mkdir(parents=True)
    clone = out / "clone"
    subprocess.run(["git", "clone", "-q", str(REPO), str(clone)], check=True)
    subprocess.run(["git", "-C", str(clone), "checkout", "-q", rev], check=True)
    sha = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"], capture_output=True,
                         text=True, check=True).stdout.strip()
    shared = REPO.parent / "shared"
    if shared.is_dir() and not (out / "shared").exists():
        (out / "shared").symlink_to(shared)      # CI has shared/ beside its clone
    home = out / "home"
    home.mkdir()
    shims = wrappers(out / "wrappers", out / "tools.tsv")
    (out / "tools.tsv").touch()
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_", "CI_COST"))}
    env.update(HOME=str(home), CI="true", PATH=f"{shims}:{os.environ['PATH']}", CI_COST_DIR=str(out),
               PYTHONPATH=str(REPO / "bench"), PYTEST_ADDOPTS="-p ci_cost_plugin")
    cmd = ["bash", ".ci/run"]
    if cpus:
        cmd = ["taskset", "-c", cpus] + cmd
    t0 = time.time()
    with open(out / "ci.txt", "w") as f:
        p = subprocess.Popen(cmd, cwd=clone, env=env, stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)      # the CPU of the whole run, every process it waited for
        rc = os.waitstatus_to_exitcode(status)
    wall = time.time() - t0
    (out / "run.json").write_text(json.dumps({"rev": sha, "cpus": cpus or "all", "wall": wall, "exit": rc,
                                              "cpu": ru.ru_utime + ru.ru_stime,
                                              "ncpu": len(cpus.split(",")) if cpus else os.cpu_count()}))
    print(f"ci_cost: {sha} on cpus {cpus or 'all'}: .ci/run exit {rc}, {wall:.0f} s; python3 bench/ci_cost.py report {out}")
    return rc


def cells() -> list[str]:
    p = subprocess.run([sys.executable, "-m", "serec", "cells"], capture_output=True, text=True, cwd=REPO,
                       check=True)
    return sorted(p.stdout.split() + ["demo3ff"], key=len, reverse=True)


def load(folder: Path) -> dict:
    tests = [json.loads(ln) for ln in (folder / "tests.jsonl").read_text().splitlines() if ln.strip()]
    tools = []
    for ln in (folder / "tools.tsv").read_text().splitlines():
        t, tool, cwd, digest, args = (ln.split("\t") + [""] * 5)[:5]
        tools.append({"t": float(t), "tool": tool, "cwd": cwd, "in": digest, "args": args})
    info = json.loads((folder / "run.json").read_text()) if (folder / "run.json").is_file() else {}
    return {"tests": tests, "tools": tools, "info": info}


def test_file(nodeid: str) -> str:
    return nodeid.split("::")[0].split("/")[-1]


def _style(r: dict) -> str:
    """A Magic extraction's corner where its digest lacks the style (logs written before it had it):
    the pex_<corner> or sim_<corner> folder it ran in."""
    if r["tool"] != "magic" or r["in"].count(":") > 1:
        return ""
    m = re.search(r"(?:pex|sim)_(tt|ss)\b", r["cwd"])
    return m.group(1) if m else ""


def summarise(data: dict, names: list[str]) -> dict:
    phases = [r for r in data["tests"] if r["phase"] in ("setup", "call", "teardown")]
    per_test = collections.defaultdict(lambda: [0.0, 0.0])
    per_file = collections.defaultdict(lambda: [0.0, 0.0, 0])
    spans = []
    for r in phases:
        w = r["end"] - r["start"]
        per_test[r["nodeid"]][0] += w
        per_test[r["nodeid"]][1] += r["cpu"]
        f = per_file[test_file(r["nodeid"])]
        f[0] += w
        f[1] += r["cpu"]
        spans.append((r["start"], r["end"], test_file(r["nodeid"])))
    for n in per_test:
        per_file[test_file(n)][2] += 1
    outcomes = collections.Counter(r["outcome"] for r in data["tests"] if r["phase"] == "outcome")
    spans.sort()
    cell_re = re.compile("|".join(re.escape(c) for c in names))
    by_cell = collections.defaultdict(collections.Counter)
    by_file = collections.defaultdict(collections.Counter)
    repeats = collections.Counter()
    for r in data["tools"]:
        m = cell_re.search(r["cwd"] + " " + r["args"])
        by_cell[m.group(0) if m else "(none)"][r["tool"]] += 1
        owner = next((f for s, e, f in spans if s <= r["t"] <= e), "(between tests)")
        by_file[owner][r["tool"]] += 1
        if r["in"]:
            repeats[(r["tool"], r["in"], _style(r))] += 1
    again = collections.Counter(tool for (tool, _, _), n in repeats.items() for _ in range(n - 1))
    return {"per_test": per_test, "per_file": per_file, "outcomes": outcomes, "by_cell": by_cell,
            "by_file": by_file, "again": again}


def table(rows: list[list], head: list[str]) -> list[str]:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return out + ["| " + " | ".join(str(x) for x in r) + " |" for r in rows]


def side_by_side(runs: list[tuple[str, dict]]) -> list[str]:
    """Each test file's wall and CPU seconds in every run, and .ci/run's wall time, in one table."""
    files = sorted({f for _, s in runs for f in s["per_file"]},
                   key=lambda f: -max(s["per_file"].get(f, (0, 0, 0))[0] for _, s in runs))
    head = ["test file"] + [f"{n} wall s / CPU s" for n, _ in runs]
    rows = [[f] + [("{:.0f} / {:.0f}".format(*s["per_file"][f][:2]) if f in s["per_file"] else "-") for _, s in runs]
            for f in files]
    rows.append(["all tests"] + ["{:.0f} / {:.0f}".format(sum(v[0] for v in s["per_file"].values()),
                                                          sum(v[1] for v in s["per_file"].values())) for _, s in runs])
    out = table(rows, head)
    cells_ = sorted({c for _, s in runs for c in s["by_cell"]}, key=lambda c: (c.startswith("("), c))
    head = ["cell"] + [f"{n}: " + " / ".join(COUNTED) for n, _ in runs]
    rows = [[c] + [" / ".join(str(s["by_cell"].get(c, {}).get(t, 0)) for t in COUNTED) for _, s in runs] for c in cells_]
    return out + ["", "Tool runs per cell, side by side:", ""] + table(rows, head)


def report(folders: list[Path]) -> str:
    names = cells()
    lines = []
    runs = []
    for folder in folders:
        d = load(folder)
        s = summarise(d, names)
        runs.append((folder.name, s))
        i = d["info"]
        lines += [f"## {folder.name}: rev {i.get('rev', '?')}, cpus {i.get('cpus', '?')} ({i.get('ncpu', '?')} cores)", "",
                  f".ci/run: exit {i.get('exit', '?')}, wall {i.get('wall', 0):.0f} s ({i.get('wall', 0) / 60:.1f} min)"
                  + (f", CPU {i['cpu']:.0f} s in all" if "cpu" in i else "") + f"; tests: {dict(s['outcomes'])}", ""]
        if i.get("wall", 0) > SPEC_S:
            lines += [f"Past SPEC's 60 minutes: wall {i['wall']:.0f} s on {i.get('ncpu', '?')} cores against {SPEC_S} s, "
                      f"{i['wall'] - SPEC_S:.0f} s over (SPEC: a row of SHORTFALLS.md, naming the run)", ""]
        files = sorted(s["per_file"].items(), key=lambda kv: -kv[1][0])
        lines += table([[f, n, f"{w:.1f}", f"{c:.1f}"] for f, (w, c, n) in files],
                       ["test file", "tests", "wall s", "CPU s"])
        lines += ["", "Ten slowest tests (setup + call + teardown):", ""]
        slow = sorted(s["per_test"].items(), key=lambda kv: -kv[1][0])[:10]
        lines += table([[n, f"{w:.1f}", f"{c:.1f}"] for n, (w, c) in slow], ["test", "wall s", "CPU s"])
        lines += ["", "Tool runs per cell (all tests):", ""]
        cellrows = sorted(s["by_cell"].items(), key=lambda kv: (kv[0].startswith("("), kv[0]))
        lines += table([[c] + [n[t] for t in COUNTED] + [sum(n.values())] for c, n in cellrows],
                       ["cell"] + list(COUNTED) + ["all tools"])
        lines += ["", "Tool runs per test file:", ""]
        lines += table([[f] + [n[t] for t in COUNTED] + [sum(n.values())] for f, n in sorted(s["by_file"].items())],
                       ["test file"] + list(COUNTED) + ["all tools"])
        tot = collections.Counter()
        for n in s["by_cell"].values():
            tot.update(n)
        lines += ["", "All runs: " + ", ".join(f"{t} {tot[t]}" for t in TOOLS if tot[t]) +
                  "; of these on an input the same tool had already read (by digest): " +
                  (", ".join(f"{t} {s['again'][t]}" for t in COUNTED if s["again"][t]) or "none"), ""]
    if len(runs) > 1:
        lines += ["## Side by side", ""] + side_by_side(runs) + [""]
    return "\n".join(lines)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run")
    r.add_argument("--rev", default="HEAD")
    r.add_argument("--cpus", help="taskset's cpu list, e.g. 0,1")
    r.add_argument("--out", type=Path, required=True)
    p = sub.add_parser("report")
    p.add_argument("folders", nargs="+", type=Path)
    p.add_argument("--md", type=Path)
    a = ap.parse_args()
    if a.what == "run":
        return run(a.rev, a.cpus, a.out)
    text = report(a.folders)
    if a.md:
        a.md.write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
