"""The I-ECRL cell generator: a topology and its sizes in, a drawn cell out.

How a topology becomes a layout:
1. Strips. Each pull-down network is ordered along a diffusion strip by an Euler walk over its
   devices (source/drain nets shared where the walk allows, an empty column where it breaks);
   an inner series node shared by two neighbours gets no contact. The PMOS latch is one strip
   Y | P1 | PC | P2 | YB. Columns, gates and contacts alike, sit on the access grid.
2. Floorplan. Either both networks share one NMOS strip, or they are stacked (one strip each,
   with a channel of poly-contact rows between them) to keep the cell narrow; the latch sits in
   the n-well above. Every order, stacking, offset and width is a candidate, narrowest first.
3. Routing. The grid router (serec/layout/router.py) joins every net in li1 and poly: VGND to
   the rail, PC to an mcon on its met1 track, Y/YB across the strips and the latch gates, and
   each input across its gates. The first candidate that routes and passes the merged-shape
   checks is the cell.
4. Pins. Each signal pin is two li1 access points on the net, chosen so that a true and a
   complement pin never share a vertical track.
No layout number lives here: every length comes from the rule table.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..layout.canvas import Canvas, Rect
from ..layout.parts import contact_rows, frame
from ..layout.router import LI, PO, Grid, Group, Net, Option, Router, closing_violations
from ..rules import Rules
from .netlist import Device, Topology

MAX_TRIES = 400
PER_BUCKET = 12


class NoLayout(RuntimeError):
    pass


# -- strips ----------------------------------------------------------------------------------
# an item is one column: ("c", net) contact, ("g", net, device) gate, ("x",) empty, ("i", net) bare inner node

def _items(seq, internal: set[str], inner_cols: bool) -> tuple:
    out = []
    prev = None
    for d, flip in seq:
        a, b = (d.s, d.d) if flip else (d.d, d.s)
        if prev is None:
            out.append(("c", a))
        elif prev != a:
            out += [("x",), ("c", a)]
        elif prev in internal:
            out[-1] = ("i", a)
            if not inner_cols:
                out.pop()
        out.append(("g", d.g, d.name))
        out.append(("c", b))
        prev = b
    return tuple(out)


def strip_orders(devs: tuple[Device, ...], internal: set[str], inner_cols: bool) -> list[tuple]:
    """Every column sequence of `devs` with the fewest diffusion breaks."""
    best: dict[tuple, int] = {}
    for perm in itertools.permutations(devs):
        for flips in itertools.product((False, True), repeat=len(devs)):
            items = _items(list(zip(perm, flips)), internal, inner_cols)
            best[items] = sum(1 for i in items if i[0] == "x")
    fewest = min(best.values())
    return sorted(k for k, v in best.items() if v == fewest)


def _internal(topo: Topology) -> set[str]:
    count: dict[str, int] = {}
    for d in topo.devices:
        for n in (d.d, d.s):
            count[n] = count.get(n, 0) + 1
    return {n for n, k in count.items() if k == 2 and n not in topo.ports}


@dataclass(frozen=True)
class Strip:
    items: tuple
    offset: int      # column of the first item
    y0: int          # diffusion bottom (nm)
    w: int           # diffusion height: the device width
    l: int           # gate length
    kind: str        # "n" or "p"

    @property
    def y1(self):
        return self.y0 + self.w

    def columns(self):
        return [(self.offset + i, it) for i, it in enumerate(self.items)]


@dataclass(frozen=True)
class Plan:
    cols: int
    strips: tuple[Strip, ...]


def _latch_items(topo: Topology) -> list[tuple]:
    p1, p2 = topo.latch
    fwd = (("c", p1.d), ("g", p1.g, p1.name), ("c", p1.s), ("g", p2.g, p2.name), ("c", p2.d))
    return [fwd, fwd[::-1]]


def _channel_y(r: Rules, below_top: int, rows: int) -> int | None:
    """Bottom of a strip stacked over one ending at `below_top`, leaving `rows` poly-contact rows."""
    lic = r["licon.1"]
    ys = [r.track_y(k) for k in range(r.tv("tracks.count"))]
    free = [y for y in ys if y - lic // 2 - r["licon.14"] >= below_top]
    if len(free) < rows:
        return None
    return r.snap_up(free[rows - 1] + lic - lic // 2 + r["licon.14"])


def _floorplans(r: Rules, topo: Topology, sz: dict[str, int]):
    """(name, [(items options, y0)] per NMOS strip) for one shared strip and for stacking."""
    nets = topo.networks()
    internal = _internal(topo)
    nb, wn = r.t("ndiff_bottom"), sz["wn"]
    top_max = r.t("nwell.bottom") - r["difftap.9"]
    plans = []
    for inner in (False, True):
        per = {o: strip_orders(d, internal, inner) for o, d in nets.items()}
        o1, o2 = list(nets)
        single = []
        for a, b in ((o1, o2), (o2, o1)):
            for x in per[a]:
                for y in per[b]:
                    if x[-1] == y[0]:
                        single.append(x + y[1:])
                    else:
                        single.append(x + (("x",),) + y)
        if nb + wn <= top_max:
            plans.append(("single", [(sorted(set(single)), nb)]))
        for rows in (2, 3, 1):
            yu = _channel_y(r, nb + wn, rows)
            if yu is None or yu + wn > top_max:
                continue
            for lo, hi in ((o1, o2), (o2, o1)):
                plans.append((f"stack{rows}", [(per[lo], nb), (per[hi], yu)]))
    return plans


def _candidates(r: Rules, topo: Topology, sz: dict[str, int]):
    """Plans in the order they are tried: narrowest first, then the shortest estimated wiring."""
    pb = r.t("pdiff_bottom")
    cands = []
    for rank, (name, strips) in enumerate(_floorplans(r, topo, sz)):
        if len(strips) == 1:
            combos = [((it, 0),) for it in strips[0][0]]
        else:
            (lo, _), (hi, _) = strips
            combos = [((a, 0), (b, s)) for a in lo for b in hi for s in range(-3, 4)]
        for combo in combos:
            base = min(s for _, s in combo)
            nstrips = [Strip(it, 1 + s - base, y0, sz["wn"], sz["ln"], "n")
                       for (it, s), (_, y0) in zip(combo, strips)]
            span = max(s.offset + len(s.items) for s in nstrips)
            for p_items in _latch_items(topo):
                for po in range(1, max(span, 1 + len(p_items)) - len(p_items) + 2):
                    ps = Strip(p_items, po, pb, sz["wp"], sz["lp"], "p")
                    allst = nstrips + [ps]
                    cols = max(s.offset + len(s.items) for s in allst) + 1
                    for extra in (0, 1):
                        cands.append(((_crossings(allst), cols + extra, rank, _wire_estimate(allst)), Plan(cols + extra, tuple(allst))))
    cands.sort(key=lambda c: c[0])
    # a few of each crossing count, width and floorplan, so every kind gets its turn
    seen: dict = {}
    out = []
    for key, p in cands:
        b = (key[0], key[1], key[2])
        seen[b] = seen.get(b, 0) + 1
        if seen[b] <= PER_BUCKET:
            out.append(p)
    return out


def _crossings(strips) -> int:
    """Columns where a contact must pass a strip above or below that holds another net there:
    outputs rise from the NMOS strips to the latch, VGND falls to the rail."""
    at = {}
    for i, s in enumerate(strips):
        for c, it in s.columns():
            at[(i, c)] = it
    n = 0
    for i, s in enumerate(strips):
        for c, it in s.columns():
            if it[0] != "c":
                continue
            down = it[1] == "VGND"
            others = range(i) if down else range(i + 1, len(strips) - (s.kind == "n"))
            for j in others:
                o = at.get((j, c))
                if o is not None and o[0] in "cg" and o[1] != it[1]:
                    n += 1
    return n


def _wire_estimate(strips) -> int:
    where: dict[str, list[int]] = {}
    for s in strips:
        for c, it in s.columns():
            if it[0] in "cg" and it[1] not in ("VGND",):
                where.setdefault(it[1], []).append(c)
    return sum(max(v) - min(v) for v in where.values())


# -- routing one plan ------------------------------------------------------------------------

def _fixed(r: Rules, plan: Plan, grid: Grid, router: Router):
    """Place strips, contacts, gates and rails; return the nets' terminal groups."""
    lic, li_w = r["licon.1"], r["li.1"]
    pad = lic // 2 + r["li.5"]
    half_ext = lic // 2 + r["licon.5a"]
    H = grid.height
    lw = r.t("rails.li1_width")
    router.add(Rect(LI, 0, -lw // 2, grid.width, lw // 2, "VGND"))
    router.add(Rect(LI, 0, H - lw // 2, grid.width, H + lw // 2, "VPWR"))
    groups: dict[str, list[Group]] = {}
    for s in plan.strips:
        # diffusion runs between breaks
        run = []
        for c, it in s.columns() + [(None, ("x",))]:
            if it[0] == "x":
                if run:
                    x0, x1 = grid.xs[run[0]] - half_ext, grid.xs[run[-1]] + half_ext
                    d = Rect(f"diff.{s.kind}", x0, s.y0, x1, s.y1, None)
                    router.add(d)
                run = []
            else:
                run.append(c)
        rows = contact_rows(r, s.y0, s.y1, r["licon.5c"])
        for c, it in s.columns():
            x = grid.xs[c]
            if it[0] == "c":
                net = it[1]
                for y in rows:
                    router.add(Rect("licon.diff", x - lic // 2, y - lic // 2, x + lic - lic // 2, y + lic - lic // 2, net))
                strap = Rect(LI, x - li_w // 2, rows[0] - pad, x + li_w - li_w // 2, rows[-1] + pad, net)
                router.add(strap)
                opts = []
                for k, y in enumerate(grid.ys):
                    if y - li_w // 2 <= strap.y1 and y + li_w - li_w // 2 >= strap.y0:
                        router.occupied[(c, k, LI)] = net
                        opts.append(Option(c, k, LI))
                if not opts:
                    raise NoLayout("a contact strap covers no grid node")
                groups.setdefault(net, []).append(Group(opts, fixed=True, name=f"{net}@{c}"))
            elif it[0] == "g":
                net, l = it[1], s.l
                e = r["poly.8"]
                gate = Rect(PO, x - l // 2, s.y0 - e, x + l - l // 2, s.y1 + e, net)
                router.add(gate)
                router.tags[f"gate:{it[2]}"] = gate
                w = r["poly.1a"]
                clear = r["poly.4"]
                opts = []
                above = [k for k, y in enumerate(grid.ys) if y - w // 2 >= s.y1 + clear][:2]
                below = [k for k, y in enumerate(grid.ys) if y + w - w // 2 <= s.y0 - clear][-2:]
                for k in above:
                    stub = Rect(PO, x - l // 2, s.y1 + clear, x + l - l // 2, grid.ys[k] + w - w // 2, net)
                    opts.append(Option(c, k, PO, (stub,), tag=f"stub:{it[2]}"))
                for k in below:
                    stub = Rect(PO, x - l // 2, grid.ys[k] - w // 2, x + l - l // 2, s.y0 - clear, net)
                    opts.append(Option(c, k, PO, (stub,), tag=f"stub:{it[2]}"))
                for k, y in enumerate(grid.ys):
                    if s.y0 - e <= y <= s.y1 + e:
                        router.occupied[(c, k, PO)] = net
                groups.setdefault(net, []).append(Group(opts, name=f"{net}.g@{c}"))
    # VGND joins its rail (a node on row 0 touches it); PC lands an mcon on its met1 track
    if "VGND" in groups:
        groups["VGND"].append(Group([Option(c, 0, LI) for c in range(grid.cols)], name="rail"))
    mc = r["mcon.1"]
    for net, k in r.tv("power_clocks.tracks").items():
        if net in groups:
            y = grid.ys[k]
            groups[net].append(Group([Option(c, k, LI, (Rect("mcon", grid.xs[c] - mc // 2, y - mc // 2,
                                                               grid.xs[c] + mc - mc // 2, y + mc - mc // 2, net),))
                                      for c in range(grid.cols)], name="track"))
    return groups


def _pin_group(r: Rules, grid: Grid, router: Router, net: str) -> Group:
    """Two joined li1 nodes on access rows, one above the other or side by side: a pin."""
    rows = _access_rows(r, grid)
    opts = []
    for c in range(grid.cols):
        for k in sorted(rows):
            for b in ((c, k + 1), (c + 1, k)):
                if b[0] < grid.cols and b[1] in rows:
                    extra = (router.node(*b, LI, net), router.edge_rect((c, k), b, LI, net))
                    opts.append(Option(c, k, LI, extra, ((*b, LI),)))
    return Group(opts, name="pin")


def _route(r: Rules, topo: Topology, plan: Plan, tries: int = 6):
    """Route every net of the plan; a net that fails goes first in the next try."""
    site = r.t("site.width")
    grid = Grid(r, plan.cols, plan.cols * site, r.t("row_height"))
    order = sorted(topo.ports, key=lambda n: (n in topo.inputs, n))
    for _ in range(tries):
        router = Router(grid)
        groups = _fixed(r, plan, grid, router)
        for n in topo.inputs:
            groups[n].append(_pin_group(r, grid, router, n))
        nets = [n for n in order if n in groups and len(groups[n]) > 1]
        failed = next((n for n in nets if not router.route(Net(n, groups[n]))), None)
        if failed is None:
            return (router, grid) if _clean(r, router) else None
        order = [failed] + [n for n in order if n != failed]
    return None


def _clean(r: Rules, router: Router) -> bool:
    shapes = router.shapes
    if closing_violations(shapes, LI, r["li.3"]) or closing_violations(shapes, PO, r["poly.2"]):
        return False
    if closing_violations(shapes, "npc", r["npc.2"]):
        return False
    return True


# -- pins ------------------------------------------------------------------------------------

def _access_rows(r: Rules, grid: Grid) -> set[int]:
    """Rows on which a met1 landing pad keeps met1.2 from the rails and the power-clock tracks."""
    ey = r["mcon.1"] // 2 + r["met1.4"]
    mw, pw = r.t("rails.met1_width"), r.t("power_clocks.width")
    blocks = [(-mw // 2, mw // 2), (grid.height - mw // 2, grid.height + mw // 2)]
    for k in r.tv("power_clocks.tracks").values():
        y = grid.ys[k]
        blocks.append((y - pw // 2, y + pw // 2))
    ok = set()
    for k, y in enumerate(grid.ys):
        if all(y + ey + r["met1.2"] <= b0 or y - ey - r["met1.2"] >= b1 for b0, b1 in blocks):
            ok.add(k)
    return ok


def _pins(r: Rules, topo: Topology, router: Router, grid: Grid):
    """Each signal pin: two li1 nodes of the net on access rows, joined, off its partner's tracks."""
    rows = _access_rows(r, grid)
    li_nodes = {}
    for (c, k, lay), net in router.occupied.items():
        if lay == LI:
            li_nodes.setdefault(net, set()).add((c, k))
    joined = set()
    for s in router.shapes:
        if s.layer == LI and s.net:
            joined.add(s)

    def connected(net, a, b):
        # the segment between two nodes must lie in one li1 shape of the net
        e = router.edge_rect(a, b, LI, net)
        return any(s.net == net and s.x0 <= e.x0 and s.x1 >= e.x1 and s.y0 <= e.y0 and s.y1 >= e.y1 for s in joined)

    chosen: dict[str, list[tuple[int, int]]] = {}
    for net in topo.inputs + topo.outputs:
        partner = net[:-1] if net.endswith("B") and net[:-1] in topo.ports else net + "B"
        taken = {c for c, _ in chosen.get(partner, [])}
        nodes = sorted(li_nodes.get(net, ()))
        pairs = []
        for (c, k) in nodes:
            for dc, dk in ((0, 1), (1, 0)):
                b = (c + dc, k + dk)
                if b in li_nodes[net] and k in rows and b[1] in rows and connected(net, (c, k), b):
                    pairs.append(((c, k), b))
        # extend: a new li1 node beside one of the net's nodes, on an access row
        if not pairs:
            for (c, k) in nodes:
                for dc, dk in ((0, 1), (0, -1), (1, 0), (-1, 0)):
                    b = (c + dc, k + dk)
                    if not (0 <= b[0] < grid.cols and 0 <= b[1] < len(grid.ys)) or b in router.occupied:
                        continue
                    if k in rows and b[1] in rows:
                        shapes = (router.node(*b, LI, net), router.edge_rect((c, k), b, LI, net))
                        if all(router.legal(x) for x in shapes):
                            pairs.append(((c, k), b, shapes))
        pairs.sort(key=lambda p: (len({p[0][0], p[1][0]} & taken) > 0, p[0][0] != p[1][0], p[0][1], p[0][0]))
        if not pairs or {pairs[0][0][0], pairs[0][1][0]} & taken:
            return None
        p = pairs[0]
        if len(p) == 3:
            for x in p[2]:
                router.add(x)
            router.occupied[(*p[1], LI)] = net
            li_nodes[net].add(p[1])
        chosen[net] = [p[0], p[1]]
    return chosen


# -- the cell --------------------------------------------------------------------------------

_PLANS: dict = {}


def _plan_and_route(r: Rules, topo: Topology, sizes: tuple):
    key = (id(r), topo.name, sizes)
    if key not in _PLANS:
        _PLANS[key] = (r, _search(r, topo, dict(sizes)))   # r kept alive so its id stays unique
    return _PLANS[key][1]


def _search(r: Rules, topo: Topology, sz: dict):
    tried = 0
    for plan in _candidates(r, topo, sz):
        tried += 1
        if tried > MAX_TRIES:
            break
        res = _route(r, topo, plan)
        if res is None:
            continue
        router, grid = res
        pins = _pins(r, topo, router, grid)
        if pins is None or not _clean(r, router):
            continue
        return plan, router, grid, pins
    raise NoLayout(f"{topo.name}: no candidate routed in {min(tried, MAX_TRIES)} tries")


LAYER = {"licon.poly": "licon1", "licon.diff": "licon1", "diff.n": "diff", "diff.p": "diff"}


def draw_iecrl(r: Rules, sizes: dict[str, int] | None = None, *, topo: Topology) -> Canvas:
    sz = sizes or r.sizes(topo.name)
    plan, router, grid, pins = _plan_and_route(r, topo, tuple(sorted(sz.items())))
    cv = Canvas(r, topo.name, width=grid.width, height=grid.height)
    frame(cv)
    for s in router.shapes:
        if s.layer == LI and s.net in ("VGND", "VPWR") and s.x0 == 0 and s.x1 == grid.width:
            continue   # the rails: frame() draws them
        cv.rects.append(Rect(LAYER.get(s.layer, s.layer), s.x0, s.y0, s.x1, s.y1, s.net))
    for net, pts in pins.items():
        (c0, k0), (c1, k1) = sorted(pts)
        a = router.node(c0, k0, LI, net)
        b = router.node(c1, k1, LI, net)
        cv.rect("li1.pin", a.x0, a.y0, b.x1, b.y1, net)
        cv.label("li1.label", net, grid.xs[c0], grid.ys[k0])
        cv.pins[net] = "input" if net in topo.inputs else "output"
    H = grid.height
    nw = r.t("nwell.bottom")
    xo = r.t("access.x_offset")
    cv.rect("nwell.pin", 0, nw, grid.width, H, "VPB")
    cv.label("nwell.label", "VPB", xo, H - r.t("rails.met1_width"))
    cv.rect("pwell.pin", 0, 0, grid.width, nw, "VNB")
    cv.label("pwell.label", "VNB", xo, 0)
    cv.pins["VPB"] = "nwell"
    cv.pins["VNB"] = "pwell"
    cv.tags.update({k: Rect(LAYER.get(v.layer, v.layer), v.x0, v.y0, v.x1, v.y1, v.net) for k, v in router.tags.items()})
    return cv
