"""Design-rule check with the kit's KLayout deck (sky130A_mr.drc), failing loudly.

The deck checks nothing unless told `-rd feol=1 -rd beol=1 -rd offgrid=1`, and
klayout exits 0 whatever happens (even when the top cell is missing and no
report is written).  So this wrapper:

* checks the GDS and the top cell (with shapes) before running;
* deletes any stale report, runs the deck in its own workdir, one thread;
* raises on a non-zero exit, on an `ERROR:` line in the log, on a missing or
  unparseable report, on a report for another top cell, and on a report whose
  rule categories show that the FEOL/BEOL/OFFGRID groups did not run;
* counts the `<item>` entries of the report itself, per category.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from serec.kit import tech_file

DECK = ("libs.tech", "klayout", "drc", "sky130A_mr.drc")

# Switches the deck needs to check anything at all.  Never drop one.
FLAGS = ("feol=1", "beol=1", "offgrid=1", "thr=1")

# One category from each group that must run; if any is absent from the
# report's category list, that group was not checked.
SENTINELS = {"feol": "poly.2", "beol": "m1.2", "offgrid": "poly_OFFGRID"}



class DrcError(RuntimeError):
    pass


def read_cell(gds: Path, cell: str, error: type[Exception], who: str):
    """(layout, cell) of `cell` in `gds` read by KLayout; `error` ("<who>: ...") names a missing
    file, an unreadable one or a missing cell."""
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise error(f"{who}: no GDS file {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError on a bad file
        raise error(f"{who}: cannot read {gds}: {e}") from e
    if not layout.has_cell(cell):
        raise error(f"{who}: cell {cell!r} is not in {gds}")
    return layout, layout.cell(cell)


def check_cell(gds: Path, cell: str) -> None:
    """Raise unless `gds` holds `cell` and that cell (with its subcells) has shapes."""
    _, top = read_cell(gds, cell, DrcError, "drc")
    if top.bbox().empty():
        raise DrcError(f"drc: cell {cell!r} in {gds} has no shapes")


def command(deck: Path, gds: Path, cell: str, report: Path) -> list[str]:
    exe = shutil.which("klayout")
    if exe is None:
        raise DrcError("drc: klayout is not on PATH")
    cmd = [exe, "-b", "-r", str(deck),
           "-rd", f"input={gds}", "-rd", f"top_cell={cell}", "-rd", f"report={report}"]
    for f in FLAGS:
        cmd += ["-rd", f]
    return cmd


def parse_report(report: Path, cell: str | None = None) -> dict[str, int]:
    """{category: item count} of a .lyrdb report; raise if missing, unparseable,
    for another top cell, or if a needed rule group did not run."""
    report = Path(report)
    if not report.is_file():
        raise DrcError(f"drc: no report {report} (the deck wrote nothing)")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise DrcError(f"drc: unparseable report {report}: {e}") from e
    if root.tag != "report-database":
        raise DrcError(f"drc: {report} is not a KLayout report database")
    if cell is not None:
        top = (root.findtext("top-cell") or "").strip()
        if top != cell:
            raise DrcError(f"drc: report {report} is for cell {top!r}, not {cell!r}")
    cats = root.find("categories")
    names = set() if cats is None else {
        (c.findtext("name") or "").strip() for c in cats.iter("category")}
    missing = [g for g, s in SENTINELS.items() if s not in names]
    if missing:
        raise DrcError(f"drc: report {report} lacks rule groups {missing}: "
                       "the deck checked nothing for them")
    items = root.find("items")
    if items is None:
        raise DrcError(f"drc: report {report} has no <items> section")
    counts: Counter[str] = Counter()
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        if not cat:
            raise DrcError(f"drc: report {report} has an item without a category")
        counts[cat] += 1
    return dict(sorted(counts.items()))


def drc(gds: Path, cell: str, workdir: Path) -> dict[str, int]:
    """Run the kit's KLayout deck on `cell` of `gds` in `workdir`.

    Returns {rule category: item count}; an empty dict means clean.
    Raises NoKit (message 'nokit...') without the kit, DrcError on any failure.
    """
    deck = tech_file(*DECK)
    gds = Path(gds).resolve()
    workdir = Path(workdir).resolve()
    check_cell(gds, cell)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{cell}.lyrdb"
    log = workdir / f"{cell}.klayout_drc.log"
    report.unlink(missing_ok=True)  # a stale report must never be read
    cmd = command(deck, gds, cell, report)
    (workdir / "cmd.txt").write_text(" ".join(cmd) + "\n")
    proc = subprocess.run(cmd, cwd=workdir, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        raise DrcError(f"drc: klayout exited {proc.returncode}; see {log}")
    errors = [l for l in proc.stdout.splitlines() if l.startswith("ERROR")]
    if errors:
        raise DrcError(f"drc: klayout reported {errors[0]!r}; see {log}")
    return parse_report(report, cell)


def main(argv: list[str] | None = None) -> int:
    import argparse
    import json

    ap = argparse.ArgumentParser(description="KLayout DRC of one cell (sky130A_mr.drc)")
    ap.add_argument("gds", type=Path)
    ap.add_argument("cell")
    ap.add_argument("workdir", type=Path)
    a = ap.parse_args(argv)
    counts = drc(a.gds, a.cell, a.workdir)
    print(json.dumps({"cell": a.cell, "items": sum(counts.values()), "by_rule": counts}))
    return 1 if counts else 0


if __name__ == "__main__":
    sys.exit(main())
