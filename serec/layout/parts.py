"""Pieces every serec cell shares: the row frame and contact stacks."""
from __future__ import annotations

from .canvas import Canvas


def frame(cv: Canvas, tap_implants: bool = False) -> None:
    """Rails, power-clock tracks, nwell, implants, areaid and boundary over the cell's width."""
    r, W, H = cv.rules, cv.width, cv.height
    mw, lw, mc = r.t("rails.met1_width"), r.t("rails.li1_width"), r["mcon.1"]
    xp, xo = r.t("access.x_pitch"), r.t("access.x_offset")
    for net, y in (("VGND", 0), ("VPWR", H)):
        cv.rect("met1", 0, y - mw // 2, W, y + mw // 2, net)
        cv.rect("li1", 0, y - lw // 2, W, y + lw // 2, net)
        for x in range(xo, W, xp):
            cv.square("mcon", x, y, mc, net)
        cv.rect("met1.pin", 0, y - mw // 2, W, y + mw // 2, net)
        cv.label("met1.label", net, xo, y)
        cv.pins[net] = "ground" if net == "VGND" else "power"
    pw = r.t("power_clocks.width")
    for net, k in r.tv("power_clocks.tracks").items():
        y = r.track_y(k)
        cv.rect("met1", 0, y - pw // 2, W, y + pw // 2, net)
        cv.rect("met1.pin", 0, y - pw // 2, W, y + pw // 2, net)
        cv.label("met1.label", net, xo, y)
        cv.pins[net] = "clock"
    cv.rect("nwell", 0, r.t("nwell.bottom"), W, H + r.t("nwell.top_extension"))
    edge = r.t("implant_edge")
    low, high = ("nsdm", "psdm")
    if tap_implants:
        # Swapped implants, the edge lowered by psdm.1 so the neighbours' psdm never meets
        # ours corner to corner; the nsdm of both then shares an edge and merges.
        low, high = ("psdm", "nsdm")
        edge -= r["psdm.1"]
    cv.rect(low, 0, 0, W, edge)
    cv.rect(high, 0, edge, W, H)
    cv.rect("areaid.standardc", 0, 0, W, H)
    cv.rect("prBoundary", 0, 0, W, H)


def contact_rows(r, y0: int, y1: int, enclosure: int) -> list[int]:
    """Centres of licons stacked along a diffusion edge-to-edge span, centred in it."""
    c, s = r["licon.1"], r["licon.2"]
    n = max(1, (y1 - y0 - 2 * enclosure + s) // (c + s))
    span = n * c + (n - 1) * s
    if span + 2 * enclosure > y1 - y0:
        raise ValueError(f"diffusion {y1 - y0} nm cannot hold one licon with enclosure {enclosure}")
    first = y0 + (y1 - y0 - span) // 2 + c // 2
    first -= first % r.grid
    return [first + i * (c + s) for i in range(n)]



def li_pad_half(r) -> int:
    """Half-length of li1 over a licon along the direction that takes li.5."""
    return r["licon.1"] // 2 + r["li.5"]
