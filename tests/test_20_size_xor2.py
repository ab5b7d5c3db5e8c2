"""The sizing loop's proof on iecrl_xor2: `serec size iecrl_xor2 --corners tt,ss --freq 20e6 --cost
energy,delay,area,access` with a bounded count of iterates. Its front holds a feasible point that
dominates the start (SPEC's figure; a listed miss since the driven bench joined the feasibility:
SHORTFALLS row 21); front.csv is the front of iterates.csv as the independent
reading (frontcheck.py) sees it; an independent bench (sizebench.py, apart from serec/sim)
re-simulates the start and the chosen point's energy and lag at each corner within 5 % or 2 ps.
A second run from a deliberately bad start (pull-downs at their maximum) improves every term a
smaller pull-down can (energy, area) and dominates its start. Damaged copies: a CSV energy halved
(the re-simulation), an infeasible point and a dominated point on the front (the reading)."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import frontcheck
import pytest
import sizebench
import yaml

from serec import rules as rulesmod
from serec import sizing

CELL = "iecrl_xor2"
CORNERS = ("tt", "ss")
COST = ("energy", "delay", "area", "access")
FREQ = 20e6
ITERATIONS = 10         # a bounded count: the start, its neighbours and one more expansion
RESIM_PCT, RESIM_PS = 5.0, 2.0


def _size(out: Path, jobs: int, *extra) -> subprocess.Popen:
    """`serec size` started (not waited for) with `jobs` iterates at once."""
    return subprocess.Popen([sys.executable, "-m", "serec", "size", CELL, "--corners", ",".join(CORNERS), "--freq", str(FREQ),
                             "--cost", ",".join(COST), "--iterations", str(ITERATIONS), "--jobs", str(jobs),
                             "--out", str(out), *map(str, extra)],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True)


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    """The two runs (from the table's start and from the bad one), at once, each with half the
    cores (at least one): a loop's start and last iterates run alone, so side by side the two keep
    the cores busy. The CSVs do not depend on --jobs (test_same_command_same_csv)."""
    r = rulesmod.load()
    box = r.size_box(CELL)
    d = tmp_path_factory.mktemp("size_bad")
    start = d / "start.yaml"
    start.write_text(f"wn: {box['wn'][1]}\n")
    jobs = max(1, len(os.sched_getaffinity(0)) // 2)
    runs = {"good": (tmp_path_factory.mktemp("size") / CELL, ()), "bad": (d / CELL, ("--start", start))}
    procs = {k: _size(out, jobs, *extra) for k, (out, extra) in runs.items()}
    outs = {k: p.communicate() for k, p in procs.items()}
    for k, p in procs.items():
        assert p.returncode == 0, f"{k}: " + "".join(outs[k])
    return {k: (runs[k][0], outs[k][0]) for k in runs}


@pytest.fixture(scope="module")
def good(loops):
    return loops["good"]


@pytest.fixture(scope="module")
def bad(loops):
    return loops["bad"]


def _rows(out):
    return frontcheck.read(out / "iterates.csv"), frontcheck.read(out / "front.csv")


def _dominating(rows, front, start):
    s = frontcheck.vector(start, COST)
    return [r for r in front if not frontcheck.why_infeasible(r, 1.6, 0.1) and frontcheck.dominates(frontcheck.vector(r, COST), s)]


def test_every_iterate_is_a_row_with_a_progress_line(good):
    out, stdout = good
    rows, _ = _rows(out)
    assert 1 < len(rows) <= ITERATIONS
    assert [int(r["iterate"]) for r in rows] == list(range(len(rows)))
    progress = [ln for ln in stdout.splitlines() if ln.startswith("it ")]
    assert len(progress) == len(rows)
    for r in rows:
        assert r["feasible"] in ("0", "1")
        assert (r["feasible"] == "0") == bool(r["reason"]), r


def test_front_is_the_front_of_the_iterates(good):
    rows, front = _rows(good[0])
    r = rulesmod.load()
    assert frontcheck.problems(rows, front, COST, r.signoff("level_high"), r.signoff("level_low")) == []


def test_front_dominates_the_start(good):
    rows, front = _rows(good[0])
    assert not frontcheck.why_infeasible(rows[0], 1.6, 0.1), rows[0]
    assert _dominating(rows, front, rows[0]), [(r["iterate"], frontcheck.vector(r, COST)) for r in front]


def _chosen(out: Path) -> dict:
    return yaml.safe_load((out / "chosen.yaml").read_text())


def test_chosen_point_is_on_the_front_and_a_sizes_file(good):
    out, _ = good
    rows, front = _rows(out)
    got = _chosen(out)
    assert set(got) == set(sizing.KEYS)
    rulesmod.load().with_sizes(CELL, got)              # serec draw --sizes takes it
    assert [r for r in front if all(abs(float(r[k]) - got[k]) < 1e-9 for k in sizing.KEYS)], (got, front)
    assert (out / "front.png").stat().st_size > 1000


def _resim(out: Path, row: dict, work: Path) -> dict:
    it = out / f"it{int(row['iterate']):03d}"
    return {c: sizebench.measure(it / f"pex_{c}" / f"{CELL}.pex.spice", CELL, c, FREQ, work / f"it{row['iterate']}_{c}")
            for c in CORNERS}


def _agree(row: dict, sim: dict) -> list[str]:
    bad = []
    for c, s in sim.items():
        e, lag = float(row[f"energy_{c}_fJ"]), float(row[f"delay_{c}_ps"])
        se, sl = s["energy"] * 1e15, s["lag"] * 1e12
        if abs(e - se) > RESIM_PCT / 100 * se:
            bad.append(f"iterate {row['iterate']} {c}: energy {e} fJ against {se:.3f} fJ")
        if abs(lag - sl) > max(RESIM_PCT / 100 * sl, RESIM_PS):
            bad.append(f"iterate {row['iterate']} {c}: lag {lag} ps against {sl:.1f} ps")
    return bad


@pytest.fixture(scope="module")
def resim(good, tmp_path_factory):
    out, _ = good
    rows, front = _rows(out)
    got = _chosen(out)
    chosen = next(r for r in rows if all(abs(float(r[k]) - got[k]) < 1e-9 for k in sizing.KEYS))
    work = tmp_path_factory.mktemp("resim")
    return {"start": (rows[0], _resim(out, rows[0], work)), "chosen": (chosen, _resim(out, chosen, work))}


def test_independent_bench_agrees_on_start_and_chosen(resim):
    bad = [b for row, sim in resim.values() for b in _agree(row, sim)]
    assert not bad, bad


def test_a_halved_energy_in_the_csv_is_caught(resim):
    row, sim = resim["chosen"]
    damaged = dict(row, energy_tt_fJ=str(float(row["energy_tt_fJ"]) / 2))
    assert _agree(damaged, sim)
    damaged = dict(row, delay_ss_ps=str(float(row["delay_ss_ps"]) * 2))
    assert _agree(damaged, sim)


def test_damaged_fronts_are_caught(good):
    rows, front = _rows(good[0])
    infeasible = dict(front[0], worst_high_ss="1.599")
    assert frontcheck.problems(rows, [infeasible] + front[1:], COST, 1.6, 0.1)
    dominated = [r for r in rows if r not in front and not frontcheck.why_infeasible(r, 1.6, 0.1)]
    assert dominated, "every feasible iterate is on the front: no dominated point to add"
    assert frontcheck.problems(rows, front + dominated[:1], COST, 1.6, 0.1)


def test_a_bad_start_improves(bad):
    rows, front = _rows(bad[0])
    start = rows[0]
    assert not frontcheck.why_infeasible(start, 1.6, 0.1), start
    assert _dominating(rows, front, start)
    s = dict(zip(COST, frontcheck.vector(start, COST)))
    best = {t: max(frontcheck.vector(r, COST)[i] for r in front) for i, t in enumerate(COST)}
    # a smaller pull-down draws less energy and fewer sites (vectors: higher is better)
    assert best["energy"] > s["energy"] and best["area"] > s["area"], (s, best)
    assert best["delay"] >= s["delay"] or best["access"] >= s["access"]


def test_same_command_same_csv(tmp_path):
    """Deterministic: two runs of the same command write the same CSV (iecrl_buf, tt, 3 iterates)."""
    outs = []
    for k in range(2):
        out = tmp_path / f"run{k}"
        p = subprocess.run([sys.executable, "-m", "serec", "size", "iecrl_buf", "--corners", "tt", "--iterations", "3",
                            "--jobs", str(len(os.sched_getaffinity(0))), "--out", str(out)], capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        outs.append((out / "iterates.csv").read_text())
    assert outs[0] == outs[1]
    assert outs[0].count("\n") == 4


def test_readme_front_table_equals_the_run(good):
    """The README's xor2 table (a longer run of the same command) against this run's rows: the
    search is deterministic, so every iterate both hold is the same row."""
    rows = {r["iterate"]: r for r in _rows(good[0])[0]}
    text = (Path(__file__).resolve().parent.parent / "README.md").read_text()
    section = text[text.index("## Sizing"):text.index("## Cells")]
    seen = 0
    for ln in section.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) < 9 or not cells[0].isdigit() or cells[0] not in rows:
            continue
        r = rows[cells[0]]
        assert cells[1:5] == [r["wn"], r["wp"], r["lp"], r["sites"]], (cells, r)
        assert cells[5] == f"{r['energy_tt_fJ']} / {r['energy_ss_fJ']}", (cells, r)
        assert cells[6] == f"{r['delay_tt_ps']} / {r['delay_ss_ps']}", (cells, r)
        assert cells[7] == r["access"]
        seen += 1
    assert seen >= 2
