"""Is our cell a copy of a kit cell?  XOR against every cell of sky130_fd_sc_hd.

For each kit cell, the shapes of diff 65/20, poly 66/20, li1 67/20 and met1 68/20
are flattened (begin_shapes_rec) and merged; both cells keep their own origin
at (0,0), no alignment is tried.  A kit cell is *equal* when the XOR is empty
on all four layers.

Speed: the XOR runs only on kit cells whose per-layer signature (bounding box
and area of the merged region, in database units) matches ours.  Equal merged
regions have equal bounding boxes and equal areas, so this pre-filter can drop
only cells that are certainly different; it cannot hide an equal one.
"""
from __future__ import annotations

import sys
import time
from functools import lru_cache
from pathlib import Path

from serec.kit import tech_file
from serec.signoff.klayout_drc import read_cell

KIT_GDS = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


class KitXorError(RuntimeError):
    pass


def _regions(layout, cell, scale: float = 1.0) -> dict:
    import klayout.db as kdb

    out = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        if li is None:
            r = kdb.Region()
        else:
            r = kdb.Region(cell.begin_shapes_rec(li))
        if scale != 1.0:
            r = r.transformed(kdb.ICplxTrans(scale))
        out[name] = r.merged()
    return out


def _signature(regions: dict) -> tuple:
    sig = []
    for name in LAYERS:
        r = regions[name]
        b = r.bbox()
        sig.append((None if b.empty() else (b.left, b.bottom, b.right, b.top), r.area()))
    return tuple(sig)


@lru_cache(maxsize=2)
def _kit(kit_path: str):
    """(dbu, {kit cell name: (signature, regions)}) for the kit GDS."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(kit_path)
    cells = {}
    for c in layout.each_cell():
        regs = _regions(layout, c)
        cells[c.name] = (_signature(regs), regs)
    if not cells:
        raise KitXorError(f"kitxor: kit GDS {kit_path} has no cells")
    return layout.dbu, cells


def _ours(gds: Path, cell: str, kit_dbu: float) -> dict:
    layout, top = read_cell(gds, cell, KitXorError, "kitxor")
    regs = _regions(layout, top, layout.dbu / kit_dbu)
    if all(r.is_empty() for r in regs.values()):
        raise KitXorError(f"kitxor: cell {cell!r} in {gds} has no shapes on "
                          f"{', '.join(f'{l}/{d}' for l, d in LAYERS.values())}")
    return regs


def _equal(a: dict, b: dict) -> bool:
    return all((a[n] ^ b[n]).is_empty() for n in LAYERS)


def compare(gds: Path, cell: str, prefilter: bool = True) -> dict:
    """Stats of the comparison: kit cells compared, XORs run, equal cells, seconds.

    `prefilter=False` XORs every kit cell (slow; used to check the pre-filter).
    """
    t0 = time.perf_counter()
    kit_path = tech_file(*KIT_GDS)
    dbu, kit = _kit(str(kit_path))
    ours = _ours(gds, cell, dbu)
    sig = _signature(ours)
    xored = 0
    equal = []
    for name, (ksig, kregs) in kit.items():
        if prefilter and ksig != sig:
            continue
        xored += 1
        if _equal(ours, kregs):
            equal.append(name)
    return {
        "cell": cell,
        "kit_gds": str(kit_path),
        "kit_cells_compared": len(kit),
        "xor_runs": xored,
        "equal": sorted(equal),
        "seconds": round(time.perf_counter() - t0, 3),
    }


def equal_kit_cells(gds: Path, cell: str) -> list[str]:
    """Names of the kit cells equal to `cell` on diff/poly/li1/met1; [] = original.

    Raises NoKit without the kit, KitXorError if the cell is absent or has no
    shapes on those four layers.
    """
    return compare(gds, cell)["equal"]


def main(argv: list[str] | None = None) -> int:
    import argparse
    import json

    ap = argparse.ArgumentParser(description="XOR a cell against every sky130_fd_sc_hd cell")
    ap.add_argument("gds", type=Path)
    ap.add_argument("cell")
    a = ap.parse_args(argv)
    stats = compare(a.gds, a.cell)
    print(json.dumps(stats))
    return 1 if stats["equal"] else 0


if __name__ == "__main__":
    sys.exit(main())
