"""`serec signoff CELL`: every sign-off step of one drawn cell, summarised as counts in one JSON."""
from __future__ import annotations

import json
from pathlib import Path

from .. import pins
from ..cells import TOPOLOGIES
from ..rules import Rules
from ..sim import bench
from . import flow, kitxor


def signoff(cell: str, views: Path, out: Path, r: Rules, corners=("tt", "ss"), drivers: Path | None = None) -> dict:
    """Sign off views/<cell>.gds and views/<cell>.lef (as `serec draw` wrote them). {'ok', 'summary'
    (what OUT/<cell>.json holds), 'lvs' (flow.lvs's whole result), 'sims' (each corner's simulation
    as serec.signoff.flow returns it, its extracted netlist among them), 'driven' (each corner's
    driven bench, serec.sim.driven)}. An I-ECRL cell's driven bench takes its drivers from the
    table, drawn and extracted in `drivers` (default OUT/drivers; a folder shared by the sign-offs
    of one process draws each once)."""
    specs = [r.corner(c) for c in corners]            # unknown corner: refused before any run
    d = flow.from_gds(views / f"{cell}.gds", cell, r)
    lef_file = views / f"{cell}.lef"
    if not lef_file.is_file():
        raise flow.SignoffInputError(f"no LEF for {cell}: {lef_file} (run serec draw {cell} first)")
    out.mkdir(parents=True, exist_ok=True)
    tap = flow.drawn(flow.draw(r, "tap"), out / "tap")
    s: dict = {"cell": cell, "width_um": d.width / 1e3, "sites": d.width // r.t("site.width"),
               "area_um2": d.width * d.height / 1e6}
    s["drc"] = flow.drc(d, tap, out / "drc", r)
    l = flow.lvs(d, out / "lvs", r=r)
    s["lvs"] = {k: l[k] for k in ("ok", "final", "property_errors")}
    lef_text = lef_file.read_text()
    s["lef_equals_committed"] = flow.committed_lef(cell).is_file() and flow.committed_lef(cell).read_text() == lef_text
    s["equal_kit_cells"] = kitxor.equal_kit_cells(d.gds, cell)
    ok = flow.drc_clean(s["drc"]) and l["ok"] and s["lef_equals_committed"] and not s["equal_kit_cells"]
    topo = TOPOLOGIES[cell]
    sims = []
    if topo.inputs or topo.outputs:
        macro = pins.parse_lef(lef_text)[cell]
        pts = pins.access_points(r, macro)
        s["pins"] = {p: len(v) for p, v in pts.items()}
        s["pins_rejected"] = pins.verdict(pts) + pins.lef_off_shape(macro, pins.gds_pin_shapes(r, d.gds, cell))
        ok = ok and not s["pins_rejected"]
    if any(st.clock for st in topo.stages):
        sims = flow.simulate(d, out / "sim", r, corners=[c["name"] for c in specs])
        s["sim"] = {x["corner"]: {**bench.worst_levels(x["peaks"]), "vectors": len(x["peaks"]),
                                  **({"worst_stored": min(v for _, v in x["stored"])} if x["stored"] else {}),
                                  "failures": x["failures"]} for x in sims}
        ok = ok and not any(v["failures"] for v in s["sim"].values())
        dv = flow.simulate_driven(cell, {x["corner"]: x["netlist"] for x in sims}, out / "driven", r,
                                  drivers or out / "drivers")
        s["driven"] = {x["corner"]: {"worst_high": x["worst_high"], "worst_low": x["worst_low"],
                                     "configs": {q: {k: v[k] for k in ("worst_high", "worst_low")}
                                                 for q, v in x["configs"].items()},
                                     "failures": x["failures"]} for x in dv}
        ok = ok and not any(v["failures"] for v in s["driven"].values())
    elif topo.devices:
        sims = flow.simulate_cmos(d, out / "sim", r, corners=[c["name"] for c in specs])
        s["sim"] = {x["corner"]: {k: v for k, v in x.items() if k not in ("corner", "netlist")} for x in sims}
        ok = ok and not any(v["failures"] for v in s["sim"].values())
    (out / f"{cell}.json").write_text(json.dumps(s, indent=1) + "\n")
    return {"ok": ok, "summary": s, "lvs": l, "sims": sims, "driven": dv if any(st.clock for st in topo.stages) else []}
