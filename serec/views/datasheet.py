"""`serec datasheet CELL`: a one-page PDF per cell (A4 portrait, matplotlib).

The page holds the cell's function and pins, a picture of its drawn GDS (KLayout's Python), its
topology with the device sizes, its sites and area, its pin capacitances, its own lag per
frequency, its energy per cycle beside its kit cell, its worst levels and its sign-off verdicts.
Every figure printed is a `Number`: its value, its format and the source it came from
(`Number.source`, one of SOURCES), so a check can re-read each source and compare each printed
figure on its own. Where a part does not apply (a tap has no devices, a CMOS cell no power-clock
lag), the page says so.
"""
from __future__ import annotations

import json
import math
import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import TOPOLOGIES, variant_of
from ..cells.netlist import MODELS
from ..rules import Rules
from . import libparse

# What a Number's source names; the key after the kind, and the unit printed.
SOURCES = {
    "liberty": "(corner, cell, 'area') um2 | (corner, cell, 'capacitance', pin) fF | "
               "(corner, cell, 'lag', pin, mhz) ps: the rising_edge arc's cell_rise at the load "
               "signoff.load_ff and the clock transition of mhz, minus the ideal clock's crossing of char.arrival_pct of its peak",
    "energy": "(corner, column, mhz): the toggle table of the energy report, fJ",
    "energy_mhz": "(corner, column, mhz): a row of that table, its MHz",
    "signoff": "path of keys into CELL.json: as written, V in V, except worst_low/lo in mV, tphl/tplh in ps; "
               "a dict of counts (DRC) is their sum",
    "table": "dotted path into the rule table (a list index is a number)",
    "size": "(cell, key): the cell's device size, rule table, um",
}
UNITS_MV = ("worst_low", "lo")           # printed in mV
UNITS_PS = ("tphl", "tplh")              # printed in ps
ENERGY_SECTION = "## Energy per cycle, toggle"
KIT_PREFIX = "sky130_fd_sc_hd__"
NUMBER = re.compile(r"(?<![\w.])[-\u2212+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w.])")

PAGE = (8.27, 11.69)        # A4 portrait, inches
PT = 72.0
FONT = 6.5
LINE = 9.0                  # points between table rows
MARGIN = 34.0
# layers of the picture: the rule table's name, colour, KLayout dither pattern (1 hollow, 0 solid)
PICTURE = (("nwell", "#8a8a8a", 1), ("hvtp", "#d08a00", 1), ("diff", "#22aa44", 10), ("tap", "#117755", 10),
           ("poly", "#dd2222", 11), ("li1", "#3366ff", 9), ("licon1", "#111111", 0), ("met1", "#9944cc", 13),
           ("mcon", "#552277", 0))
LABEL_LAYERS = ("li1.label", "met1.label")      # VPB/VNB's labels sit on the rails' and tracks'; left out


class DatasheetError(RuntimeError):
    """A missing or unusable input; str() is the one line to print."""


@dataclass(frozen=True)
class Number:
    """A printed figure: format(value, fmt) is what the page shows."""
    label: str
    value: float
    fmt: str
    source: tuple

    @property
    def text(self) -> str:
        return format(self.value, self.fmt)


@dataclass
class Placed:
    """A Number where the page printed it: the centre of its text, points from the top left."""
    number: Number
    x: float
    y: float


@dataclass
class Inputs:
    cell: str
    libs: dict                  # corner -> Path of its Liberty file
    signoff: Path               # CELL.json
    energy: Path                # reports/energy.md
    gds: Path | None = None     # None: draw the cell afresh
    depth: Path | None = None   # the depth data (None: lib/depth.yaml)


# ---- reading the sources ------------------------------------------------------------------------
def _need(path: Path, what: str) -> Path:
    if not Path(path).is_file():
        raise DatasheetError(f"no {what}: {path}")
    return Path(path)


def read_liberty(path: Path, cell: str):
    """(library group, cell group); DatasheetError if the file or the cell is missing."""
    try:
        lib = libparse.read(_need(path, "Liberty file"))
    except libparse.LibertyError as e:
        raise DatasheetError(str(e)) from None
    cells = lib.groups("cell", cell)
    if not cells:
        raise DatasheetError(f"{path}: no cell {cell} (characterize it: serec char)")
    return lib, cells[0]


def cap_scale_ff(lib) -> float:
    """fF per the library's capacitance unit: capacitive_load_unit (1, pf) -> 1000."""
    n, unit = lib.complex("capacitive_load_unit")
    return float(n) * {"ff": 1.0, "pf": 1e3}[unit.lower()]


def time_scale_ps(lib) -> float:
    """ps per the library's time unit ('1ns' -> 1000)."""
    m = re.fullmatch(r"\s*([\d.]+)\s*(ps|ns)\s*", lib.get("time_unit"))
    return float(m.group(1)) * {"ps": 1.0, "ns": 1e3}[m.group(2)]


def energy_tables(path: Path) -> dict[tuple[str, str], dict[float, float]]:
    """The energy report's toggle tables: (corner, column) -> {MHz: fJ}."""
    text = _need(path, "energy report").read_text()
    if ENERGY_SECTION not in text:
        raise DatasheetError(f"{path}: no section '{ENERGY_SECTION}'")
    section = text.split(ENERGY_SECTION, 1)[1].split("\n## ", 1)[0]
    out: dict = {}
    corner, header = None, None
    for line in section.splitlines():
        m = re.fullmatch(r"\*\*(\w+), [^*]+\*\*", line.strip())
        if m:
            corner, header = m.group(1), None
            continue
        if not line.startswith("|") or corner is None:
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if set(cells[0]) <= set("-"):
            continue
        mhz = float(cells[0])
        for col, v in zip(header[1:], cells[1:]):
            out.setdefault((corner, col), {})[mhz] = float(v)
    return out


def kit_column(cell: str) -> str | None:
    """The energy report's column of the kit cell of the same function (None: no kit cell)."""
    from ..sim.energy import PAIRS
    base = (variant_of(cell) or (cell,))[0]
    kit = PAIRS.get(base)
    return kit[len(KIT_PREFIX):] if kit and kit.startswith(KIT_PREFIX) else kit


def clock_arcs(cell_group) -> list[tuple[str, str]]:
    """(output pin, clock) of every rising_edge arc of the cell (I-ECRL outputs), in file order."""
    arcs = []
    for p in cell_group.groups("pin"):
        for t in p.groups("timing"):
            if t.get("timing_type", "") == "rising_edge":
                arcs.append((p.arg, t.get("related_pin")))
    return arcs


def lag_ns(r: Rules, corner: str, cell_group, pin: str, mhz: float) -> float | None:
    """The cell's own lag at `mhz` and the sign-off load, in the library's time unit: the
    rising_edge cell_rise at the clock's transition for that frequency minus the ideal clock's
    crossing of char.arrival_pct of its peak after its ramp starts (the library's rising threshold).
    None where the Liberty writes a full period
    (the output does not arrive before its read)."""
    arc = next(t for t in cell_group.group("pin", pin).groups("timing") if t.get("timing_type", "") == "rising_edge")
    clock = r.clock(arc.get("related_pin"))
    T = 1e3 / mhz                                   # ns
    lo, hi = r.char("slew_pct")
    tab = libparse.table(arc.group("cell_rise"))
    rise = tab.at((hi - lo) / 100 * clock["rise"] * T, r.signoff("load_ff") / 1e3)
    if math.isclose(rise, T, rel_tol=1e-4):
        return None
    return rise - r.char("arrival_pct") / 100 * clock["rise"] * T


def read_signoff(path: Path, cell: str) -> dict:
    p = _need(path, f"sign-off JSON for {cell} (serec signoff {cell} --out DIR writes DIR/{cell}.json)")
    try:
        s = json.loads(p.read_text())
    except ValueError as e:
        raise DatasheetError(f"{p}: not JSON ({e})") from None
    if s.get("cell") != cell:
        raise DatasheetError(f"{p}: the sign-off of {s.get('cell')!r}, not {cell}")
    return s


def verdicts(s: dict) -> list[tuple[str, bool]]:
    """Each sign-off step's verdict from CELL.json, as serec.signoff.report judges them."""
    from ..signoff.flow import drc_clean
    v = [("DRC", drc_clean(s["drc"])), ("LVS", bool(s["lvs"]["ok"])),
         ("LEF equals the committed one", bool(s["lef_equals_committed"])),
         ("no equal kit cell (XOR)", not s["equal_kit_cells"])]
    if "pins" in s:
        v.append(("pin access", not s["pins_rejected"]))
    if "sim" in s:
        v.append(("simulation", not any(x["failures"] for x in s["sim"].values())))
    return v


# ---- the page's content -------------------------------------------------------------------------
@dataclass
class Sheet:
    cell: str
    title: str
    function: str
    blocks: dict = field(default_factory=dict)      # name -> list of rows / text, see gather()
    numbers: list = field(default_factory=list)

    def num(self, label: str, value: float, fmt: str, *source) -> Number:
        n = Number(label, value, fmt, tuple(source))
        self.numbers.append(n)
        return n


def function_text(cell: str) -> str:
    topo = TOPOLOGIES[cell]
    if not topo.devices:
        return ("ties the n-well to VPWR and the substrate to VGND; PC and PC2 pass through" if cell == "tap"
                else "no devices: the row's rails, power-clock tracks, n-well and implants (a spacer)")
    if cell == "tie":
        return "HI constant high, LO constant low (static CMOS on VPWR/VGND)"
    parts = []
    for y, e in topo.logic.items():
        if any(st.clock for st in topo.stages):
            parts.append(f"{y} = {e}, {y}B = {_not(e)}")
            if topo.sequential:
                parts[-1] += (f" of the previous {topo.stages[0].clock} cycle (stages on "
                              + ", then ".join(st.clock for st in topo.stages) + ")")
        else:
            parts.append(f"{y} = {e} (static CMOS on VPWR/VGND)")
    return "; ".join(parts)


def _not(e: str) -> str:
    """The complement of a Verilog expression, without a double negation."""
    if re.fullmatch(r"!\w+", e):
        return e[1:]
    if e.startswith("!(") and e.endswith(")") and _closes(e, 1) == len(e) - 1:
        return e[2:-1]
    return f"!{e}" if re.fullmatch(r"\w+", e) else f"!({e})"


def _closes(e: str, i: int) -> int:
    """Index of the parenthesis that closes the one at e[i]."""
    depth = 0
    for k in range(i, len(e)):
        depth += {"(": 1, ")": -1}.get(e[k], 0)
        if depth == 0:
            return k
    return -1


def _expr(e) -> str:
    if isinstance(e, str):
        return e
    op, *parts = e
    return ("series(" if op == "S" else "parallel(") + ", ".join(_expr(p) for p in parts) + ")"


def pin_role(topo, p: str) -> str:
    if p in topo.inputs:
        return f"input, complement of {p[:-1]}" if p not in topo.true_inputs else "input"
    if p in topo.outputs:
        if any(st.clock for st in topo.stages):
            y = p[:-1] if p.endswith("B") and p[:-1] in topo.outputs else p
            e = topo.logic.get(y, topo.stage_of(p).logic.get(y, ""))
            return f"output, {e}" if y == p else f"output, {_not(e)}"
        return "output, " + (topo.logic.get(p) or {"HI": "constant high", "LO": "constant low"}.get(p, ""))
    if p in topo.clocks:
        used = any(st.clock == p for st in topo.stages)
        return "power clock" + ("" if used else ", passes through")
    return {"VPWR": "power rail", "VGND": "ground rail", "VPB": "n-well body", "VNB": "substrate body"}.get(p, "")


def gather(inp: Inputs, r: Rules) -> Sheet:
    """Every block of the page from the sources; DatasheetError names a missing one."""
    cell = inp.cell
    if cell not in TOPOLOGIES:
        raise DatasheetError(f"unknown cell {cell!r}")
    topo = TOPOLOGIES[cell]
    iecrl = any(st.clock for st in topo.stages)
    corners = list(r.data["corners"])
    libs = {c: read_liberty(inp.libs[c], cell) for c in corners}
    so = read_signoff(inp.signoff, cell)
    energy = energy_tables(inp.energy)
    sh = Sheet(cell, cell, function_text(cell))
    b = sh.blocks

    # pins: role, capacitance per corner (Liberty), met1 access points (sign-off)
    rows = []
    for p in topo.ports:
        row = [p, pin_role(topo, p)]
        for c in corners:
            lib, g = libs[c]
            pins = g.groups("pin", p)
            row.append(sh.num(f"C({p}) {c}", float(pins[0].get("capacitance")) * cap_scale_ff(lib), ".2f",
                              "liberty", c, cell, "capacitance", p)
                       if pins and pins[0].has("capacitance") else "-")
        acc = so.get("pins", {})
        row.append(sh.num(f"access points of {p}", acc[p], "d", "signoff", "pins", p) if p in acc else "-")
        rows.append(row)
    b["pins"] = rows

    # sites and area
    c0 = corners[0]
    b["size"] = [
        [sh.num("sites", so["sites"], "d", "signoff", "sites"), f"sites of {r.tv('site.name')},",
         sh.num("site width", r.tv("site.width"), "g", "table", "template.site.width"), "um wide"],
        ["width", sh.num("width", so["width_um"], "g", "signoff", "width_um"), "um, height",
         sh.num("height", r.tv("row_height"), "g", "table", "template.row_height"), "um"],
        ["area", sh.num("area", float(libs[c0][1].get("area")), ".2f", "liberty", c0, cell, "area"),
         "um\u00b2 (Liberty)"],
    ]

    # topology and device sizes
    sizes = r.sizes(cell) if topo.devices else {}
    devs = []
    for st in topo.stages:
        for d in st.devices:
            devs.append([d.name, MODELS[d.kind].replace("sky130_fd_pr__", ""), d.d, d.g, d.s,
                         sh.num(f"W of {d.name}", sizes[d.w] / 1e3, ".2f", "size", cell, d.w),
                         sh.num(f"L of {d.name}", sizes[d.l] / 1e3, ".2f", "size", cell, d.l)])
    b["devices"] = devs
    lines = []
    for st in topo.stages:
        if st.clock:
            lat = [d for d in st.pmos]
            lines.append(f"I-ECRL stage on {st.clock}: latch {'/'.join(d.name for d in lat)} "
                         f"({MODELS[lat[0].kind].replace('sky130_fd_pr__', '')}, cross-coupled, sources on {st.clock})"
                         + ("; cross-coupled NMOS pair to VGND" if any(d.name.endswith('_x') for d in st.nmos) else ""))
            lines += [f"  pull-down of {o}: {_expr(e)}" for o, e in st.pull.items()]
        else:
            lines += [f"static CMOS: {o} " + " and ".join(f"pulled {how} by {_expr(net[o])}"
                                                      for how, net in (("down", st.pull), ("up", st.up)) if o in net)
                      for o in st.outputs]
    v = variant_of(cell)
    if v and (v[1], v[2]) != (1, "svt"):
        lines.append(f"variant of {v[0]}: drive X{v[1]}" +
                     {"svt": "", "hvt": ", P1/P2 on pfet_01v8_hvt under hvtp", "ll": ", P1/P2 at the long L"}[v[2]])
    b["topology"] = lines or ["no devices"]

    # the cell's own lag at the sign-off load, per frequency (I-ECRL cells)
    arcs = clock_arcs(libs[c0][1])
    if iecrl and arcs:
        cols = [(c, p) for c in corners for p, _ in arcs]
        b["lag_cols"] = cols
        b["lag_clock"] = sorted({k for _, k in arcs})
        rows = []
        for i, f in enumerate(r.char("freqs_mhz")):
            row = [sh.num(f"{f} MHz", f, "g", "table", f"char.freqs_mhz.{i}")]
            for c, p in cols:
                lib, g = libs[c]
                lag = lag_ns(r, c, g, p, f)
                row.append("late" if lag is None else
                           sh.num(f"lag of {p} {c} {f} MHz", lag * time_scale_ps(lib), ".1f", "liberty", c, cell, "lag", p, f))
            rows.append(row)
        b["lag"] = rows
        # a gate's depth on one ramp per frequency (lib/depth.yaml): the most gates of its kind
        # after an input iecrl_buf that read right
        b["depth"] = None
        if not topo.sequential:
            from . import depth as depthmod
            try:
                dep = depthmod.load_data(r, inp.depth)
                b["depth"] = {"freqs": [sh.num(f"{f:g} MHz (depth)", f, "g", "table", f"char.freqs_mhz.{i}")
                                        for i, f in enumerate(r.char("freqs_mhz"))],
                              "rows": [[c] + [sh.num(f"depth {c} {f:g} MHz", n, "d", "depth", c, cell, f)
                                              for f, n in zip(dep["freqs_mhz"], depthmod.depths(dep, cell, c))]
                                       for c in corners]}
            except depthmod.DepthDataError as e:
                raise DatasheetError(str(e)) from None
    elif iecrl:
        raise DatasheetError(f"{inp.libs[c0]}: {cell} has no rising_edge arc")
    else:
        b["lag"] = None

    # energy per cycle against frequency, beside the kit cell
    if iecrl:
        kit = kit_column(cell)
        series = [(cell, c) for c in corners] + ([(kit, c) for c in corners] if kit else [])
        for col, c in series:
            if (c, col) not in energy:
                raise DatasheetError(f"{inp.energy}: no toggle figures of {col} at {c}")
        freqs = sorted(energy[(corners[0], cell)])
        rows = []
        for f in freqs:
            row = [sh.num(f"{f:g} MHz (energy)", f, "g", "energy_mhz", corners[0], cell, f)]
            for col, c in series:
                tab = energy[(c, col)]
                row.append(sh.num(f"energy {col} {c} {f:g} MHz", tab[f], "g", "energy", c, col, f) if f in tab else "-")
            rows.append(row)
        b["energy"] = {"series": series, "rows": rows, "kit": kit}
    else:
        b["energy"] = None

    # worst levels at each corner, and the verdicts
    lv = []
    for c in corners:
        x = so.get("sim", {}).get(c)
        if x is None:
            continue
        label = [c, sh.num(f"{c} temperature", r.corner(c)["temp"], "g", "table", f"corners.{c}.temp")]
        if "worst_high" in x:
            row = label + [sh.num(f"worst high {c}", x["worst_high"], ".3f", "signoff", "sim", c, "worst_high"),
                           sh.num(f"worst low {c}", x["worst_low"] * 1e3, ".2f", "signoff", "sim", c, "worst_low"),
                           sh.num(f"worst stored {c}", x["worst_stored"], ".3f", "signoff", "sim", c, "worst_stored")
                           if "worst_stored" in x else "-",
                           sh.num(f"vectors {c}", x["vectors"], "d", "signoff", "sim", c, "vectors")]
        elif "hi" in x:
            row = label + [sh.num(f"HI {c}", x["hi"], ".3f", "signoff", "sim", c, "hi"),
                           sh.num(f"LO {c}", x["lo"] * 1e3, ".2f", "signoff", "sim", c, "lo")]
        else:
            row = label + [sh.num(f"switching point {c}", x["vm"], ".3f", "signoff", "sim", c, "vm"),
                           sh.num(f"tplh {c}", x["tplh"] * 1e12, ".1f", "signoff", "sim", c, "tplh"),
                           sh.num(f"tphl {c}", x["tphl"] * 1e12, ".1f", "signoff", "sim", c, "tphl")]
        lv.append(row)
    kind = ("iecrl" if iecrl else "tie" if cell == "tie" else "inv") if lv else None
    b["levels"] = {"kind": kind, "rows": lv}
    if kind == "tie":
        b["levels"]["load"] = sh.num("tie load", so["sim"][c0]["load_ua"], "g", "signoff", "sim", c0, "load_ua")
    if kind == "inv":
        b["levels"]["load"] = sh.num("inverter load", so["sim"][c0]["load_ff"], "g", "signoff", "sim", c0, "load_ff")
        b["levels"]["ramp"] = sh.num("inverter ramp", so["sim"][c0]["ramp_ps"], "g", "signoff", "sim", c0, "ramp_ps")
    drc = [[lay, sh.num(f"Magic DRC {lay}", sum(so["drc"][lay]["magic"].values()), "d", "signoff", "drc", lay, "magic"),
            sh.num(f"KLayout DRC {lay}", sum(so["drc"][lay]["klayout"].values()), "d", "signoff", "drc", lay, "klayout")]
           for lay in ("row", "array")]
    b["signoff"] = {"verdicts": verdicts(so), "drc": drc, "lvs": so["lvs"]["final"],
                    "property_errors": sh.num("LVS property errors", so["lvs"]["property_errors"], "d",
                                              "signoff", "lvs", "property_errors")}
    if b["lag"] is not None:
        b["constants"] = {"load": sh.num("sign-off load", r.signoff("load_ff"), "g", "table", "signoff.load_ff"),
                          "arrival": sh.num("arrival level", r.char("arrival_pct"), "g", "table", "char.arrival_pct"),
                          "peak": sh.num("clock peak", r.corner(c0)["pc_peak"], ".2f", "table", f"corners.{c0}.pc_peak")}
    return sh


# ---- the picture --------------------------------------------------------------------------------
def render_gds(gds: Path, cell: str, r: Rules, png: Path, px_per_um: float) -> tuple:
    """The cell's layers drawn by KLayout into `png`; (box (x0, y0, x1, y1) in um, labels
    [(text, x, y)], the PICTURE layers it has)."""
    import klayout.db as kdb
    import klayout.lay as klay
    d = _drawn(gds, cell, r)
    ly = kdb.Layout()
    ly.read(str(d.gds))
    top = ly.cell(cell)
    box = (0.0, 0.0, d.width / 1e3, d.height / 1e3)
    labels = {}
    for name in LABEL_LAYERS:
        li = ly.find_layer(*r.layer(name))
        if li is None:
            continue
        for it in top.begin_shapes_rec(li):
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                labels.setdefault(t.string, (t.x * ly.dbu, t.y * ly.dbu))
    present = [p for p in PICTURE if (li := ly.find_layer(*r.layer(p[0]))) is not None and not top.bbox_per_layer(li).empty()]
    lv = klay.LayoutView()
    for k, v in {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "false"}.items():
        lv.set_config(k, v)
    lv.load_layout(str(d.gds), True)
    lv.clear_layers()
    for name, colour, dither in present:
        p = klay.LayerPropertiesNode()
        lay_, dt = r.layer(name)
        p.source = f"{lay_}/{dt}@1"
        p.fill_color = p.frame_color = int(colour[1:], 16)
        p.dither_pattern = dither
        p.name = name
        lv.insert_layer(lv.end_layers(), p)
    lv.max_hier()
    w, h = box[2] - box[0], box[3] - box[1]
    lv.save_image_with_options(str(png), max(1, round(w * px_per_um)), max(1, round(h * px_per_um)), 0, 0, 0,
                               kdb.DBox(*box), False)
    return box, [(t, x, y) for t, (x, y) in sorted(labels.items())], present


def _drawn(gds: Path, cell: str, r: Rules):
    from ..signoff import flow
    try:
        return flow.from_gds(Path(gds), cell, r)
    except flow.SignoffInputError as e:
        raise DatasheetError(str(e)) from None


# ---- the page -----------------------------------------------------------------------------------
class Page:
    """Text in points from the page's top left; Numbers remembered with their text artists."""

    def __init__(self):
        import matplotlib
        matplotlib.use("pdf")
        import matplotlib.pyplot as plt
        plt.rcParams.update({"pdf.fonttype": 42, "font.size": FONT, "axes.unicode_minus": False,
                             "font.family": "DejaVu Sans"})
        self.plt = plt
        self.fig = plt.figure(figsize=PAGE, dpi=PT)
        self.W, self.H = PAGE[0] * PT, PAGE[1] * PT
        self.artists: list = []       # (Number, Text)

    def text(self, x, y, s, ha="left", size=FONT, weight="normal", color="black", **kw):
        t = self.fig.text(x / self.W, 1 - y / self.H, s.text if isinstance(s, Number) else str(s), ha=ha,
                          va="baseline", fontsize=size, fontweight=weight, color=color, **kw)
        if isinstance(s, Number):
            self.artists.append((s, t))
        return t

    def line(self, x, y, parts, **kw) -> float:
        """Words and Numbers one after another from x, a space apart; the next line's y."""
        for part in parts:
            t = self.text(x, y, part, **kw)
            x = t.get_window_extent().x1 * PT / self.fig.dpi + 2.2
        return y + LINE

    def heading(self, x, y, s) -> float:
        self.text(x, y, s, size=FONT + 1.5, weight="bold")
        return y + LINE + 2

    def table(self, x, y, cols, rows, header=True) -> float:
        """cols: (title, right edge offset or left offset, align); rows of str or Number."""
        if header:
            for title, off, ha in cols:
                self.text(x + off, y, title, ha=ha, weight="bold")
            y += LINE
        for row in rows:
            for (title, off, ha), v in zip(cols, row):
                self.text(x + off, y, v, ha=ha)
            y += LINE
        return y

    def axes(self, x, y, w, h):
        return self.fig.add_axes([x / self.W, 1 - (y + h) / self.H, w / self.W, h / self.H])

    def placed(self) -> list[Placed]:
        """Where every Number was printed (centre of its text), after drawing."""
        self.fig.canvas.draw()
        out = []
        for n, t in self.artists:
            bb = t.get_window_extent()
            k = PT / self.fig.dpi
            out.append(Placed(n, (bb.x0 + bb.x1) / 2 * k, self.H - (bb.y0 + bb.y1) / 2 * k))
        return out


def render(sh: Sheet, inp: Inputs, r: Rules, pdf: Path, work: Path) -> list[Placed]:
    pg = Page()
    b = sh.blocks
    L, R = MARGIN, pg.W / 2 + 4
    y = MARGIN + 10
    pg.text(L, y, sh.title, size=14, weight="bold")
    ok = all(v for _, v in b["signoff"]["verdicts"])
    pg.text(pg.W - MARGIN, y, "sign-off " + ("PASS" if ok else "FAIL"), ha="right", size=11, weight="bold",
            color="#117733" if ok else "#cc0000")
    pg.text(pg.W - MARGIN, y + 12, "serec standard cell for sky130A", ha="right", color="#555555")
    y += 14
    pg.text(L, y, sh.function, size=FONT + 1.5)
    y += LINE + 6
    top = y

    # left: the picture of the drawn cell
    y = pg.heading(L, y, "Layout (drawn GDS, KLayout)")
    box_w, box_h = pg.W / 2 - MARGIN - 12, 250.0
    png = work / f"{sh.cell}.png"
    (x0, y0, x1, y1), labels, present = render_gds(inp.gds, sh.cell, r, png, 120.0)
    s = min(box_w / (x1 - x0), box_h / (y1 - y0))
    w, h = (x1 - x0) * s, (y1 - y0) * s
    ax = pg.axes(L + (box_w - w) / 2, y, w, h)
    ax.imshow(pg.plt.imread(str(png)), extent=(x0, x1, y0, y1), interpolation="antialiased")
    for t, lx, ly in labels:
        mx, my = min(0.3, (x1 - x0) / 2), 0.15      # um: a rail's label stays inside the picture
        lx, ly = min(max(lx, x0 + mx), x1 - mx), min(max(ly, y0 + my), y1 - my)
        ax.text(lx, ly, t, fontsize=FONT - 0.5, ha="center", va="center", color="black",
                bbox={"boxstyle": "round,pad=0.1", "fc": "white", "ec": "none", "alpha": 0.7})
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_xticks([])
    ax.set_yticks([])
    y += box_h + 8
    lx = L
    for name, colour, dither in present:
        pg.fig.patches.append(pg.plt.Rectangle((lx / pg.W, 1 - (y + 1) / pg.H), 6 / pg.W, 6 / pg.H,
                                               transform=pg.fig.transFigure, fill=dither != 1, fc=colour, ec=colour))
        t = pg.text(lx + 8, y, name)
        lx = t.get_window_extent().x1 * PT / pg.fig.dpi + 8
    y += LINE + 4
    y = pg.heading(L, y, "Size")
    for parts in b["size"]:
        y = pg.line(L, y, parts)
    left_end = y

    # right: pins, topology and devices
    y = pg.heading(R, top, "Pins")
    caps = [c for c in r.data["corners"]]
    cols = [("pin", 0, "left"), ("role", 30, "left")] + \
           [(f"C {c} fF", 160 + 36 * i, "right") for i, c in enumerate(caps)] + [("met1 access", 160 + 36 * len(caps) + 36, "right")]
    y = pg.table(R, y, cols, b["pins"])
    y += 4
    y = pg.heading(R, y, "Topology and device sizes (um)")
    for line in b["topology"]:
        pg.text(R, y, line)
        y += LINE
    if b["devices"]:
        cols = [("device", 0, "left"), ("model", 34, "left"), ("D", 98, "left"), ("G", 130, "left"),
                ("S", 162, "left"), ("W", 222, "right"), ("L", 252, "right")]
        y = pg.table(R, y + 2, cols, b["devices"])
    y = max(y, left_end) + 8

    # sign-off: verdicts and worst levels
    mid = y
    so = b["signoff"]
    y = pg.heading(L, y, "Sign-off (serec signoff: " + ", ".join(r.data["corners"]) + ")")
    for name, ok in so["verdicts"]:
        pg.text(L, y, name)
        pg.text(L + 150, y, "pass" if ok else "FAIL", weight="bold", color="#117733" if ok else "#cc0000")
        y += LINE
    y = pg.line(L, y, ["LVS: " + so["lvs"].replace("Final result: ", "").rstrip(".") + "; property errors",
                       so["property_errors"]])
    y = pg.table(L, y + 2, [("DRC errors", 0, "left"), ("Magic drc(full)", 110, "right"), ("KLayout deck", 170, "right")],
                 [[("between taps, a row" if lay == "row" else "in an array"), m, k] for lay, m, k in so["drc"]])
    left_end = y

    lv = b["levels"]
    y = pg.heading(R, mid, "Worst levels")
    if lv["kind"] == "iecrl":
        y = pg.line(R, y, ["outputs at their clock's peak, every vector (R+C extraction);"])
        y = pg.line(R, y, ["stored: a flip-flop's level at the end of its clock's low phase"])
        cols = [("corner", 0, "left"), ("\u00b0C", 40, "right"), ("high V", 95, "right"), ("low mV", 145, "right"),
                ("stored V", 195, "right"), ("vectors", 240, "right")]
    elif lv["kind"] == "tie":
        y = pg.line(R, y, ["outputs under a DC load of", lv["load"], "uA each (R+C extraction)"])
        cols = [("corner", 0, "left"), ("\u00b0C", 40, "right"), ("HI V", 95, "right"), ("LO mV", 145, "right")]
    elif lv["kind"] == "inv":
        y = pg.line(R, y, ["switching point, and delays at", lv["load"], "fF with an input ramp of", lv["ramp"], "ps"])
        cols = [("corner", 0, "left"), ("\u00b0C", 40, "right"), ("switch V", 95, "right"), ("tplh ps", 145, "right"),
                ("tphl ps", 195, "right")]
    if lv["kind"]:
        y = pg.table(R, y, cols, lv["rows"])
    else:
        pg.text(R, y, "no devices: no levels to simulate (DRC, LVS, LEF and XOR only)")
        y += LINE
    y = max(y, left_end) + 8

    # bottom: the lag per frequency and the energy per cycle
    low = y
    y = pg.heading(L, y, "Own lag, ps")
    if b["lag"] is not None:
        k = b["constants"]
        y = pg.line(L, y, ["the Liberty's rising_edge cell_rise from the clock (" + ", ".join(b["lag_clock"]) + ") at",
                           k["load"], "fF,"])
        y = pg.line(L, y, ["minus the ideal clock's crossing of", k["arrival"], "% of its peak,", k["peak"], "V"])
        if any(v == "late" for row in b["lag"] for v in row):
            y = pg.line(L, y, ["late: the Liberty writes a full period (not ready before its read)"])
        cols = [("MHz", 14, "right")] + [(f"{p} {c}", 60 + 44 * i, "right") for i, (c, p) in enumerate(b["lag_cols"])]
        y = pg.table(L, y, cols, b["lag"])
        if b.get("depth"):
            d = b["depth"]
            y = pg.line(L, y + 4, ["Depth on one ramp (lib/depth.yaml): gates of this cell after an input iecrl_buf"])
            y = pg.line(L, y, ["that read right, at"] + [x for f in d["freqs"] for x in (f, "/")][:-1] + ["MHz:"])
            for row in d["rows"]:
                y = pg.line(L, y, [row[0] + ":"] + [x for n in row[1:] for x in (n, "/")][:-1])
    else:
        pg.text(L, y, "none: " + ("no devices" if not TOPOLOGIES[sh.cell].devices else
                                  "a static CMOS cell, no power clock (its delays: Sign-off, Worst levels)"))
        y += LINE
    left_end = y

    y = pg.heading(R, low, "Energy per cycle, toggling, fJ (reports/energy.md)")
    e = b["energy"]
    if e is None:
        pg.text(R, y, "none: " + ("no devices" if not TOPOLOGIES[sh.cell].devices else
                                  "a static CMOS cell, not in the energy report"))
        y += LINE
    else:
        names = [col if col == sh.cell else f"{col} (kit)" for col, _ in e["series"]]
        cols = [("MHz", 14, "right")] + [(f"{'cell' if col == sh.cell else 'kit'} {c}", 62 + 48 * i, "right")
                                         for i, (col, c) in enumerate(e["series"])]
        y = pg.line(R, y, [f"cell: {sh.cell}, from PC + PC2; " + (f"kit: {KIT_PREFIX}{e['kit']}, from VPWR" if e["kit"]
                                                                  else "no kit cell of this function in the report")])
        y = pg.table(R, y, cols, e["rows"])
        ax = pg.axes(R + 26, y + 8, pg.W - MARGIN - R - 30, 150)
        styles = {0: "-", 1: "--"}
        for i, ((col, c), name) in enumerate(zip(e["series"], names)):
            pts = [(row[0].value, row[1 + i].value) for row in e["rows"] if isinstance(row[1 + i], Number)]
            ax.plot([p[0] for p in pts], [p[1] for p in pts], styles[i % 2], marker="o", ms=2.5,
                    color="#3366cc" if col == sh.cell else "#888888", label=f"{name} {c}", lw=1)
        ax.set_xscale("log")
        ax.xaxis.set_minor_locator(pg.plt.NullLocator())
        ax.yaxis.set_minor_locator(pg.plt.NullLocator())
        ax.set_xticks([row[0].value for row in e["rows"]])
        ax.set_xticklabels([row[0].text for row in e["rows"]])
        pg.artists += list(zip([row[0] for row in e["rows"]], ax.get_xticklabels()))
        vals = [(row[1 + i], i) for row in e["rows"] for i in range(len(e["series"])) if isinstance(row[1 + i], Number)]
        lo = min(vals, key=lambda v: v[0].value)[0]
        hi = max(vals, key=lambda v: v[0].value)[0]
        ax.set_yticks([lo.value, hi.value])
        ax.set_yticklabels([lo.text, hi.text])
        pad = (hi.value - lo.value) * 0.08
        ax.set_ylim(lo.value - pad, hi.value + pad)
        pg.artists += list(zip([lo, hi], ax.get_yticklabels()))
        ax.set_xlabel("MHz")
        ax.set_ylabel("fJ per cycle")
        ax.grid(True, lw=0.3, color="#cccccc")
        ax.legend(fontsize=FONT - 0.5, frameon=False)
        y += 150 + 24
    if max(y, left_end) > pg.H - MARGIN / 2:
        raise DatasheetError(f"{sh.cell}: the page overflows ({max(y, left_end):.0f} of {pg.H:.0f} pt)")
    placed = pg.placed()
    pg.fig.savefig(str(pdf))
    pg.plt.close(pg.fig)
    return placed


def write(inp: Inputs, r: Rules, out: Path) -> tuple[Path, list[Placed]]:
    """OUT/CELL.pdf; the Numbers as printed, with their places."""
    sh = gather(inp, r)
    if inp.gds is not None:
        _drawn(inp.gds, inp.cell, r)          # refused before anything is written
    with tempfile.TemporaryDirectory(prefix="serec_ds_") as tmp:
        if inp.gds is None:          # the cell drawn afresh
            from ..signoff import flow
            inp = Inputs(inp.cell, inp.libs, inp.signoff, inp.energy,
                         flow.write_views(flow.draw(r, inp.cell), Path(tmp) / "views", mag=False)["gds"])
        placed = render(sh, inp, r, Path(tmp) / f"{inp.cell}.pdf", Path(tmp))
        out.mkdir(parents=True, exist_ok=True)
        pdf = out / f"{inp.cell}.pdf"
        shutil.move(str(Path(tmp) / f"{inp.cell}.pdf"), pdf)
    return pdf, placed
