"""Shared test helper: write one cell of the sky130_fd_sc_hd kit library alone to a GDS."""
from functools import lru_cache
from pathlib import Path

import gdstk

from serec.kit import tech_file

KIT = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


@lru_cache(maxsize=None)
def _kit_library(path: str) -> gdstk.Library:
    """The kit library read once per path; callers must never mutate it."""
    return gdstk.read_gds(path)


def kit_cell(name: str, out: Path, rename: str | None = None, move=None) -> Path:
    """Write kit cell `name` alone to `out`, renamed to `rename` if given;
    `move(cell)` may damage the copy first. A missing kit raises NoKit ("nokit")."""
    lib = _kit_library(str(tech_file(*KIT)))
    cell = next(c for c in lib.cells if c.name == name)
    assert not cell.dependencies(True), "kit cell expected flat"
    cell = cell.copy(rename or name, deep_copy=True)  # never damage the cached cell
    if move:
        move(cell)
    new = gdstk.Library(unit=lib.unit, precision=lib.precision)
    new.add(cell)
    new.write_gds(str(out))
    return Path(out)
