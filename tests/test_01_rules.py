"""The rule table: the good one passes, each broken copy fails naming its one bad entry."""
import sys
import subprocess
from pathlib import Path

import pytest
import yaml

from serec import rules as rulesmod

CASES = Path(__file__).parent / "cases"
BROKEN = {
    "rules_missing_key.yaml": "rules.li.3",
    "rules_negative.yaml": "rules.poly.2",
    "rules_offgrid.yaml": "rules.met1.2",
    "rules_row_height.yaml": "template.row_height",
    "rules_below_kit.yaml": "rules.licon.11",
    "rules_corner_temp.yaml": "corners.ss.temp",
    "rules_pc_width.yaml": "template.power_clocks.width",   # 0.23 um: no via1 lands on it
}


def _flat(d, pre=""):
    out = {}
    for k, v in d.items():
        if isinstance(v, dict):
            out.update(_flat(v, f"{pre}{k}."))
        else:
            out[f"{pre}{k}"] = v
    return out


def test_table_is_good():
    p = subprocess.run([sys.executable, "-m", "serec", "rules", "check", str(rulesmod.TABLE)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "ok" in p.stdout


@pytest.mark.parametrize("case,entry", sorted(BROKEN.items()))
def test_broken_copy_is_refused(case, entry):
    good = _flat(yaml.safe_load(rulesmod.TABLE.read_text()))
    bad = _flat(yaml.safe_load((CASES / case).read_text()))
    changed = {k for k in good.keys() | bad.keys() if good.get(k) != bad.get(k)}
    assert changed == {entry}, f"{case} must differ from the table in {entry} only, differs in {changed}"
    p = subprocess.run([sys.executable, "-m", "serec", "rules", "check", str(CASES / case)], capture_output=True, text=True)
    assert p.returncode != 0
    errs = [l for l in p.stderr.splitlines() if l.strip()]
    assert errs and all(entry in l for l in errs), p.stderr


def test_kit_minimums_come_from_the_kit():
    kmin = rulesmod.kit_minimums()
    assert kmin["poly.2"] == pytest.approx(0.21)
    assert kmin["met1.2"] == pytest.approx(0.14)
    assert kmin["li.6"] == pytest.approx(0.0561)
    assert all(n in kmin for n in rulesmod.RULES)


def test_unknown_kit_says_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    rulesmod.kit_minimums.cache_clear()
    try:
        p = subprocess.run([sys.executable, "-m", "serec", "rules", "check", str(rulesmod.TABLE)], capture_output=True, text=True)
        assert p.returncode != 0 and "nokit" in p.stderr
    finally:
        rulesmod.kit_minimums.cache_clear()
