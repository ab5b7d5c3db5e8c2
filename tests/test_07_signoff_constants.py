"""The project's sign-off constants equal the Sign-off constants table of ../shared/SPEC.md.

The table is kept as a fixture (tests/fixtures/spec_signoff_constants.md, a verbatim copy of
that section); one test proves the copy still equals the spec beside the repo."""
import re
from pathlib import Path

import pytest

from serec.rules import REPO

FIXTURE = Path(__file__).parent / "fixtures" / "spec_signoff_constants.md"
SPEC = REPO.parent / "shared" / "SPEC.md"


def table(text: str) -> dict[str, str]:
    rows = {}
    for ln in text.splitlines():
        m = re.match(r"\|\s*([a-z_.]+)\s*\|\s*(.+?)\s*\|\s*$", ln)
        if m and m.group(1) != "key":
            rows[m.group(1)] = m.group(2)
    return rows


def parse_corner(text: str) -> dict:
    m = re.fullmatch(r"models (\w+), (\d+) C, power-clock peak ([\d.]+) V, VPWR ([\d.]+) V; "
                     r"Magic extraction style (\S+); OpenRCX (\w+)", text)
    assert m, f"corner row not understood: {text!r}"
    return {"models": m.group(1), "temp": int(m.group(2)), "pc_peak": float(m.group(3)),
            "vpwr": float(m.group(4)), "magic_ext": m.group(5), "openrcx": m.group(6)}


def number(text: str, unit: str) -> float:
    m = re.search(rf"([\d.]+) {unit}", text)
    assert m, f"no value in {unit} in {text!r}"
    return float(m.group(1))


@pytest.fixture(scope="module")
def spec():
    return table(FIXTURE.read_text())


def test_fixture_is_the_spec_table():
    assert SPEC.is_file(), f"{SPEC} is missing: the spec must sit beside the repo as ../shared"
    text = SPEC.read_text()
    section = text[text.index("## Sign-off constants"):text.index("## Faults that must be caught")]
    assert FIXTURE.read_text().split("\n", 1)[1] == section


def test_corners_equal_the_spec(rules, spec):
    specced = {k.split(".", 1)[1]: parse_corner(v) for k, v in spec.items() if k.startswith("corner.")}
    assert set(specced) == {"tt", "ss"}
    assert set(rules.data["corners"]) == set(specced)
    for name, want in specced.items():
        got = {k: v for k, v in rules.corner(name).items() if k in want}
        assert got == want, f"corner {name}: {got} != spec {want}"


def test_load_and_levels_equal_the_spec(rules, spec):
    assert rules.signoff("load_ff") == number(spec["sim.load"], "fF")
    assert rules.signoff("level_high") == number(spec["level.high"], "V")
    assert "at least" in spec["level.high"]
    assert rules.signoff("level_low") == number(spec["level.low"], "V")
    assert "at most" in spec["level.low"]


def test_parser_catches_a_changed_corner(rules, spec):
    """The comparison is not blind: a corner one degree off is seen."""
    bad = parse_corner(spec["corner.ss"].replace("100 C", "101 C"))
    assert bad != {k: v for k, v in rules.corner("ss").items() if k != "name"}


def pc_waveform(text: str) -> tuple[float, float, float]:
    """(period, rising edge, falling edge) in ns from the sdc rows."""
    return number(text[0], "ns"), *(float(v) for v in re.findall(r"\(([\d.]+) ns\)", text[1]))


def test_gate_clock_is_the_sdc_waveform(rules, spec):
    """sdc.pc_waveform: rising edge at the start of PC's ramp, falling edge at its peak."""
    period, rise, fall = pc_waveform((spec["sdc.pc_period"], spec["sdc.pc_waveform"]))
    assert (period, rise, fall) == (50, 0, 25)
    assert 1e3 / rules.signoff("pc_freq_mhz") == period
    w = rules.clock("PC")
    assert w["offset"] * period == rise
    assert (w["offset"] + w["rise"] + w["high"] / 2) * period == fall
    # the check is not blind: a clock shifted a quarter period, or a trapezoid, is seen
    assert ({**w, "offset": 0.25}["offset"]) * period != rise
    assert (w["offset"] + 0.25 + 0.25 / 2) * period != fall


def test_clock_tracks_are_the_cells_clock_pins(rules):
    from serec.cells.netlist import CLOCKS
    assert rules.clocks == CLOCKS
    assert set(rules.data["clocking"]) == set(CLOCKS)


def numbers(text: str, unit: str) -> list[float]:
    return [float(v) for v in re.findall(r"([\d.]+)", text.split(unit)[0])]


def test_liberty_files_and_derates_equal_the_spec(rules, spec):
    assert [rules.corner(c)["liberty"] for c in ("tt", "ss")] == [f.strip() for f in spec["liberty.files"].split(",")]
    m = re.fullmatch(r"ss: set_timing_derate -early ([\d.]+) -late ([\d.]+); tt: none", spec["derate"])
    assert m, spec["derate"]
    assert rules.corner("ss")["derate"] == {"early": float(m.group(1)), "late": float(m.group(2))}
    assert rules.corner("tt")["derate"] == "none"


def test_char_grid_limits_and_tolerances_equal_the_spec(rules, spec):
    assert rules.char("loads_ff") == numbers(spec["char.loads"], "fF")
    assert rules.char("freqs_mhz") == numbers(spec["char.freqs"], "MHz")
    assert rules.char("max_fanout") == int(spec["limit.max_fanout"])
    assert rules.char("max_capacitance_ff") == number(spec["limit.max_capacitance"], "fF")
    assert "largest characterized load" in spec["limit.max_capacitance"]
    assert rules.char("max_capacitance_ff") == max(rules.char("loads_ff"))
    assert (rules.char("regen_pct"), rules.char("regen_ps")) == (number(spec["tol.liberty_regen"], "%"),
                                                                 number(spec["tol.liberty_regen"], "ps"))
    assert (rules.char("resim_pct"), rules.char("resim_ps")) == (number(spec["tol.resim"], "%"),
                                                               number(spec["tol.resim"], "ps"))
    assert "whichever is larger" in spec["tol.resim"]


def sdc_values(text: str) -> dict:
    """The numbers of a serec SDC, by command."""
    v: dict = {"clocks": {}, "transition": {}, "input_delay": set(), "load": set(), "output_delay": set()}
    for ln in text.splitlines():
        if m := re.match(r"create_clock -name (\w+) -period ([\d.]+) -waveform \{([\d.]+) ([\d.]+)\}", ln):
            v["clocks"][m.group(1)] = tuple(float(x) for x in m.group(2, 3, 4))
        elif m := re.match(r"set_clock_transition ([\d.]+) \[get_clocks (\w+)\]", ln):
            v["transition"][m.group(2)] = float(m.group(1))
        elif m := re.match(r"set_clock_uncertainty ([\d.]+)", ln):
            v["uncertainty"] = float(m.group(1))
        elif m := re.match(r"set_input_delay ([\d.]+) -clock PC ", ln):
            v["input_delay"].add(float(m.group(1)))
        elif m := re.match(r"set_load ([\d.]+) ", ln):
            v["load"].add(float(m.group(1)))
        elif m := re.match(r"set_output_delay ([\d.]+) -clock (\w+) -clock_fall", ln):
            v["output_delay"].add(float(m.group(1)))
        elif m := re.match(r"set_max_fanout ([\d.]+)", ln):
            v["max_fanout"] = float(m.group(1))
        elif m := re.match(r"set_max_capacitance ([\d.]+)", ln):
            v["max_capacitance"] = float(m.group(1))
        elif m := re.match(r"set_timing_derate -(early|late) ([\d.]+)", ln):
            v.setdefault("derate", {})[m.group(1)] = float(m.group(2))
    return v


def spec_sdc(spec) -> dict:
    period, rise, fall = pc_waveform((spec["sdc.pc_period"], spec["sdc.pc_waveform"]))
    return {"pc": (period, rise, fall), "uncertainty": number(spec["sdc.clock_uncertainty"], "ns"),
            "input_delay": number(spec["sdc.input_delay"], "ns"), "load_pf": number(spec["sdc.output_load"], "fF") / 1000,
            "max_fanout": float(spec["limit.max_fanout"]), "max_cap_pf": number(spec["limit.max_capacitance"], "fF") / 1000}


def check_sdc(v: dict, want: dict, corner: dict) -> list[str]:
    bad = []
    period, rise, fall = want["pc"]
    if v["clocks"].get("PC") != (period, rise, fall):
        bad.append(f"PC {v['clocks'].get('PC')} != {want['pc']}")
    if v["clocks"].get("PC2") != (period, rise + period / 2, fall + period / 2):
        bad.append(f"PC2 {v['clocks'].get('PC2')} is not PC shifted by half a period (the clocking scheme)")
    for k, w in (("uncertainty", want["uncertainty"]), ("max_fanout", want["max_fanout"]), ("max_capacitance", want["max_cap_pf"])):
        if v.get(k) != w:
            bad.append(f"{k} {v.get(k)} != {w}")
    if v["input_delay"] != {want["input_delay"]}:
        bad.append(f"input delays {v['input_delay']}")
    if v["load"] != {want["load_pf"]}:
        bad.append(f"output loads {v['load']}")
    d = corner["derate"]
    if v.get("derate") != (None if d == "none" else d):
        bad.append(f"derate {v.get('derate')} != {d}")
    return bad


def test_sdc_equals_the_spec(rules, spec):
    """The SDC serec writes for a block (here the cascade's ports) at each corner."""
    from serec.views.sdc import sdc
    want = spec_sdc(spec)
    for corner in ("tt", "ss"):
        text = sdc(rules, corner, {"x": "PC", "q": "PC2", "y": None}, ["d", "e"])
        assert check_sdc(sdc_values(text), want, rules.corner(corner)) == [], text


def test_sdc_check_sees_each_change(rules, spec):
    """Each SDC value one step off, or a derate on the wrong corner, is seen."""
    from serec.views.sdc import sdc
    want = spec_sdc(spec)
    text = sdc(rules, "ss", {"x": "PC"}, ["d"])
    for old, new in (("-period 50 ", "-period 50.1 "), ("{0 25}", "{0 25.5}"), ("{25 50}", "{25 49.9}"),
                     ("set_clock_uncertainty 0.25", "set_clock_uncertainty 0.26"),
                     ("set_input_delay 0 ", "set_input_delay 0.1 "), ("set_load 0.01 ", "set_load 0.011 "),
                     ("set_max_fanout 4", "set_max_fanout 5"), ("set_max_capacitance 0.04", "set_max_capacitance 0.041"),
                     ("-early 0.95", "-early 0.96"), ("-late 1.05", "-late 1.04")):
        assert old in text, old
        assert check_sdc(sdc_values(text.replace(old, new)), want, rules.corner("ss")), f"{old} -> {new} not seen"
    tt = sdc(rules, "tt", {"x": "PC"}, ["d"])
    assert check_sdc(sdc_values(tt + "set_timing_derate -early 0.95\n"), want, rules.corner("tt"))


def test_no_path_from_a_data_input_runs_through_an_iecrl_output(rules):
    """sdc(gate_outputs): one false path from every data input through those pins, none without
    them; a block gives it every output pin of its I-ECRL cells (demo3ff: not the CMOS inverter's)."""
    from serec.block import design
    from serec.views.sdc import sdc
    text = sdc(rules, "tt", {"x": "PC"}, ["d", "e"], None, ["g1/Y", "g1/YB"])
    assert "set_false_path -from [get_ports {d e}] -through [get_pins {g1/Y g1/YB}]" in text.splitlines()
    assert "set_false_path" not in sdc(rules, "tt", {"x": "PC"}, ["d", "e"])
    blk = design.load_block("demo3ff", rules)
    pins = blk.gate_outputs()
    cells = {i.name: i.cell for i in blk.module.instances}
    assert pins and all(not cells[p.split("/")[0]].startswith("cmos") for p in pins)
    assert {p.split("/")[0] for p in pins} == {n for n, c in cells.items() if c.startswith(("iecrl", "n2n2p"))}
    assert f"-through [get_pins {{{' '.join(pins)}}}]" in blk.sdc(rules, "ss")
