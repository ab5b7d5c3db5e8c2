"""Bad input: one clear line naming it, a non-zero exit, no traceback, no half-written output."""
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def serec(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "serec", *map(str, args)], capture_output=True, text=True, cwd=cwd)


def one_line_error(p, *words):
    assert p.returncode != 0, p.stdout
    assert "Traceback" not in p.stderr, p.stderr
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert len(lines) == 1, p.stderr
    for w in words:
        assert w in lines[0], lines[0]


def test_unknown_cell(tmp_path):
    out = tmp_path / "out"
    one_line_error(serec("draw", "iecrl_nosuch", "--out", out), "iecrl_nosuch")
    assert not out.exists()


def test_unknown_corner(tmp_path):
    views, out = tmp_path / "v", tmp_path / "so"
    assert serec("draw", "iecrl_buf", "--out", views).returncode == 0
    one_line_error(serec("signoff", "iecrl_buf", "--views", views, "--out", out, "--corners", "tt,ff9"), "ff9")
    assert not out.exists()


@pytest.mark.parametrize("table,word", [("rules_malformed.yaml", "cannot read"), ("no_such_table.yaml", "cannot read")])
def test_bad_table(tmp_path, table, word):
    out = tmp_path / "out"
    one_line_error(serec("--table", CASES / table, "draw", "iecrl_buf", "--out", out), table, word)
    assert not out.exists()


def test_missing_gds_for_pins(tmp_path):
    views = tmp_path / "v"
    assert serec("draw", "iecrl_buf", "--out", views).returncode == 0
    (views / "iecrl_buf.gds").unlink()
    one_line_error(serec("pins", "iecrl_buf", "--views", views), "GDS", "iecrl_buf.gds")


def test_missing_gds_for_signoff(tmp_path):
    out = tmp_path / "so"
    one_line_error(serec("signoff", "iecrl_nand2", "--views", tmp_path / "empty", "--out", out), "GDS", "iecrl_nand2.gds")
    assert not out.exists()


def test_draw_of_an_unroutable_cell_leaves_nothing(tmp_path):
    """A table the generator cannot draw the cell in: one line, and no views written."""
    import yaml
    t = yaml.safe_load((Path(__file__).parent.parent / "tech" / "sky130_16t.yaml").read_text())
    t["cells"]["iecrl_xor2"]["wn"] = 3.0        # no NMOS strip this wide fits under the n-well
    table = tmp_path / "wide.yaml"
    table.write_text(yaml.safe_dump(t))
    out = tmp_path / "out"
    one_line_error(serec("--table", table, "draw", "iecrl_xor2", "--out", out), "iecrl_xor2")
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("args,word", [(("char", "nosuch"), "nosuch"), (("char", "core", "--corners", "tt,ff9"), "ff9")])
def test_char_bad_input_writes_nothing(tmp_path, args, word):
    out, work, ver = tmp_path / "lib", tmp_path / "work", tmp_path / "verilog"
    one_line_error(serec(*args, "--out", out, "--work", work, "--verilog", ver), word)
    assert not out.exists() and not work.exists() and not ver.exists()
