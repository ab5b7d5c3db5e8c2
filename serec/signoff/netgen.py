"""Thin netgen LVS wrapper for sign-off.

netgen exits 0 on a mismatch, so the result is read from the LAST "Final result:"
of its report, and property (W/L/...) errors are counted separately. A missing
report or a missing "Final result:" raises NetgenError.

Write the reference schematic as subcircuit calls to sky130_fd_pr__* devices
(X... sky130_fd_pr__nfet_01v8 ... w=0.65 l=0.15), as Magic extracts them; the
kit's raw CDL (M... nfet_01v8) does not match even a good cell.
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

from serec.signoff import stage
from serec.kit import tech_file, tool



class NetgenError(RuntimeError):
    pass


# size keys of a device by the kit model it calls: W and L of the pull-downs, of P1/P2
SIZE_KEYS = {"sky130_fd_pr__nfet_01v8": ("wn", "ln"), "sky130_fd_pr__pfet_01v8": ("wp", "lp"),
             "sky130_fd_pr__pfet_01v8_hvt": ("wp", "lp")}
PFET, HVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


def sized_schematic(cell: str, sizes_um: dict[str, float], out_dir: Path, name: str | None = None,
                    hvt: bool = False) -> Path:
    """The hand schematic schematics/<cell>.spice with each device's w= and l= replaced by the
    sizes (um; nfet: wn/ln, pfet: wp/lp; a missing key keeps the hand value), written to
    out_dir/<name>.spice. A variant (name, default the cell) renames the subcircuit; hvt makes
    every pfet_01v8 a pfet_01v8_hvt (I-ECRL cells have PMOS only in their latches). Everything
    else, nets and devices alike, stays as written by hand."""
    name = name or cell
    from serec.rules import REPO
    src = REPO / "schematics" / f"{cell}.spice"
    keys = {k for pair in SIZE_KEYS.values() for k in pair}
    bad = sorted(set(sizes_um) - keys)
    if bad:
        raise ValueError(f"{cell}: unknown size key {bad[0]!r} (keys: {', '.join(sorted(keys))})")
    if not src.is_file():
        raise NetgenError(f"no hand schematic for {cell}: {src}")
    out, changed = [f"* {name}: {src.name} with the sizes {sizes_um}{', P1/P2 hvt' if hvt else ''} (serec sized_schematic)"], 0
    for line in src.read_text().splitlines():
        tok = line.split()
        model = next((x for x in tok if x in SIZE_KEYS), None)
        if line[:1] in "Xx" and model:
            w, l = SIZE_KEYS[model]
            new = {"w": sizes_um.get(w), "l": sizes_um.get(l)}
            have = {x.split("=")[0].lower() for x in tok if "=" in x}
            if not {"w", "l"} <= have:
                raise NetgenError(f"{src}: device line without w= and l=: {line}")
            tok = [f"{x.split('=')[0]}={new[x.split('=')[0].lower()]:g}"
                   if "=" in x and new.get(x.split("=")[0].lower()) is not None else x for x in tok]
            if hvt:
                tok = [HVT if x == PFET else x for x in tok]
            line = " ".join(tok)
            changed += 1
        elif name != cell and tok[:2] in ([".subckt", cell], [".SUBCKT", cell], [".ends", cell], [".ENDS", cell]):
            line = " ".join([tok[0], name] + tok[2:])
        out.append(line)
    if not changed:
        raise NetgenError(f"{src}: no sky130_fd_pr__ device to size")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    dst = out_dir / f"{name}.spice"
    dst.write_text("\n".join(out) + "\n")
    return dst


def _final_line(report_text: str) -> str | None:
    """The last 'Final result:' with its text (netgen may put the text on the next line)."""
    lines = report_text.splitlines()
    final = None
    for i, ln in enumerate(lines):
        if ln.startswith("Final result:"):
            rest = ln[len("Final result:"):].strip()
            j = i + 1
            while not rest and j < len(lines):
                rest = lines[j].strip()
                j += 1
            final = "Final result: " + rest
    return final


def _property_errors(report_text: str, json_path: Path) -> int:
    """Number of device property mismatches, from the JSON report if it is there,
    else from the text report; at least 1 if netgen says property errors were found."""
    n = 0
    if json_path.is_file():
        try:
            data = json.loads(json_path.read_text())
        except json.JSONDecodeError:
            data = []
        for entry in data if isinstance(data, list) else [data]:
            if isinstance(entry, dict):
                n += len(entry.get("properties", []) or [])
    n_text = len(re.findall(r"circuit1:.*circuit2:", report_text))
    n = max(n, n_text)
    if n == 0 and ("Property errors were found" in report_text
                   or "with property errors" in report_text):
        n = 1
    return n


def lvs(layout_spice: Path, layout_cell: str, schem_spice: Path, schem_cell: str,
        workdir: Path) -> dict:
    """Compare `layout_cell` in `layout_spice` with `schem_cell` in `schem_spice`.

    Returns a dict:
      match            final result says "Circuits match uniquely."
      unique           final result contains "uniquely"
      equivalent       final result says the circuits match (uniquely or not)
      property_errors  number of device property (W/L/..) mismatches
      ok               match and property_errors == 0  (the sign-off verdict)
      final            the last "Final result: ..." line
      report           path of netgen's report (report.json beside it)
    Raises NetgenError if netgen does not produce a report with a final result.
    """
    setup = tech_file("libs.tech", "netgen", "sky130A_setup.tcl")
    exe = tool("netgen")
    workdir = Path(workdir).resolve()
    lay, sch = stage([(layout_spice, layout_cell, "layout.spice"), (schem_spice, schem_cell, "schematic.spice")],
                     workdir, NetgenError, "netgen lvs", "netlist")
    report = workdir / "report.out"
    report_json = workdir / "report.json"
    for stale in (report, report_json):
        stale.unlink(missing_ok=True)
    log = workdir / "netgen.log"
    cmd = [exe, "-batch", "lvs", f"{lay.name} {layout_cell}", f"{sch.name} {schem_cell}",
           str(setup), report.name, "-json"]
    proc = subprocess.run(cmd, cwd=workdir, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace")
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        raise NetgenError(f"netgen lvs exited {proc.returncode}; log {log}")
    if not report.is_file():
        raise NetgenError(f"netgen lvs wrote no report (bad netlist or cell name?); log {log}")
    text = report.read_text(errors="replace")
    final = _final_line(text)
    if final is None:
        raise NetgenError(f"netgen lvs: no 'Final result:' in {report}; log {log}")
    props = _property_errors(text, report_json)
    match = "Circuits match uniquely" in final
    return {
        "match": match,
        "unique": "uniquely" in final,
        "equivalent": "Circuits match" in final,
        "property_errors": props,
        "ok": match and props == 0,
        "final": final,
        "report": report,
    }


def without_parasitics(pex_spice: Path, cell: str, out: Path) -> Path:
    """The devices of an R+C extraction (serec.signoff.magic.extract_pex) on the nets its
    resistors join, the capacitors left out: every node a chain of parasitic resistors joins is
    one net, named by the port on it (else by its shortest node name). Written to `out` as
    `.subckt <cell> <ports>`, the netlist netgen compares with the LVS extraction of the same
    layout: the circuit a transient simulates is then shown to be the one LVS signed off.
    NetgenError on a line of another kind than a device (X), R, C, comment or the subcircuit's
    own lines, on a port two ports share, or when there is no device."""
    from serec.signoff.magic import _join_continuations
    lines = _join_continuations(Path(pex_spice).read_text())
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    ports: list[str] | None = None
    devices: list[tuple[str, list[str], list[str]]] = []
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports = [t for t in tok[2:] if "=" not in t]
        elif head in (".ends", ".end") or head.startswith("c"):
            continue
        elif head.startswith("r") and len(tok) >= 3:
            a, b = find(tok[1]), find(tok[2])
            if a != b:
                parent[a] = b
        elif head.startswith("x"):
            i = next((k for k, t in enumerate(tok) if "=" in t), len(tok))
            if i < 4:
                raise NetgenError(f"{pex_spice}: not a device line: {ln[:80]}")
            devices.append((tok[0], tok[1:i - 1], tok[i - 1:]))
            for n in tok[1:i - 1]:
                find(n)
        else:
            raise NetgenError(f"{pex_spice}: unexpected line: {ln[:80]}")
    if ports is None:
        raise NetgenError(f"{pex_spice}: no .subckt {cell}")
    if not devices:
        raise NetgenError(f"{pex_spice}: no device in .subckt {cell}")
    name: dict[str, str] = {}
    for p in ports:
        root = find(p)
        if root in name:
            raise NetgenError(f"{pex_spice}: ports {name[root]} and {p} are one net through its resistors")
        name[root] = p
    for n in sorted(parent, key=lambda n: (len(n), n)):
        name.setdefault(find(n), n)
    text = [f"* {cell}: the devices of {Path(pex_spice).name} on the nets its resistors join (serec without_parasitics)",
            f".subckt {cell} {' '.join(ports)}",
            *[" ".join([d, *(name[find(n)] for n in nodes), *rest]) for d, nodes, rest in devices],
            f".ends {cell}", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out
