"""The flip-flop read bench: the ways a gate takes a flip-flop's Q, simulated from the cells' R+C
extractions and timed by OpenSTA on the same netlist, so the two verdicts can be set side by side.

Each case is a small circuit of library cells behind one flip-flop, for each flip-flop form
(FORMS); every case of every form is a circuit of its own in ONE ngspice run a corner (one thread),
on the table's clocks at the sign-off frequency. The flip-flop's D and the primary inputs P and E
are dual-rail sources that change in PC's valleys (D settled early is the flip-flop's hardest
case: its first stage then takes the next bit earliest in the ramp its Q is read on). Each case's
output pair carries the SDC's output load and is read at PC's peak of every cycle from the second
on (the first has no Q yet): right when the rail the function makes high is at least level_high
and the other at most level_low. The function: Q in cycle k is D of cycle k - 1; every gate
evaluates on the ramp of the cycle it is read in.

The same circuits are one structural Verilog module (`verilog`) for OpenSTA with the committed
Liberty and the corner's SDC (serec.views.sdc: the case outputs valid at PC's peak, the inputs at
PC's rising edge); a case's STA verdict is met when the worst setup and hold slack of the paths
to both its output rails are at least 0.
"""
from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

from ..cells import TOPOLOGIES, logic as logicmod
from . import bench
from .cascade import Cascade, Inst, wire

FORMS = ("iecrl_dffpc", "iecrl_dff")
# Fixed inputs, one bit a PC cycle: D holds every transition; P and E meet every Q value both ways.
SEQ = {"d": "0110100111001011010", "p": "1101101100111011011", "e": "1011011010110110101"}


@dataclass(frozen=True)
class Gate:
    name: str
    cell: str
    ins: tuple[str, ...]        # true nets of the inputs, in the cell's input order ("q": the flip-flop's Q)
    out: str                    # true net of the first output


# case -> (what it is, its gates after the flip-flop `ff`, whose D is `d` and Q is `q`)
CASES = {
    "series": ("a gate reading Q directly in series with an input from a gate on the same ramp",
               (Gate("pb", "iecrl_buf", ("p",), "pp"), Gate("g", "iecrl_nand2", ("q", "pp"), "y"))),
    "buffered": ("the same with a buffer on Q",
                 (Gate("bq", "iecrl_buf", ("q",), "qq"), Gate("pb", "iecrl_buf", ("p",), "pp"),
                  Gate("g", "iecrl_nand2", ("qq", "pp"), "y"))),
    "valley": ("a gate reading Q beside a primary input settled in the valley",
               (Gate("g", "iecrl_nand2", ("q", "e"), "y"),)),
    "chain": ("a chain of two gates after Q",
              (Gate("g1", "iecrl_nand2", ("q", "p"), "n1"), Gate("g", "iecrl_nand2", ("n1", "e"), "y"))),
}
INPUTS = ("d", "p", "e")
CLOCK_PORTS = {"pc": "PC", "pc2": "PC2"}      # the bench's clock nodes -> the module's ports


def net(form: str, case: str, n: str) -> str:
    """A case's own net (the primary inputs are shared)."""
    return n if n in INPUTS else f"{form.split('_', 1)[1]}_{case}_{n}"


def output(form: str, case: str) -> str:
    return net(form, case, "y")


def _conn(cell: str, ins: list[str], out: str, clocks) -> dict[str, str]:
    """cascade.wire with the inputs in the cell's order and its one output pair on `out`."""
    topo = TOPOLOGIES[cell]
    return wire(topo, dict(zip(topo.true_inputs, ins)), {next(iter(topo.logic)): out}, clocks)


def instances(form: str, case: str) -> list[tuple[str, str, dict[str, str]]]:
    """(instance, cell, port -> node) of one case, the flip-flop first."""
    clocks = ("PC", "PC2")
    out = [(net(form, case, "ff"), form, _conn(form, ["d"], net(form, case, "q"), clocks))]
    for g in CASES[case][1]:
        out.append((net(form, case, g.name), g.cell,
                    _conn(g.cell, [net(form, case, n) for n in g.ins], net(form, case, g.out), clocks)))
    return out


def expected(case: str, cycles: int) -> dict[int, int]:
    """The case output's true value by PC cycle, from the second cycle on."""
    bits = {k: [int(c) for c in v] for k, v in SEQ.items()}
    out = {}
    for k in range(1, cycles):
        val = {"q": bits["d"][k - 1], **{n: bits[n][k] for n in ("p", "e")}}
        for g in CASES[case][1]:
            topo = TOPOLOGIES[g.cell]
            y, expr = next(iter(topo.logic.items()))
            val[g.out] = logicmod.evaluate(expr, dict(zip(topo.true_inputs, (val[n] for n in g.ins))))
        out[k] = val["y"]
    return out


def cycles() -> int:
    return len(SEQ["d"])


def build(nets: dict[str, Path], corner: dict, b: bench.Bench, load: float) -> Cascade:
    """Every case of every form: nets, cell -> its R+C extraction at this corner."""
    T = 1 / b.freq
    n = cycles()
    cas = Cascade(corner=corner, period=T, cycles=n + 1, clocks={c.lower(): w for c, w in b.clocking.items()},
                  edge=b.edge)
    for node, bits in SEQ.items():
        cas.inputs[node] = ([int(c) for c in bits.ljust(n + 1, bits[-1])], b.clocking["PC"])
    gate = TOPOLOGIES["iecrl_nand2"]
    for form in FORMS:
        for case in CASES:
            for inst, cell, conn in instances(form, case):
                cas.insts.append(Inst(inst, cell, nets[cell], conn))
            y = output(form, case)
            cas.loads.update({y: load, y + "b": load})
            for k in expected(case, n):
                t = bench.read_time(gate, "Y", k, b)
                cas.meas[f"{y}_{k}"] = (y, t)
                cas.meas[f"{y}b_{k}"] = (y + "b", t)
    return cas


def judge(form: str, case: str, got: dict[str, float], b: bench.Bench) -> dict:
    """One case's reads: {'reads', 'wrong' (one line each), 'worst_high' (the lowest level of a rail
    the function makes high), 'worst_low' (the highest of one it makes low), 'ok'}. A read missing
    from `got` raises KeyError: nothing unread passes."""
    y = output(form, case)
    highs, lows, wrong = [], [], []
    want = expected(case, cycles())
    for k, v in want.items():
        hi, lo = (y, y + "b") if v else (y + "b", y)
        h, l = got[f"{hi}_{k}"], got[f"{lo}_{k}"]
        highs.append(h)
        lows.append(l)
        if h < b.high_min or l > b.low_max:
            wrong.append(f"cycle {k} y={v}: {hi[len(y) - 1:]} {h:.4f} V, {lo[len(y) - 1:]} {l:.4f} V")
    return {"reads": len(want), "wrong": wrong, "worst_high": min(highs), "worst_low": max(lows), "ok": not wrong}


def simulate(r, nets: dict[str, Path], corner: str, work: Path) -> dict[tuple[str, str], dict]:
    """(form, case) -> judge() at one corner: one ngspice run in `work`."""
    b = bench.Bench.from_rules(r)
    cas = build(nets, r.corner(corner), b, r.sdc("output_load_ff") * 1e-15)
    got = cas.run(Path(work), f"flopread_{corner}")
    return {(f, c): judge(f, c, got, b) for f in FORMS for c in CASES}


def verilog() -> str:
    """Every case of every form as one structural module `flopread` (named pins)."""
    outs = [o for f in FORMS for c in CASES for o in (output(f, c), output(f, c) + "b")]
    ins = [n for i in INPUTS for n in (i, i + "b")]
    wires = []
    body = []
    for f in FORMS:
        for c in CASES:
            for inst, cell, conn in instances(f, c):
                sig = {p: CLOCK_PORTS.get(n, n) for p, n in conn.items() if p not in bench.RAILS}
                body.append(f"  {cell} {inst} ({', '.join(f'.{p}({n})' for p, n in sig.items())});")
                wires += [n for n in sig.values() if n not in ins + outs + list(CLOCK_PORTS.values())]
    wires = list(dict.fromkeys(wires))
    ports = ins + ["PC", "PC2"] + outs
    return "\n".join([
        "// flopread: the flip-flop read bench's circuits (serec.sim.flopread), written by serec.sim.flopread.verilog",
        f"module flopread ({', '.join(ports)});",
        f"  input {', '.join(ins + ['PC', 'PC2'])};",
        f"  output {', '.join(outs)};",
        f"  wire {', '.join(wires)};",
        *body, "endmodule", ""])


def sta(r, corner: str, lib: Path, work: Path) -> dict[tuple[str, str], dict]:
    """(form, case) -> {'setup', 'hold' (the worst slack, ns, of the paths to the case's output
    rails), 'ok'}: OpenSTA on verilog() with `lib` and the corner's SDC. No path to a rail is an
    error (serec.signoff.sta.StaError), not a pass."""
    from ..signoff import sta as stamod
    from ..views.sdc import sdc
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    v = work / "flopread.v"
    v.write_text(verilog())
    outs = {o: "PC" for f in FORMS for c in CASES for o in (output(f, c), output(f, c) + "b")}
    # as a block's SDC: no path from an input (settled in the valley) through an I-ECRL output
    from ..block.design import gate_outputs
    from ..views import structural
    text = sdc(r, corner, outs, [n for i in INPUTS for n in (i, i + "b")], None,
               gate_outputs(structural.parse(verilog())))
    res = stamod.run([lib], v, "flopread", text, work / corner, to=list(outs))
    out = {}
    for f in FORMS:
        for c in CASES:
            y = output(f, c)
            slacks = [res["to"][o] for o in (y, y + "b")]
            if any(s[t] is None for s in slacks for t in ("max", "min")):
                raise stamod.StaError(f"sta: no path to {y}/{y}b in {res['log']}")
            setup, hold = min(s["max"] for s in slacks), min(s["min"] for s in slacks)
            out[(f, c)] = {"setup": setup, "hold": hold, "ok": setup >= 0 and hold >= 0}
    return out


def agree(sim: dict, timing: dict) -> dict[tuple[str, str], bool]:
    """(form, case) -> whether the simulation's and STA's verdicts are the same."""
    return {k: sim[k]["ok"] == timing[k]["ok"] for k in sim}


def report(r, results: dict[str, dict], commit: str) -> str:
    """reports/flopread.md from run_all()'s results."""
    L = ["# A flip-flop's Q read by gates: the simulation beside STA", "",
         f"`python3 -m serec.sim.flopread reports/flopread.md` at commit {commit}: every case of "
         "serec.sim.flopread for each flip-flop form, simulated from the cells' R+C extractions at "
         f"{r.signoff('pc_freq_mhz'):g} MHz ({cycles() - 1} reads a case and corner, D settled in PC's "
         "valleys) and timed by OpenSTA with the committed Liberty and the corner's SDC. Levels in V, "
         "slack in ns; a case is right when every read meets "
         f"{r.signoff('level_high')} / {r.signoff('level_low')} V, and STA meets when the worst setup "
         "and hold slack to both output rails are at least 0.", "",
         "| form | case | corner | reads right | worst high | worst low | STA setup | STA hold | simulation | STA | agree |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for f in FORMS:
        for c in CASES:
            for corner, res in results.items():
                s, t = res["sim"][(f, c)], res["sta"][(f, c)]
                L.append(f"| {f} | {c} | {corner} | {s['reads'] - len(s['wrong'])} of {s['reads']} | "
                         f"{s['worst_high']:.4f} | {s['worst_low']:.4f} | {t['setup']:.4f} | {t['hold']:.4f} | "
                         f"{'right' if s['ok'] else 'wrong'} | {'meets' if t['ok'] else 'fails'} | "
                         f"{'yes' if s['ok'] == t['ok'] else 'no'} |")
    L += ["", "The cases:", ""]
    L += [f"- {c}: {CASES[c][0]}" for c in CASES]
    return "\n".join(L) + "\n"


def extractions(r, work: Path, corner: str, given: dict | None = None) -> dict[str, Path]:
    """cell -> the R+C extraction at `corner` of every cell the cases use: from `given` (cell ->
    {corner: extraction}) where it has it, else drawn and extracted in work/cells."""
    from ..signoff import flow
    given = given or {}
    nets = {}
    for cell in sorted({*FORMS, *(g.cell for c in CASES.values() for g in c[1])}):
        if corner in given.get(cell, {}):
            nets[cell] = Path(given[cell][corner])
        else:
            d = flow.drawn(flow.draw(r, cell), Path(work) / "cells" / cell)
            nets[cell] = flow.extract(d, Path(work) / "cells" / cell, r, corner)
    return nets


def run_all(r, work: Path, corners=("tt", "ss"), lib_dir: Path | None = None,
            given: dict | None = None) -> dict[str, dict]:
    """corner -> {'sim': simulate(), 'sta': sta(), 'nets': the extractions}: every case at each
    corner (`given`: see extractions)."""
    from concurrent.futures import ProcessPoolExecutor
    from ..rules import REPO
    from . import ngspice
    lib_dir = lib_dir or REPO / "lib"
    nets = {c: extractions(r, work, c, given) for c in corners}
    # the corners' transients side by side, one ngspice thread each
    with ProcessPoolExecutor(max_workers=max(1, min(len(corners), ngspice.cores()))) as ex:
        sims = {c: ex.submit(simulate, r, nets[c], c, Path(work) / f"sim_{c}") for c in corners}
        return {c: {"sim": sims[c].result(),
                    "sta": sta(r, c, lib_dir / r.corner(c)["liberty"], Path(work) / "sta"),
                    "nets": nets[c]} for c in corners}


def main(argv=None) -> int:
    from ..rules import head_commit, load
    ap = argparse.ArgumentParser(prog="python3 -m serec.sim.flopread", description=__doc__.split("\n\n")[0])
    ap.add_argument("report", type=Path)
    ap.add_argument("--work", type=Path, default=Path("build/flopread"))
    a = ap.parse_args(argv)
    r = load()
    res = run_all(r, a.work)
    a.report.write_text(report(r, res, head_commit()))
    print(a.report.read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
