"""The cell generator: a topology and its sizes in, a drawn cell out (I-ECRL and static CMOS).

How a topology becomes a layout:
1. Strips. Each NMOS network of a stage is ordered along a diffusion strip by an Euler walk over
   its devices (source/drain nets shared where the walk allows, an empty column where it
   breaks); an inner series node shared by two neighbours gets no contact. The stage's PMOS
   devices (the latch Y | P1 | PC | P2 | YB, or a CMOS pull-up) are one strip in the n-well.
   Columns, gates and contacts alike, sit on the access grid. A device wider than the table's
   widest finger is folded into equal fingers: each series chain (a lone device is a chain of
   one) drawn as the chain, then its mirror (Y A n1 B VGND B n1 A Y), so every finger of a
   device has the same terminals (netgen adds their W) and each copy of an inner node gets a
   contact the router joins. The fewest fingers that route are taken.
2. Floorplan. Either a stage's networks share one NMOS strip, or they are stacked (one strip
   each, with a channel of poly-contact rows between them) to keep the cell narrow. Every order,
   stacking, offset and width is a candidate, narrowest first. A cell of several stages (the
   flip-flop) puts them side by side, sharing the empty column between them.
3. Routing. The grid router (serec/layout/router.py) joins every net in li1 and poly: VGND and
   VPWR to their rails, each power clock to an mcon on its met1 track, outputs across the strips
   and the latch gates, a stage's outputs to the next stage's gates, and each input across its
   gates. The first candidate that routes and passes the merged-shape checks is the cell. A
   candidate the first way cannot route gets a second: a net that reaches its rail is joined to
   the whole rail, and notches between shapes of one net are filled. No candidate is wider
   than the tap spacing.
4. Pins. Each signal pin is two li1 access points on the net, chosen so that a true and a
   complement pin never share a vertical track.
No layout number lives here: every length comes from the rule table.
"""
from __future__ import annotations

import hashlib
import itertools
import json
import os
from dataclasses import dataclass
from pathlib import Path

from ..layout.canvas import Canvas, Rect
from ..layout.parts import contact_rows, frame
from ..layout.router import (LI, PO, Grid, Group, Net, Option, Router, closing_violations, facing_violations,
                             narrow_parts, notch_fills)
from ..rules import Rules, nm
from .netlist import Device, Stage, Topology, _owner
from .variants import HVT_KIND

MAX_TRIES = 400
PER_BUCKET = 12
COMBINE = 20      # plans of each stage tried in combination


class NoLayout(RuntimeError):
    pass


# -- strips ----------------------------------------------------------------------------------
# an item is one column: ("c", net) contact, ("g", net, device) gate, ("x",) empty, ("i", net) bare inner node

def _items(seq, internal: set[str], inner_cols: bool) -> tuple:
    """Columns of a sequence of (device, flipped[, gate name]) along one strip."""
    out = []
    prev = None
    for d, flip, *name in seq:
        a, b = (d.s, d.d) if flip else (d.d, d.s)
        if prev is None:
            out.append(("c", a))
        elif prev != a:
            out += [("x",), ("c", a)]
        elif prev in internal:
            out[-1] = ("i", a)
            if not inner_cols:
                out.pop()
        out.append(("g", d.g, name[0] if name else d.name))
        out.append(("c", b))
        prev = b
    return tuple(out)


def strip_orders(devs: tuple[Device, ...], internal: set[str], inner_cols: bool, nf: int = 1) -> list[tuple]:
    """Every column sequence of `devs` with the fewest diffusion breaks. Unfolded, every order of
    the devices; folded into nf fingers, every order of the units (series chains, _units)."""
    if nf > 1:
        return _folded_orders(devs, internal, nf)
    best: dict[tuple, int] = {}
    for perm in itertools.permutations(devs):
        for flips in itertools.product((False, True), repeat=len(devs)):
            items = _items(list(zip(perm, flips)), internal, inner_cols)
            best[items] = sum(1 for i in items if i[0] == "x")
    fewest = min(best.values())
    return sorted(k for k, v in best.items() if v == fewest)


def _units(devs: tuple[Device, ...], internal: set[str]) -> list[tuple[tuple[Device, ...], tuple[str, ...]]]:
    """The devices as series chains joined at inner nodes (a lone device is a chain of one), each
    with its nodes from one end to the other, starting from the end met first in `devs`."""
    left = list(devs)
    units = []
    while left:
        ends = [x for x in left if (x.d in internal) + (x.s in internal) <= 1]
        if not ends:
            raise NoLayout(f"devices {[x.name for x in left]} form no series chain")
        d = ends[0]
        node = d.d if d.d not in internal else d.s
        chain, nodes = [], [node]
        while d is not None:
            left.remove(d)
            chain.append(d)
            nodes.append(d.s if d.d == nodes[-1] else d.d)
            d = next((x for x in left if nodes[-1] in internal and nodes[-1] in (x.d, x.s)), None)
        units.append((tuple(chain), tuple(nodes)))
    return units


def _fold(unit, nf: int, flip: bool) -> list[tuple[Device, bool, str]]:
    """A chain in nf fingers: the chain, then its mirror, and so on (Y A n1 B VGND B n1 A Y for
    two), each finger's gates named device.k from the second finger on."""
    devs, nodes = unit
    seq = []
    for f in range(nf):
        forward = (f % 2 == 0) != flip
        for i in (range(len(devs)) if forward else reversed(range(len(devs)))):
            d = devs[i]
            left = nodes[i] if forward else nodes[i + 1]
            seq.append((d, d.d != left, d.name if f == 0 else f"{d.name}.{f + 1}"))
    return seq


def _folded_orders(devs, internal: set[str], nf: int) -> list[tuple]:
    """Column sequences of folded units with the fewest breaks. A chain's inner node now lies
    between fingers more than once: each copy gets its contact and the router joins them."""
    best: dict[tuple, int] = {}
    units = _units(devs, internal)
    for perm in itertools.permutations(units):
        for flips in itertools.product((False, True), repeat=len(perm)):
            seq = [x for u, f in zip(perm, flips) for x in _fold(u, nf, f)]
            items = _items(seq, set(), False)
            best[items] = sum(1 for i in items if i[0] == "x")
    fewest = min(best.values())
    return sorted(k for k, v in best.items() if v == fewest)


def _bare(r: Rules, internal: set[str], l: int) -> set[str]:
    """Inner nodes that may go uncontacted between two gates on neighbouring columns: only
    while such gates of length l keep poly.2 apart."""
    return internal if r.t("column_pitch") - l >= r["poly.2"] else set()


def fingers(r: Rules, w: int, kind: str) -> list[tuple[int, int]]:
    """(count, finger width) ways to draw a device of width w (nm), fewest fingers first: equal
    fingers on the grid, at least difftap.2 and at most the table's widest finger of the kind."""
    widest = nm(r.data["sizing"]["finger"][kind])
    out = []
    for nf in range(1, w // r["difftap.2"] + 1):
        wf = w // nf
        if wf * nf == w and wf % r.grid == 0 and r["difftap.2"] <= wf <= widest:
            out.append((nf, wf))
    return out


def _internal(topo: Topology) -> set[str]:
    """Inner series nodes: on two sources/drains, on no gate, not a port."""
    count: dict[str, int] = {}
    for d in topo.devices:
        for n in (d.d, d.s):
            count[n] = count.get(n, 0) + 1
    gates = {d.g for d in topo.devices}
    return {n for n, k in count.items() if k == 2 and n not in topo.ports and n not in gates}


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


def _channel_y(r: Rules, below_top: int, rows: int) -> int | None:
    """Bottom of a strip stacked over one ending at `below_top`, leaving `rows` poly-contact rows."""
    lic = r["licon.1"]
    ys = [r.track_y(k) for k in range(r.tv("tracks.count"))]
    free = [y for y in ys if y - lic // 2 - r["licon.14"] >= below_top]
    if len(free) < rows:
        return None
    return r.snap_up(free[rows - 1] + lic - lic // 2 + r["licon.14"])


def _floorplans(r: Rules, st: Stage, internal: set[str], sz: dict[str, int], fold: tuple[int, int]):
    """(name, [(items options, y0)] per NMOS strip) for one shared strip and for stacking; the
    devices drawn as `fold` = (fingers, finger width)."""
    nets: dict[str, list[Device]] = {}
    for d in st.nmos:
        nets.setdefault(_owner(d), []).append(d)
    nf, wn = fold
    nb = r.t("ndiff_bottom")
    top_max = r.t("nwell.bottom") - r["difftap.9"]
    bare = _bare(r, internal, sz["ln"])
    plans = []
    for inner in (False, True) if nf == 1 else (False,):      # folded, no inner node is bare
        per = {o: strip_orders(tuple(d), bare, inner, nf) for o, d in nets.items()}
        single = [()]
        for order in itertools.permutations(per):
            joined = [()]
            for o in order:
                joined = [x + y[1:] if x and x[-1] == y[0] else x + ((("x",),) if x else ()) + y
                          for x in joined for y in per[o]]
            single += joined
        single = sorted(set(single) - {()})
        if nb + wn <= top_max:
            plans.append(("single", [(single, nb)]))
        if len(per) != 2:
            continue
        o1, o2 = list(per)
        for rows in (2, 3, 1):
            yu = _channel_y(r, nb + wn, rows)
            if yu is None or yu + wn > top_max:
                continue
            for lo, hi in ((o1, o2), (o2, o1)):
                plans.append((f"stack{rows}", [(per[lo], nb), (per[hi], yu)]))
    return plans


def _stage_plans(r: Rules, topo: Topology, st: Stage, sz: dict[str, int], fold: dict):
    """One stage's plans, (key, Plan) narrowest first, then the shortest estimated wiring;
    a few of each crossing count, width and floorplan, so every kind gets its turn.
    fold: "n"/"p" -> (fingers, finger width) of the stage's NMOS and PMOS devices."""
    pb = r.t("pdiff_bottom")
    internal = _internal(topo)
    p_orders = strip_orders(st.pmos, _bare(r, internal, sz["lp"]), False, fold["p"][0])
    cands = []
    for rank, (name, strips) in enumerate(_floorplans(r, st, internal, sz, fold["n"])):
        if len(strips) == 1:
            combos = [((it, 0),) for it in strips[0][0]]
        else:
            (lo, _), (hi, _) = strips
            combos = [((a, 0), (b, s)) for a in lo for b in hi for s in range(-3, 4)]
        for combo in combos:
            base = min(s for _, s in combo)
            nstrips = [Strip(it, 1 + s - base, y0, fold["n"][1], sz["ln"], "n")
                       for (it, s), (_, y0) in zip(combo, strips)]
            span = max(s.offset + len(s.items) for s in nstrips)
            for p_items in p_orders:
                for po in range(1, max(span, 1 + len(p_items)) - len(p_items) + 2):
                    ps = Strip(p_items, po, pb, fold["p"][1], sz["lp"], "p")
                    allst = nstrips + [ps]
                    cols = max(s.offset + len(s.items) for s in allst) + 1
                    cross, wire = _crossings(allst), _wire_estimate(allst)
                    for extra in (0, 1):
                        cands.append(((cross, cols + extra, rank, wire), Plan(cols + extra, tuple(allst))))
    cands.sort(key=lambda c: c[0])
    seen: dict = {}
    out = []
    for key, p in cands:
        b = key[:3]
        seen[b] = seen.get(b, 0) + 1
        if seen[b] <= PER_BUCKET:
            out.append((key, p))
    return out


def _candidates(r: Rules, topo: Topology, sz: dict[str, int], fold: dict | None = None) -> list[Plan]:
    """Plans in the order they are tried. Stages sit side by side, each next one starting on
    the previous one's empty last column. fold: as _stage_plans (default: no finger)."""
    fold = fold or {"n": (1, sz["wn"]), "p": (1, sz["wp"])}
    # a cell wider than the tap spacing leaves no room for taps around it in a row
    most = r.t("tap_spacing") // r.t("site.width")
    per = [_stage_plans(r, topo, st, sz, fold) for st in topo.stages]
    if len(per) == 1:
        return [p for _, p in per[0] if p.cols <= most]
    combos = []
    for parts in itertools.product(*(ps[:COMBINE] for ps in per)):
        strips, shift = [], 0
        for _, p in parts:
            strips += [Strip(s.items, s.offset + shift, s.y0, s.w, s.l, s.kind) for s in p.strips]
            shift += p.cols - 1
        key = tuple(sum(k[i] for k, _ in parts) for i in range(4))
        combos.append(((key[0], key[1], key[3], key[2]), Plan(shift + 1, tuple(strips))))
    combos.sort(key=lambda c: c[0])
    return [p for _, p in combos if p.cols <= most]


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
            if it[0] in "cg" and it[1] not in ("VGND", "VPWR"):
                where.setdefault(it[1], []).append(c)
    return sum(max(v) - min(v) for v in where.values())


# -- routing one plan ------------------------------------------------------------------------

def _fixed(r: Rules, plan: Plan, grid: Grid, router: Router, join_rails: bool = False):
    """Place strips, contacts, gates and rails; return the nets' terminal groups. join_rails:
    once a net reaches its rail, the whole rail joins it, so each further contact may drop
    straight onto the rail instead of running to the first one."""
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
                # the stub to a contact row is poly.1a wide whatever the gate's length, so a long
                # gate leaves its neighbouring columns their poly.2
                for k in above:
                    stub = Rect(PO, x - w // 2, s.y1 + clear, x + w - w // 2, grid.ys[k] + w - w // 2, net)
                    opts.append(Option(c, k, PO, (stub,), tag=f"stub:{it[2]}"))
                for k in below:
                    stub = Rect(PO, x - w // 2, grid.ys[k] - w // 2, x + w - w // 2, s.y0 - clear, net)
                    opts.append(Option(c, k, PO, (stub,), tag=f"stub:{it[2]}"))
                for k, y in enumerate(grid.ys):
                    if s.y0 - e <= y <= s.y1 + e:
                        router.occupied[(c, k, PO)] = net
                groups.setdefault(net, []).append(Group(opts, name=f"{net}.g@{c}"))
    # VGND and VPWR join their rails (a node on the first or last row touches it); each power
    # clock lands an mcon on its met1 track
    for net, k in (("VGND", 0), ("VPWR", len(grid.ys) - 1)):
        if net in groups:
            groups[net].append(Group([Option(c, k, LI) for c in range(grid.cols)], fixed=join_rails, name="rail"))
    mc = r["mcon.1"]
    for net, k in r.tv("power_clocks.tracks").items():
        if net in groups:
            y = grid.ys[k]
            groups[net].append(Group([Option(c, k, LI, (Rect("mcon", grid.xs[c] - mc // 2, y - mc // 2,
                                                               grid.xs[c] + mc - mc // 2, y + mc - mc // 2, net),))
                                      for c in range(grid.cols)], name="track"))
    return groups


def _pin_group(r: Rules, grid: Grid, router: Router, net: str) -> Group:
    """Two joined li1 nodes on access rows, one above the other or side by side: a pin. The
    same for every router on the grid: made once."""
    key = ("pin", net)
    if key not in grid.cache:
        grid.cache[key] = _new_pin_group(r, grid, router, net)
    return grid.cache[key]


def _new_pin_group(r: Rules, grid: Grid, router: Router, net: str) -> Group:
    rows = _access_rows(r, grid)
    opts = []
    for c in range(grid.cols):
        for k in sorted(rows):
            for b in ((c, k + 1), (c + 1, k)):
                if b[0] < grid.cols and b[1] in rows:
                    extra = (router.node(*b, LI, net), router.edge_rect((c, k), b, LI, net))
                    opts.append(Option(c, k, LI, extra, ((*b, LI),)))
    return Group(opts, name="pin")


def _route(r: Rules, topo: Topology, plan: Plan, tries: int = 6, second: bool = False):
    """Route every net of the plan; a net that fails goes first in the next try. second: the
    second way (whole rails joined, notches filled), for a plan the first way cannot route."""
    site = r.t("site.width")
    grid = Grid(r, plan.cols, plan.cols * site, r.t("row_height"))
    order = None
    for _ in range(tries):
        router = Router(grid)
        groups = _fixed(r, plan, grid, router, join_rails=second)
        for n in topo.inputs:
            groups[n].append(_pin_group(r, grid, router, n))
        order = order or sorted(groups, key=lambda n: (n in topo.inputs, n))
        nets = [n for n in order if n in groups and len(groups[n]) > 1]
        failed = next((n for n in nets if not router.route(Net(n, groups[n]))), None)
        if failed is None:
            if second and not _fill_notches(r, router):
                return None
            return (router, grid) if _clean(r, router) else None
        order = [failed] + [n for n in order if n != failed]
    return None


def _fill_notches(r: Rules, router: Router) -> bool:
    """Close the notches a route left between shapes of one net (a path that turns one row short
    of a poly contact, say); False if a gap between two nets, or a fill, breaks a spacing, or a
    fill leaves a neck below the layer's width (a gap beside shapes that overlap by a sliver)."""
    for layer, space, width in ((LI, r["li.3"], r["li.1"]), (PO, r["poly.2"], r["poly.1a"]),
                                ("npc", r["npc.2"], r["npc.1"])):
        fills = notch_fills(router, layer, space)
        if fills is None or not all(router.legal(f) for f in fills):
            return False
        for f in fills:
            router.add(f)
        if fills and narrow_parts(router.shapes, layer, width):
            return False
    return True


def _clean(r: Rules, router: Router) -> bool:
    shapes = router.shapes
    if closing_violations(shapes, LI, r["li.3"]) or closing_violations(shapes, PO, r["poly.2"]):
        return False
    if closing_violations(shapes, "npc", r["npc.2"]):
        return False
    # a notch shallower than the spacing escapes the closing: facing edges are measured too
    return not any(facing_violations(shapes, layer, space)
                   for layer, space in ((LI, r["li.3"]), (PO, r["poly.2"]), ("npc", r["npc.2"])))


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
    # keyed by the circuit, not the name or the PMOS threshold: an _hvt variant routes as its base
    circuit = (topo.inputs, topo.outputs, tuple((st.clock, tuple((d.name, d.kind == "nfet", d.d, d.g, d.s, d.b, d.w, d.l)
                                                                 for d in st.devices)) for st in topo.stages))
    key = (id(r), circuit, sizes)
    if key not in _PLANS:
        _PLANS[key] = (r, _search(r, topo, dict(sizes)))   # r kept alive so its id stays unique
    return _PLANS[key][1]


def folds(r: Rules, topo: Topology, sz: dict) -> list[dict]:
    """The ways to fold the cell's devices, fewest fingers first (NMOS folded before PMOS):
    "n"/"p" -> (fingers, finger width)."""
    kinds = {"n": fingers(r, sz["wn"], "n"), "p": fingers(r, sz["wp"], "p")}
    if not kinds["n"] or not kinds["p"]:
        return []
    out = [{"n": n, "p": p} for n in kinds["n"] for p in kinds["p"]]
    return sorted(out, key=lambda f: (f["n"][0] + f["p"][0], f["p"][0]))


# The search is deterministic: the same table, circuit and sizes always route the same first
# candidate. Where SEREC_PLAN_CACHE names a folder (the test session sets one), the search writes
# there which candidate that was, keyed by a hash of all three, and a later drawing in any process
# routes that candidate first: iecrl_mux2 draws in about 1 s instead of 25 (213 candidates tried).
# A candidate that does not route as recorded falls back to the whole search.
PLAN_CACHE = "SEREC_PLAN_CACHE"


def _memo_file(r: Rules, topo: Topology, sz: dict) -> Path | None:
    folder = os.environ.get(PLAN_CACHE)
    if not folder:
        return None
    circuit = (topo.inputs, topo.outputs, [(st.clock, [repr(d) for d in st.devices]) for st in topo.stages])
    text = json.dumps([r.data, circuit, sorted(sz.items())], sort_keys=True, default=str)
    return Path(folder) / f"{topo.name}_{hashlib.sha256(text.encode()).hexdigest()[:20]}.json"


def _try(r: Rules, topo: Topology, plan, second: bool):
    res = _route(r, topo, plan, second=second)
    if res is None:
        return None
    router, grid = res
    pins = _pins(r, topo, router, grid)
    if pins is None or not _clean(r, router):
        return None
    return plan, router, grid, pins


def _search(r: Rules, topo: Topology, sz: dict):
    """The first plan that routes, fewest fingers first. Each plan is routed the first way (every
    rail a single terminal: the cells as first drawn), then, if that fails, the second way."""
    ways = folds(r, topo, sz)
    memo = _memo_file(r, topo, sz)
    if memo is not None and memo.is_file():
        fi, pi, second = json.loads(memo.read_text())
        plan = (next(itertools.islice(_candidates(r, topo, sz, ways[fi]), pi, None), None)
                if fi < len(ways) and pi < MAX_TRIES else None)
        found = plan is not None and _try(r, topo, plan, second)
        if found:
            return found
    for fi, fold in enumerate(ways):
        for pi, plan in enumerate(itertools.islice(_candidates(r, topo, sz, fold), MAX_TRIES)):
            for second in (False, True):
                found = _try(r, topo, plan, second)
                if found:
                    if memo is not None:
                        tmp = memo.with_suffix(f".{os.getpid()}.tmp")
                        tmp.write_text(json.dumps([fi, pi, second]))
                        tmp.replace(memo)
                    return found
    widths = f"wn {sz['wn'] / 1e3:g} um, wp {sz['wp'] / 1e3:g} um"
    if not ways:
        raise NoLayout(f"{topo.name}: no finger width fits ({widths}; difftap.2 to the table's widest finger)")
    raise NoLayout(f"{topo.name}: no candidate routed ({widths}; {len(ways)} foldings, up to {MAX_TRIES} plans each)")


LAYER = {"licon.poly": "licon1", "licon.diff": "licon1", "diff.n": "diff", "diff.p": "diff"}


def draw_cell(r: Rules, sizes: dict[str, int] | None = None, *, topo: Topology) -> Canvas:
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
    if any(d.kind == HVT_KIND for d in topo.devices):
        _hvtp(r, topo, cv, router)
    return cv


def _hvtp(r: Rules, topo: Topology, cv: Canvas, router) -> None:
    """hvtp from the n-well's bottom to half hvtp.2 below the row's edge (a flipped row's hvtp keeps
    hvtp.2), across the cell's whole width where every PMOS is hvt (abutting hvt cells merge; a
    standard neighbour has none). Where only the first stages' latches are hvt (iecrl_dffpc), it
    runs from the cell's left side to hvtp.4 / 2 past the last hvt gate, and the first standard
    pfet gate must lie a further hvtp.4 / 2 beyond. Each hvt gate must lie hvtp.4 / 2 inside it
    (Magic grows hvtp that far around a gate) and hvtp.4 from the cell's sides, where a
    neighbour's standard pfet gate may sit."""
    y0, y1 = r.t("nwell.bottom"), cv.height - r["hvtp.2"] // 2
    enc = r["hvtp.4"] // 2
    hvt = {d.name for d in topo.devices if d.kind == HVT_KIND}
    svt = {d.name for d in topo.devices if d.kind == "pfet"}
    hvt_x1, svt_x0 = 0, cv.width
    for key, g in router.tags.items():
        dev = key.split(":", 1)[1].split(".")[0] if key.startswith("gate:") else None
        if dev in svt:
            svt_x0 = min(svt_x0, g.x0)
        if dev not in hvt:
            continue
        hvt_x1 = max(hvt_x1, g.x1)
        # the gate is poly over the diffusion: poly.8 endcaps beyond it on both ends
        gy0, gy1 = g.y0 + r["poly.8"], g.y1 - r["poly.8"]
        if gy0 - enc < y0 or gy1 + enc > y1:
            raise NoLayout(f"{topo.name}: hvt gate {dev} lies within hvtp.4/2 of the hvtp edge")
        if g.x0 < r["hvtp.4"] or cv.width - g.x1 < r["hvtp.4"]:
            raise NoLayout(f"{topo.name}: hvt gate {dev} lies within hvtp.4 of the cell's side")
    x1 = cv.width if not svt else hvt_x1 + enc
    if svt and svt_x0 - x1 < enc:
        raise NoLayout(f"{topo.name}: a standard pfet gate lies within hvtp.4 of an hvt gate (or left of one)")
    if y1 - y0 < r["hvtp.1"] or x1 < r["hvtp.1"]:
        raise NoLayout(f"{topo.name}: hvtp narrower than hvtp.1")
    cv.rect("hvtp", 0, y0, x1, y1, None)
