"""Cell topologies: the schematic of each cell, in one place. Layout, CDL and LEF derive from it.

A cell is one or more stages. An I-ECRL stage is the PMOS latch (cross-coupled, sources on its
power clock) plus one NMOS pull-down network per output; a static CMOS stage has an NMOS network
to VGND and a PMOS network to VPWR per output. A network is a series/parallel expression of gate
nets: ("S", x, y) in series, ("P", x, y) in parallel, a leaf is the net on a gate. The NMOS
network of an output conducts exactly when it must be low, the PMOS network exactly when it must
be high. Each stage holds its function (`logic`, Verilog syntax); `check` proves the networks
and the functions agree on every input vector. The flip-flop is two I-ECRL buffer stages on two
power clocks (Zhang/Hu/Yu, ../shared/reference/000_d1cb8df2b6ddee4f.txt lines 70-74).
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from . import logic as logicmod

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
          "pfet_hvt": "sky130_fd_pr__pfet_01v8_hvt"}
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
CLOCKS = ("PC", "PC2")      # the template's power-clock tracks (a test holds them to the table)
RAIL = {"nfet": ("VGND", "VNB", "wn", "ln"), "pfet": ("VPWR", "VPB", "wp", "lp")}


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
class Stage:
    outputs: tuple[str, ...]
    logic: dict                      # output -> expression of the stage's gate nets
    pull: dict                       # output -> NMOS network to VGND
    up: dict = field(default_factory=dict)   # output -> PMOS network to VPWR (static CMOS)
    clock: str | None = None         # power clock of the latch (I-ECRL)
    devices: tuple[Device, ...] = ()

    @property
    def nmos(self) -> tuple[Device, ...]:
        return tuple(d for d in self.devices if d.kind == "nfet")

    @property
    def pmos(self) -> tuple[Device, ...]:
        """The latch of an I-ECRL stage, the pull-up networks of a CMOS one: one diffusion strip."""
        return tuple(d for d in self.devices if d.kind != "nfet")


@dataclass(frozen=True)
class Topology:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    clocks: tuple[str, ...]     # power-clock tracks the cell carries
    supplies: tuple[str, ...]   # rails and bodies
    stages: tuple[Stage, ...] = ()
    logic: dict = field(default_factory=dict)   # the cell's function: output -> expression of its inputs

    @property
    def devices(self) -> tuple[Device, ...]:
        return tuple(d for s in self.stages for d in s.devices)

    @property
    def ports(self) -> tuple[str, ...]:
        return self.inputs + self.outputs + self.clocks + self.supplies

    @property
    def true_inputs(self) -> tuple[str, ...]:
        return _true(self.inputs)

    @property
    def sequential(self) -> bool:
        """Outputs come from a later power clock than the inputs are sampled on."""
        return len({s.clock for s in self.stages}) > 1

    @property
    def holding(self) -> tuple[str, ...]:
        """Outputs of a stage on another clock than the first stage's: they hold the stored bit
        through their clock's low phase while the inputs' clock runs (iecrl_dff's Q/QB; none of
        iecrl_dffpc, whose Q/QB are on PC again)."""
        first = self.stages[0].clock if self.stages else None
        return tuple(o for o in self.outputs if self.stage_of(o).clock != first)

    def stage_of(self, net: str) -> Stage:
        return next(s for s in self.stages if net in s.outputs)


def _true(nets) -> tuple[str, ...]:
    return tuple(p for p in nets if not p.endswith("B") or p[:-1] not in nets)


def _owner(d: Device) -> str:
    return d.name.split("_")[0][1:]


def _leaves(expr) -> list[str]:
    return [expr] if isinstance(expr, str) else [x for e in expr[1:] for x in _leaves(e)]


def _build(expr, top: str, bottom: str, out: str, kind: str, devs: list, inner: list) -> None:
    """Devices of `expr` between nets top (drain side) and bottom (source side)."""
    if isinstance(expr, str):
        rail, body, w, l = RAIL[kind]
        devs.append(Device(f"{kind[0].upper()}{out}_{len(devs) + 1}", kind, d=top, g=expr, s=bottom, b=body, w=w, l=l))
        return
    op, *parts = expr
    if op == "P":
        for p in parts:
            _build(p, top, bottom, out, kind, devs, inner)
    elif op == "S":
        nodes = [top]
        for _ in parts[:-1]:
            inner.append(f"{out}_{kind[0]}{len(inner) + 1}")
            nodes.append(inner[-1])
        nodes.append(bottom)
        for p, a, b in zip(parts, nodes, nodes[1:]):
            _build(p, a, b, out, kind, devs, inner)
    else:
        raise ValueError(f"network operator {op!r} is not S or P")


def _networks(nets: dict, kind: str) -> list[Device]:
    out = []
    for o, expr in nets.items():
        devs: list = []
        _build(expr, o, RAIL[kind][0], o, kind, devs, [])
        out += devs
    return out


def iecrl_stage(logic: dict, pull: dict, clock: str, latch: tuple[str, str], cross_n: bool = False) -> Stage:
    """Latch devices named latch[0]/latch[1] on `clock`, one NMOS network per output. cross_n: the
    2N-2N2P latch, a cross-coupled NMOS pair from each output to VGND beside its network (named
    as a device of that output's network, so the generator lays it on the same strip)."""
    y, yb = (o for y in logic for o in (y, y + "B"))
    p = (Device(latch[0], "pfet", d=y, g=yb, s=clock, b="VPB", w="wp", l="lp"),
         Device(latch[1], "pfet", d=yb, g=y, s=clock, b="VPB", w="wp", l="lp"))
    n = (Device(f"N{y}_x", "nfet", d=y, g=yb, s="VGND", b="VNB", w="wn", l="ln"),
         Device(f"N{yb}_x", "nfet", d=yb, g=y, s="VGND", b="VNB", w="wn", l="ln")) if cross_n else ()
    return Stage(outputs=(y, yb), logic=dict(logic), pull=dict(pull), clock=clock,
                 devices=tuple(_networks(pull, "nfet")) + n + p)


def iecrl(name: str, inputs: tuple[str, ...], logic: dict, pull: dict, cross_n: bool = False) -> Topology:
    st = iecrl_stage(logic, pull, "PC", ("P1", "P2"), cross_n)
    return Topology(name=name, inputs=inputs, outputs=st.outputs, clocks=CLOCKS, supplies=SUPPLIES,
                    stages=(st,), logic=dict(logic))


def cmos(name: str, inputs: tuple[str, ...], logic: dict, pull: dict, up: dict) -> Topology:
    st = Stage(outputs=tuple(logic), logic=dict(logic), pull=dict(pull), up=dict(up),
               devices=tuple(_networks(pull, "nfet") + _networks(up, "pfet")))
    return Topology(name=name, inputs=inputs, outputs=st.outputs, clocks=CLOCKS, supplies=SUPPLIES,
                    stages=(st,), logic=dict(logic))


def conducts(expr, values: dict[str, int]) -> bool:
    """Does the network conduct when its gate nets carry `values`?"""
    if isinstance(expr, str):
        return bool(values[expr])
    op, *parts = expr
    res = [conducts(p, values) for p in parts]
    return all(res) if op == "S" else any(res)


def check(topo: Topology) -> list[str]:
    """Every disagreement between a stage's networks and its function, one line each (empty: agree)."""
    errs = []
    for st in topo.stages:
        gates = sorted(set(_leaves(tuple(["P"] + list(st.pull.values()) + list(st.up.values())))))
        true = _true(tuple(gates))
        for vec in logicmod.vectors(true):
            rails = {**vec, **{p + "B": 1 - v for p, v in vec.items()}}
            unknown = set(gates) - set(rails)
            if unknown:
                errs.append(f"{topo.name}: gate nets {sorted(unknown)} are not dual-rail inputs")
                break
            for y, expr in st.logic.items():
                want = logicmod.evaluate(expr, vec)
                pairs = [(y, want, st.pull, 0)]
                if st.clock:        # dual rail: the complement's network too
                    pairs.append((y + "B", 1 - want, st.pull, 0))
                else:
                    pairs.append((y, want, st.up, 1))
                for out, value, nets, on_when in pairs:
                    # NMOS conducts on a high gate and pulls low; PMOS on a low gate and pulls high
                    on = conducts(nets[out], rails if on_when == 0 else {k: 1 - v for k, v in rails.items()})
                    if on != (value == on_when):
                        errs.append(f"{topo.name}: network of {out} is wrong at {vec} ({y} = {want})")
    return errs


# I-ECRL buffer: A high pulls YB low, so Y follows A.
IECRL_BUF = iecrl("iecrl_buf", ("A", "AB"), {"Y": "A"}, {"Y": "AB", "YB": "A"})
IECRL_NAND2 = iecrl("iecrl_nand2", ("A", "AB", "B", "BB"), {"Y": "!(A & B)"},
                    {"Y": ("S", "A", "B"), "YB": ("P", "AB", "BB")})
IECRL_XOR2 = iecrl("iecrl_xor2", ("A", "AB", "B", "BB"), {"Y": "A ^ B"},
                   {"Y": ("P", ("S", "A", "B"), ("S", "AB", "BB")),
                    "YB": ("P", ("S", "A", "BB"), ("S", "AB", "B"))})
# OR2/NOR2 (Zhang/Hu/Yu Fig. 4): both complements low pull Y low; either input pulls YB low.
IECRL_OR2 = iecrl("iecrl_or2", ("A", "AB", "B", "BB"), {"Y": "A | B"},
                  {"Y": ("S", "AB", "BB"), "YB": ("P", "A", "B")})
# MUX2 (Fig. 4): Y = S ? A1 : A0; the selected input's complement pulls Y low, its true rail YB.
IECRL_MUX2 = iecrl("iecrl_mux2", ("A0", "A0B", "A1", "A1B", "S", "SB"), {"Y": "(S & A1) | (!S & A0)"},
                   {"Y": ("P", ("S", "S", "A1B"), ("S", "SB", "A0B")),
                    "YB": ("P", ("S", "S", "A1"), ("S", "SB", "A0"))})
# 2N-2N2P NAND2 for comparison (Jain/Tokekar/Neema 5.2): iecrl_nand2's networks and latch plus a
# cross-coupled NMOS pair from each output to VGND.
N2N2P_NAND2 = iecrl("n2n2p_nand2", ("A", "AB", "B", "BB"), {"Y": "!(A & B)"},
                    {"Y": ("S", "A", "B"), "YB": ("P", "AB", "BB")}, cross_n=True)
# D flip-flop: a buffer on PC (D -> M) then a buffer on PC2 (M -> Q); Q is D a clock phase later.
IECRL_DFF = Topology(
    name="iecrl_dff", inputs=("D", "DB"), outputs=("Q", "QB"), clocks=CLOCKS, supplies=SUPPLIES,
    stages=(iecrl_stage({"M": "D"}, {"M": "DB", "MB": "D"}, "PC", ("P1", "P2")),
            iecrl_stage({"Q": "M"}, {"Q": "MB", "QB": "M"}, "PC2", ("P3", "P4"))),
    logic={"Q": "D"})
# D flip-flop read like a gate: iecrl_dff's two stages (D -> M on PC, M -> S on PC2), then a
# 2N-2N2P buffer on PC (S -> Q), so Q is valid at PC's peak as every gate output is, one PC cycle
# after D. The first two stages' latches are pfet_01v8_hvt: stage 1, taking the next D as PC rises,
# rewrites stage 2 while PC2 falls; with their higher |Vtp| that comes later in PC's ramp and stage
# 2's new rail rises less far, so the third stage, which decided on S at the ramp's start, is not
# turned over (README, Cells: the flip-flop read on PC). Its cross-coupled NMOS hold the low rail.
IECRL_DFFPC = Topology(
    name="iecrl_dffpc", inputs=("D", "DB"), outputs=("Q", "QB"), clocks=CLOCKS, supplies=SUPPLIES,
    stages=tuple(replace(st, devices=tuple(replace(d, kind="pfet_hvt") if d.kind == "pfet" and k < 2 else d
                                           for d in st.devices))
                 for k, st in enumerate((
                     iecrl_stage({"M": "D"}, {"M": "DB", "MB": "D"}, "PC", ("P1", "P2")),
                     iecrl_stage({"S": "M"}, {"S": "MB", "SB": "M"}, "PC2", ("P3", "P4")),
                     iecrl_stage({"Q": "S"}, {"Q": "SB", "QB": "S"}, "PC", ("P5", "P6"), cross_n=True)))),
    logic={"Q": "D"})

# Static CMOS on VPWR/VGND: they carry the power-clock tracks through but do not use them.
CMOS_INV = cmos("cmos_inv", ("A",), {"Y": "!A"}, {"Y": "A"}, {"Y": "A"})
# Tie: the PMOS pulls HI up while LO is low, the NMOS pulls LO down while HI is high.
TIE = Topology(name="tie", inputs=(), outputs=("HI", "LO"), clocks=CLOCKS, supplies=SUPPLIES,
               stages=(Stage(outputs=("HI", "LO"), logic={}, pull={"LO": "HI"}, up={"HI": "LO"},
                             devices=tuple(_networks({"LO": "HI"}, "nfet") + _networks({"HI": "LO"}, "pfet"))),))

# Tap: ties nwell to VPWR and substrate to VGND; carries the power-clock tracks through.
TAP = Topology(name="tap", inputs=(), outputs=(), clocks=CLOCKS, supplies=("VPWR", "VGND"))

IECRL = {t.name: t for t in (IECRL_BUF, IECRL_NAND2, IECRL_XOR2, IECRL_DFF, IECRL_DFFPC)}
# the cells after the central ones: the paper's other gates (in every drive and P1/P2 option,
# serec.cells.variants) and the comparison gate
IECRL_MORE = {t.name: t for t in (IECRL_OR2, IECRL_MUX2, N2N2P_NAND2)}
CMOS = {t.name: t for t in (CMOS_INV, TIE)}
TOPOLOGIES = {**IECRL, **CMOS, TAP.name: TAP, **IECRL_MORE}
# every drive and P1/P2 variant of every I-ECRL cell (serec draw --drive --pload); the library
# holds those of LIBRARY_VARIANTS
from . import variants  # noqa: E402
VARIANTS = variants.all_of({**IECRL, **IECRL_MORE})
TOPOLOGIES.update(VARIANTS)
LIBRARY_VARIANTS = ("iecrl_or2", "iecrl_mux2")
