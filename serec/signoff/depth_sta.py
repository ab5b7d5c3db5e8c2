"""OpenSTA on the depth chains (serec.sim.depth): each chain at its measured depth and one gate
longer as one gate-level netlist, with a corner's Liberty and SDC at the chain's frequency; every
internal rail carries the sign-off load (set_load), the last gate drives the next stage's input
and its outputs are block outputs due at PC's peak; a chain meets when the worst setup and hold
slack to every input pin of its gates and to its outputs are at least 0."""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..cells import TOPOLOGIES
from ..sim import clocks as clk
from ..sim.depth import chains, sides, stages


def verilog(named: dict[str, list[tuple[str, str]]], nexts: dict[str, tuple[str, str]] | None = None) -> tuple[str, dict]:
    """One module `chains` holding each chain of `named` (prefix -> its gates) after its head:
    ports <prefix>_d/_db (the head's input), <prefix>_h<k><pin>/..b (the held inputs of gate k's
    side buffers), <prefix>_y/_yb (the last stage's outputs), PC, PC2. `nexts` (prefix -> (cell,
    pin)): the stage that follows the chain's last in the measured chain, instantiated on its
    outputs as a load only (its chained rails; its other inputs and its outputs open), as the last
    gate of a measured chain drives the next one's input. Returns the text and, per prefix,
    {'outs': output ports, 'ins': input ports, 'nets': internal nets, 'pins': the gates' input pins
    (inst/pin)}."""
    nexts = nexts or {}
    body, info, wires = [], {}, []
    for pre, chain in named.items():
        n = len(chain)
        net = lambda k: f"{pre}_y" if k == n else f"{pre}_s{k}"
        ins, pins, nets, held = [f"{pre}_d", f"{pre}_db"], [], [], []
        body.append(f"  iecrl_buf {pre}_head (.A({pre}_d), .AB({pre}_db), .PC(PC), .PC2(PC2), .Y({net(0)}), .YB({net(0)}b));")
        for k, (cell, pin) in enumerate(chain, 1):
            topo = TOPOLOGIES[cell]
            conn = {pin: net(k - 1)}
            for p, v in sides(cell, pin).items():
                h = f"{pre}_h{k}{p.lower()}"
                ins += [h, h + "b"]
                held += [h, h + "b", f"{pre}_hb{k}{p.lower()}"]
                body.append(f"  iecrl_buf {pre}_hb{k}{p.lower()} (.A({h}), .AB({h}b), .PC(PC), .PC2(PC2), "
                            f".Y({pre}_hy{k}{p.lower()}), .YB({pre}_hy{k}{p.lower()}b));")
                nets += [f"{pre}_hy{k}{p.lower()}", f"{pre}_hy{k}{p.lower()}b"]
                conn[p] = f"{pre}_hy{k}{p.lower()}"
            sig = {}
            for p in topo.true_inputs:
                sig[p], sig[p + "B"] = conn[p], conn[p] + "b"
            y = next(iter(topo.logic))
            sig.update({"PC": "PC", "PC2": "PC2", y: net(k), y + "B": net(k) + "b"})
            body.append(f"  {cell} {pre}_g{k} ({', '.join(f'.{p}({s})' for p, s in sig.items())});")
            pins += [f"{pre}_g{k}/{p}" for p in topo.inputs]
        if pre in nexts:
            cell, pin = nexts[pre]
            body.append(f"  {cell} {pre}_load (.{pin}({net(n)}), .{pin}B({net(n)}b), .PC(PC), .PC2(PC2));")
        nets += [x for k in range(n) for x in (net(k), net(k) + "b")]
        wires += nets
        info[pre] = {"outs": [f"{pre}_y", f"{pre}_yb"], "ins": ins, "nets": nets, "pins": pins, "held": held}
    ins = [p for i in info.values() for p in i["ins"]]
    outs = [p for i in info.values() for p in i["outs"]]
    text = "\n".join(["// depth chains (serec.signoff.depth_sta.verilog)", f"module chains ({', '.join(ins + ['PC', 'PC2'] + outs)});",
                      f"  input {', '.join(ins + ['PC', 'PC2'])};", f"  output {', '.join(outs)};",
                      *([f"  wire {', '.join(wires)};"] if wires else []), *body, "endmodule", ""])
    return text, info


def sta(r, corner: str, mhz: float, named: dict[str, list[tuple[str, str]]], lib: Path, work: Path,
        derate: bool = True, nexts: dict[str, tuple[str, str]] | None = None,
        uncertainty: bool = True) -> dict[str, dict]:
    """prefix -> {'setup', 'hold': the worst slack (ns) of the paths to any input pin of the
    chain's gates or to its outputs, 'ok', 'start': the worst setup path's startpoint}: OpenSTA on
    verilog(named, nexts) with `lib` and the corner's SDC at `mhz` (without its derate where
    `derate` is False, without its clock uncertainty where `uncertainty` is False: the report's
    analyses, never a verdict), every internal rail loaded with
    signoff.load_ff; the held side inputs and their buffers start no path (set_false_path: the
    bench holds them), nor the head's input (the bench sets it in PC's valleys: the head's output is
    its clock arc). A chain with no path, or a report that is neither a path nor 'No paths
    found.', is an error (serec.signoff.sta.StaError), not a pass."""
    import re
    from . import sta as stamod
    from ..views.sdc import sdc
    work = Path(work) / f"{corner}_{mhz:g}"
    work.mkdir(parents=True, exist_ok=True)
    text, info = verilog(named, nexts)
    v = work / "chains.v"
    v.write_text(text)
    outs = {o: "PC" for i in info.values() for o in i["outs"]}
    ins = [p for i in info.values() for p in i["ins"]]
    nets = [x for i in info.values() for x in i["nets"]]
    s = sdc(r, corner, outs, ins, mhz * 1e6)
    # the chain's input rails ride PC as every I-ECRL rail does (the Liberty's rising transitions
    # are the clock's ramp), so the gates they drive read their tables on this frequency's row
    # (the block SDC gives its inputs none: STA would read below the fastest ramp characterized)
    s += f"set_input_transition {clk.transition(r.clock('PC'), 1e3 / mhz, tuple(x / 100 for x in r.char('slew_pct'))):g} [get_ports {{{' '.join(ins)}}}]\n"
    if not derate:
        # the report's analysis of what the corner's derate alone takes (never a sign-off verdict)
        s = "".join(ln for ln in s.splitlines(keepends=True) if not ln.startswith("set_timing_derate"))
    if not uncertainty:
        # likewise for the clock uncertainty
        s = "".join(ln for ln in s.splitlines(keepends=True) if not ln.startswith("set_clock_uncertainty"))
    if nets:
        s += f"set_load {r.signoff('load_ff') / 1000:g} [get_nets {{{' '.join(nets)}}}]\n"
    # the side inputs are held (the bench's `sides`): no path starts at them or their buffers
    ports = [x for i in info.values() for x in i["held"] if x in ins]
    cells = [x for i in info.values() for x in i["held"] if x not in ins]
    if cells:
        s += f"set_false_path -from [concat [get_ports {{{' '.join(ports)}}}] [get_cells {{{' '.join(cells)}}}]]\n"
    # the head's input is set in PC's valleys (the bench's source): it has settled before the ramp,
    # so the head's output is its clock arc, and no path runs from that input through its through
    # arcs (which describe an input rising with the ramp from a gate on it)
    heads = [p for pre in info for p in (f"{pre}_d", f"{pre}_db")]
    s += f"set_false_path -from [get_ports {{{' '.join(heads)}}}]\n"
    tcl = []
    for pre, i in info.items():
        ends = f"[concat [get_pins {{{' '.join(i['pins'])}}}] [get_ports {{{' '.join(i['outs'])}}}]]" if i["pins"] \
            else f"[get_ports {{{' '.join(i['outs'])}}}]"
        for t in ("max", "min"):
            tcl += [f'puts "DEPTH_BEGIN {pre} {t}"', f"report_checks -to {ends} -path_delay {t} -format end -digits 4",
                    'puts "DEPTH_END"']
        tcl += [f'puts "START_BEGIN {pre}"', f"report_checks -to {ends} -path_delay max -format short",
                'puts "START_END"']
    res = stamod.run([lib], v, "chains", s, work, extra="\n".join(tcl))
    got: dict = {}
    for pre, t, body in re.findall(r"^DEPTH_BEGIN (\S+) (max|min)\n(.*?)^DEPTH_END$", res["report"], re.M | re.S):
        rows = stamod._END_ROW.findall(body)
        if len(rows) != 1:
            raise stamod.StaError(f"sta: chain {pre} has {'no path' if not rows else 'an unread report'} ({t}) in {res['log']}")
        got.setdefault(pre, {})[t] = float(rows[0][4])
    start = {pre: re.search(r"^Startpoint: (\S+)", body, re.M)
             for pre, body in re.findall(r"^START_BEGIN (\S+)\n(.*?)^START_END$", res["report"], re.M | re.S)}
    out = {}
    for pre in info:
        if set(got.get(pre, {})) != {"max", "min"}:
            raise stamod.StaError(f"sta: no report of chain {pre} in {res['log']}")
        setup, hold = got[pre]["max"], got[pre]["min"]
        if not start.get(pre):
            raise stamod.StaError(f"sta: no start of chain {pre}'s worst setup path in {res['log']}")
        out[pre] = {"setup": setup, "hold": hold, "ok": setup >= 0 and hold >= 0, "start": start[pre].group(1)}
    return out


def planted(dep: dict, corner: str) -> dict[tuple[str, float, str], list[tuple[str, str]]]:
    """(chain name, MHz, 'limit' | 'past' | 'less') -> the chain's gates: every chain of the data
    (each input of each gate, the mixed chains) at its depth at the sign-off load, one gate longer,
    and one gate shorter where its depth is at least 1."""
    out = {}
    for name, pattern in chains().items():
        if "." in name:
            cell, pin = name.split(".")
            if cell not in dep["cells"]:
                continue
            so = dep["loads_ff"].index(dep["signoff_load_ff"])
            ds = [row[so] for row in dep["cells"][cell][corner]["pins"][pin]["depth"]]
        elif name in dep.get("mixed", {}):
            ds = dep["mixed"][name][corner]["depth"]
        else:
            continue
        for f, n in zip(dep["freqs_mhz"], ds):
            out[(name, f, "limit")] = stages(pattern, n)
            out[(name, f, "past")] = stages(pattern, n + 1)
            if n >= 1:
                out[(name, f, "less")] = stages(pattern, n - 1)
    return out


def after(name: str, n: int) -> tuple[str, str]:
    """The stage after the first n of chain `name` (the gate its n-th drives in the measured run)."""
    pattern = chains()[name]
    return pattern[n % len(pattern)]


def _prefix(name: str, side: str) -> str:
    return f"{name.replace('.', '_')}_{side}"


def sta_all(r, dep: dict, lib_dir: Path, work: Path, corners=("tt", "ss"), jobs: int | None = None,
            derate: bool = True, uncertainty: bool = True) -> dict:
    """(chain name, corner, MHz, 'limit' | 'past' | 'less') -> sta()'s verdict of planted(): one
    OpenSTA run per corner and frequency, with that corner's Liberty of `lib_dir`."""
    from ..sim import ngspice
    todo = []
    for k in corners:
        pl = planted(dep, k)
        for f in dep["freqs_mhz"]:
            named = {_prefix(n, side): ch for (n, ff, side), ch in pl.items() if ff == f}
            nexts = {_prefix(n, side): after(n, len(ch)) for (n, ff, side), ch in pl.items() if ff == f}
            todo.append((k, f, named, nexts))
    lib = lambda k: Path(lib_dir) / r.corner(k)["liberty"]
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores()) as ex:
        sub = "sta" + ("" if derate else "_no_derate") + ("" if uncertainty else "_no_uncertainty")
        futs = {(k, f): ex.submit(sta, r, k, f, named, lib(k), Path(work) / sub, derate, nexts, uncertainty)
                for k, f, named, nexts in todo}
        out = {}
        for (k, f), fut in futs.items():
            res = fut.result()
            for (n, ff, side) in planted(dep, k):
                if ff == f:
                    out[(n, k, f, side)] = res[_prefix(n, side)]
        return out
