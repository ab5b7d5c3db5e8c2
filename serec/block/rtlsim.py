"""Gate-level simulation of a block in iverilog with serec's Verilog views: without their specify
delays, the block's function cycle by cycle (the reference every read of the extracted block's
transient is compared with); with them at their typical entry, the views' own timing verdict.

The testbench drives the power clocks as the SDC states them (1 from the rising edge at the start
of each ramp to the falling edge at its peak, serec.views.sdc), each input from its bit sequence
at PC's rising edge plus the SDC's input delay, a dual-rail input's complement as its inverse,
and reads every output (both rails) one picosecond before PC's falling edge of each cycle: the
outputs must be valid at the peak. One run in its own folder.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ..sim import clocks as clk

_READ = re.compile(r"^READ (\d+) (.*)$", re.M)
# iverilog's one message on serec's views: it ignores $setuphold (the views' setup and hold)
IVERILOG_NOTE = re.compile(r"^\S+:\d+: warning: Timing checks are not supported\.\s*$")


def start_regs(mod, start: dict[str, int]) -> list[str]:
    """Statements that put each flip-flop instance of `start` in its state (every stage holding
    the bit), through the registers serec.views.verilog names: a stage's outputs, `_r` added
    where they are the cell's outputs."""
    from ..cells import TOPOLOGIES
    out = []
    for i in mod.instances:
        if i.name not in start:
            continue
        topo = TOPOLOGIES[i.cell]
        if not topo.sequential:
            raise ValueError(f"{i.name} ({i.cell}) holds no state")
        for s in topo.stages:
            for n, v in zip(s.outputs, (start[i.name], 1 - start[i.name])):
                out.append(f"dut.{i.name}.{n + '_r' if n in topo.outputs else n} = 1'b{v};")
    missing = set(start) - {i.name for i in mod.instances}
    if missing:
        raise ValueError(f"no instances {sorted(missing)} in {mod.name}")
    return out


def flops(mod) -> list[str]:
    """The block's flip-flop instances, in netlist order."""
    from ..cells import TOPOLOGIES
    return [i.name for i in mod.instances if TOPOLOGIES[i.cell].sequential]


def testbench(mod, stim: dict, r, freq: float, start: dict[str, int] | None = None) -> str:
    """The testbench module `tb` around `mod` (a serec.views.structural.Module); `start` puts
    flip-flops in a state at time 0 (their start is x otherwise)."""
    T = round(1e12 / freq)                      # ps
    cycles = len(next(iter(stim["inputs"].values())))
    delay = round(r.sdc("input_delay_ns") * 1e3)
    drives = {}
    for name, bits in stim["inputs"].items():
        drives[name] = [int(b) for b in bits]
        if name in stim["dual_rail"]:
            drives[name + "B"] = [1 - int(b) for b in bits]
    unknown = sorted(set(drives) - set(mod.inputs))
    if unknown:
        raise ValueError(f"stimulus drives {unknown}, not inputs of {mod.name}")
    events: list[tuple[int, int, str]] = []      # (ps, order, statement); reads before edges
    for name in r.clocks:
        w = r.clock(name)
        for k in range(cycles + 1):
            events.append((round(clk.rise_time(w, k, T)), 2, f"{name} = 1'b1;"))
            events.append((round(clk.peak_time(w, k, T)), 2, f"{name} = 1'b0;"))
    for name, bits in drives.items():
        for k, b in enumerate(bits):
            events.append((k * T + (delay if k else 0), 1, f"{name} = 1'b{b};"))
    outs = [p for o in stim["outputs"] for p in (o, o + "B")]
    fmt = " ".join(f"{o}=%b" for o in outs)
    pc = r.clock("PC")
    for k in range(cycles):
        events.append((round(clk.peak_time(pc, k, T)) - 1, 0, f'$display("READ {k} {fmt}", {", ".join(outs)});'))
    events = [e for e in events if e[0] >= 0]
    events.sort()
    body, now = [], 0
    for t, _, st in events:
        if t > now:
            body.append(f"    #{t - now};")
            now = t
        body.append(f"    {st}")
    regs = [p for p in mod.inputs]
    wires = [p for p in mod.outputs]
    conn = ", ".join(f".{p}({p})" for p in mod.ports)
    return "\n".join([
        "`timescale 1ps/1ps",
        "module tb;",
        f"  reg {', '.join(regs)};",
        f"  wire {', '.join(wires)};",
        f"  {mod.name} dut ({conn});",
        "  initial begin",
        *[f"    {p} = 1'b0;" for p in regs],
        *[f"    {st}" for st in start_regs(mod, start or {})],
        *body,
        "    $finish;",
        "  end",
        "endmodule", ""])


def run(netlist: Path, views: list[Path], mod, stim: dict, r, freq: float, work: Path,
        start: dict[str, int] | None = None, timed: bool = True) -> dict[int, dict[str, str]]:
    """Every cycle's reads: cycle -> {output pin: '0' | '1' | 'x' | 'z'}. timed: with the views'
    specify delays at their typical entry (iverilog -gspecify -Ttyp); else without them (every
    stage settles at once: the block's function, cycle by cycle)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(testbench(mod, stim, r, freq, start))
    vvp = work / "tb.vvp"
    cmd = ["iverilog", "-g2012", "-Ttyp", *(["-gspecify"] if timed else []), "-o", str(vvp), "-s", "tb", str(tb),
           str(Path(netlist).resolve()), *[str(Path(v).resolve()) for v in views]]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=work)
    (work / "iverilog.log").write_text(p.stdout + p.stderr)
    problems = [l for l in (p.stdout + p.stderr).splitlines() if l.strip() and not IVERILOG_NOTE.match(l)]
    if p.returncode != 0 or problems:
        raise RuntimeError(f"iverilog failed (rc {p.returncode}): {problems[:5]}")
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work)
    (work / "vvp.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"vvp failed (rc {p.returncode}): {p.stderr[-800:]}")
    reads = {}
    for k, rest in _READ.findall(p.stdout):
        reads[int(k)] = dict(kv.split("=") for kv in rest.split())
    cycles = len(next(iter(stim["inputs"].values())))
    if sorted(reads) != list(range(cycles)):
        raise RuntimeError(f"vvp printed reads of cycles {sorted(reads)}, not 0..{cycles - 1}; log {work / 'vvp.log'}")
    return reads
