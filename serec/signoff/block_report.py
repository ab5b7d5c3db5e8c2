"""reports/<block>.md: a routed block's sign-off in short, and its energy per cycle beside the same
function built from the kit's sky130_fd_sc_hd cells (serec.sim.kitblock), at every frequency of
char.freqs_mhz, tt and ss.

    python3 -m serec.signoff.block_report reports/demo3ff.md [--block demo3ff] [--work build/block_report]

runs `serec block` (route, merge, DRC, LVS, STA, extracted simulation), then the block's
transient on its R+C extraction at each frequency (the reads judged against the same gate-level
reference) and the kit version's, every run in its own folder, one ngspice a core.
tests/test_03b_block.py holds the committed report to a fresh sign-off run.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..rules import TABLE, load as load_rules
from ..sim import bench, ngspice
from ..block import sim as blocksim
from ..block import flow as block


def _serec_point(args) -> dict:
    netlist, top, stim, ref, table, corner, freq_mhz, work = args
    r = load_rules(table)
    b = bench.Bench.from_rules(r)
    res = blocksim.run(Path(netlist), top, stim, ref, r.corner(corner), freq_mhz * 1e6, b, Path(work))
    return {k: v for k, v in res.items() if k != "levels"}


def _kit_point(args) -> list[dict]:
    from ..sim import kitblock
    table, corner, freqs, work = args
    return kitblock.kit_energy(load_rules(table).corner(corner), freqs, Path(work))


def energy(res: dict, r, work: Path, jobs: int | None = None, table: Path = TABLE) -> dict:
    """{'serec': [point per corner and frequency], 'kit': [...]} for a block run `res`."""
    blk = block.load_block(res["block"], r)
    ref = {int(k): v for k, v in res["reference"].items()}
    freqs = list(r.char("freqs_mhz"))
    corners = list(res["sim"])
    args = [(res["sim"][c]["netlist"], blk.name, blk.stimulus, ref, str(table), c, f, work / f"serec_{c}_{f:g}MHz")
            for c in corners for f in freqs]
    with ProcessPoolExecutor(max_workers=jobs or ngspice.cores()) as ex:
        kit = [ex.submit(_kit_point, (str(table), c, freqs, work / f"kit_{c}")) for c in corners]
        ours = list(ex.map(_serec_point, args))
        theirs = [p for f in kit for p in f.result()]
    return {"serec": ours, "kit": theirs}


def _fj(j: float) -> str:
    return f"{j * 1e15:.2f}"


ENERGY = "## Energy per cycle (fJ)"


def report(res: dict, en: dict, made: str = "") -> str:
    """The whole report; `made`, a closing line naming the command and commit that made it."""
    return summary(res) + energy_section(en) + (f"\n{made}\n" if made else "")


def summary(res: dict) -> str:
    """The report up to its energy section: the routed block, STA and the extracted simulation."""
    rt = res["route"]
    phys = res["physical_cells"]
    logic = {c: n for c, n in rt["cells"].items() if c not in phys}
    lines = [f"# {res['block']}: placed and routed, signed off, simulated from its extraction", "",
             f"Written by `python3 -m serec.signoff.block_report` from one `serec block {res['block']}` run; "
             "tests/test_03b_block.py compares a fresh run with it.", "",
             "## The routed block", "",
             "| figure | value |", "|---|---|",
             f"| cells | {sum(logic.values())}: " + ", ".join(f"{c} {n}" for c, n in sorted(logic.items())) + " |",
             f"| tap and fill | " + ", ".join(f"{c} {n}" for c, n in sorted(phys.items())) + " |",
             f"| die, core (um) | {rt['die']}, {rt['core']} ({rt['rows']} rows) |",
             f"| core area | {rt['area']['core']:.2f} um2 |",
             f"| utilisation | {rt['utilisation']:.1%} (logic and taps), {rt['utilisation_logic']:.1%} (logic) |",
             f"| router violations per iteration | {rt['violations_per_iteration']} |",
             f"| Magic drc(full) on the merged GDS | {sum(res['drc']['magic'].values())} |",
             f"| KLayout deck (feol, beol, offgrid) | {sum(res['drc']['klayout'].values())} |",
             f"| netgen LVS | {res['lvs']['final'].replace('Final result: ', '')} |", "",
             "## Static timing (OpenSTA, our Liberty, the committed SDC)", "",
             "Each corner is timed twice: on OpenRCX's parasitics (SPEF) and on the net loads of the block's "
             "own R+C extraction (serec.block.loads); the verdict is the lesser slack of the two.", "",
             "| corner | wires | worst setup slack (ns) | its path | worst hold slack (ns) | its path |",
             "|---|---|---|---|---|---|"]
    for c, s in res["sta"].items():
        views = s.get("views") or {"openrcx": s}
        for k, v in views.items():
            wires = f"OpenRCX {s['openrcx']}" if k == "openrcx" else "R+C extraction's loads"
            lines.append(f"| {c} | {wires} | {v['setup_ns']:.4f} | {' -> '.join(v['paths']['max'])} | "
                         f"{v['hold_ns']:.4f} | {' -> '.join(v['paths']['min'])} |")
    lines += ["", "## Simulated from the extracted GDS (Magic R+C, the corner's style; 20 MHz)", "",
              "| corner | reads right | worst high (V) | worst low (mV) |", "|---|---|---|---|"]
    for c, s in res["sim"].items():
        lines.append(f"| {c} | {s['reads'] - 2 * len(s['failures'])} of {s['reads']} | {s['worst_high']:.4f} | "
                     f"{s['worst_low'] * 1e3:.3f} |")
    return "\n".join(lines) + "\n\n"


def energy_rows(text: str) -> dict[tuple[float, str], dict[str, float]]:
    """(MHz, corner) -> {'serec': total, 'kit': the kit version's} (fJ) from a report's energy table."""
    rows = re.findall(r"^\| ([\d.]+) \| (\w+) \| ([\d.]+) \|.* \| ([\d.]+) \| [\d.]+ \|$",
                      text[text.index(ENERGY):], re.M)
    return {(float(f), c): {"serec": float(e), "kit": float(k)} for f, c, e, k in rows}


def energy_section(en: dict) -> str:
    lines = [ENERGY, "",
              "serec: net energy from PC + PC2 + VPWR over the cycles from the third on (the flip-flops "
              "known), 10 fF on each output rail, inputs apart; reads judged against the gate-level "
              "function at every frequency. Kit: the same function synthesised by Yosys onto "
              "sky130_fd_sc_hd cells, simulated from the kit's SPICE, net energy from VPWR, 10 fF on "
              "each output.", "",
              "| MHz | corner | serec total | PC | PC2 | VPWR | serec reads wrong | kit | kit / serec |",
              "|---|---|---|---|---|---|---|---|---|"]
    kit = {(p["corner"], p["freq_mhz"]): p for p in en["kit"]}
    for p in sorted(en["serec"], key=lambda p: (p["freq_mhz"], p["corner"])):
        k = kit[(p["corner"], p["freq_mhz"])]
        e = p["energy"]
        lines.append(f"| {p['freq_mhz']:g} | {p['corner']} | {_fj(e['total'])} | {_fj(e['PC'])} | {_fj(e['PC2'])} | "
                     f"{_fj(e['VPWR'])} | {len(p['failures'])} | {_fj(k['energy'])} | {k['energy'] / e['total']:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("report", type=Path)
    ap.add_argument("--block", default="demo3ff")
    ap.add_argument("--work", type=Path, default=Path("build/block_report"))
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    r = load_rules()
    work = a.work.resolve()
    res = block.run(a.block, work / a.block, r, jobs=a.jobs)
    en = energy(res, r, work / "energy", a.jobs)
    (work / "energy.json").write_text(json.dumps(en, indent=1, default=str))
    a.report.parent.mkdir(parents=True, exist_ok=True)
    from ..rules import head_commit
    a.report.write_text(report(res, en, f"Made by `python3 -m serec.signoff.block_report {a.report}` at commit {head_commit()}."))
    print(f"{a.report}: {'PASS' if res['ok'] else 'FAIL'} {res['failures']}")
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
