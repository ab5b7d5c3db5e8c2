"""CI's own clock (SPEC: all within 60 minutes, issue 15 item 5): .ci/run prints its wall time at the end
and fails past 3600 s, by .ci/walltime; the check at its limit, and .ci/run wired to it."""
import re
import subprocess
import time

import pytest

from serec.rules import REPO

WALLTIME = REPO / ".ci" / "walltime"


def walltime(elapsed: int, limit: int) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", str(WALLTIME), str(int(time.time()) - elapsed), str(limit)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("elapsed,ok", [(3599, True), (3600, True), (3602, False), (0, True), (7200, False)])
def test_walltime_at_its_limit(elapsed, ok):
    p = walltime(elapsed, 3600)
    assert (p.returncode == 0) is ok, p.stdout + p.stderr
    m = re.search(r"CI wall time: (\d+) s", p.stdout)
    assert m and abs(int(m.group(1)) - elapsed) <= 1, p.stdout


def test_ci_run_prints_its_time_and_holds_60_minutes():
    text = (REPO / ".ci" / "run").read_text()
    lines = text.splitlines()
    at = {k: lines.index(k) for k in ("start=$(date +%s)", "make test || status=$?",
                                      '.ci/walltime "$start" 3600 || status=1', 'exit "$status"')}
    assert list(at.values()) == sorted(at.values()), at
