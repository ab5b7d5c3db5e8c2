"""Drawings the session will need, drawn ahead at the lowest CPU priority (nice 19) into the
session's plan memo (serec.cells.generator.PLAN_CACHE), so that they take cores the tests leave
idle (their serial stretches: one tool run at a time) rather than the cores of the modules that
need them.

A drawing from the memo routes the recorded candidate first, which gives the same layout as the
whole search (tests/test_08_generator.py: test_the_plan_memo_draws_the_same_cell); a drawing the
warm-up has not reached yet is searched in full by the test that needs it, so the tests' results
do not depend on how far it got. conftest starts it when the session starts and ends it (by its
process group) when the session ends; it ends itself when the session is gone.

    python3 tests/warm.py          (SEREC_PLAN_CACHE set; workers: one fewer than the cores, at least 1)

What is drawn: the sized points of tests/test_17_sizes.py whose search takes longest (iecrl_dff's
widest corners, then iecrl_xor2's and iecrl_nand2's). The cells after the central ones are drawn by
their own early run (tests/more_cells.py).
"""
from __future__ import annotations

import os
import signal
import sys
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# the sized points whose drawing searches longest (seconds measured without a memo on this machine,
# before the router's speed-up of 7462dff: iecrl_dff wn_hi-wp_hi 150 and 143, iecrl_xor2 35 to 9,
# iecrl_nand2 9 to 5; every other point 2 s or less)
SIZED = [("iecrl_dff", "wn_hi-wp_hi-lp_hi"), ("iecrl_dff", "wn_hi-wp_hi-lp_lo"),
         ("iecrl_xor2", "wn_lo-wp_lo-lp_hi"), ("iecrl_xor2", "wn_hi-wp_hi-lp_hi"),
         ("iecrl_xor2", "wn_lo-wp_lo-lp_lo"), ("iecrl_xor2", "wn_lo-wp_hi-lp_lo"),
         ("iecrl_xor2", "wn_hi-wp_hi-lp_lo"), ("iecrl_nand2", "wn_lo-wp_lo-lp_hi"),
         ("iecrl_xor2", "wn_hi-wp_lo-lp_lo"), ("iecrl_nand2", "wn_hi-wp_hi-lp_lo"),
         ("iecrl_nand2", "wn_hi-wp_hi-lp_hi")]


def _sized(job: tuple[str, str]) -> None:
    import test_17_sizes
    from serec import rules as rulesmod
    from serec.signoff import flow
    cell, point = job
    r = rulesmod.load()
    flow.draw(r.with_sizes(cell, test_17_sizes.points(r, cell)[point]), cell)


def _low() -> None:
    os.nice(19)


def main() -> int:
    from serec.cells.generator import PLAN_CACHE
    if not os.environ.get(PLAN_CACHE):
        print(f"warm: {PLAN_CACHE} is not set: nothing to warm", file=sys.stderr)
        return 2
    _low()
    session = os.getppid()          # the test session that started it
    jobs = max(1, len(os.sched_getaffinity(0)) - 1)
    failed = 0
    with ProcessPoolExecutor(max_workers=jobs, initializer=_low) as ex:
        futs = [ex.submit(_sized, j) for j in SIZED]
        pending = set(futs)
        while pending:
            done, pending = wait(pending, timeout=2, return_when=FIRST_COMPLETED)
            for f in done:
                try:
                    f.result()
                except Exception as e:      # the test that needs it searches again and says why
                    failed += 1
                    print(f"warm: {type(e).__name__}: {e}", file=sys.stderr)
            if os.getppid() != session:
                # the session ended without ending us (killed): end this process group with it
                os.killpg(0, signal.SIGTERM)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
