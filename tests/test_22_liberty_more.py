"""The Liberty of the cells after the central ones: iecrl_or2 and iecrl_mux2 in every drive
and P1/P2 option, and n2n2p_nand2, characterized again at both corners (CI regenerates) and every
committed figure of theirs within tol.liberty_regen of the fresh run. Their sign-off run
(tests/more_cells.py, once a session) has drawn and extracted them: the characterization starts from
those drawings and R+C extractions, as `serec char` starts each corner from one drawing."""
import pytest

from libregen import compare
from serec.cells import MORE
from serec.rules import REPO
from serec.signoff import charflow

LIB = REPO / "lib"


@pytest.fixture(scope="module")
def fresh(char_more):
    """Both corners characterized again (CI regenerates): the session's characterization of these
    cells (conftest.char_more), from their sign-off run's drawings and extractions."""
    return {c: v["liberty"] for c, v in char_more.items()}


def test_the_group_is_the_new_cells():
    assert list(charflow.GROUPS["more"]) == list(MORE)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_liberty_equals_a_fresh_run(rules, fresh, corner):
    bad = compare(LIB / rules.corner(corner)["liberty"], fresh[corner], rules, cells=MORE)
    assert not bad, f"{corner}: {len(bad)} figures off, first {bad[:5]}"


def test_the_comparison_covers_every_new_cell(rules, fresh):
    """A new cell missing from the committed file is a difference, not a pass."""
    import re
    text = (LIB / rules.corner("tt")["liberty"]).read_text()
    m = re.search(r"\n  cell \(iecrl_mux2_4_ll\) \{.*?\n  \}\n", text, re.S)
    assert m, "iecrl_mux2_4_ll is not in the committed tt file"
    cut = fresh["tt"].parent / "cut.lib"
    cut.write_text(text[:m.start()] + "\n" + text[m.end():])
    assert any(b.startswith("iecrl_mux2_4_ll") for b in compare(cut, fresh["tt"], rules, cells=MORE))


def test_a_halved_delay_of_a_new_cell_is_caught(rules, fresh):
    """SPEC's damaged copy (a Liberty delay halved) on a new cell: iecrl_or2_2_hvt's first cell_rise
    value at tt."""
    import re
    text = (LIB / rules.corner("tt")["liberty"]).read_text()
    start = text.index("\n  cell (iecrl_or2_2_hvt) {")
    m = re.compile(r"cell_rise \(\w+\) \{\s*index_1 \([^)]*\);\s*values \( \\\s*\"([-\d.e]+)").search(text, start)
    v = float(m.group(1))
    bad = fresh["tt"].parent / "halved.lib"
    bad.write_text(text[:m.start(1)] + f"{v / 2:.6g}" + text[m.end(1):])
    found = compare(bad, fresh["tt"], rules, cells=MORE)
    assert len(found) == 1 and found[0].startswith("iecrl_or2_2_hvt/") and "cell_rise" in found[0], found
