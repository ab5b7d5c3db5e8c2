"""serec command line."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import pins as pinsmod
from . import rules as rulesmod
from .kit import NoKit


def _rules_check(a) -> int:
    try:
        import yaml
        data = yaml.safe_load(Path(a.table).read_text())
    except Exception as e:  # unreadable or not YAML
        print(f"{a.table}: cannot read: {e}", file=sys.stderr)
        return 1
    errs = rulesmod.check_table(data)
    for e in errs:
        print(f"{a.table}: {e}", file=sys.stderr)
    if not errs:
        print(f"{a.table}: ok")
    return 1 if errs else 0


def _draw(a) -> int:
    from .signoff import flow
    r = rulesmod.load(a.table)
    views = flow.write_views(flow.draw(r, a.cell), Path(a.out))
    for k, p in views.items():
        print(f"{k}: {p}")
    return 0


def _pins(a) -> int:
    from .signoff import flow
    from .views.lef import lef
    r = rulesmod.load(a.table)
    text = Path(a.lef).read_text() if a.lef else lef(flow.draw(r, a.cell))
    macros = pinsmod.parse_lef(text)
    if a.cell not in macros:
        print(f"no MACRO {a.cell} in the LEF", file=sys.stderr)
        return 1
    pts = pinsmod.access_points(r, macros[a.cell])
    for p, v in sorted(pts.items()):
        print(f"{p}: {len(v)} " + " ".join(f"({x / 1e3:.3f},{y / 1e3:.3f})" for x, y in v))
    bad = pinsmod.verdict(pts)
    for b in bad:
        print(f"REJECT {b}", file=sys.stderr)
    return 1 if bad else 0


def _signoff(a) -> int:
    from .signoff import report
    res = report.signoff(a.cell, Path(a.out), rulesmod.load(a.table))
    print(json.dumps(res["summary"]))
    print(f"{a.cell}: {'PASS' if res['ok'] else 'FAIL'}")
    return 0 if res["ok"] else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="serec")
    ap.add_argument("--table", default=str(rulesmod.TABLE), help="rule table (default tech/sky130_16t.yaml)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    rc = sub.add_parser("rules").add_subparsers(dest="what", required=True).add_parser("check")
    rc.add_argument("table")
    rc.set_defaults(func=_rules_check)
    d = sub.add_parser("draw")
    d.add_argument("cell")
    d.add_argument("--out", default="build/cells")
    d.set_defaults(func=_draw)
    p = sub.add_parser("pins")
    p.add_argument("cell")
    p.add_argument("--lef", help="check this LEF instead of the freshly drawn cell's")
    p.set_defaults(func=_pins)
    s = sub.add_parser("signoff")
    s.add_argument("cell")
    s.add_argument("--out", default="build/signoff")
    s.set_defaults(func=_signoff)
    a = ap.parse_args(argv)
    try:
        return a.func(a)
    except NoKit as e:
        print(str(e), file=sys.stderr)
        return 2
    except rulesmod.RuleError as e:
        print(str(e), file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
