"""Pin access: met1 access points per li1 pin, counted from a cell's LEF.

An access point is a point of the track grid (x on the access grid of the rule table, y on a
horizontal met1 track) where
  - an mcon square (mcon.1) centred on the point lies wholly inside the pin's li1 port shapes, and
  - the met1 landing pad around that mcon (met1.5 enclosure along x, met1.4 along y) lies inside
    the cell's width and keeps met1.2 from every met1 shape of any other pin or obstruction
    (the gap is measured square, a little stricter than Euclidean at corners).
A pin passes with at least two distinct access points. A true/complement pair (P and PB) must
share no track: no vertical grid line may hold access points of both.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from .rules import Rules, nm


@dataclass
class LefMacro:
    name: str
    width: int = 0
    height: int = 0
    pins: dict[str, dict[str, list[tuple[int, int, int, int]]]] = field(default_factory=dict)
    obs: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)


def parse_lef(text: str) -> dict[str, LefMacro]:
    macros: dict[str, LefMacro] = {}
    cur = None
    target = None  # dict layer -> rects currently filled
    layer = None
    for raw in text.splitlines():
        tok = raw.replace(";", " ; ").split()
        if not tok:
            continue
        key = tok[0].upper()
        if key == "MACRO":
            cur = macros[tok[1]] = LefMacro(tok[1])
        elif cur is None:
            continue
        elif key == "SIZE":
            cur.width, cur.height = nm(float(tok[1])), nm(float(tok[3]))
        elif key == "PIN":
            target = cur.pins.setdefault(tok[1], {})
        elif key == "OBS":
            target = cur.obs
        elif key == "LAYER" and target is not None:
            layer = tok[1]
        elif key == "RECT" and target is not None and layer:
            x0, y0, x1, y1 = (nm(float(v)) for v in tok[1:5])
            target.setdefault(layer, []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif key == "END" and len(tok) > 1 and tok[1] == cur.name:
            cur = None
    return macros


def _polys(rects):
    return [gdstk.rectangle((a / 1e3, b / 1e3), (c / 1e3, d / 1e3)) for a, b, c, d in rects]


def _inside(rect, shapes) -> bool:
    if not shapes:
        return False
    rest = gdstk.boolean(_polys([rect]), shapes, "not", precision=1e-4)
    return sum(abs(p.area()) for p in rest) < 1e-8


def _touches(rect, shapes) -> bool:
    return bool(shapes) and bool(gdstk.boolean(_polys([rect]), shapes, "and", precision=1e-4))


def access_points(r: Rules, macro: LefMacro) -> dict[str, list[tuple[int, int]]]:
    mc = r["mcon.1"]
    ex, ey = mc // 2 + r["met1.5"], mc // 2 + r["met1.4"]
    gap = r["met1.2"]
    xs = range(r.t("access.x_offset"), macro.width, r.t("access.x_pitch"))
    ys = [r.track_y(k) for k in range(r.tv("tracks.count")) if r.track_y(k) < macro.height]
    out: dict[str, list[tuple[int, int]]] = {}
    for pin, layers in macro.pins.items():
        if "li1" not in layers:
            continue
        li = _polys(layers["li1"])
        others = [rc for p, ls in macro.pins.items() if p != pin for rc in ls.get("met1", [])]
        others += macro.obs.get("met1", [])
        blk = _polys(others)
        pts = []
        for x in xs:
            for y in ys:
                if not _inside((x - mc // 2, y - mc // 2, x + mc - mc // 2, y + mc - mc // 2), li):
                    continue
                if x - ex < 0 or x + ex > macro.width:
                    continue
                if _touches((x - ex - gap, y - ey - gap, x + ex + gap, y + ey + gap), blk):
                    continue
                pts.append((x, y))
        out[pin] = pts
    return out


def verdict(points: dict[str, list[tuple[int, int]]]) -> list[str]:
    """Reasons to reject the cell (empty: accepted)."""
    bad = [f"{p}: {len(v)} access point(s), needs 2" for p, v in sorted(points.items()) if len(set(v)) < 2]
    for p in sorted(points):
        if p + "B" in points:
            shared = {x for x, _ in points[p]} & {x for x, _ in points[p + "B"]}
            if shared:
                bad.append(f"{p}/{p}B share track(s) x={','.join(f'{x / 1e3:.3f}' for x in sorted(shared))}")
    return bad


def gds_pin_shapes(r: Rules, gds, cell: str) -> dict[str, list[gdstk.Polygon]]:
    """li1 pin shapes (li1.pin) of `cell` in a GDS, by the net of the li1 label that sits on them."""
    lib = gdstk.read_gds(str(gds))
    c = next((x for x in lib.cells if x.name == cell), None)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")
    lay, dt = r.layer("li1.pin")
    llay, ldt = r.layer("li1.label")
    shapes = [p for p in c.polygons if (p.layer, p.datatype) == (lay, dt)]
    out: dict[str, list[gdstk.Polygon]] = {}
    for lb in c.labels:
        if (lb.layer, lb.texttype) != (llay, ldt):
            continue
        for p in shapes:
            if gdstk.inside([lb.origin], p)[0]:
                out.setdefault(lb.text, []).append(p)
    return out


def lef_off_shape(macro: LefMacro, shapes: dict[str, list[gdstk.Polygon]]) -> list[str]:
    """Every li1 rectangle of a LEF pin that does not lie wholly on the GDS pin shapes of its net."""
    bad = []
    for pin, layers in sorted(macro.pins.items()):
        for rect in layers.get("li1", []):
            if not _inside(rect, shapes.get(pin, [])):
                bad.append(f"{pin}: LEF rect {tuple(v / 1e3 for v in rect)} is off its li1 pin shape in the GDS")
    return bad
