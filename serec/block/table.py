"""reports/blocks.md: for every cell of every block, whether it was routed and passed DRC and LVS
in the block, whether its reads were right at tt and ss, and STA's verdict on its paths beside
the simulation's (serec.block.verdicts).

    python3 -m serec.block.table reports/blocks.md [--blocks demo3ff,allcells] [--work build/blocks]

runs `serec block` on each block (one after another, each with every core) and writes the report
with the commit it ran at. tests/test_03b_block.py and tests/test_03d_allcells.py hold each
block's section to the run of their own session.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..rules import REPO, head_commit, load as load_rules
from . import flow

HEAD = "| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |"


def _signed(res: dict) -> str:
    ok = res["route"]["final_violations"] == 0 and not any(res["drc"].values()) and res["lvs"]["ok"]
    return "yes" if ok else "no"


def _same(res: dict) -> str:
    bad = [c for c, s in res["sim"].items() if not s["same_circuit"]["ok"]]
    return ("the simulated R+C extraction is the LVS extraction's circuit at tt and ss" if not bad else
            f"the simulated R+C extraction is NOT the LVS extraction's circuit at {', '.join(bad)} "
            f"({res['sim'][bad[0]]['same_circuit']['final']})")


def _reads(v: dict) -> str:
    by = v["reads"]["by"]
    if v["reads"]["right"]:
        return "right"
    return "wrong: " + "; ".join(f"{n} {r['detail']}" for n, r in by.items() if not r["right"])


def _sta(s: dict) -> str:
    if s["ok"] is None:
        return "no timed path"
    f = lambda x: "-" if x is None else f"{x:.3f}"
    return f"{'meets' if s['ok'] else 'fails'} {f(s['setup_ns'])} / {f(s['hold_ns'])}"


def _agree(cell: dict) -> str:
    agree = [cell[c]["agree"] for c in ("tt", "ss")]
    if all(a is None for a in agree):
        return "no STA verdict"
    return "agree" if all(agree) else "disagree at " + ", ".join(c for c in ("tt", "ss") if cell[c]["agree"] is False)


def rows(res: dict) -> list[str]:
    """The table rows of one block run (every logic cell it holds), in cell order."""
    out = []
    for cell, v in sorted(res["verdicts"].items()):
        out.append(f"| {cell} | {', '.join(v['tt']['instances'])} | {_signed(res)} | {_reads(v['tt'])} | "
                   f"{_reads(v['ss'])} | {_sta(v['tt']['sta'])} | {_sta(v['ss']['sta'])} | {_agree(v)} |")
    return out


def headline(res: dict) -> str:
    v = res["verdicts"]
    n = len(v)
    right = {c: sum(1 for x in v.values() if x[c]["reads"]["right"]) for c in ("tt", "ss")}
    timed = [x for x in v.values() if any(x[c]["agree"] is not None for c in ("tt", "ss"))]
    agree = sum(1 for x in timed if all(x[c]["agree"] for c in ("tt", "ss")))
    return (f"{res['block']}: {n} logic cells, routed, DRC and LVS {'clean' if _signed(res) == 'yes' else 'NOT clean'}; "
            f"{_same(res)}; reads right for {right['tt']} of {n} at tt and {right['ss']} of {n} at ss; STA "
            f"agrees with the simulation on {agree} of the {len(timed)} cells it times")


def sta_only(res: dict) -> list[str]:
    """A line for each corner where STA fails the block and the simulation read every output right:
    STA's worst path and whether the stimulus toggled it end to end."""
    out = []
    for c, v in res.get("sta_only", {}).items():
        path = " -> ".join(v["path"]) or "(no path in the report)"
        tog = (f"the stimulus toggled every net on it in cycle {v['toggled']}" if v["toggled"] is not None
               else "the stimulus never toggled every net on it in one cycle")
        out.append(f"- STA fails at {c} (setup {v['setup_ns']:.3f} ns, hold {v['hold_ns']:.3f} ns) where the "
                   f"simulation read every output right: worst path {path}; {tog}.")
    return out


def section(res: dict) -> str:
    freq = f" at {res['pc_freq_mhz']:g} MHz" if "pc_freq_mhz" in res else ""
    extra = sta_only(res)
    return "\n".join([f"## {res['block']}", "", headline(res) + freq, "", *(extra + [""] if extra else []),
                      HEAD, "|" + "---|" * 8, *rows(res), ""])


def section_of(text: str, block: str) -> str:
    """The committed report's section of `block` (its heading to the next)."""
    start = text.index(f"## {block}\n")
    end = text.find("\n## ", start + 1)
    return text[start:end if end >= 0 else len(text)]


def report(results: list[dict], commit: str, command: str) -> str:
    return "\n".join([
        "# Cells in blocks", "",
        f"Written by `{command}` at commit {commit}. For each block: every logic cell it holds, whether "
        "the block was routed (router 0) and passed Magic and KLayout DRC and LVS; whether the cell's reads "
        "were right at tt and ss (by the instances that drive a read output, else through their fan-out); "
        "STA's worst setup and hold slack on its paths (serec.block.verdicts); and whether STA's verdict "
        "and the simulation's agree. Each block's first line also says whether the R+C extraction it "
        "simulates is the LVS extraction's circuit.", "",
        *[section(r) for r in results]])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m serec.block.table", description=__doc__.splitlines()[0])
    ap.add_argument("out", type=Path)
    ap.add_argument("--blocks", default="demo3ff,allcells,parity6")
    ap.add_argument("--work", type=Path, default=REPO / "build" / "blocks")
    a = ap.parse_args(argv)
    r = load_rules()
    commit = head_commit()
    results = []
    for b in a.blocks.split(","):
        res = flow.run(b, a.work / b, r)
        print(headline(res))
        results.append(res)
    a.out.write_text(report(results, commit, f"python3 -m serec.block.table {a.out} --blocks {a.blocks}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
