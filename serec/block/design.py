"""A block's own files, read and checked before any tool runs: blocks/NAME/NAME.v (a structural
netlist of cells of `serec cells`), config.yaml (floorplan, taps, straps, seeds, the block's
power-clock ports and, optionally, its power-clock frequency pc_freq_mhz, one of char.freqs_mhz;
the sign-off frequency signoff.pc_freq_mhz when absent) and stimulus.yaml (the input sequence and the outputs read).

Every problem is one line (BlockInputError) and nothing is written: an unknown cell, a pin its
cell lacks or left open, a port the netlist lacks, a clock port that is not on a power-clock
track of the template or a cell's clock pin on another net than its track's port, an output that
no gate on PC drives (reads are at PC's peak), an input without a sequence, sequences of unequal
length or of other characters than 0 and 1, unread start-up cycles that leave nothing to read,
a missing or unreadable file, and a direct read of iecrl_dff's Q or QB (check_flop_reads).

stimulus.yaml:
  inputs:    port -> bit string, one bit a PC cycle (cycle 0 first)
  dual_rail: the inputs whose complement port (name + B) is driven as their inverse
  outputs:   the outputs read (each with its complement name + B), at PC's peak of every cycle
  unread:    optional, the start-up cycles not read (default 0): the flip-flops' unknown start may
             show there; every read from this cycle on must be known from every start state
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from ..cells import DRAW, TOPOLOGIES, variant_of
from ..rules import REPO, Rules
from ..signoff.flow import SignoffInputError
from ..views import sdc as sdcmod, structural
from . import route
from .route import BLOCKS

VIEWS = REPO / "verilog"
READ_CLOCK = "PC"            # every read is at this clock's peak


class BlockInputError(SignoffInputError):
    """A block file that cannot be used; str() is the one line to print."""


@dataclass(frozen=True)
class Block:
    name: str
    folder: Path
    module: structural.Module
    stimulus: dict
    config: dict

    @property
    def netlist(self) -> Path:
        return self.folder / self.config["verilog"]

    @property
    def clocks(self) -> list[str]:
        """The block's power-clock ports (config `clocks`), each named as its track."""
        return list(self.config["clocks"])

    @property
    def inputs(self) -> list[str]:
        """The data inputs (every input port but the power clocks)."""
        return [p for p in self.module.inputs if p not in self.clocks]

    @property
    def cycles(self) -> int:
        return len(next(iter(self.stimulus["inputs"].values())))

    @property
    def unread(self) -> int:
        return int(self.stimulus.get("unread", 0))

    @property
    def read_cycles(self) -> range:
        return range(self.unread, self.cycles)

    def output_clocks(self) -> dict[str, str | None]:
        """Output port -> the power clock of the stage driving it (None: a static CMOS cell)."""
        drivers = self.module.drivers(lambda c: TOPOLOGIES[c].outputs)
        out = {}
        for p in self.module.outputs:
            if p not in drivers:
                raise BlockInputError(f"{self.name}: output {p} has no driver")
            inst, pin = drivers[p]
            out[p] = TOPOLOGIES[inst.cell].stage_of(pin).clock
        return out

    def freq_mhz(self, r: Rules) -> float:
        """The block's power-clock frequency: config `pc_freq_mhz` (one of char.freqs_mhz), else
        the sign-off frequency signoff.pc_freq_mhz."""
        return self.config.get("pc_freq_mhz", r.signoff("pc_freq_mhz"))

    def sdc(self, r: Rules, corner: str) -> str:
        """The corner's SDC from the rule table (SPEC sdc.* rows, the corner's derate) at the
        block's frequency."""
        return sdcmod.sdc(r, corner, self.output_clocks(), self.inputs, self.freq_mhz(r) * 1e6, self.gate_outputs())

    def gate_outputs(self) -> list[str]:
        """The output pins of the block's I-ECRL cells (gate_outputs)."""
        return gate_outputs(self.module)

    def views(self, folder: Path | None = None) -> list[Path]:
        """The cells' Verilog views: the committed ones (verilog/, at the sign-off frequency) or
        those of `folder` (written at the block's frequency)."""
        return [Path(folder or VIEWS) / f"{c}.v" for c in sorted(self.module.cells())]


def is_iecrl(cell: str) -> bool:
    """An I-ECRL cell: one whose first stage is on a power clock."""
    t = TOPOLOGIES[cell]
    return bool(t.stages and t.stages[0].clock)


def gate_outputs(module) -> list[str]:
    """The output pins (inst/pin) of a netlist's I-ECRL cells: no path from a data input runs
    through them (serec.views.sdc)."""
    return [f"{i.name}/{p}" for i in module.instances if is_iecrl(i.cell) for p in TOPOLOGIES[i.cell].outputs]


def _yaml(path: Path, what: str) -> dict:
    if not path.is_file():
        raise BlockInputError(f"no {what}: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise BlockInputError(f"{path}: not YAML ({' '.join(str(e).split())[:120]})") from e
    if not isinstance(data, dict):
        raise BlockInputError(f"{path}: not a mapping")
    return data


def known_blocks() -> list[str]:
    return sorted(p.name for p in BLOCKS.iterdir() if (p / "config.yaml").is_file())


def load_block(name: str, r: Rules, folder: Path | None = None) -> Block:
    """Block `name` of blocks/ (or of `folder`), every file checked (module docstring)."""
    folder = Path(folder) if folder else BLOCKS / name
    if not folder.is_dir():
        raise BlockInputError(f"unknown block {name!r} (blocks/: {', '.join(known_blocks())})")
    cfg = _yaml(folder / "config.yaml", f"config of block {name}")
    stim = _yaml(folder / "stimulus.yaml", f"stimulus of block {name}")
    if cfg.get("block") != name:
        raise BlockInputError(f"{folder / 'config.yaml'}: block {cfg.get('block')!r}, not {name!r}")
    netlist = folder / str(cfg.get("verilog", f"{name}.v"))
    cfg.setdefault("verilog", netlist.name)
    if not netlist.is_file():
        raise BlockInputError(f"no netlist of block {name}: {netlist}")
    try:
        mod = structural.read(netlist)
    except structural.NetlistError as e:
        raise BlockInputError(str(e)) from e
    if mod.name != name:
        raise BlockInputError(f"{netlist}: module {mod.name}, not {name}")
    blk = Block(name, folder, mod, stim, cfg)
    check_config(blk, r)
    check_cells(blk)
    check_flop_reads(blk)
    check_stimulus(blk)
    return blk


def check_config(blk: Block, r: Rules) -> None:
    where = blk.folder / "config.yaml"
    tracks = r.tv("power_clocks.tracks")
    clocks = blk.config.get("clocks")
    if not isinstance(clocks, list) or not clocks:
        raise BlockInputError(f"{where}: no clocks (the block's power-clock ports, each named as its "
                              f"track: {', '.join(tracks)})")
    for c in clocks:
        if c not in tracks:
            raise BlockInputError(f"{where}: clock {c} is not on a power-clock track (the template's tracks: "
                                  f"{', '.join(tracks)})")
        if c not in blk.module.inputs:
            raise BlockInputError(f"{where}: clock {c} is not an input port of {blk.name}")
    f = blk.config.get("pc_freq_mhz")
    if f is not None and f not in r.char("freqs_mhz"):
        raise BlockInputError(f"{where}: pc_freq_mhz {f!r} is not a characterization frequency (char.freqs_mhz: "
                              f"{', '.join(f'{x:g}' for x in r.char('freqs_mhz'))})")
    try:
        route.flow_env(blk.name, blk.folder, {**blk.config, "_dir": blk.folder}, r)
    except KeyError as e:
        raise BlockInputError(f"{where}: no {e.args[0]}") from e
    except (TypeError, ValueError, route.OpenRoadError) as e:
        raise BlockInputError(f"{where}: {e}") from e


def check_cells(blk: Block) -> None:
    """Every instance a library cell, every pin its cell's, every input and clock pin connected,
    every clock pin on its track's port, every net driven once."""
    drivers: dict[str, str] = {}
    for i in blk.module.instances:
        if i.cell not in DRAW or not TOPOLOGIES[i.cell].devices:
            raise BlockInputError(f"{blk.name}: instance {i.name}: {i.cell} is not a logic cell of `serec cells`")
        topo = TOPOLOGIES[i.cell]
        pins = set(topo.inputs) | set(topo.outputs) | set(topo.clocks)
        extra = sorted(set(i.conn) - pins)
        if extra:
            raise BlockInputError(f"{blk.name}: instance {i.name} ({i.cell}) has no pin {', '.join(extra)}")
        for p in (*topo.inputs, *topo.clocks):
            if p not in i.conn:
                raise BlockInputError(f"{blk.name}: instance {i.name} ({i.cell}): pin {p} is not connected")
        for p in topo.clocks:
            if i.conn[p] != p or p not in blk.clocks:
                raise BlockInputError(f"{blk.name}: instance {i.name} ({i.cell}): clock pin {p} on net "
                                      f"{i.conn[p]}, not on the port of the {p} track (config clocks: "
                                      f"{', '.join(blk.clocks)})")
        for p in topo.outputs:
            n = i.conn.get(p)
            if n is None:
                continue
            if n in drivers or n in blk.module.inputs:
                raise BlockInputError(f"{blk.name}: net {n} has two drivers ({drivers.get(n, 'an input')}, {i.name})")
            drivers[n] = i.name


# the flip-flop whose Q may not be read directly, and the cells that may read it: iecrl_buf at any
# drive (iecrl_buf, iecrl_buf_2, iecrl_buf_4; `serec cells` holds iecrl_buf alone today, and
# check_cells refuses a cell it lacks); not its hvt and long-L variants, reports/flopread.md
# measured the buffered read with iecrl_buf only
FLOP_UNREAD = "iecrl_dff"
FLOP_READERS = {("iecrl_buf", 1, "svt"), ("iecrl_buf", 2, "svt"), ("iecrl_buf", 4, "svt")}
FLOP_REMEDY = "use iecrl_dffpc (Q valid at PC's peak), or put an iecrl_buf on Q/QB and read the buffer"


def check_flop_reads(blk: Block) -> None:
    """No instance but an iecrl_buf (FLOP_READERS) reads iecrl_dff's Q or QB, and no output port
    is on them. STA cannot see that hazard: the Liberty has Q arrive before PC's ramp and never
    leave, while the flip-flop's first stage rewrites Q as PC rises, so a gate reading Q in series
    with a rail from a gate on the same ramp reads wrong in simulation with STA meeting it
    (SHORTFALLS.md row 22, reports/flopread.md). An output port on Q/QB is refused too: an output
    is due at PC's peak, and whatever reads it outside the block has the same hazard (iecrl_dff's
    Q is on PC2; check_stimulus refuses only the outputs the stimulus reads). iecrl_dffpc's Q is
    valid at PC's peak and may be read directly. Every reader of a Q/QB net must be a known cell
    whose pin on that net is one of its inputs or clocks: otherwise the read cannot be judged and
    the block is refused. The first problem (output ports first, then the instances in netlist
    order) is the one line (BlockInputError), with the count of the others."""
    flop_nets: dict[str, tuple[str, str]] = {}          # net -> (flip-flop instance, Q or QB)
    problems: list[str] = []
    for i in blk.module.instances:
        v = variant_of(i.cell)
        if v is None or v[0] != FLOP_UNREAD:
            continue
        if i.cell not in TOPOLOGIES:
            problems.append(f"instance {i.name}: {i.cell} has no topology in serec, so the reads of its Q/QB "
                            f"cannot be judged")
            continue
        for pin in TOPOLOGIES[i.cell].outputs:
            if pin in i.conn:
                flop_nets[i.conn[pin]] = (i.name, pin)
    for p in blk.module.outputs:
        if p in flop_nets:
            ff, pin = flop_nets[p]
            problems.append(f"output port {p} is {FLOP_UNREAD} {ff}'s {pin} directly (an output is due at PC's "
                            f"peak: whatever reads it outside {blk.name} reads the flip-flop's {pin} directly); "
                            f"{FLOP_REMEDY}, and drive {p} from the buffer")
    for i in blk.module.instances:
        on_flop = [(pin, n) for pin, n in i.conn.items() if n in flop_nets]
        if not on_flop:
            continue
        topo = TOPOLOGIES.get(i.cell)
        if topo is None:
            ff, fpin = flop_nets[on_flop[0][1]]
            problems.append(f"instance {i.name}: {i.cell} is not a cell of `serec cells`, so its read of "
                            f"{FLOP_UNREAD} {ff}'s {fpin} cannot be judged")
            continue
        for pin, n in on_flop:
            ff, fpin = flop_nets[n]
            if pin in topo.outputs and (i.name, pin) == (ff, fpin):
                continue                                 # the flip-flop's own output
            if pin not in topo.inputs and pin not in topo.clocks:
                problems.append(f"instance {i.name} ({i.cell}): pin {pin} on {FLOP_UNREAD} {ff}'s {fpin} "
                                f"(net {n}) is not an input of {i.cell}, so the read cannot be judged")
            elif variant_of(i.cell) not in FLOP_READERS:
                problems.append(f"instance {i.name} ({i.cell}) reads {FLOP_UNREAD} {ff}'s {fpin} directly (pin "
                                f"{pin}, net {n}): the flip-flop's first stage rewrites {fpin} as PC rises and "
                                f"STA does not see it; {FLOP_REMEDY}")
    if problems:
        more = f" ({len(problems) - 1} more like it)" if len(problems) > 1 else ""
        raise BlockInputError(f"{blk.name}: {problems[0]}{more}")


def check_stimulus(blk: Block) -> None:
    stim, where = blk.stimulus, blk.folder / "stimulus.yaml"
    inputs, dual, outputs = stim.get("inputs"), stim.get("dual_rail", []), stim.get("outputs")
    if not isinstance(inputs, dict) or not inputs:
        raise BlockInputError(f"{where}: no inputs")
    if not isinstance(outputs, list) or not outputs or not isinstance(dual, list):
        raise BlockInputError(f"{where}: outputs and dual_rail must be lists, outputs not empty")
    lengths = set()
    for p, bits in inputs.items():
        if p not in blk.inputs:
            raise BlockInputError(f"{where}: input {p} is not a data input port of {blk.name}")
        if not isinstance(bits, str) or not bits or set(bits) - {"0", "1"}:
            raise BlockInputError(f"{where}: input {p}: {bits!r} is not a string of 0 and 1")
        lengths.add(len(bits))
    if len(lengths) != 1:
        raise BlockInputError(f"{where}: the inputs' sequences differ in length ({sorted(lengths)})")
    for p in dual:
        if p not in inputs:
            raise BlockInputError(f"{where}: dual_rail {p} has no sequence")
        if p + "B" not in blk.inputs:
            raise BlockInputError(f"{where}: dual_rail {p}: {blk.name} has no input {p}B")
    driven = set(inputs) | {p + "B" for p in dual}
    missing = [p for p in blk.inputs if p not in driven]
    if missing:
        raise BlockInputError(f"{where}: inputs {', '.join(missing)} of {blk.name} have no sequence")
    clocks = blk.output_clocks()
    for o in outputs:
        for rail in (o, o + "B"):
            if rail not in blk.module.outputs:
                raise BlockInputError(f"{where}: output {rail} is not an output port of {blk.name}")
            if clocks[rail] != READ_CLOCK:
                raise BlockInputError(f"{where}: output {rail} is driven on {clocks[rail] or 'no power clock'}; "
                                      f"reads are at {READ_CLOCK}'s peak")
    unread = stim.get("unread", 0)
    if not isinstance(unread, int) or isinstance(unread, bool) or not 0 <= unread < blk.cycles:
        raise BlockInputError(f"{where}: unread {unread!r} is not a count of start-up cycles below {blk.cycles}")
