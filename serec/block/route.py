"""OpenROAD place and route of a serec block: blocks/flow.tcl run once in its own folder.

The flow's inputs are environment variables: the template from tech/sky130_16t.yaml, the block's
choices from blocks/<block>/config.yaml (die and core from its rows and sites, taps, straps,
seeds). They are also written to <out>/env.sh, so `. env.sh && openroad ... flow.tcl` repeats the
run.

OpenROAD can exit 0 after errors, so a run fails (OpenRoadError naming the log) on a non-zero
exit, on any `[ERROR`, `[CRITICAL`, `Error:` or `SEREC_ERROR` line, on a pdngen warning that it
dropped shapes or vias (PDN-0213 "No shapes were created", PDN-0110 "No via inserted": a net left
floating that only LVS would find), on a missing output, on a summary that did not reach its end,
or when the router's counts per iteration in the log, the metrics and the flow's summary differ.
"""
from __future__ import annotations

import json
import os
import re
import shlex
import subprocess
import time
from pathlib import Path

import yaml

from serec import rules as rulesmod
from serec.cells import LIBRARY
from serec.kit import NoKit, tool

ROOT = rulesmod.REPO
BLOCKS = ROOT / "blocks"
FLOW = BLOCKS / "flow.tcl"
FLOW_HOME = "/opt/orfs/flow"

# pdngen's only word that it left a net or a via out
_PDN_DROPS = ("PDN-0213", "PDN-0110")
_WARN = re.compile(r"^\[WARNING ([A-Z]+-\d+)\]")
# the detailed router: "Start 0th optimization iteration." ... "Number of violations = N."
_ITER = re.compile(r"\[INFO DRT-0195\] Start ")
_NVIOL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class OpenRoadError(RuntimeError):
    pass


def _exe() -> str:
    return tool("openroad")


def _exec(cmd: list[str], cwd: Path, env: dict[str, str], log: Path, what: str) -> subprocess.CompletedProcess:
    """Run OpenROAD; raise OpenRoadError on a non-zero exit, an error line or a pdngen drop."""
    proc = subprocess.run(cmd, cwd=cwd, env={**os.environ, **env}, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log.write_text(proc.stdout)
    lines = proc.stdout.splitlines()
    errs = [ln for ln in lines if ln.startswith(("[ERROR", "[CRITICAL", "SEREC_ERROR", "Error:"))]
    drops = [ln for ln in lines if any(f"[WARNING {w}]" in ln for w in _PDN_DROPS)]
    if proc.returncode != 0 or errs or drops:
        why = (errs or drops or [f"exit code {proc.returncode}"])[0]
        raise OpenRoadError(f"{what} failed: {why}; log {log}")
    return proc


def rcx(odb: Path, rules_file: Path, spef: Path) -> Path:
    """OpenRCX parasitics of a routed block (blocks/rcx.tcl) with the kit's rules of one corner,
    written to `spef`; OpenROAD runs in the SPEF's folder."""
    spef = Path(spef).resolve()
    spef.parent.mkdir(parents=True, exist_ok=True)
    spef.unlink(missing_ok=True)
    cmd = [_exe(), "-exit", "-no_init", "-no_splash", "-threads", "1", str(BLOCKS / "rcx.tcl")]
    env = {"SEREC_ODB": str(Path(odb).resolve()), "SEREC_RCX_RULES": str(rules_file), "SEREC_SPEF": str(spef)}
    _exec(cmd, spef.parent, env, spef.with_suffix(".rcx.log"), f"openrcx on {odb}")
    if not spef.is_file() or spef.stat().st_size == 0:
        raise OpenRoadError(f"openrcx wrote no {spef}")
    return spef


def tech_lef() -> Path:
    """The kit's sky130hd tech LEF (layers, vias), the one the flow's platform reads."""
    p = Path(os.environ.get("FLOW_HOME", FLOW_HOME)) / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"
    if not p.is_file():
        raise NoKit(f"nokit: no sky130hd tech LEF at {p} (FLOW_HOME)")
    return p


def load_config(block: str, config: Path | None = None) -> dict:
    path = Path(config) if config else BLOCKS / block / "config.yaml"
    try:
        cfg = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise OpenRoadError(f"{path}: cannot read: {' '.join(str(e).split())}") from e
    if not isinstance(cfg, dict) or cfg.get("block") != block:
        raise OpenRoadError(f"{path}: not the config of block {block!r}")
    cfg["_dir"] = path.parent
    return cfg


def _on(value_nm: int, step_nm: int, what: str) -> int:
    if value_nm < 0 or value_nm % step_nm:
        raise OpenRoadError(f"config: {what} {value_nm / 1000} um is not a multiple of {step_nm / 1000} um")
    return value_nm


def flow_env(block: str, out_dir: Path, cfg: dict, r: rulesmod.Rules) -> dict[str, str]:
    """The SEREC_* variables of a run: template numbers from the rule table, the block's own
    from its config; die and core computed in nm from rows and sites."""
    site_w, row_h = r.t("site.width"), r.t("row_height")
    fp = cfg["floorplan"]
    x0 = _on(rulesmod.nm(fp["core_origin"]["x"]), site_w, "floorplan.core_origin.x")
    y0 = _on(rulesmod.nm(fp["core_origin"]["y"]), row_h, "floorplan.core_origin.y")
    mx = _on(rulesmod.nm(fp["core_margin"]["x"]), site_w, "floorplan.core_margin.x")
    my = _on(rulesmod.nm(fp["core_margin"]["y"]), row_h, "floorplan.core_margin.y")
    x1, y1 = x0 + int(fp["sites_per_row"]) * site_w, y0 + int(fp["rows"]) * row_h
    um = lambda *v: " ".join(f"{n / 1000:.3f}" for n in v)
    verilog = (cfg["_dir"] / cfg["verilog"]).resolve()
    if not verilog.is_file():
        raise OpenRoadError(f"config: no netlist {verilog}")
    tracks = r.tv("power_clocks.tracks")
    pdn, place, route = cfg["pdn"], cfg["place"], cfg["route"]
    env = {
        "FLOW_HOME": os.environ.get("FLOW_HOME", FLOW_HOME),
        "SEREC_ROOT": str(ROOT),
        "SEREC_CELLS": " ".join(LIBRARY),
        "SEREC_BLOCK": block,
        "SEREC_VERILOG": str(verilog),
        "SEREC_OUT": str(out_dir),
        "SEREC_SITE": r.tv("site.name"),
        "SEREC_ROW_HEIGHT": str(r.tv("row_height")),
        "SEREC_TRACK_COUNT": str(r.tv("tracks.count")),
        "SEREC_TRACK_PITCH": str(r.tv("tracks.pitch")),
        "SEREC_TRACK_OFFSET": str(r.tv("tracks.offset")),
        "SEREC_PC_TRACK": str(tracks["PC"]),
        "SEREC_PC2_TRACK": str(tracks["PC2"]),
        "SEREC_CLOCK_WIDTH": str(r.tv("power_clocks.width")),
        "SEREC_RAIL_WIDTH": str(r.tv("rails.met1_width")),
        "SEREC_TAP_SPACING": str(r.tv("tap_spacing")),
        "SEREC_DIE_AREA": um(0, 0, x1 + mx, y1 + my),
        "SEREC_CORE_AREA": um(x0, y0, x1, y1),
        "SEREC_UTIL_MIN": str(fp["utilisation"]["min"]),
        "SEREC_UTIL_MAX": str(fp["utilisation"]["max"]),
        "SEREC_TAP_DISTANCE": str(cfg["taps"]["distance"]),
        "SEREC_STRAP_LAYER": pdn["strap_layer"],
        "SEREC_STRAP_WIDTH": str(pdn["strap_width"]),
        "SEREC_STRAP_PITCH": str(pdn["strap_pitch"]),
        **{f"SEREC_STRAP_OFFSET_{n}": str(pdn["strap_offset"][n]) for n in ("VPWR", "VGND", "PC", "PC2")},
        "SEREC_PLACE_DENSITY": str(place["density"]),
        "SEREC_PIN_HOR_LAYERS": place["pin_hor_layers"],
        "SEREC_PIN_VER_LAYERS": place["pin_ver_layers"],
        "SEREC_ROUTE_LAYERS": route["layers"],
        "SEREC_LAYER_ADJUSTMENT": str(route["layer_adjustment"]),
        "SEREC_OR_SEED": str(route["or_seed"]),
        "SEREC_DRT_END_ITER": str(int(route["end_iter"])),
    }
    return env


def drt_iterations(log: str) -> list[int]:
    """The detailed router's violation count at the end of each iteration, in order."""
    out: list[int] = []
    started = 0
    for ln in log.splitlines():
        if _ITER.search(ln):
            started += 1
        m = _NVIOL.search(ln)
        if m:
            out.append(int(m.group(1)))
    if started and len(out) != started:
        raise OpenRoadError(f"detailed router log: {started} iterations started, {len(out)} counts")
    return out


_METRIC_ITER = re.compile(r"^route__drc_errors__iter:(\d+)$")


def metrics_iterations(path: Path) -> list[int]:
    """The detailed router's violations per iteration as OpenROAD's -metrics file has them."""
    try:
        m = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise OpenRoadError(f"cannot read the metrics {path}: {e}") from e
    its = sorted((int(k.group(1)), v) for k, v in ((_METRIC_ITER.match(k), v) for k, v in m.items()) if k)
    if [i for i, _ in its] != list(range(len(its))):
        raise OpenRoadError(f"metrics {path}: router iterations {[i for i, _ in its]} are not 0..n-1")
    return [int(v) for _, v in its]


def _summary(path: Path) -> dict[str, str]:
    d: dict[str, str] = {}
    for ln in path.read_text().splitlines():
        k, _, v = ln.partition(" ")
        d[k] = v.strip()
    return d


def _um_list(s: str) -> list[float]:
    return [float(v) for v in s.strip("{}").split()]


def run(block: str, out_dir: Path, *, config: Path | None = None, rules: Path | None = None) -> dict:
    """Place and route `block` in `out_dir` (its own folder). Returns {def, odb, log,
    violations_per_iteration, final_violations, die, core (um boxes), area_* (um2),
    utilisation (logic + taps over core), utilisation_logic, cells {master: count}, warnings
    {id: count}, seconds}. Raises OpenRoadError on any failure."""
    exe = _exe()
    r = rulesmod.load(rules) if rules else rulesmod.load()
    cfg = load_config(block, config)
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    env_vars = flow_env(block, out, cfg, r)
    odb, def_, summary, log = (out / f"{block}.odb", out / f"{block}.def", out / "summary.txt",
                               out / "flow.log")
    for stale in (odb, def_, summary, log, out / "drt.rpt", out / "metrics.json"):
        stale.unlink(missing_ok=True)   # a stale output must never be read
    (out / "env.sh").write_text("".join(f"export {k}={shlex.quote(v)}\n" for k, v in env_vars.items()))
    cmd = [exe, "-exit", "-no_init", "-no_splash", "-threads", "1",
           "-metrics", str(out / "metrics.json"), str(FLOW)]
    (out / "cmd.txt").write_text(shlex.join(cmd) + "\n")
    t0 = time.monotonic()
    proc = _exec(cmd, out, env_vars, log, f"openroad flow of {block}")
    seconds = time.monotonic() - t0
    lines = proc.stdout.splitlines()
    for f in (odb, def_, summary):
        if not f.is_file() or f.stat().st_size == 0:
            raise OpenRoadError(f"openroad flow of {block}: {f} was not written; log {log}")
    s = _summary(summary)
    if s.get("done") != "1":
        raise OpenRoadError(f"openroad flow of {block}: {summary} is incomplete; log {log}")
    iters = drt_iterations(proc.stdout)
    final = int(s["final_violations"])
    metric = metrics_iterations(out / "metrics.json")
    tcl_iters = [int(v) for v in _um_list(s["violations_per_iteration"])]
    if not iters or iters[-1] != final or iters != metric or iters != tcl_iters:
        raise OpenRoadError(f"openroad flow of {block}: router counts per iteration in the log {iters}, "
                            f"the metrics {metric}, the flow's {tcl_iters} and the final count {final} "
                            f"disagree; log {log}")
    warnings: dict[str, int] = {}
    for ln in lines:
        m = _WARN.match(ln)
        if m:
            warnings[m.group(1)] = warnings.get(m.group(1), 0) + 1
    area = {k[5:]: float(v) for k, v in s.items() if k.startswith("area_")}
    return {
        "def": def_, "odb": odb, "log": log,
        "violations_per_iteration": iters,
        "final_violations": final,
        "die": _um_list(s["die_area"]), "core": _um_list(s["core_area"]),
        "rows": int(s["rows"]),
        "area": area,
        "utilisation": (area["logic"] + area["taps"]) / area["core"],
        "utilisation_logic": area["logic"] / area["core"],
        "cells": {k[5:]: int(v) for k, v in s.items() if k.startswith("cell_")},
        "warnings": warnings,
        "seconds": round(seconds, 1),
    }
