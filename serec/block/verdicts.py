"""Each cell's verdicts in a signed-off block: were its reads right at each corner, and does STA's
verdict on its paths agree with the simulation's.

A block's reads are its outputs at PC's peak; a cell is judged by the instances of it the block has:
- an instance that drives a read output pair is judged by its own reads (every read of its
  outputs right) and by STA's worst setup and hold slack of the paths ending at those outputs
  and at its own input pins (an I-ECRL gate's inputs must arrive within their windows, the
  setup checks that carry a chain's depth: serec.sim.depth);
- an instance that drives none (a flip-flop, the static CMOS cells) is judged through its fan-out:
  the read outputs its outputs reach, through any number of cells. Its reads are right when at
  least one output of its fan-out was read right in every cycle (a wrong value at its output would
  show there); the outputs whose driver is judged wrong say nothing of it. Its STA verdict is the
  worst slack of the paths through its output pins to the outputs whose driver STA judges right,
  and of the paths ending at its own input pins (an I-ECRL cell's setup and hold checks).
- a static CMOS instance is judged besides by the checks at the I-ECRL input pins its outputs
  drive (a path from a block input through it ends there: none runs on through an I-ECRL
  output, serec.views.sdc).
A cell with an instance that drives a read output is judged by those instances alone (the
others' verdicts through their fan-out are in the result, not in the cell's); a cell with none by
all its instances. STA has no verdict on a cell none of whose pins is on a timed path (the tie:
the Liberty gives it no arc).
"""
from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path

from ..cells import TOPOLOGIES
from ..cells import logic as logicmod
from .design import Block, is_iecrl

_FAIL = re.compile(r"^cycle (\d+) (\S+)=")


def drivers(blk: Block) -> dict[str, str]:
    """Read output (the true rail's name) -> the instance driving it."""
    drv = blk.module.drivers(lambda c: TOPOLOGIES[c].outputs)
    return {o: drv[o][0].name for o in blk.stimulus["outputs"]}


def direct(blk: Block) -> dict[str, list[str]]:
    """Instance -> the read outputs it drives (true rail names), for the instances that drive one."""
    out: dict[str, list[str]] = defaultdict(list)
    for o, inst in drivers(blk).items():
        out[inst].append(o)
    return dict(out)


def fanout(blk: Block) -> dict[str, set[str]]:
    """Instance -> the read outputs (true rail names) its outputs reach through any cells."""
    readers: dict[str, list] = defaultdict(list)
    for i in blk.module.instances:
        for p, n in i.conn.items():
            if p in TOPOLOGIES[i.cell].inputs:
                readers[n].append(i)
    rails = {r: o for o in blk.stimulus["outputs"] for r in (o, o + "B")}
    res = {}
    for i in blk.module.instances:
        seen, todo, reach = {i.name}, [i], set()
        while todo:
            cur = todo.pop()
            for p in TOPOLOGIES[cur.cell].outputs:
                n = cur.conn.get(p)
                if n is None:
                    continue
                if n in rails:
                    reach.add(rails[n])
                for r in readers[n]:
                    if r.name not in seen:
                        seen.add(r.name)
                        todo.append(r)
        res[i.name] = reach
    return res


def sta_requests(blk: Block) -> tuple[list[str], list[tuple[str, str]]]:
    """What STA must report for the verdicts: ports and pins as endpoints (every output rail, every
    input pin of every I-ECRL instance), and (pin, output rail) pairs from each output pin of the instances that
    drive no read output to every output rail of their fan-out."""
    mod = blk.module
    ends = list(mod.outputs)
    for i in mod.instances:
        if _iecrl(i.cell):
            ends += [f"{i.name}/{p}" for p in TOPOLOGIES[i.cell].inputs]
    d, fan = direct(blk), fanout(blk)
    pairs = []
    for i in mod.instances:
        if i.name in d:
            continue
        for p in TOPOLOGIES[i.cell].outputs:
            if p in i.conn:
                pairs += [(f"{i.name}/{p}", r) for o in sorted(fan[i.name]) for r in (o, o + "B")]
    return ends, pairs


_iecrl = is_iecrl


def _worst(values) -> float | None:
    vals = [v for v in values if v is not None]
    return min(vals) if vals else None


def read_failures(sim: dict) -> dict[str, list[str]]:
    """Read output -> the failure lines of the simulation naming it."""
    out: dict[str, list[str]] = defaultdict(list)
    for f in sim["failures"]:
        m = _FAIL.match(f)
        if not m:
            raise ValueError(f"cannot read the simulation failure {f!r}")
        out[m.group(2)].append(f)
    return out


def cells(blk: Block, res: dict) -> dict[str, dict]:
    """cell -> corner -> {'reads': {'right', 'how', 'detail'}, 'sta': {'setup', 'hold', 'ok'},
    'agree'}, for every logic cell of the block (module docstring)."""
    d, fan, drv = direct(blk), fanout(blk), drivers(blk)
    cycles = len(blk.read_cycles)
    out: dict[str, dict] = {}
    for corner, sim in res["sim"].items():
        wrong = read_failures(sim)
        sta = res["sta"][corner]
        to = sta["to"]
        right_outputs = {o for o in drv if not wrong.get(o)}

        def port_slack(o: str, t: str):
            return _worst(to[r][t] for r in (o, o + "B"))

        sta_right = {o for o in drv if all(port_slack(o, t) is not None and port_slack(o, t) >= 0
                                           for t in ("max", "min"))}
        per_inst = {}
        for i in blk.module.instances:
            if i.name in d:
                outs = d[i.name]
                bad = [f for o in outs for f in wrong.get(o, [])]
                reads = {"right": not bad, "how": f"its own reads ({', '.join(outs)})",
                         "detail": f"{cycles * len(outs) - len({f.split(':')[0] for f in bad})} of {cycles * len(outs)} reads right"
                                   + (f"; {bad[0]}" if bad else "")}
                own = [f"{i.name}/{p}" for p in TOPOLOGIES[i.cell].inputs] if _iecrl(i.cell) else []
                slack = {t: _worst([port_slack(o, t) for o in outs] + [to[p][t] for p in own]) for t in ("max", "min")}
            else:
                reach = sorted(fan[i.name])
                good = [o for o in reach if o in right_outputs]
                reads = {"right": bool(good), "how": "through its fan-out",
                         "detail": f"{len(good)} of {len(reach)} outputs of its fan-out read right in every cycle"}
                pins = [f"{i.name}/{p}" for p in TOPOLOGIES[i.cell].outputs if p in i.conn]
                ends = [o for o in reach if o in sta_right]
                slack = {}
                for t in ("max", "min"):
                    vals = [sta["pair"][f"{p}>{r}"][t] for p in pins for o in ends for r in (o, o + "B")]
                    if _iecrl(i.cell):
                        vals += [to[f"{i.name}/{p}"][t] for p in TOPOLOGIES[i.cell].inputs]
                    slack[t] = _worst(vals)
            if not _iecrl(i.cell):
                fed = [f"{r.name}/{rp}" for p in TOPOLOGIES[i.cell].outputs if p in i.conn
                       for r in blk.module.instances if _iecrl(r.cell)
                       for rp in TOPOLOGIES[r.cell].inputs if r.conn.get(rp) == i.conn[p]]
                slack = {t: _worst([slack[t]] + [to[x][t] for x in fed]) for t in ("max", "min")}
            per_inst[i.name] = (i.cell, reads, slack)
        for cell in sorted(blk.module.cells()):
            insts = [(n, v) for n, v in per_inst.items() if v[0] == cell]
            if any(n in d for n, _ in insts):          # judged by its read instances alone
                insts = [(n, v) for n, v in insts if n in d]
            right = all(v[1]["right"] for _, v in insts)
            setup = _worst(v[2]["max"] for _, v in insts)
            hold = _worst(v[2]["min"] for _, v in insts)
            ok = None if setup is None and hold is None else (setup is not None and setup >= 0
                                                              and hold is not None and hold >= 0)
            out.setdefault(cell, {})[corner] = {
                "instances": [n for n, _ in insts],
                "reads": {"right": right, "by": {n: v[1] for n, v in insts}},
                "sta": {"setup_ns": setup, "hold_ns": hold, "ok": ok},
                "agree": None if ok is None else ok == right,
            }
    return out


def cycle_values(blk: Block, start: int = 0) -> list[dict[str, int]]:
    """Every net's value in each cycle of the stimulus from the cells' functions: an input port's
    from its bit string (a dual-rail input's complement its inverse); a gate's or the inverter's
    outputs from its inputs in the same cycle (complement rails the inverse); a flip-flop's Q in
    cycle c its D of cycle c - 1, `start` in cycle 0; the tie's HI 1 and LO 0."""
    mod = blk.module
    stim = blk.stimulus
    seq = [i for i in mod.instances if TOPOLOGIES[i.cell].sequential]
    comb = [i for i in mod.instances if not TOPOLOGIES[i.cell].sequential]
    out: list[dict[str, int]] = []
    for c in range(blk.cycles):
        v: dict[str, int] = {}
        for p, bits in stim["inputs"].items():
            v[p] = int(bits[c])
            if p in stim.get("dual_rail", []):
                v[p + "B"] = 1 - v[p]
        for i in seq:
            q = start if c == 0 else out[-1][i.conn["D"]]
            v[i.conn["Q"]] = q
            if "QB" in i.conn:
                v[i.conn["QB"]] = 1 - q
        pending = list(comb)
        while pending:
            left = []
            for i in pending:
                t = TOPOLOGIES[i.cell]
                if i.cell == "tie":
                    v.update({i.conn[p]: int(p == "HI") for p in ("HI", "LO") if p in i.conn})
                    continue
                if any(i.conn[p] not in v for p in t.true_inputs):
                    left.append(i)
                    continue
                vals = {p: v[i.conn[p]] for p in t.true_inputs}
                for y, e in t.logic.items():
                    x = logicmod.evaluate(e, vals)
                    if y in i.conn:
                        v[i.conn[y]] = x
                    if y + "B" in i.conn:
                        v[i.conn[y + "B"]] = 1 - x
            if len(left) == len(pending):
                raise ValueError(f"{blk.name}: instances {[i.name for i in left][:4]} have inputs no cell or port sets")
            pending = left
        out.append(v)
    return out


_PATH_PIN = re.compile(r"^\s+(?:-?[\d.]+\s+)*[\^v] (\S+) \((\w+)\)\s*$", re.M)


def path_pins(report: str) -> list[str]:
    """The pins (inst/pin) of the first path of an OpenSTA report_checks report, in order."""
    first = report.split("slack (", 1)[0]
    return [p for p, _ in _PATH_PIN.findall(first) if "/" in p]


def toggled_end_to_end(blk: Block, pins: list[str]) -> int | None:
    """The first read cycle in which every net on the path (the nets of its pins, the power clocks
    left out) changed from the cycle before, that cycle read too (its values then do not depend
    on the flip-flops' unknown start: the stimulus sets them); None where no cycle toggled it end
    to end."""
    insts = {i.name: i for i in blk.module.instances}
    nets = [n for n in (insts[p.split("/")[0]].conn[p.split("/")[1]] for p in pins) if n not in blk.clocks]
    vals = cycle_values(blk)
    for c in blk.read_cycles:
        if c - 1 in blk.read_cycles and all(vals[c][n] != vals[c - 1][n] for n in nets):
            return c
    return None


def sta_only_failures(blk: Block, res: dict) -> dict[str, dict]:
    """corner -> {'path': the pins of STA's worst setup path, 'toggled': the first read cycle that
    toggled every net on it (None: none did)}, at each corner where STA fails the block (setup
    or hold below 0) and every read of the simulation was right."""
    out = {}
    for corner, s in res["sta"].items():
        sim = res["sim"].get(corner)
        if sim is None or sim["failures"] or (s["setup_ns"] >= 0 and s["hold_ns"] >= 0):
            continue
        report = Path(s["log"]).read_text() if s.get("log") else s.get("report", "")
        pins = path_pins(report)
        out[corner] = {"path": pins, "toggled": toggled_end_to_end(blk, pins) if pins else None,
                       "setup_ns": s["setup_ns"], "hold_ns": s["hold_ns"]}
    return out
