"""The listed misses: test cases that fail today, named in SHORTFALLS.md's "Listed misses" table.

Each listed case runs on every CI run like any other. When its test body fails an assertion it is
reported as a listed miss (the terminal summary prints each with its first line) and does not fail
the session; when it passes, it fails ("listed miss passes: remove its row"), so the list stays
true. A listed case that errors (a fixture or tool that could not run, any exception other than a
failed assertion) fails as any test does: a check that cannot run is never a listed miss. A row
that names a test of a collected file that does not exist fails the session.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

# the list (tests/test_25_listed.py points this at lists of its own)
SHORTFALLS = Path(os.environ.get("SEREC_SHORTFALLS") or Path(__file__).resolve().parent.parent / "SHORTFALLS.md")
SECTION = "## Listed misses"
_ROW = re.compile(r"^\|\s*`?(tests/[^|`]+?)`?\s*\|")


def listed(text: str) -> list[str]:
    """The test ids of the Listed misses table of SHORTFALLS.md's text, in order; ValueError on a
    row under the section that names no test, or on an id listed twice."""
    ids, inside = [], False
    for ln in text.splitlines():
        if ln.startswith("## "):
            inside = ln.strip() == SECTION
            continue
        if not inside or not ln.startswith("|") or set(ln) <= set("|- "):
            continue
        m = _ROW.match(ln)
        if not m:
            if ln.startswith("| test "):        # the header row
                continue
            raise ValueError(f"SHORTFALLS.md: a Listed misses row names no test: {ln[:80]}")
        ids.append(m.group(1).strip())
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise ValueError(f"SHORTFALLS.md: listed twice: {dup}")
    return ids


def pytest_configure(config):
    config._listed = set(listed(SHORTFALLS.read_text()))
    config._listed_seen = []
    config._listed_deselected = set()


def pytest_deselected(items):
    """Tests left out by -k, -m or --deselect exist all the same."""
    if items:
        items[0].config._listed_deselected.update(i.nodeid for i in items)


def known(session) -> set[str]:
    """Every test id this session collected, the deselected ones among them."""
    return {i.nodeid for i in session.items} | session.config._listed_deselected


def pytest_collection_finish(session):
    collected = known(session)
    files = {i.split("::")[0] for i in collected}
    session.config._listed_stale = sorted(i for i in session.config._listed
                                          if i.split("::")[0] in files and i not in collected)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if rep.when != "call" or item.nodeid not in item.config._listed:
        return
    if rep.failed and call.excinfo is not None and call.excinfo.errisinstance(AssertionError):
        first = str(call.excinfo.value).strip().splitlines()[0:1] or ["(assertion failed)"]
        rep.outcome = "passed"
        rep.listed_miss = first[0][:300]
        item.config._listed_seen.append((item.nodeid, rep.listed_miss))
    elif rep.passed:
        rep.outcome = "failed"
        rep.longrepr = (f"listed miss passes: {item.nodeid} is in SHORTFALLS.md's Listed misses; "
                        f"remove its row in the commit that shows it met")


def pytest_report_teststatus(report, config):
    if getattr(report, "listed_miss", None) is not None and report.when == "call":
        return "listed miss", "m", "LISTED MISS"


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    seen = config._listed_seen
    stale = getattr(config, "_listed_stale", [])
    if seen:
        terminalreporter.section(f"listed misses (SHORTFALLS.md): {len(seen)} still fail, as listed")
        for nodeid, why in seen:
            terminalreporter.line(f"LISTED MISS {nodeid}: {why}")
    if stale:
        terminalreporter.section("SHORTFALLS.md lists tests that do not exist")
        for nodeid in stale:
            terminalreporter.line(f"NO SUCH TEST {nodeid}")


def pytest_sessionfinish(session, exitstatus):
    if getattr(session.config, "_listed_stale", []) and session.exitstatus == 0:
        session.exitstatus = 1
