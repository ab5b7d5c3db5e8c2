"""Sign-off of drawn cells, step by step; each step returns counts a test can assert on.

Every step takes a drawn cell as GDS (`Drawn`): the views `serec draw` wrote, or a freshly drawn
(or deliberately damaged) Canvas written out by `drawn()`.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import gdstk

from .. import pins
from ..cells import DRAW, SITES, TOPOLOGIES, drawer, variant_of, variants
from ..layout.arrays import abutment_array, between_taps
from ..layout.canvas import Canvas, write_gds
from ..rules import REPO, Rules
from ..sim import bench, cmos, pipeline
from ..views.cdl import cdl
from ..views.lef import lef, site_lef
from . import klayout_drc, magic, netgen

SCHEMATICS = REPO / "schematics"
LEF_DIR = REPO / "lef"


class SignoffInputError(RuntimeError):
    """A missing or unusable input file; str() is the one line to print."""


@lru_cache(maxsize=64)
def _read(path: str, mtime: float) -> gdstk.Library:
    return gdstk.read_gds(path)


@dataclass(frozen=True)
class Drawn:
    name: str
    gds: Path
    width: int     # nm, from the cell's prBoundary
    height: int

    def cell(self) -> gdstk.Cell:
        lib = _read(str(self.gds), self.gds.stat().st_mtime)
        return next(c for c in lib.cells if c.name == self.name)


def from_gds(gds: Path, name: str, r: Rules) -> Drawn:
    """A drawn cell read back from its GDS; SignoffInputError names what is missing."""
    gds = Path(gds)
    if not gds.is_file():
        raise SignoffInputError(f"no GDS for {name}: {gds} (run serec draw {name} first)")
    try:
        lib = _read(str(gds), gds.stat().st_mtime)
    except Exception as e:  # gdstk raises plain RuntimeError on a bad file
        raise SignoffInputError(f"{gds}: not a readable GDS ({e})") from e
    cell = next((c for c in lib.cells if c.name == name), None)
    if cell is None:
        raise SignoffInputError(f"{gds}: no cell {name} in it")
    lay, dt = r.layer("prBoundary")
    bound = [p for p in cell.polygons if p.layer == lay and p.datatype == dt]
    if not bound:
        raise SignoffInputError(f"{gds}: cell {name} has no prBoundary")
    (x0, y0), (x1, y1) = bound[0].bounding_box()
    return Drawn(name, gds.resolve(), round((x1 - x0) * 1e3), round((y1 - y0) * 1e3))


def drawn(cv: Canvas, out: Path) -> Drawn:
    """Write a Canvas to out/<name>.gds and return it as a drawn cell."""
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{cv.name}.gds"
    write_gds([cv.to_gds_cell()], gds)
    return Drawn(cv.name, gds.resolve(), cv.width, cv.height)


def _as_drawn(x, out: Path) -> Drawn:
    return x if isinstance(x, Drawn) else drawn(x, out)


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


def abutment_layouts(cell, tap, out: Path, r: Rules | None = None) -> dict[str, tuple[Path, str]]:
    """tap|cell|tap and a three-row array with a flipped row, as GDS files. With `r`, the array's
    rows get a tap wherever a run of cells would leave a device farther than the tap spacing from
    a tap's centre (max_run), as the mixed array's do: three iecrl_dffpc, 31.7 um, would leave the
    middle one's devices 15.9 um from a tap (LU.2/LU.3); no cell narrower than 9.2 um gets one."""
    out.mkdir(parents=True, exist_ok=True)
    cell, tap = _as_drawn(cell, out / "cells"), _as_drawn(tap, out / "cells")
    res = {}
    for kind, cells in (("row", between_taps(f"row_{cell.name}", cell, tap)),
                        ("array", abutment_array(f"array_{cell.name}", [cell], tap, max_run=max_run(r, tap)))):
        path = out / f"{kind}_{cell.name}.gds"
        write_gds(cells, path)
        res[kind] = (path, f"{kind}_{cell.name}")
    return res


def max_run(r: Rules | None, tap) -> int | None:
    """nm: the longest run of cells between two taps of an array, so that every point of it lies
    within the table's tap spacing of a tap's centre (LU.2/LU.3 measure from the tap's
    diffusion, inside it): twice the spacing less the tap's width. At twice the spacing alone,
    the mixed array of every central cell had a run of exactly 29.44 um and one LU.2 in its
    middle (iecrl_dff, 15 um or more from both taps' diffusion). None without a table."""
    return None if r is None else 2 * r.t("tap_spacing") - tap.width


def run_drc(gds: Path, top: str, out: Path) -> dict[str, dict[str, int]]:
    return {"magic": magic.drc(gds, top, out / "magic"), "klayout": klayout_drc.drc(gds, top, out / "klayout")}


def drc(cell, tap, out: Path, r: Rules | None = None) -> dict[str, dict[str, dict[str, int]]]:
    """{'row'|'array': {'magic': {rule: n}, 'klayout': {rule: n}}}; all empty when clean."""
    return {kind: run_drc(gds, top, out / kind) for kind, (gds, top) in abutment_layouts(cell, tap, out, r).items()}


def mixed_array(cells: list, tap, out: Path, name: str = "array_mixed", r: Rules | None = None) -> tuple[Path, str]:
    """Every given cell in one three-row array (flipped middle row, mirrored cells). With `r`, a
    tap goes in wherever a run of cells would pass max_run (every device within the tap spacing of
    a tap's centre, as LU.2/LU.3 ask)."""
    out.mkdir(parents=True, exist_ok=True)
    ds = [_as_drawn(c, out / "cells") for c in cells]
    path = out / f"{name}.gds"
    tap = _as_drawn(tap, out / "cells")
    write_gds(abutment_array(name, ds, tap, rows=3, per_row=len(ds), max_run=max_run(r, tap)), path)
    return path, name


def drc_clean(res: dict) -> bool:
    """True when every tool on every layout found zero errors (a count of 1 fails)."""
    return all(sum(tool.values()) == 0 for layout in res.values() for tool in layout.values())


def _ports_and_devices(spice: Path, cell: str) -> tuple[set[str], list[str]]:
    devices = [l for l in spice.read_text().splitlines() if l[:1] and l[0] in "XxMm"]
    return set(magic.subckt_ports(spice, cell)), devices


def reference(cell: str, r: Rules, out: Path) -> Path:
    """The LVS reference of a cell: its hand schematic, or for a variant (serec.cells.variants)
    its base's hand schematic at the variant's sizes from the table, P1/P2 hvt for _hvt."""
    hand = SCHEMATICS / f"{cell}.spice"
    if hand.is_file():
        return hand
    v = variant_of(cell)
    if v is None:
        raise SignoffInputError(f"no hand schematic for {cell}: {hand}")
    base, _, pload = v
    return netgen.sized_schematic(base, {k: x / 1e3 for k, x in r.sizes(cell).items()}, out, name=cell,
                                  hvt=pload == "hvt")


def lvs(cell, out: Path, schematic: Path | None = None, r: Rules | None = None) -> dict:
    """Magic extraction of the cell against its hand-written schematic (a variant's: `reference`,
    at the sizes of `r`, default the table), through netgen.
    netgen will not compare cells without devices (tap, fill): for those the extracted
    ports must equal the schematic's and neither may hold a device."""
    d = _as_drawn(cell, out)
    layout = magic.extract_lvs(d.gds, d.name, out / "extract")
    if schematic is None:
        from ..rules import load
        schematic = reference(d.name, r or load(), out / "reference")
    if TOPOLOGIES[d.name].devices:
        return netgen.lvs(layout, d.name, schematic, d.name, out / "netgen")
    got, want = _ports_and_devices(layout, d.name), _ports_and_devices(schematic, d.name)
    ok = got == want and not got[1]
    return {"match": ok, "unique": ok, "property_errors": 0, "ok": ok,
            "final": f"no devices; ports {sorted(got[0])} against {sorted(want[0])}"}


def simulate(cell, out: Path, r: Rules, corners=("tt", "ss"), b: bench.Bench | None = None) -> list[dict]:
    """Per corner: parasitic extraction in the corner's Magic style, then one ngspice session
    at the corner's models and temperature with every vector (bench `b`, default the table's)."""
    specs = [r.corner(c) for c in corners]          # an unknown corner fails before any run
    d = _as_drawn(cell, out)
    b = b or bench.Bench.from_rules(r)
    return [bench.run(extract(d, out, r, c["name"]), TOPOLOGIES[d.name], c, out / f"sim_{c['name']}", b)
            for c in specs]


def extract(cell, out: Path, r: Rules, corner: str) -> Path:
    """The cell's R+C extraction in the corner's Magic style."""
    d = _as_drawn(cell, out)
    return magic.extract_pex(d.gds, d.name, out / f"pex_{corner}", style=r.corner(corner)["magic_ext"])


_DRIVER_NETS: dict = {}


def _table_key(r: Rules) -> str:
    import hashlib
    import json
    return hashlib.sha1(json.dumps(r.data, sort_keys=True, default=str).encode()).hexdigest()


def driver_nets(r: Rules, cell: str, corner: str, out: Path) -> dict[str, Path]:
    """The library cells that drive `cell` in the driven bench (serec.sim.driven.driver_cells, but
    the cell itself) drawn from the table and R+C extracted at `corner` in `out`, each once a
    process and folder."""
    from ..sim import driven
    nets = {}
    for dc in dict.fromkeys(driven.driver_cells(cell).values()):
        if dc == cell:
            continue
        key = (str(Path(out).resolve()), dc, corner, _table_key(r))
        if key not in _DRIVER_NETS:
            d = drawn(draw(r, dc), out / dc)
            _DRIVER_NETS[key] = extract(d, out / dc, r, corner)
        nets[dc] = _DRIVER_NETS[key]
    return nets


def simulate_driven(cell: str, nets: dict[str, Path], out: Path, r: Rules, drivers: Path) -> list[dict]:
    """The driven bench (serec.sim.driven) of an I-ECRL cell per corner: `nets` corner -> its R+C
    extraction (the sign-off bench's), its drivers drawn and extracted in `drivers`."""
    from ..sim import driven
    return [driven.check(r, cell, net, driver_nets(r, cell, c, drivers), r.corner(c), out / f"driven_{c}")
            for c, net in nets.items()]


def simulate_cmos(cell, out: Path, r: Rules, corners=("tt", "ss")) -> list[dict]:
    """A static CMOS cell's own tests per corner on its R+C extraction: the inverter's switching
    point and delays at the sign-off load, the tie's levels under its DC load (serec.sim.cmos)."""
    specs = [r.corner(c) for c in corners]
    d = _as_drawn(cell, out)
    res = []
    for c in specs:
        net = extract(d, out, r, c["name"])
        work = out / f"sim_{c['name']}"
        fig = (cmos.check_inverter(net, c, work, r.signoff("load_ff")) if d.name == "cmos_inv"
               else cmos.check_tie(net, c, work))
        res.append({**fig, "corner": c["name"], "netlist": net})
    return res


def cascade(r: Rules, out: Path, corners=("tt", "ss"), freqs_mhz=None,
            b: bench.Bench | None = None, jobs: int | None = None, given: dict | None = None) -> list[dict]:
    """The cascade bench (serec.sim.pipeline) on the cells' R+C extractions, each corner in its
    own Magic style, every frequency of the list. `given`: cell -> {"nets": {corner: its R+C
    extraction}} made already (a sign-off run): those are not drawn or extracted again."""
    freqs_mhz = freqs_mhz or tuple(r.char("freqs_mhz"))
    specs = [r.corner(c) for c in corners]
    given = given or {}
    have = {cell for cell in pipeline.CELLS if all(c["name"] in given.get(cell, {}).get("nets", {}) for c in specs)}
    cells = {cell: drawn(draw(r, cell), out / cell) for cell in pipeline.CELLS if cell not in have}
    nets = {c["name"]: {cell: (Path(given[cell]["nets"][c["name"]]) if cell in have else extract(cells[cell], out / cell, r, c["name"]))
                        for cell in pipeline.CELLS} for c in specs}
    return pipeline.run(nets, specs, b or bench.Bench.from_rules(r), out / "sim", freqs_mhz, jobs)


CHAR_CORE = ("iecrl_buf", "iecrl_nand2", "iecrl_xor2", "iecrl_dff", "iecrl_dffpc", "cmos_inv", "tie")
# cells without devices: in the Liberty with their area and supplies only, as the kit's tap and fill
CHAR_PHYSICAL = ("tap", *(f"fill{n}" for n in SITES))


def characterize(cell: str, corner: str, r: Rules, out: Path, gds: Path | None = None, net: Path | None = None) -> dict:
    """The Liberty figures of one cell at one corner (serec.sim.char) on its R+C extraction in the
    corner's Magic style, every point in one ngspice session in its own folder. `gds`: the cell as
    drawn already (else drawn here); `net`: its extraction at this corner already made."""
    from ..sim import char, energy
    from ..sim.harness import Harness
    c = r.corner(corner)
    topo = TOPOLOGIES[cell]
    spec = char.Spec.from_rules(r)
    work = out / cell
    d = from_gds(Path(gds), cell, r) if gds else drawn(draw(r, cell), work)
    if not topo.devices:
        return {"kind": "physical", "cell": cell, "corner": corner, "area": d.width * d.height * 1e-6}
    net = net or extract(d, work, r, corner)
    with Harness(net, topo, c, work / "session", spec.load) as h:
        if not (topo.stages and topo.stages[0].clock):
            fig = (char.cmos if topo.inputs else char.tie)(h, topo, spec, c)
        else:
            fig = char.iecrl(h, topo, spec, c, lambda h, f: energy.per_cycle(h, spec.clocking, f, "toggle"))
    return {**fig, "area": d.width * d.height * 1e-6}          # um^2, from the prBoundary


def sized(r: Rules, cell: str, sizes: dict, work: Path, tap: Drawn | None = None, steps: list | None = None,
          pload: str = "svt") -> dict:
    """`cell` drawn at `sizes` (um, Rules.with_sizes) and its cell-level sign-off in `work`: the
    views, DRC in both tools on the cell between two taps, LVS against the hand schematic with the
    sizes put in, the met1 access points of its LEF pins. Each step's name is appended to `steps`
    as it starts (a caller tells which one failed). {'rules', 'canvas', 'drawn', 'views', 'sizes'
    (um, every key), 'drc', 'lvs', 'macro', 'points'}."""
    steps = steps if steps is not None else []
    steps.append("draw")
    rs = r.with_sizes(cell, sizes)
    name = variants.name(cell, 1, pload)         # the P1/P2 option's variant, at these sizes
    cv = draw(rs, name)
    views = write_views(cv, work / "views", mag=False)
    d = Drawn(name, views["gds"].resolve(), cv.width, cv.height)
    steps.append("drc")
    tap = tap or drawn(draw(r, "tap"), work / "tap")
    gds, top = abutment_layouts(d, tap, work / "drc")["row"]
    res = {"rules": rs, "canvas": cv, "drawn": d, "views": views, "drc": run_drc(gds, top, work / "drc" / "row"),
           "sizes": {k: v / 1e3 for k, v in rs.sizes(name).items()}}
    steps.append("lvs")
    res["lvs"] = lvs(d, work / "lvs", schematic=netgen.sized_schematic(cell, res["sizes"], work / "schematic",
                                                                     name=name, hvt=pload == "hvt"))
    steps.append("pins")
    res["macro"] = pins.parse_lef(views["lef"].read_text())[name]
    res["points"] = pins.access_points(rs, res["macro"])
    return res


def committed_lef(name: str) -> Path:
    return LEF_DIR / f"{name}.lef"


def draw(r: Rules, cell: str) -> Canvas:
    """A library cell (DRAW) or any variant of an I-ECRL cell (serec.cells.variants)."""
    try:
        fn = drawer(cell)
    except KeyError:
        raise SignoffInputError(f"unknown cell {cell!r} (the library: {', '.join(DRAW)}; and the I-ECRL cells' "
                                f"variants, _2/_4 and _hvt/_ll)") from None
    return fn(r)
