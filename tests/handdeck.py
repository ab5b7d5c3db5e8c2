"""The hand-written benches of tests/cases: fill a deck's {fields}, run ngspice on it (batch, one
thread) in its own folder, hand back what it printed. Written apart from serec/sim on purpose:
a bench that checks serec's figures must not share serec's runner."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from serec.kit import fet_models, tech_file

CASES = Path(__file__).parent / "cases"


def instance(name: str, cell: str, netlist: Path, wire: dict[str, str]) -> str:
    """`name n1 n2 ... cell`: the subckt's ports, in the netlist's order, wired by name."""
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(netlist).read_text(), re.M | re.I).group(1).split()
    return f"{name} {' '.join(wire[p] for p in ports)} {cell}"


def run(deck: str, out: Path, sp_name: str = "hand.sp", **fields) -> str:
    """ngspice's output of tests/cases/<deck> with `fields` (and the kit's {lib}) filled in. The
    deck's `.lib {lib} CORNER` line loads the corner's MOSFET models only (serec.kit.fet_models,
    held equal to the whole section by tests/test_10_models.py): about 0.1 s instead of 7 s."""
    out.mkdir(parents=True, exist_ok=True)
    sp = out / sp_name
    text = (CASES / deck).read_text()
    m = re.search(r"^\.lib \{lib\} (\S+)$", text, re.M)
    if m:
        corner = fields["models"] if m.group(1) == "{models}" else m.group(1)
        text = text[:m.start()] + fet_models(corner) + text[m.end():]
    sp.write_text(text.format(lib=tech_file("libs.tech", "combined", "sky130.lib.spice"), **fields))
    p = subprocess.run(["ngspice", "-b", str(sp)], cwd=out, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
    (out / sp.with_suffix(".out").name).write_text(p.stdout + p.stderr)
    assert p.returncode == 0 and not re.search(r"\berror\b|failed", p.stdout + p.stderr, re.I), p.stdout[-2000:]
    return p.stdout


def wire(netlist: Path, cell: str) -> dict[str, str]:
    """Every port of the cell's subcircuit to the lower-case net of a deck's wrapper `dut`;
    the bodies VPB/VNB on the rails vpwr/vgnd."""
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    assert m, f"{netlist}: no .subckt {cell}"
    out = {p: p.lower() for p in m.group(1).split()}
    out.update(VPB="vpwr", VNB="vgnd")
    return out


def parse(stdout: str) -> dict[str, float]:
    """A deck's printed results, `res_<name> = value`, each exactly once."""
    got: dict[str, list[float]] = {}
    for name, v in re.findall(r"^(res_\w+)\s*=\s*(\S+)\s*$", stdout, re.M):
        got.setdefault(name, []).append(float(v))
    twice = [n for n, v in got.items() if len(v) != 1]
    assert not twice, f"printed more than once: {twice}"
    assert got, f"no results printed: {stdout[-2000:]}"
    return {n: v[0] for n, v in got.items()}


# The level figures checked against benches written by hand (tests/cases/levels_*.sp), with the
# functions and input sequences typed apart from serec's logic and bench: (deck, Y of the inputs).
# A drive or P1/P2 variant (iecrl_mux2_4_hvt) runs its base's deck.
SEQ_2IN = [(0, 0), (0, 1), (1, 0), (1, 1), (1, 1), (1, 0), (0, 1), (0, 0)]
SEQ_3IN = [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1),
           (1, 1, 1), (1, 1, 0), (1, 0, 1), (1, 0, 0), (0, 1, 1), (0, 1, 0), (0, 0, 1), (0, 0, 0)]   # A0 A1 S
# the flip-flops' D, a value a cycle: iecrl_dff's Q read at PC2's peak after each, iecrl_dffpc's at
# PC's next peak (no level stored across a low phase of its clock: its deck prints none)
SEQ_D = [(d,) for d in (0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0)]
BY_HAND = {"iecrl_buf": ("levels_1in.sp", [(0,), (1,), (1,), (0,)], lambda a: a),
           "iecrl_nand2": ("levels_2in.sp", SEQ_2IN, lambda a, b: 1 - (a & b)),
           "iecrl_xor2": ("levels_2in.sp", SEQ_2IN, lambda a, b: a ^ b),
           "iecrl_dff": ("levels_dff.sp", SEQ_D, lambda d: d),
           "iecrl_dffpc": ("levels_dffpc.sp", SEQ_D, lambda d: d),
           "iecrl_or2": ("levels_2in.sp", SEQ_2IN, lambda a, b: a | b),
           "n2n2p_nand2": ("levels_2in.sp", SEQ_2IN, lambda a, b: 1 - (a & b)),
           "iecrl_mux2": ("levels_3in.sp", SEQ_3IN, lambda a0, a1, s: a1 if s else a0)}
TOL_STORED = 0.002  # V
# Measured: the two benches agree within 1 uV and 0.03 %; over its vectors a cell's highs
# spread 0.07 to 0.6 mV and its lows 2.6 % to 2.3x, so taking the best for the worst is seen.
TOL_HIGH = 20e-6    # V
TOL_LOW = 0.02      # relative
WIRE = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "PC": "clk", "PC2": "clk2", "Y": "out_y",
        "YB": "out_yb", "A": "in_a", "AB": "in_ab", "B": "in_b", "BB": "in_bb", "D": "in_d", "DB": "in_db",
        "Q": "out_q", "QB": "out_qb", "A0": "in_a0", "A0B": "in_a0b", "A1": "in_a1", "A1B": "in_a1b",
        "S": "in_s", "SB": "in_sb"}


def base(name: str) -> str:
    """The cell whose deck a cell runs: itself, or a variant's base (longest name that prefixes it)."""
    return max((b for b in BY_HAND if name == b or name.startswith(b + "_")), key=len)


def levels(name: str, netlist: Path, corner: dict, out: Path) -> tuple[list[tuple[float, float]], list[float]]:
    """(level the hand-written function says is high, the other) at each peak of the hand deck,
    and the stored levels it prints (iecrl_dff only: the higher output at each; none for a cell
    whose outputs are on its first stage's clock, iecrl_dffpc among them)."""
    deck, seq, fn = BY_HAND[base(name)]
    stdout = run(deck, out, models=corner["models"], netlist=netlist, temp=corner["temp"],
                 xdut=instance("Xcell", name, netlist, WIRE))
    # `print` writes "name = value" with single spaces; the .meas echo pads its names
    got = [float(v) for v in re.findall(r"^hyb? = (\S+)$", stdout, re.M)]
    pairs = list(zip(got[0::2], got[1::2]))
    assert len(pairs) == len(seq), stdout[-2000:]
    held = [float(v) for v in re.findall(r"^syb? = (\S+)$", stdout, re.M)]
    stored = [max(a, b) for a, b in zip(held[0::2], held[1::2])]
    return [(y, yb) if fn(*vec) else (yb, y) for vec, (y, yb) in zip(seq, pairs)], stored


def figures_disagree(fig: dict, hand: list[tuple[float, float]], stored: list[float] = ()) -> list[str]:
    """The reported worst levels (and worst stored level) against the hand bench's, beyond
    TOL_HIGH / TOL_LOW / TOL_STORED."""
    hi, lo = min(h for h, _ in hand), max(l for _, l in hand)
    bad = []
    if stored and abs(fig["worst_stored"] - min(stored)) > TOL_STORED:
        bad.append(f"worst stored {fig['worst_stored']:.4f} V, hand bench {min(stored):.4f} V")
    if abs(fig["worst_high"] - hi) > TOL_HIGH:
        bad.append(f"worst high {fig['worst_high']:.6f} V, hand bench {hi:.6f} V")
    if abs(fig["worst_low"] - lo) > TOL_LOW * lo:
        bad.append(f"worst low {fig['worst_low']:.4e} V, hand bench {lo:.4e} V")
    return bad
