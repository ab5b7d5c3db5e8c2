"""The sign-off run of the cells after the central ones (serec.cells.MORE), made once a test session
(tests/conftest.py: `signed_more`) and read by every test of them: tests/test_21_more_cells.py, the
Liberty regeneration of these cells (tests/test_22_liberty_more.py), their datasheets."""
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import handdeck
from serec import rules as rulesmod
from serec.cells import MORE, variant_of
from serec.signoff import flow, report

def _sign_off(cells: list[str], out: Path) -> dict:
    """Cells' views and sign-off, each in its own folder, and the hand bench on each corner's
    extraction. One worker takes a cell's standard and hvt forms together: they share one routed
    plan (the generator's cache), only the hvtp differs."""
    r = rulesmod.load()
    res = {}
    for cell in cells:
        cv = flow.draw(r, cell)
        views = flow.write_views(cv, out / cell / "views", mag=False)
        # the driven bench's drivers (iecrl_buf, the X1 of the cell's kind) drawn once a worker
        so = report.signoff(cell, out / cell / "views", out / cell / "signoff", r, drivers=out / f"drivers_{os.getpid()}")
        hand = {s["corner"]: handdeck.levels(cell, s["netlist"], r.corner(s["corner"]), out / cell / f"hand_{s['corner']}")
                for s in so["sims"]}
        res[cell] = {**so, "hand": hand, "width": cv.width, "height": cv.height, "gds": views["gds"],
                     "cdl": views["cdl"].read_text(), "hvtp": [x for x in cv.rects if x.layer == "hvtp"]}
    return res


def _jobs() -> list[list[str]]:
    """The new cells in groups (a drive's standard and hvt forms; its long-L form; n2n2p_nand2),
    the mux2 groups first: they take longest to draw."""
    groups: dict[tuple, list[str]] = {}
    for c in MORE:
        base, drive, pload = variant_of(c) or (c, 1, "svt")
        groups.setdefault((base, drive, pload == "ll"), []).append(c)
    return sorted(groups.values(), key=lambda g: ("mux2" not in g[0], g[0]))


def sign_off_all(out: Path) -> dict:
    """Every new cell signed off once, the groups in parallel, one worker a core."""
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        futs = [ex.submit(_sign_off, g, out) for g in _jobs()]
        return {c: v for f in futs for c, v in f.result().items()}




# ---- the session's run of these cells, started early at the lowest priority -------------------
# `python3 tests/more_cells.py OUT [char]`: sign_off_all into OUT/more, its results pickled to
# OUT/signed.pickle as soon as they are there, then (with `char`) their characterization at tt and
# ss from that run (conftest._characterize, into OUT/char_more) pickled to OUT/char.pickle; an error
# goes to OUT/error.txt. conftest starts it when the session starts (nice 19: it takes the cores the
# tests leave idle) and its fixtures signed_more and char_more each wait for their part; it ends
# itself when the session is gone.

def _watch(session: int) -> None:
    """End this process group when the test session that started it is gone (killed)."""
    import signal
    import threading
    import time

    def run():
        while os.getppid() == session:
            time.sleep(2)
        os.killpg(0, signal.SIGTERM)
    threading.Thread(target=run, daemon=True).start()


def main(argv: list[str]) -> int:
    import pickle
    import traceback
    out = Path(argv[0])
    os.nice(19)                      # the pool's workers and the tools they start inherit it
    _watch(os.getppid())
    def put(name, value):
        tmp = out / f"{name}.pickle.tmp"
        tmp.write_bytes(pickle.dumps(value))
        tmp.replace(out / f"{name}.pickle")

    try:
        signed = sign_off_all(out / "more")
        put("signed", signed)
        if "char" in argv[1:]:
            import conftest
            put("char", conftest._characterize("more", signed, out / "char_more"))
        return 0
    except BaseException:
        (out / "error.txt").write_text(traceback.format_exc())
        return 1


if __name__ == "__main__":
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    sys.exit(main(sys.argv[1:]))
