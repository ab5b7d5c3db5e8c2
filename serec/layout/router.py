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
    cache: dict = field(default_factory=dict, repr=False, compare=False)   # shapes at nodes, shared by its routers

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
        # the same numbers as flat lookups for the inner loops
        self._space = {a: tuple((b, sp, touch) for b, (sp, touch) in lst) for a, lst in self.spacing.items()}
        self._half = {layer: -(-v // 2) for layer, v in self.edge.items()}
        self._w = {LI: r["li.1"], PO: r["poly.1a"]}
        self._nodes = grid.cache.setdefault("node", {})
        self._edges = grid.cache.setdefault("edge", {})
        self._contact_shapes = grid.cache.setdefault("contact", {})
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
        x0, y0, x1, y1, net = s.x0, s.y0, s.x1, s.y1, s.net
        half = self._half.get(s.layer)
        if half is not None and (x0 < half or x1 > self.g.width - half):
            return False
        bins, B = self._bins, self.BIN
        for other_layer, sp, touch_ok in self._space.get(s.layer, ()):
            for i in range((x0 - sp) // B, (x1 + sp) // B + 1):
                for j in range((y0 - sp) // B, (y1 + sp) // B + 1):
                    for o in bins.get((other_layer, i, j), ()):
                        # gap(s, o), inline; a shape met in two bins is judged twice alike
                        dx, t = o.x0 - x1, x0 - o.x1
                        if t > dx:
                            dx = t
                        if dx >= sp:
                            continue      # the gap is at least the larger of dx, dy
                        dy, t = o.y0 - y1, y0 - o.y1
                        if t > dy:
                            dy = t
                        if dy >= sp:
                            continue
                        if dx <= 0 and dy <= 0:
                            d = dx if dx > dy else dy
                        elif dx <= 0:
                            d = dy
                        elif dy <= 0:
                            d = dx
                        else:
                            d = (dx * dx + dy * dy) ** 0.5
                        if d >= sp:
                            continue
                        if touch_ok:
                            if net is not None and net == o.net:
                                continue      # one net: notches are left to closing_violations
                            if net is None and o.net is None and d <= 0:
                                continue      # npc squares that overlap merge into one
                        return False
        return True

    # -- unit shapes at grid nodes ------------------------------------------------------------
    def node(self, c, r, layer, net) -> Rect:
        key = (c, r, layer, net)
        s = self._nodes.get(key)
        if s is None:
            w = self._w.get(layer, self._w[PO])
            x, y = self.g.xs[c], self.g.ys[r]
            s = self._nodes[key] = Rect(layer, x - w // 2, y - w // 2, x + w - w // 2, y + w - w // 2, net)
        return s

    def edge_rect(self, a, b, layer, net) -> Rect:
        (c0, r0), (c1, r1) = sorted([a, b])
        key = (c0, r0, c1, r1, layer, net)
        s = self._edges.get(key)
        if s is None:
            w = self._w.get(layer, self._w[PO])
            x0, y0, x1, y1 = self.g.xs[c0], self.g.ys[r0], self.g.xs[c1], self.g.ys[r1]
            s = self._edges[key] = Rect(layer, x0 - w // 2, y0 - w // 2, x1 + w - w // 2, y1 + w - w // 2, net)
        return s

    def contact(self, c, r, net) -> list[Rect]:
        """licon1 on poly at a node: li1 pad (li.5 along x), poly pad (licon.8a along x, licon.8 along y), npc."""
        key = (c, r, net)
        shapes = self._contact_shapes.get(key)
        if shapes is None:
            shapes = self._contact_shapes[key] = tuple(self._contact(c, r, net))
        return list(shapes)

    def _contact(self, c, r, net) -> list[Rect]:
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
            # the edge's rectangle holds both its nodes' squares (same width), and a net's shape is
            # only ever excused against shapes of its own net, whatever their distance: where the
            # edge keeps every spacing so does the node it reaches, so the edge alone decides,
            # and either way along it
            key = ("m", min((c, r), (c2, r2)), max((c, r), (c2, r2)), layer)
            ok = cache.get(key)
            if ok is None:
                ok = cache[key] = self.legal(self.edge_rect((c, r), (c2, r2), layer, net))
            if ok:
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
        # the estimate depends on a state's node only: each node's is worked out once a search,
        # over the targets' distinct nodes
        tnodes = {(t[0], t[1]) for t in targets}
        est: dict = {}

        def h(s):
            k = (s[0], s[1])
            v = est.get(k)
            if v is None:
                v = est[k] = min(abs(k[0] - a) * 10 + abs(k[1] - b) * 10 for a, b in tnodes)
            return v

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

    def _extra(self, o: Option, net: str) -> tuple[Rect, ...]:
        """The option's shapes, plus the li1 square of its node where an mcon lands on a node the
        net holds only in part (a contact strap ending inside it): li1 must lie all under an mcon."""
        if o.layer != LI or self.occupied.get((o.c, o.r, LI)) != net:
            return o.extra
        for m in o.extra:
            if m.layer == "mcon" and not any(s.layer == LI and s.net == net and s.x0 <= m.x0 and s.y0 <= m.y0
                                             and s.x1 >= m.x1 and s.y1 >= m.y1 for s in self.shapes):
                return o.extra + (self.node(o.c, o.r, LI, net),)
        return o.extra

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
                    if (o.c, o.r, o.layer) in targets:
                        continue
                    extra = self._extra(o, net.name)
                    if all(self.occupied.get(m, net.name) == net.name for m in o.more) and \
                            all(self.legal(x) for x in extra):
                        targets[(o.c, o.r, o.layer)] = (g, o, extra)
            path = self._search(net.name, tree, targets, cache)
            if path is None:
                return False
            g, o, extra = targets[path[-1]]
            self._commit(net.name, path, extra, o.more, o.tag)
            tree |= set(path)
            if g.fixed:
                tree |= {(x.c, x.r, x.layer) for x in g.options}
            groups.remove(g)
        return True


def _gaps(rects: list[Rect], layer: str, space: int) -> list:
    """The gaps narrower than `space` between shapes of one layer, any net, as polygons: the merged
    shapes grown and shrunk by space/2, less the shapes themselves."""
    polys = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in rects if s.layer == layer]
    if not polys:
        return []
    merged = gdstk.boolean(polys, [], "or")
    d = space / 2 - 0.5
    closed = gdstk.offset(gdstk.offset(merged, d, join="miter", tolerance=2), -d, join="miter", tolerance=2)
    return gdstk.boolean(closed, merged, "not")


def notch_fills(router: Router, layer: str, space: int) -> list[Rect] | None:
    """Rectangles that close every gap narrower than `space` on `layer` between shapes of one net
    (a notch: same-net shapes may touch, but a slot between them is a spacing error too); None
    if a gap lies between two nets, which no fill may close."""
    out = []
    for poly in _gaps(router.shapes, layer, space):
        ys = sorted({round(y) for _, y in poly.points})
        (bx0, _), (bx1, _) = poly.bounding_box()
        pieces = []
        for y0, y1 in zip(ys, ys[1:]):
            slab = gdstk.rectangle((bx0 - 1, y0), (bx1 + 1, y1))
            for q in gdstk.boolean(poly, slab, "and"):
                (x0, qy0), (x1, qy1) = q.bounding_box()
                pieces.append((round(x0), round(qy0), round(x1), round(qy1)))
        nets = set()
        for x0, y0, x1, y1 in pieces:
            probe = Rect(layer, x0, y0, x1, y1)
            nets |= {s.net for s in router.shapes if s.layer == layer and gap(probe, s) <= 0}
        if len(nets) != 1:
            return None
        net = nets.pop()
        out += [Rect(layer, *pc, net) for pc in pieces]
    return out


def narrow_parts(rects: list[Rect], layer: str, width: int) -> float:
    """Area (nm^2) of the merged shapes of one layer narrower than `width` (a neck where two
    shapes overlap by a sliver): the shapes less their opening by width/2."""
    polys = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in rects if s.layer == layer]
    if not polys:
        return 0.0
    merged = gdstk.boolean(polys, [], "or")
    d = width / 2 - 0.5
    opened = gdstk.offset(gdstk.offset(merged, -d, join="miter", tolerance=2), d, join="miter", tolerance=2)
    return sum(p.area() for p in gdstk.boolean(merged, opened, "not"))


def facing_violations(rects: list[Rect], layer: str, space: int) -> int:
    """Pairs of facing edges of the merged shapes of one layer, any net, closer than `space` where
    they overlap (a notch too shallow for the closing to see: a gate's end over a wire that
    passes beside its stub, say), as the DRC decks measure a space."""
    polys = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in rects if s.layer == layer]
    if not polys:
        return 0
    merged = gdstk.boolean(polys, [], "or")
    edges = {0: [], 1: []}           # axis 0: horizontal edges (at y), 1: vertical edges (at x)
    for poly in merged:
        pts = [(round(x), round(y)) for x, y in poly.points]
        for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]):
            if y0 == y1 and x0 != x1:
                edges[0].append((y0, min(x0, x1), max(x0, x1)))
            elif x0 == x1 and y0 != y1:
                edges[1].append((x0, min(y0, y1), max(y0, y1)))
    n = 0
    for axis, es in edges.items():
        # which side of each edge the shape lies on: probe 1 nm off its middle
        probe = [((a + b) / 2, c + 1) if axis == 0 else (c + 1, (a + b) / 2) for c, a, b in es]
        after = gdstk.inside(probe, merged)
        ends = [(c, a, b) for (c, a, b), inside in zip(es, after) if not inside]   # the shape ends here
        starts = [(c, a, b) for (c, a, b), inside in zip(es, after) if inside]     # the shape starts here
        for c0, a0, b0 in ends:
            for c1, a1, b1 in starts:
                if 0 < c1 - c0 < space and min(b0, b1) > max(a0, a1):
                    n += 1
    return n


def closing_violations(rects: list[Rect], layer: str, space: int) -> float:
    """Area (nm^2) of the gaps narrower than `space` between shapes of one layer, any net."""
    return sum(p.area() for p in _gaps(rects, layer, space))
