"""Thin Magic wrappers for sign-off: DRC, GDS->mag, LVS extraction, parasitic extraction.

Each function runs one Magic batch job (a Tcl file shipped next to this module) in
its own run folder `workdir`: the GDS is copied there, Magic runs with that folder as
its cwd, and every output stays there. Never share a workdir between runs.

Magic -dnull exits 0 on an uncaught Tcl error, so every Tcl script catches its body
and exits 1 itself; on top of that Python checks for the files the script must have
written. Any failure raises MagicError (message names the log file).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from serec.signoff import stage
from serec.kit import tech_file, tool

HERE = Path(__file__).resolve().parent


class MagicError(RuntimeError):
    pass


def _run(job: str, gds: Path, cell: str, workdir: Path, out: Path, extra_env: dict | None = None) -> Path:
    """Run serec/signoff/magic_<job>.tcl on a copy of `gds` in `workdir`.

    Returns the log path. Raises MagicError on a missing input, non-zero exit,
    or a SEREC_ERROR line.
    """
    workdir = Path(workdir).resolve()
    (local,) = stage([(gds, cell, "input.gds")], workdir, MagicError, f"magic {job}", "GDS file")
    return _exec(job, cell, workdir, dict(SEREC_GDS=str(local), SEREC_CELL=cell, SEREC_OUT=str(out),
                                          **(extra_env or {})))


def _exec(job: str, cell: str, workdir: Path, job_env: dict) -> Path:
    """Run serec/signoff/magic_<job>.tcl in `workdir` (its inputs staged there already) with the
    SEREC_* variables `job_env`. Returns the log path; raises MagicError as _run."""
    rcfile = tech_file("libs.tech", "magic", "sky130A.magicrc")
    exe = tool("magic")
    script = HERE / f"magic_{job}.tcl"
    if not script.is_file():
        raise MagicError(f"magic {job}: script {script} is missing from the package")
    env = dict(os.environ)
    env.update(SEREC_TCL=str(HERE), **job_env)
    log = workdir / f"magic_{job}.log"
    cmd = [exe, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    proc = subprocess.run(cmd, cwd=workdir, env=env, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace")
    log.write_text(proc.stdout)
    errs = [ln for ln in proc.stdout.splitlines() if ln.startswith("SEREC_ERROR")]
    if proc.returncode != 0 or errs:
        why = errs[-1] if errs else f"exit code {proc.returncode}"
        raise MagicError(f"magic {job} on {cell} failed: {why}; log {log}")
    return log


def _need(path: Path, job: str, log: Path) -> Path:
    if not path.is_file():
        raise MagicError(f"magic {job}: expected output {path} was not written; log {log}")
    return path


def drc(gds: Path, cell: str, workdir: Path) -> dict[str, int]:
    """Magic DRC in drc(full) style of `cell` (with its subcells).

    Returns {rule description: error box count}; an empty dict means clean.
    Raises MagicError if the GDS or the cell is missing or Magic fails.
    """
    workdir = Path(workdir).resolve()
    out = workdir / "drc.txt"
    log = _run("drc", gds, cell, workdir, out)
    lines = _need(out, "drc", log).read_text().splitlines()
    if not lines or lines[-1] != "END":
        raise MagicError(f"magic drc: {out} is truncated; log {log}")
    result: dict[str, int] = {}
    for ln in lines[:-1]:
        n, _, rule = ln.partition("\t")
        result[rule] = result.get(rule, 0) + int(n)
    return result


def gds_to_mag(gds: Path, cell: str, outdir: Path) -> Path:
    """Write outdir/<cell>.mag (and one .mag per subcell). Returns the top .mag path.
    Magic runs in its own folder outdir/magic_<cell>, so cells drawn into one outdir in
    parallel never share a cwd; the .mag files are copied out when it is done."""
    outdir = Path(outdir).resolve()
    run = outdir / f"magic_{cell}"
    log = _run("gds2mag", gds, cell, run, run)
    _need(run / "serec_done", "gds2mag", log)
    _need(run / f"{cell}.mag", "gds2mag", log)
    for mag in run.glob("*.mag"):
        shutil.copyfile(mag, outdir / mag.name)
    return outdir / f"{cell}.mag"


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)


def _join_continuations(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def subckt_ports(spice: Path, cell: str) -> list[str]:
    """Port names of `.subckt <cell>` in a SPICE file (raises MagicError if absent)."""
    for ln in _join_continuations(Path(spice).read_text()):
        m = _SUBCKT.match(ln.strip())
        if m and m.group(1) == cell:
            return [t for t in m.group(2).split() if "=" not in t]
    raise MagicError(f"no .subckt {cell} in {spice}")


def _check_ports(spice: Path, cell: str, log: Path) -> None:
    if not subckt_ports(spice, cell):
        raise MagicError(
            f"{spice}: .subckt {cell} has no ports. Magic makes a port only of a GDS "
            f"label that sits on a pin shape (datatype 16, e.g. met1 68/16) in the top "
            f"cell; log {log}")


def extract_lvs(gds: Path, cell: str, workdir: Path) -> Path:
    """Extract `cell` for LVS. Returns workdir/<cell>.spice with `.subckt <cell> <ports>`
    (ports from GDS labels on pin shapes; subcells as their own subcircuits)."""
    workdir = Path(workdir).resolve()
    log = _run("extract_lvs", gds, cell, workdir, workdir)
    _need(workdir / "serec_done", "extract_lvs", log)
    spice = _need(workdir / f"{cell}.spice", "extract_lvs", log)
    _check_ports(spice, cell, log)
    return spice


_FLOATING = re.compile(r"\s*\$\s*\*\*FLOATING\s*$")


def extract_pex(gds: Path, cell: str, workdir: Path, style: str = "ngspice()", flatten: bool = False) -> Path:
    """Parasitic extraction of `cell`: device netlist flattened, with R (extresist),
    C to substrate and coupling C. Returns workdir/<cell>.pex.spice holding one
    `.subckt <cell> <ports>` ready for ngspice with the kit's combined sky130.lib.spice.
    `style` is the kit's extraction style (ngspice() typical, ngspice(hrhc) high R and C);
    Magic refuses an unknown style and the job fails.
    Magic's trailing `$ **FLOATING` tags (rejected by ngspice) are stripped. `flatten`: the cell
    flattened first (a routed block: extracted in its hierarchy, its wells and substrate can come
    out joined otherwise than in the LVS extraction)."""
    workdir = Path(workdir).resolve()
    raw = workdir / f"{cell}.pex.raw.spice"
    log = _run("extract_pex", gds, cell, workdir, workdir, {"SEREC_EXT_STYLE": style, "SEREC_FLATTEN": "1" if flatten else "0"})
    if f'Extraction style is now "{style}"' not in log.read_text():
        raise MagicError(f"magic extract_pex: extraction style {style!r} was not set; log {log}")
    _need(workdir / "serec_done", "extract_pex", log)
    text = _need(raw, "extract_pex", log).read_text()
    clean = canonical("\n".join(_FLOATING.sub("", ln) for ln in text.splitlines()) + "\n")
    spice = workdir / f"{cell}.pex.spice"
    spice.write_text(clean)
    _check_ports(spice, cell, log)
    return spice


def canonical(text: str) -> str:
    """A netlist's elements in one order whatever order Magic wrote them in: Magic writes the same
    extraction (the same elements, nodes and values) in an order that changes from run to run, and
    ngspice's figures move with the order (its roundoff and time steps: a through arc at 5 MHz,
    2 fF by 0.24 ns between two extractions of one GDS); it also writes a resistor's or a
    capacitor's two nodes in either order (iecrl_mux2_4's through arc at 5 MHz, 2 fF moved by 1 %
    between two). Each kind (X, R, C) keeps its place; an R's or C's two nodes are put in name
    order; the lines are sorted by what follows the element's name and renamed in that order."""
    lines = _join_continuations(text)
    out: list[str] = []
    groups: dict[str, list[str]] = {}
    for ln in lines:
        k = ln[:1].upper()
        if k in "XRC" and ln[:1] and ln.split()[0][1:].isdigit():
            if k not in groups:
                groups[k] = []
                out.append(k)              # the kind's place
            rest = ln.split(None, 1)[1]
            if k in "RC":
                f = rest.split()
                if len(f) >= 3:
                    rest = " ".join(sorted(f[:2]) + f[2:])
            groups[k].append(rest)
        else:
            out.append(ln)
    body = []
    for ln in out:
        if ln in groups and len(ln) == 1:
            body += [f"{ln}{i} {rest}" for i, rest in enumerate(sorted(groups[ln]))]
        else:
            body.append(ln)
    return "\n".join(body) + "\n"


def pex_elements(spice: Path) -> dict[str, int]:
    """Count element lines by kind in a netlist: {'X': devices, 'R': .., 'C': ..}."""
    counts: dict[str, int] = {}
    for ln in _join_continuations(Path(spice).read_text()):
        s = ln.strip()
        if s and s[0].upper() in "XRCMDLQ":
            k = s[0].upper()
            counts[k] = counts.get(k, 0) + 1
    return counts


_COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)")


_PLACED = re.compile(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)")


def _def_components(def_file: Path):
    """(instance, cell, line) of each component line of a DEF's COMPONENTS."""
    inside = False
    for ln in Path(def_file).read_text().splitlines():
        if ln.startswith("COMPONENTS"):
            inside = True
        elif ln.startswith("END COMPONENTS"):
            break
        elif inside:
            m = _COMPONENT.match(ln)
            if m:
                yield m.group(1), m.group(2), ln


def def_components(def_file: Path) -> dict[str, int]:
    """Instances per cell in a DEF's COMPONENTS."""
    counts: dict[str, int] = {}
    for _, cell, _ in _def_components(def_file):
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def def_placements(def_file: Path) -> list[tuple[str, str, int, int]]:
    """(instance, cell, x, y in DEF units) of every placed or fixed component of a DEF."""
    out = []
    for inst, cell, ln in _def_components(def_file):
        m = _PLACED.search(ln)
        if m:
            out.append((inst, cell, int(m.group(1)), int(m.group(2))))
    return out


def def_masters(def_file: Path) -> list[str]:
    """The cells a DEF's COMPONENTS place, sorted."""
    return sorted(def_components(def_file))


_DESIGN = re.compile(r"^DESIGN\s+(\S+)\s*;", re.M)


def merge(def_file: Path, cell_gds_dir: Path, out: Path, cell: str | None = None,
          tech_lef: Path | None = None, workdir: Path | None = None) -> Path:
    """Merge a routed block: Magic reads `cell_gds_dir/<master>.gds` of every cell the DEF places
    (read-only, so each cell's GDS is written back as drawn), `lef read` of `tech_lef` (the vias
    the DEF names; default the kit's sky130hd tech LEF the flow read), `def read` of `def_file`,
    and writes `out` with the block (`cell`, default the DEF's DESIGN) as top cell, the DEF's pins
    as labels. Magic runs in `workdir` (default: a folder beside `out`). Returns `out`. Raises
    MagicError on a missing cell GDS, a DEF without components, or any failure of Magic."""
    def_file, cell_gds_dir, out = Path(def_file), Path(cell_gds_dir), Path(out).resolve()
    if not def_file.is_file():
        raise MagicError(f"magic merge: DEF file not found: {def_file}")
    if cell is None:
        m = _DESIGN.search(def_file.read_text())
        if not m:
            raise MagicError(f"magic merge: {def_file} names no DESIGN")
        cell = m.group(1)
    if tech_lef is None:
        from serec.block.route import tech_lef as kit_tech_lef
        tech_lef = kit_tech_lef()
    masters = def_masters(def_file)
    if not masters:
        raise MagicError(f"magic merge: {def_file} places no cells")
    workdir = Path(workdir).resolve() if workdir else out.parent / f"magic_merge_{cell}"
    inputs = [(def_file, cell, f"{cell}.def"), (tech_lef, cell, "tech.lef")]
    inputs += [(cell_gds_dir / f"{m}.gds", m, f"{m}.gds") for m in masters]
    staged = stage(inputs, workdir, MagicError, "magic merge", "input file")
    out.unlink(missing_ok=True)   # a stale merge must never be read
    log = _exec("merge", cell, workdir, dict(
        SEREC_CELL=cell, SEREC_OUT=str(out), SEREC_DEF=str(staged[0]), SEREC_TECH_LEF=str(staged[1]),
        SEREC_CELL_GDS=" ".join("{%s}" % g for g in staged[2:])))
    _need(workdir / "serec_done", "merge", log)
    return _need(out, "merge", log)
