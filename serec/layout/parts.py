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
    # Every cell's implants reach a band beyond each row edge, half an implant width (nsdm below
    # VGND, psdm above VPWR), as the kit's cells do: along a row edge every cell, the tap too,
    # carries the same implant within the band on both sides, so the rows' implants merge and a
    # lone row's edge is straight.
    band_n, band_p = implant_bands(r)
    if tap_implants:
        # Swapped implants inside the bands, the edge lowered by psdm.1 so the neighbours' psdm
        # never meets ours corner to corner; the nsdm of both then shares an edge and merges. Where
        # a tap's side lines up with another tap's opposite side in the next row, the bands keep
        # the implants from meeting corner to corner across the row edge, and two taps facing
        # each other keep their swapped implants a spacing apart.
        edge -= r["psdm.1"]
        cv.rect("nsdm", 0, -band_n, W, band_n)
        cv.rect("psdm", 0, band_n, W, edge)
        cv.rect("nsdm", 0, edge, W, H - band_p)
        cv.rect("psdm", 0, H - band_p, W, H + band_p)
    else:
        cv.rect("nsdm", 0, -band_n, W, edge)
        cv.rect("psdm", 0, edge, W, H + band_p)
    cv.rect("areaid.standardc", 0, 0, W, H)
    cv.rect("prBoundary", 0, 0, W, H)


def implant_bands(r) -> tuple[int, int]:
    """Half widths (nm) of the row-edge implant bands: nsdm at VGND, psdm at VPWR. Half of the
    implant's width on each side of the edge: a tap's band is a full width alone, and two facing
    taps' swapped implants stay a spacing apart."""
    return max(r["nsdm.2"], r["psdm.1"]) // 2, max(r["psdm.2"], r["nsdm.1"]) // 2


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
