"""reports/depth.md: the measured depths (lib/depth.yaml) and OpenSTA's verdicts on the chains at
their depth and one gate longer (serec.signoff.depth_sta)."""
from __future__ import annotations

import re

from ..cells import TOPOLOGIES
from ..sim.depth import chains
from ..views.depth import depths


def _why(name: str, k: str, f: float, v: dict, plain: dict) -> str:
    """Why STA fails a chain at its limit, as far as the runs tell: the corner's derate (the chain
    meets without it: `plain`, sta_all(derate=False)) and where the worst setup path starts (a gate
    of the chain, by its own clock arc, or the chain's input)."""
    out = []
    if (name, k, f, "limit") in plain and plain[(name, k, f, "limit")]["ok"]:
        out.append("meets without the derate")
    g = re.search(r"_g(\d+)$", v["start"])
    out.append(f"path from gate {g.group(1)}'s clock arc" if g else "path from the input")
    return "; ".join(out)


def report(r, dep: dict, timing: dict, commit: str, plain: dict | None = None) -> str:
    """reports/depth.md from lib/depth.yaml and sta_all()'s verdicts (`plain`: the same without the
    corners' derates, an analysis of what the derate takes, never a verdict)."""
    plain = plain or {}
    freqs = dep["freqs_mhz"]
    corners = list(dict.fromkeys(k for _, k, _, _ in timing))
    gates_ = [c for c in dep["cells"] if not TOPOLOGIES[c].sequential]
    L = ["# Depth on one ramp: how many gates on PC read right, and what STA says of them", "",
         f"`python3 -m serec.depth report reports/depth.md` at commit {commit}, from lib/depth.yaml "
         f"(`python3 -m serec.depth measure` at commit {dep['commit']}) and OpenSTA with the committed "
         "Liberty (lib/) and each corner's SDC at the chain's frequency. The bench (serec/sim/depth.py): an "
         "input iecrl_buf whose input toggles every cycle, set in PC's valleys, then gates of one kind on PC, "
         "each driving the next through one input, their other inputs from held iecrl_buf of their own; "
         f"{dep['signoff_load_ff']:g} fF on every rail besides the next gate; each gate's output pair read at "
         f"PC's peak in four cycles against {r.signoff('level_high')} / {r.signoff('level_low')} V; a chain's "
         "depth is the number of gates before the first one read wrong. All cells are their Magic R+C "
         "extractions.", "",
         "## Depth (gates after the input buffer that read right)", "",
         "A gate's depth is the least over its inputs; `mixed` repeats nand2 (A), xor2 (A), or2 (A), mux2 "
         "(A0), n2n2p_nand2 (A), buf.", ""]
    for k in corners:
        L += [f"| {k} | " + " | ".join(f"{f:g} MHz" for f in freqs) + " |", "|---|" + "---|" * len(freqs)]
        L += [f"| {c} | " + " | ".join(str(n) for n in depths(dep, c, k)) + " |" for c in gates_]
        L += [f"| {m} | " + " | ".join(str(n) for n in v[k]["depth"]) + " |" for m, v in dep.get("mixed", {}).items()]
        L.append("")
    n = len(timing) // 2
    optimistic = sorted(key[:3] for key, v in timing.items() if key[3] == "past" and v["ok"])
    pessimistic = sorted(key[:3] for key, v in timing.items() if key[3] == "limit" and not v["ok"])
    L += ["## STA on the same chains", "",
          f"Each chain at its depth (limit) and one gate longer (past), {n} of each: STA must pass the first "
          "and fail the second. Setup and hold: the worst slack (ns) of the paths to any input pin of the "
          "chain's gates and to its last outputs (due at PC's peak). As in the measured run, every rail "
          "carries the sign-off load besides its reader, the last gate drives the next stage's input too, "
          "the input rails ride PC (their transition its ramp), and the held side inputs start no path.", "",
          f"- past the limit and STA passes (STA optimistic): {len(optimistic)} of {n}",
          f"- at the limit and STA fails (STA pessimistic): {len(pessimistic)} of {n}"]
    if pessimistic:
        derated = [x for x in pessimistic if (*x, "limit") in plain and plain[(*x, "limit")]["ok"]]
        clocked = [x for x in pessimistic if re.search(r"_g\d+$", timing[(*x, "limit")]["start"])]
        per = {}
        for x in pessimistic:
            per[(x[1], x[2])] = per.get((x[1], x[2]), 0) + 1
        L += [f"  - by corner and MHz: " + ", ".join(f"{k} {f:g}: {c}" for (k, f), c in sorted(per.items())),
              f"  - meeting without the corner's derate (SDC set_timing_derate -late, SPEC's sign-off constant; "
              f"STA run again without it, an analysis only): {len(derated)}",
              f"  - whose worst setup path starts at a gate of the chain by its own clock arc (the gate's output "
              f"with its inputs set in the valley, later than where the chain's input buffer brings it): "
              f"{len(clocked)}"]
    L += ["", "| chain | corner | MHz | depth | limit: setup / hold | STA | past: setup / hold | STA | "
          "limit: worst high / low V | past: worst high / low V | limit fails: why |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    so = dep["loads_ff"].index(dep["signoff_load_ff"])
    for name in chains():
        for k in corners:
            if "." in name:
                cell, pin = name.split(".")
                if cell not in dep["cells"]:
                    continue
                d = dep["cells"][cell][k]["pins"][pin]
                ds = [row[so] for row in d["depth"]]
            elif name in dep.get("mixed", {}):
                d = dep["mixed"][name][k]
                ds = d["depth"]
            else:
                continue
            for i, f in enumerate(freqs):
                a, p = timing[(name, k, f, "limit")], timing[(name, k, f, "past")]
                L.append(f"| {name} | {k} | {f:g} | {ds[i]} | {a['setup']:.4f} / {a['hold']:.4f} | "
                         f"{'meets' if a['ok'] else 'fails'} | {p['setup']:.4f} / {p['hold']:.4f} | "
                         f"{'meets' if p['ok'] else 'fails'} | {d['limit_high'][i]:.4f} / {d['limit_low'][i]:.4f} | "
                         f"{d['past_high'][i]:.4f} / {d['past_low'][i]:.4f} | "
                         f"{'' if a['ok'] else _why(name, k, f, a, plain)} |")
    return "\n".join(L) + "\n"
