"""I-ECRL cells drawn from their topology and the rule table.

Columns sit on the access grid at template.column_pitch: drain | gate | source | gate | drain,
the same order in the NMOS and PMOS strips. Cross-coupling runs in the gap between the strips:
two li1 bars at levels h1 (Y to the gate of P2) and h2 (YB to the gate of P1) that pass over
the gate columns, with the input contacts A/AB below them at level hA, on a met1 track.
"""
from __future__ import annotations

from ..layout.canvas import Canvas
from ..layout.parts import ceil_to, contact_rows, frame, li_pad_half, poly_contact
from ..rules import Rules
from .netlist import IECRL_BUF


def draw_iecrl_buf(r: Rules, sizes: dict[str, int] | None = None) -> Canvas:
    topo = IECRL_BUF
    sz = sizes or r.sizes(topo.name)
    wn, ln, wp, lp = sz["wn"], sz["ln"], sz["wp"], sz["lp"]
    H = r.t("row_height")
    site = r.t("site.width")
    cp = r.t("column_pitch")
    lic, li_w = r["licon.1"], r["li.1"]
    half_ext = lic // 2 + r["licon.5a"]          # diffusion past an end contact
    margin = r.snap_up(r["difftap.3"] // 2 + r["difftap.3"] % 2)  # half a diff space to the boundary

    # Columns: first on the access grid whose diffusion clears the boundary margin.
    xo, xp = r.t("access.x_offset"), r.t("access.x_pitch")
    c0 = xo
    while c0 - half_ext < margin:
        c0 += xp
    cols = [c0 + i * cp for i in range(5)]
    width = ceil_to(cols[-1] + half_ext + margin, site)
    cv = Canvas(r, topo.name, width=width, height=H)
    frame(cv)

    # Diffusion strips
    nb = r.t("ndiff_bottom")
    nt = nb + wn
    pb = r.t("pdiff_bottom")
    pt = pb + wp
    x_lo, x_hi = cols[0] - half_ext, cols[-1] + half_ext
    cv.rect("diff", x_lo, nb, x_hi, nt)
    cv.rect("diff", x_lo, pb, x_hi, pt)
    nrows = contact_rows(r, nb, nt, r["licon.5c"])
    prows = contact_rows(r, pb, pt, r["licon.5c"])
    d_yb, g1, src, g3, d_y = cols
    for x, net in ((d_yb, "YB"), (src, "VGND"), (d_y, "Y")):
        for y in nrows:
            cv.square("licon1", x, y, lic, net)
    for x, net in ((d_yb, "YB"), (src, "PC"), (d_y, "Y")):
        for y in prows:
            cv.square("licon1", x, y, lic, net)
    for x, l in ((g1, ln), (g3, ln)):
        if cp - l // 2 - lic // 2 < r["licon.11"]:
            raise ValueError(f"gate length {l} nm leaves less than licon.11 to the contacts")

    # Levels in the gap: input contacts on the first track clear of the NMOS strip (licon.14).
    pad = li_pad_half(r)
    poly_half_y = lic // 2 + r["licon.8"]
    k = 0
    while r.track_y(k) - lic // 2 - r["licon.14"] < nt:
        k += 1
    hA = r.track_y(k)
    h2 = r.snap_up(hA + max(pad + r["li.3"] + li_w // 2, 2 * poly_half_y + r["poly.2"]))
    h1 = r.snap_up(h2 + max(li_w, lic) + r["li.3"])
    need = h1 + lic // 2 + r["licon.9"]
    if pb < need:
        raise ValueError(f"template.pdiff_bottom {pb} nm is below {need} nm that the gap needs")

    # Gates: NMOS gates rise to the input contacts, PMOS gates fall to the cross-coupling contacts.
    for g, l, net in ((g1, ln, "A"), (g3, ln, "AB")):
        cv.rect("poly", g - l // 2, nb - r["poly.8"], g + l - l // 2, hA, net)
        poly_contact(cv, g, hA, net)
    for g, l, net, h in ((g1, lp, "Y", h1), (g3, lp, "YB", h2)):
        cv.rect("poly", g - l // 2, h, g + l - l // 2, pt + r["poly.8"], net)
        poly_contact(cv, g, h, net)
    npc = r.t("npc_enclosure")
    cv.rect("npc", 0, hA - lic // 2 - npc, width, h1 + lic // 2 + npc)
    if hA - lic // 2 - npc < nt or h1 + lic // 2 + npc > pb:
        raise ValueError("npc band would overlap a diffusion strip")

    # li1
    lw2 = li_w // 2
    rail_clear = r.t("rails.li1_width") // 2 + r["li.3"]
    for x, net in ((d_yb, "YB"), (d_y, "Y")):
        cv.rect("li1", x - lw2, nrows[0] - pad, x + lw2, prows[-1] + pad, net)
    cv.rect("li1", g1 - pad, h1 - lw2, d_y, h1 + lw2, "Y")       # Y to the gate of P2
    cv.rect("li1", d_yb, h2 - lw2, g3 + pad, h2 + lw2, "YB")     # YB to the gate of P1
    for g, net in ((g1, "A"), (g3, "AB")):
        cv.rect("li1", g - lw2, rail_clear, g + lw2, hA + pad, net)
    cv.rect("li1", src - lw2, 0, src + lw2, nrows[-1] + pad, "VGND")
    y_pc = r.track_y(r.tv("power_clocks.tracks")["PC"])
    cv.rect("li1", src - lw2, prows[0] - pad, src + lw2, max(prows[-1] + pad, y_pc + r["mcon.1"] // 2), "PC")
    cv.square("mcon", src, y_pc, r["mcon.1"], "PC")

    # Signal pins: the whole li1 of each net; label at the net's first access track
    for net in topo.inputs + topo.outputs:
        for s in cv.on("li1", net):
            cv.rect("li1.pin", s.x0, s.y0, s.x1, s.y1, net)
        x = {"A": g1, "AB": g3, "Y": d_y, "YB": d_yb}[net]
        cv.label("li1.label", net, x, r.track_y(k))
        cv.pins[net] = "input" if net in topo.inputs else "output"
    # body pins, as the kit's cells have them; the tap ties them to the rails in a row
    nw = r.t("nwell.bottom")
    cv.rect("nwell.pin", 0, nw, width, H, "VPB")
    cv.label("nwell.label", "VPB", xo, H - r.t("rails.met1_width"))
    cv.rect("pwell.pin", 0, 0, width, nw, "VNB")
    cv.label("pwell.label", "VNB", xo, 0)
    cv.pins["VPB"] = "nwell"
    cv.pins["VNB"] = "pwell"
    return cv
