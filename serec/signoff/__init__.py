"""Sign-off wrappers around the kit's tools."""
import re
import shutil
from pathlib import Path

# names the tools take unquoted on their command lines and in Tcl
CELL_NAME = re.compile(r"[A-Za-z0-9_$.\-]+")


def stage(inputs, workdir: Path, error: type, who: str, what: str) -> list[Path]:
    """Copy each (file, cell, name) of `inputs` to workdir/name, the tool's own folder, after
    checking every file exists and every cell name is one the tool takes; `error` names `who`
    and the missing `what`. Nothing is written when a check fails."""
    for src, cell, _ in inputs:
        if not Path(src).is_file():
            raise error(f"{who}: {what} not found: {src}")
        if not CELL_NAME.fullmatch(cell):
            raise error(f"{who}: unusable cell name {cell!r}")
    workdir.mkdir(parents=True, exist_ok=True)
    out = []
    for src, _, name in inputs:
        dst = workdir / name
        if Path(src).resolve() != dst:
            shutil.copyfile(src, dst)
        out.append(dst)
    return out
