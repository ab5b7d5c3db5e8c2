"""An independent reading of a sizing run's CSVs (apart from serec/sizing.py on purpose): from
SPEC's Sizing section alone, which rows are feasible, which dominate, and whether front.csv is
exactly the set of feasible rows no feasible row dominates.

Feasible (SPEC): DRC 0 in both tools, LVS match, every level within signoff.level_high/low at every
corner, on the ideal bench and on the driven bench (driven_high/low), every pin with at least two
access points. Terms, worst corner: energy and delay lower is
better, area (sites) lower, access higher.
"""
from __future__ import annotations

import csv
from pathlib import Path

SENSE = {"energy": -1, "delay": -1, "area": -1, "access": +1}     # +1: higher is better


def read(path: Path) -> list[dict]:
    with Path(path).open() as f:
        return list(csv.DictReader(f))


def corners_of(row: dict) -> list[str]:
    return sorted(k[len("energy_"):-len("_fJ")] for k in row if k.startswith("energy_") and k.endswith("_fJ"))


def why_infeasible(row: dict, high: float, low: float) -> list[str]:
    """Why the row is not feasible (empty: it is). A row the loop marked infeasible stays so (its
    reason may be one the CSV has no column for, such as two pins on one track)."""
    why = [] if row.get("feasible") == "1" else [f"marked infeasible ({row.get('reason')})"]
    try:
        if int(row["drc_magic"]) or int(row["drc_klayout"]):
            why.append("drc")
    except ValueError:
        why.append("no drc")
    if row.get("lvs") != "match":
        why.append("lvs")
    for c in corners_of(row):
        try:
            if float(row[f"worst_high_{c}"]) < high or float(row[f"worst_low_{c}"]) > low:
                why.append(f"levels {c}")
            # the driven bench's levels (the cell's inputs from library cells on the same ramp)
            if float(row[f"driven_high_{c}"]) < high or float(row[f"driven_low_{c}"]) > low:
                why.append(f"driven levels {c}")
            float(row[f"energy_{c}_fJ"]), float(row[f"delay_{c}_ps"])
        except ValueError:
            why.append(f"no figures {c}")
    try:
        if int(row["access"]) < 2:
            why.append("access")
    except ValueError:
        why.append("no access")
    return why


def vector(row: dict, cost) -> tuple:
    cs = corners_of(row)
    v = {"energy": max(float(row[f"energy_{c}_fJ"]) for c in cs),
         "delay": max(float(row[f"delay_{c}_ps"]) for c in cs),
         "area": float(row["sites"]), "access": float(row["access"])}
    return tuple(SENSE[t] * v[t] for t in cost)     # every entry: higher is better


def better_or_equal(a: tuple, b: tuple) -> bool:
    return all(x >= y for x, y in zip(a, b))


def dominates(a: tuple, b: tuple) -> bool:
    return better_or_equal(a, b) and a != b


def problems(rows: list[dict], front: list[dict], cost, high: float, low: float) -> list[str]:
    """Every way front.csv differs from the front of the iterates (empty: it is the front)."""
    out = []
    feas = [r for r in rows if not why_infeasible(r, high, low)]
    vecs = {r["iterate"]: vector(r, cost) for r in feas}
    expect = {i for i, v in vecs.items() if not any(dominates(u, v) for u in vecs.values())}
    # of rows with equal terms the front keeps one
    kept = {}
    for i in sorted(expect, key=int):
        kept.setdefault(vecs[i], i)
    for r in front:
        i = r["iterate"]
        if why_infeasible(r, high, low):
            out.append(f"iterate {i} on the front is infeasible: {', '.join(why_infeasible(r, high, low))}")
        elif i not in expect:
            by = [j for j, u in vecs.items() if dominates(u, vecs[i])]
            out.append(f"iterate {i} on the front is dominated by {by[:3]}")
    on = {r["iterate"] for r in front}
    for v, i in kept.items():
        if not any(vecs.get(j) == v for j in on):
            out.append(f"iterate {i} is missing from the front")
    if len(on) != len(front):
        out.append("a row is on the front twice")
    return out
