"""One ngspice batch run, one thread, in the deck's folder; the named `.meas` values back.

ngspice exits 0 on a failed measurement: any 'error'/'failed' line in the log, a non-zero exit,
an empty log or a missing name raises RuntimeError naming the log.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def cores() -> int:
    """The cores this process may run on (taskset counts, unlike os.cpu_count): one run each."""
    return len(os.sched_getaffinity(0))


def write(deck: str, workdir: Path, name: str) -> Path:
    """workdir/<name>.sp holding `deck` (workdir made absolute: ngspice runs there)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sp = workdir / f"{name}.sp"
    sp.write_text(deck)
    return sp


def run(sp: Path, names: list[str]) -> dict[str, float]:
    sp = Path(sp).resolve()
    log = sp.with_suffix(".log")
    log.unlink(missing_ok=True)
    p = subprocess.run(["ngspice", "-b", "-o", str(log), str(sp)], cwd=sp.parent, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text() if log.exists() else ""
    bad = [ln for ln in text.splitlines() if re.search(r"\berror\b|failed", ln, re.I)]
    if p.returncode != 0 or bad or not text:
        raise RuntimeError(f"ngspice failed, log {log} (rc {p.returncode}): {bad[:5] or p.stderr[-500:]}")
    vals = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(text)}
    missing = [n for n in names if n.lower() not in vals]
    if missing:
        raise RuntimeError(f"{log}: measurements missing: {missing[:5]}")
    return {n: vals[n.lower()] for n in names}
