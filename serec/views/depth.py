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
        doc = yaml.safe_load(path.read_text())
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


def arcs_ns(dep: dict, cell: str, corner: str, pin: str, cap_ff: float, peak_ns: list[float]) -> list[list[float]]:
    """Per frequency and load of loads_ff: the through arc (ns) a gate's input `pin` is written
    with, from its chains. A chain measured at load L on every rail has each rail carry L and the
    next gate's input, cap_ff (its Liberty pin capacitance), so its mean lag a stage s(L) and its
    window W(L) stand at the total load L + cap_ff, where OpenSTA looks them up; the columns are
    read off the lines through those points:
    - at the sign-off load and the lighter ones: the lag at the sign-off load less cap_ff times
      the slope to the next heavier load measured (the lag at that total exactly; the slope taken
      0 where it falls), the same for the lighter columns, which were not measured (a lighter load
      adds less lag);
    - at a heavier load: the larger of the lag s and peak - W (peak: the peak's time after the ramp
      starts, peak_ns): the setups check every input against the sign-off window, so where a gate
      under more load reads wrong from an input that passed that check (W(L) earlier than the
      sign-off's), the arc makes its output arrive after the peak and every reader's check fails;
    - one full period where a measured point between which the column lies had its chain's input
      iecrl_buf read wrong (head_wrong: no depth), as the characterization writes an output that
      misses its level (STA then fails any path there)."""
    p = _pin(dep, cell, corner, pin)
    wrong = {(f, ld) for f, ld in p.get("head_wrong") or []}
    loads, so = dep["loads_ff"], dep["signoff_load_ff"]
    where = f"{dep.get('path', 'depth data')}: {cell} {pin} at {corner}"
    out = []
    for i, f in enumerate(dep["freqs_mhz"]):
        T = round(1e3 / f, 4)
        pts = []                       # (total load, lag, window, head wrong)
        for j, ld in enumerate(loads):
            if (f, ld) in wrong:
                pts.append((ld + cap_ff, None, None, True))
            elif p["stage_ns"][i][j] is not None:
                r, w = p["last_right_in_ns"][i][j], p["first_wrong_in_ns"][i][j]
                pts.append((ld + cap_ff, p["stage_ns"][i][j], (r + w) / 2, False))
        k = next((n for n, x in enumerate(pts) if abs(x[0] - so - cap_ff) < 1e-9), None)
        if k is None or pts[k][3]:
            raise DepthDataError(f"{where}: the sign-off load {so:g} fF not measured at {f:g} MHz")
        up = pts[k:]
        s0 = up[0][1]
        if len(up) > 1 and not up[1][3]:
            s0 -= cap_ff * max(0.0, (up[1][1] - up[0][1]) / (up[1][0] - up[0][0]))
        row = []
        for ld in loads:
            if ld <= so:
                row.append(round(s0, 4))
                continue
            hi = next((n for n, x in enumerate(up) if x[0] >= ld), len(up) - 1)
            seg = up[max(hi - 1, 0):hi + 1]
            if any(x[3] for x in seg):
                row.append(T)
                continue
            xs = [x[0] for x in seg]
            lag, win = _line(xs, [x[1] for x in seg], ld), _line(xs, [x[2] for x in seg], ld)
            row.append(round(max(lag, peak_ns[i] - win), 4))
        out.append(row)
    return out


def unmeasured_loads(dep: dict) -> list[float]:
    """The loads (fF) no gate chain was measured at."""
    cols = range(len(dep["loads_ff"]))
    seen = {j for c in dep["cells"].values() for k in c.values() for p in k["pins"].values()
            if "stage_ns" in p for row in p["stage_ns"] for j in cols if row[j] is not None}
    return [dep["loads_ff"][j] for j in cols if j not in seen]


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
    measured point carries besides its load; its transition the clock's); for every I-ECRL input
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
            cap = fig["cap"][p if o == outs else p + "B"] * 1e15
            st = arcs_ns(dep, fig["cell"], corner, p, cap, peak)
            tr = fig["clock_tr"][first]
            fig["data_arcs"][f"{rail}>{o}"] = {
                "related": rail, "output": o, "in_tr": list(tr),
                "rise": [[x * 1e-9 for x in row] for row in st],
                "rise_tr": [[tr[i]] * len(row) for i, row in enumerate(st)]}
    return fig
