"""serec datasheet: one A4 page per cell of the library (serec.views.datasheet), every figure on it
equal to the source it came from. The check reads the page back with poppler (pdfinfo: the page
count; pdftotext -bbox: every word and where it stands) and re-reads each source here, by its own
code: the Liberty files (lib/), the energy report (reports/energy.md), the cell's sign-off JSON
(from the session's one sign-off run, tests/conftest.py), the rule table. Each printed figure is
found at the place the generator printed it and compared with its source as printed (same
digits); a number on the page that no figure accounts for is an error too, and so is a figure the
sources hold that the page leaves out. Damaged copies: a changed figure in an input (the Liberty)
and in the output, two figures swapped, a two-page PDF, a missing pdftotext."""
import functools
import html
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from conftest import one_line_error, serec
from serec.cells import CENTRAL, LIBRARY, TOPOLOGIES, variant_of
from serec.rules import TABLE
from serec.sim.energy import PAIRS
from serec.views import datasheet as ds
from serec.views import libparse

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
ENERGY = ROOT / "reports" / "energy.md"
# a number as a reader sees one: digits not glued to a name (iecrl_nand2, P1, sky130 are names)
NUMBER = re.compile(r"(?<![\w.])[-\u2212+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w.])")
MV = ("worst_low", "lo")           # the page prints these sign-off levels in mV
PS = ("tphl", "tplh")              # and these delays in ps


def poppler(tool: str) -> str:
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is missing: the datasheet checks need poppler-utils (make setup installs it)")
    return path


def pages(pdf: Path) -> int:
    out = subprocess.run([poppler("pdfinfo"), str(pdf)], capture_output=True, text=True, check=True).stdout
    return int(re.search(r"^Pages:\s+(\d+)", out, re.M).group(1))


def words(pdf: Path) -> list[tuple[str, float, float, float, float]]:
    """(text, xMin, yMin, xMax, yMax) of every word, points from the page's top left."""
    out = subprocess.run([poppler("pdftotext"), "-bbox", str(pdf), "-"], capture_output=True, text=True,
                         check=True).stdout
    return [(html.unescape(m.group(5)), *map(float, m.group(1, 2, 3, 4)))
            for m in re.finditer(r'<word xMin="([\d.]+)" yMin="([\d.]+)" xMax="([\d.]+)" yMax="([\d.]+)">(.*?)</word>',
                                 out)]


@functools.cache
def depth_doc() -> dict:
    """lib/depth.yaml, parsed once a session: 165 kB of YAML take about 1.6 s of CPU to parse, and a
    cell's page prints 12 depth figures (2 corners, 6 frequencies); no test here changes the file."""
    return yaml.safe_load((LIB / "depth.yaml").read_text())


class Sources:
    """The sources of a cell's page, read here: value of a Number's source in the unit printed."""

    def __init__(self, cell: str, libs: dict, signoff: Path, energy: Path = ENERGY, table: Path = TABLE):
        self.cell = cell
        self.table = yaml.safe_load(Path(table).read_text())
        self.libs = {c: libparse.read(p) for c, p in libs.items()}
        self.so = json.loads(Path(signoff).read_text())
        self.energy = self._energy(Path(energy).read_text())

    @staticmethod
    def _energy(text: str) -> dict:
        """(corner, column) -> {MHz: fJ} of the report's toggle tables."""
        body = re.search(r"^## Energy per cycle, toggle.*?$(.*?)(?=^## )", text, re.M | re.S).group(1)
        out = {}
        for corner, tab in re.findall(r"^\*\*(\w+), [^*]+\*\*\s*\n\n((?:\|.*\n)+)", body, re.M):
            rows = [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in tab.strip().splitlines()]
            for row in rows[2:]:
                for col, v in zip(rows[0][1:], row[1:]):
                    out.setdefault((corner, col), {})[float(row[0])] = float(v)
        return out

    def _dig(self, data, path):
        for k in path:
            data = data[int(k)] if isinstance(data, list) else data[k]
        return data

    def value(self, source: tuple) -> float:
        kind, *key = source
        if kind == "table":
            return self._dig(self.table, key[0].split("."))
        if kind == "size":
            from serec.rules import load
            return load().sizes(key[0])[key[1]] / 1e3
        if kind == "signoff":
            v = self._dig(self.so, key)
            if isinstance(v, dict):          # a DRC tool's counts per rule
                return sum(v.values())
            return v * (1e3 if key[-1] in MV else 1e12 if key[-1] in PS else 1)
        if kind == "depth":
            corner, cell, mhz = key
            doc = depth_doc()
            return doc["cells"][cell][corner]["depth"][doc["freqs_mhz"].index(mhz)]
        if kind == "energy":
            corner, col, mhz = key
            return self.energy[(corner, col)][mhz]
        if kind == "energy_mhz":
            corner, col, mhz = key
            assert mhz in self.energy[(corner, col)], source
            return mhz
        if kind == "liberty":
            corner, cell, what, *rest = key
            lib = self.libs[corner]
            g = lib.group("cell", cell)
            if what == "area":
                return float(g.get("area"))
            if what == "capacitance":
                n, unit = lib.complex("capacitive_load_unit")
                return float(g.group("pin", rest[0]).get("capacitance")) * float(n) * {"pf": 1e3, "ff": 1}[unit.lower()]
            if what == "lag":
                return self.lag(corner, g, *rest)
        raise AssertionError(f"unknown source {source}")

    def lag(self, corner: str, g, pin: str, mhz: float) -> float | None:
        """cell_rise of the pin's rising_edge arc at the load and the clock transition of `mhz`,
        minus the ideal clock's crossing of char.arrival_pct of its peak, in ps; None for a full period."""
        arc = [t for t in g.group("pin", pin).groups("timing") if t.get("timing_type", "") == "rising_edge"][0]
        clock = self.table["clocking"][arc.get("related_pin")]
        T = 1000.0 / mhz                                                      # ns
        lo, hi = self.table["char"]["slew_pct"]
        tr = (hi - lo) / 100 * clock["rise"] * T
        cr = arc.group("cell_rise")
        i1 = [float(x) for x in cr.complex("index_1")[0].replace(",", " ").split()]
        lib = g.parent
        tmpl = lib.group("lu_table_template", cr.arg)
        i2 = [float(x) for x in tmpl.complex("index_2")[0].replace(",", " ").split()]
        rows = [[float(x) for x in row.replace(",", " ").split()] for row in cr.complex("values")]
        i = min(range(len(i1)), key=lambda k: abs(i1[k] - tr))
        j = i2.index(self.table["signoff"]["load_ff"] / 1000)
        assert math.isclose(i1[i], tr, rel_tol=1e-5), (i1, tr)
        if math.isclose(rows[i][j], T, rel_tol=1e-4):
            return None
        unit = {"1ns": 1e3, "1ps": 1.0}[lib.get("time_unit")]
        return (rows[i][j] - self.table["char"]["arrival_pct"] / 100 * clock["rise"] * T) * unit


def disagreements(pdf: Path, placed: list, src: Sources) -> list[str]:
    """Every printed figure not equal to its source, not where it was printed, and every number on
    the page no figure accounts for."""
    ws = words(pdf)
    errs, claimed = [], set()
    for p in placed:
        n = p.number
        at = [k for k, (t, x0, y0, x1, y1) in enumerate(ws) if x0 - 1 <= p.x <= x1 + 1 and y0 - 1 <= p.y <= y1 + 1]
        if len(at) != 1:
            errs.append(f"{n.label}: no single word at ({p.x:.0f}, {p.y:.0f}) pt (found {[ws[k][0] for k in at]})")
            continue
        claimed.add(at[0])
        want = src.value(n.source)
        want = "late" if want is None else format(want, n.fmt)
        if ws[at[0]][0].replace("\u2212", "-") != want:
            errs.append(f"{n.label}: the page prints {ws[at[0]][0]}, its source {n.source} holds {want}")
    errs += [f"{t!r} at ({x0:.0f}, {y0:.0f}) pt: a number no figure accounts for"
             for k, (t, x0, y0, x1, y1) in enumerate(ws) if k not in claimed and NUMBER.search(t)]
    return errs


def left_out(cell: str, placed: list, src: Sources) -> list[str]:
    """Figures the sources hold for the cell that the page does not print."""
    have = {p.number.source for p in placed}
    topo = TOPOLOGIES[cell]
    want = [("liberty", c, cell, "area") for c in list(src.libs)[:1]] + [("signoff", "sites")]
    for c, lib in src.libs.items():
        g = lib.group("cell", cell)
        want += [("liberty", c, cell, "capacitance", p.arg) for p in g.groups("pin") if p.has("capacitance")]
        if any(st.clock for st in topo.stages):
            for p in g.groups("pin"):
                if any(t.get("timing_type", "") == "rising_edge" for t in p.groups("timing")):
                    want += [("liberty", c, cell, "lag", p.arg, f) for f in src.table["char"]["freqs_mhz"]
                             if src.lag(c, g, p.arg, f) is not None]
            kit = PAIRS.get((variant_of(cell) or (cell,))[0])
            for col in [cell] + ([kit.replace("sky130_fd_sc_hd__", "")] if kit else []):
                want += [("energy", c, col, f) for f in src.energy[(c, col)]]
    for c, x in src.so.get("sim", {}).items():
        want += [("signoff", "sim", c, k) for k in ("worst_high", "worst_low", "worst_stored", "hi", "lo",
                                                    "vm", "tplh", "tphl") if k in x]
    out = [f"{cell}: {w} is not on the page" for w in want if w not in have]
    sizes = sum(1 for p in placed if p.number.source[0] == "size")
    if sizes != 2 * len(topo.devices):
        out.append(f"{cell}: {sizes} device sizes printed for {len(topo.devices)} devices (W and L each)")
    return out


def libs_in(folder: Path, rules) -> dict:
    return {c: folder / rules.corner(c)["liberty"] for c in rules.data["corners"]}


@pytest.fixture(scope="module")
def signed_cell(request):
    """cell -> (its sign-off JSON, its GDS) from the session's sign-off run that holds it."""
    def get(cell):
        if cell in CENTRAL:
            res = request.getfixturevalue("signed_central")[cell]
            return res["json"], res["gds"]
        res = request.getfixturevalue("signed_more")[cell]
        return Path(res["gds"]).parent.parent / "signoff" / f"{cell}.json", res["gds"]
    return get


def sheet(cell, rules, signed_cell, out: Path, lib: Path = LIB):
    so, gds = signed_cell(cell)
    return ds.write(ds.Inputs(cell, libs_in(lib, rules), so, ENERGY, gds), rules, out), so


def _write(args):
    """One cell's page, in a worker process: (pdf, placed)."""
    cell, libs, so, gds, out = args
    from serec.rules import load
    return ds.write(ds.Inputs(cell, libs, so, ENERGY, gds), load(TABLE), out)


@pytest.fixture(scope="module")
def sheets(rules, signed_cell, tmp_path_factory):
    """Every cell's page written once (as `sheet` writes it), the cells in parallel, one worker a
    core: cell -> ((pdf, placed), its sign-off JSON, the folder it was written to)."""
    from concurrent.futures import ProcessPoolExecutor
    import os
    base = tmp_path_factory.mktemp("sheets")
    jobs = {c: (c, libs_in(LIB, rules), *signed_cell(c), base / c) for c in LIBRARY}
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        futs = {c: ex.submit(_write, a) for c, a in jobs.items()}
        return {c: (f.result(), jobs[c][2], jobs[c][4]) for c, f in futs.items()}


@pytest.mark.parametrize("cell", LIBRARY)
def test_datasheet_is_one_page_and_every_figure_is_its_source(cell, rules, sheets):
    (pdf, placed), so, out = sheets[cell]
    assert pdf == out / f"{cell}.pdf"
    assert pages(pdf) == 1
    src = Sources(cell, libs_in(LIB, rules), so)
    assert disagreements(pdf, placed, src) == []
    assert left_out(cell, placed, src) == []


def test_a_changed_figure_in_the_liberty_is_caught(rules, signed_cell, tmp_path):
    """iecrl_buf's A capacitance changed in the tt Liberty the page is made from: the page
    disagrees with the committed file."""
    lib = tmp_path / "lib"
    lib.mkdir()
    for c, p in libs_in(LIB, rules).items():
        text = p.read_text()
        if c == "tt":
            cell = text.index("cell (iecrl_buf)")
            m = re.compile(r"pin \(A\) \{\s*direction : input;\s*capacitance : ([\d.e-]+);").search(text, cell)
            text = text[:m.start(1)] + format(float(m.group(1)) * 1.1, ".6g") + text[m.end(1):]
        (lib / p.name).write_text(text)
    (pdf, placed), so = sheet("iecrl_buf", rules, signed_cell, tmp_path / "out", lib)
    errs = disagreements(pdf, placed, Sources("iecrl_buf", libs_in(LIB, rules), so))
    assert len(errs) == 1 and errs[0].startswith("C(A) tt: the page prints"), errs


def test_a_changed_figure_on_the_page_is_caught(rules, signed_cell, tmp_path, monkeypatch):
    """One energy figure printed 1 % off (iecrl_nand2, tt, 20 MHz): the page disagrees with the report."""
    gather = ds.gather

    def damaged(inp, r):
        sh = gather(inp, r)
        n = next(n for n in sh.numbers if n.source == ("energy", "tt", "iecrl_nand2", 20.0))
        object.__setattr__(n, "value", n.value * 1.01)
        return sh
    monkeypatch.setattr(ds, "gather", damaged)
    (pdf, placed), so = sheet("iecrl_nand2", rules, signed_cell, tmp_path)
    errs = disagreements(pdf, placed, Sources("iecrl_nand2", libs_in(LIB, rules), so))
    assert len(errs) == 1 and errs[0].startswith("energy iecrl_nand2 tt 20 MHz: the page prints"), errs


def test_two_figures_swapped_and_a_stray_number_are_caught(rules, signed_cell, tmp_path, monkeypatch):
    """A's and PC's tt capacitances printed in each other's place, and a number printed with no source."""
    render = ds.render

    def damaged(sh, inp, r, pdf, work):
        a, b = (next(n for n in sh.numbers if n.label == f"C({p}) tt") for p in ("A", "PC"))
        va, vb = a.value, b.value
        object.__setattr__(a, "value", vb)
        object.__setattr__(b, "value", va)
        sh.function += " 42.5"
        return render(sh, inp, r, pdf, work)
    monkeypatch.setattr(ds, "render", damaged)
    (pdf, placed), so = sheet("iecrl_xor2", rules, signed_cell, tmp_path)
    errs = disagreements(pdf, placed, Sources("iecrl_xor2", libs_in(LIB, rules), so))
    assert len(errs) == 3, errs
    assert errs[0].startswith("C(A) tt: the page prints") and errs[1].startswith("C(PC) tt: the page prints"), errs
    assert errs[2].startswith("'42.5' at") and errs[2].endswith("a number no figure accounts for"), errs


def test_a_two_page_pdf_is_caught(rules, signed_cell, tmp_path):
    (pdf, _), _ = sheet("iecrl_buf", rules, signed_cell, tmp_path)
    two = tmp_path / "two.pdf"
    subprocess.run([poppler("pdfunite"), str(pdf), str(pdf), str(two)], check=True)
    assert pages(pdf) == 1 and pages(two) == 2


def test_a_missing_pdftotext_says_so(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="pdftotext is missing: .*poppler-utils"):
        words(tmp_path / "any.pdf")


def test_datasheet_command(rules, signed_cell, tmp_path):
    """`serec datasheet` writes OUT/CELL.pdf from the sign-off folder; a missing input is one line."""
    so, gds = signed_cell("iecrl_buf")
    p = serec("datasheet", "iecrl_buf", "--out", tmp_path / "ds", "--signoff", so.parent, "--gds", gds, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    assert pages(tmp_path / "ds" / "iecrl_buf.pdf") == 1
    one_line_error(serec("datasheet", "iecrl_buf", "--out", tmp_path / "x", "--signoff", tmp_path, cwd=ROOT),
                   "no sign-off JSON for iecrl_buf", str(tmp_path / "iecrl_buf.json"))
    one_line_error(serec("datasheet", "iecrl_buf", "--out", tmp_path / "x", "--signoff", so.parent,
                         "--lib", tmp_path, cwd=ROOT), "no Liberty file", "serec_tt_025C_1v80.lib")
    one_line_error(serec("datasheet", "iecrl_buf", "--out", tmp_path / "x", "--signoff", so.parent,
                         "--energy", tmp_path / "none.md", cwd=ROOT), "no energy report", "none.md")
    one_line_error(serec("datasheet", "iecrl_buf", "--out", tmp_path / "x", "--signoff", so.parent,
                         "--gds", tmp_path / "none.gds", cwd=ROOT), "no GDS for iecrl_buf", "none.gds")
    assert not (tmp_path / "x").exists() or not list((tmp_path / "x").iterdir())
