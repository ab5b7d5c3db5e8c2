"""allcells, the block that uses every logic cell of `serec cells` (CI order: right after demo3ff).

`serec block allcells` is run once for the module: placed and routed, merged and signed off as
demo3ff is (router 0, Magic drc(full) 0, the kit's KLayout deck 0, netgen unique match, the R+C
extraction's circuit equal to the LVS extraction's, OpenSTA at tt and ss, the R+C extraction
simulated at tt and ss against the block's function). Then each cell is judged
(serec.block.verdicts): its reads right at tt and ss, STA's verdict on its paths, and the two
agreeing. A cell that fails is a listed miss of SHORTFALLS.md with its figures, never a skip.

The netlist itself is held to what the block is for: every logic cell at least once, hvt and
long-L cells in rows beside standard ones, every gate kind and drive at depth 2 or more after a
flip-flop's output stage on PC, no gate fed only by the block's inputs, no net past limit.max_fanout."""
from collections import defaultdict
from pathlib import Path

import pytest

from serec.block import design, verdicts
from serec.block import flow as block
from serec.cells import LIBRARY, TOPOLOGIES, variant_of
from serec.signoff import magic

NAME = "allcells"
LOGIC = [c for c in LIBRARY if TOPOLOGIES[c].devices]
CORNERS = ["tt", "ss"]
# the Liberty gives the tie no arc: no path of STA starts, ends or passes at its pins
UNTIMED = {"tie"}


@pytest.fixture(scope="module")
def blk(rules):
    return design.load_block(NAME, rules)


@pytest.fixture(scope="module")
def run(rules, tmp_path_factory):
    return block.run(NAME, tmp_path_factory.mktemp("allcells") / NAME, rules)


# --- the netlist --------------------------------------------------------------------------------

def test_every_logic_cell_is_in_the_netlist(blk):
    assert [c for c in LOGIC if c not in blk.module.cells()] == []


def _depths(blk) -> dict[str, int | None]:
    """I-ECRL gate instance -> its depth on PC's ramp after a flip-flop: 0 for the gate reading an
    iecrl_dff's Q (its buffer: that Q is held on PC2), 1 for one reading an iecrl_dffpc's Q (its
    third stage on PC is depth 0), one more than the deepest gate feeding it otherwise; None for a
    gate no flip-flop reaches (and for flip-flops and static cells, which have no depth)."""
    drv = blk.module.drivers(lambda c: TOPOLOGIES[c].outputs)
    insts = {i.name: i for i in blk.module.instances}
    gate = lambda i: not TOPOLOGIES[i.cell].sequential and bool(TOPOLOGIES[i.cell].stages[0].clock)
    depth: dict[str, int | None] = {}

    def d(name: str) -> int | None:
        if name not in depth:
            i, best = insts[name], None
            for p in TOPOLOGIES[i.cell].inputs:
                src = drv.get(i.conn[p])
                s = insts[src[0].name] if src else None
                v = (0 if TOPOLOGIES[s.cell].holding else 1) if s is not None and TOPOLOGIES[s.cell].sequential else (
                    d(s.name) + 1 if s is not None and gate(s) and d(s.name) is not None else None)
                if v is not None:
                    best = v if best is None else max(best, v)
            depth[name] = best
        return depth[name]

    return {n: d(n) for n, i in insts.items() if gate(i)}


def shallow(blk) -> dict[str, int]:
    """Gate kinds (cell names) with no instance at depth 2 or more: cell -> its deepest depth."""
    depth = _depths(blk)
    deepest = defaultdict(lambda: -1)
    for i in blk.module.instances:
        if depth.get(i.name) is not None:
            deepest[i.cell] = max(deepest[i.cell], depth[i.name])
    gates = [c for c in LOGIC if TOPOLOGIES[c].stages[0].clock and not TOPOLOGIES[c].sequential]
    return {c: deepest[c] for c in gates if deepest[c] < 2}


def lone(blk) -> list[str]:
    """I-ECRL gates none of whose inputs a library cell drives."""
    drv = blk.module.drivers(lambda c: TOPOLOGIES[c].outputs)
    return [i.name for i in blk.module.instances
            if not TOPOLOGIES[i.cell].sequential and TOPOLOGIES[i.cell].inputs
            and TOPOLOGIES[i.cell].stages[0].clock
            and not any(i.conn[p] in drv for p in TOPOLOGIES[i.cell].inputs)]


def overloaded(blk, limit: int) -> dict[str, int]:
    """Nets read by more gate inputs than `limit`."""
    loads = defaultdict(int)
    for i in blk.module.instances:
        for p in TOPOLOGIES[i.cell].inputs:
            loads[i.conn[p]] += 1
    return {n: k for n, k in loads.items() if k > limit}


def test_every_gate_kind_and_drive_at_depth_two_after_a_flip_flop(blk):
    assert shallow(blk) == {}


def test_no_gate_is_fed_only_by_the_inputs(blk):
    assert lone(blk) == []


def test_fanout_within_the_limit(blk, rules):
    assert overloaded(blk, rules.char("max_fanout")) == {}


def _rewired(blk, inst: str, conn: dict):
    """A copy of the block with instance `inst`'s connections changed."""
    import copy
    mod = copy.deepcopy(blk.module)
    i = next(x for x in mod.instances if x.name == inst)
    i.conn.update(conn)
    return design.Block(blk.name, blk.folder, mod, blk.stimulus, blk.config)


def test_netlist_checks_see_a_damaged_netlist(blk, rules):
    """g3 (the depth-2 iecrl_buf, its only one) reading input A: too shallow and fed only by an
    input; a fifth reader of n1 (limit 4, n1 read four times): past the fanout limit. Each damage
    is seen by its check alone; a depth-1 gate moved to read another depth-1 gate is still fine."""
    to_input = _rewired(blk, "g3", {"A": "A", "AB": "AB"})
    assert shallow(to_input) == {"iecrl_buf": 1} and lone(to_input) == ["g3"]
    assert overloaded(to_input, rules.char("max_fanout")) == {}
    loads = overloaded(blk, rules.char("max_fanout") - 1)
    assert loads.get("n1") == rules.char("max_fanout")
    fifth = _rewired(blk, "g3", {"A": "n1", "AB": "n1b"})
    assert overloaded(fifth, rules.char("max_fanout")) == {"n1": 5, "n1b": 5}
    assert shallow(fifth) == {} and lone(fifth) == []


# --- placed, routed and signed off ----------------------------------------------------------------

def test_router_converged_to_zero(run):
    per = run["route"]["violations_per_iteration"]
    assert per and per[-1] == 0 == run["route"]["final_violations"], per


def test_every_cell_is_placed(run, blk):
    placed = run["route"]["cells"]
    assert {c: placed.get(c, 0) for c in LOGIC if placed.get(c, 0) == 0} == {}
    assert all(placed.get(c, 0) > 0 for c in ("tap", "fill1", "fill2", "fill4", "fill8")), placed
    assert sum(placed[c] for c in blk.module.cells()) == len(blk.module.instances)


def test_hvt_and_long_l_cells_share_rows_with_standard_ones(run):
    """Some row holds an _hvt cell beside a standard I-ECRL cell, and some row an _ll one."""
    rows = defaultdict(set)
    placed = magic.def_placements(Path(run["route"]["def"]))
    assert len(placed) >= sum(run["route"]["cells"].values())
    for inst, cell, x, y in placed:
        rows[y].add(cell)
    for option in ("hvt", "ll"):
        assert any(any((variant_of(c) or (0, 0, ""))[2] == option for c in row)
                   and any(c in LOGIC and (variant_of(c) or (0, 0, "svt"))[2] == "svt" and TOPOLOGIES[c].stages[0].clock
                           for c in row) for row in rows.values()), f"no row holds a _{option} and a standard cell"


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_merged_gds_drc_clean(run, tool):
    assert run["drc"][tool] == {}, run["drc"][tool]


def test_lvs_unique_match(run):
    assert run["lvs"]["ok"] and run["lvs"]["final"] == "Final result: Circuits match uniquely.", run["lvs"]


@pytest.mark.parametrize("corner", CORNERS)
def test_simulated_circuit_is_the_signed_off_one(run, corner):
    same = run["sim"][corner]["same_circuit"]
    assert same["ok"], f"{same['final']} {same['detail']}, {same['property_errors']} property errors"


@pytest.mark.parametrize("corner", CORNERS)
def test_every_read_was_simulated(run, blk, corner):
    s = run["sim"][corner]
    assert s["reads"] == 2 * len(blk.stimulus["outputs"]) * len(blk.read_cycles)


def test_reads_vary(run, blk):
    ref = {int(k): v for k, v in run["reference"].items()}
    assert sorted(ref) == list(blk.read_cycles)
    assert [o for o in blk.stimulus["outputs"] if {row[o] for row in ref.values()} != {"0", "1"}] == []


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_ran(run, rules, corner):
    s = run["sta"][corner]
    assert s["openrcx"] == rules.corner(corner)["openrcx"]
    assert set(s["to"]) >= set(run["reference"]["2"]), "no endpoint report for some output"


def test_the_tie_has_no_timed_path(run):
    for c in CORNERS:
        v = run["verdicts"]["tie"][c]
        assert v["sta"]["ok"] is None and v["agree"] is None, v


# --- each cell: its reads, STA's verdict, the two agreeing (failures are listed misses) ----------------

def _case(run, cell, corner):
    return run["verdicts"][cell][corner]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_reads_right(run, cell, corner):
    v = _case(run, cell, corner)
    bad = {n: r["detail"] for n, r in v["reads"]["by"].items() if not r["right"]}
    assert v["reads"]["right"], f"{cell} at {corner}: {bad}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [c for c in LOGIC if c not in UNTIMED])
def test_sta_meets(run, cell, corner):
    s = _case(run, cell, corner)["sta"]
    assert s["ok"], f"{cell} at {corner}: worst setup slack {s['setup_ns']} ns, hold {s['hold_ns']} ns"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [c for c in LOGIC if c not in UNTIMED])
def test_sta_agrees_with_the_simulation(run, cell, corner):
    v = _case(run, cell, corner)
    assert v["agree"], (f"{cell} at {corner}: STA {'meets' if v['sta']['ok'] else 'fails'} (setup "
                        f"{v['sta']['setup_ns']} ns, hold {v['sta']['hold_ns']} ns), reads "
                        f"{'right' if v['reads']['right'] else 'wrong'}")


def test_gate_level_timing_equals_the_function(run):
    """The gate-level simulation with the views' delays reads what the block computes."""
    assert run["timed"]["misses"] == [], run["timed"]["misses"][:5]


def test_committed_blocks_table_is_this_run(run):
    """allcells' section of reports/blocks.md (python3 -m serec.block.table) against this run,
    every figure within tol.liberty_regen's 1 %."""
    from serec.block import table
    from serec.sim.energy_report import differences
    report = Path(__file__).resolve().parent.parent / "reports" / "blocks.md"
    got = table.section(run)
    assert differences(got, table.section_of(report.read_text(), NAME), 0.01) == []


# --- the verdicts on a small block of our own: worst values in both orders ----------------------------

SMALL = """module small (A, AB, PC, PC2, Y1, Y1B, Y2, Y2B);
  input A, AB, PC, PC2;
  output Y1, Y1B, Y2, Y2B;
  wire q, qb;
  iecrl_dff ff (.D(A), .DB(AB), .Q(q), .QB(qb), .PC(PC), .PC2(PC2));
  iecrl_buf b1 (.A(q), .AB(qb), .Y(Y1), .YB(Y1B), .PC(PC), .PC2(PC2));
  iecrl_buf b2 (.A(q), .AB(qb), .Y(Y2), .YB(Y2B), .PC(PC), .PC2(PC2));
endmodule
"""


def _small(slack: dict, fails=(), pair=None, d=None, db=None, gate_in=None):
    """A result of block `small` at tt: to-slacks of each output (both rails alike), its failures;
    `gate_in`: instance -> the slack of the checks at its input pins A and AB (default met)."""
    from serec.views import structural
    mod = structural.parse(SMALL)
    blk = design.Block("small", Path("."), mod, {"inputs": {"A": "0110"}, "dual_rail": ["A"], "outputs": ["Y1", "Y2"]},
                       {"clocks": ["PC", "PC2"]})
    to = {r: dict(slack[o]) for o in ("Y1", "Y2") for r in (o, o + "B")}
    to.update({"ff/D": dict(d or {"max": 5.0, "min": 5.0}), "ff/DB": dict(db or {"max": 5.0, "min": 5.0})})
    to.update({f"{b}/{p}": dict((gate_in or {}).get(b, {"max": 6.0, "min": 6.0})) for b in ("b1", "b2") for p in ("A", "AB")})
    pairs = {f"ff/{p}>{r}": dict((pair or {}).get(r[:2], {"max": 4.0, "min": 4.0})) for p in ("Q", "QB")
             for r in ("Y1", "Y1B", "Y2", "Y2B")}
    res = {"sim": {"tt": {"failures": list(fails)}}, "sta": {"tt": {"to": to, "pair": pairs}}}
    return verdicts.cells(blk, res)


@pytest.mark.parametrize("order", ["b1_worse", "b2_worse"])
def test_a_cells_slack_is_its_worst_instances(order):
    good, bad = {"max": 1.0, "min": 2.0}, {"max": -0.5, "min": 2.0}
    slack = {"Y1": bad, "Y2": good} if order == "b1_worse" else {"Y1": good, "Y2": bad}
    v = _small(slack)["iecrl_buf"]["tt"]
    assert v["sta"]["setup_ns"] == -0.5 and v["sta"]["hold_ns"] == 2.0 and v["sta"]["ok"] is False
    hold = {"Y1": {"max": 1.0, "min": 0.3}, "Y2": {"max": 1.5, "min": -0.1}}
    if order == "b2_worse":
        hold = {"Y1": hold["Y2"], "Y2": hold["Y1"]}
    v = _small(hold)["iecrl_buf"]["tt"]
    assert v["sta"]["setup_ns"] == 1.0 and v["sta"]["hold_ns"] == -0.1 and v["sta"]["ok"] is False


@pytest.mark.parametrize("wrong", ["Y1", "Y2"])
def test_one_wrong_instance_makes_the_cell_wrong(wrong):
    ok = {"Y1": {"max": 1.0, "min": 1.0}, "Y2": {"max": 1.0, "min": 1.0}}
    v = _small(ok, fails=[f"cycle 2 {wrong}=1: {wrong.lower()} 1.2 V, {wrong.lower()}b 0.0 V"])
    assert v["iecrl_buf"]["tt"]["reads"]["right"] is False
    assert v["iecrl_buf"]["tt"]["agree"] is False                      # STA meets, the reads are wrong
    assert v["iecrl_dff"]["tt"]["reads"]["right"] is True             # the other output, right, is its evidence
    both = _small(ok, fails=["cycle 2 Y1=1: y1 1.2 V, y1b 0.0 V", "cycle 3 Y2=0: y2b 1.2 V, y2 0.0 V"])
    assert both["iecrl_dff"]["tt"]["reads"]["right"] is False          # no output of its fan-out right


@pytest.mark.parametrize("order", ["D", "DB"])
def test_a_flip_flops_slack_is_its_worst_path(order):
    ok = {"Y1": {"max": 1.0, "min": 1.0}, "Y2": {"max": 1.0, "min": 1.0}}
    d = {"max": -0.2, "min": 3.0}
    v = _small(ok, d=d) if order == "D" else _small(ok, db=d)
    s = v["iecrl_dff"]["tt"]["sta"]
    assert s["setup_ns"] == -0.2 and s["hold_ns"] == 3.0 and s["ok"] is False
    s = _small(ok, pair={"Y2": {"max": -0.2, "min": 3.0}})["iecrl_dff"]["tt"]["sta"]     # through Q to Y2
    assert s["setup_ns"] == -0.2 and s["ok"] is False
    # a path through Q to an output whose driver STA judges wrong says nothing of the flip-flop
    bad_driver = {"Y1": {"max": 1.0, "min": 1.0}, "Y2": {"max": -3.0, "min": 1.0}}
    s = _small(bad_driver, pair={"Y2": {"max": -3.5, "min": 1.0}})["iecrl_dff"]["tt"]["sta"]
    assert s["setup_ns"] == 4.0 and s["ok"] is True


@pytest.mark.parametrize("which", ["b1", "b2"])
def test_a_gates_own_input_check_fails_it(which):
    """A gate whose input arrives past its window (the setup check at its input pin, where STA
    sees a chain's depth) fails STA though every path to its output meets, whichever instance."""
    ok = {"Y1": {"max": 1.0, "min": 1.0}, "Y2": {"max": 1.0, "min": 1.0}}
    v = _small(ok, gate_in={which: {"max": -0.3, "min": 2.5}})["iecrl_buf"]["tt"]["sta"]
    assert v["setup_ns"] == -0.3 and v["hold_ns"] == 1.0 and v["ok"] is False
    assert _small(ok)["iecrl_buf"]["tt"]["sta"]["ok"] is True


def test_an_unreadable_failure_line_is_refused():
    ok = {"Y1": {"max": 1.0, "min": 1.0}, "Y2": {"max": 1.0, "min": 1.0}}
    with pytest.raises(ValueError, match="cannot read"):
        _small(ok, fails=["Y1 wrong somewhere"])


def _small_block(bits: str, unread: int = 0):
    from serec.views import structural
    return design.Block("small", Path("."), structural.parse(SMALL),
                        {"inputs": {"A": bits}, "dual_rail": ["A"], "outputs": ["Y1", "Y2"], "unread": unread},
                        {"clocks": ["PC", "PC2"]})


REPORT = """Startpoint: ff (rising edge-triggered flip-flop clocked by PC2)
Endpoint: Y1 (output port clocked by PC)
Path Group: PC
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
           20.000    0.000    0.000 ^ ff/PC2 (iecrl_dff)
   0.018   20.000   16.251   16.251 ^ ff/Q (iecrl_dff)
           20.000    0.000   16.251 ^ b1/A (iecrl_buf)
   0.011   20.000    1.290   17.540 ^ b1/Y (iecrl_buf)
           20.000    0.000   17.540 ^ Y1 (out)
                             17.540   data arrival time
                             -0.572   slack (VIOLATED)

Startpoint: ff (rising edge-triggered flip-flop clocked by PC2)
   0.011   20.000    1.290   17.540 ^ b2/Y (iecrl_buf)
"""


def test_path_pins_are_the_first_paths():
    assert verdicts.path_pins(REPORT) == ["ff/PC2", "ff/Q", "b1/A", "b1/Y"]


def test_cycle_values_follow_the_flip_flop():
    vals = verdicts.cycle_values(_small_block("0110"), start=1)
    assert [v["q"] for v in vals] == [1, 0, 1, 1]
    assert [v["Y1B"] for v in vals] == [0, 1, 0, 0]


@pytest.mark.parametrize("bits,unread,want", [("0110", 1, 2), ("0000", 1, None), ("0101", 2, 3), ("0110", 2, None)])
def test_toggled_end_to_end(bits, unread, want):
    """The first read cycle, after a read one, where q and Y1 both changed: 0110 (q 0 1 1 from
    cycle 1) toggles them in cycle 2; 0000 never; 0101 read from cycle 2 (q 1 0) in cycle 3; 0110
    read from cycle 2 (q 1 1) never: the change into cycle 1 follows the unknown start's cycle."""
    blk = _small_block(bits, unread)
    got = verdicts.toggled_end_to_end(blk, ["ff/PC2", "ff/Q", "b1/A", "b1/Y"])
    assert got == want


def test_sta_only_failures_name_the_path(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text(REPORT)
    blk = _small_block("0110", 1)
    res = {"sim": {"tt": {"failures": []}, "ss": {"failures": ["cycle 2 Y1=1: y1 1.2 V, y1b 0.0 V"]}},
           "sta": {"tt": {"setup_ns": -0.572, "hold_ns": 1.0, "log": str(log)},
                   "ss": {"setup_ns": -0.6, "hold_ns": 1.0, "log": str(log)}}}
    got = verdicts.sta_only_failures(blk, res)
    assert set(got) == {"tt"}                      # at ss the simulation is wrong too: STA agrees
    assert got["tt"]["path"] == ["ff/PC2", "ff/Q", "b1/A", "b1/Y"] and got["tt"]["toggled"] == 2
    res["sta"]["tt"]["setup_ns"] = 0.0             # just met: nothing to name
    assert verdicts.sta_only_failures(blk, res) == {}


INV = """module inv (A, PC, PC2, Y1, Y1B);
  input A, PC, PC2;
  output Y1, Y1B;
  wire n;
  cmos_inv i1 (.A(A), .Y(n));
  iecrl_buf b1 (.A(n), .AB(A), .Y(Y1), .YB(Y1B), .PC(PC), .PC2(PC2));
endmodule
"""


@pytest.mark.parametrize("pin,order", [("A", "A_worse"), ("AB", "AB_worse")])
def test_a_cmos_cell_is_judged_at_the_iecrl_pins_it_drives(pin, order):
    """A static CMOS instance whose output an I-ECRL gate reads: its verdict takes the check at that
    gate's input pin (none through the gate's output from a block input), the worse of the pins it
    drives where there are several; the gate's other rail (from the input) says nothing of it."""
    from serec.views import structural
    blk = design.Block("inv", Path("."), structural.parse(INV),
                       {"inputs": {"A": "0110"}, "outputs": ["Y1"]}, {"clocks": ["PC", "PC2"]})
    bad, good = {"max": -0.4, "min": 1.5}, {"max": 2.0, "min": 1.0}
    to = {"Y1": {"max": 3.0, "min": 3.0}, "Y1B": {"max": 3.0, "min": 3.0},
          "b1/A": bad if pin == "A" else good, "b1/AB": good if pin == "A" else bad}
    # no path from the block input runs on through b1's outputs: STA reports none to Y1
    pair = {f"i1/Y>{r}": {"max": None, "min": None} for r in ("Y1", "Y1B")}
    res = {"sim": {"tt": {"failures": []}}, "sta": {"tt": {"to": to, "pair": pair}}}
    v = verdicts.cells(blk, res)["cmos_inv"]["tt"]["sta"]
    if pin == "A":
        assert v["setup_ns"] == -0.4 and v["hold_ns"] == 1.5 and v["ok"] is False
    else:                                    # b1/AB is the input's rail, not the inverter's
        assert v["setup_ns"] == 2.0 and v["hold_ns"] == 1.0 and v["ok"] is True
