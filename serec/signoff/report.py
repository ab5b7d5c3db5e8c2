"""`serec signoff CELL`: every sign-off step of one cell, summarised as counts in one JSON."""
from __future__ import annotations

import json
from pathlib import Path

from .. import pins
from ..cells import TOPOLOGIES
from ..rules import Rules
from ..views.lef import lef
from . import flow, kitxor


def signoff(cell: str, out: Path, r: Rules) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    cv, tap = flow.draw(r, cell), flow.draw(r, "tap")
    views = flow.write_views(cv, out / "views")
    s: dict = {"cell": cell, "width_um": cv.width / 1e3, "area_um2": cv.width * cv.height / 1e6}
    s["drc"] = flow.drc(cv, tap, out / "drc")
    l = flow.lvs(cv, out / "lvs")
    s["lvs"] = {k: l[k] for k in ("ok", "final", "property_errors")}
    s["lef_equals_committed"] = flow.committed_lef(cell).is_file() and \
        flow.committed_lef(cell).read_text() == views["lef"].read_text()
    s["equal_kit_cells"] = kitxor.equal_kit_cells(views["gds"], cell)
    topo = TOPOLOGIES[cell]
    ok = (all(v == {} for kind in s["drc"].values() for v in kind.values()) and l["ok"]
          and s["lef_equals_committed"] and not s["equal_kit_cells"])
    if topo.inputs:
        pts = pins.access_points(r, pins.parse_lef(lef(cv))[cell])
        s["pins"] = {p: len(v) for p, v in pts.items()}
        s["pins_rejected"] = pins.verdict(pts)
        s["sim"] = {x["corner"]: {"peaks": [[a, round(y, 4), round(yb, 4)] for a, y, yb in x["peaks"]],
                                  "failures": x["failures"]} for x in flow.simulate(cv, out / "sim")}
        ok = ok and not s["pins_rejected"] and not any(v["failures"] for v in s["sim"].values())
    (out / f"{cell}.json").write_text(json.dumps(s, indent=1) + "\n")
    return {"ok": ok, "summary": s}
