"""Abutment layouts for sign-off: a cell between taps, and multi-row arrays with flipped rows
and mirrored cells. Cells come in as drawn GDS (serec.signoff.flow.Drawn)."""
from __future__ import annotations

import math

import gdstk


def _place(top: gdstk.Cell, cell: gdstk.Cell, width: int, height: int, x: int, row: int, mirror_y: bool) -> int:
    """Place at x in row `row`; odd rows are flipped (MX) so rows share rails. Returns the next x."""
    flip = row % 2 == 1
    y = (row + 1) * height if flip else row * height
    if mirror_y:  # MY: reflect about the cell's own vertical axis
        ref = gdstk.Reference(cell, ((x + width) / 1e3, y / 1e3), rotation=math.pi, x_reflection=not flip)
    else:
        ref = gdstk.Reference(cell, (x / 1e3, y / 1e3), x_reflection=flip)
    top.add(ref)
    return x + width


def _library(top: gdstk.Cell, drawn) -> list[gdstk.Cell]:
    cells = {d.name: d.cell() for d in drawn}      # one cell per name, however often placed
    return [top, *cells.values()]


def between_taps(name: str, cell, tap) -> list[gdstk.Cell]:
    """tap | cell | tap in one row."""
    top = gdstk.Cell(name)
    x = 0
    for d in (tap, cell, tap):
        x = _place(top, d.cell(), d.width, d.height, x, 0, False)
    return _library(top, (tap, cell))


def abutment_array(name: str, cells: list, tap, rows: int = 3, per_row: int = 3,
                   max_run: int | None = None) -> list[gdstk.Cell]:
    """`rows` rows (odd ones flipped), each tap | `per_row` cells | tap, the middle cell mirrored.
    With several cells each row starts one cell further along the list, so every cell meets
    every other on both sides and in both orientations. max_run (nm): a tap goes in before a cell
    that would make the run of cells between two taps longer (a long row's latch-up distance)."""
    top = gdstk.Cell(name)
    for row in range(rows):
        x = _place(top, tap.cell(), tap.width, tap.height, 0, row, False)
        run = 0
        for i in range(per_row):
            d = cells[(row + i) % len(cells)]
            if max_run is not None and run + d.width > max_run:
                x, run = _place(top, tap.cell(), tap.width, tap.height, x, row, False), 0
            x = _place(top, d.cell(), d.width, d.height, x, row, mirror_y=(i == per_row // 2))
            run += d.width
        _place(top, tap.cell(), tap.width, tap.height, x, row, False)
    return _library(top, [tap, *cells])
