"""demo3ff's kit-cell version (blocks/demo3ff/kit, serec.sim.kitblock), the other half of the energy
table of reports/demo3ff.md: Yosys maps the function onto sky130_fd_sc_hd cells, the kit's SPICE
runs it at 20 MHz, tt; every read equals the function, the energy a cycle equals a bench written
by hand (tests/cases/demo3ff_kit_hand.sp) within 1 % and the committed report's within 1 %; the
hand bench's reads equal the serec block's gate-level reference (the same function)."""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import handdeck
from serec.kit import tech_file
from serec.block import design
from serec.block import flow as block
from serec.signoff import block_report
from serec.sim import kitblock

REPORT = Path(__file__).resolve().parent.parent / "reports" / "demo3ff.md"
TOL = 0.01


def _hand(c: dict, work: Path) -> dict:
    out = handdeck.run("demo3ff_kit_hand.sp", work, models=c["models"], temp=c["temp"],
                       kit_spice=tech_file(*kitblock.KIT_SPICE))
    r17 = [float(v) for v in re.findall(r"^r17 = (\S+)$", out, re.M)]
    r18 = [float(v) for v in re.findall(r"^r18 = (\S+)$", out, re.M)]
    return {"reads": [{"G17": a, "G18": b} for a, b in zip(r17, r18)],
            "energy": float(re.search(r"^ecycle = (\S+)$", out, re.M).group(1))}


@pytest.fixture(scope="module")
def hand_run(rules, tmp_path_factory):
    """The hand bench (one ngspice run), started in a thread of its own: it runs beside the kit
    version's run (kit20), which it does not read."""
    with ThreadPoolExecutor(max_workers=1) as ex:
        yield ex.submit(_hand, rules.corner("tt"), tmp_path_factory.mktemp("kithand"))


@pytest.fixture(scope="module")
def kit20(rules, hand_run, tmp_path_factory):
    """The kit version at 20 MHz (Yosys, then one ngspice run)."""
    (p,) = kitblock.kit_energy(rules.corner("tt"), [20], tmp_path_factory.mktemp("kit"))
    return p


@pytest.fixture(scope="module")
def hand(hand_run):
    return hand_run.result()


def test_synthesis_uses_kit_cells_only(kit20):
    cells = kit20["cells"]
    assert cells and all(c.startswith("sky130_fd_sc_hd__") for c in cells), cells
    assert cells.get("sky130_fd_sc_hd__dfxtp_1") == 3, cells


def test_kit_version_computes_the_function(kit20):
    assert kit20["wrong"] == [] and kit20["unknown"] == [], kit20["wrong"]


def agree(ours: float, hand: float) -> bool:
    return abs(ours - hand) <= TOL * hand


def test_kit_energy_equals_the_hand_bench(kit20, hand):
    assert agree(kit20["energy"], hand["energy"]), (kit20["energy"], hand["energy"])
    for wrong in (2 * kit20["energy"], kit20["energy"] + kit20["CLK"] + kit20["inputs"] + 0.02 * hand["energy"]):
        assert not agree(wrong, hand["energy"])


def test_hand_reads_equal_the_serec_reference(rules, hand, tmp_path):
    """The kit version and the I-ECRL block compute one function: the hand bench's reads equal the
    serec block's gate-level reference at every cycle."""
    blk = design.load_block("demo3ff", rules)
    ref = block.reference(blk, rules, 20e6, tmp_path)
    assert len(hand["reads"]) == len(ref)
    for k, row in ref.items():
        for o in ("G17", "G18"):
            assert (hand["reads"][k][o] > 0.9) == (row[o] == "1"), (k, o, hand["reads"][k][o], row[o])


def test_committed_report_kit_row(kit20):
    rows = block_report.energy_rows(REPORT.read_text())
    got = rows[(20.0, "tt")]["kit"]
    assert abs(got - kit20["energy"] * 1e15) <= TOL * got, (got, kit20["energy"])
