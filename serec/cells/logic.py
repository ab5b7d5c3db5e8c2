"""Boolean expressions in Verilog syntax (! ~ & | ^ and parentheses): the functional model of a cell.

A cell's function is held once, as text, beside its topology; the Verilog view will print the
same text, and the benches and the topology check evaluate it here.
"""
from __future__ import annotations

import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!~&|^()]))")


def _tokens(expr: str) -> list[str]:
    out, pos = [], 0
    expr = expr.rstrip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m:
            raise ValueError(f"bad character in expression {expr!r} at {pos}")
        out.append(m.group(1) or m.group(2))
        pos = m.end()
    return out


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Value (0/1) of `expr` for the given input values. Precedence: ! ~, &, ^, | (as Verilog)."""
    toks = _tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take(t=None):
        nonlocal pos
        tok = peek()
        if tok is None or (t is not None and tok != t):
            raise ValueError(f"expression {expr!r}: expected {t or 'a term'} at token {pos}")
        pos += 1
        return tok

    def unary():
        tok = peek()
        if tok in ("!", "~"):
            take()
            return 1 - unary()
        if tok == "(":
            take("(")
            v = orx()
            take(")")
            return v
        name = take()
        if name not in values:
            raise ValueError(f"expression {expr!r}: unknown name {name!r}")
        return int(values[name])

    def andx():
        v = unary()
        while peek() == "&":
            take()
            v &= unary()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() == "|":
            take()
            v |= xorx()
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"expression {expr!r}: trailing tokens")
    return v


def vectors(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """Every input vector, in binary counting order (first input is the most significant)."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
