"""The cells serec draws, by name."""
from functools import partial

from .fill import FILL, SITES, draw_fill
from .generator import draw_cell
from .netlist import CMOS, IECRL, TOPOLOGIES
from .tap import draw_tap

DRAW = {name: partial(draw_cell, topo=topo) for name, topo in {**IECRL, **CMOS}.items()}
DRAW["tap"] = draw_tap
DRAW.update({f"fill{n}": partial(draw_fill, sites=n) for n in SITES})
TOPOLOGIES = {**TOPOLOGIES, **FILL}
