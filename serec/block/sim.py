"""The transient bench of a whole block (its Magic R+C extraction): every cycle of its fixed input
sequence at one corner and frequency, one ngspice run, one thread, in its own folder.

The block's power clocks come from the rule table (serec.sim.clocks), its dual-rail inputs change
in PC's valleys as in every serec bench (a single-rail input alone), each source through the
Cascade's series resistor, every output rail carries the sign-off load, and every output rail is
read at PC's peak of each cycle (a block output is valid at its driver's peak; every output of a
serec block is driven by a gate on PC). Each read is judged against the gate-level simulation
(serec.block.rtlsim): the rail that must be high at least level_high, the other at most level_low.

Energy per cycle: the net energy each power clock, VPWR and the input sources deliver over the
cycles from `settle` on (whole cycles, starting serec.sim.energy.OFFSET of a period in, where no
input moves), divided by their count. The block's figure is PC + PC2 + VPWR (the static CMOS
cells draw from VPWR); the inputs' share is apart, as in serec.sim.energy.
"""
from __future__ import annotations

from pathlib import Path

from ..signoff.magic import subckt_ports
from ..sim import bench, clocks as clk
from ..sim.cascade import Cascade, Inst
from ..sim.energy import OFFSET

SERIES_OHM = 1.0        # TOOLS: ideal sources on an extracted block stopped ngspice at the first peak
# Time steps a period at most, and KLU: on demo3ff's extraction at tt, 20 MHz (2875 R, 2380 C) SPARSE
# at T/2000 took 479 s, KLU 272 s with every figure equal; KLU at T/500 took 77 s, levels within
# 1 uV and the clocks' energy within 0.5 % of T/2000. T/1000 halves that step.
STEPS = 1000
SUPPLIES = ("PC", "PC2", "VPWR")


def reference_rails(ref: dict[int, dict[str, str]], outputs) -> dict[int, dict[str, int]]:
    """cycle -> output -> the bit the gate-level simulation read; ValueError where it is not 0 or 1
    or a pair is not complementary (the reference must be known at every read)."""
    out = {}
    for k, row in ref.items():
        out[k] = {}
        for o in outputs:
            t, c = row[o], row[o + "B"]
            if {t, c} != {"0", "1"}:
                raise ValueError(f"reference cycle {k}: {o}={t} {o}B={c} is not a known dual-rail value")
            out[k][o] = int(t)
    return out


def build(netlist: Path, cell: str, stim: dict, corner: dict, freq: float, b: bench.Bench,
          settle: int) -> Cascade:
    T = 1 / freq
    n = len(next(iter(stim["inputs"].values())))
    cas = Cascade(corner=corner, period=T, cycles=n + 1, series_ohm=SERIES_OHM, steps=STEPS, klu=True,
                  clocks={c.lower(): w for c, w in b.clocking.items()},
                  single=tuple(p.lower() for p in stim["inputs"] if p not in stim["dual_rail"]))
    ports = subckt_ports(netlist, cell)
    conn = {p: {"VPWR": "vpwr", "VGND": "0"}.get(p, p.lower()) for p in ports}
    cas.insts.append(Inst("blk", cell, netlist, conn))
    for p, bits in stim["inputs"].items():
        cas.inputs[p.lower()] = ([int(c) for c in bits.ljust(n + 1, bits[-1])], b.clocking["PC"])
    pc = b.clocking["PC"]
    for o in stim["outputs"]:
        for rail in (o.lower(), o.lower() + "b"):
            cas.loads[rail] = b.load
            for k in range(n):
                cas.meas[f"{rail}_{k}"] = (rail, clk.peak_time(pc, k, T))
    t0, t1 = (settle + OFFSET) * T, (n + OFFSET) * T
    for s in SUPPLIES:
        node = s.lower()
        src = f"{node}_src" if s in b.clocking else node
        cas.integ[f"e_{node}"] = (f"-v({src})*i(v{node})", t0, t1)
    drives = [p.lower() for p in stim["inputs"]] + [p.lower() + "b" for p in stim["dual_rail"]]
    cas.integ["e_inputs"] = ("+".join(f"-v({d}_src)*i(v{d})" for d in drives), t0, t1)
    return cas


def judge(vals: dict[str, float], want: dict[int, dict[str, int]], b: bench.Bench) -> dict:
    """Every read of a transient (`vals`, rail_cycle -> V) against the reference bits: failures,
    the lowest rail that had to be high and the highest that had to be low."""
    failures, highs, lows = [], [], []
    for k, row in want.items():
        for o, v in row.items():
            hi, lo = (o.lower(), o.lower() + "b") if v else (o.lower() + "b", o.lower())
            h, l = vals[f"{hi}_{k}"], vals[f"{lo}_{k}"]
            highs.append(h)
            lows.append(l)
            if h < b.high_min or l > b.low_max:
                failures.append(f"cycle {k} {o}={v}: {hi} {h:.3f} V, {lo} {l:.3f} V")
    return {"failures": failures, "reads": 2 * len(highs), "worst_high": min(highs), "worst_low": max(lows)}


def run(netlist: Path, cell: str, stim: dict, ref: dict[int, dict[str, str]], corner: dict, freq: float,
        b: bench.Bench, work: Path, settle: int = 2) -> dict:
    """Judge every read against the reference; energy per cycle (J) of each supply and the inputs."""
    want = reference_rails(ref, stim["outputs"])
    cas = build(netlist, cell, stim, corner, freq, b, settle)
    name = f"{cell}_{corner['name']}_{freq / 1e6:g}MHz"
    vals = cas.run(work, name)
    cycles = len(want) - settle
    e = {s: vals[f"e_{s.lower()}"] / cycles for s in SUPPLIES}
    return {"corner": corner["name"], "freq_mhz": freq / 1e6, **judge(vals, want, b),
            "energy": {**e, "total": sum(e.values()), "inputs": vals["e_inputs"] / cycles},
            "energy_cycles": cycles, "levels": vals, "deck": Path(work).resolve() / f"{name}.sp"}
