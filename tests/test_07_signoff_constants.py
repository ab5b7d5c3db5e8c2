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
        got = {k: v for k, v in rules.corner(name).items() if k != "name"}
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
