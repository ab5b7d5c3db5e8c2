"""The Liberty against a re-simulation written apart from serec/sim (SPEC tol.resim): the cells drawn afresh and extracted with R and C at tt (serec.signoff.flow; the
session's sign-off runs' extractions where another test makes them anyway), simulated by the
hand-written decks tests/cases/resim_*.sp (their own clocks, stimulus, searches and measurements,
nothing from serec/sim; see tests/resim.py for what is shared), and every figure of resim.FIGURES
compared with lib/serec_tt_025C_1v80.lib by the gate `within_resim` (5 % or, for a time, 2 ps,
whichever is larger: char.resim_pct / resim_ps). The thresholds the decks measure at: a rising
rail at char.arrival_pct of the peak (0.9 V), a falling one at signoff.level_high (1.6 V); an
I-ECRL rise_transition is the arc's clock's own ramp, 10 to 90 %, measured on the deck's clock
source. Every Liberty entry type (delay, transition, hold, capacitance, energy, leakage) at least
once but the setups, which the Liberty takes from chains of gates on one ramp and
tests/test_27_depth.py compares (resim.COMPARED_ELSEWHERE); an I-ECRL clock arc's delay as the
cell's own lag (the entry minus the ideal clock's crossing of the same threshold), for one arc of
every cell with one at 2 and 40 fF and 20 and 40 MHz (resim.LAG_POINTS), and at the sign-off
point. The gate is shown at its limits on each side; damaged copies of the Liberty text
(tests/libdamage.py: a delay halved, cell_rise swapped with cell_fall, rising_edge with
falling_edge, an energy doubled, the best vector's capacitance for the worst's, the tie's leakage
written as computed where it is below ngspice's resolution and so 0, the xor2's leakage of the
earlier transient definition; iecrl_dffpc's delay halved on either edge, its edges swapped, its
PC energy doubled (DFFPC_DAMAGES, made with libdamage's helpers); and on every compared arc: the
bare clock crossing written as the delay, the lag doubled, the 2 and 40 fF columns exchanged) are
each caught by the comparisons aimed at them and by no other; the setup tables replaced by the
hold's (libdamage's setup_from_hold, on iecrl_xor2 and iecrl_dffpc) move no figure compared here
and are listed as left to tests/test_27_depth.py (SETUP_DAMAGES); every compared figure doubled or
halved (a figure 0 on both sides: ngspice's resolution written instead), and each of a rise/fall,
edge or PC/PC2 pair put in the other's place, fails the gate."""
import time

import pytest

import libdamage
import resim
from conftest import shared_signoffs
from serec.cells import CENTRAL, MORE, TOPOLOGIES, logic
from serec.kit import NoKit
from serec.sim import ngspice
from serec.views import libparse


@pytest.fixture(scope="module")
def sims(tmp_path_factory, request):
    """Every run's results; the wall time of drawing, extracting and simulating, cells in parallel
    on the cores this process may use."""
    out = tmp_path_factory.mktemp("resim")
    # the tt extractions of the session's sign-off runs, where another module makes them anyway
    nets = {c: v["nets"][resim.CORNER] for c, v in shared_signoffs(request).items() if resim.CORNER in v["nets"]}
    t0 = time.time()
    res = resim.run_all(out, ngspice.cores(), nets)
    res["wall_s"] = time.time() - t0
    print(f"\nresim: {len(resim.RUNS)} runs, {len({c for _, c in resim.RUNS.values()} - set(nets))} cells drawn and "
          f"extracted here, in {res['wall_s']:.1f} s on {ngspice.cores()} cores")
    return res


@pytest.fixture(scope="module")
def libtext():
    assert resim.LIB.is_file(), f"{resim.LIB} is missing (serec char core --corners tt)"
    return resim.LIB.read_text()


@pytest.fixture(scope="module")
def lib(libtext):
    return libparse.parse(libtext, str(resim.LIB))


def test_decks_were_typed_from_this_rule_table(rules):
    for (kind, key), want in resim.DECK_CONSTANTS.items():
        assert resim.table_value(kind, key, rules) == want, \
            f"{kind}.{key} is no longer what tests/cases/resim_*.sp were written for: rewrite the decks"
    assert resim.LIB.name == rules.corner(resim.CORNER)["liberty"]


def test_every_deck_ran(sims):
    assert set(sims) - {"wall_s"} == set(resim.RUNS)


def test_the_bench_drives_the_cells_right(sims, rules):
    """What the decks measure is what they meant to: outputs right at their reads (the arcs
    measured the vector they name), the searches' ends pass and fail as they must, the leakage
    copies settled in the state of their vector, the leakage rule zeroing only what it must."""
    for deck, hi, lo in (("resim_buf.sp", ["res_y_read"], ["res_yb_read"]),
                         ("resim_nand2.sp", ["res_y_read_00", "res_y_read_01", "res_y_read_10"],
                          ["res_yb_read_00", "res_yb_read_01", "res_yb_read_10"]),
                         ("resim_xor2.sp", ["res_y_read_01", "res_y_read_10"], ["res_yb_read_01", "res_yb_read_10"]),
                         ("resim_dff.sp", ["res_q_read"], ["res_qb_read"]),
                         ("resim_dffpc.sp", ["res_q_read"], ["res_qb_read"])):
        for k in hi:
            assert sims[deck][k] >= rules.signoff("level_high"), (deck, k, sims[deck][k])
        for k in lo:
            assert sims[deck][k] <= rules.signoff("level_low"), (deck, k, sims[deck][k])
    _lag_copies_right(sims, rules)
    _searches_ran_right(sims["resim_xor2_hold.sp"], rules)
    _dffpc_searches_ran_right(sims["resim_dffpc.sp"], rules)
    assert sims["resim_buf.sp"]["res_lk_y41"] > 1.7 and sims["resim_buf.sp"]["res_lk_yb40"] > 1.7
    for v in ("00", "01", "10", "11"):
        assert sims["resim_xor2.sp"][f"res_lk_hi_{v}"] > 1.7 and sims["resim_xor2.sp"][f"res_lk_lo_{v}"] < 0.01
    assert sims["resim_tie.sp"]["res_hi"] > 1.7 and abs(sims["resim_tie.sp"]["res_lo"]) < 0.01
    floor = resim.leakage_resolution(rules)
    for deck in ("resim_buf.sp", "resim_xor2.sp", "resim_dff.sp", "resim_dffpc.sp", "resim_inv.sp"):
        assert abs(sims[deck]["res_leakage_op"]) >= floor and sims[deck]["res_leakage"] == sims[deck]["res_leakage_op"]
    # the tie's operating-point power is noise below the resolution: its figure is 0
    assert abs(sims["resim_tie.sp"]["res_leakage_op"]) < floor and sims["resim_tie.sp"]["res_leakage"] == 0


def _lag_copies_right(sims: dict, rules) -> None:
    """Every own-lag copy: its high rail at least the upper slew fraction of the peak at the read
    (so it got there before: the characterizer's point is a lag, not written a period late), the
    other at most level_low; one copy per point and vector, the vectors exactly those the cell's
    function makes its rail high for (the deck's labels: the true inputs in order)."""
    hi = rules.char("slew_pct")[1] / 100 * rules.corner(resim.CORNER)["pc_peak"]
    for cell in resim.LAG_CELLS:
        res = sims[f"lag:{cell}"]
        topo = TOPOLOGIES[cell]
        out = resim.lag_deck(cell)[1]
        want = {"".join(str(v[p]) for p in topo.true_inputs) for v in logic.vectors(topo.true_inputs)
                if logic.evaluate(topo.logic[out], v)}
        for f, ff in resim.LAG_POINTS:
            got = {k.rsplit("_", 1)[1] for k in res if k.startswith(f"res_lag_{f}_{ff}_")}
            assert got == want, (cell, f, ff, got, want)
            for v in got:
                assert res[f"res_hi_{f}_{ff}_{v}"] >= hi, (cell, f, ff, v, res[f"res_hi_{f}_{ff}_{v}"])
                assert res[f"res_lo_{f}_{ff}_{v}"] <= rules.signoff("level_low"), (cell, f, ff, v)
        assert len(res) == 3 * len(want) * len(resim.LAG_POINTS) + len({f for f, _ in resim.LAG_POINTS}), sorted(res)


def _search_ends(xs: dict, b: str, rules) -> bool:
    """One vector `b` of a deck's hold search: still right at the search's far end, it has that end
    as its figure (x = -up/2), else it converged to under 5 ps. True where it ended at its end."""
    f = rules.signoff("pc_freq_mhz") * 1e6
    up, down = rules.clock("PC")["rise"] / f, rules.clock("PC")["fall"] / f
    h = rules.signoff("level_high") / rules.corner(resim.CORNER)["pc_peak"]
    if xs[f"res_early_right_{b}"]:
        assert xs[f"res_hold_step_{b}"] == 0
        assert abs(xs[f"res_hold_rising_{b}"] - (-up / 2 + (1 - h) * down)) < 1e-12, xs[f"res_hold_rising_{b}"]
    else:
        assert 0 < xs[f"res_hold_step_{b}"] < 5e-3, xs[f"res_hold_step_{b}"]
    return bool(xs[f"res_early_right_{b}"])


def _searches_ran_right(xs: dict, rules) -> None:
    """The hold searches of resim_xor2_hold.sp: both vectors right with the input at its best and
    at the last right instants; each vector's search ended as `_search_ends` says; the worst, which
    is compared, is a limit of the cell, not an end."""
    assert xs["res_ends_pass"] == 1 and xs["res_last_right"] == 1
    worst = max(("b0", "b1"), key=lambda b: xs[f"res_hold_rising_{b}"])
    for b in ("b0", "b1"):
        assert not (_search_ends(xs, b, rules) and b == worst), b


def _dffpc_searches_ran_right(xs: dict, rules) -> None:
    """The hold search of resim_dffpc.sp (D's one vector, judged at Q's read a PC cycle later):
    right with D at its best and at the last right instant, the search ended as `_search_ends`
    says, at a limit of the cell (the Liberty's 1.14 ns at 20 MHz), not at its end."""
    assert xs["res_ends_pass"] == 1 and xs["res_last_right"] == 1
    assert not _search_ends(xs, "d", rules)


def test_every_cell_and_entry_type_is_compared():
    """Every entry type of the Liberty is compared here but those another test compares: the
    setups, taken from chains of gates on one ramp, in tests/test_27_depth.py."""
    assert {f.cell for f in resim.FIGURES} >= {"iecrl_buf", "iecrl_nand2", "iecrl_xor2", "iecrl_dff", "iecrl_dffpc",
                                               "cmos_inv", "tie"}
    assert {f.kind for f in resim.FIGURES} == set(resim.KINDS)
    assert set(resim.KINDS) | set(resim.COMPARED_ELSEWHERE) == set(resim.ENTRY_TYPES)
    assert not set(resim.KINDS) & set(resim.COMPARED_ELSEWHERE)
    for kind, test in resim.COMPARED_ELSEWHERE.items():
        assert f"{kind}_rising" in (resim.REPO / test).read_text(), (kind, test)
    names = [f.name for f in resim.FIGURES]
    assert len(names) == len(set(names))


def test_every_cell_with_a_clock_arc_has_its_own_lag_compared(rules):
    """Every cell of the library with an I-ECRL clock arc, at two loads and two frequencies that
    are table entries: the ends of the load axis, the sign-off frequency and one twice as fast."""
    clocked = [c for c in (*CENTRAL, *MORE) if TOPOLOGIES[c].stages and TOPOLOGIES[c].stages[0].clock]
    assert sorted(resim.LAG_CELLS) == sorted(clocked)
    assert {f.cell for f in resim.LAGS} == set(clocked)
    freqs, loads = sorted({f for f, _ in resim.LAG_POINTS}), sorted({c for _, c in resim.LAG_POINTS})
    assert loads == [min(rules.char("loads_ff")), max(rules.char("loads_ff"))]
    assert freqs[0] == rules.signoff("pc_freq_mhz") and set(freqs) <= set(rules.char("freqs_mhz")) and freqs[1] >= 2 * freqs[0]
    assert len(resim.LAG_POINTS) == 4 and len(resim.LAGS) == 4 * len(clocked)


def test_ideal_crossing_is_the_clock_at_the_thresholds(rules):
    """Rising, the arrival level: 12.5 ns after the ramp starts at 20 MHz (0.9 V, half the 1.8 V
    peak, on a ramp of half a period), 6.25 ns at 40 MHz; falling, level_high: 2.78 ns after the
    peak at 20 MHz ((1.8 - 1.6) / 1.8 of the fall); PC2 as PC."""
    assert resim.ideal_crossing("PC", 20) == pytest.approx(12.5e-9, abs=1e-13)
    assert resim.ideal_crossing("PC", 40) == pytest.approx(6.25e-9, abs=1e-13)
    assert resim.ideal_crossing("PC2", 20) == resim.ideal_crossing("PC", 20)
    assert resim.ideal_crossing("PC", 20, "falling_edge") == pytest.approx(2.7778e-9, abs=1e-13)
    assert resim.clock_transition("PC", 20) == pytest.approx(20e-9) and resim.clock_transition("PC", 40) == pytest.approx(10e-9)


def _lag_clocks_right(sims: dict, rules=None) -> None:
    """Each lag deck's own clock source crosses the arrival level where `ideal_crossing` (the
    crossing taken off the Liberty's entries) says, to the 7 digits the deck prints: the two sides
    of a lag share their reference."""
    for cell in resim.LAG_CELLS:
        for f in {f for f, _ in resim.LAG_POINTS}:
            got = sims[f"lag:{cell}"][f"res_clock_{f}"]
            assert abs(got - resim.ideal_crossing(resim.lag_deck(cell)[2], f)) < 1e-14, (cell, f, got)


def test_the_decks_clocks_cross_where_the_liberty_lag_says(sims):
    _lag_clocks_right(sims)


def _damaged(sims: dict, run: str, fn) -> dict:
    out = {**sims, run: dict(sims[run])}
    fn(out[run])
    return out


# damaged results of a lag deck -> the check that must fail on them
LAG_RUN_DAMAGES = {
    # a vector that makes Y high left out of a deck (iecrl_mux2's S = 1, A1 = 1, A0 = 0)
    "vector_missing": (lambda r: [r.pop(k) for k in [k for k in r if k.endswith("_011")]], _lag_copies_right),
    # a copy whose rail had not reached 90 % of the peak at the read (a point written a period late)
    "rail_late": (lambda r: r.update(res_hi_40_40_111=1.619), _lag_copies_right),
    # the low rail not low at the read
    "low_not_low": (lambda r: r.update(res_lo_20_2_100=0.101), _lag_copies_right),
    # a clock typed a picosecond off (the 40 MHz ramp of 12.5 ns written 12.501 ns: its crossing
    # of 0.9 V 0.5 ps later)
    "clock_off": (lambda r: r.update(res_clock_40=r["res_clock_40"] + 0.5e-12), _lag_clocks_right),
}


@pytest.mark.parametrize("damage", list(LAG_RUN_DAMAGES))
def test_lag_deck_checks_catch_damaged_results(sims, rules, damage):
    """Each check of the lag decks' results passes on them and fails on a damaged copy (iecrl_mux2's run)."""
    fn, check = LAG_RUN_DAMAGES[damage]
    check(sims, rules)
    with pytest.raises(AssertionError):
        check(_damaged(sims, "lag:iecrl_mux2", fn), rules)


@pytest.mark.parametrize("fig", resim.FIGURES, ids=[f.name.replace(" ", "_") for f in resim.FIGURES])
def test_liberty_agrees_with_the_resimulation(lib, sims, fig):
    (row,) = resim.compare(lib, sims, [fig])
    assert row.ok, f"{fig.name}: Liberty {resim.si(row.lib, fig.is_time, fig.kind)}, " \
                   f"resim {resim.si(row.sim, fig.is_time, fig.kind)} ({row.diff})"


def test_a_factor_of_two_is_caught_on_every_figure(lib, sims):
    """Each comparison is tight enough that the Liberty figure doubled or halved fails it. A
    figure that is 0 on both sides (a leakage below ngspice's current resolution, the tie's)
    stays 0 when doubled: there the least figure the characterizer writes other than 0, the
    resolution itself, fails instead, of either sign."""
    floor = resim.leakage_resolution()
    for row in resim.compare(lib, sims):
        if row.sim == 0:
            assert row.figure.kind == "leakage" and row.lib == 0, row.figure.name
            for v in (floor, -floor):
                assert not resim.within_resim(v, row.sim, row.figure.is_time), (row.figure.name, v)
            continue
        for k in (2.0, 0.5):
            assert not resim.within_resim(k * row.lib, row.sim, row.figure.is_time), (row.figure.name, k)


# Pairs a swap would exchange: rise/fall, rising/falling edge, the two clocks.
SWAPS = [
    ("iecrl_buf Y rising_edge cell_rise lag", "iecrl_buf Y falling_edge cell_fall lag"),
    ("iecrl_buf Y rising_edge rise_transition", "iecrl_buf Y falling_edge fall_transition"),
    ("iecrl_dff Q rising_edge cell_rise lag", "iecrl_dff Q falling_edge cell_fall lag"),
    ("iecrl_dff Q rising_edge rise_transition", "iecrl_dff Q falling_edge fall_transition"),
    ("iecrl_dffpc Q rising_edge cell_rise lag", "iecrl_dffpc Q falling_edge cell_fall lag"),
    ("iecrl_dffpc Q rising_edge rise_transition", "iecrl_dffpc Q falling_edge fall_transition"),
    ("cmos_inv Y cell_rise", "cmos_inv Y cell_fall"),
    ("cmos_inv Y rise_transition", "cmos_inv Y fall_transition"),
    ("iecrl_dff PC internal_power rise_power", "iecrl_dff PC2 internal_power rise_power"),
    ("iecrl_dff PC capacitance", "iecrl_dff PC2 capacitance"),
    ("iecrl_dffpc PC internal_power rise_power", "iecrl_dffpc PC2 internal_power rise_power"),
    ("iecrl_dffpc PC capacitance", "iecrl_dffpc PC2 capacitance"),
]


@pytest.mark.parametrize("a,b", SWAPS, ids=[f"{a}~{b.split()[-1]}".replace(" ", "_") for a, b in SWAPS])
def test_a_swap_is_caught(lib, sims, a, b):
    """Either figure of a pair written in the other's place fails against the other's bench value
    (an own lag: the other's entry, less this figure's crossing)."""
    rows = {r.figure.name: r for r in resim.compare(lib, sims)}
    ra, rb = rows[a], rows[b]
    entry_a, entry_b = ra.lib + ra.figure.ref(), rb.lib + rb.figure.ref()
    assert not resim.within_resim(entry_b - ra.figure.ref(), ra.sim, ra.figure.is_time)
    assert not resim.within_resim(entry_a - rb.figure.ref(), rb.sim, rb.figure.is_time)


def test_print_the_comparison(lib, sims):
    """The table of every compared figure (seen with pytest -s)."""
    rows = resim.compare(lib, sims)
    print("\n" + resim.table_text(rows))
    print("\n" + resim.lag_table_text(rows))
    assert len(rows) == len(resim.FIGURES)


# ---- the gate at its limits -----------------------------------------------------------------
PS = 1e-12
D = 1e-3          # "a little": a thousandth of the limit


@pytest.mark.parametrize("lib,sim,is_time,ok", [
    # 5 % decides (a time of 100 ps: 5 ps > 2 ps), above and below, just past and just inside
    (105 * PS * (1 + D / 105), 100 * PS, True, False), (105 * PS * (1 - D / 105), 100 * PS, True, True),
    (95 * PS * (1 - D / 95), 100 * PS, True, False), (95 * PS * (1 + D / 95), 100 * PS, True, True),
    # 2 ps decides (a time of 10 ps: 5 % is 0.5 ps), above and below
    ((12 + 2 * D) * PS, 10 * PS, True, False), ((12 - 2 * D) * PS, 10 * PS, True, True),
    ((8 - 2 * D) * PS, 10 * PS, True, False), ((8 + 2 * D) * PS, 10 * PS, True, True),
    # a negative time of 12 ps: 2 ps either side
    ((-12 + 2 + 2 * D) * PS, -12 * PS, True, False), ((-12 + 2 - 2 * D) * PS, -12 * PS, True, True),
    ((-12 - 2 - 2 * D) * PS, -12 * PS, True, False), ((-12 - 2 + 2 * D) * PS, -12 * PS, True, True),
    # a long negative time (-24 ns): 5 % = 1.2 ns
    (-24e-9 * (1.05 + D), -24e-9, True, False), (-24e-9 * (1.05 - D), -24e-9, True, True),
    (-24e-9 * (0.95 - D), -24e-9, True, False), (-24e-9 * (0.95 + D), -24e-9, True, True),
    # not a time: 5 % only, no 2 ps (or 2e-12 of anything) floor
    (1e-15 * (1.05 + D), 1e-15, False, False), (1e-15 * (1.05 - D), 1e-15, False, True),
    (1e-15 * (0.95 - D), 1e-15, False, False), (1e-15 * (0.95 + D), 1e-15, False, True),
    (1.06e-12, 1e-12, False, False), (1e-12 + 1.9e-12, 1e-12, False, False),
    # where 5 % and 2 ps meet (40 ps)
    ((40 + 2 + 2 * D) * PS, 40 * PS, True, False), ((40 + 2 - 2 * D) * PS, 40 * PS, True, True),
])
def test_gate_at_its_limits(lib, sim, is_time, ok):
    assert resim.within_resim(lib, sim, is_time) is ok


def test_gate_takes_its_limits_from_the_rule_table(rules):
    assert (rules.char("resim_pct"), rules.char("resim_ps")) == (5, 2)


@pytest.mark.parametrize("name", ["iecrl_nand2 Y rising_edge cell_rise lag", "cmos_inv Y cell_fall",
                                  "iecrl_xor2 A hold_rising", "iecrl_nand2 PC internal_power rise_power",
                                  "iecrl_buf Y rising_edge cell_rise lag at 20 MHz, 2 fF",
                                  "iecrl_or2_4 Y rising_edge cell_rise lag at 20 MHz, 2 fF",
                                  "iecrl_mux2 Y rising_edge cell_rise lag at 40 MHz, 40 fF"])
def test_gate_at_its_limits_on_measured_figures(sims, name):
    """Just past and just inside the gate around the bench's own value; among them a figure where
    the 2 ps floor decides (cmos_inv's cell_fall, about 36 ps: 5 % is 1.8 ps) and own lags, where
    5 % does (iecrl_buf at 20 MHz, 2 fF, about 1.7 ns: 84 ps; iecrl_or2_4 there, about 1.3 ns:
    65 ps; iecrl_mux2 at 40 MHz, 40 fF, about 3.6 ns: 181 ps)."""
    (fig,) = [f for f in resim.FIGURES if f.name == name]
    sim = fig.sim(sims)
    lim = resim.rules().char("resim_pct") / 100 * abs(sim)
    if fig.is_time:
        lim = max(lim, resim.rules().char("resim_ps") * PS)
    for side in (1, -1):
        assert not resim.within_resim(sim + side * lim * (1 + D), sim, fig.is_time)
        assert resim.within_resim(sim + side * lim * (1 - D), sim, fig.is_time)


# ---- damaged copies ---------------------------------------------------------------------------
# iecrl_dffpc's damaged copies, made by libdamage's helpers as libdamage.DAMAGES are: a delay halved
# (each edge), its edges swapped, a setup value replaced by the hold value, a clock's energy doubled
DFFPC_DAMAGES = {
    "delay_halved_dffpc_rise": lambda t: libdamage.halve_delay(t, "iecrl_dffpc", "Q", "PC", "rising_edge"),
    "delay_halved_dffpc_fall": lambda t: libdamage.halve_delay(t, "iecrl_dffpc", "Q", "PC", "falling_edge", "cell_fall"),
    "edges_swapped_dffpc": lambda t: libdamage.swap_edges(t, "iecrl_dffpc", "Q", "PC"),
    "setup_from_hold_dffpc": lambda t: libdamage.setup_from_hold(t, "iecrl_dffpc", "D", "PC"),
    "energy_doubled_dffpc_pc": lambda t: libdamage.scale_energy(t, "iecrl_dffpc", "PC", 2.0),
}
DAMAGES = {**libdamage.DAMAGES, **DFFPC_DAMAGES}
# The damages to the setup tables: setup_rising and setup_falling are not compared here (the
# Liberty takes them from chains of gates on one ramp); tests/test_27_depth.py is where they are
# compared, and this test shows only that no figure compared here moves with them.
SETUP_DAMAGES = {"setup_from_hold_xor2": "tests/test_27_depth.py", "setup_from_hold_dffpc": "tests/test_27_depth.py"}
DFFPC_LAGS = {resim.lag_name("iecrl_dffpc", f, c) for f, c in resim.LAG_POINTS}
# each of DAMAGES -> the comparisons that must catch it (and no other)
CAUGHT_BY = {
    "delay_halved_nand2": {"iecrl_nand2 Y rising_edge cell_rise lag", *(resim.lag_name("iecrl_nand2", f, c) for f, c in resim.LAG_POINTS)},
    "delay_halved_inv": {"cmos_inv Y cell_rise"},
    "delay_halved_dff_fall": {"iecrl_dff Q falling_edge cell_fall lag"},
    "rise_fall_swapped_inv": {"cmos_inv Y cell_rise", "cmos_inv Y cell_fall"},
    "edges_swapped_dff": {"iecrl_dff Q rising_edge cell_rise lag", "iecrl_dff Q falling_edge cell_fall lag",
                          *(resim.lag_name("iecrl_dff", f, c) for f, c in resim.LAG_POINTS)},
    "edges_swapped_buf": {"iecrl_buf Y rising_edge cell_rise lag", "iecrl_buf Y falling_edge cell_fall lag",
                          *(resim.lag_name("iecrl_buf", f, c) for f, c in resim.LAG_POINTS)},
    "energy_doubled_nand2": {"iecrl_nand2 PC internal_power rise_power"},
    "energy_doubled_dff_pc2": {"iecrl_dff PC2 internal_power rise_power"},
    "leakage_noise_tie": {"tie cell_leakage_power"},
    "leakage_transient_xor2": {"iecrl_xor2 cell_leakage_power"},
    "delay_halved_dffpc_rise": {"iecrl_dffpc Q rising_edge cell_rise lag", *DFFPC_LAGS},
    "delay_halved_dffpc_fall": {"iecrl_dffpc Q falling_edge cell_fall lag"},
    "edges_swapped_dffpc": {"iecrl_dffpc Q rising_edge cell_rise lag", "iecrl_dffpc Q falling_edge cell_fall lag", *DFFPC_LAGS},
    "energy_doubled_dffpc_pc": {"iecrl_dffpc PC internal_power rise_power"},
}


def test_every_damage_has_its_catcher():
    """Every damage is caught here, or is a setup damage left to the test that compares the setups."""
    assert set(CAUGHT_BY) | set(SETUP_DAMAGES) == set(DAMAGES) and not set(CAUGHT_BY) & set(SETUP_DAMAGES)
    assert set(libdamage.DAMAGES) <= set(DAMAGES)


@pytest.mark.parametrize("damage", list(SETUP_DAMAGES))
def test_setup_damage_moves_nothing_compared_here(libtext, lib, sims, damage):
    """A setup table replaced by the hold's changes the Liberty but no figure of resim.FIGURES:
    these damages have no catcher in this test (see SETUP_DAMAGES)."""
    bad = DAMAGES[damage](libtext)
    assert libdamage.changed_lines(libtext, bad), "the damage changed nothing"
    good = {r.figure.name: r.lib for r in resim.compare(lib, sims)}
    assert {r.figure.name: r.lib for r in resim.compare(libparse.parse(bad, "damaged"), sims)} == good


@pytest.mark.parametrize("damage", list(CAUGHT_BY))
def test_damaged_liberty_is_caught(libtext, lib, sims, damage):
    want = CAUGHT_BY[damage]
    bad = DAMAGES[damage](libtext)
    assert libdamage.changed_lines(libtext, bad), "the damage changed nothing"
    good_rows = {r.figure.name: r for r in resim.compare(lib, sims)}
    rows = resim.compare(libparse.parse(bad, "damaged"), sims)
    caught = {r.figure.name for r in rows if not r.ok and good_rows[r.figure.name].ok}
    # the aimed-at figures pass on the real Liberty and fail on the damaged one; nothing else moved
    assert all(good_rows[n].ok for n in want), {n: good_rows[n].diff for n in want}
    assert caught == want, f"{damage}: caught by {sorted(caught)}, wanted {sorted(want)}"
    changed = {r.figure.name for r in rows if r.lib != good_rows[r.figure.name].lib}
    assert changed == want, changed


# The own-lag damages, each on every compared clock arc at once: each lag comparison
# sees its own table damaged. The bare crossing and the doubled lag also move the sign-off point's
# cell_rise lags; the exchanged columns leave 10 fF where it was.
def _crossing(clock, x1):
    """The ideal crossing at the clock transition x1 (library time units, both)."""
    return x1 * resim.ideal_crossing(clock, 1) / resim.clock_transition(clock, 1)


LAG_ARCS = [(c, *resim.lag_deck(c)[1:]) for c in resim.LAG_CELLS]
SIGNOFF_LAGS = {f"{c} {p} rising_edge cell_rise lag" for c, p in
                (("iecrl_buf", "Y"), ("iecrl_nand2", "Y"), ("iecrl_xor2", "Y"), ("iecrl_dff", "Q"), ("iecrl_dffpc", "Q"))}
# damage -> (the damaged text, the figures other than resim.LAGS it must move)
LAG_DAMAGES = {
    "bare_crossing": (lambda t: libdamage.bare_crossing(t, LAG_ARCS, _crossing), SIGNOFF_LAGS),
    "lag_doubled": (lambda t: libdamage.lag_doubled(t, LAG_ARCS, _crossing), SIGNOFF_LAGS),
    "loads_2_40_swapped": (lambda t: libdamage.loads_swapped(t, LAG_ARCS, *_lag_loads(t)), set()),
}


def _lag_loads(text):
    """The two loads of LAG_POINTS in the library's capacitance unit."""
    unit = resim.units(libparse.parse(text))["cap"]
    return [c * 1e-15 / unit for c in sorted({c for _, c in resim.LAG_POINTS})]


@pytest.mark.parametrize("damage", list(LAG_DAMAGES))
def test_lag_damage_is_caught(libtext, lib, sims, damage):
    """Every own-lag comparison of every cell passes on the Liberty and fails on the damaged copy;
    no other figure moved (the sign-off lags too where the damage reaches 10 fF)."""
    fn, also = LAG_DAMAGES[damage]
    bad = fn(libtext)
    good = {r.figure.name: r for r in resim.compare(lib, sims)}
    rows = resim.compare(libparse.parse(bad, "damaged"), sims)
    want = {f.name for f in resim.LAGS} | also
    assert all(good[n].ok for n in want), {n: good[n].diff for n in want if not good[n].ok}
    caught = {r.figure.name for r in rows if not r.ok and good[r.figure.name].ok}
    assert caught == want, f"{damage}: not caught {sorted(want - caught)}, also {sorted(caught - want)}"
    assert {r.figure.name for r in rows if r.lib != good[r.figure.name].lib} == want


def _rows_alike(text: str) -> int:
    """The compared arcs' cell_rise rows whose two LAG_POINTS loads hold the same words, which
    exchanging those columns leaves as they were: a row written a period late at every load has
    the same figure in every column (iecrl_dffpc's 100 MHz row, when it read late there)."""
    lib = libparse.parse(text)
    a, b = _lag_loads(text)
    n = 0
    for cell, pin, clock in LAG_ARCS:
        t = libparse.table(resim.arc_group(lib, cell, pin, clock, "rising_edge", "cell_rise"))
        ja, jb = (libparse.index_of(t.text_index_2, x) for x in (a, b))
        n += sum(row[ja] == row[jb] for row in t.text_rows)
    return n


def test_lag_damages_change_only_the_clock_arcs(libtext):
    """Each lag damage rewrote exactly the compared arcs' cell_rise entries: a line of every table
    row of each arc (6 frequencies), nothing else; the exchanged columns every row but those
    whose two loads' entries are alike (`_rows_alike`)."""
    lines = libtext.split("\n")
    rows = len(resim.LAG_CELLS) * len(resim.rules().char("freqs_mhz"))
    for name, (fn, _) in LAG_DAMAGES.items():
        changed = libdamage.changed_lines(libtext, fn(libtext))
        want = rows - (_rows_alike(libtext) if name == "loads_2_40_swapped" else 0)
        assert len(changed) == want, (name, len(changed), want)
        assert all(lines[i - 1].lstrip().startswith('"') for i in changed), name


def test_best_vector_capacitance_is_caught(libtext, lib, sims):
    """A min taken for a max: iecrl_nand2's A capacitance written from the vector with the least
    charge (B = 0) instead of the most (B = 1)."""
    name = "iecrl_nand2 A capacitance"
    (fig,) = [f for f in resim.FIGURES if f.name == name]
    best = min(v for k, v in sims["resim_nand2.sp"].items() if k.startswith("res_cap_a_"))
    bad = libdamage.set_capacitance(libtext, "iecrl_nand2", "A", best / resim.units(lib)["cap"])
    assert len(libdamage.changed_lines(libtext, bad)) == 1
    (good,) = resim.compare(lib, sims, [fig])
    (row,) = resim.compare(libparse.parse(bad, "damaged"), sims, [fig])
    assert good.ok and not row.ok, (good.diff, row.diff)


# A min taken for a max, as the best vector's bench value in the Liberty's place: the figures whose
# vectors differ by more than the gate (at 20 MHz and 10 fF the clock arcs' own lags differ over
# their vectors by 1.5 % (iecrl_xor2) and 3.4 % (iecrl_nand2): there a min for a max is within
# tol.resim; at 2 fF iecrl_or2_4's by 20 % and iecrl_nand2's by 11 %; hold_rising's by 14 %)
BEST_FOR_WORST = [("iecrl_nand2 A capacitance", "resim_nand2.sp", "res_cap_a_"),
                  ("iecrl_xor2 A hold_rising", "resim_xor2_hold.sp", "res_hold_rising_"),
                  (resim.lag_name("iecrl_or2_4", 20, 2), "lag:iecrl_or2_4", "res_lag_20_2_"),
                  (resim.lag_name("iecrl_nand2", 20, 2), "lag:iecrl_nand2", "res_lag_20_2_")]


@pytest.mark.parametrize("name,deck,prefix", BEST_FOR_WORST, ids=[n.replace(" ", "_") for n, _, _ in BEST_FOR_WORST])
def test_best_vector_for_the_worst_is_caught(sims, name, deck, prefix):
    (fig,) = [f for f in resim.FIGURES if f.name == name]
    vals = [v for k, v in sims[deck].items() if k.startswith(prefix)]
    assert fig.sim(sims) == max(vals)
    assert not resim.within_resim(min(vals), max(vals), fig.is_time), vals


def test_no_kit_says_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nothing"))
    with pytest.raises(NoKit, match="nokit"):
        resim.run_all(tmp_path / "work", 1)
    assert not (tmp_path / "work").exists(), "nothing may be written without the kit"
