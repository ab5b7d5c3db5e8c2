"""Drive and P1/P2 variants of the I-ECRL cells, named as SPEC (Pins) says: the base name, then
_2/_4 for X2/X4, then _hvt/_ll (iecrl_mux2_4_hvt); X1 and the standard pfet_01v8 add nothing.

A variant is its base's topology with P1/P2 (every latch PMOS) as pfet_01v8_hvt (hvt) or with
their L from the long-L rule (ll), at its drive's sizes (the rule table's cells.<base>_<drive>).
"""
from __future__ import annotations

from dataclasses import replace

from .netlist import Topology

DRIVES = (1, 2, 4)
PLOADS = ("svt", "hvt", "ll")
HVT_KIND = "pfet_hvt"           # key of netlist.MODELS


def name(base: str, drive: int = 1, pload: str = "svt") -> str:
    return base + ("" if drive == 1 else f"_{drive}") + ("" if pload == "svt" else f"_{pload}")


def parse(cell: str, bases) -> tuple[str, int, str] | None:
    """(base, drive, pload) of a variant name of one of `bases`, or None."""
    for base in sorted(bases, key=len, reverse=True):
        if cell == base or cell.startswith(base + "_"):
            for d in DRIVES:
                for p in PLOADS:
                    if name(base, d, p) == cell:
                        return base, d, p
    return None


def sizes_key(base: str, drive: int) -> str:
    """The rule table's cells: entry that holds a drive's sizes."""
    return name(base, drive)


def topology(base: Topology, drive: int, pload: str) -> Topology:
    """The variant's topology: renamed; with hvt, every latch PMOS is pfet_01v8_hvt."""
    stages = base.stages
    if pload == "hvt":
        stages = tuple(replace(st, devices=tuple(replace(d, kind=HVT_KIND) if d.kind == "pfet" else d
                                                 for d in st.devices)) for st in stages)
    return replace(base, name=name(base.name, drive, pload), stages=stages)


def all_of(bases: dict[str, Topology]) -> dict[str, Topology]:
    """Every drive x P1/P2 variant of each base (X1 svt is the base itself)."""
    return {name(b, d, p): topology(t, d, p) for b, t in bases.items() for d in DRIVES for p in PLOADS
            if (d, p) != (1, "svt")}
