"""OpenSTA on a gate-level netlist of serec cells: one `sta` run in its own folder, one thread.

OpenSTA exits 0 after most errors: any line with 'Error' or 'Warning' in its log raises StaError
naming the log (a Liberty it could not read, a cell it could not link, an SDC command it refused).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path


_SLACK = re.compile(r"^worst (max|min) slack\s+(\S+)", re.M)


class StaError(RuntimeError):
    pass


_PATH = re.compile(r"^Startpoint: (.*)\nEndpoint: (.*)\nPath Group: .*\nPath Type: (max|min)", re.M)


_ITEM = re.compile(r"^SEREC_BEGIN (to|pair) (\S+) (max|min)\n(.*?)^SEREC_END$", re.M | re.S)
_END_ROW = re.compile(r"^(\S+) \(([^)]*)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)\s*$", re.M)


def _items(to: list[str], pairs: list[tuple[str, str]] = ()) -> list[str]:
    """Tcl printing the worst setup and hold path to each endpoint (a port, or a pin: a flip-flop's
    D) and through each pin to each endpoint of `pairs`, between markers."""
    out = []
    asks = [("to", n, f"-to [{'get_pins' if '/' in n else 'get_ports'} {{{n}}}]") for n in to]
    for pin, end in pairs:
        get = "get_pins" if "/" in end else "get_ports"
        asks.append(("pair", f"{pin}>{end}", f"-through [get_pins {{{pin}}}] -to [{get} {{{end}}}]"))
    for kind, name, sel in asks:
        for t in ("max", "min"):
            out += [f'puts "SEREC_BEGIN {kind} {name} {t}"',
                    f"report_checks {sel} -path_delay {t} -format end -digits 4",
                    'puts "SEREC_END"']
    return out


def _parse_items(text: str, to: list[str], log: Path, pairs: list[tuple[str, str]] = ()) -> dict:
    """{'to': {endpoint: {'max': slack | None, 'min': ...}}, 'pair': {'pin>end': ...}}; None: STA
    found no path. StaError on a missing item or one whose report is neither a path nor 'No paths
    found.'"""
    res: dict = {"to": {}, "pair": {}}
    for kind, name, typ, body in _ITEM.findall(text):
        rows = _END_ROW.findall(body)
        if len(rows) == 1:
            slack = float(rows[0][4])
        elif not rows and "No paths found." in body:
            slack = None
        else:
            raise StaError(f"sta: cannot read the {typ} report {kind} {name} in {log}")
        res[kind].setdefault(name, {})[typ] = slack
    for kind, names in (("to", to), ("pair", [f"{a}>{b}" for a, b in pairs])):
        missing = [n for n in names if set(res[kind].get(n, {})) != {"max", "min"}]
        if missing:
            raise StaError(f"sta: no report {kind} {missing[:3]} in {log}")
    return res


def run(libs: list[Path], netlist: Path, top: str, sdc_text: str, work: Path, extra: str = "",
        spef: Path | None = None, to: list[str] = (), pairs: list[tuple[str, str]] = (),
        loads: dict[str, float] | None = None) -> dict:
    """Worst setup ('max') and hold ('min') slack in ns, the worst path of each ('paths': type ->
    (startpoint, endpoint)), the checks' report and the log. `spef`: the routed block's
    parasitics (read_spef), else the netlist's wires are ideal. `to` (ports, or pins inst/pin): the
    worst setup and hold slack of the paths ending at each, res['to'][port]['max'] (None where STA
    has no path); `pairs` (pin, endpoint): of the paths through the pin to the endpoint,
    res['pair']['pin>endpoint']. `loads`: net -> wire capacitance in fF (set_load on the net, after
    the SDC), for a block timed on its R+C extraction's loads instead of a SPEF."""
    if loads and spef:
        raise ValueError("sta.run: loads and a SPEF both give the wires' capacitance: one or the other")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{top}.sdc").write_text(sdc_text)
    tcl = work / "sta.tcl"
    tcl.write_text("\n".join([
        *[f"read_liberty {Path(l).resolve()}" for l in libs],
        f"read_verilog {Path(netlist).resolve()}",
        f"link_design {top}",
        *([f"read_spef {Path(spef).resolve()}"] if spef else []),
        f"read_sdc {work / f'{top}.sdc'}",
        *[f"set_load {v / 1000:.6g} [get_nets {{{n}}}]" for n, v in sorted((loads or {}).items())],
        "report_checks -path_delay max -fields {slew cap input_pins} -digits 4",
        "report_checks -path_delay min -fields {slew cap input_pins} -digits 4",
        "puts \"worst max slack [sta::format_time [sta::worst_slack_cmd max] 4]\"",
        "puts \"worst min slack [sta::format_time [sta::worst_slack_cmd min] 4]\"",
        "report_check_types -max_capacitance -max_fanout -violators",
        *_items(list(to), list(pairs)),
        extra, ""]))
    log = work / "sta.log"
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=work, capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    bad = [l for l in (p.stdout + p.stderr).splitlines() if re.search(r"\b(Error|Warning)\b", l)]
    if p.returncode != 0 or bad:
        raise StaError(f"sta failed, log {log} (rc {p.returncode}): {bad[:3]}")
    slack = {k: float(v) for k, v in _SLACK.findall(p.stdout)}
    if set(slack) != {"max", "min"}:
        raise StaError(f"sta: no worst slack in {log}")
    paths = {t: (a.strip(), b.strip()) for a, b, t in _PATH.findall(p.stdout)}
    items = _parse_items(p.stdout, list(to), log, list(pairs))
    return {"setup": slack["max"], "hold": slack["min"], "paths": paths, "log": log, "report": p.stdout, **items}
