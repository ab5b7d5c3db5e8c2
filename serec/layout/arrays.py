"""Abutment layouts for sign-off: a cell between taps, and a multi-row array with flipped rows."""
from __future__ import annotations

import math

import gdstk

from ..layout.canvas import Canvas


def _place(top: gdstk.Cell, cell: gdstk.Cell, cv: Canvas, x: int, row: int, mirror_y: bool) -> int:
    """Place at x in row `row`; odd rows are flipped (MX) so rows share rails. Returns the next x."""
    H = cv.height
    flip = row % 2 == 1
    y = (row + 1) * H if flip else row * H
    if mirror_y:  # MY: reflect about the cell's own vertical axis
        ref = gdstk.Reference(cell, ((x + cv.width) / 1e3, y / 1e3), rotation=math.pi, x_reflection=not flip)
    else:
        ref = gdstk.Reference(cell, (x / 1e3, y / 1e3), x_reflection=flip)
    top.add(ref)
    return x + cv.width


def between_taps(name: str, cv: Canvas, tap: Canvas) -> list[gdstk.Cell]:
    """tap | cell | tap in one row."""
    c, t = cv.to_gds_cell(), tap.to_gds_cell()
    t = c if cv.name == tap.name else t
    top = gdstk.Cell(name)
    x = _place(top, t, tap, 0, 0, False)
    x = _place(top, c, cv, x, 0, False)
    _place(top, t, tap, x, 0, False)
    return _library(top, c, t)


def abutment_array(name: str, cv: Canvas, tap: Canvas, rows: int = 3, per_row: int = 3) -> list[gdstk.Cell]:
    """`rows` rows (odd ones flipped), each tap | cell x per_row (middle one mirrored) | tap."""
    c, t = cv.to_gds_cell(), tap.to_gds_cell()
    t = c if cv.name == tap.name else t
    top = gdstk.Cell(name)
    for row in range(rows):
        x = _place(top, t, tap, 0, row, False)
        for i in range(per_row):
            x = _place(top, c, cv, x, row, mirror_y=(i == per_row // 2))
        _place(top, t, tap, x, row, False)
    return _library(top, c, t)


def _library(top, c, t):
    # the tap's own abutment layouts hold one cell, not two of the same name
    return [top, c] if c.name == t.name else [top, c, t]
