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


def _facing(cv: Canvas, layer: str, space: int):
    """The closest pair of shapes of two nets on `layer` that face each other across a gap
    of at least `space`: (a, b, axis, gap), a below/left of b."""
    rs = [s for s in cv.rects if s.layer == layer and s.net]
    best = None
    for a in rs:
        for b in rs:
            if a.net == b.net:
                continue
            if min(a.x1, b.x1) > max(a.x0, b.x0) and b.y0 >= a.y1:      # one above the other
                cand = (b.y0 - a.y1, a, b, "y")
            elif min(a.y1, b.y1) > max(a.y0, b.y0) and b.x0 >= a.x1:    # side by side
                cand = (b.x0 - a.x1, a, b, "x")
            else:
                continue
            if cand[0] >= space and (best is None or cand[0] < best[0]):
                best = cand
    assert best, f"{cv.name}: no facing {layer} shapes"
    return best[1], best[2], best[3], best[0]


def poly_spacing_cut(cv: Canvas, by: int = 30) -> int:
    """Grow a poly shape toward the nearest poly of another net, `by` nm past poly.2.
    Returns the resulting gap in nm."""
    r = cv.rules
    a, b, axis, gap = _facing(cv, "poly", r["poly.2"])
    grow = gap - r["poly.2"] + by
    _swap(cv, a, replace(a, y1=a.y1 + grow) if axis == "y" else replace(a, x1=a.x1 + grow))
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


def cut_gate(cv: Canvas, device: str, net: str) -> None:
    """Cut the poly stub that joins `device`'s gate to `net`: the gate is left floating."""
    stub = cv.tags[f"stub:{device}"]
    assert stub.net == net, f"{device}'s gate is on {stub.net}, not {net}"
    cv.rects.remove(stub)


def cut_cross_coupling(cv: Canvas) -> None:
    """P2's gate cut from Y: the latch is no longer cross-coupled."""
    cut_gate(cv, "P2", "Y")


def cut_between_stages(cv: Canvas) -> None:
    """The flip-flop's M cut from stage 2 (the gate of QB's pull-down)."""
    cut_gate(cv, "NQB_1", "M")


def remove_only_contact(cv: Canvas, net: str) -> None:
    """Remove the single licon joining input `net` to its gate."""
    lic = cv.on("licon1", net)
    assert len(lic) == 1, f"{net} has {len(lic)} licons, not one"
    cv.rects.remove(lic[0])


def cut_inner_node(cv: Canvas, dev_a: str, dev_b: str) -> None:
    """Split the shared diffusion between two series gates: the stack's inner node is cut."""
    r = cv.rules
    ga, gb = sorted((cv.tags[f"gate:{dev_a}"], cv.tags[f"gate:{dev_b}"]), key=lambda g: g.x0)
    diff = [s for s in cv.on("diff") if s.x0 < ga.x0 and s.x1 > gb.x1 and s.y0 < ga.y1 and s.y1 > ga.y0]
    assert len(diff) == 1, "the two gates do not share one diffusion"
    d = diff[0]
    mid = (ga.x1 + gb.x0) // 2
    half = r["difftap.3"] // 2
    cv.rects.remove(d)
    cv.rects += [replace(d, x1=mid - half), replace(d, x0=mid + half)]


def swap_inputs(cv: Canvas, a: str = "A", b: str = "AB") -> None:
    """Exchange the pins (labels and pin shapes) of two inputs."""
    ren = {a: b, b: a}
    cv.labels[:] = [replace(l, text=ren.get(l.text, l.text)) for l in cv.labels]
    cv.rects[:] = [replace(s, net=ren[s.net]) if s.layer.endswith(".pin") and s.net in ren else s for s in cv.rects]


def _pin_rects(lef_text: str, pin: str) -> list[int]:
    """Line numbers of the RECT lines of `pin`."""
    out, inside = [], False
    for i, ln in enumerate(lef_text.splitlines()):
        tok = ln.split()
        if tok[:2] == ["PIN", pin]:
            inside = True
        elif tok[:2] == ["END", pin]:
            inside = False
        elif inside and tok and tok[0] == "RECT":
            out.append(i)
    assert out, f"no RECT for pin {pin}"
    return out


def _set_rect(lef_text: str, i: int, f) -> str:
    lines = lef_text.splitlines()
    tok = lines[i].split()
    x0, y0, x1, y1 = f(*(float(v) for v in tok[1:5]))
    lines[i] = f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"
    return "\n".join(lines) + "\n"


def shrink_lef_pin(lef_text: str, pin: str, rules) -> str:
    """Cut a pin's li1 port down to one access point: one mcon square on its lowest track."""
    mc = rules["mcon.1"] / 1e3
    i = _pin_rects(lef_text, pin)[0]

    def f(x0, y0, x1, y1):
        y = min(rules.track_y(k) / 1e3 for k in range(16) if rules.track_y(k) / 1e3 - mc / 2 >= y0 - 1e-9)
        x = min(rules.t("access.x_offset") / 1e3 + k * rules.t("access.x_pitch") / 1e3 for k in range(64)
                if rules.t("access.x_offset") / 1e3 + k * rules.t("access.x_pitch") / 1e3 - mc / 2 >= x0 - 1e-9)
        return x - mc / 2, y - mc / 2, x + mc / 2, y + mc / 2
    return _set_rect(lef_text, i, f)


def move_lef_pin(lef_text: str, pin: str, dx_nm: int) -> str:
    """Shift a pin's first LEF rectangle sideways by dx_nm (the GDS is left as drawn)."""
    d = dx_nm / 1e3
    return _set_rect(lef_text, _pin_rects(lef_text, pin)[0], lambda x0, y0, x1, y1: (x0 + d, y0, x1 + d, y1))


def pin_onto_partner_track(lef_text: str, pin: str, partner: str) -> str:
    """Move `pin`'s first rectangle onto the column of `partner`'s first rectangle."""
    lines = lef_text.splitlines()
    px0, _, px1, _ = (float(v) for v in lines[_pin_rects(lef_text, partner)[0]].split()[1:5])
    return _set_rect(lef_text, _pin_rects(lef_text, pin)[0], lambda x0, y0, x1, y1: (px0, y0, px1, y1))
