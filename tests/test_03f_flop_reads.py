"""The block design check on iecrl_dff's Q (serec.block.design.check_flop_reads): a gate reading
iecrl_dff's Q or QB directly is refused in one line before any tool runs, since STA does not see
that hazard (SHORTFALLS.md row 22, reports/flopread.md); a read through an iecrl_buf and a direct
read of iecrl_dffpc's Q pass. The blocks are tests/cases/flop_reads/NAME/ (netlist, config,
stimulus), loaded as `serec block NAME --dir` loads them; none is placed or routed."""
from __future__ import annotations

from pathlib import Path

import pytest

from serec.block import design
from serec.views import structural

CASES = Path(__file__).parent / "cases" / "flop_reads"
REPO = Path(__file__).resolve().parent.parent
REMEDY = ["iecrl_dffpc", "iecrl_buf on Q/QB"]


def _load(name: str, rules) -> design.Block:
    return design.load_block(name, rules, CASES / name)


@pytest.mark.parametrize("name", ["fr_buffered", "fr_dffpc_direct"])
def test_buffered_and_dffpc_reads_pass(rules, name):
    blk = _load(name, rules)
    assert any(i.cell in ("iecrl_dff", "iecrl_dffpc") for i in blk.module.instances)


# name -> the words of its one line: block, flip-flop instance and pin, reader and its cell, remedy
REFUSED = {
    "fr_direct_q": ["fr_direct_q:", "instance rd1 (iecrl_nand2)", "iecrl_dff ff1's Q directly", "pin A", "net q)"],
    "fr_direct_qb": ["fr_direct_qb:", "instance rd1 (iecrl_nand2)", "iecrl_dff ff1's QB directly", "pin A",
                     "net qb)"],
    "fr_shift": ["fr_shift:", "instance ff2 (iecrl_dff)", "iecrl_dff ff1's Q directly", "pin D"],
    "fr_output_q": ["fr_output_q:", "output port Q", "iecrl_dff ff1's Q directly", "outside fr_output_q",
                    "drive Q from the buffer"],
}


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_direct_read_of_iecrl_dff_is_refused(rules, name):
    with pytest.raises(design.BlockInputError) as e:
        _load(name, rules)
    line = str(e.value)
    assert "\n" not in line, line
    for w in REFUSED[name] + REMEDY:
        assert w in line, (w, line)


def test_direct_read_is_refused_with_the_buffer_taken_out(rules):
    """fr_buffered and fr_direct_q differ only in the buffer: the same netlist with bq1 taken out
    and rd1 moved onto Q/QB is refused (the check reads the netlist, not the block's name)."""
    mod = _load("fr_buffered", rules).module
    text = (CASES / "fr_buffered" / "fr_buffered.v").read_text()
    text = text.replace("  iecrl_buf bq1 (.A(q), .AB(qb), .Y(b), .YB(bb), .PC(PC), .PC2(PC2));\n", "")
    text = text.replace(".A(b), .AB(bb), .B(r)", ".A(q), .AB(qb), .B(r)")
    bad = structural.parse(text)
    assert len(bad.instances) == len(mod.instances) - 1
    blk = design.Block("fr_buffered", CASES / "fr_buffered", bad, {}, {})
    with pytest.raises(design.BlockInputError, match=r"rd1 \(iecrl_nand2\) reads iecrl_dff ff1's Q directly"):
        design.check_flop_reads(blk)


@pytest.mark.parametrize("name", ["demo3ff", "allcells", "parity6"])
def test_committed_blocks_pass(rules, name):
    blk = design.load_block(name, rules)
    design.check_flop_reads(blk)


def test_reader_that_cannot_be_judged_fails(rules):
    """A reader of Q whose cell serec does not know, and a Q net on a pin that is no input of its
    cell, are error lines, never a pass (check_flop_reads alone: load_block's check_cells refuses
    both first)."""
    blk = _load("fr_buffered", rules)
    text = (CASES / "fr_buffered" / "fr_buffered.v").read_text()
    unknown = structural.parse(text.replace("iecrl_buf bq1", "mystery_buf bq1"))
    with pytest.raises(design.BlockInputError, match=r"bq1: mystery_buf is not a cell .* ff1's Q cannot be judged"):
        design.check_flop_reads(design.Block(blk.name, blk.folder, unknown, {}, {}))
    # a second net on the reader's output pin: bq1's Y on ff1's Q
    not_input = structural.parse(text.replace(".Y(b), .YB(bb)", ".Y(q), .YB(bb)"))
    with pytest.raises(design.BlockInputError,
                       match=r"bq1 \(iecrl_buf\): pin Y on iecrl_dff ff1's Q .* cannot be judged"):
        design.check_flop_reads(design.Block(blk.name, blk.folder, not_input, {}, {}))


def test_serec_block_refuses_a_direct_read_in_one_line_before_any_tool(tmp_path, monkeypatch):
    """`serec block fr_direct_q --dir ...` exits 1 with the one line; every tool of the flow is a
    stub on PATH that records its run, and none ran; nothing is written."""
    import os
    from conftest import one_line_error, serec
    fake = tmp_path / "fake"
    fake.mkdir()
    for t in ("openroad", "magic", "netgen", "klayout", "sta", "ngspice", "iverilog", "vvp"):
        (fake / t).write_text(f"#!/bin/sh\necho {t} >> {fake / 'ran'}\nexit 1\n")
        (fake / t).chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "out"
    p = serec("block", "fr_direct_q", "--dir", CASES / "fr_direct_q", "--out", out, cwd=REPO)
    one_line_error(p, *REFUSED["fr_direct_q"], *REMEDY)
    assert p.returncode == 1
    assert not (fake / "ran").exists(), (fake / "ran").read_text()
    assert not out.exists(), "a refused block left files"
