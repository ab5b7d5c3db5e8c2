"""CDL view, written from the cell's topology and sizes (never from the layout)."""
from __future__ import annotations

from ..cells.netlist import MODELS, Topology


def cdl(topo: Topology, sizes_nm: dict[str, int]) -> str:
    um = lambda v: f"{v / 1000:g}"
    lines = [f"* {topo.name}: written by serec from its topology", f".SUBCKT {topo.name} {' '.join(topo.ports)}"]
    for d in topo.devices:
        # the kit's models scale by 1u: sizes are plain numbers in um
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {MODELS[d.kind]} w={um(sizes_nm[d.w])} l={um(sizes_nm[d.l])}")
    lines += [f".ENDS {topo.name}", ""]
    return "\n".join(lines)
