"""The cells serec draws, by name."""
from .iecrl import draw_iecrl_buf
from .netlist import TOPOLOGIES
from .tap import draw_tap

DRAW = {"iecrl_buf": draw_iecrl_buf, "tap": draw_tap}
LOGIC = ["iecrl_buf"]
