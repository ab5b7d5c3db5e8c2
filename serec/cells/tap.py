"""Tap cell: ptap to VGND, ntap to VPWR in the nwell, power-clock tracks passing through."""
from __future__ import annotations

from ..layout.canvas import Canvas
from ..layout.parts import contact_rows, frame, li_pad_half, implant_bands
from ..rules import Rules
from .netlist import TAP


def tap_length(r: Rules) -> int:
    """Tap diffusion length: two licons with licon.7 at the ends, at least the tap area rule."""
    c, s = r["licon.1"], r["licon.2"]
    n = r.tv("tap_contacts")
    length = n * c + (n - 1) * s + 2 * r["licon.7"]
    area = max(r["nsd.10b"], r["psd.10b"])
    return max(length, r.snap_up(-(-area // c)))


def draw_tap(r: Rules, sizes=None) -> Canvas:
    H, site = r.t("row_height"), r.t("site.width")
    c = r["licon.1"]
    # narrowest width whose centred tap keeps difftap.10 inside the cell's own nwell
    width = site
    while width // 2 - c // 2 < r["difftap.10"] or width // 2 - c // 2 < r["difftap.3"] // 2:
        width += site
    cv = Canvas(r, TAP.name, width=width, height=H)
    frame(cv, tap_implants=True)
    x = width // 2
    L = tap_length(r)
    pad = li_pad_half(r)
    lw2 = r["li.1"] // 2
    band_n, band_p = implant_bands(r)
    # the ptap at the row's ndiff line, or higher: psd.5b from the VGND edge's nsdm band
    ptap_y0 = max(r.t("ndiff_bottom"), band_n + r["psd.5b"])
    for layer_y0, net in ((ptap_y0, "VGND"), (r.t("pdiff_bottom"), "VPWR")):
        y0, y1 = layer_y0, layer_y0 + L
        cv.rect("tap", x - c // 2, y0, x + c - c // 2, y1, net)
        rows = contact_rows(r, y0, y1, r["licon.7"])
        for y in rows:
            cv.square("licon1", x, y, c, net)
        if net == "VGND":
            cv.rect("li1", x - lw2, 0, x + lw2, rows[-1] + pad, net)
        else:
            cv.rect("li1", x - lw2, rows[0] - pad, x + lw2, H, net)
    if r.t("pdiff_bottom") - r.t("nwell.bottom") < r["difftap.10"]:
        raise ValueError("ntap too close to the nwell edge (difftap.10)")
    if r.t("implant_edge") - r["psdm.1"] - (ptap_y0 + L) < r["psd.5b"]:
        raise ValueError("ptap reaches the tap's lowered implant edge (psd.5b)")
    if r.t("pdiff_bottom") - (r.t("implant_edge") - r["psdm.1"]) < r["nsd.5b"]:
        raise ValueError("ntap reaches the tap's lowered implant edge (nsd.5b)")
    if H - band_p - (r.t("pdiff_bottom") + L) < r["nsd.5b"]:
        raise ValueError("ntap reaches the VPWR edge's psdm band (nsd.5b)")
    if r.t("nwell.bottom") - (ptap_y0 + L) < r["difftap.11"]:
        raise ValueError("ptap too close to the nwell (difftap.11)")
    return cv
