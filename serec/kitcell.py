"""One cell of the kit's sky130_fd_sc_hd library written alone to a GDS, read where the kit lies
under $PDK_ROOT (nothing of the kit is copied into the repository): the benches that simulate a
kit cell beside serec's extract it from this file, as serec's own cells are extracted from theirs.
A missing kit raises serec.kit.NoKit ("nokit ...")."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import gdstk

from .kit import tech_file

LIBRARY = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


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
    new.write_gds(str(out))
    return out


def size(gds: Path, name: str) -> tuple[int, int]:
    """Width and height (nm) of the cell's bounding box in `gds` (the kit's cells carry no
    prBoundary on serec's layer)."""
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.cells if c.name == name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return round((x1 - x0) * 1e3), round((y1 - y0) * 1e3)
