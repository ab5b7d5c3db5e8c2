"""The timing model of depth on one ramp: lib/depth.yaml (the chains serec.sim.depth measures)
turned into what the Liberty writes: each I-ECRL input's setup (its window at the sign-off load)
and each gate's through arcs (the lag a stage adds, per frequency and load), and the depth table
of the Liberty header and the datasheets."""
from __future__ import annotations

from pathlib import Path

from ..cells import TOPOLOGIES
from ..cells import logic as logicmod
from ..sim import clocks as clk


class DepthDataError(RuntimeError):
    pass


def load_data(r, path: Path | None = None) -> dict:
    """lib/depth.yaml (or `path`), checked against the rule table: the frequencies, loads and
    arrival level it was measured at must be the table's; DepthDataError (one line) otherwise."""
    import yaml
    from ..rules import REPO
    path = Path(path or REPO / "lib" / "depth.yaml")
    if not path.is_file():
        raise DepthDataError(f"{path}: missing (python3 -m serec.depth measure writes it)")
    try:
        doc = yaml.load(path.read_text(), Loader=getattr(yaml, "CSafeLoader", yaml.SafeLoader))  # libyaml where it is there
    except yaml.YAMLError as e:
        raise DepthDataError(f"{path}: not YAML ({str(e).splitlines()[0]})") from None
    want = {"freqs_mhz": list(r.char("freqs_mhz")), "loads_ff": list(r.char("loads_ff")),
            "arrival_pct": r.char("arrival_pct"), "signoff_load_ff": r.signoff("load_ff")}
    if not isinstance(doc, dict) or not isinstance(doc.get("cells"), dict):
        raise DepthDataError(f"{path}: no cells")
    for k, v in want.items():
        if doc.get(k) != v:
            raise DepthDataError(f"{path}: {k} {doc.get(k)!r}, the rule table's is {v!r} "
                                 "(python3 -m serec.depth measure measures it again)")
    doc["path"] = str(path)
    return doc


def _pin(dep: dict, cell: str, corner: str, pin: str) -> dict:
    try:
        return dep["cells"][cell][corner]["pins"][pin]
    except (KeyError, TypeError):
        raise DepthDataError(f"{dep.get('path', 'depth data')}: no {cell} {pin} at {corner}") from None


def _column(dep: dict, row: list) -> int:
    """The sign-off load's column of a row (a flip-flop's D rows hold that column alone)."""
    return dep["loads_ff"].index(dep["signoff_load_ff"]) if len(row) == len(dep["loads_ff"]) else 0


def window_ns(dep: dict, cell: str, corner: str, pin: str) -> list[float]:
    """Per frequency: the latest arrival (ns after the ramp starts) of `pin` that the setups
    allow, at the sign-off load: the midpoint between the latest input read right and the earliest
    read wrong; where nothing was read wrong (a flip-flop: its buffers went wrong first), the
    latest read right. A heavier load's earlier window is carried by the gate's through arc at
    that load (arcs_ns), since a setup cannot depend on the load."""
    p = _pin(dep, cell, corner, pin)
    out = []
    for rights, wrongs in zip(p["last_right_in_ns"], p["first_wrong_in_ns"]):
        j = _column(dep, rights)
        r, w = rights[j], wrongs[j]
        if r is None:
            raise DepthDataError(f"{dep.get('path', 'depth data')}: {cell} {pin} at {corner}: "
                                 f"the sign-off load {dep['signoff_load_ff']:g} fF not measured")
        out.append(r if w is None else (r + w) / 2)
    return out


def _line(xs: list[float], ys: list[float], x: float) -> float:
    """The piecewise-linear function through (xs, ys) (xs rising) at x, extended by its end
    segments; one point: that point's y."""
    if len(xs) == 1:
        return ys[0]
    a = next((i for i in range(len(xs) - 1) if x <= xs[i + 1]), len(xs) - 2)
    return ys[a] + (ys[a + 1] - ys[a]) * (x - xs[a]) / (xs[a + 1] - xs[a])


def _points(dep: dict, cell: str, corner: str, pin: str, cap_ff: float) -> list[list[tuple]]:
    """Per frequency, the measured points of `pin`'s chains, lightest first: (total load x = load +
    cap_ff, load, lag a stage adds (ns), window (ns), late) where late marks a point with no depth:
    the chain's input iecrl_buf read wrong there (head_wrong) or its first gate did (depth 0, whose
    'lag' is the head's own arrival, not a gate's)."""
    p = _pin(dep, cell, corner, pin)
    wrong = {(f, ld) for f, ld in p.get("head_wrong") or []}
    out = []
    for i, f in enumerate(dep["freqs_mhz"]):
        pts = []
        for j, ld in enumerate(dep["loads_ff"]):
            if (f, ld) in wrong:
                pts.append((ld + cap_ff, ld, None, None, True))
            elif p["stage_ns"][i][j] is not None:
                r, w = p["last_right_in_ns"][i][j], p["first_wrong_in_ns"][i][j]
                late = p["depth"][i][j] == 0
                pts.append((ld + cap_ff, ld, p["stage_ns"][i][j], (r + w) / 2, late))
        out.append(pts)
    return out


def point_value(pts: list[tuple], so: float, pt: tuple, peak: float, period: float) -> float:
    """A through arc's value (ns) at a measured point (_points): one period where it has no depth
    (as the characterization writes an output that misses its level: STA then fails any path
    there); its lag at the sign-off load and wherever its window is no earlier than the sign-off
    load's; else the larger of its lag and peak - window: the setups check every input against the
    sign-off window, so a gate under this load reads wrong from an input that passed the check,
    and the arc makes its output arrive after the peak, so every reader's check fails."""
    if pt[4]:
        return period
    w_so = next(q[3] for q in pts if q[1] == so)
    return pt[2] if pt[1] == so or pt[3] >= w_so else max(pt[2], peak - pt[3])


def arc_at(pts: list[tuple], so: float, x: float, peak: float, period: float) -> float:
    """A through arc's value (ns) at total load x from one frequency's measured points (_points):
    point_value() at each point, on the line between two points between them (the sign-off point
    is one, so nothing later than its lag reaches a lighter load, and a chain at its measured load
    meets exactly its lag); lighter than the lightest point, that point's value (a lighter load adds
    no more lag); heavier than the heaviest, the line through the last two points."""
    vals = [point_value(pts, so, pt, peak, period) for pt in pts]
    if x <= pts[0][0] or len(pts) == 1:
        return vals[0]
    hi = next((n for n, pt in enumerate(pts) if pt[0] >= x), len(pts) - 1)
    lo = hi - 1
    return vals[lo] + (vals[hi] - vals[lo]) * (x - pts[lo][0]) / (pts[hi][0] - pts[lo][0])


def arcs_ns(dep: dict, cell: str, corner: str, pin: str, cap_ff: float, peak_ns: list[float]) -> tuple[list[float], list[list[float]]]:
    """The through arc (ns) a gate's input `pin` is written with, from its chains: (the table's
    loads in fF, one row a frequency). A chain measured at load L on every rail has each rail carry
    L and the next gate's input, cap_ff (its Liberty pin capacitance), so its points stand at the
    total load L + cap_ff, where OpenSTA looks the table up. The table's loads are those totals and
    char.loads_ff (the sign-off load among them, where the Verilog view reads its delays), each
    valued by arc_at: STA's linear interpolation between them is arc_at's function."""
    so = dep["signoff_load_ff"]
    where = f"{dep.get('path', 'depth data')}: {cell} {pin} at {corner}"
    rows_pts = _points(dep, cell, corner, pin, cap_ff)
    xs = set(dep["loads_ff"])
    for pts in rows_pts:
        xs |= {pt[0] for pt in pts}
    xs = sorted({round(x, 9) for x in xs if x > 0})
    rows = []
    for i, (f, pts) in enumerate(zip(dep["freqs_mhz"], rows_pts)):
        if not any(pt[1] == so for pt in pts):
            raise DepthDataError(f"{where}: the sign-off load {so:g} fF not measured at {f:g} MHz")
        if next(pt for pt in pts if pt[1] == so)[3] is None:
            raise DepthDataError(f"{where}: the sign-off load {so:g} fF has no chain at {f:g} MHz (its head read wrong)")
        T = round(1e3 / f, 4)
        rows.append([round(arc_at(pts, so, x, peak_ns[i], T), 4) for x in xs])
    return xs, rows


def unmeasured_loads(dep: dict) -> list[float]:
    """The loads (fF) no gate chain was measured at."""
    cols = range(len(dep["loads_ff"]))
    seen = {j for c in dep["cells"].values() for k in c.values() for p in k["pins"].values()
            if "stage_ns" in p for row in p["stage_ns"] for j in cols if row[j] is not None}
    return [dep["loads_ff"][j] for j in cols if j not in seen]


def commits(dep: dict) -> list[str]:
    """The commits that made the data's runs, the most runs first."""
    from collections import Counter
    got = Counter(v.get("commit") for v in (dep.get("runs") or {}).values() if isinstance(v, dict) and v.get("commit"))
    return sorted(got, key=lambda c: (-got[c], c))


def depths(dep: dict, cell: str, corner: str) -> list[int]:
    """A gate's depth per frequency at the sign-off load (the least over its inputs)."""
    try:
        return dep["cells"][cell][corner]["depth"]
    except (KeyError, TypeError):
        raise DepthDataError(f"{dep.get('path', 'depth data')}: no depth of {cell} at {corner}") from None


def deciding(topo) -> list[tuple[str, str, str]]:
    """(true input p, input rail R, output rail O): R's rise raises O for some vector of the other
    inputs (positive unate arcs of the dual-rail gate), each pair once, in the vectors' order."""
    out = []
    for v in logicmod.vectors(topo.true_inputs):
        for p in topo.true_inputs:
            u = {**v, p: 1 - v[p]}
            for y, e in topo.logic.items():
                if logicmod.evaluate(e, u) != logicmod.evaluate(e, v):
                    rail = p if v[p] else p + "B"
                    o = y if logicmod.evaluate(e, v) else y + "B"
                    if (p, rail, o) not in out:
                        out.append((p, rail, o))
    return out


def into_figures(fig: dict, dep: dict, r) -> dict:
    """A cell's figures (serec.sim.char) with the chains' added: for an I-ECRL gate, a through arc
    R -> O for every rail pair that decides (its delay arcs_ns() of R's pin, per frequency and
    load, with O's reader in the chain, the next gate's pin on that rail, as the capacitance each
    measured point carries besides its load; the table's own loads in loads_ff; its transition the
    clock's); for every I-ECRL input
    rail, setup_rising (minus the window at the sign-off load: the latest arrival after the ramp
    starts the chains allow) and
    setup_falling (the peak's time after the ramp start, less the window), a period where the cell
    is wrong however the rail comes. Other cells unchanged."""
    if fig.get("kind") != "iecrl":
        return fig
    topo = TOPOLOGIES[fig["cell"]]
    corner = fig["corner"]
    first = topo.stages[0].clock
    w = r.clock(first)
    freqs = fig["freqs"]
    fig = {**fig, "constraints": {k: dict(v) for k, v in fig["constraints"].items()}, "data_arcs": {}}
    for p in topo.true_inputs:
        win = [x * 1e-9 for x in window_ns(dep, fig["cell"], corner, p)]
        for rail in (p, p + "B"):
            c = fig["constraints"][rail]
            su, sf = [], []
            for i, f in enumerate(freqs):
                T = 1 / f
                t_pk = clk.peak_time(w, 1, T) - clk.rise_time(w, 1, T)
                if c["wrong"][i]:
                    su.append(T)
                    sf.append(t_pk + T)
                else:
                    su.append(-win[i])
                    sf.append(t_pk - win[i])
            c["setup_rising"], c["setup_falling"] = su, sf
    if not topo.sequential:
        peak = [(clk.peak_time(w, 1, 1 / f) - clk.rise_time(w, 1, 1 / f)) * 1e9 for f in freqs]
        outs = next(iter(topo.logic))
        for p, rail, o in deciding(topo):
            # the rail o drives the next gate's p (o true) or pB (o the complement) in the chain
            # as the Liberty prints it (pF, six digits), which is what OpenSTA adds to the load
            cap = float(f"{fig['cap'][p if o == outs else p + 'B'] * 1e12:.6g}") * 1e3
            loads, st = arcs_ns(dep, fig["cell"], corner, p, cap, peak)
            tr = fig["clock_tr"][first]
            fig["data_arcs"][f"{rail}>{o}"] = {
                "related": rail, "output": o, "in_tr": list(tr), "loads_ff": loads,
                "rise": [[x * 1e-9 for x in row] for row in st],
                "rise_tr": [[tr[i]] * len(row) for i, row in enumerate(st)]}
    return fig
