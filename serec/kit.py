"""Where the process kit lives. A missing kit is an error that says 'nokit'."""
import os
import re
from functools import lru_cache
from pathlib import Path


class NoKit(RuntimeError):
    pass


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    pdk = os.environ.get("PDK", "sky130A")
    if pdk != "sky130A":
        raise NoKit(f"nokit: PDK={pdk} is unknown to serec (only sky130A)")
    if not (root / "sky130A" / "libs.tech").is_dir():
        raise NoKit(f"nokit: no sky130A under PDK_ROOT={root}")
    return root


def tech_file(*parts: str) -> Path:
    p = pdk_root().joinpath("sky130A", *parts)
    if not p.exists():
        raise NoKit(f"nokit: {p} is missing")
    return p


def tool(name: str) -> str:
    """The path of a tool the sign-off runs (magic, netgen, openroad, ...); NoKit when it is not on PATH."""
    import shutil
    exe = shutil.which(name)
    if exe is None:
        raise NoKit(f"nokit: the {name} executable is not on PATH")
    return exe


FET_MODEL_FILES = re.compile(r"^continuous/(parameters_\w+|models_global|models_fet)\.spice$")
CORNER_FILE = re.compile(r"^corners/\w+\.spice$")
SPECIAL_FETS = re.compile(r"(^|/)sky130_fd_pr__special_[\w.]+\.spice$")


@lru_cache(maxsize=None)
def fet_models(corner_models: str) -> str:
    """The deck lines that load the kit's MOSFET models of a corner (tt, ss, ...): the .param lines
    and the continuous/ parameter, global and FET model files of the corner's section of
    libs.tech/combined/sky130.lib.spice, and the special FETs its corners/<corner>.spice names
    (sky130_fd_pr__special_nfet_01v8 and _pfet_01v8_hvt, in the kit's flip-flops), all by path.
    The section's other files (BJTs, diodes, resistors, capacitors, the legacy discrete models of
    other devices) define no device the netlists call, and loading them took about 7 s of each
    ngspice session's start (this: 0.1 s). NoKit without the kit; KeyError naming the corner if
    its section or its FET models are missing."""
    lib = tech_file("libs.tech", "combined", "sky130.lib.spice")
    text = lib.read_text()
    m = re.search(rf"^\.lib\s+{re.escape(corner_models)}\s*$(.*?)^\.endl", text, re.M | re.S)
    if not m:
        raise KeyError(f"{lib}: no .lib {corner_models} section")
    out = [f"* the {corner_models} MOSFET models of {lib} (serec.kit.fet_models)"]
    for line in m.group(1).splitlines():
        tok = line.split()
        name = tok[1].strip('"') if len(tok) > 1 else ""
        if tok[:1] == [".param"]:
            out.append(line.strip())
        elif tok[:1] == [".include"] and FET_MODEL_FILES.match(name):
            out.append(f".include {lib.parent / name}")
        elif tok[:1] == [".include"] and CORNER_FILE.match(name):
            corner_file = lib.parent / name
            for inc in corner_file.read_text().splitlines():
                t = inc.split()
                if t[:1] == [".include"] and SPECIAL_FETS.search(t[1].strip('"')):
                    out.append(f".include {(corner_file.parent / t[1].strip(chr(34))).resolve()}")
    if not any("models_fet" in ln for ln in out):
        raise KeyError(f"{lib}: the {corner_models} section includes no continuous/models_fet.spice")
    return "\n".join(out)
