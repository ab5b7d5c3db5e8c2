"""CI's own clock (SPEC's CI section: CI ends within 60 minutes, a figure bench/ci_cost.py measures on a
fresh clone, not a gate inside CI; .ci/run prints its own wall time and fails on no number of seconds).
.ci/walltime prints the wall time, the core count and the CPU seconds of what .ci/run waited for, and
exits 0 however long the run took; it fails, with one line, only when it cannot tell the time. .ci/run
prints SHORTFALLS.md, runs make test, prints the wall time and exits with make's status."""
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from serec.rules import REPO

WALLTIME = REPO / ".ci" / "walltime"
RUN = REPO / ".ci" / "run"
LINE = re.compile(r"CI wall time: (\d+) s \((\d+)m (\d\d)s\) on (\d+) cores; "
                  r"CPU of what \.ci/run waited for: (\d+\.\d\d) s")


def walltime(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", str(WALLTIME), *args], capture_output=True, text=True)


@pytest.mark.parametrize("elapsed", [0, 59, 3599, 3600, 3601, 7200, 100000])
def test_walltime_prints_the_seconds_and_no_seconds_fail_it(elapsed):
    p = walltime(str(int(time.time()) - elapsed))
    assert p.returncode == 0, p.stdout + p.stderr
    m = LINE.fullmatch(p.stdout.strip())
    assert m, p.stdout
    wall = int(m.group(1))
    assert elapsed <= wall <= elapsed + 1, p.stdout          # the clock may tick once between the two reads
    assert (int(m.group(2)), int(m.group(3))) == divmod(wall, 60), p.stdout
    assert int(m.group(4)) == len(os.sched_getaffinity(0)), p.stdout   # nproc: the cores this run may use
    assert p.stderr == ""


@pytest.mark.parametrize("args", [[], [""], ["abc"], ["12x"], ["-5"], ["1.5"], [" 1"], ["99999999999"],
                                  ["1", "3600"]], ids=["missing", "empty", "abc", "12x", "negative",
                                                       "fraction", "space", "after-now", "a-limit"])
def test_walltime_fails_with_one_line_when_it_cannot_tell_the_time(args):
    p = walltime(*args)
    assert p.returncode != 0, p.stdout
    assert p.stdout == "", p.stdout                         # no wall time printed from a bad start
    lines = p.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(".ci/walltime: "), p.stderr


def test_walltime_cpu_is_the_callers_waited_for_children():
    """The CPU printed is the calling shell's count of the processes it waited for: bash's own `times`
    in the same shell gives the same seconds (the kernel truncates user and system to a clock tick each)."""
    busy = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.5: pass"
    script = f'python3 -c "{busy}"; times; bash {WALLTIME} $(date +%s); true'
    p = subprocess.run(["bash", "-c", script], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    out = p.stdout.splitlines()
    t = re.fullmatch(r"(\d+)m([\d.]+)s (\d+)m([\d.]+)s", out[1])     # the children's user and system
    assert t, p.stdout
    children = 60 * int(t[1]) + float(t[2]) + 60 * int(t[3]) + float(t[4])
    m = LINE.fullmatch(out[2])
    assert m, p.stdout
    assert children >= 0.5, p.stdout
    assert abs(float(m.group(5)) - children) <= 0.03, p.stdout


def test_ci_run_is_wired_in_order_with_no_seconds_limit():
    text = RUN.read_text()
    lines = text.splitlines()
    at = {k: lines.index(k) for k in ("start=$(date +%s)", "cat SHORTFALLS.md", "make test || status=$?")}
    wt = [i for i, ln in enumerate(lines) if ln.startswith('.ci/walltime "$start"')]
    assert len(wt) == 1, text
    at[".ci/walltime"] = wt[0]
    at["exit"] = lines.index('exit "$status"')
    assert list(at.values()) == sorted(at.values()), at
    code = [ln for ln in lines if not ln.lstrip().startswith("#")]
    # the exit status is make's: status is set to 0, then only by make test
    assert [ln for ln in code if "status=" in ln] == ["status=0", "make test || status=$?"], text
    # no number of seconds: no number of two digits or more in its code, and walltime given only the start
    assert not re.findall(r"\b\d{2,}\b", "\n".join(code)), text
    assert lines[wt[0]].split("||")[0].split() == [".ci/walltime", '"$start"'], lines[wt[0]]


@pytest.mark.parametrize("make_status", [0, 2])
def test_ci_run_two_hours_long_exits_with_makes_status(tmp_path, make_status):
    """.ci/run itself, in a copy with a `make` that exits make_status and a `date` whose second reading
    is 7200 s after its first: SHORTFALLS.md first, 7200 s printed last, the exit make's."""
    (tmp_path / ".ci").mkdir()
    for f in (RUN, WALLTIME):
        shutil.copy(f, tmp_path / ".ci" / f.name)
    (tmp_path / "SHORTFALLS.md").write_text("# Shortfalls\nrow one\n")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "make").write_text(f"#!/bin/bash\necho make \"$@\"\nexit {make_status}\n")
    count = tmp_path / "date.count"
    (bin_ / "date").write_text(f"#!/bin/bash\nn=$(cat {count} 2>/dev/null || echo 0)\necho $((n + 1)) > {count}\n"
                               f"echo $(( 1700000000 + 7200 * n ))\n")
    for f in bin_.iterdir():
        f.chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_}:{os.environ['PATH']}")
    p = subprocess.run(["bash", str(tmp_path / ".ci" / "run")], capture_output=True, text=True, env=env,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == make_status, p.stdout + p.stderr
    out = p.stdout.splitlines()
    assert out[1:3] == ["# Shortfalls", "row one"], p.stdout
    assert out[-2] == "make test", p.stdout
    m = LINE.fullmatch(out[-1])
    assert m and int(m.group(1)) == 7200, p.stdout
    assert count.read_text().strip() == "2", "date read other than once at the start and once at the end"
