"""Fill cells fill1, fill2, fill4, fill8: the row frame alone (rails, power-clock tracks, nwell,
implants, areaid, boundary) over 1, 2, 4 or 8 sites, no devices. They close the gaps of a row so
its nwell, implants, rails and clock tracks stay continuous."""
from __future__ import annotations

from dataclasses import replace

from ..layout.canvas import Canvas
from ..layout.parts import frame
from ..rules import Rules
from .netlist import TAP

SITES = (1, 2, 4, 8)

# Like the tap, no devices: the rails and the clock tracks pass through.
FILL = {f"fill{n}": replace(TAP, name=f"fill{n}") for n in SITES}


def draw_fill(r: Rules, sizes=None, sites: int = 1) -> Canvas:
    cv = Canvas(r, f"fill{sites}", width=sites * r.t("site.width"), height=r.t("row_height"))
    frame(cv)
    return cv
