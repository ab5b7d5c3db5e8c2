"""The cells serec draws, by name."""
from functools import partial

from .iecrl import draw_iecrl
from .netlist import IECRL, TOPOLOGIES
from .tap import draw_tap

DRAW = {name: partial(draw_iecrl, topo=topo) for name, topo in IECRL.items()}
DRAW["tap"] = draw_tap
