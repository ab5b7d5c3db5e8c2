"""tol.liberty_regen: a committed Liberty file against a fresh characterization, figure by figure
(tests/test_13_liberty.py for the central cells, tests/test_22_liberty_more.py for the rest)."""
from pathlib import Path

from serec.views import libparse


def regen_within(got: float, want: float, is_time: bool, pct: float, ps: float) -> bool:
    """tol.liberty_regen: within pct % of the fresh value, or (times, in ns) within ps."""
    slack = abs(want) * pct / 100
    if is_time:
        slack = max(slack, ps / 1000)
    return abs(got - want) <= slack + 1e-15


TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"}


def _numeric(v) -> float | None:
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def figures(lib: libparse.Group):
    """(path, value, is_time) of every number a library holds in its cells."""
    for cell in lib.groups("cell"):
        for path, g in _walk(cell, cell.arg):
            for a in g.attributes():
                v = None if a.complex else _numeric(a.value)
                if v is not None:
                    yield f"{path}/{a.name}", v, False
            if g.name in TIME_TABLES or g.name in ("rise_power", "fall_power"):
                t = libparse.table(g)
                for i, row in enumerate(t.rows):
                    for j, v in enumerate(row):
                        yield f"{path}[{i},{j}]", v, g.name in TIME_TABLES
                for i, v in enumerate(t.index_1):
                    yield f"{path}/index_1[{i}]", v, True


def _walk(g, path):
    """Every group under g with a path that names it uniquely (timing groups by pin and type)."""
    yield path, g
    seen: dict[str, int] = {}
    for c in g.groups():
        key = f"{c.name}({','.join(c.args)}){c.get('related_pin', '')}{c.get('timing_type', '')}"
        seen[key] = seen.get(key, 0) + 1
        yield from _walk(c, f"{path}/{key}#{seen[key]}")


def compare(got_lib: Path, want_lib: Path, rules, cells=None) -> list[str]:
    """Every figure of `cells` (default: every cell of the fresh file `want_lib`) in the committed
    `got_lib` against the fresh one; a figure either lacks is a difference too."""
    pct, ps = rules.char("regen_pct"), rules.char("regen_ps")
    want_g = libparse.read(want_lib)
    cells = set(cells or [c.arg for c in want_g.groups("cell")])
    got = {p: (v, t) for p, v, t in figures(libparse.read(got_lib)) if p.split("/")[0] in cells}
    want = {p: (v, t) for p, v, t in figures(want_g) if p.split("/")[0] in cells}
    bad = [f"{p}: missing" for p in want if p not in got] + [f"{p}: not in the fresh run" for p in got if p not in want]
    for p, (v, t) in want.items():
        if p in got and not regen_within(got[p][0], v, t, pct, ps):
            bad.append(f"{p}: committed {got[p][0]:.6g} against fresh {v:.6g}")
    return bad
