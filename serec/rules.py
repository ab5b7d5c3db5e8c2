"""The rule table: load tech/sky130_16t.yaml, check it against the kit, hand out numbers in nm.

Kit minimums are read from the kit's own decks (Magic sky130A.tech and KLayout
sky130A_mr.drc), so a table value below the kit is caught without a second copy of the rules.
"""
from __future__ import annotations

import copy
import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import yaml

from . import kit

REPO = Path(__file__).resolve().parent.parent
TABLE = REPO / "tech" / "sky130_16t.yaml"


def head_commit() -> str:
    """The repository's HEAD, short (what a written report names), or 'unknown' outside git."""
    import subprocess
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True, text=True)
    return p.stdout.strip() or "unknown"

# Keys the drawing reads; a missing one is an error naming it.
REQUIRED = {
    "kit": None, "grid": None, "layers": None, "rules": None, "cells": None,
    "template.site.name": None, "template.site.width": "len",
    "template.tracks.count": "int", "template.tracks.pitch": "len", "template.tracks.offset": "len",
    "template.row_height": "len",
    "template.access.x_pitch": "len", "template.access.x_offset": "len",
    "template.rails.met1_width": "len", "template.rails.li1_width": "len",
    "template.power_clocks.width": "len", "template.power_clocks.tracks": None,
    "template.nwell.bottom": "len", "template.nwell.top_extension": "len",
    "template.implant_edge": "len", "template.ndiff_bottom": "len", "template.pdiff_bottom": "len",
    "template.column_pitch": "len", "template.tap_contacts": "int", "template.npc_enclosure": "len", "template.tap_spacing": "len",
}
LAYERS = ["nwell", "nwell.label", "nwell.pin", "pwell.pin", "pwell.label", "diff", "tap", "poly", "licon1", "li1", "li1.label",
          "li1.pin", "mcon", "met1", "met1.label", "met1.pin", "nsdm", "psdm", "npc", "hvtp",
          "areaid.standardc", "prBoundary"]
RULES = ["nwell.1", "nwell.2a", "difftap.1", "difftap.2", "difftap.3", "difftap.8", "difftap.9",
         "difftap.10", "difftap.11", "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8", "licon.1",
         "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a", "licon.9", "licon.11",
         "licon.14", "licon.4", "npc.1", "npc.2", "nsdm.2", "psdm.2", "nsdm.1", "psdm.1", "nsd.10b", "psd.10b", "li.1", "li.3",
         "li.5", "li.6", "mcon.1", "mcon.2", "met1.1", "met1.2", "met1.4", "met1.5", "met1.6", "via.1a", "via.4a",
         "hvtp.1", "hvtp.2", "hvtp.4"]
AREA_RULES = {"nsd.10b", "psd.10b", "li.6", "met1.6"}
SKIP_KIT_STATEMENT = re.compile(r"MV|HV(?!TP)|SRAM|[Cc]ore|SONOS|varactor|resistor|diode|LVT|lvt")


class RuleError(ValueError):
    """A bad entry in the rule table; str() names the entry."""


def _dig(d, dotted):
    cur = d
    for part in dotted.split("."):
        if not isinstance(cur, dict) or part not in cur:
            raise KeyError(dotted)
        cur = cur[part]
    return cur


@lru_cache(maxsize=1)
def kit_minimums() -> dict[str, float]:
    """Rule name -> the kit's value (um, um^2 for areas), largest over the kit's LV statements."""
    found: dict[str, float] = {}
    magic = kit.tech_file("libs.tech", "magic", "sky130A.tech").read_text()
    body = magic[magic.index("\ndrc\n"):]
    body = re.sub(r"\\\n", " ", body[: body.index("\nend\n")])
    for line in body.splitlines():
        m = re.search(r'"([^"]*)\(([A-Za-z0-9/.]+)[^()]*\)"\s*$', line.strip())
        if not m or SKIP_KIT_STATEMENT.search(m.group(1)):
            continue
        if "*" in line[line.index('"'):]:
            continue   # Magic's via1 width is via.1a + 2 * via.4a, the met1 landing: not via.1a
        name = m.group(2).replace("diff/tap", "difftap")
        head = line[: line.index('"')].split()
        nums = [int(t) for t in head[1:] if t.isdigit()]
        if head[0] not in ("width", "spacing", "surround", "overhang", "extend", "area", "edge4way") or not nums:
            continue
        val = nums[0] / (1e6 if head[0] == "area" else 1e3)
        found[name] = max(found.get(name, 0.0), val)
    deck = kit.tech_file("libs.tech", "klayout", "drc", "sky130A_mr.drc").read_text()
    for name, desc, val in re.findall(r'"([a-z0-9]+\.[0-9a-z]+)(?:_[a-z])?\s*:\s*([^":]*) : ([0-9.]+)um', deck):
        if not SKIP_KIT_STATEMENT.search(desc):
            found[name] = max(found.get(name, 0.0), float(val))
    return found


def check_table(data) -> list[str]:
    """Every problem of a loaded table, one message per bad entry (empty list: good)."""
    errs: list[str] = []
    if not isinstance(data, dict):
        return ["table: not a mapping"]
    grid = data.get("grid")

    def on_grid(v):
        return isinstance(grid, (int, float)) and grid > 0 and abs(v / grid - round(v / grid)) < 1e-6

    for key, kind in REQUIRED.items():
        try:
            v = _dig(data, key)
        except KeyError:
            errs.append(f"{key}: missing")
            continue
        if kind == "int" and (not isinstance(v, int) or v <= 0):
            errs.append(f"{key}: must be a positive integer, got {v!r}")
        if kind == "len":
            if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                errs.append(f"{key}: must be a positive length in um, got {v!r}")
            elif not on_grid(v):
                errs.append(f"{key}: {v} is off the {grid} um grid")
    if not isinstance(grid, (int, float)) or grid <= 0:
        errs.append(f"grid: must be positive, got {grid!r}")
    if data.get("kit") != "sky130A":
        errs.append(f"kit: {data.get('kit')!r} is unknown (nokit); serec knows sky130A")

    layers = data.get("layers") or {}
    for name in LAYERS:
        v = layers.get(name)
        if v is None:
            errs.append(f"layers.{name}: missing")
        elif not (isinstance(v, list) and len(v) == 2 and all(isinstance(i, int) and 0 <= i < 256 for i in v)):
            errs.append(f"layers.{name}: must be [layer, datatype], got {v!r}")

    rules = data.get("rules") or {}
    kmin = kit_minimums()
    for name in RULES:
        if name not in rules:
            errs.append(f"rules.{name}: missing")
    for name, v in rules.items():
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            errs.append(f"rules.{name}: must be a positive number, got {v!r}")
            continue
        if name not in AREA_RULES and not on_grid(v):
            errs.append(f"rules.{name}: {v} is off the {grid} um grid")
        if name not in kmin:
            errs.append(f"rules.{name}: not a rule of the kit")
        elif v < kmin[name] - 1e-9:
            errs.append(f"rules.{name}: {v} is below the kit's minimum {kmin[name]}")

    if errs:
        return errs
    t = data["template"]
    tr = t["tracks"]
    if abs(t["row_height"] - tr["count"] * tr["pitch"]) > 1e-9:
        errs.append(f"template.row_height: {t['row_height']} is not {tr['count']} x {tr['pitch']}")
    if abs(tr["offset"] * 2 - tr["pitch"]) > 1e-9:
        errs.append("template.tracks.offset: tracks must sit half a pitch off the rails")
    r = rules
    if t["power_clocks"]["width"] < r["mcon.1"] + 2 * r["met1.4"]:
        errs.append("template.power_clocks.width: cannot hold an mcon inside met1.4")
    if t["power_clocks"]["width"] < r["via.1a"] + 2 * r["via.4a"] - 1e-9:
        errs.append("template.power_clocks.width: a via1 cannot land on it (via.1a + 2 x via.4a)")
    pw, rail = t["power_clocks"]["width"], t["rails"]["met1_width"]
    ys = {}
    for name, k in t["power_clocks"]["tracks"].items():
        if not isinstance(k, int) or not 0 <= k < tr["count"]:
            errs.append(f"template.power_clocks.tracks.{name}: {k!r} is not a track (0..{tr['count'] - 1})")
            continue
        y = tr["offset"] + k * tr["pitch"]
        # met1.2 from both rails, like any neighbour
        if min(y - pw / 2 - rail / 2, tr["count"] * tr["pitch"] - rail / 2 - (y + pw / 2)) < r["met1.2"] - 1e-9:
            errs.append(f"template.power_clocks.tracks.{name}: track {k} is within met1.2 of a rail")
        for other, yo in ys.items():
            if abs(y - yo) - pw < r["met1.2"] - 1e-9:
                errs.append(f"template.power_clocks.tracks.{name}: within met1.2 of {other}")
        ys[name] = y
    if t["rails"]["met1_width"] / 2 + r["met1.2"] > tr["offset"] + tr["pitch"] - (r["mcon.1"] / 2 + r["met1.4"]) + 1e-9:
        errs.append("template.rails.met1_width: leaves no access on track 1")
    nb = t["nwell"]["bottom"]
    if not 0 < nb < t["row_height"] or t["row_height"] - nb + t["nwell"]["top_extension"] < r["nwell.1"]:
        errs.append(f"template.nwell.bottom: {nb} makes no legal nwell in the row")
    if t["pdiff_bottom"] < nb + r["difftap.8"] - 1e-9:
        errs.append("template.pdiff_bottom: below nwell.bottom + difftap.8")
    if t["ndiff_bottom"] < r["difftap.3"] / 2 - 1e-9:
        errs.append("template.ndiff_bottom: flipped rows would break difftap.3")
    if t["site"]["width"] != t["access"]["x_pitch"]:
        errs.append("template.access.x_pitch: must equal the site width so the grid survives placement")
    if t["column_pitch"] < r["licon.1"] / 2 + r["licon.11"] + r["poly.1a"] / 2:
        errs.append("template.column_pitch: below the contacted gate pitch")
    errs += check_corners(data)
    errs += check_clocking(data)
    errs += check_energy_settle(data)
    cell_errs = []
    for cell, sizes in (data.get("cells") or {}).items():
        for k, v in sizes.items():
            lo = r["poly.1a"] if k.startswith("l") else r["difftap.2"]
            if not isinstance(v, (int, float)) or v < lo - 1e-9:
                cell_errs.append(f"cells.{cell}.{k}: {v!r} is below {lo}")
            elif not on_grid(v):
                cell_errs.append(f"cells.{cell}.{k}: {v} is off the {grid} um grid")
    errs += cell_errs
    if not cell_errs:
        errs += check_sizing(data, on_grid)
        if not errs:
            errs += check_size_loop(data)
    return errs


LOOP_COUNTS = ("iterations", "stall")


def check_size_loop(data) -> list[str]:
    """serec size's search settings: positive counts, a first move per free size on its step, and
    the long-L factor that puts P1/P2 L on its step inside the box."""
    lp = data.get("size_loop")
    if not isinstance(lp, dict):
        return ["size_loop: missing"]
    errs = [f"size_loop.{k}: must be a positive integer, got {lp.get(k)!r}" for k in LOOP_COUNTS
            if not isinstance(lp.get(k), int) or isinstance(lp.get(k), bool) or lp[k] < 1]
    keys = data["sizing"]["keys"]
    free = [k for k, e in keys.items() if e.get("max", math.inf) > e["min"]]
    moves = lp.get("moves")
    if not isinstance(moves, dict) or set(moves) != set(free):
        return errs + [f"size_loop.moves: needs a first move for each sized key ({', '.join(free)}), got {moves!r}"]
    for k, v in moves.items():
        if not _num(v) or v <= 0 or not _on_step(v, 0, keys[k]["step"]):
            errs.append(f"size_loop.moves.{k}: {v!r} is not a whole number of steps ({keys[k]['step']})")
    f = lp.get("ll_factor")
    lo, step = keys["lp"]["min"], keys["lp"]["step"]
    if not _num(f) or f <= 1:
        errs.append(f"size_loop.ll_factor: must be above 1, got {f!r}")
    elif not _on_step(lo * f, lo, step) or lo * f > keys["lp"]["max"] + 1e-9:
        errs.append(f"size_loop.ll_factor: {f} x {lo} is not on the lp step {step} inside its box")
    return errs


SIZE_KIND = {"w": "difftap.2", "l": "poly.1a"}     # a size key's first letter: the kit minimum it starts at


def _on_step(v: float, lo: float, step: float) -> bool:
    q = (v - lo) / step
    return abs(q - round(q)) < 1e-6


def check_sizing(data, on_grid) -> list[str]:
    """The size boxes: every key of a sized cell with its range and step, each default inside its
    box and on its step, and the widest finger of each device kind."""
    sz = data.get("sizing")
    if not isinstance(sz, dict):
        return ["sizing: missing"]
    r, cells, t = data["rules"], data["cells"], data["template"]
    errs = []
    sized = sz.get("cells")
    if not isinstance(sized, list) or not sized:
        return [f"sizing.cells: must list the sized cells, got {sized!r}"]
    errs += [f"sizing.cells: {c!r} has no entry in cells" for c in sized if c not in cells]
    keys = sz.get("keys")
    if not isinstance(keys, dict) or not keys:
        return errs + [f"sizing.keys: must map each size key to its range, got {keys!r}"]
    for c in sized:
        for k in set(cells.get(c, keys)) ^ set(keys):
            errs.append(f"sizing.keys.{k}: cells.{c} and sizing.keys disagree on the size key {k}")
    fingers = sz.get("finger")
    if not isinstance(fingers, dict) or set(fingers) != {k[1:] for k in keys if k[0] == "w"}:
        errs.append(f"sizing.finger: needs the widest finger of each device kind "
                    f"({', '.join(sorted(k[1:] for k in keys if k[0] == 'w'))}), got {fingers!r}")
        fingers = {}
    if errs:
        return errs
    bad = set()      # keys with an error: their cells' own maxima are not judged against them
    for k, e in keys.items():
        name = f"sizing.keys.{k}"
        bad.add(k)
        if k[:1] not in SIZE_KIND or not isinstance(e, dict):
            errs.append(f"{name}: not a size key (w... or l...) with min, step and max or max_x")
            continue
        if set(e) not in ({"min", "step", "max"}, {"min", "step", "max_x"}):
            errs.append(f"{name}: needs min, step and one of max, max_x, got {sorted(e)}")
            continue
        nonpos = [f for f in e if not _num(e[f]) or e[f] <= 0]
        if nonpos:
            errs.append(f"{name}.{nonpos[0]}: must be a positive number, got {e[nonpos[0]]!r}")
            continue
        lo, step = e["min"], e["step"]
        floor = SIZE_KIND[k[0]]
        for f in ("min", "step", "max"):
            if f in e and not on_grid(e[f]):
                errs.append(f"{name}.{f}: {e[f]} is off the {data['grid']} um grid")
        if lo < r[floor] - 1e-9:
            errs.append(f"{name}.min: {lo} is below {floor} ({r[floor]})")
        if "max" in e and (e["max"] < lo - 1e-9 or not _on_step(e["max"], lo, step)):
            errs.append(f"{name}.max: {e['max']} is not min plus a whole number of steps")
        if "max_x" in e and e["max_x"] < 1:
            errs.append(f"{name}.max_x: {e['max_x']} would end the range below the default")
        if k[0] == "l":
            # the longest gate still leaves licon.11 to the contacts on the neighbouring columns
            longest = e.get("max", 0) or max(cells[c][k] * e["max_x"] for c in sized)
            if t["column_pitch"] < r["licon.1"] / 2 + r["licon.11"] + longest / 2 - 1e-9:
                errs.append(f"{name}: an L of {longest} leaves no contacted pitch in template.column_pitch")
        for c in sized:
            v = cells[c][k]
            hi = e["max"] if "max" in e else v * e["max_x"]
            if not lo - 1e-9 <= v <= hi + 1e-9:
                errs.append(f"{name}: cells.{c}.{k} ({v}) lies outside [{lo}, {hi}]")
            elif not _on_step(v, lo, step):
                errs.append(f"{name}: cells.{c}.{k} ({v}) is off the step {step} from {lo}")
            elif "max_x" in e and not (on_grid(hi) and _on_step(hi, lo, step)):
                errs.append(f"{name}.max_x: {e['max_x']} x cells.{c}.{k} ({v}) = {hi:g} is off the step {step} from {lo}")
        if not any(x.startswith(name) for x in errs):
            bad.discard(k)
    cmax = sz.get("cell_max", {})
    if not isinstance(cmax, dict):
        return errs + [f"sizing.cell_max: must map cells to their own maxima, got {cmax!r}"]
    for c, lim in cmax.items():
        if c not in sized or not isinstance(lim, dict):
            errs.append(f"sizing.cell_max.{c}: not a sized cell with its maxima")
            continue
        for k, v in lim.items():
            name = f"sizing.cell_max.{c}.{k}"
            e = keys.get(k)
            if k in bad:
                continue
            if not isinstance(e, dict) or "min" not in e or "step" not in e:
                errs.append(f"{name}: not a size key")
            elif not _num(v) or not on_grid(v) or not _on_step(v, e["min"], e["step"]):
                errs.append(f"{name}: {v!r} is off the step {e['step']} from {e['min']}")
            elif v < cells[c][k] - 1e-9:
                errs.append(f"{name}: {v} is below the default cells.{c}.{k} ({cells[c][k]})")
    for kind, wf in fingers.items():
        name = f"sizing.finger.{kind}"
        if not _num(wf) or wf < r["difftap.2"] - 1e-9 or not on_grid(wf):
            errs.append(f"{name}: must be at least difftap.2 ({r['difftap.2']}) and on the grid, got {wf!r}")
    return errs


CORNER_KEYS = {"models": str, "temp": (int, float), "pc_peak": (int, float), "vpwr": (int, float),
               "magic_ext": str, "openrcx": str, "liberty": str, "derate": (str, dict)}
CHAR_LISTS = ("loads_ff", "freqs_mhz", "cmos_slews_ns")
CHAR_KEYS = ("cmos_signoff_slew_ns", "max_fanout", "max_capacitance_ff", "steps", "cap_steps", "search_steps",
             "regen_pct", "regen_ps", "resim_pct", "resim_ps")
SDC_KEYS = ("clock_uncertainty_ns", "input_delay_ns", "output_load_ff")
SIGNOFF_KEYS = ("load_ff", "level_high", "level_low", "pc_freq_mhz", "stored_min")


def check_corners(data) -> list[str]:
    errs = []
    corners = data.get("corners")
    if not isinstance(corners, dict) or not corners:
        return ["corners: missing"]
    for name, c in corners.items():
        if not isinstance(c, dict):
            errs.append(f"corners.{name}: not a mapping")
            continue
        for k, typ in CORNER_KEYS.items():
            if k not in c:
                errs.append(f"corners.{name}.{k}: missing")
            elif not isinstance(c[k], typ) or isinstance(c[k], bool):
                errs.append(f"corners.{name}.{k}: {c[k]!r} is not a {'name' if typ is str else 'number'}")
        if c.get("models") not in (None, name):
            errs.append(f"corners.{name}.models: {c.get('models')!r} is not the corner's own models")
        d = c.get("derate")
        if isinstance(d, str) and d != "none" or isinstance(d, dict) and (
                set(d) != {"early", "late"} or not all(_num(v) and v > 0 for v in d.values()) or d["early"] > d["late"]):
            errs.append(f"corners.{name}.derate: 'none' or {{early, late}} with 0 < early <= late, got {d!r}")
    so = data.get("signoff")
    if not isinstance(so, dict):
        return errs + ["signoff: missing"]
    for k in SIGNOFF_KEYS:
        v = so.get(k)
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or v <= 0:
            errs.append(f"signoff.{k}: must be a positive number, got {v!r}")
    if not errs and so["level_low"] >= so["level_high"]:
        errs.append("signoff.level_low: not below level_high")
    return errs + check_char(data)


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def check_char(data) -> list[str]:
    """The characterization grid and limits, and the SDC constants."""
    ch, sdc = data.get("char"), data.get("sdc")
    if not isinstance(ch, dict):
        return ["char: missing"]
    errs = []
    for k in CHAR_LISTS:
        v = ch.get(k)
        if not isinstance(v, list) or len(v) < 2 or not all(_num(x) and x > 0 for x in v) or v != sorted(set(v)):
            errs.append(f"char.{k}: must be two or more positive numbers, rising, got {v!r}")
    for k in CHAR_KEYS:
        if not _num(ch.get(k)) or ch[k] <= 0:
            errs.append(f"char.{k}: must be a positive number, got {ch.get(k)!r}")
    ap = ch.get("arrival_pct")
    if not (_num(ap) and 0 < ap < 100):
        errs.append(f"char.arrival_pct: must be a percentage of the peak between 0 and 100, got {ap!r}")
    for k in ("slew_pct", "slew_fall_pct"):
        sl = ch.get(k)
        if not (isinstance(sl, list) and len(sl) == 2 and all(_num(x) for x in sl) and 0 < sl[0] < sl[1] < 100):
            errs.append(f"char.{k}: must be [lower, upper] with 0 < lower < upper < 100, got {sl!r}")
    if not errs:
        if ch["max_capacitance_ff"] != ch["loads_ff"][-1]:
            errs.append("char.max_capacitance_ff: must be the largest characterized load")
        if ch["cmos_signoff_slew_ns"] not in ch["cmos_slews_ns"]:
            errs.append("char.cmos_signoff_slew_ns: not one of cmos_slews_ns")
        so = data.get("signoff") or {}
        if so.get("pc_freq_mhz") not in ch["freqs_mhz"]:
            errs.append("char.freqs_mhz: must hold signoff.pc_freq_mhz")
        if so.get("load_ff") not in ch["loads_ff"]:
            errs.append("char.loads_ff: must hold signoff.load_ff")
    if not isinstance(sdc, dict):
        return errs + ["sdc: missing"]
    for k in SDC_KEYS:
        if not _num(sdc.get(k)) or sdc[k] < 0:
            errs.append(f"sdc.{k}: must be a number >= 0, got {sdc.get(k)!r}")
    return errs


CLOCK_KEYS = ("offset", "rise", "high", "fall")


def check_clocking(data) -> list[str]:
    """One waveform per power-clock track, in fractions of the period that fit in one period."""
    clk = data.get("clocking")
    tracks = data["template"]["power_clocks"]["tracks"]
    if not isinstance(clk, dict):
        return ["clocking: missing"]
    errs = [f"clocking.{n}: missing for power-clock track {n}" for n in tracks if n not in clk]
    errs += [f"clocking.{n}: no power-clock track carries it" for n in clk if n not in tracks]
    for n, w in clk.items():
        if not isinstance(w, dict) or set(w) != set(CLOCK_KEYS):
            errs.append(f"clocking.{n}: needs exactly {', '.join(CLOCK_KEYS)}")
            continue
        if any(not isinstance(w[k], (int, float)) or isinstance(w[k], bool) or not 0 <= w[k] < 1 for k in CLOCK_KEYS):
            errs.append(f"clocking.{n}: every fraction must lie in [0, 1)")
        elif w["rise"] <= 0 or w["fall"] <= 0 or w["rise"] + w["high"] + w["fall"] > 1 + 1e-12:
            errs.append(f"clocking.{n}: rise and fall must be positive and rise + high + fall at most 1")
    return errs


def check_energy_settle(data) -> list[str]:
    """The settling counts of the energy bench: a tolerance in (0, 100) %, a whole number of periods
    (at least 1) per cell, and one for every I-ECRL cell of the library."""
    es = data.get("energy_settle")
    if not isinstance(es, dict):
        return ["energy_settle: missing"]
    errs = []
    tol = es.get("tolerance_pct")
    if not _num(tol) or not 0 < tol < 100:
        errs.append(f"energy_settle.tolerance_pct: must be a number in (0, 100), got {tol!r}")
    cells = es.get("cells")
    if not isinstance(cells, dict):
        return errs + ["energy_settle.cells: missing"]
    for cell, k in cells.items():
        if not isinstance(k, int) or isinstance(k, bool) or k < 1:
            errs.append(f"energy_settle.cells.{cell}: must be a whole number of periods, at least 1, got {k!r}")
    from .cells import DRAW, TOPOLOGIES      # the generator imports this module: look it up when asked
    clocked = [c for c in DRAW if c in TOPOLOGIES and any(s.clock for s in TOPOLOGIES[c].stages)]
    errs += [f"energy_settle.cells.{c}: missing (every I-ECRL cell of the library needs its count)"
             for c in clocked if c not in cells]
    return errs


def nm(v: float) -> int:
    return int(round(v * 1000))


@dataclass(frozen=True)
class Rules:
    data: dict
    x1: dict = field(default_factory=dict, compare=False)   # cell -> the table's sizes, once with_sizes changed them

    def __getitem__(self, name: str) -> int:
        """A kit rule in nm (areas in nm^2)."""
        v = self.data["rules"][name]
        return int(round(v * 1e6)) if name in AREA_RULES else nm(v)

    def t(self, dotted: str) -> int:
        """A template length in nm."""
        return nm(_dig(self.data["template"], dotted))

    def tv(self, dotted: str):
        return _dig(self.data["template"], dotted)

    def layer(self, name: str) -> tuple[int, int]:
        return tuple(self.data["layers"][name])

    def corner(self, name: str) -> dict:
        """A sign-off corner by name; an unknown one is a RuleError that names the known ones."""
        corners = self.data["corners"]
        if name not in corners:
            raise RuleError(f"unknown corner {name!r} (the table has {', '.join(corners)})")
        return dict(corners[name], name=name)

    def clock(self, name: str) -> dict:
        """A power clock's waveform, fractions of the period (offset, rise, high, fall)."""
        return dict(self.data["clocking"][name])

    @property
    def clocks(self) -> tuple[str, ...]:
        """The power-clock nets, in track order."""
        tr = self.tv("power_clocks.tracks")
        return tuple(sorted(tr, key=tr.get))

    def signoff(self, key: str) -> float:
        return self.data["signoff"][key]

    def char(self, key: str):
        return self.data["char"][key]

    def sdc(self, key: str) -> float:
        return self.data["sdc"][key]

    def energy_settle(self, cell: str) -> int:
        """Settling periods before `cell`'s energy window (energy_settle.cells; a variant of an
        I-ECRL cell without its own takes its base cell's). RuleError for any other cell."""
        cells = self.data["energy_settle"]["cells"]
        if cell in cells:
            return cells[cell]
        from .cells import variant_of
        v = variant_of(cell)
        if v is None or v[0] not in cells:
            raise RuleError(f"no settling count for {cell!r} in the table's energy_settle.cells")
        return cells[v[0]]

    @property
    def settle_tolerance(self) -> float:
        """energy_settle.tolerance_pct as a fraction: how far a settled energy figure may move."""
        return self.data["energy_settle"]["tolerance_pct"] / 100

    def sizes(self, cell: str) -> dict[str, int]:
        """A cell's device sizes in nm: its cells: entry, or a variant's (serec.cells.variants):
        its drive's entry (cells.<base>_<drive>), with P1/P2 L at least the long-L length for ll."""
        cells = self.data["cells"]
        if cell in cells:
            return {k: nm(v) for k, v in cells[cell].items()}
        from .cells import variant_of, variants
        v = variant_of(cell)
        if v is None:
            raise RuleError(f"no sizes for {cell!r} in the table's cells:")
        base, drive, pload = v
        key = variants.sizes_key(base, drive)
        if key not in cells:
            raise RuleError(f"{cell}: the table has no X{drive} sizes of {base} (cells.{key})")
        sz = {k: nm(x) for k, x in cells[key].items()}
        if pload == "ll":
            sz["lp"] = max(sz["lp"], nm(self.long_l()))
        return sz

    def long_l(self) -> float:
        """The long-L option's P1/P2 length (um): size_loop.ll_factor above the lp box's minimum,
        on its step (0.15 -> 0.18 um)."""
        e = self.data["sizing"]["keys"]["lp"]
        lo, step = e["min"], e["step"]
        return round(lo + round((lo * self.data["size_loop"]["ll_factor"] - lo) / step) * step, 6)

    def size_box(self, cell: str) -> dict[str, tuple[float, float, float]]:
        """A sized cell's box: size key -> (min, max, step) in um. The range of a key given as
        max_x ends at that many times the cell's X1 default (the table's, even on a Rules from
        with_sizes), or at the cell's own maximum (sizing.cell_max) where that is lower.
        RuleError for a cell without a box."""
        sz = self.data["sizing"]
        if cell not in sz["cells"]:
            from .cells import DRAW      # the generator imports this module: look it up when asked
            known = list(DRAW) + [c for c in self.data["cells"] if c not in DRAW]
            if cell in known:
                raise RuleError(f"{cell} has no size box (sized cells: {', '.join(sz['cells'])})")
            raise RuleError(f"unknown cell {cell!r} (sized cells: {', '.join(sz['cells'])})")
        x1 = self.x1.get(cell) or self.data["cells"][cell]
        own = sz.get("cell_max", {}).get(cell, {})
        box = {}
        for k, e in sz["keys"].items():
            hi = e["max"] if "max" in e else e["max_x"] * x1[k]
            box[k] = (round(e["min"], 6), round(min(hi, own.get(k, hi)), 6), round(e["step"], 6))
        return box

    def with_sizes(self, cell: str, sizes: dict[str, float]) -> "Rules":
        """A Rules whose cells.<cell> holds `sizes` (um, keys as in cells:; a missing key keeps
        its value). RuleError, one line, for a cell without a box, an unknown key, or a value
        below its minimum, above its maximum or off its step."""
        box = self.size_box(cell)
        if not isinstance(sizes, dict):
            raise RuleError(f"{cell}: sizes must map size keys to um, got {sizes!r}")
        new = {}
        for k, v in sizes.items():
            if k not in box:
                raise RuleError(f"{cell}: unknown size key {k!r} (keys: {', '.join(box)})")
            lo, hi, step = box[k]
            if not _num(v):
                raise RuleError(f"{cell}.{k}: {v!r} is not a size in um")
            if v < lo - 1e-9:
                raise RuleError(f"{cell}.{k}: {v:g} is below the minimum {lo:g}")
            if v > hi + 1e-9:
                raise RuleError(f"{cell}.{k}: {v:g} is above the maximum {hi:g}")
            if not _on_step(v, lo, step):
                raise RuleError(f"{cell}.{k}: {v:g} is off the {step:g} um step from {lo:g}")
            new[k] = round(lo + round((v - lo) / step) * step, 6)
        data = copy.deepcopy(self.data)
        data["cells"][cell].update(new)
        x1 = dict(self.x1)
        x1.setdefault(cell, dict(self.data["cells"][cell]))
        return Rules(data, x1)

    @property
    def grid(self) -> int:
        """The manufacturing grid in nm."""
        return nm(self.data["grid"])

    def snap_up(self, v: int) -> int:
        return -(-v // self.grid) * self.grid

    def track_y(self, k: int) -> int:
        return self.t("tracks.offset") + k * self.t("tracks.pitch")


def load(path: Path | str = TABLE) -> Rules:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        why = " ".join(str(e).split())   # YAML errors span lines; one line names the problem
        raise RuleError(f"{path}: cannot read: {why}") from e
    errs = check_table(data)
    if errs:
        raise RuleError("\n".join(f"{path}: {e}" for e in errs))
    return Rules(data)
