"""pytest plugin of bench/ci_cost.py: one JSON line per test phase in $CI_COST_DIR/tests.jsonl.

Each line: the test's node id, its phase (setup, call, teardown), start and end (seconds since the
epoch) and the CPU seconds (user + sys) the pytest process and its waited-for children used in it.
A pool worker's or a tool's CPU counts once the process is reaped, so a session fixture's pool is
charged to the phase that ends it. Loaded by `-p ci_cost_plugin` with bench/ on PYTHONPATH; it
changes nothing in the tests themselves.
"""
import json
import os
import resource
import time

import pytest

_OUT = None


def _cpu() -> float:
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def _write(rec: dict) -> None:
    global _OUT
    if _OUT is None:
        _OUT = open(os.path.join(os.environ["CI_COST_DIR"], "tests.jsonl"), "a")
    _OUT.write(json.dumps(rec) + "\n")
    _OUT.flush()


def _phase(item, when):
    t0, c0 = time.time(), _cpu()
    yield
    _write({"nodeid": item.nodeid, "phase": when, "start": t0, "end": time.time(), "cpu": _cpu() - c0})


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_setup(item):
    yield from _phase(item, "setup")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_call(item):
    yield from _phase(item, "call")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_teardown(item, nextitem):
    yield from _phase(item, "teardown")


def pytest_runtest_logreport(report):
    if report.when == "call" or report.outcome != "passed":
        _write({"nodeid": report.nodeid, "phase": "outcome", "when": report.when, "outcome": report.outcome})
