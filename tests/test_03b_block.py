"""demo3ff, the routed block (CI order: after the central cells, before everything else).

`serec block demo3ff` is run once for the module: OpenROAD places and routes the netlist on the
serec16t rows (power clocks from pdngen and the PC2 copy step), Magic merges it, and the merged
GDS is signed off: router 0, Magic drc(full) 0, the kit's KLayout deck 0, netgen unique match
against the SPICE written from the Verilog and the hand schematics, OpenSTA with OpenRCX
parasitics at tt (nom) and ss (max, derated), and the R+C extraction simulated at tt and ss over
the 24-cycle input sequence, every read equal to the gate-level Verilog simulation.
Damaged copies (tests/blockdamage.py), each caught by the check aimed at it: a routed wire moved
onto its dual-rail partner (LVS), a fill cell removed (DRC, both tools), a power-clock strap cut
(LVS), a reference read flipped (the compare); and every limit just past and just inside."""
import copy
import re
from pathlib import Path

import pytest

import blockdamage
import handdeck
from serec.block import design, route
from serec.block import flow as block
from serec.block import sim as blocksim
from serec.signoff import block_report, klayout_drc, magic, netgen
from serec.sim import bench
from serec.sim.energy_report import differences
from serec.views import structural
from test_07_signoff_constants import check_sdc, sdc_values, spec_sdc, table, FIXTURE

NAME = "demo3ff"


@pytest.fixture(scope="module")
def run(rules, tmp_path_factory):
    out = tmp_path_factory.mktemp("block") / NAME
    return block.run(NAME, out, rules)


@pytest.fixture(scope="module")
def blk(rules):
    return design.load_block(NAME, rules)


# --- the routed block signed off ----------------------------------------------------------------

def test_block_passes(run):
    assert run["ok"], run["failures"]


def test_router_converged_to_zero(run):
    per = run["route"]["violations_per_iteration"]
    assert per and per[-1] == 0 == run["route"]["final_violations"], per


def test_every_row_cell_is_placed(run, blk):
    """The block uses every cell a row holds: the central logic cells, the CMOS inverter and the
    tie from the netlist, the tap and every fill cell from the flow."""
    placed = run["route"]["cells"]
    for c in ("iecrl_buf", "iecrl_nand2", "iecrl_xor2", "iecrl_dff", "iecrl_dffpc", "cmos_inv", "tie", "tap"):
        assert placed.get(c, 0) > 0, f"no {c} in the block"
    assert {"fill1", "fill2", "fill4", "fill8"} & set(placed), "no fill cell placed"
    assert sum(placed[c] for c in blk.module.cells()) == len(blk.module.instances)


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_merged_gds_drc_clean(run, tool):
    assert run["drc"][tool] == {}, run["drc"][tool]


def test_lvs_unique_match(run):
    assert run["lvs"]["ok"] and run["lvs"]["final"] == "Final result: Circuits match uniquely.", run["lvs"]
    assert run["lvs"]["property_errors"] == 0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_simulated_circuit_is_the_signed_off_one(run, corner):
    """The R+C extraction's devices on the nets its resistors join match the LVS extraction."""
    same = run["sim"][corner]["same_circuit"]
    assert same["ok"] and same["final"] == "Final result: Circuits match uniquely.", same
    assert same["detail"] == "", same


def _pex_with(run, tmp_path, keep) -> Path:
    src = Path(run["sim"]["tt"]["netlist"])
    bad = tmp_path / src.name
    bad.write_text("\n".join(ln for ln in src.read_text().splitlines() if keep(ln)) + "\n")
    return bad


def test_floating_body_in_the_rc_extraction_is_caught(run, tmp_path):
    """The case blocks/allcells met before its R+C extraction was flattened: NMOS bodies on a node
    no resistor joins to VGND. Here one NMOS's body is moved to a node of its own in a copy of the
    R+C netlist, the LVS extraction whole: the compare fails; the netlist as extracted matches."""
    src = Path(run["sim"]["tt"]["netlist"])
    lines = src.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("X") and "sky130_fd_pr__nfet_01v8" in ln)
    tok = lines[k].split()
    assert tok[4].startswith("VGND"), lines[k]              # d g s b: the body on VGND
    tok[4] = "floating_body"
    lines[k] = " ".join(tok)
    bad = tmp_path / src.name
    bad.write_text("\n".join(lines) + "\n")
    same = block.same_circuit(bad, Path(run["lvs"]["layout"]), NAME, tmp_path / "same")
    assert not same["ok"] and "floating_body" in same["detail"], same
    whole = block.same_circuit(src, Path(run["lvs"]["layout"]), NAME, tmp_path / "whole")
    assert whole["ok"], whole


@pytest.mark.parametrize("damage", ["garbled_line", "no_subckt", "no_device", "missing"])
def test_rc_compare_that_cannot_run_fails(run, tmp_path, damage):
    src = Path(run["sim"]["tt"]["netlist"])
    if damage == "garbled_line":
        bad = tmp_path / "pex.spice"
        bad.write_text(src.read_text().replace("\nX0 ", "\nQ0 ", 1))
    elif damage == "no_subckt":
        bad = _pex_with(run, tmp_path, lambda ln: not ln.startswith(".subckt"))
    elif damage == "no_device":
        bad = _pex_with(run, tmp_path, lambda ln: not ln.startswith("X"))
    else:
        bad = tmp_path / "none.spice"
    with pytest.raises((netgen.NetgenError, OSError)):
        block.same_circuit(bad, Path(run["lvs"]["layout"]), NAME, tmp_path / "same")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_on_the_routed_block(run, rules, corner):
    s = run["sta"][corner]
    assert s["openrcx"] == rules.corner(corner)["openrcx"]
    assert s["setup_ns"] >= 0 and s["hold_ns"] >= 0, s
    assert set(s["paths"]) == {"max", "min"} and all(a and b for a, b in s["paths"].values())
    spef = open(s["spef"]).read()
    assert "*D_NET" in spef and "g8" in spef, "the SPEF holds no routed net"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_block_equals_the_verilog(run, rules, blk, corner):
    s = run["sim"][corner]
    cycles = len(next(iter(blk.stimulus["inputs"].values())))
    assert cycles >= 16
    assert s["failures"] == [] and s["reads"] == 2 * len(blk.stimulus["outputs"]) * cycles, s["failures"]
    assert f".temp {rules.corner(corner)['temp']}" in open(s["deck"]).read()
    counts = magic.pex_elements(s["netlist"])
    assert counts.get("R", 0) > 100 and counts.get("C", 0) > 100, counts


def test_reference_reads_vary_and_are_known(run, blk):
    ref = blocksim.reference_rails({int(k): v for k, v in run["reference"].items()}, blk.stimulus["outputs"])
    for o in blk.stimulus["outputs"]:
        assert {row[o] for row in ref.values()} == {0, 1}, f"{o} never changes"


def test_reference_needs_the_initialising_cycles(blk, rules, tmp_path):
    """Without G0 = G1 = 1 in its first cycles the reads depend on the flip-flops' start: the
    reference refuses such a sequence."""
    stim = copy.deepcopy(blk.stimulus)
    stim["inputs"] = {k: ("00" + v[2:]) for k, v in stim["inputs"].items()}
    bad = design.Block(blk.name, blk.folder, blk.module, stim, blk.config)
    with pytest.raises(RuntimeError, match="start state"):
        block.reference(bad, rules, bench.Bench.from_rules(rules).freq, tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sdc_the_run_wrote_is_the_tables_and_the_specs(run, blk, rules, corner):
    text = Path(run["sta"][corner]["sdc"]).read_text()
    assert text == blk.sdc(rules, corner)
    assert check_sdc(sdc_values(text), spec_sdc(table(FIXTURE.read_text())), rules.corner(corner)) == []
    for p in blk.module.outputs:
        assert f"set_output_delay 0 -clock PC -clock_fall [get_ports {p}]" in text


# --- limits: just past fails, just inside passes ---------------------------------------------------

def test_verdict_limits(run):
    good = copy.deepcopy(run)
    assert block.verdict(good) == []
    for path, value in ((("route", "final_violations"), 1), (("drc", "magic"), {"met1.2": 1}),
                        (("drc", "klayout"), {"m1.2": 1}), (("lvs", "ok"), False),
                        (("sim", "ss", "same_circuit", "ok"), False), (("timed", "misses"), ["cycle 3 G17: x, function 1"]),
                        (("sta", "tt", "setup_ns"), -0.0001), (("sta", "ss", "hold_ns"), -0.0001)):
        bad = copy.deepcopy(run)
        d = bad
        for k in path[:-1]:
            d = d[k]
        d[path[-1]] = value
        assert block.verdict(bad), f"{path} = {value} not refused"
    edge = copy.deepcopy(run)
    edge["sta"]["tt"]["setup_ns"] = edge["sta"]["ss"]["hold_ns"] = 0.0
    assert block.verdict(edge) == []


def test_level_limits(rules):
    b = bench.Bench.from_rules(rules)
    want = {0: {"Y": 1}}
    inside = {"y_0": b.high_min, "yb_0": b.low_max}
    assert blocksim.judge(inside, want, b)["failures"] == []
    assert blocksim.judge({"y_0": b.high_min - 1e-4, "yb_0": b.low_max}, want, b)["failures"]
    assert blocksim.judge({"y_0": b.high_min, "yb_0": b.low_max + 1e-4}, want, b)["failures"]


# --- damaged copies ----------------------------------------------------------------------------------

def _merge(run, def_file, tmp_path):
    """The damaged DEF merged with the run's drawn cells."""
    return magic.merge(def_file, Path(run["cells"]), tmp_path / "merge" / f"{NAME}.gds", NAME)


def _lvs(run, def_file, tmp_path, blk, rules):
    gds = _merge(run, def_file, tmp_path)
    layout = magic.extract_lvs(gds, NAME, tmp_path / "extract")
    schem = tmp_path / "schematic.spice"
    phys = block.physical_counts(Path(def_file))
    refs = block.references(blk.module.cells() | set(phys), rules, tmp_path / "reference")
    schem.write_text(structural.spice(blk.module, refs, phys, blk.clocks))
    return netgen.lvs(layout, NAME, schem, NAME, tmp_path / "netgen")


def test_wire_moved_to_its_partner_fails_lvs(run, tmp_path, blk, rules):
    bad = tmp_path / "wire.def"
    blockdamage.wire_to_partner(run["route"]["def"], bad, net="g8")
    assert not _lvs(run, bad, tmp_path, blk, rules)["ok"]


@pytest.mark.parametrize("net", ["PC", "PC2"])
def test_clock_strap_cut_fails_lvs(run, tmp_path, net, blk, rules):
    bad = tmp_path / "strap.def"
    blockdamage.strap_cut(run["route"]["def"], bad, net=net)
    assert not _lvs(run, bad, tmp_path, blk, rules)["ok"]


def test_fill_removed_fails_drc(run, tmp_path):
    bad = tmp_path / "fill.def"
    blockdamage.fill_removed(run["route"]["def"], bad)
    gds = _merge(run, bad, tmp_path)
    assert magic.drc(gds, NAME, tmp_path / "magic"), "Magic drc(full) missed the gap"
    assert klayout_drc.drc(gds, NAME, tmp_path / "klayout"), "the KLayout deck missed the gap"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flipped_reference_read_fails_the_compare(run, rules, blk, corner):
    ref = {int(k): dict(v) for k, v in run["reference"].items()}
    k = 7
    o = blk.stimulus["outputs"][0]
    ref[k][o], ref[k][o + "B"] = ref[k][o + "B"], ref[k][o]
    got = blocksim.judge(run["sim"][corner]["levels"], blocksim.reference_rails(ref, blk.stimulus["outputs"]),
                         bench.Bench.from_rules(rules))
    assert [f for f in got["failures"] if f.startswith(f"cycle {k} {o}=")], got["failures"]
    assert len(got["failures"]) == 1


# --- the reported figures against a bench written by hand (tests/cases/demo3ff_hand.sp) ----------

@pytest.fixture(scope="module")
def hand(run, rules, tmp_path_factory):
    """The hand bench on the tt extraction: every read (cycle -> rail -> V) and the energy a cycle."""
    net = Path(run["sim"]["tt"]["netlist"])
    wire = {p: "in" + p.lower() for p in ("G0", "G0B", "G1", "G1B", "G2", "G2B", "G3")}
    wire.update(PC="clk", PC2="clk2", VPWR="vdd", VGND="0", G17="out17", G17B="out17b", G18="out18", G18B="out18b")
    c = rules.corner("tt")
    out = handdeck.run("demo3ff_hand.sp", tmp_path_factory.mktemp("hand"), models=c["models"], netlist=net,
                       temp=c["temp"], xdut=handdeck.instance("Xdut", NAME, net, wire))
    vals = [float(v) for v in re.findall(r"^r1[78]b? = (\S+)$", out, re.M)]
    reads = {k: dict(zip(("G17", "G17B", "G18", "G18B"), vals[4 * k:4 * k + 4])) for k in range(len(vals) // 4)}
    return {"reads": reads, "energy": float(re.search(r"^ecycle = (\S+)$", out, re.M).group(1))}


def hand_worst(hand: dict, ref: dict) -> tuple[float, float]:
    """The lowest rail that must be high and the highest that must be low, by the reference."""
    highs, lows = [], []
    for k, row in ref.items():
        for o in ("G17", "G18"):
            hi, lo = (o, o + "B") if row[o] == "1" else (o + "B", o)
            highs.append(hand["reads"][k][hi])
            lows.append(hand["reads"][k][lo])
    return min(highs), max(lows)


# Levels: 0.5 mV. The two benches simulate one extraction; with iecrl_dffpc the block's high rails
# spread only 0.9 mV over its reads at tt (1.7871 to 1.7880 V), so 2 mV let the best level taken
# for the worst pass.
LEVEL_TOL = 0.5e-3


def figures_agree(fig: dict, hand: dict, ref: dict) -> list[str]:
    """The sign-off run's worst levels (LEVEL_TOL) and energy a cycle (1 %) against the hand bench."""
    hi, lo = hand_worst(hand, ref)
    bad = []
    if abs(fig["worst_high"] - hi) > LEVEL_TOL:
        bad.append(f"worst high {fig['worst_high']} against {hi}")
    if abs(fig["worst_low"] - lo) > LEVEL_TOL:
        bad.append(f"worst low {fig['worst_low']} against {lo}")
    if abs(fig["energy"]["total"] - hand["energy"]) > 0.01 * hand["energy"]:
        bad.append(f"energy {fig['energy']['total']} J against {hand['energy']} J")
    return bad


def test_figures_equal_the_hand_bench(run, hand):
    ref = {int(k): v for k, v in run["reference"].items()}
    assert len(hand["reads"]) == len(ref)
    assert figures_agree(run["sim"]["tt"], hand, ref) == []


def test_hand_bench_comparison_catches_damaged_figures(run, hand):
    ref = {int(k): v for k, v in run["reference"].items()}
    fig = run["sim"]["tt"]
    e = fig["energy"]
    for damaged in ({**fig, "energy": {**e, "total": 2 * e["total"]}},            # doubled
                    {**fig, "energy": {**e, "total": e["PC"]}},                    # one clock only
                    {**fig, "worst_high": max(max(r.values()) for r in hand["reads"].values())},  # best for worst
                    {**fig, "worst_low": fig["worst_low"] + 5e-3}):
        assert figures_agree(damaged, hand, ref), damaged


# --- the committed report ---------------------------------------------------------------------------

REPORT = Path(__file__).resolve().parent.parent / "reports" / f"{NAME}.md"


def test_committed_report_is_this_run(run):
    """reports/demo3ff.md (python3 -m serec.signoff.block_report) against this run: the sign-off
    part within tol.liberty_regen's 1 % (counts exactly), and its 20 MHz energy rows within 1 %
    of this run's energy a cycle."""
    text = REPORT.read_text()
    assert differences(block_report.summary(run), text[:text.index(block_report.ENERGY)], 0.01) == []
    rows = block_report.energy_rows(text)
    assert {c for _, c in rows} == set(run["sim"])
    for c, s in run["sim"].items():
        got = rows[(float(s["freq_mhz"]), c)]["serec"]
        assert abs(got - s["energy"]["total"] * 1e15) <= 0.01 * got, (c, got, s["energy"]["total"])


BLOCKS_REPORT = REPORT.parent / "blocks.md"


def test_every_cell_right_and_timed_and_agreeing(run):
    """demo3ff's cells (serec.block.verdicts): reads right, STA meets, the two agree, at tt and ss;
    the tie has no timed path."""
    bad = {(c, k): v for c, per in run["verdicts"].items() for k, v in per.items()
           if not v["reads"]["right"] or (c != "tie" and not (v["sta"]["ok"] and v["agree"]))}
    assert bad == {}
    assert all(run["verdicts"]["tie"][k]["sta"]["ok"] is None for k in ("tt", "ss"))


def test_committed_blocks_table_is_this_run(run):
    """demo3ff's section of reports/blocks.md (python3 -m serec.block.table) against this run,
    every figure within tol.liberty_regen's 1 %."""
    from serec.block import table
    got = table.section(run)
    assert differences(got, table.section_of(BLOCKS_REPORT.read_text(), NAME), 0.01) == []
    flipped = got.replace("| right |", "| wrong |", 1)
    assert flipped != got and differences(flipped, got, 0.01)


def test_report_comparison_sees_a_changed_figure(run):
    text = block_report.summary(run)
    for old, new in (("| 96 of 96 |", "| 95 of 96 |"), ("Circuits match uniquely.", "Circuits do not match.")):
        assert old in text
        assert differences(text.replace(old, new, 1), text, 0.01), f"{old} -> {new} not seen"
    slack = f"{run['sta']['ss']['setup_ns']:.4f}"
    assert differences(text.replace(slack, f"{2 * run['sta']['ss']['setup_ns']:.4f}", 1), text, 0.01)


def test_no_kit_says_nokit(rules, tmp_path, monkeypatch):
    from serec.kit import NoKit
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(NoKit, match="^nokit"):
        block.run(NAME, tmp_path / NAME, rules)
    assert not (tmp_path / NAME).exists()


def test_unknown_block_is_refused(rules, tmp_path):
    with pytest.raises(design.BlockInputError, match="unknown block 'nosuch'"):
        block.run("nosuch", tmp_path / "nosuch", rules)


# --- the flow's own checks, each seen to fail --------------------------------------------------------

def _config(tmp_path, changes) -> Path:
    """blocks/demo3ff/config.yaml with `changes` ({(key, ...): value}) in a file of its own."""
    import yaml
    cfg = yaml.safe_load((design.BLOCKS / NAME / "config.yaml").read_text())
    cfg["verilog"] = str(design.BLOCKS / NAME / f"{NAME}.v")
    for path, v in changes.items():
        d = cfg
        for k in path[:-1]:
            d = d[k]
        d[path[-1]] = v
    p = tmp_path / "config.yaml"
    p.write_text(yaml.safe_dump(cfg))
    return p


@pytest.mark.parametrize("changes, why", [
    ({("floorplan", "utilisation", "max"): 0.68}, "utilisation 0.688"),          # just under the block's 68.8 %
    ({("floorplan", "utilisation", "min"): 0.69}, "utilisation 0.688"),          # just over it
    ({("taps", "distance"): 7.82}, "more than template.tap_spacing"),            # 17 sites: taps 15.64 um apart
    ({("pdn", "strap_offset", "PC2"): 5.26}, "serec_check_clearance"),           # PC2's strap onto VGND's and PC's
], ids=["util_max", "util_min", "tap_spacing", "pc2_strap_clearance"])
def test_flow_checks_fail(tmp_path, changes, why):
    with pytest.raises(route.OpenRoadError, match=why):
        route.run(NAME, tmp_path / "run", config=_config(tmp_path, changes))


# --- bad input: one line, exit 1, before any tool runs, nothing written -----------------------------

TOOLS = ("openroad", "magic", "netgen", "klayout", "sta", "ngspice", "iverilog", "vvp")


def _bad_block(tmp_path, edit) -> Path:
    """A copy of blocks/demo3ff with `edit(folder)` applied."""
    import shutil
    folder = tmp_path / NAME
    shutil.copytree(design.BLOCKS / NAME, folder, ignore=shutil.ignore_patterns("kit"))
    edit(folder)
    return folder


def _sub(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


BAD = {
    "unknown_cell": (lambda f: _sub(f / "demo3ff.v", "iecrl_xor2 g14i", "iecrl_xor9 g14i"), ["g14i", "iecrl_xor9"]),
    "pin_the_cell_lacks": (lambda f: _sub(f / "demo3ff.v", ".Y(g8b),", ".Y(g8b), .Z(g8b),"), ["g8i", "no pin Z"]),
    "pin_left_open": (lambda f: _sub(f / "demo3ff.v", ".BB(b6b), .Y(g8b)", ".Y(g8b)"), ["g8i", "pin BB"]),
    "output_the_netlist_lacks": (lambda f: _sub(f / "stimulus.yaml", "outputs: [G17, G18]", "outputs: [G17, G19]"),
                                 ["G19", "not an output port"]),
    "input_the_netlist_lacks": (lambda f: _sub(f / "stimulus.yaml", '  G3: "', '  G9: "110101111010011011101011"\n  G3: "'),
                                ["input G9", "not a data input port"]),
    "clock_not_on_a_track": (lambda f: _sub(f / "config.yaml", "clocks: [PC, PC2]", "clocks: [PC, PHI]"),
                             ["PHI", "not on a power-clock track"]),
    "clock_pin_on_another_net": (lambda f: _sub(f / "demo3ff.v", ".Y(g8b), .YB(g8), .PC(PC), .PC2(PC2)",
                                                ".Y(g8b), .YB(g8), .PC(PC), .PC2(PC)"), ["g8i", "clock pin PC2"]),
    "no_stimulus": (lambda f: (f / "stimulus.yaml").unlink(), ["no stimulus"]),
    "no_config": (lambda f: (f / "config.yaml").unlink(), ["no config"]),
    "no_netlist": (lambda f: (f / "demo3ff.v").unlink(), ["no netlist"]),
    "unequal_sequences": (lambda f: _sub(f / "stimulus.yaml", '  G3: "1', '  G3: "'), ["differ in length"]),
    "every_cycle_unread": (lambda f: (f / "stimulus.yaml").write_text((f / "stimulus.yaml").read_text() + "unread: 24\n"),
                           ["unread 24"]),
    "garbled_config": (lambda f: (f / "config.yaml").write_text("block: [demo3ff\n"), ["config.yaml", "not YAML"]),
}


def _serec_block(folder: Path, out: Path, fake: Path | None) -> "subprocess.CompletedProcess":
    import os
    import subprocess
    import sys
    env = dict(os.environ)
    if fake is not None:
        fake.mkdir()
        for t in TOOLS:
            (fake / t).write_text(f"#!/bin/sh\necho {t} >> {fake / 'ran'}\nexit 1\n")
            (fake / t).chmod(0o755)
        env["PATH"] = f"{fake}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, "-m", "serec", "block", NAME, "--dir", str(folder), "--out", str(out)],
                          capture_output=True, text=True, env=env, cwd=Path(__file__).resolve().parent.parent)


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_block_input_is_one_line_before_any_tool(tmp_path, case):
    from conftest import one_line_error
    edit, words = BAD[case]
    folder = _bad_block(tmp_path, edit)
    p = _serec_block(folder, tmp_path / "out", tmp_path / "fake")
    one_line_error(p, *words)
    assert p.returncode == 1
    assert not (tmp_path / "fake" / "ran").exists(), (tmp_path / "fake" / "ran").read_text()
    assert not (tmp_path / "out").exists(), "a refused block left files"


def test_reads_the_start_state_decides_are_refused_in_one_line(tmp_path):
    """Without G0 = G1 = 1 in its first cycles demo3ff's reads depend on the flip-flops' start: the
    gate-level reference (iverilog, the only tool run) refuses it and nothing is left behind; with
    those cycles named as unread start-up cycles the same sequence is taken."""
    from conftest import one_line_error
    import yaml

    def early_zeros(f, unread=None):
        stim = yaml.safe_load((f / "stimulus.yaml").read_text())
        stim["inputs"] = {k: "00" + v[2:] for k, v in stim["inputs"].items()}
        if unread is not None:
            stim["unread"] = unread
        (f / "stimulus.yaml").write_text(yaml.safe_dump(stim))

    folder = _bad_block(tmp_path, early_zeros)
    p = _serec_block(folder, tmp_path / "out", None)
    one_line_error(p, "start state")
    assert p.returncode == 1 and not (tmp_path / "out").exists()
    ok = _bad_block(tmp_path / "ok", lambda f: early_zeros(f, unread=4))
    rules = __import__("serec.rules", fromlist=["load"]).load()
    blk = design.load_block(NAME, rules, ok)
    ref = block.reference(blk, rules, bench.Bench.from_rules(rules).freq, tmp_path / "rtl")
    assert sorted(ref) == list(range(4, blk.cycles))
