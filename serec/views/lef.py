"""LEF views from a drawn cell: pins from the pin layers, everything else as obstruction."""
from __future__ import annotations

from ..cells.fill import FILL
from ..layout.canvas import Canvas, Rect

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
USE = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"), "clock": ("INPUT", "CLOCK"),
       "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND"), "nwell": ("INOUT", "POWER"),
       "pwell": ("INOUT", "GROUND")}


CLASS = {"tap": "CORE WELLTAP", **{name: "CORE SPACER" for name in FILL}}


def _f(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect(x0, y0, x1, y1) -> str:
    return f"        RECT {_f(x0)} {_f(y0)} {_f(x1)} {_f(y1)} ;"


def site_lef(r) -> str:
    s = r.tv("site")
    return (HEADER + f"SITE {s['name']}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {s['width']:.3f} BY {r.tv('row_height'):.3f} ;\nEND {s['name']}\n\nEND LIBRARY\n")


def lef(cv: Canvas) -> str:
    r, W, H = cv.rules, cv.width, cv.height
    out = [HEADER, f"MACRO {cv.name}",
           f"  CLASS {CLASS.get(cv.name, 'CORE')} ;",
           "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {cv.name} 0.000 0.000 ;",
           f"  SIZE {_f(W)} BY {_f(H)} ;", "  SYMMETRY X Y ;", f"  SITE {r.tv('site.name')} ;"]
    pin_shapes: set = set()
    for net, kind in cv.pins.items():
        direction, use = USE[kind]
        out += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if kind in ("power", "ground", "clock"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        if kind == "nwell":
            shapes = [("nwell", s) for s in cv.on("nwell")]
        elif kind == "pwell":
            shapes = [("pwell", Rect("pwell", 0, 0, W, r.t("nwell.bottom")))]
        else:
            shapes = [(s.layer.split(".")[0], s) for s in cv.rects if s.layer.endswith(".pin") and s.net == net]
        for layer in sorted({l for l, _ in shapes}):
            out.append(f"      LAYER {layer} ;")
            for l, s in shapes:
                if l == layer:
                    out.append(_rect(s.x0, s.y0, s.x1, s.y1))
                    pin_shapes.add((l, s.x0, s.y0, s.x1, s.y1))
        out += ["    END", f"  END {net}"]
    obs = [s for s in cv.rects if s.layer in ("li1", "met1") and (s.layer, s.x0, s.y0, s.x1, s.y1) not in pin_shapes]
    if obs:
        out.append("  OBS")
        for layer in ("li1", "met1"):
            rs = [s for s in obs if s.layer == layer]
            if rs:
                out.append(f"      LAYER {layer} ;")
                out += [_rect(s.x0, s.y0, s.x1, s.y1) for s in rs]
        out.append("  END")
    out += [f"END {cv.name}", "", "END LIBRARY", ""]
    return "\n".join(out)
