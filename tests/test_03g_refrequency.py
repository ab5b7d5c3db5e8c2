"""serec.block.flow.at_frequency: a routed block timed and simulated at another frequency on the run's
own extractions. Neither Magic's R+C extraction of the merged GDS nor OpenRCX's SPEF of the routed ODB
depends on the frequency, so at_frequency reads the run's (res['sim'][corner]['netlist'],
res['sta'][corner]['spef']) and runs only STA and the transient again (tests/test_03e_parity6.py's
20 MHz case runs them for real). Here no tool runs: the extraction functions raise if called, and
OpenSTA and the block's transient are stand-ins that record what they were given; the pool is run in
this process so that the stand-ins hold in it."""
from concurrent.futures import Future
from pathlib import Path

import pytest

from serec.block import design
from serec.block import flow

NAME = "parity6"
CORNERS = ("tt", "ss")


class Serial:
    """ProcessPoolExecutor's part at_frequency uses, each task run at once in this process."""

    def __init__(self, max_workers=None):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def submit(self, fn, *args):
        f = Future()
        f.set_result(fn(*args))
        return f


def _no_extraction(*a, **k):
    raise AssertionError("an extraction ran again")


@pytest.fixture
def tools(monkeypatch):
    """Stand-ins for the tools: calls[...] holds what the transient and OpenSTA were given; Magic's R+C
    extraction and OpenRCX raise."""
    calls = {"sim": [], "sta": []}

    def sim(net, top, stim, ref, corner, freq, b, work, **k):
        calls["sim"].append({"net": Path(net), "corner": corner["name"], "freq": freq, "bench_freq": b.freq})
        return {"corner": corner["name"], "freq_mhz": freq / 1e6, "failures": []}

    def sta(libs, netlist, top, sdc_text, work, extra="", spef=None, to=(), pairs=(), loads=None):
        calls["sta"].append({"spef": spef and Path(spef), "sdc": sdc_text, "libs": libs, "loads": loads})
        # the extraction's loads one ns worse than the SPEF, at setup
        return {"setup": 0.0 if loads else 1.0, "hold": 1.0, "paths": {}, "to": {}, "pair": {},
                "log": Path(work) / "sta.log"}

    monkeypatch.setattr(flow, "ProcessPoolExecutor", Serial)
    monkeypatch.setattr(flow.blocksim, "run", sim)
    monkeypatch.setattr(flow.sta, "run", sta)
    monkeypatch.setattr(flow.magic, "extract_pex", _no_extraction)
    monkeypatch.setattr(flow.route, "rcx", _no_extraction)
    return calls


@pytest.fixture
def blk(rules):
    return design.load_block(NAME, rules)


def fake_run(rules, folder: Path) -> dict:
    """The parts of run()'s result at_frequency reads, its extraction files written (their text is
    never simulated here)."""
    res = {"block": NAME, "pc_freq_mhz": 10, "merged": str(folder / "merge" / f"{NAME}.gds"),
           "route": {"odb": str(folder / "route" / f"{NAME}.odb")}, "reference": {"2": {"P": "1"}},
           "sim": {}, "sta": {}}
    for c in CORNERS:
        net = folder / f"sim_{c}" / "pex" / f"{NAME}.pex.spice"
        spef = folder / f"sta_{c}" / f"{NAME}.spef"
        for f in (net, spef):
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text(f"* {f.name} {c}\n")
        res["sim"][c] = {"corner": c, "netlist": net, "failures": []}
        res["sta"][c] = {"corner": c, "spef": str(spef), "openrcx": rules.corner(c)["openrcx"],
                         "pex_loads_ff": {"x1": 6.0 if c == "tt" else 7.5, "x2": 12.0}}
    return res


def test_at_frequency_reuses_the_runs_extractions(tools, blk, rules, tmp_path):
    res = fake_run(rules, tmp_path / "run")
    got = flow.at_frequency(blk, res, rules, 20, tmp_path / "at20")      # an extraction would raise
    assert got["pc_freq_mhz"] == 20
    # the transient ran at each corner, at 20 MHz, on the run's own R+C extraction
    assert sorted(s["corner"] for s in tools["sim"]) == sorted(CORNERS)
    for s in tools["sim"]:
        assert s["net"] == Path(res["sim"][s["corner"]]["netlist"]).resolve()
        assert s["freq"] == s["bench_freq"] == 20e6
    # OpenSTA ran at each corner on the run's own SPEF, and again on the run's own R+C extraction
    # loads, each with an SDC at 20 MHz (50 ns)
    on_spef = [s for s in tools["sta"] if s["spef"]]
    on_loads = [s for s in tools["sta"] if s["loads"]]
    assert len(on_spef) == len(on_loads) == len(CORNERS) == len(tools["sta"]) / 2
    assert sorted(str(s["spef"]) for s in on_spef) == sorted(str(Path(res["sta"][c]["spef"]).resolve())
                                                             for c in CORNERS)
    assert sorted(s["loads"]["x1"] for s in on_loads) == sorted(res["sta"][c]["pex_loads_ff"]["x1"] for c in CORNERS)
    for s in tools["sta"]:
        assert "-period 50 " in s["sdc"] and "-period 100 " not in s["sdc"], s["sdc"][:300]
    for c in CORNERS:
        assert got["sim"][c]["freq_mhz"] == 20
        assert Path(got["sim"][c]["netlist"]) == Path(res["sim"][c]["netlist"]).resolve()
        assert Path(got["sta"][c]["spef"]) == Path(res["sta"][c]["spef"]).resolve()
        assert "-period 50 " in Path(got["sta"][c]["sdc"]).read_text()
        # the verdict is the worse of the two views: the loads' setup
        assert got["sta"][c]["setup_ns"] == 0.0 and got["sta"][c]["setup_from"] == "pex"
        assert got["sta"][c]["views"]["openrcx"]["setup_ns"] == 1.0


@pytest.mark.parametrize("damage", ["no ss sim", "no ss spef", "netlist gone", "spef gone", "other openrcx",
                                    "no tt loads", "empty ss loads"])
def test_at_frequency_without_the_runs_extraction_is_an_error(tools, blk, rules, tmp_path, damage):
    """A run without an extraction at a corner asked for is an error before anything runs, not a
    new extraction."""
    res = fake_run(rules, tmp_path / "run")
    if damage == "no ss sim":
        del res["sim"]["ss"]
    elif damage == "no ss spef":
        del res["sta"]["ss"]["spef"]
    elif damage == "netlist gone":
        Path(res["sim"]["tt"]["netlist"]).unlink()
    elif damage == "spef gone":
        Path(res["sta"]["ss"]["spef"]).unlink()
    elif damage == "no tt loads":
        del res["sta"]["tt"]["pex_loads_ff"]
    elif damage == "empty ss loads":
        res["sta"]["ss"]["pex_loads_ff"] = {}
    else:
        res["sta"]["tt"]["openrcx"] = "an other corner"
    with pytest.raises(ValueError, match=NAME):
        flow.at_frequency(blk, res, rules, 20, tmp_path / "at20")
    assert tools["sim"] == [] and tools["sta"] == []


def test_the_run_itself_still_extracts(monkeypatch, tools, tmp_path):
    """run()'s sign-off passes no extraction to _sim and _sta: they make their own (Magic's R+C
    extraction in the corner's style; OpenRCX at the corner's OpenRCX corner)."""
    made = []

    def pex(gds, top, work, style="", flatten=False):
        made.append(("extract_pex", style, flatten))
        return Path(work) / f"{top}.pex.spice"

    def rcx(odb, rules_file, spef):
        made.append(("rcx", Path(rules_file).name))
        return Path(spef)
    monkeypatch.setattr(flow.magic, "extract_pex", pex)
    monkeypatch.setattr(flow.route, "rcx", rcx)
    monkeypatch.setattr(flow, "tech_file", lambda *parts: Path("/kit").joinpath(*parts))
    from serec.rules import TABLE, load
    r = load(TABLE)
    (tmp_path / "x.sdc").write_text("")
    flow._sim((tmp_path / "a.gds", NAME, str(TABLE), "ss", {}, {}, 10e6, tmp_path / "sim_ss", None))
    flow._sta((tmp_path / "a.odb", str(TABLE), "ss", tmp_path / "a.v", NAME, tmp_path / "x.sdc", [], [],
               tmp_path / "sta_ss", None))
    assert made == [("extract_pex", r.corner("ss")["magic_ext"], True),
                    ("rcx", f"rules.openrcx.sky130A.{r.corner('ss')['openrcx']}.calibre")]
    assert tools["sim"] and tools["sta"]
