"""A routed block's net loads as its R+C extraction has them, for STA beside OpenRCX's.

The block's transient runs on Magic's R+C extraction of the merged GDS; STA reads OpenRCX's SPEF of
the routed database (SPEC's corner pairs: nom at tt, max at ss). The two disagree: on parity6 at tt
Magic puts 3.5 to 13.9 fF on a chain net beyond the two cells' own wiring where OpenRCX puts 2.6 to
6.1 fF (OpenRCX sees the routes over a field, Magic over the cells' own shapes beneath them), and at
20 MHz STA on OpenRCX's loads met a chain the extracted simulation reads wrong. So the block's STA
also runs on these loads (serec.block.flow: the worse of the two), each net's load:

  the capacitance of every C element of the block's extraction with a node on the net (a coupling
  capacitance counts in full on each of its two nets), less what each cell pin on the net has in
  that cell's own R+C extraction at the corner (the Liberty's pin capacitance and the depth chains'
  arcs hold the cell's own wiring already).

Magic names a net after one of its labels: a port of the block, or instance.pin of a cell pin on it
(g1.Y); a node of a net is that name, or it with .t<N> / .n<N> (a piece between its resistors).
Nodes named otherwise (a_<x>_<y>) are inside a cell and belong to no net of the netlist."""
from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path

_C = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.M | re.I)
_PIECE = re.compile(r"\.[tn]\d+$")
_UNIT = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
RAILS = ("VGND", "VPWR", "VNB", "VPB", "0")


def _farads(text: str) -> float:
    m = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)([a-z]*)", text.lower())
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    unit = m.group(2)
    if unit and unit[0] not in _UNIT:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * (_UNIT[unit[0]] if unit else 1.0)


def net_caps(pex: Path) -> dict[str, float]:
    """Magic net name -> fF: every C element's value on each of its two nets (a node's net: its name
    without the .t<N> / .n<N> of a piece); an element between two pieces of one net counts once."""
    out: dict[str, float] = defaultdict(float)
    for a, b, v in _C.findall(Path(pex).read_text()):
        na, nb = _PIECE.sub("", a), _PIECE.sub("", b)
        f = _farads(v) * 1e15
        out[na] += f
        if nb != na:
            out[nb] += f
    return dict(out)


def _pins_of(module) -> dict[str, str]:
    """'inst.pin' -> the netlist's net on it, and each port -> itself."""
    out = {p: p for p in module.ports}
    for inst in module.instances:
        for pin, net in inst.conn.items():
            out[f"{inst.name}.{pin}"] = net
    return out


def wire_loads(pex: Path, module, cell_pex: dict[str, Path], clocks=(), rails=RAILS) -> dict[str, float]:
    """The netlist's net -> its load in fF beyond the cells' own wiring (module docstring): every
    net of `module` (serec.views.structural.Module) but the rails and the power clocks `clocks`.
    `cell_pex`: cell -> its own R+C extraction at the same corner. ValueError where the extraction
    names a net by a label the netlist does not have, or holds no capacitance for a net the netlist
    has."""
    caps = net_caps(pex)
    pins = _pins_of(module)
    clocks = set(clocks)
    by_net: dict[str, float] = defaultdict(float)
    for name, f in caps.items():
        if name in rails or name in clocks or name.startswith("a_"):
            continue
        if name not in pins:
            raise ValueError(f"{pex}: net {name} is neither a port nor an instance pin of {module.name}")
        by_net[pins[name]] += f
    own = {c: net_caps(p) for c, p in cell_pex.items()}
    out = {}
    nets = {n for inst in module.instances for n in inst.conn.values()}
    for net in sorted(nets):
        if net in rails or net in clocks:
            continue
        if net not in by_net:
            raise ValueError(f"{pex}: no capacitance on net {net} of {module.name}")
        less = 0.0
        for inst in module.instances:
            for pin, n in inst.conn.items():
                if n == net:
                    if inst.cell not in own:
                        raise ValueError(f"wire_loads: no extraction of {inst.cell} given")
                    less += own[inst.cell].get(pin, 0.0)
        out[net] = max(0.0, by_net[net] - less)
    return out
