"""SHORTFALLS.md's Listed misses (tests/listed.py): a listed case that fails an assertion is
printed and does not fail the session; a listed case that passes fails it; a listed case that
crashes fails it; an unlisted failure fails it; a row naming no test of a collected file fails it;
and the repository's own list parses, each of its rows naming a test that exists."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

import listed

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "listed_cases.py"


def _run(tmp_path, rows: list[str], select: list[str]) -> subprocess.CompletedProcess:
    lst = tmp_path / "SHORTFALLS.md"
    lst.write_text("# Shortfalls\n\n## Listed misses\n\n| test | what fails |\n|---|---|\n"
                   + "".join(f"| tests/cases/listed_cases.py::{r} | why |\n" for r in rows))
    env = {**os.environ, "SEREC_SHORTFALLS": str(lst), "PYTHONPATH": f"{TESTS}{os.pathsep}{os.environ.get('PYTHONPATH', '')}"}
    # a basetemp of its own: pytest's default one would remove older sessions' folders, this session's among them
    cmd = [sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "--basetemp", str(tmp_path / "basetemp"),
           "-o", "python_files=listed_cases.py",
           "--rootdir", str(TESTS.parent), "-q", str(CASES), *[f"--deselect=tests/cases/listed_cases.py::{t}" for t in
           {"test_fails_an_assertion", "test_passes", "test_crashes", "test_fails_too"} - set(select)]]
    return subprocess.run(cmd, cwd=TESTS.parent, env=env, capture_output=True, text=True, timeout=120)


def test_a_listed_failure_is_printed_and_passes_the_session(tmp_path):
    p = _run(tmp_path, ["test_fails_an_assertion", "test_fails_too"],
             ["test_fails_an_assertion", "test_fails_too", "test_passes"])
    assert p.returncode == 0, p.stdout
    assert "LISTED MISS tests/cases/listed_cases.py::test_fails_an_assertion: one is not two" in p.stdout
    assert "LISTED MISS tests/cases/listed_cases.py::test_fails_too: two and two" in p.stdout
    assert "1 passed, 1 deselected, 2 listed miss" in p.stdout, p.stdout


def test_a_listed_case_that_passes_fails(tmp_path):
    p = _run(tmp_path, ["test_fails_an_assertion", "test_passes"], ["test_fails_an_assertion", "test_passes"])
    assert p.returncode == 1, p.stdout
    assert "listed miss passes: tests/cases/listed_cases.py::test_passes" in p.stdout


def test_a_listed_case_that_crashes_fails(tmp_path):
    p = _run(tmp_path, ["test_crashes"], ["test_crashes", "test_passes"])
    assert p.returncode == 1 and "1 failed, 1 passed" in p.stdout, p.stdout


def test_an_unlisted_failure_fails(tmp_path):
    p = _run(tmp_path, ["test_fails_an_assertion"], ["test_fails_an_assertion", "test_fails_too"])
    assert p.returncode == 1 and "1 failed" in p.stdout and "1 listed miss" in p.stdout, p.stdout


def test_a_deselected_listed_case_is_no_stale_row(tmp_path):
    """A session that leaves a listed case out (--deselect) still knows it exists."""
    p = _run(tmp_path, ["test_fails_an_assertion", "test_fails_too"], ["test_fails_an_assertion"])
    assert p.returncode == 0 and "NO SUCH TEST" not in p.stdout, p.stdout


def test_a_row_naming_no_test_fails(tmp_path):
    p = _run(tmp_path, ["test_fails_an_assertion", "test_gone"], ["test_fails_an_assertion"])
    assert p.returncode == 1, p.stdout
    assert "NO SUCH TEST tests/cases/listed_cases.py::test_gone" in p.stdout


@pytest.mark.parametrize("text, why", [
    ("## Listed misses\n| test | what |\n|---|---|\n| nothing here | x |\n", "names no test"),
    ("## Listed misses\n| test | what |\n|---|---|\n| tests/a.py::t | x |\n| tests/a.py::t | y |\n", "listed twice"),
])
def test_a_garbled_list_is_refused(text, why):
    with pytest.raises(ValueError, match=why):
        listed.listed(text)


def test_rows_of_other_sections_are_not_listed():
    text = ("## Figures\n| # | tests/x.py::t | z |\n## Listed misses\n| test | what |\n|---|---|\n"
            "| `tests/a.py::t[tt-x]` | why |\n## After\n| tests/b.py::u | v |\n")
    assert listed.listed(text) == ["tests/a.py::t[tt-x]"]


def test_the_repository_list_names_tests_that_exist(request):
    """Every row of SHORTFALLS.md's list names a test this session collected (a full session:
    the suite is collected whole, as CI runs it)."""
    ids = listed.listed(listed.SHORTFALLS.read_text())
    collected = listed.known(request.session)
    files = {i.split("::")[0] for i in collected}
    assert [i for i in ids if i.split("::")[0] in files and i not in collected] == []
