"""Damaged copies of a Liberty text, each aimed at one check (SPEC's CI damaged copies: "a Liberty
delay halved"; and a cell_rise swapped with the cell_fall, a setup value replaced by the hold
value, an energy figure doubled, and a figure of the best vector taken for the worst), and a
leakage below ngspice's current resolution written as computed instead of 0. And for the own-lag
comparisons: the bare clock crossing written as the delay, a lag doubled, and two loads'
columns exchanged, over any number of clock arcs at once (tests/test_16_resim.py, LAG_DAMAGES).

Each helper takes the Liberty text and returns a new text in which only the named table's (or
attribute's) numbers changed, everything else byte for byte the same; the result still reads with
serec.views.libparse. Tables are found through libparse (cell, pin, related pin, timing type),
so a helper fails loudly if what it should damage is not there.
"""
from __future__ import annotations

import itertools
import re

from serec.views import libparse

NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _group_span(text: str, group: libparse.Group) -> tuple[int, int]:
    """Character offsets of `group` in `text`: from its name on its line to its closing brace
    (comments and strings skipped while matching braces)."""
    lines = text.split("\n")
    start = sum(len(ln) + 1 for ln in lines[:group.line - 1])
    m = re.compile(rf"\b{re.escape(group.name)}\s*\(").search(text, start)
    assert m and text.count("\n", start, m.start()) == 0, f"{group.path}: not found on line {group.line}"
    i, depth = text.index("{", m.end()), 0
    while i < len(text):
        if text.startswith("/*", i):
            i = text.index("*/", i) + 2
            continue
        c = text[i]
        if c == '"':
            i = text.index('"', i + 1) + 1
            continue
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return m.start(), i + 1
        i += 1
    raise AssertionError(f"{group.path}: group not closed")


def _values_span(text: str, group: libparse.Group) -> tuple[int, int]:
    """Offsets of the inside of the table's `values ( ... )`."""
    a, b = _group_span(text, group)
    m = re.compile(r"\bvalues\s*\(").search(text, a, b)
    assert m, f"{group.path}: no values"
    end = text.index(")", m.end())
    assert end < b
    return m.end(), end


def _map_values(text: str, group: libparse.Group, fn) -> str:
    a, b = _values_span(text, group)
    inner = re.sub(r'"[^"]*"', lambda s: NUM.sub(lambda n: f"{fn(float(n.group(0))):.6g}", s.group(0)), text[a:b])
    return text[:a] + inner + text[b:]


def _timing(lib, cell: str, pin: str, related: str, ttype: str) -> libparse.Group:
    found = [t for t in lib.group("cell", cell).group("pin", pin).groups("timing")
             if t.get("related_pin") == related and t.get("timing_type", "combinational") == ttype]
    assert len(found) == 1, f"{cell}/{pin}: {len(found)} timing groups {related} {ttype}"
    return found[0]


def scale_table(text: str, cell: str, pin: str, related: str, ttype: str, table: str, factor: float) -> str:
    """Every value of one timing table multiplied by `factor`."""
    lib = libparse.parse(text)
    return _map_values(text, _timing(lib, cell, pin, related, ttype).group(table), lambda v: v * factor)


def _map_entries(text: str, group: libparse.Group, fn) -> str:
    """Each entry of a table replaced by the word fn(row, column, word as printed) returns: rows
    are the quoted strings of `values`, columns their numbers."""
    a, b = _values_span(text, group)
    rows = iter(range(len(libparse.table(group).rows)))

    def row(m: re.Match) -> str:
        i, cols = next(rows), itertools.count()
        return NUM.sub(lambda n: fn(i, next(cols), n.group(0)), m.group(0))

    return text[:a] + re.sub(r'"[^"]*"', row, text[a:b]) + text[b:]


def _map_lag_tables(text: str, arcs, fn) -> str:
    """fn(clock, table, row, column, word) -> word over each (cell, pin, clock) arc's rising_edge
    cell_rise table. One parse serves every arc: a damage keeps every line where it was."""
    lib = libparse.parse(text)
    for cell, pin, clock in arcs:
        g = _timing(lib, cell, pin, clock, "rising_edge").group("cell_rise")
        t = libparse.table(g)
        text = _map_entries(text, g, lambda i, j, w: fn(clock, t, i, j, w))
    return text


def bare_crossing(text: str, arcs, crossing) -> str:
    """(f) A Liberty that wrote the bare clock crossing: each (cell, pin, clock) arc's rising_edge
    cell_rise entry set to crossing(clock, index_1), the ideal clock's crossing of the rising
    threshold (char.arrival_pct of the peak) at that row's clock transition (library units): an
    own lag of 0 everywhere."""
    return _map_lag_tables(text, arcs, lambda c, t, i, j, w: f"{crossing(c, t.index_1[i]):.6g}")


def lag_doubled(text: str, arcs, crossing) -> str:
    """(g) Each arc's own lag doubled: cell_rise = crossing + 2 x (cell_rise - crossing)."""
    return _map_lag_tables(text, arcs, lambda c, t, i, j, w: f"{2 * float(w) - crossing(c, t.index_1[i]):.6g}")


def loads_swapped(text: str, arcs, load_a: float, load_b: float) -> str:
    """(h) Each arc's cell_rise columns of two loads (index_2 values, library units) exchanged,
    the printed words moved unchanged."""
    def word(c, t, i, j, w):
        ja, jb = (libparse.index_of(t.text_index_2, x) for x in (load_a, load_b))
        return t.text_rows[i][{ja: jb, jb: ja}.get(j, j)]
    return _map_lag_tables(text, arcs, word)


def halve_delay(text: str, cell: str, pin: str, related: str, ttype: str, table: str = "cell_rise") -> str:
    """(a) A Liberty delay halved: the whole delay table of one arc."""
    return scale_table(text, cell, pin, related, ttype, table, 0.5)


def _swap_values(text: str, g1: libparse.Group, g2: libparse.Group) -> str:
    (a1, b1), (a2, b2) = _values_span(text, g1), _values_span(text, g2)
    v1, v2 = text[a1:b1], text[a2:b2]
    assert libparse.table(g1).rows != libparse.table(g2).rows, "the two tables are equal: a swap changes nothing"
    if a1 > a2:
        (a1, b1, v1), (a2, b2, v2) = (a2, b2, v2), (a1, b1, v1)
    return text[:a1] + v2 + text[b1:a2] + v1 + text[b2:]


def swap_rise_fall(text: str, cell: str, pin: str, related: str) -> str:
    """(b) A combinational arc's cell_rise table swapped with its cell_fall (a CMOS cell)."""
    t = _timing(libparse.parse(text), cell, pin, related, "combinational")
    return _swap_values(text, t.group("cell_rise"), t.group("cell_fall"))


def swap_edges(text: str, cell: str, pin: str, clock: str) -> str:
    """(b) An I-ECRL output's rising_edge cell_rise table swapped with its falling_edge cell_fall."""
    lib = libparse.parse(text)
    return _swap_values(text, _timing(lib, cell, pin, clock, "rising_edge").group("cell_rise"),
                        _timing(lib, cell, pin, clock, "falling_edge").group("cell_fall"))


def setup_from_hold(text: str, cell: str, pin: str, clock: str) -> str:
    """(c) The setup_rising table of an input replaced by its hold_rising table's values."""
    lib = libparse.parse(text)
    setup = _timing(lib, cell, pin, clock, "setup_rising").group("rise_constraint")
    hold = _timing(lib, cell, pin, clock, "hold_rising").group("fall_constraint")
    a, b = _values_span(text, hold)
    src = text[a:b]
    a, b = _values_span(text, setup)
    assert libparse.table(setup).rows != libparse.table(hold).rows
    return text[:a] + src + text[b:]


def scale_energy(text: str, cell: str, clock: str, factor: float = 2.0) -> str:
    """(d) A clock pin's internal energy per cycle (rise_power) multiplied by `factor`."""
    lib = libparse.parse(text)
    g = lib.group("cell", cell).group("pin", clock).group("internal_power").group("rise_power")
    return _map_values(text, g, lambda v: v * factor)


def _set_attribute(text: str, group: libparse.Group, name: str, value: float) -> str:
    """A simple attribute of `group` (not of its subgroups) set to `value` (library units)."""
    a = group.attributes(name)
    assert len(a) == 1, f"{group.path}: {len(a)} {name}"
    gstart, end = _group_span(text, group)
    lines = text.split("\n")
    start = sum(len(ln) + 1 for ln in lines[:a[0].line - 1])
    assert gstart <= start < end
    m = re.compile(rf"\b{name}\s*:\s*([^;]+);").search(text, start, end)
    assert m and text.count("\n", start, m.start()) == 0, f"{group.path}: no {name} on line {a[0].line}"
    return text[:m.start(1)] + f"{value:.6g}" + text[m.end(1):]


def set_capacitance(text: str, cell: str, pin: str, value: float) -> str:
    """A pin's capacitance attribute set to `value` (library units): e.g. the best vector's
    figure written in place of the worst's."""
    lib = libparse.parse(text)
    return _set_attribute(text, lib.group("cell", cell).group("pin", pin), "capacitance", value)


def set_leakage(text: str, cell: str, watts: float) -> str:
    """A cell's cell_leakage_power set to `watts` (W, written in the library's leakage unit): e.g. a
    figure below ngspice's current resolution written as computed instead of 0."""
    lib = libparse.parse(text)
    m = re.fullmatch(r"\s*([0-9.]*)\s*([munpf]?)W\s*", lib.get("leakage_power_unit"))
    assert m, f"leakage_power_unit {lib.get('leakage_power_unit')!r} is not a multiple of W"
    unit = float(m.group(1) or 1) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2)]
    return _set_attribute(text, lib.group("cell", cell), "cell_leakage_power", watts / unit)


def changed_lines(before: str, after: str) -> list[int]:
    """1-based numbers of the lines that differ (the texts have the same number of lines)."""
    a, b = before.split("\n"), after.split("\n")
    assert len(a) == len(b), "a damage must not add or remove lines"
    return [i + 1 for i, (x, y) in enumerate(zip(a, b)) if x != y]


# The damaged copies of a Liberty text, by name (tests/test_16_resim.py names the comparison each is
# caught by, or, for the setup damage, that tests/test_27_depth.py compares the setups;
# tests/test_13_liberty.py checks the regeneration compare catches each one too).
DAMAGES = {
    # (a) a delay halved
    "delay_halved_nand2": lambda t: halve_delay(t, "iecrl_nand2", "Y", "PC", "rising_edge"),
    "delay_halved_inv": lambda t: halve_delay(t, "cmos_inv", "Y", "A", "combinational"),
    "delay_halved_dff_fall": lambda t: halve_delay(t, "iecrl_dff", "Q", "PC2", "falling_edge", "cell_fall"),
    # (b) cell_rise swapped with cell_fall: the CMOS inverter, and an I-ECRL output's edge pair
    "rise_fall_swapped_inv": lambda t: swap_rise_fall(t, "cmos_inv", "Y", "A"),
    "edges_swapped_dff": lambda t: swap_edges(t, "iecrl_dff", "Q", "PC2"),
    "edges_swapped_buf": lambda t: swap_edges(t, "iecrl_buf", "Y", "PC"),
    # (c) a setup value replaced by the hold value
    "setup_from_hold_xor2": lambda t: setup_from_hold(t, "iecrl_xor2", "A", "PC"),
    # (d) a clock's energy doubled
    "energy_doubled_nand2": lambda t: scale_energy(t, "iecrl_nand2", "PC", 2.0),
    "energy_doubled_dff_pc2": lambda t: scale_energy(t, "iecrl_dff", "PC2", 2.0),
    # (e) a leakage below ngspice's resolution written as computed, not 0: the tie's figure of the
    # earlier characterization (the mean of a transient, 8.6e-16 W, noise) ...
    "leakage_noise_tie": lambda t: set_leakage(t, "tie", 8.6e-16),
    # ... and a leakage of the earlier definition (iecrl_xor2's 100 ns transient mean, 263 pW)
    "leakage_transient_xor2": lambda t: set_leakage(t, "iecrl_xor2", 2.62583e-10),
}
