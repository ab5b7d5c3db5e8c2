"""Cell topologies: the schematic of each cell, in one place. Layout, CDL and LEF derive from it.

An I-ECRL cell is the PMOS latch (P1/P2 cross-coupled, sources on the power clock PC) plus one
NMOS pull-down network per output, written as a series/parallel expression of gate nets:
("S", x, y) in series, ("P", x, y) in parallel, a leaf is the net on a gate. The network of Y
conducts exactly when Y must be low. The function (`logic`, Verilog syntax, true inputs only) is
held beside the networks; `check` proves the two agree on every input vector.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import logic as logicmod

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
          "pfet_hvt": "sky130_fd_pr__pfet_01v8_hvt"}
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # key of MODELS
    d: str
    g: str
    s: str
    b: str
    w: str             # size key in the rule table's cells.<cell>
    l: str


@dataclass(frozen=True)
class Topology:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    clocks: tuple[str, ...]     # power clocks
    supplies: tuple[str, ...]   # rails and bodies
    devices: tuple[Device, ...]
    logic: dict = field(default_factory=dict)       # output -> expression of the true inputs
    pull: dict = field(default_factory=dict)        # output -> pull-down network
    latch: tuple[Device, ...] = ()                  # the PMOS latch (a subset of devices)

    @property
    def ports(self) -> tuple[str, ...]:
        return self.inputs + self.outputs + self.clocks + self.supplies

    @property
    def true_inputs(self) -> tuple[str, ...]:
        return tuple(p for p in self.inputs if not p.endswith("B") or p[:-1] not in self.inputs)

    def networks(self) -> dict[str, tuple[Device, ...]]:
        """Output net -> the NMOS devices of its pull-down network."""
        return {o: tuple(d for d in self.devices if d.kind == "nfet" and _owner(d) == o) for o in self.pull}


def _owner(d: Device) -> str:
    return d.name.split("_")[0][1:]


def _leaves(expr) -> list[str]:
    return [expr] if isinstance(expr, str) else [x for e in expr[1:] for x in _leaves(e)]


def _build(expr, top: str, bottom: str, out: str, devs: list, inner: list) -> None:
    """Devices of `expr` between nets top (drain side) and bottom (source side)."""
    if isinstance(expr, str):
        devs.append(Device(f"N{out}_{len(devs) + 1}", "nfet", d=top, g=expr, s=bottom, b="VNB", w="wn", l="ln"))
        return
    op, *parts = expr
    if op == "P":
        for p in parts:
            _build(p, top, bottom, out, devs, inner)
    elif op == "S":
        nodes = [top]
        for _ in parts[:-1]:
            inner.append(f"{out}_n{len(inner) + 1}")
            nodes.append(inner[-1])
        nodes.append(bottom)
        for p, a, b in zip(parts, nodes, nodes[1:]):
            _build(p, a, b, out, devs, inner)
    else:
        raise ValueError(f"network operator {op!r} is not S or P")


def iecrl(name: str, inputs: tuple[str, ...], logic: dict, pull: dict) -> Topology:
    outputs = tuple(o for y in logic for o in (y, y + "B"))
    ndev: list = []
    for o in outputs:
        devs: list = []
        _build(pull[o], o, "VGND", o, devs, [])
        ndev += devs
    y, yb = outputs[0], outputs[1]
    latch = (Device("P1", "pfet", d=y, g=yb, s="PC", b="VPB", w="wp", l="lp"),
             Device("P2", "pfet", d=yb, g=y, s="PC", b="VPB", w="wp", l="lp"))
    return Topology(name=name, inputs=inputs, outputs=outputs, clocks=("PC",), supplies=SUPPLIES,
                    devices=tuple(ndev) + latch, logic=dict(logic), pull=dict(pull), latch=latch)


def conducts(expr, values: dict[str, int]) -> bool:
    """Does the network conduct when its gate nets carry `values`?"""
    if isinstance(expr, str):
        return bool(values[expr])
    op, *parts = expr
    res = [conducts(p, values) for p in parts]
    return all(res) if op == "S" else any(res)


def check(topo: Topology) -> list[str]:
    """Every disagreement between the networks and the function, one line each (empty: agree)."""
    errs = []
    for vec in logicmod.vectors(topo.true_inputs):
        rails = {**vec, **{p + "B": 1 - v for p, v in vec.items()}}
        for y, expr in topo.logic.items():
            want = logicmod.evaluate(expr, vec)
            for out, low_when in ((y, 0), (y + "B", 1)):
                if conducts(topo.pull[out], rails) != (want == low_when):
                    errs.append(f"{topo.name}: network of {out} is wrong at {vec} ({y} = {want})")
        unknown = set(_leaves(tuple(["P"] + list(topo.pull.values())))) - set(rails)
        if unknown:
            errs.append(f"{topo.name}: gate nets {sorted(unknown)} are not inputs")
            break
    return errs


# I-ECRL buffer: A high pulls YB low, so Y follows A.
IECRL_BUF = iecrl("iecrl_buf", ("A", "AB"), {"Y": "A"}, {"Y": "AB", "YB": "A"})
IECRL_NAND2 = iecrl("iecrl_nand2", ("A", "AB", "B", "BB"), {"Y": "!(A & B)"},
                    {"Y": ("S", "A", "B"), "YB": ("P", "AB", "BB")})
IECRL_XOR2 = iecrl("iecrl_xor2", ("A", "AB", "B", "BB"), {"Y": "A ^ B"},
                   {"Y": ("P", ("S", "A", "B"), ("S", "AB", "BB")),
                    "YB": ("P", ("S", "A", "BB"), ("S", "AB", "B"))})

# Tap: ties nwell to VPWR and substrate to VGND; carries the power-clock track through.
TAP = Topology(name="tap", inputs=(), outputs=(), clocks=("PC",), supplies=("VPWR", "VGND"), devices=())

IECRL = {t.name: t for t in (IECRL_BUF, IECRL_NAND2, IECRL_XOR2)}
TOPOLOGIES = {**IECRL, TAP.name: TAP}
