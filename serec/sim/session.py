"""One interactive ngspice session (pipe mode, one thread) that runs many analyses on one deck.

The deck (models, the cell, its sources) is loaded once; each point then changes sources or loads
with `alter` and runs its own analysis, so a cell's whole characterization at one corner is one
session, as SPEC asks. Every command's output is kept in the session's log. ngspice exits 0 and
goes on after an error: any 'error' or 'failed' line in a command's answer raises SessionError
naming the log, and so does a missing measurement.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
_BAD = re.compile(r"\berror\b|failed|singular|timestep too small", re.I)


class SessionError(RuntimeError):
    pass


# ngspice's two lines for a measurement that found nothing
_MISSED = (re.compile(r"^Error: measure\s+(\w+)\s+\w+\(\w+\) : out of interval"),
           re.compile(r"^\s*meas \w+ (\w+) .* failed!$"))


def _optional(line: str, names: frozenset) -> bool:
    """Is `line` ngspice's report of a measurement in `names` that found nothing?"""
    for pat in _MISSED:
        m = pat.match(line)
        if m and m.group(1).lower() in names:
            return True
    return False


class Session:
    def __init__(self, deck: Path):
        self.deck = Path(deck).resolve()
        self.log = self.deck.with_suffix(".log")
        self._n = 0
        self._logf = self.log.open("w")
        self._p = subprocess.Popen(["ngspice", "-p"], cwd=self.deck.parent, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.current = None
        self.load(self.deck)

    def load(self, deck: Path) -> str:
        """Load one more circuit (a deck whose first line, its title, no other circuit shares)
        into the session; it becomes the current one. Its title back, for `use`."""
        deck = Path(deck).resolve()
        title = deck.read_text().splitlines()[0].lstrip("*").strip()
        self.cmd(f"source {deck}")
        self.current = title
        return title

    def use(self, title: str) -> None:
        """Make the circuit of that title current (ngspice numbers circuits newest first)."""
        if title == self.current:
            return
        listing = self.cmd("setcirc")
        # ngspice lists them as '[Current]<tab>N<tab>* title', the title in lower case
        found = [ln.split("\t")[1] for ln in listing.splitlines()
                 if ln.count("\t") >= 2 and ln.split("\t")[2].lstrip("*").strip() == title.lower()]
        if len(found) != 1:
            raise SessionError(f"no single circuit titled {title!r} in the session, log {self.log}")
        self.cmd(f"setcirc {found[0]}")
        self.current = title

    def cmd(self, *lines: str, optional: frozenset = frozenset()) -> str:
        """Run the commands; their answer. SessionError on any error line or a dead process, but
        for the failure of a measurement named in `optional` (it is then absent from the answer)."""
        self._n += 1
        mark = f"__serec_{self._n}__"
        text = "\n".join(lines)
        self._logf.write(f"### {text}\n")
        try:
            self._p.stdin.write(text + f"\necho {mark}\n")
            self._p.stdin.flush()
        except BrokenPipeError as e:
            raise SessionError(f"ngspice ended, log {self.log}") from e
        out = []
        for line in self._p.stdout:
            if line.strip() == mark:
                break
            out.append(line)
        else:
            self._logf.write("".join(out))
            self._logf.flush()
            raise SessionError(f"ngspice ended during {lines[0]!r}, log {self.log}")
        ans = "".join(out)
        self._logf.write(ans)
        self._logf.flush()
        bad = [ln for ln in ans.splitlines() if _BAD.search(ln) and not _optional(ln, optional)]
        if bad:
            raise SessionError(f"ngspice: {bad[:3]} after {lines[0]!r}, log {self.log}")
        return ans

    def measure(self, analysis: str, meas: dict[str, str], lets: dict[str, str] | None = None,
                optional: frozenset = frozenset()) -> dict[str, float | None]:
        """Run `analysis` (e.g. 'tran 10p 100n 0 10p uic'), then `let name = expr` for each of
        `lets` (vectors the measurements may use, e.g. a power), then each `.meas` body by name.
        A measurement named in `optional` may find nothing (a crossing that never comes): None."""
        # each analysis leaves a plot behind: drop them, or memory grows with every point
        ans = self.cmd(analysis, *[f"let {k} = {v}" for k, v in (lets or {}).items()], *[f"meas {body.split()[0]} {name} {' '.join(body.split()[1:])}"
                                   for name, body in meas.items()], "destroy all",
                       optional=frozenset(n.lower() for n in optional))
        vals = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(ans)}
        missing = [n for n in meas if n.lower() not in vals and n not in optional]
        if missing:
            raise SessionError(f"measurements missing {missing[:5]}, log {self.log}")
        return {n: vals.get(n.lower()) for n in meas}

    def op(self, lets: dict[str, str]) -> dict[str, float]:
        """An operating point, then each `let name = expr` printed by name."""
        ans = self.cmd("op", *[f"let {k} = {v}" for k, v in lets.items()], *[f"print {k}" for k in lets], "destroy all")
        vals = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(ans)}
        missing = [n for n in lets if n.lower() not in vals]
        if missing:
            raise SessionError(f"operating point values missing {missing}, log {self.log}")
        return {n: vals[n.lower()] for n in lets}

    def close(self) -> None:
        if self._p.poll() is None:
            try:
                self._p.stdin.write("quit\n")
                self._p.stdin.flush()
            except BrokenPipeError:
                pass
            self._p.wait(timeout=60)
        self._logf.close()

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, *exc) -> None:
        self.close()
