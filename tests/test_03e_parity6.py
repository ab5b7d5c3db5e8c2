"""parity6, a block deeper than the library's depth at ss and 20 MHz (CI order: after allcells).

Six iecrl_dffpc registers feed a chain of five iecrl_xor2 on one ramp; a seventh register takes
its end. `serec block parity6` runs it at its own frequency, 10 MHz (config.yaml pc_freq_mhz):
routed, merged and signed off as every block (router 0, Magic and KLayout DRC 0, LVS unique, the
R+C extraction the LVS extraction's circuit), STA and the R+C transient at tt and ss at 10 MHz,
where the chain is within the depth (lib/depth.yaml). The same routed block timed and simulated
at 20 MHz (serec.block.flow.at_frequency): at ss the chain is past its depth, STA must fail it and
the simulation reads it wrong; STA never passes what the simulation gets wrong, at either
frequency and corner."""
from pathlib import Path

import pytest

from serec.block import design, verdicts
from serec.block import flow as block
from serec.views import depth

NAME = "parity6"
CORNERS = ("tt", "ss")


@pytest.fixture(scope="module")
def blk(rules):
    return design.load_block(NAME, rules)


@pytest.fixture(scope="module")
def run(rules, tmp_path_factory):
    return block.run(NAME, tmp_path_factory.mktemp("parity6") / NAME, rules)


@pytest.fixture(scope="module")
def at20(run, blk, rules, tmp_path_factory):
    return block.at_frequency(blk, run, rules, 20, tmp_path_factory.mktemp("parity6_20"))


def _chain(blk) -> int:
    """The gates on PC in series between the registers: the longest run of iecrl_xor2."""
    drv = blk.module.drivers(lambda c: ("Y", "YB", "Q", "QB"))
    insts = {i.name: i for i in blk.module.instances}

    def d(name):
        i = insts[name]
        if i.cell != "iecrl_xor2":
            return 0
        return 1 + max(d(drv[i.conn[p]][0].name) for p in ("A", "B"))
    return max(d(i.name) for i in blk.module.instances)


def test_the_chain_is_past_the_ss_depth_at_20_mhz_and_within_it_at_10(blk, rules):
    dep = depth.load_data(rules)
    f = dep["freqs_mhz"]
    n = _chain(blk)
    assert n == 5
    xor = dep["cells"]["iecrl_xor2"]
    assert n > xor["ss"]["depth"][f.index(20)]
    assert n <= min(xor[k]["depth"][f.index(10)] for k in CORNERS)
    assert blk.freq_mhz(rules) == 10


def test_block_signs_off_and_reads_right_at_its_frequency(run):
    """Every check of the run but STA's verdict (test_sta_meets_at_its_frequency) passes."""
    assert run["pc_freq_mhz"] == 10
    others = [f for f in run["failures"] if not f.startswith("STA ")]
    assert others == [], others
    assert len(run["failures"]) <= len(CORNERS)
    for c in CORNERS:
        assert run["sim"][c]["failures"] == [], (c, run["sim"][c]["failures"][:3])
        assert "-period 100 " in Path(run["sta"][c]["sdc"]).read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_meets_at_its_frequency(run, corner):
    """At 10 MHz the simulation reads every output right (above): STA, on both views of the wires,
    must meet the block."""
    s = run["sta"][corner]
    assert s["setup_ns"] >= 0 and s["hold_ns"] >= 0, \
        (f"STA fails parity6 at {corner} and 10 MHz (setup {s['setup_ns']} ns on the {s['setup_from']} view, "
         f"hold {s['hold_ns']} ns) where the simulation reads it right; OpenRCX's view "
         f"{s['views']['openrcx']['setup_ns']} ns; worst path {s['paths']['max']}")


def test_sta_fails_it_at_20_mhz_where_the_simulation_reads_wrong(at20):
    ss = at20["sta"]["ss"]
    assert ss["setup_ns"] < 0, ss["setup_ns"]
    assert at20["sim"]["ss"]["failures"], "the simulation at ss and 20 MHz read every output right"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mhz", [10, 20])
def test_sta_never_passes_what_the_simulation_gets_wrong(run, at20, corner, mhz):
    res = run if mhz == 10 else at20
    meets = res["sta"][corner]["setup_ns"] >= 0 and res["sta"][corner]["hold_ns"] >= 0
    wrong = bool(res["sim"][corner]["failures"])
    assert not (meets and wrong), (corner, mhz, res["sta"][corner]["setup_ns"], res["sim"][corner]["failures"][:3])


def test_the_failing_path_is_the_chain(at20, blk):
    """STA's worst path at ss and 20 MHz runs through the xor2 chain."""
    pins = verdicts.path_pins(Path(at20["sta"]["ss"]["log"]).read_text())
    gates = {p.split("/")[0] for p in pins}
    assert {"g3", "g4"} <= gates, pins


def test_committed_blocks_table_is_this_run(run):
    from serec.block import table
    from serec.sim.energy_report import differences
    report = Path(__file__).resolve().parent.parent / "reports" / "blocks.md"
    assert differences(table.section(run), table.section_of(report.read_text(), NAME), 0.01) == []
