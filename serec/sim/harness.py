"""One cell in one ngspice session: the deck every multi-point bench (characterization, energy)
loads once, then drives point by point with `alter`.

Node and source names, by port: VPWR/VPB on `vpwr` (source Vvpwr), VGND/VNB on ground, every
other port on a node of its lower-case name driven by a PWL source `V<port>` (power clocks and
inputs alike, so a CMOS cell's unused clock tracks sit at 0 V) or, for an output, loaded by a
capacitor `C<port>`. Ports are read from the netlist's subcircuit; an unknown port is an error.
"""
from __future__ import annotations

from pathlib import Path

from .. import kit
from ..cells.netlist import CLOCKS, Topology
from ..signoff.magic import subckt_ports
from . import clocks as clk
from .bench import RAILS
from .session import Session


def _pwl(points) -> str:
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def write_deck(workdir: Path, name: str, corner: dict, netlist: Path, ports: list[str], driven: list[str],
               outputs: list[str], load: float, includes=(), extra=(), dut: bool = True) -> Path:
    """workdir/<name>_<corner>.sp: the corner's models, the netlist, VPWR, a PWL source on every
    driven port (at 0 V until set), the cell `Xdut` wired by port name with `load` on each output,
    and `extra` lines."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}_{corner['name']}.sp"
    deck.write_text("\n".join([
        # the title names the deck: circuits sharing a session are told apart by it
        f"* {deck} ({corner['models']}, {corner['temp']} C): sources and loads set point by point",
        kit.fet_models(corner['models']),
        f".include {Path(netlist).resolve()}",
        *[f".include {Path(i).resolve()}" for i in includes if Path(i).resolve() != Path(netlist).resolve()],
        ".option num_threads=1",
        ".option klu",            # the interactive default is SPARSE: KLU is faster on extracted cells
        f".temp {corner['temp']}",
        f"Vvpwr vpwr 0 {corner['vpwr']}",
        *[f"V{p.lower()} {p.lower()} 0 PWL(0 0 1 0)" for p in driven],
        *([f"Xdut {' '.join(RAILS.get(p, p.lower()) for p in ports)} {name}"] if dut else []),
        *[f"C{p.lower()} {p.lower()} 0 {load:.6g}" for p in outputs],
        *extra,
        ".end", ""]))
    return deck


def alter_pwl(session: Session, port: str, points) -> None:
    """Set the PWL source of `port` (V<port>) to (s, V) points."""
    session.cmd(f"alter @v{port.lower()}[pwl] = [ {_pwl(points)} ]")


class Harness:
    def __init__(self, netlist: Path, topo: Topology, corner: dict, workdir: Path, load: float,
                 ports: list[str] | None = None, includes: tuple[Path, ...] = (), extra: tuple[str, ...] = (),
                 sources: tuple[str, ...] = (), dut: bool = True, session: Session | None = None):
        """`ports`: the subcircuit's port order (default: read from `netlist`). `includes`, `extra`:
        more netlists and deck lines (other instances around the cell); `sources`: the PWL sources
        among `extra` that `drive` may set, by node name. `dut` False leaves the cell itself out
        (its sources stay, for copies of it in `extra`). `session`: load the deck into that
        session as one more circuit (one ngspice session a cell holds every circuit it needs)."""
        self.topo, self.corner = topo, corner
        self.netlist = Path(netlist).resolve()
        self.ports = ports or subckt_ports(self.netlist, topo.name)
        known = set(RAILS) | set(topo.inputs) | set(topo.outputs) | set(CLOCKS)
        unknown = [p for p in self.ports if p not in known]
        if unknown:
            raise ValueError(f"{topo.name}: ports {unknown} have no place in the harness")
        self.driven = [p for p in self.ports if p in CLOCKS or p in topo.inputs]
        self.outputs = [p for p in self.ports if p in topo.outputs]
        deck = write_deck(workdir, topo.name, corner, self.netlist, self.ports, self.driven,
                          self.outputs if dut else [], load, includes, extra, dut)
        self.driven += list(sources)
        self.owner = session is None
        self.session = Session(deck) if self.owner else session
        self.title = self.session.load(deck) if not self.owner else self.session.current

    def drive(self, port: str, points) -> None:
        """The port's source as a PWL of (s, V) points."""
        if port not in self.driven:
            raise ValueError(f"{self.topo.name}: {port} is not a driven port")
        self.session.use(self.title)
        alter_pwl(self.session, port, points)

    def clocks(self, clocking: dict, period: float, stop: float) -> None:
        """Every power-clock port from its waveform (fractions of the period), 0..corner peak;
        a clock the table does not give stays at 0 V."""
        for c in CLOCKS:
            if c in self.driven:
                pts = clk.points(clocking[c], period, stop, self.corner["pc_peak"]) if c in clocking else [(0, 0)]
                self.drive(c, pts)

    def load(self, out: str, farads: float) -> None:
        """The capacitor on output `out` (or on any node of `extra` that has one, C<node>)."""
        self.session.use(self.title)
        self.session.cmd(f"alter c{out.lower()} = {farads:.6g}")

    def tran(self, step: float, stop: float, meas: dict[str, str], lets: dict[str, str] | None = None,
             optional: frozenset = frozenset()) -> dict[str, float | None]:
        """A transient from a discharged start (uic), steps at most `step`; the named measurements
        (on the waveforms and the `lets` vectors; `optional` ones may be None, see Session.measure)."""
        self.session.use(self.title)
        return self.session.measure(f"tran {step:.6g} {stop:.6g} 0 {step:.6g} uic", meas, lets, optional)

    def op(self, lets: dict[str, str]) -> dict[str, float]:
        """An operating point; each `let name = expr` by name (see Session.op)."""
        self.session.use(self.title)
        return self.session.op(lets)

    def close(self) -> None:
        if self.owner:
            self.session.close()

    def __enter__(self) -> "Harness":
        return self

    def __exit__(self, *exc) -> None:
        self.close()
