"""`serec block NAME`: a block of serec cells (blocks/NAME/) placed and routed in OpenROAD, merged
and signed off, and simulated from its extracted layout.

The block's files are read and checked first (serec.block.design): a bad one is one line and
nothing is written. Then, each step in its own folder under the run folder:
  sdc      each corner's SDC, written from the rule table (SPEC sdc.* rows, the corner's derate)
  cells    every cell the DEF places, drawn from the rule table (GDS)
  route    the OpenROAD flow (blocks/flow.tcl on blocks/platform/, every cell's LEF and the
           Liberty): DEF, ODB, router violations
  merge    Magic: the cells' GDS, the tech LEF and the routed DEF into one GDS
  drc      Magic drc(full) and the kit's KLayout deck on the merged GDS
  lvs      Magic extraction of the merged GDS against the SPICE written from the Verilog and each
           cell's LVS reference, the one its single-cell sign-off uses (serec.views.structural),
           in netgen
  sta_*    OpenRCX parasitics of the routed block at each corner's OpenRCX corner, OpenSTA with
           the corner's Liberty and SDC
  sim_*    Magic R+C extraction of the merged GDS, flattened, in the corner's style; its devices on the nets
           its resistors join compared in netgen with the LVS extraction (the simulated circuit is
           the signed-off one); the block's transient at its frequency (config pc_freq_mhz, else
           the sign-off one; its SDC and STA at the same) over its input
           sequence, every read from the stimulus's first read cycle on against the block's
           function (the gate-level simulation of the netlist with serec's Verilog views without
           their delays, iverilog)
  rtl      that function, and the same simulation with the views' delays (typical entry), whose
           reads must equal it
The result is one JSON of counts and figures (out/NAME.json); `ok` only when every check passed.
"""
from __future__ import annotations

import itertools
import json
import re
import shutil
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from ..cells import TOPOLOGIES
from ..kit import pdk_root, tech_file
from ..rules import REPO, TABLE, Rules, load as load_rules
from ..signoff import flow, klayout_drc, magic, netgen, sta
from ..sim import bench, ngspice
from ..views import structural
from . import loads as blockloads
from . import route, rtlsim, verdicts
from . import sim as blocksim
from .design import Block, BlockInputError, load_block


def reference(blk: Block, r: Rules, freq: float, work: Path, timed: bool = False,
              views: Path | None = None) -> dict[int, dict[str, str]]:
    """The gate-level reads of every read cycle (the stimulus's `unread` start-up cycles left
    out), without the views' delays (the block's function) or with them (`timed`). The
    flip-flops' start is unknown (x in Verilog, discharged in the transient): the netlist is
    simulated from every start state and, without delays, every read must be the same known value in
    all of them, so the input sequence, not the start, sets every read (RuntimeError otherwise);
    with delays a read that differs between start states is given as 'start-dependent'. `views`: a
    folder of the cells' Verilog views (default: the committed ones, verilog/)."""
    ff = rtlsim.flops(blk.module)
    runs = []
    for bits in itertools.product((0, 1), repeat=len(ff)):
        tag = "".join(map(str, bits)) or "none"
        reads = rtlsim.run(blk.netlist, blk.views(views), blk.module, blk.stimulus, r, freq,
                           Path(work) / f"{'timed' if timed else 'function'}_{tag}", dict(zip(ff, bits)), timed=timed)
        runs.append({k: v for k, v in reads.items() if k in blk.read_cycles})
    if timed:       # a read the start decides is a miss of the timed reads, not a refused stimulus
        return {k: {o: v if all(r[k][o] == v for r in runs) else "start-dependent" for o, v in row.items()}
                for k, row in runs[0].items()}
    for other in runs[1:]:
        if other != runs[0]:
            diff = [k for k in runs[0] if runs[0][k] != other[k]]
            raise RuntimeError(f"{blk.name}: reads of cycles {diff} depend on the flip-flops' start state")
    blocksim.reference_rails(runs[0], blk.stimulus["outputs"])       # every read known
    return runs[0]


def timing_misses(timed: dict, ref: dict) -> list[str]:
    """Every read where the gate-level simulation with the views' delays differs from the block's
    function, one line each ("cycle K PORT: x, function 1")."""
    return [f"cycle {k} {o}: {timed[k][o]}, function {v}" for k, row in ref.items() for o, v in row.items()
            if timed[k][o] != v]


def sdc_files(blk: Block, r: Rules, corners, out: Path) -> dict[str, Path]:
    """Each corner's SDC from the table, written to out/<block>_<corner>.sdc."""
    out.mkdir(parents=True, exist_ok=True)
    files = {}
    for c in corners:
        files[c] = out / f"{blk.name}_{c}.sdc"
        files[c].write_text(blk.sdc(r, c))
    return files


def references(cells, r: Rules, out: Path) -> dict[str, Path]:
    """cell -> its LVS reference: a logic cell's is the one its single-cell sign-off uses
    (serec.signoff.flow.reference), a physical cell's (tap, fill) its hand schematic."""
    return {c: (flow.reference(c, r, out) if TOPOLOGIES[c].devices else flow.SCHEMATICS / f"{c}.spice")
            for c in sorted(cells)}


def physical_counts(def_file: Path) -> dict[str, int]:
    """Instances per physical cell (no devices: tap, fill) the DEF places."""
    return {c: n for c, n in magic.def_components(def_file).items() if not TOPOLOGIES[c].devices}


def _draw(args) -> None:
    table, cell, out = args
    flow.drawn(flow.draw(load_rules(table), cell), out)


def _sim(args) -> dict:
    """The block's transient at one corner on its R+C extraction: `net`, one made already of the
    same GDS in the corner's style (at_frequency: the run's own), else Magic's of `gds`, made here."""
    gds, top, table, corner, stim, ref, freq, out, net = args
    r = load_rules(table)
    c = r.corner(corner)
    if net is None:
        net = magic.extract_pex(gds, top, Path(out) / "pex", style=c["magic_ext"], flatten=True)
    b = replace(bench.Bench.from_rules(r), freq=freq)
    return {**blocksim.run(net, top, stim, ref, c, b.freq, b, Path(out)), "netlist": net}


def _sta(args) -> dict:
    """OpenSTA at one corner on the routed parasitics: `spef`, OpenRCX's of the same ODB at the
    corner's OpenRCX corner made already (at_frequency: the run's own), else made here."""
    odb, table, corner, netlist, top, sdc_file, ends, pairs, out, spef = args
    r = load_rules(table)
    c = r.corner(corner)
    if spef is None:
        rules_file = tech_file("libs.tech", "openlane", f"rules.openrcx.sky130A.{c['openrcx']}.calibre")
        spef = route.rcx(odb, rules_file, Path(out) / f"{top}.spef")
    res = sta.run([REPO / "lib" / c["liberty"]], netlist, top, Path(sdc_file).read_text(), Path(out), spef=spef,
                  to=ends, pairs=pairs)
    return {"corner": corner, "setup_ns": res["setup"], "hold_ns": res["hold"], "paths": res["paths"],
            "to": res["to"], "pair": res["pair"], "log": str(res["log"]),
            "openrcx": c["openrcx"], "spef": str(spef), "sdc": str(sdc_file)}


def _own_pex(args) -> dict:
    """One master cell's own R+C extraction at one corner, of the GDS the block was merged from."""
    gds, cell, corner, style, out = args
    return {"own_pex": (cell, corner, str(magic.extract_pex(gds, cell, Path(out), style=style)))}


def _sta_pex(args) -> dict:
    """OpenSTA at one corner on the block's net loads as its R+C extraction has them
    (serec.block.loads.wire_loads: `loads`, net -> fF)."""
    table, corner, netlist, top, sdc_file, ends, pairs, out, pex, loads = args
    r = load_rules(table)
    c = r.corner(corner)
    res = sta.run([REPO / "lib" / c["liberty"]], netlist, top, Path(sdc_file).read_text(), Path(out), to=ends,
                  pairs=pairs, loads=loads)
    return {"corner": corner, "setup_ns": res["setup"], "hold_ns": res["hold"], "paths": res["paths"],
            "to": res["to"], "pair": res["pair"], "log": str(res["log"]), "loads_ff": loads, "pex": str(pex),
            "sdc": str(sdc_file)}


def _least(a, b):
    got = [x for x in (a, b) if x is not None]
    return min(got) if got else None


def worse(rcx: dict, pex: dict) -> dict:
    """One corner's STA verdict from its two views of the wires, OpenRCX's SPEF (`rcx`, _sta) and
    the R+C extraction's loads (`pex`, _sta_pex): each slack the lesser of the two (every endpoint's
    and pair's too; None only where neither has a path), the worst paths and log of the view whose
    setup (or hold) is the lesser; both views kept whole under 'views'."""
    out = dict(rcx)
    out["setup_ns"] = min(rcx["setup_ns"], pex["setup_ns"])
    out["hold_ns"] = min(rcx["hold_ns"], pex["hold_ns"])
    s_from = "pex" if pex["setup_ns"] < rcx["setup_ns"] else "openrcx"
    h_from = "pex" if pex["hold_ns"] < rcx["hold_ns"] else "openrcx"
    view = {"openrcx": rcx, "pex": pex}
    out["paths"] = {"max": view[s_from]["paths"].get("max"), "min": view[h_from]["paths"].get("min")}
    out["log"] = view[s_from]["log"]
    out["setup_from"], out["hold_from"] = s_from, h_from
    for kind in ("to", "pair"):
        out[kind] = {n: {t: _least((rcx[kind].get(n) or {}).get(t), (pex[kind].get(n) or {}).get(t)) for t in ("max", "min")}
                     for n in dict.fromkeys([*rcx[kind], *pex[kind]])}
    out["views"] = {k: {x: v[x] for x in ("setup_ns", "hold_ns", "paths", "log")} for k, v in view.items()}
    out["pex_loads_ff"] = pex["loads_ff"]
    return out


def _drc(args) -> dict:
    tool, gds, top, out = args
    return {tool: (magic.drc if tool == "magic" else klayout_drc.drc)(gds, top, Path(out))}


def _lvs(args) -> dict:
    gds, top, schematic, out = args
    layout = magic.extract_lvs(gds, top, Path(out) / "extract")
    res = netgen.lvs(layout, top, schematic, top, Path(out) / "netgen")
    return {"lvs": {**{k: (str(v) if isinstance(v, Path) else v) for k, v in res.items()}, "layout": str(layout)}}


def same_circuit(pex: Path, lvs_layout: Path, top: str, out: Path) -> dict:
    """The R+C extraction's devices on the nets its resistors join (netgen.without_parasitics)
    against the LVS extraction of the same GDS, in netgen: the nets, ports and devices the
    transient simulates are the signed-off ones only on a unique match without property errors."""
    out = Path(out)
    flat = netgen.without_parasitics(pex, top, out / f"{top}.devices.spice")
    res = netgen.lvs(flat, top, lvs_layout, top, out / "netgen")
    text = Path(res["report"]).read_text(errors="replace")
    nets = re.search(r"^Number of nets: (\d+).*?\|Number of nets: (\d+)", text, re.M)
    alone = re.findall(r"^Net: (\S+)\s+\|\(no matching net\)", text, re.M)
    alone += re.findall(r"^\(no matching net\)\s+\|Net: (\S+)", text, re.M)
    res["detail"] = "; ".join(
        ([f"{nets.group(1)} nets in the R+C extraction against {nets.group(2)}"] if nets and nets.group(1) != nets.group(2) else [])
        + ([f"no match for {', '.join(alone)}"] if alone else []))
    return {k: (str(v) if isinstance(v, Path) else v) for k, v in res.items()}


def signoff(blk: Block, merged: Path, def_file: Path, odb: Path, r: Rules, out: Path, sdc: dict[str, Path],
            ref: dict, corners=("tt", "ss"), jobs: int | None = None, table: Path = TABLE) -> dict:
    """Every check of a routed, merged block, the independent ones in parallel."""
    out = Path(out).resolve()
    top = blk.name
    phys = physical_counts(def_file)
    refs = references(blk.module.cells() | set(phys), r, out / "lvs" / "reference")
    schematic = out / "lvs" / f"{top}.schematic.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(structural.spice(blk.module, refs, phys, blk.clocks))
    tasks = [(_sim, (merged, top, str(table), c, blk.stimulus, ref, blk.freq_mhz(r) * 1e6, out / f"sim_{c}", None))
             for c in corners]
    tasks += [(_lvs, (merged, top, schematic, out / "lvs"))]
    tasks += [(_drc, (t, merged, top, out / "drc" / t)) for t in ("magic", "klayout")]
    ends, pairs = verdicts.sta_requests(blk)
    tasks += [(_sta, (odb, str(table), c, blk.netlist, top, sdc[c], ends, pairs, out / f"sta_{c}", None))
              for c in corners]
    cells_dir = out / "cells"                           # run() drew every master there
    masters = sorted(c for c in blk.module.cells() if TOPOLOGIES[c].devices)
    tasks += [(_own_pex, (cells_dir / f"{m}.gds", m, c, r.corner(c)["magic_ext"], out / "own_pex" / c / m))
              for c in corners for m in masters]
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores()) as ex:
        futs = [(fn, ex.submit(fn, a)) for fn, a in tasks]
        results = [(fn, f.result()) for fn, f in futs]
    res: dict = {"reference": {str(k): v for k, v in ref.items()}, "physical_cells": phys,
                 "sim": {}, "sta": {}, "drc": {}}
    own: dict = {}
    for fn, v in results:
        if fn is _sim:
            res["sim"][v["corner"]] = v
        elif fn is _sta:
            res["sta"][v["corner"]] = v
        elif fn is _drc:
            res["drc"].update(v)
        elif fn is _own_pex:
            cell, c, f = v["own_pex"]
            own.setdefault(c, {})[cell] = Path(f)
        else:
            res.update(v)
    for c, s in res["sim"].items():
        s["same_circuit"] = same_circuit(s["netlist"], Path(res["lvs"]["layout"]), top, out / f"sim_{c}" / "same")
    # STA again on the R+C extraction's net loads; each corner's verdict the worse of the two
    pex_tasks = [(str(table), c, blk.netlist, top, sdc[c], ends, pairs, out / f"sta_pex_{c}", res["sim"][c]["netlist"],
                  blockloads.wire_loads(Path(res["sim"][c]["netlist"]), blk.module, own[c], blk.clocks))
                 for c in corners]
    with ProcessPoolExecutor(max_workers=min(jobs or ngspice.cores(), len(pex_tasks))) as ex:
        for v in ex.map(_sta_pex, pex_tasks):
            res["sta"][v["corner"]] = worse(res["sta"][v["corner"]], v)
    return res


def verdict(res: dict) -> list[str]:
    """What failed, one line each; empty when the block passes."""
    bad = []
    if res["route"]["final_violations"] != 0:
        bad.append(f"router: {res['route']['final_violations']} violations")
    for tool, counts in res["drc"].items():
        if counts:
            bad.append(f"{tool} DRC: {counts}")
    if not res["lvs"]["ok"]:
        bad.append(f"LVS: {res['lvs']['final']}, {res['lvs']['property_errors']} property errors")
    for c, s in res["sim"].items():
        same = s["same_circuit"]
        if not same["ok"]:
            bad.append(f"sim {c}: the R+C extraction is not the LVS extraction's circuit: {same['final']} "
                       f"({same['detail']}), {same['property_errors']} property errors")
        bad += [f"sim {c}: {f}" for f in s["failures"]]
    bad += [f"gate-level with the views' delays: {m}" for m in res["timed"]["misses"]]
    for c, s in res["sta"].items():
        if s["setup_ns"] < 0 or s["hold_ns"] < 0:
            bad.append(f"STA {c}: setup {s['setup_ns']} ns, hold {s['hold_ns']} ns")
    return bad


def run(name: str, out: Path, r: Rules | None = None, corners=("tt", "ss"), jobs: int | None = None,
        table: Path = TABLE, folder: Path | None = None) -> dict:
    """The whole flow of block `name` (blocks/NAME, or `folder`) into `out`; the result also in
    out/<name>.json. Every input is checked before anything is written (BlockInputError)."""
    pdk_root()                                         # no kit: 'nokit' before any run
    r = r or load_rules(table)
    for c in corners:
        r.corner(c)                                    # an unknown corner fails before any run
    blk = load_block(name, r, folder)
    out = Path(out).resolve()
    t0 = time.time()
    with tempfile.TemporaryDirectory(prefix="serec_rtl_") as tmp:   # nothing in `out` before it is known good
        try:
            freq = blk.freq_mhz(r) * 1e6
            views = None
            if blk.freq_mhz(r) != r.signoff("pc_freq_mhz"):
                # the views' delays at the block's frequency (verilog/ holds the sign-off one's)
                from ..views import verilog as vmod
                views = Path(tmp) / "rtl" / "views"
                rf = Rules({**r.data, "signoff": {**r.data["signoff"], "pc_freq_mhz": blk.freq_mhz(r)}})
                vmod.write_all([REPO / "lib" / r.corner(c)["liberty"] for c in ("tt", "ss")], views,
                               cells=sorted(blk.module.cells()), rules=rf)
            ref = reference(blk, r, freq, Path(tmp) / "rtl")
            timed = reference(blk, r, freq, Path(tmp) / "rtl", timed=True, views=views)
        except (RuntimeError, ValueError) as e:        # a read the stimulus leaves unknown
            raise BlockInputError(str(e)) from None
        out.mkdir(parents=True, exist_ok=True)
        shutil.rmtree(out / "rtl", ignore_errors=True)
        shutil.move(str(Path(tmp) / "rtl"), str(out / "rtl"))
    sdc = sdc_files(blk, r, corners, out / "sdc")
    routed = route.run(name, out / "route", config=blk.folder / "config.yaml", rules=table)
    cells = out / "cells"
    masters = sorted(magic.def_masters(routed["def"]))        # every cell the DEF places, drawn anew
    with ProcessPoolExecutor(max_workers=min(jobs or ngspice.cores(), len(masters))) as ex:
        list(ex.map(_draw, [(str(table), c, cells) for c in masters]))
    merged = magic.merge(routed["def"], cells, out / "merge" / f"{name}.gds", name)
    t_route = time.time() - t0
    res = {"block": name, "pc_freq_mhz": blk.freq_mhz(r), "route": {k: (str(v) if isinstance(v, Path) else v) for k, v in routed.items()},
           "cells": str(cells), "merged": str(merged)}
    res.update(signoff(blk, merged, routed["def"], routed["odb"], r, out, sdc, ref, corners, jobs, table))
    res["timed"] = {"reads": {str(k): v for k, v in timed.items()}, "misses": timing_misses(timed, ref)}
    res["verdicts"] = verdicts.cells(blk, res)
    res["sta_only"] = verdicts.sta_only_failures(blk, res)
    res["wall_s"] = {"route_and_merge": t_route, "total": time.time() - t0}
    res["failures"] = verdict(res)
    res["ok"] = not res["failures"]
    (out / f"{name}.json").write_text(json.dumps(res, indent=1, default=str) + "\n")
    return res


def run_extractions(res: dict, r: Rules, corners) -> tuple[dict[str, Path], dict[str, Path]]:
    """A block run's own extractions at each corner (`res` of run()): corner -> its Magic R+C
    extraction of the merged GDS, corner -> its OpenRCX SPEF. ValueError where the run has none at
    a corner, its file is gone, or its SPEF is of another OpenRCX corner than the rule table's."""
    nets, spefs = {}, {}
    for c in corners:
        sim, st = res.get("sim", {}).get(c), res.get("sta", {}).get(c)
        if not sim or not st or not sim.get("netlist") or not st.get("spef"):
            raise ValueError(f"{res.get('block', 'block')}: the run has no R+C extraction and SPEF at {c}")
        if st.get("openrcx") != r.corner(c)["openrcx"]:
            raise ValueError(f"{res.get('block', 'block')}: the run's SPEF at {c} is of OpenRCX corner "
                             f"{st.get('openrcx')}, the rule table's is {r.corner(c)['openrcx']}")
        nets[c], spefs[c] = Path(sim["netlist"]).resolve(), Path(st["spef"]).resolve()
        for f in (nets[c], spefs[c]):
            if not f.is_file():
                raise ValueError(f"{res.get('block', 'block')}: the run's extraction {f} is gone")
    return nets, spefs


def at_frequency(blk: Block, res: dict, r: Rules, freq_mhz: float, out: Path, corners=("tt", "ss"),
                 jobs: int | None = None, table: Path = TABLE) -> dict:
    """A routed, signed-off block (`res` of run()) timed and simulated again at another
    characterization frequency, its layout unchanged: per corner its SDC at `freq_mhz`, OpenSTA on
    the routed parasitics, and the transient of its R+C extraction against the block's function.
    Neither extraction depends on the frequency, so both are the run's own (its Magic R+C extraction
    of the merged GDS, res['sim'][corner]['netlist'], and its OpenRCX SPEF, res['sta'][corner]['spef']);
    only STA and the transient run again. A corner the run did not extract, or whose files are gone,
    is an error. {'sta': corner -> _sta's result, 'sim': corner -> the transient's judgement}."""
    if freq_mhz not in r.char("freqs_mhz"):
        raise BlockInputError(f"{blk.name}: {freq_mhz} MHz is not a characterization frequency")
    out = Path(out).resolve()
    nets, spefs = run_extractions(res, r, corners)
    loads = {}
    for c in corners:
        got = res["sta"][c].get("pex_loads_ff")
        if not isinstance(got, dict) or not got:
            raise ValueError(f"{blk.name}: the run has no R+C extraction loads at {c} (its STA on them)")
        loads[c] = got
    at = Block(blk.name, blk.folder, blk.module, blk.stimulus, {**blk.config, "pc_freq_mhz": freq_mhz})
    sdc = sdc_files(at, r, corners, out / "sdc")
    ref = {int(k): v for k, v in res["reference"].items()}
    ends, pairs = verdicts.sta_requests(at)
    tasks = [(_sim, (Path(res["merged"]), blk.name, str(table), c, blk.stimulus, ref, freq_mhz * 1e6, out / f"sim_{c}",
                     nets[c])) for c in corners]
    tasks += [(_sta, (Path(res["route"]["odb"]), str(table), c, blk.netlist, blk.name, sdc[c], ends, pairs,
                      out / f"sta_{c}", spefs[c])) for c in corners]
    tasks += [(_sta_pex, (str(table), c, blk.netlist, blk.name, sdc[c], ends, pairs, out / f"sta_pex_{c}", nets[c],
                          loads[c])) for c in corners]
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores()) as ex:
        futs = [(fn, ex.submit(fn, a)) for fn, a in tasks]
        got = [(fn, f.result()) for fn, f in futs]
    pexs = {v["corner"]: v for fn, v in got if fn is _sta_pex}
    return {"pc_freq_mhz": freq_mhz, "sim": {v["corner"]: v for fn, v in got if fn is _sim},
            "sta": {v["corner"]: worse(v, pexs[v["corner"]]) for fn, v in got if fn is _sta}}
