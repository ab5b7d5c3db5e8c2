"""A small, generic Liberty (.lib) reader: text -> a tree of groups and attributes.

Liberty is nested groups, `name (args) { ... }`, holding simple attributes, `name : value ;`,
and complex attributes, `name (args) ;`. This reader knows no Liberty keywords: it keeps every
statement, in file order, with its line number, so it reads our own files, the kit's and the
lead's tests alike. What it understands of the syntax:

- `/* ... */` comments (over several lines too) and `//` comments to the end of a line;
- a backslash at the end of a line continues the statement on the next line;
- quoted strings ("..."; a backslash escapes the next character); their quotes are removed;
- a simple attribute's value is everything between `:` and `;` (or the end of the logical line
  when the `;` is missing, as some files in the wild do), e.g. `1.8`, `"A & B"`, `VDD * 0.5`;
- group and complex-attribute arguments split at top-level commas; `timing ()` has none;
  the `;` after a complex attribute is optional.

Any other shape is a LibertyError whose text starts with `file:line:`.

    lib = read(Path("lib/serec_tt_025C_1v80.lib"))    # the top group: library(serec_tt_025C_1v80)
    cell = lib.group("cell", "iecrl_nand2")
    y = cell.group("pin", "Y")
    y.get("function")                               # '(AB | BB)'
    arc = y.groups("timing")[0]
    arc.get("related_pin"), arc.get("timing_type")  # ('PC', 'rising_edge')
    t = table(arc.group("cell_rise"))               # index_1, index_2, rows (floats)
    t.at(15.0, 0.01)                                # the value at an exact table point

`table` resolves a table's indices from its own index_1/index_2 or from the library's template
of the name the table group carries (lu_table_template, power_lut_template, ...).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

__all__ = ["LibertyError", "Attribute", "Group", "Table", "parse", "read", "numbers", "table", "index_of"]


class LibertyError(ValueError):
    """Malformed Liberty text, or a lookup that does not hold; str() starts with `file:line:`."""


@dataclass
class Attribute:
    """`name : value ;` (simple: value is a str) or `name (a, b) ;` (complex: value is a list of str)."""
    name: str
    value: str | list[str]
    line: int
    source: str = "<string>"

    @property
    def complex(self) -> bool:
        return isinstance(self.value, list)

    @property
    def where(self) -> str:
        return f"{self.source}:{self.line}"


@dataclass
class Group:
    """`name (args) { items }`. `items` holds Attributes and Groups in file order."""
    name: str
    args: list[str]
    line: int
    source: str = "<string>"
    items: list = field(default_factory=list)
    parent: "Group | None" = field(default=None, repr=False, compare=False)

    # --- navigation -------------------------------------------------------------------------
    @property
    def where(self) -> str:
        return f"{self.source}:{self.line}"

    @property
    def arg(self) -> str:
        """The single argument of a group such as cell (x) or pin (x); an error otherwise."""
        if len(self.args) != 1:
            raise LibertyError(f"{self.where}: {self.name} has {len(self.args)} arguments, expected one")
        return self.args[0]

    @property
    def path(self) -> str:
        """e.g. library(lib)/cell(iecrl_nand2)/pin(Y)/timing()"""
        me = f"{self.name}({', '.join(self.args)})"
        return f"{self.parent.path}/{me}" if self.parent else me

    @property
    def root(self) -> "Group":
        g = self
        while g.parent is not None:
            g = g.parent
        return g

    def groups(self, name: str | None = None, arg: str | None = None) -> list["Group"]:
        """Child groups, optionally only those called `name` (and whose first argument is `arg`)."""
        return [g for g in self.items if isinstance(g, Group) and (name is None or g.name == name)
                and (arg is None or (g.args and g.args[0] == arg))]

    def group(self, name: str, arg: str | None = None) -> "Group":
        """The one child group `name` (with first argument `arg`); none or several is an error."""
        found = self.groups(name, arg)
        what = f"{name}({arg})" if arg is not None else name
        if not found:
            raise LibertyError(f"{self.where}: {self.path} has no group {what}")
        if len(found) > 1:
            raise LibertyError(f"{found[1].where}: {self.path} has {len(found)} groups {what}")
        return found[0]

    def attributes(self, name: str | None = None) -> list[Attribute]:
        return [a for a in self.items if isinstance(a, Attribute) and (name is None or a.name == name)]

    def has(self, name: str) -> bool:
        return bool(self.attributes(name))

    _MISSING = object()

    def get(self, name: str, default=_MISSING) -> str:
        """The value of the simple attribute `name`; missing (without a default) or repeated is an error."""
        found = self.attributes(name)
        if not found:
            if default is not Group._MISSING:
                return default
            raise LibertyError(f"{self.where}: {self.path} has no attribute {name}")
        if len(found) > 1:
            raise LibertyError(f"{found[1].where}: {self.path} sets {name} {len(found)} times")
        a = found[0]
        if a.complex:
            raise LibertyError(f"{a.where}: {name} is a complex attribute, not `{name} : value`")
        return a.value

    def complex(self, name: str) -> list[str]:
        """The arguments of the one complex attribute `name` (e.g. index_1, capacitive_load_unit)."""
        found = self.attributes(name)
        if not found:
            raise LibertyError(f"{self.where}: {self.path} has no attribute {name}")
        if len(found) > 1:
            raise LibertyError(f"{found[1].where}: {self.path} sets {name} {len(found)} times")
        a = found[0]
        if not a.complex:
            raise LibertyError(f"{a.where}: {name} is a simple attribute, not `{name} (...)`")
        return a.value

    def number(self, name: str) -> float:
        v = self.get(name)
        try:
            return float(v)
        except ValueError:
            raise LibertyError(f"{self.attributes(name)[0].where}: {name} : {v!r} is not a number") from None


# --- lexer ---------------------------------------------------------------------------------------
_PUNCT = set("(){}:;,")
_CONT = re.compile(r"\\[ \t\r]*\n")      # a backslash, perhaps trailing blanks, the line end


class _Tok(NamedTuple):
    kind: str      # 'word', 'str', or the punctuation character itself, or 'eol'
    text: str
    line: int      # physical line where the token starts


def _lex(text: str, source: str) -> list[_Tok]:
    """Tokens; 'eol' marks the end of each logical line (a backslash-newline joins lines)."""
    out: list[_Tok] = []
    i, n, line = 0, len(text), 1
    while i < n:
        c = text[i]
        if c == "\n":
            out.append(_Tok("eol", "", line))
            line += 1
            i += 1
        elif c in " \t\r\f":
            i += 1
        elif c == "\\" and _CONT.match(text, i):
            line += 1
            i = _CONT.match(text, i).end()
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise LibertyError(f"{source}:{line}: comment not closed")
            line += text.count("\n", i, j)
            i = j + 2
        elif text.startswith("//", i):
            j = text.find("\n", i)
            i = n if j < 0 else j
        elif c == '"':
            start, j, buf = line, i + 1, []
            while True:
                if j >= n:
                    raise LibertyError(f"{source}:{start}: string not closed")
                d = text[j]
                if d == "\\" and j + 1 < n:
                    nxt = text[j + 1]
                    if nxt == "\n":          # a continued line inside a string
                        line += 1
                    else:
                        buf.append(nxt)
                    j += 2
                    continue
                if d == '"':
                    break
                if d == "\n":
                    raise LibertyError(f"{source}:{start}: string not closed on its line")
                buf.append(d)
                j += 1
            out.append(_Tok("str", "".join(buf), start))
            i = j + 1
        elif c in _PUNCT:
            out.append(_Tok(c, c, line))
            i += 1
        else:
            j = i
            while j < n and text[j] not in _PUNCT and text[j] not in ' \t\r\f\n"' and not text.startswith("/*", j) \
                    and not _CONT.match(text, j):
                j += 1
            out.append(_Tok("word", text[i:j], line))
            i = j
    out.append(_Tok("eol", "", line))
    return out


# --- parser --------------------------------------------------------------------------------------
class _Parser:
    def __init__(self, toks: list[_Tok], source: str):
        self.toks, self.pos, self.source = toks, 0, source

    def peek(self, skip_eol: bool = True) -> _Tok:
        p = self.pos
        while skip_eol and self.toks[p].kind == "eol" and p < len(self.toks) - 1:
            p += 1
        return self.toks[p]

    def take(self, skip_eol: bool = True) -> _Tok:
        while skip_eol and self.toks[self.pos].kind == "eol" and self.pos < len(self.toks) - 1:
            self.pos += 1
        t = self.toks[self.pos]
        if self.pos < len(self.toks) - 1:
            self.pos += 1
        return t

    def at_end(self) -> bool:
        return all(t.kind == "eol" for t in self.toks[self.pos:])

    def fail(self, tok: _Tok, msg: str):
        got = "end of file" if tok.kind == "eol" and self.pos >= len(self.toks) - 1 else \
            ("end of line" if tok.kind == "eol" else repr(tok.text))
        raise LibertyError(f"{self.source}:{tok.line}: {msg}, got {got}")

    def args(self, opened: _Tok) -> list[str]:
        """After '(': arguments up to ')'. Words of one argument join with single spaces; line
        ends inside the parentheses are taken as spaces."""
        out: list[str] = []
        cur: list[str] = []
        seen_any = False
        while True:
            t = self.take()
            if t.kind == "eol":
                raise LibertyError(f"{self.source}:{opened.line}: argument list opened here is not closed")
            if t.kind == ")":
                if cur or seen_any:
                    out.append(" ".join(cur))
                return out
            if t.kind == ",":
                out.append(" ".join(cur))
                cur, seen_any = [], True
            elif t.kind in ("word", "str"):
                cur.append(t.text)
                seen_any = True
            else:
                self.fail(t, f"argument list opened on line {opened.line}: expected an argument, ',' or ')'")

    def statement(self, parent: Group) -> None:
        name = self.take()
        if name.kind != "word":
            self.fail(name, "expected an attribute or group name")
        sep = self.take()
        if sep.kind == ":":
            words: list[str] = []
            quoted = False
            while True:
                t = self.peek(skip_eol=False)
                if t.kind == ";":
                    self.take(skip_eol=False)
                    break
                if t.kind in ("eol", "}"):
                    break        # a missing ';' at the end of the line
                if t.kind not in ("word", "str"):
                    self.fail(t, f"unexpected character in the value of {name.text}")
                self.take(skip_eol=False)
                quoted = quoted or t.kind == "str"
                words.append(t.text)
            if not words:
                self.fail(self.peek(skip_eol=False), f"{name.text} : has no value")
            parent.items.append(Attribute(name.text, " ".join(words), name.line, self.source))
        elif sep.kind == "(":
            args = self.args(sep)
            nxt = self.peek()
            if nxt.kind == "{":
                self.take()
                g = Group(name.text, args, name.line, self.source, parent=parent)
                parent.items.append(g)
                self.body(g)
            else:
                if self.peek(skip_eol=False).kind == ";":
                    self.take(skip_eol=False)
                parent.items.append(Attribute(name.text, args, name.line, self.source))
        else:
            self.fail(sep, f"expected ':' or '(' after {name.text!r}")

    def body(self, g: Group) -> None:
        while True:
            t = self.peek()
            if t.kind == "}":
                self.take()
                return
            if t.kind == "eol":
                raise LibertyError(f"{self.source}:{g.line}: group {g.name} ({', '.join(g.args)}) is not closed")
            if t.kind == ";":      # a stray ';' after a group is common and harmless
                self.take()
                continue
            self.statement(g)


def parse(text: str, source: str = "<string>") -> Group:
    """The file's one top-level group (normally `library (name) { ... }`)."""
    p = _Parser(_lex(text, source), source)
    top = Group("<file>", [], 1, source)
    while not p.at_end():
        if p.peek().kind == ";":
            p.take()
            continue
        p.statement(top)
    groups = top.groups()
    if len(groups) != 1 or top.attributes():
        raise LibertyError(f"{source}:1: expected one top-level group, found {len(groups)} groups and "
                           f"{len(top.attributes())} attributes")
    lib = groups[0]
    lib.parent = None
    return lib


def read(path: Path | str) -> Group:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise LibertyError(f"{path}:0: cannot read: {e.strerror}") from e
    return parse(text, str(path))


# --- tables --------------------------------------------------------------------------------------
def numbers(s: str, where: str = "") -> list[float]:
    """'1, 2.5, -3e-2' -> [1.0, 2.5, -0.03]."""
    try:
        return [float(x) for x in s.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where}: {s!r} is not a list of numbers") from None


def _decimals(word: str) -> int:
    """Digits printed after the decimal point ('15.0000' -> 4, '15' -> 0, '1.5e-3' -> 4)."""
    m = re.fullmatch(r"[-+]?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?", word)
    if not m:
        return 0
    return max(0, len(m.group(2) or "") - int(m.group(3) or 0))


class Table(NamedTuple):
    """A table: rows follow index_1, columns index_2. A 1-D table has index_2 = () and one column
    (rows[i][0] belongs to index_1[i]); a scalar one has index_1 = index_2 = () and rows [[v]].
    `text_*` keep the printed numbers (for exact-point lookups and printing them unchanged)."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    rows: tuple[tuple[float, ...], ...]
    variables: tuple[str, ...]          # the template's variable_1, variable_2 (what each index is)
    where: str
    text_index_1: tuple[str, ...] = ()
    text_index_2: tuple[str, ...] = ()
    text_rows: tuple[tuple[str, ...], ...] = ()

    def at(self, x1: float | None = None, x2: float | None = None) -> float:
        """The value at an exact table point (see `index_of`); no interpolation."""
        i, j = self._pos(x1, x2)
        return self.rows[i][j]

    def text_at(self, x1: float | None = None, x2: float | None = None) -> str:
        """The value at an exact table point as printed in the file."""
        i, j = self._pos(x1, x2)
        return self.text_rows[i][j]

    def _pos(self, x1, x2) -> tuple[int, int]:
        i = index_of(self.text_index_1, x1, f"{self.where}: {' '.join(self.variables[:1])}") if self.index_1 else 0
        j = index_of(self.text_index_2, x2, f"{self.where}: {' '.join(self.variables[1:2])}") if self.index_2 else 0
        return i, j


def index_of(index_text, x: float | None, where: str = "") -> int:
    """Position of `x` in an index given as printed words: the entry equal to x to the digits the
    file prints (|x - entry| at most half a unit of its last printed digit) and to 1e-4 of its
    value (so a coarsely printed '15' is not taken for 14.6). Not on the index is an error naming
    the index: no interpolation, no nearest point."""
    if x is None:
        raise LibertyError(f"{where}: the table needs an index value")
    for k, word in enumerate(index_text):
        v = float(word)
        if abs(v - x) <= min(0.5 * 10 ** -_decimals(word), 1e-4 * abs(v)) + 1e-12 * abs(x):
            return k
    raise LibertyError(f"{where}: {x:g} is not a point of the index ({', '.join(index_text)}); "
                       "no interpolation")


def _words(s: str) -> list[str]:
    return s.replace(",", " ").split()


def _template(group: Group) -> Group | None:
    """The library's template named by the table group's argument (None for no argument or 'scalar')."""
    if not group.args or group.args[0] == "scalar":
        return None
    lib = group.root
    found = [g for g in lib.groups() if g.name.endswith("_template") and g.args[:1] == group.args[:1]]
    if not found:
        raise LibertyError(f"{group.where}: {group.name} uses template {group.args[0]!r}, which the library does not define")
    if len(found) > 1:
        raise LibertyError(f"{found[1].where}: template {group.args[0]!r} is defined {len(found)} times")
    return found[0]


def table(group: Group) -> Table:
    """The table of a group such as cell_rise (template) { values (...) } -> Table(index_1, index_2, rows, ...).

    Indices come from the group's own index_1/index_2 if it has them, else from its template.
    The number of rows must equal len(index_1) and each row's length len(index_2) (1-D: one row
    of len(index_1) values, returned as one column)."""
    tmpl = _template(group)
    variables = tuple(tmpl.get(f"variable_{k}") for k in (1, 2, 3) if tmpl is not None and tmpl.has(f"variable_{k}"))
    idx = []
    for k in (1, 2):
        src = group if group.has(f"index_{k}") else tmpl if tmpl is not None and tmpl.has(f"index_{k}") else None
        if src is None:
            idx.append(())
            continue
        args = src.complex(f"index_{k}")
        words = tuple(w for a in args for w in _words(a))
        where = src.attributes(f"index_{k}")[0].where
        numbers(" ".join(words), where)
        idx.append(words)
    if not idx[0] and idx[1]:
        raise LibertyError(f"{group.where}: {group.name} has index_2 but no index_1")
    if len(variables) < (2 if idx[1] else 1 if idx[0] else 0):
        raise LibertyError(f"{group.where}: {group.name}: its template names fewer variables than it has indices")
    args = group.complex("values")
    where = group.attributes("values")[0].where
    text_rows = [tuple(_words(a)) for a in args]
    for r in text_rows:
        numbers(" ".join(r), where)
    n1, n2 = len(idx[0]), len(idx[1])
    if n2:
        if len(text_rows) != n1 or any(len(r) != n2 for r in text_rows):
            raise LibertyError(f"{where}: {group.name} has {len(text_rows)} rows of "
                               f"{sorted({len(r) for r in text_rows})} values; its indices are {n1} x {n2}")
    elif n1:
        if len(text_rows) != 1 or len(text_rows[0]) != n1:
            raise LibertyError(f"{where}: {group.name} has {sum(len(r) for r in text_rows)} values in "
                               f"{len(text_rows)} rows; its index_1 has {n1}")
        text_rows = [(v,) for v in text_rows[0]]
    else:
        if len(text_rows) != 1 or len(text_rows[0]) != 1:
            raise LibertyError(f"{where}: {group.name} is a scalar table with more than one value")
    return Table(index_1=tuple(float(w) for w in idx[0]), index_2=tuple(float(w) for w in idx[1]),
                 rows=tuple(tuple(float(v) for v in r) for r in text_rows), variables=variables,
                 where=where, text_index_1=idx[0], text_index_2=idx[1], text_rows=tuple(text_rows))
