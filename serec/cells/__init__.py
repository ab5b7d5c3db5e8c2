"""The cells serec draws, by name: DRAW is the library (`serec cells`); `draw` takes any cell of
TOPOLOGIES, the variants of every I-ECRL cell among them."""
from functools import partial

from .fill import FILL, SITES, draw_fill
from .generator import draw_cell
from .netlist import CMOS, IECRL, IECRL_MORE, LIBRARY_VARIANTS, TOPOLOGIES, VARIANTS
from .tap import draw_tap
from . import variants
from .variants import DRIVES, PLOADS, name as variant_name

# the central cells first, then the rest (CI's order); Liberty and Verilog cover the central ones
CENTRAL = [*IECRL, *CMOS, "tap", *(f"fill{n}" for n in SITES)]
MORE = [*(variant_name(b, d, p) for b in LIBRARY_VARIANTS for d in DRIVES for p in PLOADS), *(n for n in IECRL_MORE if n not in LIBRARY_VARIANTS)]
LIBRARY = CENTRAL + MORE
TOPOLOGIES = {**TOPOLOGIES, **FILL}
BASES = {**IECRL, **IECRL_MORE}          # the I-ECRL cells whose variants serec draws


def variant_of(cell: str) -> tuple[str, int, str] | None:
    """(base, drive, pload) of a variant name (iecrl_mux2_4_hvt), or None for any other name."""
    return variants.parse(cell, BASES)


DRAWN_BY = {"tap": draw_tap, **{f"fill{n}": partial(draw_fill, sites=n) for n in SITES}}


def drawer(name: str):
    """The function that draws `name` (rules, sizes=None) -> Canvas; KeyError for an unknown cell."""
    if name in DRAWN_BY:
        return DRAWN_BY[name]
    topo = TOPOLOGIES[name]
    if not topo.devices:
        raise KeyError(name)
    return partial(draw_cell, topo=topo)


DRAW = {n: drawer(n) for n in LIBRARY}
