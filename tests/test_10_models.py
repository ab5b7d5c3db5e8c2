"""serec.kit.fet_models: the corner's MOSFET models alone give every device serec's and the kit's
cells call the same currents as the whole section of the kit's combined sky130.lib.spice, at each
sign-off corner; a loader of the wrong corner, or one without the special FETs, is caught."""
import os
import re
import subprocess

import pytest

from serec import kit

# every device the extracted netlists call (serec's cells; the kit's cells of the energy report and
# the block's kit version), at its sizes in the library, with a few gate levels
DEVICES = [("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1), ("sky130_fd_pr__pfet_01v8", 0.84, 0.18, -1),
           ("sky130_fd_pr__pfet_01v8_hvt", 1.47, 0.15, -1), ("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15, 1),
           ("sky130_fd_pr__special_pfet_01v8_hvt", 0.42, 0.15, -1)]
GATES = (0.5, 0.9, 1.8)
TOL = 1e-6           # relative: the same model evaluated twice agrees to the printed digits


def _deck(models: str) -> str:
    lines = ["* fet_models against the whole section", models, ".option num_threads=1", "Vd d 0 1.8"]
    for i, (dev, w, l, sign) in enumerate(DEVICES):
        for j, vg in enumerate(GATES):
            # an nfet from d to 0, gated up from 0; a pfet from d to 0, gated down from d
            gate = f"{vg}" if sign > 0 else f"{1.8 - vg}"
            body = "0" if sign > 0 else "d"
            lines += [f"Vg{i}_{j} g{i}_{j} 0 {gate}", f"Vs{i}_{j} d{i}_{j} d 0",
                      f"X{i}_{j} d{i}_{j} g{i}_{j} 0 {body} {dev} w={w} l={l}"]
    probes = " ".join(f"i(Vs{i}_{j})" for i in range(len(DEVICES)) for j in range(len(GATES)))
    return "\n".join(lines + [".control", "set numdgt=12", "op", f"print {probes}", ".endc", ".end", ""])


def _currents(models: str, out) -> list[float]:
    out.mkdir(parents=True, exist_ok=True)
    sp = out / "m.sp"
    sp.write_text(_deck(models))
    p = subprocess.run(["ngspice", "-b", str(sp)], cwd=out, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert p.returncode == 0 and not re.search(r"\berror\b", p.stdout + p.stderr, re.I), (p.stdout + p.stderr)[-2000:]
    got = [float(v) for v in re.findall(r"^i\(vs\d+_\d+\)\s*=\s*(\S+)", p.stdout, re.M | re.I)]
    assert len(got) == len(DEVICES) * len(GATES), p.stdout[-2000:]
    return got


def _differ(a: list[float], b: list[float]) -> bool:
    return any(abs(x - y) > TOL * max(abs(x), abs(y)) for x, y in zip(a, b))


@pytest.fixture(scope="module")
def whole(tmp_path_factory):
    lib = kit.tech_file("libs.tech", "combined", "sky130.lib.spice")
    out = tmp_path_factory.mktemp("whole")
    return {c: _currents(f".lib {lib} {c}", out / c) for c in ("tt", "ss")}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fet_models_equal_the_whole_section(whole, corner, tmp_path):
    got = _currents(kit.fet_models(corner), tmp_path)
    assert all(abs(x) > 1e-12 for x in got), got         # every device conducts: a real comparison
    assert not _differ(got, whole[corner])


def test_the_other_corner_is_caught(whole, tmp_path):
    assert _differ(_currents(kit.fet_models("tt"), tmp_path), whole["ss"])


def test_a_loader_without_the_special_fets_is_caught(tmp_path):
    bare = "\n".join(ln for ln in kit.fet_models("tt").splitlines() if "special" not in ln)
    with pytest.raises(AssertionError):
        _currents(bare, tmp_path)
