"""A cell under construction: rectangles in integer nm on named kit layers, tagged by net."""
from __future__ import annotations

import datetime
from dataclasses import dataclass, field

import gdstk

from ..rules import Rules


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Canvas:
    rules: Rules
    name: str
    width: int = 0
    height: int = 0
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    pins: dict[str, str] = field(default_factory=dict)  # net -> LEF direction/use key
    tags: dict[str, Rect] = field(default_factory=dict)  # named shapes (gates, stubs) for tests

    def rect(self, layer, x0, y0, x1, y1, net=None):
        r = Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)
        self.rects.append(r)
        return r

    def square(self, layer, x, y, size, net=None):
        return self.rect(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2, net)

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, x, y))

    def on(self, layer, net=None):
        return [r for r in self.rects if r.layer == layer and (net is None or r.net == net)]

    def to_gds_cell(self) -> gdstk.Cell:
        grid = self.rules.data["grid"]
        cell = gdstk.Cell(self.name)
        for r in self.rects:
            for v in (r.x0, r.y0, r.x1, r.y1):
                if v % round(grid * 1000):
                    raise ValueError(f"{self.name}: off-grid coordinate {v} nm on {r.layer}")
            lay, dt = self.rules.layer(r.layer)
            cell.add(gdstk.rectangle((r.x0 / 1e3, r.y0 / 1e3), (r.x1 / 1e3, r.y1 / 1e3), layer=lay, datatype=dt))
        for lb in self.labels:
            lay, dt = self.rules.layer(lb.layer)
            cell.add(gdstk.Label(lb.text, (lb.x / 1e3, lb.y / 1e3), layer=lay, texttype=dt))
        return cell


# The time written into every GDS serec writes (gdstk writes the current time otherwise): one drawing
# is then one file, byte for byte, whenever it is written.
GDS_TIME = datetime.datetime(2000, 1, 1)


def write_gds(cells: list[gdstk.Cell], path) -> None:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    lib.write_gds(str(path), timestamp=GDS_TIME)
