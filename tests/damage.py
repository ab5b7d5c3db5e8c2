"""Damaged copies of freshly drawn cells, each aimed at one check."""
from __future__ import annotations

from dataclasses import replace

from serec.layout.canvas import Canvas


def _swap(cv: Canvas, old, new) -> None:
    cv.rects[cv.rects.index(old)] = new


def _one(cv: Canvas, layer: str, net: str, pick=lambda rs: rs[0]):
    rs = cv.on(layer, net)
    assert rs, f"{cv.name} has no {layer} on {net}"
    return pick(rs)


def poly_spacing_cut(cv: Canvas, by: int = 30) -> int:
    """Grow the AB gate contact pad up toward the P1 pad above it, `by` nm past poly.2.
    Returns the resulting gap in nm."""
    r = cv.rules
    ab_pad = _one(cv, "poly", "AB", lambda rs: max(rs, key=lambda s: s.y1))
    p1 = min(cv.on("poly", "YB"), key=lambda s: s.y0)
    gap = p1.y0 - ab_pad.y1
    assert gap >= r["poly.2"], "the undamaged cell already breaks poly.2"
    _swap(cv, ab_pad, replace(ab_pad, y1=ab_pad.y1 + gap - r["poly.2"] + by))
    return r["poly.2"] - by


def met1_spacing_cut(cv: Canvas, by: int = 30) -> int:
    """Widen the power-clock track up toward the VPWR rail, `by` nm past met1.2."""
    r = cv.rules
    pc = _one(cv, "met1", "PC")
    rail = _one(cv, "met1", "VPWR")
    gap = rail.y0 - pc.y1
    assert gap >= r["met1.2"]
    _swap(cv, pc, replace(pc, y1=pc.y1 + gap - r["met1.2"] + by))
    return r["met1.2"] - by


def cut_cross_coupling(cv: Canvas) -> None:
    """Remove the li1 bar that takes Y to the gate of P2."""
    bar = _one(cv, "li1", "Y", lambda rs: max(rs, key=lambda s: s.x1 - s.x0))
    cv.rects.remove(bar)
    for p in [s for s in cv.on("li1.pin", "Y") if (s.x0, s.y0, s.x1, s.y1) == (bar.x0, bar.y0, bar.x1, bar.y1)]:
        cv.rects.remove(p)


def remove_only_contact(cv: Canvas, net: str = "A") -> None:
    """Remove the single licon joining input `net` to its gate."""
    lic = cv.on("licon1", net)
    assert len(lic) == 1, f"{net} has {len(lic)} licons, not one"
    cv.rects.remove(lic[0])


def swap_inputs(cv: Canvas, a: str = "A", b: str = "AB") -> None:
    """Exchange the pins (labels and pin shapes) of two inputs."""
    ren = {a: b, b: a}
    cv.labels[:] = [replace(l, text=ren.get(l.text, l.text)) for l in cv.labels]
    cv.rects[:] = [replace(s, net=ren[s.net]) if s.layer.endswith(".pin") and s.net in ren else s for s in cv.rects]


def shrink_lef_pin(lef_text: str, pin: str, rules) -> str:
    """Cut a pin's li1 port down to one track: one access-point tall, one column wide."""
    lines = lef_text.splitlines()
    out, inside, done = [], False, False
    for ln in lines:
        tok = ln.split()
        if tok[:2] == ["PIN", pin]:
            inside = True
        elif tok[:2] == ["END", pin]:
            inside = False
        if inside and tok and tok[0] == "RECT":
            if done:
                continue
            x0, y0 = float(tok[1]), float(tok[2])
            mc = rules["mcon.1"] / 1e3
            y = min(rules.track_y(k) / 1e3 for k in range(16) if rules.track_y(k) / 1e3 - mc / 2 >= y0)
            ln = f"        RECT {x0:.3f} {y - mc / 2:.3f} {float(tok[3]):.3f} {y + mc / 2:.3f} ;"
            done = True
        out.append(ln)
    assert done, f"no RECT for pin {pin}"
    return "\n".join(out) + "\n"
