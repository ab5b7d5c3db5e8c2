"""Liberty characterization of one cell at one corner, every point in ONE ngspice session
(serec.sim.harness): the figures serec.views.liberty writes with the chains' (serec.sim.depth).

The timing model (README, Liberty header). A power clock is a clock pin; STA's rising edge of it
is the start of its ramp and its falling edge the peak, as the SDC states them, and every figure
related to a clock is measured from those instants. A rising data rail has *arrived* when it
crosses char.arrival_pct of the peak (the library's rising thresholds: gates on one ramp decide
one after another near half the swing, serec.sim.depth); a rail has *gone* when it falls below
signoff.level_high (the falling thresholds).
Per I-ECRL output rail O and clock C of its stage, measured here:
  rising_edge C -> O    O arrived after the start of C's ramp, inputs set in the valley before
                        (cell_rise; the worst input vector, the latch flipping); rise_transition
                        is C's own ramp between the slew fractions (the rail rides its clock);
  falling_edge C -> O   O below level_high again after C's peak (cell_fall, fall_transition);
Per input rail R, against the clock of the first stage (tables over the clock's transition):
  hold_rising           the earliest R may fall below level_high after the ramp starts (falling
                        with the clock's slope, as a driver's rail recovers), every output still
                        right at its read: negative where it may start falling before the ramp.
Where a cell is wrong even with its input held from the valley to the peak, setup and hold are a
period (no path meets them). The through arcs R -> O and the setups (setup_rising against the ramp
start, setup_falling against the peak) come from chains of gates on one ramp (serec.sim.depth,
lib/depth.yaml), not from this bench.
An output is right at its read (serec.sim.bench.read_time) when the rail the functional model
makes high is at least level_high and the other at most level_low. Falling transitions are between
char.slew_fall_pct of the peak. A point where an output does not reach the upper rising slew
fraction (char.slew_pct) before its read is written a full period late (Cell.late). Loads are
char.loads_ff on every output at once; the tables index the clock transition (its ramp between
the slew fractions) by frequency, char.freqs_mhz.
Pin capacitance: the charge an input's source delivers over its edge in the valley, over VPWR;
a clock's, the charge its source delivers over the ramp with no load, over the peak. Leakage:
the mean power from every source at the operating point with the clocks at their peak, over the
input vectors (0 below ngspice's current resolution, ABSTOL at VPWR).
Energy: serec.sim.energy.per_cycle at the sign-off load, inputs toggling every cycle.
CMOS cells: delays from the input's crossing of its threshold (arrival_pct rising, level_high
falling) to the output's, transitions between the slew fractions.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cells import logic as logicmod
from ..cells.netlist import Topology
from . import bench, clocks as clk
from .harness import Harness


@dataclass(frozen=True)
class Spec:
    freqs: tuple[float, ...]        # Hz
    loads: tuple[float, ...]        # F
    slew: tuple[float, float]       # fractions of the peak, rising
    slew_fall: tuple[float, float]  # fractions of the peak, falling
    high: float                     # V: the sign-off level (a read's high; a falling rail gone below it)
    arrive: float                   # fraction of the peak: a rising rail has arrived (char.arrival_pct)
    low: float                      # V: right when low, at a read
    load: float                     # F: the sign-off load (setup, hold, energy, capacitance)
    freq: float                     # Hz: the sign-off frequency (capacitance)
    clocking: dict
    steps: int                      # time steps a period at most (arcs, setup and hold)
    search: int
    cap_steps: int                  # the same for the capacitance runs (an input edge of `edge`)
    cmos_slews: tuple[float, ...]   # s, between the slew fractions
    edge: float = 0.5e-9            # s: an input's edge in the valley

    @classmethod
    def from_rules(cls, r) -> "Spec":
        lo, hi = r.char("slew_pct")
        flo, fhi = r.char("slew_fall_pct")
        return cls(freqs=tuple(f * 1e6 for f in r.char("freqs_mhz")), loads=tuple(c * 1e-15 for c in r.char("loads_ff")),
                   slew=(lo / 100, hi / 100), slew_fall=(flo / 100, fhi / 100), high=r.signoff("level_high"),
                   arrive=r.char("arrival_pct") / 100, low=r.signoff("level_low"),
                   load=r.signoff("load_ff") * 1e-15, freq=r.signoff("pc_freq_mhz") * 1e6, clocking={n: r.clock(n) for n in r.clocks},
                   steps=r.char("steps"), search=r.char("search_steps"), cap_steps=r.char("cap_steps"),
                   cmos_slews=tuple(s * 1e-9 for s in r.char("cmos_slews_ns")))

    def transition(self, freq: float, clock: str = "PC") -> float:
        """The clock's transition between the slew fractions: a share of its ramp."""
        return clk.transition(self.clocking[clock], 1 / freq, self.slew)


def _rails(vec: dict[str, int]) -> dict[str, int]:
    return {**vec, **{p + "B": 1 - v for p, v in vec.items()}}


def _worst(res: dict, key, fig: dict) -> None:
    """Keep in res[key] the largest of each figure over the vectors seen (the worst); a figure not
    measured (None) counts for nothing."""
    prev = res.setdefault(key, fig)
    res[key] = {k: max((x for x in (prev[k], fig[k]) if x is not None), default=None) for k in fig}


def _bench(spec: Spec, freq: float) -> bench.Bench:
    return bench.Bench(freq=freq, load=spec.load, high_min=spec.high, low_max=spec.low, clocking=spec.clocking)


class Cell:
    """An I-ECRL cell in its session: two-cycle runs, cycle 0 sets the opposite state, cycle 1 is
    the point measured (its first stage's ramp starts at T)."""

    def __init__(self, h: Harness, topo: Topology, spec: Spec, corner: dict):
        self.h, self.topo, self.spec, self.corner = h, topo, spec, corner
        self.peak, self.vdd = corner["pc_peak"], corner["vpwr"]
        self.first = topo.stages[0].clock
        self.freq = None
        self.load = None
        self.missed: list[tuple] = []    # points written late (see `late`): (point, level at the read, upper slew level)
        self.found: dict = {}            # (search, key) -> (period, boundary) last found (a guess)

    # ---- stimulus
    def at(self, freq: float) -> None:
        if freq != self.freq:
            T = 1 / freq
            self.h.clocks(self.spec.clocking, T, 3 * T)
            self.freq = freq

    @property
    def T(self) -> float:
        return 1 / self.freq

    def ramp_start(self, clock: str | None = None, cycle: int = 1) -> float:
        return clk.rise_time(self.spec.clocking[clock or self.first], cycle, self.T)

    def peak_time(self, clock: str, cycle: int = 1) -> float:
        return clk.peak_time(self.spec.clocking[clock], cycle, self.T)

    def out_cycle(self, o: str) -> int:
        """The period of o's clock whose peak is o's read: the ramp its clock arcs are measured
        from (iecrl_dff's Q: PC2's ramp from PC's peak; iecrl_dffpc's Q: the next PC ramp)."""
        w = self.spec.clocking[self.topo.stage_of(o).clock]
        return round(self.read(o) / self.T - w["offset"] - w["rise"] - w["high"] / 2)

    def read(self, out: str) -> float:
        return bench.read_time(self.topo, out, 1, _bench(self.spec, self.freq))

    def set_inputs(self, v0: dict[str, int], v1: dict[str, int], drop: str | None = None, at: float = 0.0) -> None:
        """Rails of vector v0 in cycle 0 and v1 in cycle 1, changed in the valley at T. `drop`: that
        rail falls from `at` after the ramp starts (before it, if negative) with the clock's slope."""
        T, e, t1 = self.T, self.spec.edge, self.ramp_start()
        r0, r1 = _rails(v0), _rails(v1)
        w = self.spec.clocking[self.first]
        down = w["fall"] * T
        for pin in self.topo.inputs:
            a, b = r0[pin] * self.vdd, r1[pin] * self.vdd
            pts = [(0.0, a), (t1 - e / 2, a), (t1 + e / 2, b)]
            if pin == drop:
                # high from the valley (or, to fall before the ramp, from an edge just before),
                # then falling with the clock's slope, as a driver's rail recovering with its clock
                rise = min(t1, t1 + at - e)
                pts = [(0.0, a), (rise - e / 2, a), (rise + e / 2, b), (t1 + at, b), (t1 + at + b / self.peak * down, 0.0)]
            self.h.drive(pin, pts)

    def run(self, meas: dict[str, str], optional=frozenset(), stop: float = 0.0, tail: float = 0.4,
            steps: int | None = None) -> dict[str, float | None]:
        """One two-cycle run to `tail` periods past the outputs' reads (0.4: past their fall below
        level_high), or to `stop` if later; steps of at most T / `steps` (default spec.steps)."""
        T = self.T
        stop = max(stop, max(self.read(o) for o in self.topo.outputs) + tail * T)
        return self.h.tran(T / (steps or self.spec.steps), stop, meas, optional=frozenset(optional))

    def late(self, o: str) -> dict[str, float]:
        """A point where rail `o` does not reach the upper slew threshold before it is read: it is
        written one full period late (STA then finds it late at any clock), its transitions the
        clock's own ramps, its fall at the peak."""
        w = self.spec.clocking[self.topo.stage_of(o).clock]
        return {"rise": self.T, "rise_tr": self.spec.transition(self.freq, self.topo.stage_of(o).clock),
                "fall": 0.0, "fall_tr": (self.spec.slew_fall[1] - self.spec.slew_fall[0]) * w["fall"] * self.T}

    # ---- judging
    def right(self, v1: dict[str, int]) -> bool:
        """Every output rail at its read: the model's high rail >= high, the other <= low."""
        m = {o: f"tran FIND v({o.lower()}) AT={self.read(o):.9g}" for o in self.topo.outputs}
        # nothing after the reads is looked at: the run ends one time step past the last
        lv = self.run(m, tail=1 / self.spec.steps)
        for y, expr in self.topo.logic.items():
            want = logicmod.evaluate(expr, v1)
            hi, lo = (y, y + "B") if want else (y + "B", y)
            if lv[hi] < self.spec.high or lv[lo] > self.spec.low:
                return False
        return True

    def high_rail(self, v: dict[str, int]) -> dict[str, str]:
        """Output -> the rail the model makes high for vector v."""
        out = {}
        for y, expr in self.topo.logic.items():
            out[y] = y if logicmod.evaluate(expr, v) else y + "B"
        return out

    def opposite(self, v: dict[str, int]) -> dict[str, int]:
        """A vector that makes every output the other value (the latch flips)."""
        for u in logicmod.vectors(self.topo.true_inputs):
            if all(logicmod.evaluate(e, u) != logicmod.evaluate(e, v) for e in self.topo.logic.values()):
                return u
        raise ValueError(f"{self.topo.name}: no vector flips every output of {v}")

    def deciding(self) -> list[tuple[str, str, dict, dict]]:
        """(input rail R, output rail O, v1, v0) where R is high in v1, O is the high rail, and
        v0 = v1 with R's pair flipped makes the output the other value: R decides O."""
        out = []
        for v in logicmod.vectors(self.topo.true_inputs):
            for p in self.topo.true_inputs:
                u = {**v, p: 1 - v[p]}
                for y, e in self.topo.logic.items():
                    if logicmod.evaluate(e, u) != logicmod.evaluate(e, v):
                        rail = p if v[p] else p + "B"
                        out.append((rail, self.high_rail(v)[y], v, u))
        return out

    # ---- measurements
    def _cross(self, o: str, v: float, edge: str, after: float) -> str:
        return f"tran WHEN v({o.lower()})={v:.6g} {edge}=1 TD={after:.9g}"

    def clock_arcs(self, load: float) -> dict:
        """Per output rail, the worst (largest) over the vectors that make it high: its arrival (the
        rising crossing of char.arrival_pct of the peak) after its clock's ramp starts, its fall
        below level_high after the peak and its falling transition. The rising transition written
        is the clock's own ramp between the slew fractions (the rail rides its clock: every table
        of an I-ECRL cell is indexed by that transition, so a rail keeps its frequency's row)."""
        for o in self.topo.outputs:
            self.h.load(o, load)
        self.load = load
        hi = self.spec.slew[1] * self.peak
        flo, fhi = (s * self.peak for s in self.spec.slew_fall)
        res: dict = {}
        for v in logicmod.vectors(self.topo.true_inputs):
            self.set_inputs(self.opposite(v), v)
            for y, o in self.high_rail(v).items():
                c, j = self.topo.stage_of(o).clock, self.out_cycle(o)
                t0, tp = self.ramp_start(c, j), self.peak_time(c, j)
                meas = {"r": self._cross(o, self.spec.arrive * self.peak, "RISE", t0),
                        "r1": self._cross(o, hi, "RISE", t0), "f": self._cross(o, self.spec.high, "FALL", tp),
                        "f1": self._cross(o, fhi, "FALL", tp), "f0": self._cross(o, flo, "FALL", tp),
                        "lv": f"tran FIND v({o.lower()}) AT={self.read(o):.9g}"}
                # the falls are looked for down to slew_fall's lower fraction, which the clock passes
                # a tenth of a period after its peak: a quarter of a period holds them with a lag
                m = self.run(meas, optional=meas, tail=0.25)
                if m["r1"] is None or m["r1"] > self.read(o):
                    fig = self.late(o)
                    self.missed.append((f"{o} at {self.freq / 1e6:g} MHz, {self.load * 1e15:g} fF", m["lv"], hi))
                else:
                    missing = [k for k, v in m.items() if v is None]
                    if missing:
                        raise RuntimeError(f"{self.topo.name}: {o} valid but {missing} not found, log {self.h.session.log}")
                    fig = {"rise": m["r"] - t0, "rise_tr": self.spec.transition(self.freq, c),
                           "fall": m["f"] - tp, "fall_tr": m["f0"] - m["f1"]}
                _worst(res, o, fig)
        return res

    def _search(self, ok, lo: float, hi: float, want_late: bool, guess: float | None, res: float) -> float:
        """The boundary between lo and hi where ok(x) changes, to `res`; want_late:
        ok holds below the boundary (setup), else above it (hold). Returns the passing side's end,
        None when even the best end fails. Without a guess: both ends, then bisection. With one (the
        last frequency's boundary scaled to this period): ok(guess), then steps away from it of 16
        x res, doubling, until ok changes or an end is reached, then bisection: the same resolution
        in fewer runs when the guess is close."""
        best, worst = (lo, hi) if want_late else (hi, lo)
        if guess is None:
            if not ok(best):
                return None                  # wrong even with the input at its best
            if ok(worst):
                return worst
            good, bad = best, worst
        else:
            x = min(max(guess, lo), hi)
            step = 16 * res
            if ok(x):
                good, bad, away = x, None, worst
            else:
                good, bad, away = None, x, best
            sign = 1 if away > x else -1
            while (bad if good is not None else good) is None:
                nxt = x + sign * step
                if sign * (nxt - away) >= 0:
                    nxt = away
                passed = ok(nxt)
                if good is not None and passed:
                    good = nxt
                elif good is not None:
                    bad = nxt
                elif passed:
                    good = nxt
                else:
                    bad = nxt
                if nxt == away and (bad if good is not None else good) is None:
                    # ran into an end on the same side: the cell passes at the worst end, or fails
                    # at the best
                    return nxt if passed else None
                x, step = nxt, 2 * step
        while abs(bad - good) > res:
            mid = (good + bad) / 2
            if ok(mid):
                good = mid
            else:
                bad = mid
        return good

    def _guess(self, search: str, key) -> float | None:
        """Where a search ended at the last frequency, scaled to this period (the clock's ramps
        scale with it); None at the first frequency or where the cell was wrong."""
        f = self.found.get((search, key))
        return None if f is None else f[1] * self.T / f[0]

    def constraints(self) -> dict:
        """Per input rail, against the ramp start of the first stage's clock (seconds; the worst
        over the vectors where the rail decides an output): hold_rising, the earliest the rail may
        fall below level_high (falling with the clock's slope, as a driver's rail recovers) with
        every output still right at its read; and 'wrong' (1) where the cell is wrong even with the
        rail held from the valley to the peak, the best the bench brings: its setup and hold are
        then a period. The setups are the chains' (serec.sim.depth, lib/depth.yaml): a rail from a
        gate on the same ramp has the shape a chain gives it, which no bench here makes."""
        for o in self.topo.outputs:
            self.h.load(o, self.spec.load)
        T = self.T
        w = self.spec.clocking[self.first]
        up, down = w["rise"] * T, w["fall"] * T
        t_pk = self.peak_time(self.first) - self.ramp_start()
        h = self.spec.high / self.peak
        res: dict = {}
        seen = set()
        # per rail, the latest earliest fall so far: a further vector is searched only where it
        # fails there (it is then worse, its boundary on the passing side), so every rail's worst
        # is still found
        worst: dict[str, dict] = {}
        hold_res = (t_pk + up / 2) / 2 ** self.spec.search
        for r, o, v1, v0 in self.deciding():
            key = (r, tuple(sorted(v1.items())))
            if key in seen:
                continue
            seen.add(key)
            w_r = worst.get(r)
            if w_r is not None and w_r["wrong"]:
                continue                                 # nothing is worse than wrong

            # each point is run once: a run is deterministic, the same point gives the same verdict
            tried: dict = {}

            def drop_ok(t):
                if t not in tried:
                    self.set_inputs(v0, v1, drop=r, at=t)
                    tried[t] = self.right(v1)
                return tried[t]

            # from a rail half down as the ramp starts to one falling from the peak; an earlier
            # start is not tried (a rail gone before the ramp can pass by the charge the last
            # cycle left, which is no hold time)
            if w_r is None:
                t = self._search(drop_ok, -up / 2, t_pk, False, self._guess("hold", key), hold_res)
            elif drop_ok(w_r["t"]):
                t = w_r["t"]
            else:
                t = self._search(drop_ok, w_r["t"], t_pk, False, self._guess("hold", key), hold_res)
            if t is not None and (w_r is None or t != w_r["t"]):
                self.found[("hold", key)] = (T, t)
            if t is None:
                # wrong however the rail comes: a hold a period after the ramp, which no path meets
                fig = {"hold_rising": T, "wrong": 1}
                self.missed.append((f"{r}: wrong at {self.freq / 1e6:g} MHz with the input at its best", None, None))
                worst[r] = {"wrong": True}
            else:
                fig = {"hold_rising": t + (1 - h) * down, "wrong": 0}   # R back below level_high
                worst[r] = {"wrong": False, "t": t}
            _worst(res, r, fig)
        return res

def late_lines(missed: list[tuple]) -> list[str]:
    """One line per late point, in the order first seen, with the figure that makes it late: the
    output's level at its read (the lowest over the vectors that were late there) against the upper
    slew level."""
    worst: dict[str, tuple] = {}
    for point, level, hi in missed:
        if point not in worst or (level is not None and (worst[point][0] is None or level < worst[point][0])):
            worst[point] = (level, hi)
    out = []
    for point, (level, hi) in worst.items():
        if hi is None:
            out.append(point)
        else:
            got = "not measured" if level is None else f"{level:.3f} V"
            out.append(f"{point}: {got} at its read, under {hi:.3f} V")
    return out


def _charge(pin: str, t0: float, t1: float) -> str:
    """The charge a source delivers into the circuit between t0 and t1 (ngspice's i(V) flows in)."""
    return f"tran INTEG i(v{pin.lower()}) FROM={t0:.9g} TO={t1:.9g}"


def _caps(c: Cell) -> dict[str, float]:
    """Input rails: the largest charge over an edge in the valley (the rail rising, every vector),
    over VPWR. Clocks: the charge over their ramp with no output load, over the peak."""
    spec, T = c.spec, c.T
    t1, e = c.ramp_start(), spec.edge
    caps: dict[str, float] = {}
    for o in c.topo.outputs:
        c.h.load(o, spec.load)
    for v in logicmod.vectors(c.topo.true_inputs):
        for p in c.topo.true_inputs:
            c.set_inputs({**v, p: 1 - v[p]}, v)
            rail = p if v[p] else p + "B"
            q = -c.run({"q": _charge(rail, t1 - e, t1 + e)}, steps=spec.cap_steps)["q"]
            caps[rail] = max(caps.get(rail, 0.0), q / c.vdd)
    for o in c.topo.outputs:
        c.h.load(o, 0.0)
    v = logicmod.vectors(c.topo.true_inputs)[0]
    c.set_inputs(c.opposite(v), v)
    for clock in ("PC", "PC2"):
        w = spec.clocking[clock]
        s = clk.rise_time(w, 1, T)
        # the run must hold the whole ramp: ngspice cuts an INTEG window at the end of the run
        caps[clock] = -c.run({"q": _charge(clock, s, s + w["rise"] * T)}, stop=s + w["rise"] * T,
                             steps=spec.cap_steps)["q"] / c.peak
    for o in c.topo.outputs:
        c.h.load(o, spec.load)
    return caps


# ngspice resolves a current to its abstol (1 pA by default): a leakage below that at VPWR is
# written 0 (the tie's devices are all on, at zero bias: its figure is noise of either sign)
ABSTOL = 1e-12


def _leakage(h: Harness, topo: Topology, vectors: list[dict], clock_peak: float) -> float:
    """Mean over the vectors of the power every source delivers at the operating point with the
    clocks at `clock_peak` and the inputs at the vector."""
    srcs = ["vpwr"] + [p.lower() for p in h.driven if p in topo.inputs or p in ("PC", "PC2")]
    power = " + ".join(f"v({n})*i(v{n})" for n in srcs)
    total = 0.0
    for v in vectors:
        for clock in ("PC", "PC2"):
            if clock in h.driven:
                h.drive(clock, [(0.0, clock_peak)])
        rails = _rails(v)
        for p in topo.inputs:
            h.drive(p, [(0.0, rails[p] * h.corner["vpwr"])])
        total += h.op({"ptot": f"-({power})"})["ptot"]
    mean = total / len(vectors)
    return 0.0 if abs(mean) < ABSTOL * h.corner["vpwr"] else mean


def iecrl(h: Harness, topo: Topology, spec: Spec, corner: dict, energy_of) -> dict:
    """Every figure of an I-ECRL cell measured here (see the module's text); `energy_of(h, freq)`
    gives the energy per cycle of each clock (serec.sim.energy.per_cycle at the sign-off load,
    inputs toggling), kept whole too ('energy_points', one per frequency: the energy report's
    toggling points). The through arcs and the setups are the chains' (serec.sim.depth)."""
    c = Cell(h, topo, spec, corner)
    fig: dict = {"kind": "iecrl", "cell": topo.name, "corner": corner["name"], "freqs": list(spec.freqs),
                 "loads": list(spec.loads), "clock_tr": {k: [spec.transition(f, k) for f in spec.freqs] for k in ("PC", "PC2")},
                 "clock_arcs": {}, "constraints": {}, "energy": {"PC": [], "PC2": []},
                 "energy_points": []}
    for i, f in enumerate(spec.freqs):
        c.at(f)
        for load in spec.loads:
            for o, v in c.clock_arcs(load).items():
                d = fig["clock_arcs"].setdefault(o, {"clock": topo.stage_of(o).clock})
                for k, x in v.items():
                    d.setdefault(k, [[] for _ in spec.freqs])[i].append(x)
        for r, v in c.constraints().items():
            d = fig["constraints"].setdefault(r, {"clock": c.first})
            for k, x in v.items():
                d.setdefault(k, []).append(x)
        for o in topo.outputs:
            h.load(o, spec.load)
        e = energy_of(h, f)
        c.freq = None                 # the energy bench set the clocks its own way
        for k in ("PC", "PC2"):
            fig["energy"][k].append(e[k])
        fig["energy_points"].append(e)        # the whole point, as serec.sim.energy_report takes it
    c.at(spec.freq)
    fig["late"] = late_lines(c.missed)
    fig["cap"] = _caps(c)
    fig["leakage"] = _leakage(h, topo, logicmod.vectors(topo.true_inputs), corner["pc_peak"])
    return fig


def _clock_caps(h: Harness, peak: float) -> dict[str, float]:
    """A static cell's power-clock tracks (passed through, unused): the charge each takes as it is
    ramped to `peak` over 1 ns, the other at 0 V, over the peak."""
    caps = {}
    for clock in ("PC", "PC2"):
        for other in ("PC", "PC2"):
            h.drive(other, [(0.0, 0.0), (1e-9, peak if other == clock else 0.0)])
        caps[clock] = -h.tran(1e-12, 2e-9, {"q": _charge(clock, 0, 2e-9)})["q"] / peak
        h.drive(clock, [(0.0, 0.0)])
    return caps


def cmos(h: Harness, topo: Topology, spec: Spec, corner: dict) -> dict:
    """A static CMOS cell with one input (the inverter): per input transition and load, the input
    ramps up then down (each ramp its transition over the slew fractions); delays between the
    library thresholds, output transitions, the supply's energy per output edge less, rising,
    the load's C V^2 (internal energy); the input's capacitance and the leakage."""
    (a,), (y,) = topo.inputs, topo.outputs
    vdd = corner["vpwr"]
    lo, hi = (s * vdd for s in spec.slew)
    flo, fhi = (s * vdd for s in spec.slew_fall)
    fig: dict = {"kind": "cmos", "cell": topo.name, "corner": corner["name"], "slews": list(spec.cmos_slews),
                 "loads": list(spec.loads), "related": a, "output": y, "sense": "negative_unate"}
    keys = ("rise", "fall", "rise_tr", "fall_tr", "rise_energy", "fall_energy")
    tab = {k: [[] for _ in spec.cmos_slews] for k in keys}
    cap = 0.0
    # the output settles from the discharged start before the first edge; each edge then has 2 ns
    ta, tb, stop = 1e-9, 3e-9, 5e-9
    mid = (ta + tb) / 2
    power = "-v(vpwr)*i(vvpwr)"
    for i, s in enumerate(spec.cmos_slews):
        ramp = s / (spec.slew[1] - spec.slew[0])
        h.drive(a, [(0.0, 0.0), (ta, 0.0), (ta + ramp, vdd), (tb, vdd), (tb + ramp, 0.0)])
        for load in spec.loads:
            h.load(y, load)
            yl = y.lower()
            m = h.tran(1e-12, stop, {
                "ai": f"tran WHEN v({a.lower()})={spec.arrive * vdd:.6g} RISE=1 TD={ta:.9g}",
                "af": f"tran WHEN v({a.lower()})={spec.high:.6g} FALL=1 TD={tb:.9g}",
                "yf": f"tran WHEN v({yl})={spec.high:.6g} FALL=1 TD={ta:.9g}",
                "yr": f"tran WHEN v({yl})={spec.arrive * vdd:.6g} RISE=1 TD={tb:.9g}",
                "f1": f"tran WHEN v({yl})={fhi:.6g} FALL=1 TD={ta:.9g}", "f0": f"tran WHEN v({yl})={flo:.6g} FALL=1 TD={ta:.9g}",
                "r0": f"tran WHEN v({yl})={lo:.6g} RISE=1 TD={tb:.9g}", "r1": f"tran WHEN v({yl})={hi:.6g} RISE=1 TD={tb:.9g}",
                "ef": f"tran INTEG pv FROM={ta:.9g} TO={mid:.9g}", "er": f"tran INTEG pv FROM={mid:.9g} TO={stop:.9g}",
                "qr": _charge(a, ta, mid), "qf": _charge(a, mid, stop)}, {"pv": power})
            for k, x in (("fall", m["yf"] - m["ai"]), ("rise", m["yr"] - m["af"]), ("fall_tr", m["f0"] - m["f1"]),
                         ("rise_tr", m["r1"] - m["r0"]), ("fall_energy", m["ef"]),
                         ("rise_energy", m["er"] - load * vdd * vdd)):
                tab[k][i].append(x)
            cap = max(cap, -m["qr"] / vdd, m["qf"] / vdd)
    fig.update(tab)
    fig["cap"] = {a: cap, **_clock_caps(h, corner["pc_peak"])}
    for o in topo.outputs:
        h.load(o, spec.load)
    fig["leakage"] = _leakage(h, topo, logicmod.vectors(topo.true_inputs), 0.0)
    return fig


def tie(h: Harness, topo: Topology, spec: Spec, corner: dict) -> dict:
    """A tie cell: its leakage (no inputs, no arcs)."""
    return {"kind": "tie", "cell": topo.name, "corner": corner["name"], "cap": _clock_caps(h, corner["pc_peak"]),
            "leakage": _leakage(h, topo, [{}], 0.0)}
