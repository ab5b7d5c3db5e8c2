"""The rule table: the good one passes, each broken copy fails naming its one bad entry."""
import sys
import subprocess
from pathlib import Path

import pytest
import yaml

from serec import rules as rulesmod

CASES = Path(__file__).parent / "cases"
BROKEN = yaml.safe_load((CASES / "rules_broken.yaml").read_text())


def broken_table(case: dict) -> dict:
    """The table with the case's one entry changed or removed."""
    data = yaml.safe_load(rulesmod.TABLE.read_text())
    *up, key = case["path"]
    node = data
    for k in up:
        node = node[k]
    assert key in node, f"{case['path']} is not an entry of the table"
    if case.get("remove"):
        del node[key]
    else:
        assert node[key] != case["value"], f"{case['path']} already holds {case['value']!r}"
        node[key] = case["value"]
    return data


def test_table_is_good():
    p = subprocess.run([sys.executable, "-m", "serec", "rules", "check", str(rulesmod.TABLE)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "ok" in p.stdout


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_copy_is_refused(name, tmp_path):
    case = BROKEN[name]
    entry = case.get("names", ".".join(map(str, case["path"])))
    table = tmp_path / f"rules_{name}.yaml"
    table.write_text(yaml.safe_dump(broken_table(case), sort_keys=False))
    p = subprocess.run([sys.executable, "-m", "serec", "rules", "check", str(table)], capture_output=True, text=True)
    assert p.returncode != 0
    errs = [l for l in p.stderr.splitlines() if l.strip()]
    assert errs and all(entry in l for l in errs), p.stderr


def test_kit_minimums_come_from_the_kit():
    kmin = rulesmod.kit_minimums()
    assert kmin["poly.2"] == pytest.approx(0.21)
    assert kmin["met1.2"] == pytest.approx(0.14)
    assert kmin["li.6"] == pytest.approx(0.0561)
    # hvtp: KLayout's width and spacing, Magic's hvt-to-standard pfet gate spacing (its "HVTP" is
    # not a high-voltage statement)
    assert (kmin["hvtp.1"], kmin["hvtp.2"], kmin["hvtp.4"]) == pytest.approx((0.38, 0.38, 0.36))
    assert all(n in kmin for n in rulesmod.RULES)


def test_unknown_kit_says_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    rulesmod.kit_minimums.cache_clear()
    try:
        p = subprocess.run([sys.executable, "-m", "serec", "rules", "check", str(rulesmod.TABLE)], capture_output=True, text=True)
        assert p.returncode != 0 and "nokit" in p.stderr
    finally:
        rulesmod.kit_minimums.cache_clear()


@pytest.mark.parametrize("pct,ok", [(0.01, True), (99.99, True), (0, False), (100, False)])
def test_arrival_level_just_inside_and_just_past(pct, ok):
    """char.arrival_pct: a percentage of the peak strictly between 0 and 100."""
    data = yaml.safe_load(rulesmod.TABLE.read_text())
    data["char"]["arrival_pct"] = pct
    errs = [e for e in rulesmod.check_char(data) if "arrival_pct" in e]
    assert (errs == []) == ok, errs
