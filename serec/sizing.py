"""`serec size`: the sizing loop (SPEC, Sizing). Draw, sign off, extract, simulate, adjust, until
the Pareto front of the cost terms stops growing.

One iterate (`evaluate`, in its own folder, in a worker process): draw the cell at the sizes
(Rules.with_sizes), Magic drc(full) and the kit's KLayout deck on the cell between two taps,
netgen LVS against the hand schematic with those sizes, the met1 access points of its LEF pins,
then per corner Magic R+C extraction in the corner's style, one ngspice session with every
vector (serec.sim.cost) and the driven bench (serec.sim.driven: every vector with the cell's inputs
from library cells on the same ramp, an X1 iecrl_buf, the table's X1 of its kind and the iterate
itself, at the loop's frequency, its outputs at the loop's load). Its cost terms, each at the
worst corner: energy (fJ a cycle, lower is better), delay (the cell's own lag, ps, lower), area (sites, lower), access (the fewest met1
access points of any signal pin, higher). An iterate that misses DRC, LVS, a level of either bench
or a pin's access, or in which a tool fails, is infeasible with its reason and never on the front.

The search (no random numbers, so the same command writes the same CSV): a pattern search over
the table's size box. The start is expanded first: its neighbours one move up and down in each
free size (pull-down W, P1/P2 W and L), evaluated in parallel; then each point of the front in
turn (ranked by the cost terms in the order given), then, once every front point is expanded,
the moves are halved (never below the table's step) and the front expanded again. It stops when
`stall` iterates in a row added nothing to the front, at the iteration budget, or when every
front point is expanded at the smallest move. Terms are compared as the CSV prints them (energy
to 0.001 fJ, delay to 0.1 ps), so the front can be recomputed from the CSV alone.

The chosen point: among the front points no worse than the start in any term, the best by the
terms in the order given (energy first by default); if the start is infeasible, the best front
point by that order.
"""
from __future__ import annotations

import csv
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import yaml

from .cells import TOPOLOGIES
from .rules import RuleError, Rules

DRIVES = (1, 2, 4)
TERMS = {"energy": "min", "delay": "min", "area": "min", "access": "max"}
FREE = ("wn", "wp", "lp")            # what the loop moves; ln stays at the table's value
KEYS = ("wn", "ln", "wp", "lp")
PLOADS = ("svt", "hvt", "ll")
# CSV resolution of the terms: what the front is computed on
DIGITS = {"energy": 3, "delay": 1, "area": 0, "access": 0}


class SizingError(RuntimeError):
    """Bad input to the loop; str() is the one line to print."""


@dataclass(frozen=True)
class Options:
    cell: str
    corners: tuple[str, ...]
    freq: float
    cost: tuple[str, ...]
    pload: str
    load: float                     # F on each output (the rated load, drive x sign-off load, unless --load)
    iterations: int                 # the budget and the stall count: the command line's or size_loop's
    stall: int
    jobs: int
    out: Path
    start: dict                     # sizes (um) the first iterate takes
    drive: int = 1                  # the drive the sizes are for (serec.sim.driven's drivers)


def loop_setting(r: Rules, key: str):
    return r.data["size_loop"][key]


def number(name: str, text, kind=float):
    """A command-line number, or a SizingError naming the option."""
    try:
        return kind(text)
    except (TypeError, ValueError):
        raise SizingError(f"{name} must be a{'n integer' if kind is int else ' number'}, not {text!r}") from None


def check(r: Rules, cell: str, corners, freq, cost, pload: str, iterations, stall, start: dict | None,
          jobs: int = 1) -> dict:
    """Every input of the loop, before anything is written: the start's sizes (um)."""
    sized = r.data["sizing"]["cells"]
    if cell not in sized:
        raise SizingError(f"unknown cell {cell!r} (serec size takes the cells with a size box: {', '.join(sized)})")
    for c in corners:
        r.corner(c)
    if not corners:
        raise SizingError("no corner given")
    bad = [t for t in cost if t not in TERMS]
    if bad or not cost:
        raise SizingError(f"unknown cost term {bad[0] if bad else '(none)'!r} (terms: {', '.join(TERMS)})")
    if not (isinstance(freq, (int, float)) and math.isfinite(freq) and freq > 0):
        raise SizingError(f"--freq must be a positive frequency in Hz, not {freq!r}")
    if iterations < 1:
        raise SizingError(f"--iterations must be at least 1, not {iterations}")
    if stall < 1:
        raise SizingError(f"--stall must be at least 1, not {stall}")
    if jobs < 1:
        raise SizingError(f"--jobs must be at least 1, not {jobs}")
    if pload not in PLOADS:
        raise SizingError(f"unknown --pload {pload!r} ({', '.join(PLOADS)})")
    sizes = {k: v / 1e3 for k, v in r.sizes(cell).items()}
    if pload == "ll":
        sizes["lp"] = r.long_l()
    sizes.update(start or {})
    r.with_sizes(cell, sizes)            # RuleError: a key or value the box refuses
    box = box_of(r, cell, pload)
    if pload == "ll" and sizes["lp"] < box["lp"][0] - 1e-9:
        raise SizingError(f"--pload ll: lp {sizes['lp']} is below the long-L minimum {box['lp'][0]}")
    return sizes


def box_of(r: Rules, cell: str, pload: str) -> dict:
    box = dict(r.size_box(cell))
    if pload == "ll":
        lo, hi, step = box["lp"]
        box["lp"] = (r.long_l(), hi, step)
    return box


def read_sizes(path: Path) -> dict:
    """A sizes YAML (the keys of the table's cells: entry, um)."""
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SizingError(f"{path}: cannot read: {' '.join(str(e).split())}") from e
    if not isinstance(data, dict):
        raise SizingError(f"{path}: not a mapping of size keys to um")
    return data


# -- one iterate -------------------------------------------------------------------------------

_TAPS: dict = {}


def _tap(r: Rules, work: Path):
    """The tap cell, drawn once a worker (its own folder: workers never share one)."""
    from .signoff import flow
    if work not in _TAPS:
        _TAPS[work] = flow.drawn(flow.draw(r, "tap"), work)
    return _TAPS[work]


_DRIVERS: dict = {}


def _driver_nets(r: Rules, cell: str, corner: str, work: Path) -> dict[str, Path]:
    """The driven bench's drivers of `cell` (serec.sim.driven.driver_cells: the X1 iecrl_buf and the
    cell's X1 from the table) drawn and extracted at `corner` once a worker, in its own folder."""
    from .signoff import flow
    from .sim import driven
    out = {}
    for q, dc in driven.driver_cells(cell).items():
        if q == "own":
            continue
        key = (work, dc, corner)
        if key not in _DRIVERS:
            d = flow.drawn(flow.draw(r, dc), work / dc)
            _DRIVERS[key] = flow.extract(d, work / dc, r, corner)
        out[dc] = _DRIVERS[key]
    return out


def _first_line(e: BaseException) -> str:
    text = " ".join(str(e).split()) or type(e).__name__
    return text[:300]


def _bench_at(r: Rules, freq: float):
    from dataclasses import replace
    from .sim import bench
    return replace(bench.Bench.from_rules(r), freq=freq)


def evaluate(index: int, r: Rules, cell: str, sizes: dict, corners: tuple, freq: float, work: Path,
             load: float | None = None, pload: str = "svt", drive: int = 1) -> dict:
    """One iterate in folder `work`: the CSV row (see COLUMNS) plus 'seconds'. The cell is drawn
    as its `pload` variant (serec.cells.variants) at `sizes`; load: F on each output (default the
    sign-off load); drive: the drive the iterate stands for, which sets its drivers' loads in the
    driven bench (serec.sim.driven: its inputs from the X1 iecrl_buf, the table's X1 of its kind
    and itself, at the loop's frequency, its outputs at `load`)."""
    from . import pins
    from .signoff import flow
    from .sim import cost, driven
    t0 = time.perf_counter()
    row = {"iterate": index, **{k: sizes[k] for k in KEYS}, "feasible": 0, "reason": ""}
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    steps: list[str] = []
    try:
        so = flow.sized(r, cell, sizes, work, tap=_tap(r, work.parent / f"tap_{os.getpid()}"), steps=steps,
                        pload=pload)
        rs, d, lvs = so["rules"], so["drawn"], so["lvs"]
        row["sites"] = d.width // rs.t("site.width")
        row["drc_magic"], row["drc_klayout"] = (sum(so["drc"][t].values()) for t in ("magic", "klayout"))
        row["lvs"] = "match" if lvs["ok"] else "mismatch"
        pts = so["points"]
        row["access"] = min(len(set(v)) for v in pts.values())
        rejected = pins.verdict(pts)
        reasons = []
        if row["drc_magic"] or row["drc_klayout"]:
            reasons.append(f"DRC magic {row['drc_magic']} klayout {row['drc_klayout']}")
        if not lvs["ok"]:
            reasons.append(f"LVS {' '.join(lvs['final'].split())[:120]}")
        reasons += [f"pins {x}" for x in rejected]
        for c in corners:
            steps.append(f"sim {c}")
            net = flow.extract(d, work, rs, c)
            res = cost.corner_costs(net, TOPOLOGIES[d.name], rs.corner(c), rs, freq, work / f"sim_{c}", load)
            row[f"energy_{c}_fJ"] = round(res["energy"] * 1e15, DIGITS["energy"])
            row[f"delay_{c}_ps"] = round(res["lag"] * 1e12, DIGITS["delay"]) if res["lag"] is not None else ""
            row[f"worst_high_{c}"] = round(res["worst_high"], 4)
            row[f"worst_low_{c}"] = round(res["worst_low"], 4)
            reasons += [f"{c} {f}" for f in res["failures"][:2]]
            steps.append(f"driven {c}")
            nets = _driver_nets(r, d.name, c, work.parent / f"drivers_{os.getpid()}")
            try:
                dv = driven.check(r, d.name, net, nets, rs.corner(c), work / f"driven_{c}",
                                  b=_bench_at(r, freq), load=load, drive=drive)
            except Exception as e:     # the bench could not run (an input edge longer than the valley):
                reasons.append(f"{c} driven bench: {_first_line(e)}")      # infeasible, the rest kept
                continue
            row[f"driven_high_{c}"] = round(dv["worst_high"], 4)
            row[f"driven_low_{c}"] = round(dv["worst_low"], 4)
            reasons += [f"{c} driven {f}" for f in dv["failures"][:2]]
        row["feasible"] = int(not reasons)
        row["reason"] = "; ".join(reasons)
    except Exception as e:       # a tool failing inside an iterate: infeasible, the loop goes on
        row["reason"] = f"{steps[-1] if steps else 'draw'}: {_first_line(e)}"
    row["seconds"] = round(time.perf_counter() - t0, 1)
    return row


# -- terms, dominance, the front ---------------------------------------------------------------

def terms(row: dict, corners, cost) -> tuple | None:
    """The row's cost terms in `cost` order, worst corner, as the CSV prints them; None when the
    row is infeasible or a term is missing."""
    if not int(row.get("feasible") or 0):
        return None
    out = []
    for t in cost:
        try:
            if t in ("energy", "delay"):
                unit = "fJ" if t == "energy" else "ps"
                v = max(float(row[f"{t}_{c}_{unit}"]) for c in corners)
            elif t == "area":
                v = float(row["sites"])
            else:
                v = float(row["access"])
        except (KeyError, ValueError, TypeError):
            return None
        out.append(round(v, DIGITS[t]))
    return tuple(out)


def dominates(a: tuple, b: tuple, cost) -> bool:
    """No term of a worse than b's, one better."""
    better = False
    for t, x, y in zip(cost, a, b):
        if TERMS[t] == "max":
            x, y = -x, -y
        if x > y:
            return False
        better |= x < y
    return better


def front(rows: list[dict], corners, cost) -> list[dict]:
    """The feasible rows no other feasible row dominates (of equal terms, the first), ranked by
    the terms in `cost` order (a max term counted down)."""
    feas = [(r, terms(r, corners, cost)) for r in rows]
    feas = [(r, t) for r, t in feas if t is not None]
    out, seen = [], set()
    for r, t in sorted(feas, key=lambda rt: int(rt[0]["iterate"])):
        if t in seen or any(dominates(u, t, cost) for _, u in feas):
            continue
        seen.add(t)
        out.append((r, t))
    return [r for r, t in sorted(out, key=lambda rt: _rank(rt[1], cost))]


def _rank(t: tuple, cost) -> tuple:
    return tuple(-x if TERMS[c] == "max" else x for c, x in zip(cost, t))


def adds_to_front(row: dict, earlier: list[dict], corners, cost) -> bool:
    """Was the row, when it ended, feasible and neither dominated by nor equal to an earlier one?"""
    t = terms(row, corners, cost)
    if t is None:
        return False
    for e in earlier:
        u = terms(e, corners, cost)
        if u is not None and (u == t or dominates(u, t, cost)):
            return False
    return True


def choose(rows: list[dict], start: dict, corners, cost) -> dict | None:
    """The chosen point (see the module's text)."""
    fr = front(rows, corners, cost)
    ts = terms(start, corners, cost)
    if ts is None:
        return fr[0] if fr else None
    # a feasible start is on the front or some front point is no worse in any term
    ok = [r for r in fr if all((x >= y if TERMS[c] == "max" else x <= y)
                               for c, x, y in zip(cost, terms(r, corners, cost), ts))]
    return ok[0]


# -- the loop ----------------------------------------------------------------------------------

def columns(corners) -> list[str]:
    per = [f"{k}_{c}_{u}" for k, u in (("energy", "fJ"), ("delay", "ps")) for c in corners]
    lv = [f"{k}_{c}" for c in corners for k in ("worst_high", "worst_low", "driven_high", "driven_low")]
    return ["iterate", *KEYS, "sites", *per, "access", *lv, "drc_magic", "drc_klayout", "lvs", "feasible", "reason"]


def _key(sizes: dict) -> tuple:
    return tuple(round(sizes[k], 6) for k in KEYS)


def neighbours(sizes: dict, moves: dict, box: dict) -> list[dict]:
    """One move down and up in each free size, inside the box, on its step."""
    out = []
    for k in FREE:
        lo, hi, step = box[k]
        for sgn in (-1, 1):
            v = round(sizes[k] + sgn * moves[k], 6)
            v = round(lo + round((v - lo) / step) * step, 6)
            if lo - 1e-9 <= v <= hi + 1e-9 and abs(v - sizes[k]) > 1e-9:
                out.append({**sizes, k: v})
    return out


def _write_csv(path: Path, rows: list[dict], cols: list[str]) -> None:
    tmp = path.with_suffix(".tmp")
    with tmp.open("w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=cols, extrasaction="ignore")
        w.writeheader()
        for row in rows:
            w.writerow(row)
    tmp.replace(path)


def _progress(row: dict, corners, n_front: int, budget: int) -> str:
    sz = " ".join(f"{k}={row[k]:g}" for k in KEYS)
    if not int(row["feasible"]) and "sites" not in row:
        return f"it {row['iterate']:3d}/{budget} {sz}: infeasible, {row['reason']} ({row['seconds']:.0f} s)"
    e = "/".join(str(row.get(f"energy_{c}_fJ", "-")) for c in corners)
    d = "/".join(str(row.get(f"delay_{c}_ps", "-")) for c in corners)
    verdict = "feasible" if int(row["feasible"]) else f"infeasible, {row['reason']}"
    return (f"it {row['iterate']:3d}/{budget} {sz} sites {row.get('sites', '-')}: energy {e} fJ, lag {d} ps "
            f"({'/'.join(corners)}), access {row.get('access', '-')}: {verdict}; front {n_front} "
            f"({row['seconds']:.0f} s)")


def run(r: Rules, o: Options, echo=print) -> dict:
    """The loop; writes OUT/iterates.csv (a row as each iterate ends, sorted at the end),
    OUT/front.csv, OUT/chosen.yaml and OUT/front.png. Returns {'rows', 'front', 'chosen', 'start'}."""
    box = box_of(r, o.cell, o.pload)
    out = Path(o.out)
    out.mkdir(parents=True, exist_ok=True)
    cols = columns(o.corners)
    csv_path = out / "iterates.csv"
    with csv_path.open("w", newline="") as f:
        csv.DictWriter(f, fieldnames=cols).writeheader()
    rows: list[dict] = []
    archive: dict[tuple, dict] = {}
    moves = {k: max(box[k][2], loop_setting(r, "moves")[k]) for k in FREE}
    expanded: set = set()
    stall = 0
    stop_why = "budget"

    def batch(sizes_list: list[dict]) -> None:
        nonlocal stall
        first = len(rows)
        jobs = {first + i: s for i, s in enumerate(sizes_list)}
        done: dict[int, dict] = {}
        with ProcessPoolExecutor(max_workers=max(1, min(o.jobs, len(jobs)))) as ex:
            pending = {ex.submit(evaluate, i, r, o.cell, s, o.corners, o.freq, out / f"it{i:03d}", o.load, o.pload,
                                  o.drive): i
                       for i, s in jobs.items()}
            while pending:
                fin, _ = wait(pending, return_when=FIRST_COMPLETED)
                for fu in fin:
                    i = pending.pop(fu)
                    done[i] = fu.result()
                    with csv_path.open("a", newline="") as f:      # as soon as it ends
                        csv.DictWriter(f, fieldnames=cols, extrasaction="ignore").writerow(done[i])
        for i in sorted(done):
            row = done[i]
            added = adds_to_front(row, rows, o.corners, o.cost)
            rows.append(row)
            archive[_key(row)] = row
            stall = 0 if added else stall + 1
            echo(_progress(row, o.corners, len(front(rows, o.corners, o.cost)), o.iterations))

    batch([o.start])
    while len(rows) < o.iterations:
        if stall >= o.stall:
            stop_why = f"{o.stall} iterates in a row added nothing to the front"
            break
        fr = front(rows, o.corners, o.cost) or [x for x in rows if not int(x["feasible"])]
        base = next((x for x in fr if (_key(x), tuple(moves.values())) not in expanded), None)
        if base is None:
            if all(moves[k] <= box[k][2] + 1e-9 for k in FREE):
                stop_why = "every front point expanded at the smallest move"
                break
            moves = {k: max(box[k][2], round(round(moves[k] / 2 / box[k][2]) * box[k][2], 6)) for k in FREE}
            continue
        expanded.add((_key(base), tuple(moves.values())))
        props = [s for s in neighbours({k: base[k] for k in KEYS}, moves, box) if _key(s) not in archive]
        props = list({_key(s): s for s in props}.values())[: o.iterations - len(rows)]
        if props:
            batch(props)
    rows.sort(key=lambda x: int(x["iterate"]))
    _write_csv(csv_path, rows, cols)
    fr = front(rows, o.corners, o.cost)
    _write_csv(out / "front.csv", fr, cols)
    chosen = choose(rows, rows[0], o.corners, o.cost)
    if chosen is not None:
        (out / "chosen.yaml").write_text(
            f"# {o.cell}: the chosen point of {csv_path.name} (iterate {chosen['iterate']}), serec draw --sizes\n"
            + "".join(f"{k}: {chosen[k]:g}\n" for k in KEYS))
    plot(rows, fr, rows[0], chosen, o, out / "front.png")
    echo(f"{o.cell}: {len(rows)} iterates ({sum(1 for x in rows if not int(x['feasible']))} infeasible), "
         f"front {len(fr)}, stopped: {stop_why}")
    return {"rows": rows, "front": fr, "chosen": chosen, "start": rows[0], "stopped": stop_why}


def plot(rows, fr, start, chosen, o: Options, path: Path) -> None:
    """Energy against lag (worst corner) of every feasible iterate, the front, the start and the choice."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pair = ("energy", "delay")

    def xy(rs):
        ts = [terms(x, o.corners, pair) for x in rs]
        return [t[1] for t in ts if t], [t[0] for t in ts if t]
    fig, ax = plt.subplots(figsize=(5.5, 4))
    ax.scatter(*xy(rows), s=14, c="0.7", label="feasible iterates")
    ax.scatter(*xy(fr), s=26, c="tab:red", label=f"front ({', '.join(o.cost)})")
    ax.scatter(*xy([start]), s=70, marker="s", facecolors="none", edgecolors="k", label="start")
    if chosen is not None:
        ax.scatter(*xy([chosen]), s=90, marker="*", c="tab:blue", label="chosen")
    ax.set_xlabel(f"lag, worst of {'/'.join(o.corners)} (ps)")
    ax.set_ylabel("energy per cycle, worst corner (fJ)")
    ax.set_title(f"serec size {o.cell} ({o.pload}), {o.freq / 1e6:g} MHz, {o.load * 1e15:g} fF")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def apply(table: Path, cell: str, sizes: dict, add: bool = False) -> None:
    """Write the sizes into the table's cells.<cell> entry, keeping the rest of the file; add: a
    missing entry is added after the last one of cells:."""
    text = Path(table).read_text()
    pat = re.compile(rf"^(  {re.escape(cell)}: )\{{[^}}]*\}}", re.M)
    if not pat.search(text) and add:
        last = list(re.finditer(r"^  [a-z0-9_]+: \{(w|l)[^}]*\}.*$", text[:text.index("\nsizing:")], re.M))[-1]
        text = text[:last.end()] + f"\n  {cell}: {{}}" + text[last.end():]
    if not pat.search(text):
        raise SizingError(f"{table}: no one-line cells.{cell} entry to write")
    new = pat.sub(lambda m: m.group(1) + "{" + ", ".join(f"{k}: {sizes[k]:g}" for k in KEYS) + "}", text, count=1)
    Path(table).write_text(new)


# -- drives (X2, X4) -------------------------------------------------------------------------

DRIVE_CORNERS = ("tt", "ss")


def read_csv(path: Path) -> list[dict]:
    with Path(path).open(newline="") as f:
        return list(csv.DictReader(f))


def pick_drive(r: Rules, cell: str, x1: dict, rows: list[dict], corners=DRIVE_CORNERS) -> dict | None:
    """The drive rule (README, Drives): of the feasible iterates of a run at k times the sign-off
    load with P1/P2 at the minimum L (the hvt and ll variants change only P1/P2's Vt and L), those
    whose lag (worst corner) is no worse than the X1 cell's at the sign-off load (`x1`, its run's
    one iterate); of those the smallest cell: the fewest sites, then the least device width
    (wn + wp), then the least energy. None if no iterate qualifies."""
    ref = terms(x1, corners, ("delay",))
    if ref is None:
        raise SizingError(f"{cell}: the X1 iterate is infeasible or has no lag")
    lo = r.size_box(cell)["lp"][0]
    ok = []
    for row in rows:
        t = terms(row, corners, ("delay", "area", "energy"))
        if t is not None and abs(float(row["lp"]) - lo) < 1e-9 and t[0] <= ref[0]:
            ok.append(((t[1], round(float(row["wn"]) + float(row["wp"]), 6), t[2], int(row["iterate"])), row))
    return min(ok, key=lambda x: x[0])[1] if ok else None


def _pick_main(argv: list[str]) -> int:
    """python3 -m serec.sizing pick CELL DIR [--apply]: the drive rule on DIR/CELL_x1_iterates.csv
    and DIR/CELL_x{2,4}_iterates.csv; --apply writes cells.CELL_2 and cells.CELL_4 into the table."""
    from . import rules as rulesmod
    cell, folder = argv[0], Path(argv[1])
    r = rulesmod.load()
    x1 = read_csv(folder / f"{cell}_x1_iterates.csv")[0]
    missed = 0
    for k in (2, 4):
        row = pick_drive(r, cell, x1, read_csv(folder / f"{cell}_x{k}_iterates.csv"))
        if row is None:
            print(f"{cell} X{k}: no iterate meets the rule (none as fast as X1 at {k}x the load)", file=sys.stderr)
            missed += 1
            continue
        sizes = {key: float(row[key]) for key in KEYS}
        print(f"{cell}_{k}: iterate {row['iterate']}, " + ", ".join(f"{key} {v:g}" for key, v in sizes.items()))
        if "--apply" in argv:
            apply(rulesmod.TABLE, f"{cell}_{k}", sizes, add=True)
    return 1 if missed else 0


if __name__ == "__main__":
    if len(sys.argv) < 4 and (len(sys.argv) < 2 or sys.argv[1] != "pick"):
        sys.exit("usage: python3 -m serec.sizing pick CELL DIR [--apply]")
    sys.exit(_pick_main(sys.argv[2:]))
