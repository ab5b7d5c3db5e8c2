"""Sign-off of one cell, step by step; each step returns counts a test can assert on."""
from __future__ import annotations

from pathlib import Path

from ..cells import DRAW, TOPOLOGIES
from ..layout.arrays import abutment_array, between_taps
from ..layout.canvas import Canvas, write_gds
from ..rules import REPO, Rules
from ..sim import bench
from ..views.cdl import cdl
from ..views.lef import lef, site_lef
from . import klayout_drc, magic, netgen

SCHEMATICS = REPO / "schematics"
LEF_DIR = REPO / "lef"


def write_views(cv: Canvas, out: Path, mag: bool = True) -> dict[str, Path]:
    """DIR/<cell>.gds, .cdl, .lef (and .mag through Magic) of a drawn cell."""
    out.mkdir(parents=True, exist_ok=True)
    r = cv.rules
    views = {"gds": out / f"{cv.name}.gds", "cdl": out / f"{cv.name}.cdl", "lef": out / f"{cv.name}.lef",
             "site": out / f"{r.tv('site.name')}.lef"}
    write_gds([cv.to_gds_cell()], views["gds"])
    views["cdl"].write_text(cdl(TOPOLOGIES[cv.name], r.sizes(cv.name) if TOPOLOGIES[cv.name].devices else {}))
    views["lef"].write_text(lef(cv))
    views["site"].write_text(site_lef(r))
    if mag:
        views["mag"] = magic.gds_to_mag(views["gds"], cv.name, out)
    return views


def abutment_layouts(cv: Canvas, tap: Canvas, out: Path) -> dict[str, tuple[Path, str]]:
    """tap|cell|tap and a three-row array with a flipped row, as GDS files."""
    out.mkdir(parents=True, exist_ok=True)
    res = {}
    for kind, make in (("row", between_taps), ("array", abutment_array)):
        top = f"{kind}_{cv.name}"
        path = out / f"{top}.gds"
        write_gds(make(top, cv, tap), path)
        res[kind] = (path, top)
    return res


def drc(cv: Canvas, tap: Canvas, out: Path) -> dict[str, dict[str, dict[str, int]]]:
    """{'row'|'array': {'magic': {rule: n}, 'klayout': {rule: n}}}; all empty when clean."""
    res = {}
    for kind, (gds, top) in abutment_layouts(cv, tap, out).items():
        res[kind] = {"magic": magic.drc(gds, top, out / f"magic_{kind}"),
                     "klayout": klayout_drc.drc(gds, top, out / f"klayout_{kind}")}
    return res


def _ports_and_devices(spice: Path, cell: str) -> tuple[set[str], list[str]]:
    devices = [l for l in spice.read_text().splitlines() if l[:1] and l[0] in "XxMm"]
    return set(magic.subckt_ports(spice, cell)), devices


def lvs(cv: Canvas, out: Path, schematic: Path | None = None) -> dict:
    """Magic extraction of the cell against its hand-written schematic, through netgen.
    netgen will not compare cells without devices (tap, fill): for those the extracted
    ports must equal the schematic's and neither may hold a device."""
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{cv.name}.gds"
    write_gds([cv.to_gds_cell()], gds)
    layout = magic.extract_lvs(gds, cv.name, out / "extract")
    schematic = schematic or SCHEMATICS / f"{cv.name}.spice"
    if TOPOLOGIES[cv.name].devices:
        return netgen.lvs(layout, cv.name, schematic, cv.name, out / "netgen")
    got, want = _ports_and_devices(layout, cv.name), _ports_and_devices(schematic, cv.name)
    ok = got == want and not got[1]
    return {"match": ok, "unique": ok, "property_errors": 0, "ok": ok,
            "final": f"no devices; ports {sorted(got[0])} against {sorted(want[0])}"}


def simulate(cv: Canvas, out: Path, corners=("tt", "ss"), b: bench.Bench = bench.Bench()) -> list[dict]:
    """Parasitic extraction, then one ngspice session per corner with every vector."""
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{cv.name}.gds"
    write_gds([cv.to_gds_cell()], gds)
    pex = magic.extract_pex(gds, cv.name, out / "pex")
    return [bench.run(pex, cv.name, c, out / f"sim_{c}", b) for c in corners]


def committed_lef(name: str) -> Path:
    return LEF_DIR / f"{name}.lef"


def draw(r: Rules, cell: str) -> Canvas:
    return DRAW[cell](r)
