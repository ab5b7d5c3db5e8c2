"""reports/depth.md: the measured depths (lib/depth.yaml) and OpenSTA's verdicts on the chains at
their depth and one gate longer (serec.signoff.depth_sta)."""
from __future__ import annotations

import re

from ..cells import TOPOLOGIES
from ..sim.depth import chains
from ..views.depth import commits, depths


CAUSES = ("derate", "uncertainty", "clock arc", "other")


def cause(key: tuple, v: dict, plain: dict, nounc: dict) -> str:
    """Why STA fails a chain at its limit, as far as the runs tell, the first that holds: it meets
    without the corner's derate (`plain`: sta_all(derate=False)), it meets without the clock
    uncertainty (`nounc`: sta_all(uncertainty=False)), its worst setup path starts at a gate of the
    chain by that gate's own clock arc (the gate's output with its inputs set in the valley), or
    other (the model's own pessimism: the path from the chain's input)."""
    if key in plain and plain[key]["ok"]:
        return "derate"
    if key in nounc and nounc[key]["ok"]:
        return "uncertainty"
    if re.search(r"_g\d+$", v["start"]):
        return "clock arc"
    return "other"


def counts(timing: dict, plain: dict | None = None, nounc: dict | None = None) -> dict:
    """Per corner: how many chains there are of each side, 'past_pass' (one past the limit and STA
    meets: optimistic), 'limit_fail' and 'less_fail' (pessimistic), and the limit fails by cause."""
    plain, nounc = plain or {}, nounc or {}
    out: dict = {}
    for key, v in timing.items():
        name, k, f, side = key
        c = out.setdefault(k, {"past": 0, "limit": 0, "less": 0, "past_pass": 0, "limit_fail": 0, "less_fail": 0,
                               **{x: 0 for x in CAUSES}})
        c[side] += 1
        if side == "past" and v["ok"]:
            c["past_pass"] += 1
        elif side in ("limit", "less") and not v["ok"]:
            c[f"{side}_fail"] += 1
            if side == "limit":
                c[cause(key, v, plain, nounc)] += 1
    return out


def report(r, dep: dict, timing: dict, commit: str, plain: dict | None = None, nounc: dict | None = None,
           stages: str = "") -> str:
    """reports/depth.md from lib/depth.yaml and sta_all()'s verdicts (`plain`, `nounc`: the same
    without the corners' derates and without the clock uncertainty, analyses of what each margin
    takes, never a verdict); `stages`: a section of the fixes' counts to include as it is."""
    plain, nounc = plain or {}, nounc or {}
    freqs = dep["freqs_mhz"]
    corners = list(dict.fromkeys(k for _, k, _, _ in timing))
    gates_ = [c for c in dep["cells"] if not TOPOLOGIES[c].sequential]
    made = commits(dep)
    L = ["# Depth on one ramp: how many gates on PC read right, and what STA says of them", "",
         f"`python3 -m serec.depth report reports/depth.md` at commit {commit}, from lib/depth.yaml "
         f"(`python3 -m serec.depth measure`; its runs made at commits {', '.join(made) or 'none recorded'}, "
         "each run's commit and digests in the file) and OpenSTA with the committed "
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
    cnt = counts(timing, plain, nounc)
    L += ["## STA on the same chains", "",
          "Each chain at its depth (limit), one gate longer (past) and one gate shorter (less): STA must fail "
          "every past chain (else it is optimistic, which is never allowed) and should meet the others (a "
          "limit or less chain it fails is pessimism: a listed miss, counted by cause). Setup and hold: the "
          "worst slack (ns) of the paths to any input pin of the chain's gates and to its last outputs (due at "
          "PC's peak). As in the measured run, every rail carries the sign-off load besides its reader, the "
          "last gate drives the next stage's input too, and neither the held side inputs nor the head's input "
          "(set in PC's valleys: the head's output is its clock arc) start a path. The causes of a limit fail, the first that holds: it meets "
          "without the corner's derate (SPEC's sign-off constant; STA run again without it, an analysis "
          "only), it meets without the clock uncertainty (likewise), its worst path starts at a gate of the "
          "chain by its own clock arc, or other.", "",
          "| corner | past: STA meets (optimistic) | limit: STA fails | derate | uncertainty | clock arc | other "
          "| less: STA fails |", "|---|---|---|---|---|---|---|---|"]
    for k in corners:
        c = cnt[k]
        L.append(f"| {k} | {c['past_pass']} of {c['past']} | {c['limit_fail']} of {c['limit']} | "
                 + " | ".join(str(c[x]) for x in CAUSES) + f" | {c['less_fail']} of {c['less']} |")
    L.append("")
    per: dict = {}
    for (name, k, f, side), v in timing.items():
        if side == "limit" and not v["ok"]:
            per[(k, f)] = per.get((k, f), 0) + 1
    if per:
        L += ["Limit fails by corner and MHz: " + ", ".join(f"{k} {f:g}: {c}" for (k, f), c in sorted(per.items())), ""]
    less = sorted(key[:3] for key, v in timing.items() if key[3] == "less" and not v["ok"])
    L += [f"Chains one gate shorter than their depth that STA fails ({len(less)}): "
          + (", ".join(f"{n} {k} {f:g} MHz ({timing[(n, k, f, 'less')]['setup']:.3f} ns)" for n, k, f in less) or "none"), ""]
    if stages:
        L += [stages.rstrip(), ""]
    L += ["| chain | corner | MHz | depth | limit: setup / hold | STA | past: setup / hold | STA | "
          "limit: worst high / low V | past: worst high / low V | limit fails: cause |",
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
                         f"{'' if a['ok'] else cause((name, k, f, 'limit'), a, plain, nounc)} |")
    return "\n".join(L) + "\n"
