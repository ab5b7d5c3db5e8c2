"""A small grid router for the inside of a cell: li1 and poly on the pin-access grid.

Nodes sit at x on the access grid (template.access) and y on the horizontal met1 tracks, so every
li1 node is a potential access point. A route is node squares and the segments between them, in
li1 (li.1 wide) or poly (poly.1a wide), with poly contacts (licon1 with its li1 and poly pads and
npc) to change layer. Each shape is checked against the shapes already placed with the spacings
of the rule table (li.3, poly.2, poly.4, licon.2, licon.9, licon.14, licon.4, npc.2, mcon.2) and
half a spacing from the cell's side edges, so cells abut on any neighbour. Shapes of one net may
touch; the finished cell is checked once more as merged polygons (`closing_violations`).
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

import gdstk

from .canvas import Rect

LI, PO = "li1", "poly"


def gap(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles (negative or zero when they touch or overlap)."""
    dx = max(b.x0 - a.x1, a.x0 - b.x1)
    dy = max(b.y0 - a.y1, a.y0 - b.y1)
    if dx <= 0 and dy <= 0:
        return max(dx, dy)
    if dx <= 0:
        return dy
    if dy <= 0:
        return dx
    return (dx * dx + dy * dy) ** 0.5


@dataclass
class Option:
    """One way to join a terminal: reach node (c, r) on `layer`, then draw `extra`."""
    c: int
    r: int
    layer: str
    extra: tuple[Rect, ...] = ()
    more: tuple[tuple[int, int, str], ...] = ()   # nodes the extra shapes cover
    tag: str = ""                                  # name under which the extra shapes are kept


@dataclass
class Group:
    """A terminal of a net: reaching any one option joins it. `fixed`: all options are
    already drawn and connected (a contact strap), so they seed the tree at once."""
    options: list[Option]
    fixed: bool = False
    name: str = ""


@dataclass
class Net:
    name: str
    groups: list[Group]


@dataclass
class Grid:
    rules: object
    cols: int
    width: int
    height: int
    xs: list[int] = field(default_factory=list)
    ys: list[int] = field(default_factory=list)

    def __post_init__(self):
        r = self.rules
        xo, xp = r.t("access.x_offset"), r.t("access.x_pitch")
        self.xs = [xo + c * xp for c in range(self.cols)]
        self.ys = [r.track_y(k) for k in range(r.tv("tracks.count"))]


class Router:
    """Place fixed shapes, then route nets one by one; `shapes` holds everything placed."""

    def __init__(self, grid: Grid):
        self.g = grid
        r = grid.rules
        self.r = r
        # (layer a, layer b) -> (spacing, may the same net touch)
        s = {
            (LI, LI): (r["li.3"], True),
            (PO, PO): (r["poly.2"], True),
            (PO, "diff.n"): (r["poly.4"], False), (PO, "diff.p"): (r["poly.4"], False),
            ("licon.poly", "diff.n"): (r["licon.14"], False), ("licon.poly", "diff.p"): (r["licon.9"], False),
            ("licon.poly", "licon.poly"): (r["licon.2"], False), ("licon.poly", "licon.diff"): (r["licon.2"], False),
            ("npc", "npc"): (r["npc.2"], True), ("npc", "licon.diff"): (r["licon.4"], False),
            ("mcon", "mcon"): (r["mcon.2"], False),
        }
        self.spacing = {}
        for (a, b), v in s.items():
            self.spacing.setdefault(a, []).append((b, v))
            if a != b:
                self.spacing.setdefault(b, []).append((a, v))
        # half the self-spacing from the side edges, so any neighbour can abut
        self.edge = {LI: r["li.3"], PO: r["poly.2"], "licon.poly": r["licon.2"], "npc": r["npc.2"],
                     "mcon": r["mcon.2"]}
        self.shapes: list[Rect] = []
        self._bins: dict[tuple[str, int], list[Rect]] = {}
        self.occupied: dict[tuple[int, int, str], str] = {}   # node -> net, for drawn nodes
        self.contacts: set[tuple[int, int]] = set()
        self.tags: dict[str, Rect] = {}

    # -- shapes ------------------------------------------------------------------------------
    BIN = 500   # nm: shapes are binned by layer and a square of the plane

    def _keys(self, layer, x0, y0, x1, y1):
        b = self.BIN
        for i in range(x0 // b, x1 // b + 1):
            for j in range(y0 // b, y1 // b + 1):
                yield layer, i, j

    def add(self, s: Rect) -> None:
        self.shapes.append(s)
        for k in self._keys(s.layer, s.x0, s.y0, s.x1, s.y1):
            self._bins.setdefault(k, []).append(s)

    def legal(self, s: Rect) -> bool:
        if s.layer in self.edge:
            half = -(-self.edge[s.layer] // 2)
            if s.x0 < half or s.x1 > self.g.width - half:
                return False
        bins = self._bins
        for other_layer, (sp, touch_ok) in self.spacing.get(s.layer, ()):
            seen = set()
            for k in self._keys(other_layer, s.x0 - sp, s.y0 - sp, s.x1 + sp, s.y1 + sp):
                for o in bins.get(k, ()):
                    if id(o) in seen:
                        continue
                    seen.add(id(o))
                    d = gap(s, o)
                    if d >= sp:
                        continue
                    if touch_ok:
                        if s.net is not None and s.net == o.net:
                            continue      # one net: notches are left to closing_violations
                        if s.net is None and o.net is None and d <= 0:
                            continue      # npc squares that overlap merge into one
                    return False
        return True

    # -- unit shapes at grid nodes ------------------------------------------------------------
    def node(self, c, r, layer, net) -> Rect:
        w = self.r["li.1"] if layer == LI else self.r["poly.1a"]
        x, y = self.g.xs[c], self.g.ys[r]
        return Rect(layer, x - w // 2, y - w // 2, x + w - w // 2, y + w - w // 2, net)

    def edge_rect(self, a, b, layer, net) -> Rect:
        w = self.r["li.1"] if layer == LI else self.r["poly.1a"]
        (c0, r0), (c1, r1) = sorted([a, b])
        x0, y0, x1, y1 = self.g.xs[c0], self.g.ys[r0], self.g.xs[c1], self.g.ys[r1]
        return Rect(layer, x0 - w // 2, y0 - w // 2, x1 + w - w // 2, y1 + w - w // 2, net)

    def contact(self, c, r, net) -> list[Rect]:
        """licon1 on poly at a node: li1 pad (li.5 along x), poly pad (licon.8a along x, licon.8 along y), npc."""
        R = self.r
        lic = R["licon.1"]
        x, y = self.g.xs[c], self.g.ys[r]
        h = lic // 2
        li_x, po_x, po_y = h + R["li.5"], h + R["licon.8a"], h + R["licon.8"]
        npc = h + R.t("npc_enclosure")
        return [Rect("licon.poly", x - h, y - h, x + lic - h, y + lic - h, net),
                Rect(LI, x - li_x, y - h, x + li_x, y + lic - h, net),
                Rect(PO, x - po_x, y - po_y, x + po_x, y + po_y, net),
                Rect("npc", x - npc, y - npc, x + npc, y + npc, None)]

    # -- search ------------------------------------------------------------------------------
    def _ok(self, shapes, cache, key) -> bool:
        v = cache.get(key)
        if v is None:
            v = all(self.legal(s) for s in shapes)
            cache[key] = v
        return v

    def _moves(self, state, net, cache):
        c, r, layer = state
        g = self.g
        step = 10 if layer == LI else 25
        for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            c2, r2 = c + dc, r + dr
            if not (0 <= c2 < g.cols and 0 <= r2 < len(g.ys)):
                continue
            owner = self.occupied.get((c2, r2, layer))
            if owner is not None and owner != net:
                continue
            shapes = (self.node(c2, r2, layer, net), self.edge_rect((c, r), (c2, r2), layer, net))
            if self._ok(shapes, cache, ("m", c, r, c2, r2, layer)):
                yield (c2, r2, layer), step
        other = PO if layer == LI else LI
        owner = self.occupied.get((c, r, other))
        if (c, r) not in self.contacts and (owner is None or owner == net):
            if self._ok(self.contact(c, r, net), cache, ("c", c, r)):
                yield (c, r, other), 40

    def _search(self, net, sources, targets, cache):
        """A* from any source state to any target state; returns the list of states or None."""
        if not targets:
            return None
        tlist = list(targets)

        def h(s):
            return min(abs(s[0] - t[0]) * 10 + abs(s[1] - t[1]) * 10 for t in tlist)

        dist = {s: 0 for s in sources}
        prev = {}
        heap = [(h(s), 0, s) for s in sorted(sources)]
        heapq.heapify(heap)
        while heap:
            f, d, s = heapq.heappop(heap)
            if d > dist.get(s, 1 << 60):
                continue
            if s in targets:
                path = [s]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for t, w in self._moves(s, net, cache):
                nd = d + w
                if nd < dist.get(t, 1 << 60):
                    dist[t] = nd
                    prev[t] = s
                    heapq.heappush(heap, (nd + h(t), nd, t))
        return None

    def _commit(self, net, path, extra=(), more=(), tag=""):
        drawn = []
        if tag and extra:
            self.tags[tag] = extra[0]
        for m in more:
            self.occupied[m] = net
        for i, s in enumerate(path):
            c, r, layer = s
            if i and path[i - 1][:2] == (c, r):          # layer change: a contact
                for x in self.contact(c, r, net):
                    drawn.append(x)
                self.contacts.add((c, r))
                for lay in (LI, PO):
                    self.occupied[(c, r, lay)] = net
                continue
            if (c, r, layer) not in self.occupied:
                drawn.append(self.node(c, r, layer, net))
                self.occupied[(c, r, layer)] = net
            if i and path[i - 1][2] == layer:
                drawn.append(self.edge_rect(path[i - 1][:2], (c, r), layer, net))
        drawn += list(extra)
        for x in drawn:
            self.add(x)

    def route(self, net: Net) -> bool:
        """Join every group of `net`; False if one cannot be reached (nothing is undone)."""
        groups = list(net.groups)
        seeds = [g for g in groups if g.fixed] or [groups[0]]
        first = seeds[0]
        groups.remove(first)
        tree: set = set()
        if first.fixed:
            tree |= {(o.c, o.r, o.layer) for o in first.options}
        else:
            for o in first.options:   # the first option that can be drawn seeds the tree
                if all(self.legal(x) for x in (*o.extra, self.node(o.c, o.r, o.layer, net.name))):
                    self._commit(net.name, [(o.c, o.r, o.layer)], o.extra, o.more, o.tag)
                    tree.add((o.c, o.r, o.layer))
                    break
            else:
                return False
        while groups:
            cache: dict = {}
            targets = {}
            for g in groups:
                for o in g.options:
                    if all(self.occupied.get(m, net.name) == net.name for m in o.more) and \
                            all(self.legal(x) for x in o.extra):
                        targets.setdefault((o.c, o.r, o.layer), (g, o))
            path = self._search(net.name, tree, targets, cache)
            if path is None:
                return False
            g, o = targets[path[-1]]
            self._commit(net.name, path, o.extra, o.more, o.tag)
            tree |= set(path)
            if g.fixed:
                tree |= {(x.c, x.r, x.layer) for x in g.options}
            groups.remove(g)
        return True


def closing_violations(rects: list[Rect], layer: str, space: int) -> float:
    """Area (nm^2) of the gaps narrower than `space` between shapes of one layer, any net:
    the merged shapes grown and shrunk by space/2, less the shapes themselves."""
    polys = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in rects if s.layer == layer]
    if not polys:
        return 0.0
    merged = gdstk.boolean(polys, [], "or")
    d = space / 2 - 0.5
    closed = gdstk.offset(gdstk.offset(merged, d, join="miter", tolerance=2), -d, join="miter", tolerance=2)
    extra = gdstk.boolean(closed, merged, "not")
    return sum(p.area() for p in extra)
