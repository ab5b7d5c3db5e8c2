import os
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from serec import rules as rulesmod  # noqa: E402
from serec.cells import CENTRAL, DRAW  # noqa: E402


def pytest_configure(config):
    """One plan memo a session (serec.cells.generator.PLAN_CACHE), in the environment before any
    worker starts: a cell routed once is drawn again from its recorded candidate in every process."""
    from serec.cells.generator import PLAN_CACHE
    os.environ.setdefault(PLAN_CACHE, tempfile.mkdtemp(prefix="serec_plans_"))
    import listed                     # SHORTFALLS.md's listed misses (tests/listed.py)
    if not config.pluginmanager.is_registered(listed):
        config.pluginmanager.register(listed, "serec_listed")


_WARM: list = []
_MORE: dict = {}
EARLY_MIN_CORES = 3


def _needed(session, fixture: str) -> bool:
    return any(fixture in getattr(it, "fixturenames", ()) for it in session.items)


def pytest_collection_finish(session):
    """Work the session will need, started at once at the lowest priority (nice 19), so that it
    takes the cores the tests leave idle (their serial stretches, the ends of their pools) rather
    than waiting for its own module; the tests still judge it in their order:
    - where the session signs off the cells after the central ones (signed_more), their sign-off
      and, where it characterizes them (char_more), their characterization: tests/more_cells.py,
      whose results the fixtures below wait for;
    - where it runs the sized cells, tests/warm.py draws their longest routing searches into the
      plan memo.
    Both end with the session. Only where the session has at least EARLY_MIN_CORES cores: on two,
    the tests' own pools keep both busy nearly all the time, so an early run finds little idle and
    slows them (.ci/run at 3010345 with taskset -c 0,1: 2460 s in, test_14 was still waiting on 12
    of the 38 characterizations, on course for more than 60 minutes); there the fixtures run in
    their turn."""
    if len(os.sched_getaffinity(0)) < EARLY_MIN_CORES:
        return
    def start(script, *args):
        # a process group of its own (to be ended as one) but the session's own: the kernel shares
        # the CPU between sessions (autogroups) before nice counts, so a session of its own would
        # take half of it whatever its nice
        return subprocess.Popen([sys.executable, str(Path(__file__).parent / script), *map(str, args)],
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                                process_group=0)
    if _needed(session, "signed_more"):
        out = Path(tempfile.mkdtemp(prefix="serec_more_"))
        _MORE.update(out=out, proc=start("more_cells.py", out, *(["char"] if _needed(session, "char_more") else [])))
    if any(it.module.__name__ == "test_17_sizes" for it in session.items):
        _WARM.append(start("warm.py"))


def _more_result(part: str):
    """One part ('signed', 'char') of tests/more_cells.py's run for this session, waited for: the
    sign-off is there before the characterization that follows it ends."""
    import pickle
    import time
    if part not in _MORE:
        if "proc" not in _MORE:
            raise RuntimeError("the session did not start tests/more_cells.py (no test collected needs it)")
        res = _MORE["out"] / f"{part}.pickle"
        while not res.is_file() and _MORE["proc"].poll() is None:
            time.sleep(1)
        if not res.is_file():
            err = _MORE["out"] / "error.txt"
            raise RuntimeError(f"tests/more_cells.py exited {_MORE['proc'].returncode} without its {part} results: "
                               + (err.read_text() if err.is_file() else "no error.txt written"))
        _MORE[part] = pickle.loads(res.read_bytes())
    return _MORE[part]


def pytest_unconfigure(config):
    import signal
    for p in _WARM + ([_MORE["proc"]] if "proc" in _MORE else []):
        if p.poll() is None:
            os.killpg(p.pid, signal.SIGTERM)        # its own process group: it and its workers
        p.wait()


GATES = ["iecrl_buf", "iecrl_nand2", "iecrl_xor2"]      # combinational I-ECRL
IECRL_CELLS = GATES + ["iecrl_dff", "iecrl_dffpc"]
CMOS_CELLS = ["cmos_inv", "tie"]
WITH_DEVICES = IECRL_CELLS + CMOS_CELLS


@pytest.fixture(scope="session")
def rules():
    return rulesmod.load()


@pytest.fixture(scope="session")
def signed_more(tmp_path_factory) -> dict:
    """The cells after the central ones signed off once a session (tests/more_cells.py: started
    with the session at the lowest priority where pytest_collection_finish did, else here)."""
    if "proc" not in _MORE:
        import more_cells
        return more_cells.sign_off_all(tmp_path_factory.mktemp("more"))
    return _more_result("signed")


# cells without devices signed off by the commands themselves (`serec draw`, `serec signoff`), as a
# user runs them: test_03_tap checks those commands on this run (a sign-off has no simulation to
# hand on for these cells, so the command's summary is all the tests read)
SIGNOFF_BY_COMMAND = ("tap", "fill1")


def _sign_off_command(cell: str, out: Path) -> dict:
    import json
    views = out / cell / "views"
    draw = serec("draw", cell, "--out", views)
    sign = serec("signoff", cell, "--views", views, "--out", out / cell / "signoff")
    lines = sign.stdout.splitlines()
    summary = json.loads(lines[0]) if draw.returncode == 0 and len(lines) == 2 else {}
    return {"ok": sign.returncode == 0, "summary": summary, "lvs": summary.get("lvs"), "sims": [],
            "gds": views / f"{cell}.gds", "json": out / cell / "signoff" / f"{cell}.json",
            "commands": {"draw": draw, "signoff": sign}}


def _sign_off_central(cell: str, out: Path) -> dict:
    """One central cell drawn and signed off (`serec signoff`'s steps) in out/CELL."""
    from serec.signoff import flow, report
    if cell in SIGNOFF_BY_COMMAND:
        return _sign_off_command(cell, out)
    r = rulesmod.load()
    views = flow.write_views(flow.draw(r, cell), out / cell / "views", mag=False)
    so = report.signoff(cell, out / cell / "views", out / cell / "signoff", r)
    return {**so, "gds": views["gds"], "json": out / cell / "signoff" / f"{cell}.json"}


@pytest.fixture(scope="session")
def signed_central(tmp_path_factory) -> dict:
    """The central cells signed off once a session, in parallel, one worker a core: the DRC and
    simulations test_02 checks, test_11's CMOS figures and the datasheets read this one run."""
    out = tmp_path_factory.mktemp("central")
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        futs = {c: ex.submit(_sign_off_central, c, out) for c in CENTRAL}
        return {c: f.result() for c, f in futs.items()}


def _given(signed: dict) -> dict:
    """cell -> {"gds", "nets": {corner: R+C extraction}} of a sign-off run (charflow's `given`)."""
    return {c: {"gds": v["gds"], "nets": {s["corner"]: s["netlist"] for s in v["sims"]}} for c, v in signed.items()}


def _characterize(group: str, signed: dict, work: Path) -> dict:
    """`serec char GROUP` at tt and ss from the drawings and R+C extractions of the session's
    sign-off run of those cells, as `serec char` starts each corner from one drawing (the
    extraction is canonical: a second one of the same GDS would be the same text). Per corner:
    charflow.run's result (the Liberty file, the figures of every cell)."""
    from serec.signoff import charflow
    res = charflow.run(rulesmod.load(), ("tt", "ss"), work / "work", work / "lib", cells=charflow.GROUPS[group],
                       given=_given(signed))
    for c, v in res.items():
        print(f"\nchar {group} {c}: wall {v['wall_s']:.0f} s; "
              + ", ".join(f"{f['cell']} {f['seconds']:.0f} s" for f in v["figs"] if "seconds" in f))
    return res


@pytest.fixture(scope="session")
def char_core(signed_central, tmp_path_factory) -> dict:
    """The central cells characterized once a session (the Liberty regeneration of test_13, the
    energy report's toggling points)."""
    return _characterize("core", signed_central, tmp_path_factory.mktemp("char"))


@pytest.fixture(scope="session")
def char_more(signed_more, tmp_path_factory) -> dict:
    """The cells after the central ones characterized once a session (test_22's regeneration, the
    energy report's toggling points), from their sign-off run: by the same early run where there
    is one, else here."""
    if "proc" not in _MORE:
        return _characterize("more", signed_more, tmp_path_factory.mktemp("char_more"))
    if "char" not in _MORE["proc"].args:
        raise RuntimeError("tests/more_cells.py ran without `char`: no collected test needed char_more")
    return _more_result("char")


def shared(request, fixture: str):
    """The session fixture's value where a test of another module uses it anyway, else None: a
    module run alone does not start a long run only to save part of its own."""
    if any(fixture in getattr(it, "fixturenames", ()) and it.module is not request.module
           for it in request.session.items):
        return request.getfixturevalue(fixture)
    return None


def shared_signoffs(request, fixtures=("signed_central", "signed_more")) -> dict:
    """cell -> {"gds": its drawing, "nets": {corner: its R+C extraction}} of the session's sign-off
    runs (`fixtures`: signed_central, signed_more) where a test of another module uses that run
    anyway, so the session draws and extracts each cell once; a module run alone gets {} for a run
    no other module needs, and draws and extracts only what it uses. A module that needs only the
    central cells names signed_central alone: it does not wait for the other run."""
    given = {}
    for fixture in fixtures:
        given.update(_given(shared(request, fixture) or {}))
    return given


def shared_toggling(request) -> dict:
    """(cell, corner) -> the toggling energy points of the session's characterizations (char_core,
    char_more: serec.sim.char's 'energy_points', run on the sign-off runs' extractions) where a
    test of another module uses them anyway."""
    out = {}
    for fixture in ("char_core", "char_more"):
        for corner, v in (shared(request, fixture) or {}).items():
            out.update({(f["cell"], corner): f["energy_points"] for f in v["figs"] if "energy_points" in f})
    return out


@pytest.fixture
def draw(rules):
    """A freshly drawn cell by name (a new Canvas each call, free to damage)."""
    return lambda name: DRAW[name](rules)


@pytest.fixture
def buf(draw):
    return draw("iecrl_buf")


@pytest.fixture
def tap(draw):
    return draw("tap")


def serec(*args, cwd=None) -> subprocess.CompletedProcess:
    """`python3 -m serec ARGS`, its output captured."""
    return subprocess.run([sys.executable, "-m", "serec", *map(str, args)], capture_output=True, text=True, cwd=cwd)


def one_line_error(p, *words) -> None:
    """Bad input: a non-zero exit, no traceback, one line on stderr holding every word."""
    assert p.returncode != 0, p.stdout
    assert "Traceback" not in p.stderr, p.stderr
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1, p.stderr
    for w in words:
        assert w in lines[0], lines[0]
