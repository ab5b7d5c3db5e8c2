"""One cell of the kit's sky130_fd_sc_hd library written alone to a GDS, read where the kit lies
under $PDK_ROOT (nothing of the kit is copied into the repository): the benches that simulate a
kit cell beside serec's extract it from this file, as serec's own cells are extracted from theirs.
A missing kit raises serec.kit.NoKit ("nokit ...")."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import gdstk

from .kit import tech_file

LIBRARY = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
LEF = ("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
TECH_LEF = ("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")


class NoKitCell(LookupError):
    pass


@lru_cache(maxsize=None)
def _library(path: str, mtime: float) -> gdstk.Library:
    """The kit library read once per file; callers must never change it."""
    return gdstk.read_gds(path)


def write_gds(name: str, out: Path, rename: str | None = None, move=None) -> Path:
    """Write kit cell `name` (flat in the kit) alone to the GDS file `out`, renamed to `rename`
    if given; `move(cell)` may change the copy first (a damaged copy for a test). Returns `out`."""
    path = tech_file(*LIBRARY)
    lib = _library(str(path), path.stat().st_mtime)
    cell = next((c for c in lib.cells if c.name == name), None)
    if cell is None:
        raise NoKitCell(f"{path}: no cell {name}")
    if cell.dependencies(True):
        raise NoKitCell(f"{path}: {name} is not flat")
    cell = cell.copy(rename or name, deep_copy=True)   # never change the cached cell
    if move:
        move(cell)
    new = gdstk.Library(unit=lib.unit, precision=lib.precision)
    new.add(cell)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    from .layout.canvas import GDS_TIME
    new.write_gds(str(out), timestamp=GDS_TIME)
    return out


def size(gds: Path, name: str) -> tuple[int, int]:
    """Width and height (nm) of the cell's bounding box in `gds` (the kit's cells carry no
    prBoundary on serec's layer)."""
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.cells if c.name == name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return round((x1 - x0) * 1e3), round((y1 - y0) * 1e3)


@dataclass(frozen=True)
class Footprint:
    """A kit cell's place in a row, from the kit's LEF: its SITE, that site's size (the kit's
    tech LEF) and the macro's SIZE, in nm."""
    name: str
    site: str
    site_width: int
    site_height: int
    width: int
    height: int

    @property
    def sites(self) -> float:
        return self.width / self.site_width

    @property
    def area_um2(self) -> float:
        return self.width * self.height * 1e-6


def _nm(um: str) -> int:
    return round(float(um) * 1e3)


def _block(text: str, kind: str, name: str, path: Path) -> str:
    m = re.search(rf"^{kind} {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if m is None:
        raise NoKitCell(f"{path}: no {kind} {name}")
    return m.group(1)


def _size(block: str, what: str, path: Path) -> tuple[int, int]:
    m = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block, re.M)
    if m is None:
        raise NoKitCell(f"{path}: {what} has no SIZE")
    return _nm(m.group(1)), _nm(m.group(2))


def footprint(name: str, lef: Path | None = None, tech_lef: Path | None = None) -> Footprint:
    """Kit cell `name`'s SITE and SIZE from the kit's LEF, the site's SIZE from its tech LEF
    (other files may be given, e.g. a damaged copy)."""
    lef = Path(lef) if lef else tech_file(*LEF)
    tech_lef = Path(tech_lef) if tech_lef else tech_file(*TECH_LEF)
    macro = _block(lef.read_text(), "MACRO", name, lef)
    m = re.search(r"^\s*SITE\s+(\S+)\s*;", macro, re.M)
    if m is None:
        raise NoKitCell(f"{lef}: {name} has no SITE")
    site = m.group(1)
    sw, sh = _size(_block(tech_lef.read_text(), "SITE", site, tech_lef), f"site {site}", tech_lef)
    w, h = _size(macro, name, lef)
    return Footprint(name, site, sw, sh, w, h)
