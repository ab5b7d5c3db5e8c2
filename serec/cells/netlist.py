"""Cell topologies: the schematic of each cell, in one place. Layout, CDL and LEF derive from it."""
from __future__ import annotations

from dataclasses import dataclass

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
          "pfet_hvt": "sky130_fd_pr__pfet_01v8_hvt"}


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

    @property
    def ports(self) -> tuple[str, ...]:
        return self.inputs + self.outputs + self.clocks + self.supplies


# I-ECRL buffer: cross-coupled P1/P2 with sources on the power clock, N1/N2 pull-downs.
# A high pulls YB low, so Y follows A.
IECRL_BUF = Topology(
    name="iecrl_buf", inputs=("A", "AB"), outputs=("Y", "YB"), clocks=("PC",),
    supplies=("VPWR", "VGND", "VPB", "VNB"),
    devices=(
        Device("N1", "nfet", d="YB", g="A", s="VGND", b="VNB", w="wn", l="ln"),
        Device("N2", "nfet", d="Y", g="AB", s="VGND", b="VNB", w="wn", l="ln"),
        Device("P1", "pfet", d="Y", g="YB", s="PC", b="VPB", w="wp", l="lp"),
        Device("P2", "pfet", d="YB", g="Y", s="PC", b="VPB", w="wp", l="lp"),
    ),
)

# Tap: ties nwell to VPWR and substrate to VGND; carries the power-clock track through.
TAP = Topology(name="tap", inputs=(), outputs=(), clocks=("PC",), supplies=("VPWR", "VGND"), devices=())

TOPOLOGIES = {t.name: t for t in (IECRL_BUF, TAP)}
