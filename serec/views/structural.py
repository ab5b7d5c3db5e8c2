"""A structural Verilog netlist of serec cells (a block such as blocks/demo3ff/demo3ff.v): read it,
and write it as the SPICE netlist LVS compares the routed block with.

The reader takes what a hand-written or tool-written gate-level netlist holds: one module, port
and wire declarations, and cell instances with named connections (`.PIN(net)`); anything else
(an `assign`, a positional connection, a second module) is refused with the line it is on.

The SPICE netlist is written from the Verilog and the cells' LVS references (the hand-written
schematics of schematics/, a variant's at its sizes from the table), never from the layout: every
instance calls its cell's reference with the ports in the reference's order; the rails and bodies (VPWR, VGND, VPB, VNB) are not in the Verilog, so they are wired as
the block's power grid wires them, VPB to VPWR and VNB to VGND (the tap cells tie the wells).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

# the block's supply nets, by the pins the power grid connects to them
SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class NetlistError(RuntimeError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    conn: dict[str, str]          # pin -> net


@dataclass
class Module:
    name: str
    ports: list[str]
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    wires: list[str] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def cells(self) -> set[str]:
        return {i.cell for i in self.instances}

    def drivers(self, outputs_of) -> dict[str, tuple[Instance, str]]:
        """net -> (instance, pin) driving it; outputs_of(cell) names a cell's output pins."""
        out = {}
        for i in self.instances:
            for p in outputs_of(i.cell):
                if p in i.conn:
                    out[i.conn[p]] = (i, p)
        return out


_ID = r"[A-Za-z_][A-Za-z0-9_$]*"
_MODULE = re.compile(rf"^module\s+({_ID})\s*\(([^)]*)\)\s*;$")
_DECL = re.compile(rf"^(input|output|wire)\s+({_ID}(?:\s*,\s*{_ID})*)\s*;$")
_INST = re.compile(rf"^({_ID})\s+({_ID})\s*\((.*)\)\s*;$")
_PIN = re.compile(rf"^\.({_ID})\s*\(\s*({_ID})?\s*\)$")


def _statements(text: str):
    """(line number, statement) with comments removed, statements joined over lines."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    buf, start = "", 0
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("//", 1)[0].strip()
        if not line:
            continue
        if not buf:
            start = n
        buf = f"{buf} {line}".strip()
        if buf.endswith(";") or buf == "endmodule":
            yield start, buf
            buf = ""
    if buf:
        raise NetlistError(f"line {start}: statement without ';': {buf[:60]}")


def parse(text: str, where: str = "netlist") -> Module:
    mod: Module | None = None
    ended = False
    for n, st in _statements(text):
        if ended:
            raise NetlistError(f"{where}:{n}: only one module is read: {st[:60]}")
        if mod is None:
            m = _MODULE.match(st)
            if not m:
                raise NetlistError(f"{where}:{n}: expected 'module NAME (ports);', got {st[:60]}")
            mod = Module(m.group(1), [p.strip() for p in m.group(2).split(",") if p.strip()])
            continue
        if st == "endmodule":
            ended = True
            continue
        m = _DECL.match(st)
        if m:
            names = [s.strip() for s in m.group(2).split(",")]
            getattr(mod, {"input": "inputs", "output": "outputs", "wire": "wires"}[m.group(1)]).extend(names)
            continue
        m = _INST.match(st)
        if not m or m.group(1) in ("assign", "module"):
            raise NetlistError(f"{where}:{n}: not a cell instance with named pins: {st[:60]}")
        conn = {}
        for part in (p.strip() for p in m.group(3).split(",")):
            pm = _PIN.match(part)
            if not pm:
                raise NetlistError(f"{where}:{n}: instance {m.group(2)}: not a named connection: {part}")
            if pm.group(2):
                conn[pm.group(1)] = pm.group(2)
        mod.instances.append(Instance(m.group(1), m.group(2), conn))
    if mod is None or not ended:
        raise NetlistError(f"{where}: no complete module")
    undeclared = set(mod.ports) - set(mod.inputs) - set(mod.outputs)
    if undeclared:
        raise NetlistError(f"{where}: ports without a direction: {sorted(undeclared)}")
    known = set(mod.ports) | set(mod.wires)
    for i in mod.instances:
        bad = sorted(set(i.conn.values()) - known)
        if bad:
            raise NetlistError(f"{where}: instance {i.name}: undeclared nets {bad}")
    return mod


def read(path: Path) -> Module:
    return parse(Path(path).read_text(), str(path))


def spice(mod: Module, refs: dict[str, Path], extra_cells: dict[str, int] | None = None,
          clocks=("PC", "PC2")) -> str:
    """The block as `.subckt <name> <ports> VPWR VGND` of calls to each cell's LVS reference,
    `refs` (cell -> SPICE file holding `.subckt <cell>`: the hand schematic, or for a variant the
    one its single-cell sign-off uses), each included once. extra_cells: physical cells the
    placement added (tap, fill), cell -> count, called with only their supply and clock pins
    wired (they hold no device; the clocks are the block's clock ports of `clocks`)."""
    from ..signoff.magic import subckt_ports
    cells = sorted(mod.cells() | set(extra_cells or {}))
    ports = {}
    for c in cells:
        f = refs.get(c)
        if f is None or not Path(f).is_file():
            raise NetlistError(f"no LVS reference for {c}: {f}")
        ports[c] = subckt_ports(f, c)
    lines = [f"* {mod.name}: written by serec.views.structural from its Verilog and the cells' LVS references",
             *[f".include {Path(refs[c]).resolve()}" for c in cells],
             f".subckt {mod.name} {' '.join(mod.ports)} VPWR VGND"]
    for i in mod.instances:
        nets = []
        for p in ports[i.cell]:
            net = i.conn.get(p) or SUPPLY.get(p)
            if net is None:
                raise NetlistError(f"instance {i.name} ({i.cell}): pin {p} is not connected")
            nets.append(net)
        extra = set(i.conn) - set(ports[i.cell])
        if extra:
            raise NetlistError(f"instance {i.name} ({i.cell}): pins {sorted(extra)} not in its schematic")
        lines.append(f"X{i.name} {' '.join(nets)} {i.cell}")
    clocks = {p: p for p in clocks if p in mod.ports}
    for c, n in sorted((extra_cells or {}).items()):
        for k in range(n):
            nets = [SUPPLY.get(p) or clocks.get(p) for p in ports[c]]
            if None in nets:
                raise NetlistError(f"physical cell {c}: pin {ports[c][nets.index(None)]} has no block net")
            lines.append(f"X{c}_{k} {' '.join(nets)} {c}")
    lines += [f".ends {mod.name}", ""]
    return "\n".join(lines)
