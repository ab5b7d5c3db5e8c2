"""Sized cells: every I-ECRL cell drawn inside the size box of the rule table (sizing:), each point
signed off like a default cell: Magic drc(full) and the kit's KLayout deck on the cell between taps,
netgen LVS against the hand schematic with the sizes put in, the met1 access of its LEF pins. Plus
the box itself (Rules.size_box / with_sizes), `serec draw --sizes`, and damaged copies that fail.

Points per cell: the four corners of (wn, wp) at the shortest P1/P2 L, the longest L at the
smallest and at the largest (wn, wp), and one inner point on odd steps: 6 of the 8 corners of the
box plus one, 28 points. The two corners left out, (wn min, wp max) and (wn max, wp min) at the
longest L, keep CI within its time (a point takes 5 to 90 s to draw and sign off; the whole grid
at the shortest L and each L at the box's edges were signed off by hand): L changes only the P1/P2
gates, whose stubs and neighbours are the same at either W, and the two long-L corners drawn hold
both an unfolded and a folded pull-down strip next to the narrowest and the widest latch.
Each point is drawn and signed off once, in parallel (one worker a core), shared by its tests."""
from __future__ import annotations

import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest
import yaml

from conftest import IECRL_CELLS
from serec import pins
from serec import rules as rulesmod
from serec.cells import BASES, TOPOLOGIES
from serec.cells import generator as gen
from serec.signoff import flow, netgen


def _grid(lo: float, hi: float, step: float) -> list[float]:
    return [round(lo + i * step, 6) for i in range(int(round((hi - lo) / step)) + 1)]


def points(r: rulesmod.Rules, cell: str) -> dict[str, dict[str, float]]:
    """name -> sizes (um) of the points drawn for `cell`."""
    box = r.size_box(cell)
    lo = {k: b[0] for k, b in box.items()}
    hi = {k: b[1] for k, b in box.items()}
    end = {"lo": lo, "hi": hi}
    out = {}
    for wn in end:
        for wp in end:
            out[f"wn_{wn}-wp_{wp}-lp_lo"] = {"wn": end[wn]["wn"], "wp": end[wp]["wp"], "lp": lo["lp"]}
    out["wn_lo-wp_lo-lp_hi"] = {"wn": lo["wn"], "wp": lo["wp"], "lp": hi["lp"]}
    out["wn_hi-wp_hi-lp_hi"] = {"wn": hi["wn"], "wp": hi["wp"], "lp": hi["lp"]}
    # inside: the middle step of each range, rounded to an odd step where there is one
    inner = {}
    for k in ("wn", "wp", "lp"):
        g = _grid(*box[k])
        i = len(g) // 2
        inner[k] = g[i if i % 2 or len(g) < 3 else i - 1]
    out["inner"] = inner
    return {name: {**s, "ln": box["ln"][0]} for name, s in out.items()}


def sign_off(cell: str, sizes: dict[str, float], work: Path) -> dict:
    """Draw `cell` at `sizes` and sign it off (serec.signoff.flow.sized); what the tests look at (picklable)."""
    t0 = time.perf_counter()
    so = flow.sized(rulesmod.load(), cell, sizes, work)
    seconds = time.perf_counter() - t0
    r, cv, d, views, pts = so["rules"], so["canvas"], so["drawn"], so["views"], so["points"]
    e = r["poly.8"]
    gates = {k[5:]: (v.net, v.y1 - v.y0 - 2 * e, v.x1 - v.x0) for k, v in cv.tags.items() if k.startswith("gate:")}
    return {"cell": cell, "sizes": so["sizes"], "seconds": seconds, "sites": cv.width // r.t("site.width"),
            "gds": d.gds, "width": d.width, "height": d.height, "drc": so["drc"],
            "lvs": {k: v for k, v in so["lvs"].items() if k != "report"}, "points": pts,
            "verdict": pins.verdict(pts), "off_shape": pins.lef_off_shape(so["macro"], pins.gds_pin_shapes(r, views["gds"], cell)),
            "gates": gates, "cdl": views["cdl"].read_text()}


POINTS = ("wn_lo-wp_lo-lp_lo", "wn_lo-wp_hi-lp_lo", "wn_hi-wp_lo-lp_lo", "wn_hi-wp_hi-lp_lo",
          "wn_lo-wp_lo-lp_hi", "wn_hi-wp_hi-lp_hi", "inner")
# the central I-ECRL cells the table gives a size box (iecrl_dffpc has none: SHORTFALLS row 23)
SIZED = [c for c in IECRL_CELLS if c in rulesmod.load().data["sizing"]["cells"]]
CASES = [(cell, name) for cell in SIZED for name in POINTS]


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    """(cell, point) -> sign_off result, every point of every cell once, one worker a core."""
    r = rulesmod.load()
    base = tmp_path_factory.mktemp("sized")
    jobs = len(os.sched_getaffinity(0))
    # the slowest draws first (the flip-flop's widest corners, then iecrl_xor2), so the pool ends together
    slow = {"iecrl_dff": 0, "iecrl_xor2": 1}
    order = sorted(CASES, key=lambda c: (slow.get(c[0], 2), "wn_hi-wp_hi" not in c[1], c))
    res = {}
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {c: ex.submit(sign_off, c[0], points(r, c[0])[c[1]], base / f"{c[0]}-{c[1]}") for c in order}
        for c, f in futs.items():
            try:
                res[c] = f.result()
            except Exception as e:      # a point that cannot be drawn fails its own tests
                res[c] = {"error": f"{type(e).__name__}: {e}"}
    # the report: draw time, fingers and sites of each point (pytest -s shows it)
    for (cell, name), s in sorted(res.items()):
        if "error" in s:
            print(f"sized {cell} {name}: {s['error']}")
            continue
        nf = {k: round(s["sizes"]["w" + k] * 1e3) // w for k, w in _finger_widths(s).items()}
        print(f"sized {cell} {name} {s['sizes']}: {s['sites']} sites, fingers n {nf['n']} p {nf['p']}, "
              f"drawn and signed off in {s['seconds']:.1f} s")
    return res


def _drawn(signed, case) -> dict:
    s = signed[case]
    assert "error" not in s, s.get("error")
    return s


def _finger_widths(s: dict) -> dict[str, int]:
    topo = TOPOLOGIES[s["cell"]]
    kind = {d.name: d.kind[0] for d in topo.devices}
    out = {}
    for name, (_, w, _) in s["gates"].items():
        out.setdefault(kind[name.split(".")[0]], w)
    return out


@pytest.mark.parametrize("case", CASES, ids=[f"{c}-{n}" for c, n in CASES])
def test_sized_cell_is_drc_clean_between_taps(signed, case):
    drc = _drawn(signed, case)["drc"]
    assert drc["magic"] == {}, f"Magic drc(full) on {case}: {drc['magic']}"
    assert drc["klayout"] == {}, f"KLayout deck on {case}: {drc['klayout']}"


@pytest.mark.parametrize("case", CASES, ids=[f"{c}-{n}" for c, n in CASES])
def test_sized_cell_matches_the_sized_hand_schematic(signed, case):
    lvs = _drawn(signed, case)["lvs"]
    assert lvs["match"] and lvs["unique"], lvs["final"]
    assert lvs["property_errors"] == 0, lvs["final"]


@pytest.mark.parametrize("case", CASES, ids=[f"{c}-{n}" for c, n in CASES])
def test_sized_cell_pins(signed, case):
    s = _drawn(signed, case)
    topo = TOPOLOGIES[case[0]]
    assert set(s["points"]) == set(topo.inputs + topo.outputs)
    assert all(len(set(v)) >= 2 for v in s["points"].values()), s["points"]
    assert s["verdict"] == [] and s["off_shape"] == []


@pytest.mark.parametrize("case", CASES, ids=[f"{c}-{n}" for c, n in CASES])
def test_fingers_add_up_to_each_device(signed, case, rules):
    """Each device is drawn as equal fingers (gates named device, device.2, ...) on its own gate
    net, each at most the table's widest finger, the fingers' W adding up to the device's W, and
    every gate at the device's L; the CDL view carries the sizes."""
    s = _drawn(signed, case)
    sz = {k: round(v * 1e3) for k, v in s["sizes"].items()}
    widest = {k: round(v * 1e3) for k, v in rules.data["sizing"]["finger"].items()}
    for d in TOPOLOGIES[case[0]].devices:
        fingers = {k: v for k, v in s["gates"].items() if k.split(".")[0] == d.name}
        assert {f"{d.name}.{i}" if i > 1 else d.name for i in range(1, len(fingers) + 1)} == set(fingers)
        assert all(net == d.g for net, _, _ in fingers.values())
        assert sum(w for _, w, _ in fingers.values()) == sz[d.w], (d.name, fingers)
        assert all(w <= widest[d.kind[0]] and l == sz[d.l] for _, w, l in fingers.values()), (d.name, fingers)
        assert f" w={s['sizes'][d.w]:g} l={s['sizes'][d.l]:g}" in s["cdl"]


def test_lvs_against_the_unsized_schematic_fails(signed, tmp_path):
    """A sized cell against the hand schematic as written (the default sizes): the W/L differ."""
    cell, name = "iecrl_buf", "inner"
    s = _drawn(signed, (cell, name))
    d = flow.Drawn(cell, Path(s["gds"]), s["width"], s["height"])
    res = flow.lvs(d, tmp_path)
    assert not res["ok"] and res["property_errors"] > 0, res["final"]


def test_sized_schematic_changes_only_sizes(tmp_path):
    """Every device line keeps its nets and model; nfets take wn/ln, pfets wp/lp."""
    sizes = {"wn": 1.05, "ln": 0.15, "wp": 0.63, "lp": 0.32}
    out = netgen.sized_schematic("iecrl_xor2", sizes, tmp_path).read_text().splitlines()
    hand = (flow.SCHEMATICS / "iecrl_xor2.spice").read_text().splitlines()
    dev = lambda lines: [l.split() for l in lines if l[:1] in "Xx"]
    for a, b in zip(dev(hand), dev(out), strict=True):
        assert a[:6] == b[:6]
        w, l = ("wn", "ln") if "nfet" in a[5] else ("wp", "lp")
        assert b[6:] == [f"w={sizes[w]:g}", f"l={sizes[l]:g}"]
    with pytest.raises(ValueError, match="wx"):
        netgen.sized_schematic("iecrl_xor2", {"wx": 1.0}, tmp_path)


# -- the box ------------------------------------------------------------------------------------

def test_the_points_are_the_box_corners_and_one_inside(rules):
    for cell in SIZED:
        pts, box = points(rules, cell), rules.size_box(cell)
        assert set(pts) == set(POINTS)
        for name, s in pts.items():
            for k, v in s.items():
                lo, hi, step = box[k]
                assert lo <= v <= hi and abs((v - lo) / step - round((v - lo) / step)) < 1e-6
                assert (v in (lo, hi)) != (name == "inner" and k != "ln" and lo < hi)


def test_size_box_comes_from_the_table(rules):
    keys, own = rules.data["sizing"]["keys"], rules.data["sizing"].get("cell_max", {})
    for cell in rules.data["sizing"]["cells"]:
        box = rules.size_box(cell)
        assert set(box) == set(rules.data["cells"][cell])
        for k, (lo, hi, step) in box.items():
            e = keys[k]
            assert lo == e["min"] and step == e["step"]
            top = e["max"] if "max" in e else e["max_x"] * rules.data["cells"][cell][k]
            assert hi == pytest.approx(min(top, own.get(cell, {}).get(k, top)))
    assert rules.size_box("iecrl_buf")["ln"][0] == rules.size_box("iecrl_buf")["ln"][1]   # ln is not sized
    assert set(rules.data["sizing"]["cells"]) <= set(BASES)


def test_every_iecrl_cell_has_a_size_box(rules):
    assert sorted(set(BASES) - set(rules.data["sizing"]["cells"])) == []


def test_with_sizes_keeps_the_rest(rules):
    r2 = rules.with_sizes("iecrl_xor2", {"wn": 0.84, "lp": 0.18})       # 0.18: the long-L start
    assert r2.sizes("iecrl_xor2") == {**rules.sizes("iecrl_xor2"), "wn": 840, "lp": 180}
    assert r2.sizes("iecrl_nand2") == rules.sizes("iecrl_nand2")
    assert rules.sizes("iecrl_xor2")["wn"] == 420                       # the table is untouched
    assert r2.size_box("iecrl_xor2") == rules.size_box("iecrl_xor2")    # the box stays at X1


@pytest.mark.parametrize("cell,sizes,words", [
    ("iecrl_nosuch", {}, ["unknown cell", "iecrl_nosuch"]),
    ("cmos_inv", {"wn": 0.65}, ["cmos_inv", "no size box"]),
    ("tie", {}, ["tie", "no size box"]),
    ("tap", {}, ["tap", "no size box"]),
    ("fill2", {}, ["fill2", "no size box"]),
    ("iecrl_xor2", {"wx": 0.42}, ["unknown size key", "wx"]),
    ("iecrl_xor2", {"wn": 1.89}, ["wn", "above the maximum"]),
    ("iecrl_xor2", {"wp": 0.21}, ["wp", "below the minimum"]),
    ("iecrl_xor2", {"lp": 0.185}, ["lp", "off the"]),
    ("iecrl_xor2", {"ln": 0.16}, ["ln", "above the maximum"]),
    ("iecrl_xor2", {"wn": "wide"}, ["wn", "not a size"]),
])
def test_with_sizes_refuses(rules, cell, sizes, words):
    with pytest.raises(rulesmod.RuleError) as e:
        rules.with_sizes(cell, sizes)
    msg = str(e.value)
    assert "\n" not in msg and all(w in msg for w in words), msg


def test_folding_order():
    """A series chain in two fingers is the chain then its mirror, the inner node contacted
    twice; the fewest fingers come first and every way has equal fingers inside the limits."""
    topo = TOPOLOGIES["iecrl_nand2"]
    y = tuple(d for d in topo.devices if d.name.split("_")[0] == "NY")       # Y's chain, A then B
    orders = gen.strip_orders(y, gen._internal(topo), False, nf=2)
    cols = [" ".join(i[1] for i in o) for o in orders]
    assert "Y A Y_n1 B VGND B Y_n1 A Y" in cols and "VGND B Y_n1 A Y A Y_n1 B VGND" in cols
    r = rulesmod.load()
    ways = gen.fingers(r, 3360, "n")
    assert ways[0] == (2, 1680) and all(n * w == 3360 and r["difftap.2"] <= w <= 1680 for n, w in ways)
    assert gen.fingers(r, 840, "n")[0] == (1, 840)


def _bare_mcon(cv) -> float:
    """Area (nm^2) of mcon not over li1 (ct.4)."""
    import gdstk
    sq = lambda layer: [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in cv.rects if s.layer == layer]
    return sum(p.area() for p in gdstk.boolean(sq("mcon"), sq("li1"), "not"))


def test_a_clock_mcon_on_a_strap_ending_inside_its_node_gets_li1(rules):
    """iecrl_dff at wp 1.47: P1/P2's contact strap on PC ends inside the li1 node of PC's track, and
    the mcon dropped there once stood 55 nm off li1 (KLayout ct.4); the node's square is drawn."""
    r = rules.with_sizes("iecrl_dff", {"wn": 0.42, "wp": 1.47})
    cv = flow.draw(r, "iecrl_dff")
    y = r.track_y(r.tv("power_clocks.tracks")["PC"])
    assert any(s.layer == "li1" and s.net == "PC" and s.y0 < y < s.y1 for s in cv.rects)
    assert _bare_mcon(cv) == 0


def test_notches_of_one_net_are_filled_and_of_two_nets_refused(rules):
    """The second routing way closes a slot narrower than poly.2 between shapes of one net, and
    refuses to close one between two nets."""
    from serec.layout.router import PO, Grid, Router, notch_fills
    from serec.layout.canvas import Rect
    sp = rules["poly.2"]
    router = Router(Grid(rules, 8, 8 * rules.t("site.width"), rules.t("row_height")))
    router.add(Rect(PO, 1000, 1000, 1150, 2000, "A"))
    router.add(Rect(PO, 1000, 2000, 2000, 2150, "A"))
    router.add(Rect(PO, 1150 + sp - 80, 1000, 1150 + sp - 80 + 150, 2000, "A"))   # a U, its slot 80 nm short
    fills = notch_fills(router, PO, sp)
    assert fills and all(f.net == "A" for f in fills)
    assert sum((f.x1 - f.x0) * (f.y1 - f.y0) for f in fills) == (sp - 80) * 1000
    router.add(Rect(PO, 3000, 1000, 3150, 1900, "B"))
    router.add(Rect(PO, 3150 + sp - 80, 1000, 3300 + sp - 80, 1900, "C"))          # B and C too close
    assert notch_fills(router, PO, sp) is None


# -- serec draw --sizes ---------------------------------------------------------------------------

def serec(*args):
    return subprocess.run([sys.executable, "-m", "serec", *map(str, args)], capture_output=True, text=True)


def _sizes_file(tmp_path, data) -> Path:
    f = tmp_path / "sizes.yaml"
    f.write_text(yaml.safe_dump(data))
    return f


@pytest.mark.parametrize("cell,data,words", [
    ("iecrl_buf", {"wx": 0.84}, ["wx"]),
    ("iecrl_buf", "above", ["wn", "above"]),
    ("iecrl_buf", "below", ["wp", "below"]),
    ("iecrl_buf", "offstep", ["lp", "off the"]),
    ("iecrl_nosuch", {"wn": 0.84}, ["iecrl_nosuch"]),
    ("cmos_inv", {"wn": 0.65}, ["cmos_inv", "no size box"]),
    ("tap", {}, ["tap", "no size box"]),
    ("iecrl_buf", [0.84], ["not a mapping"]),
])
def test_draw_refuses_a_bad_sizes_file(tmp_path, rules, cell, data, words):
    if isinstance(data, str):
        box = rules.size_box("iecrl_buf")
        data = {"above": {"wn": round(box["wn"][1] + box["wn"][2], 6)},
                "below": {"wp": round(box["wp"][0] - box["wp"][2], 6)},
                "offstep": {"lp": round(box["lp"][0] + box["lp"][2] / 2, 6)}}[data]
    out = tmp_path / "out"
    p = serec("draw", cell, "--sizes", _sizes_file(tmp_path, data), "--out", out)
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert p.returncode == 1 and "Traceback" not in p.stderr, p.stderr
    assert len(lines) == 1 and lines[0].startswith("serec: ") and all(w in lines[0] for w in words), p.stderr
    assert not out.exists()


@pytest.mark.parametrize("end", [0, 1])
def test_draw_takes_sizes_just_inside_the_box(tmp_path, rules, end):
    """Every key at the end of its range: drawn, and the CDL view carries the sizes."""
    box = rules.size_box("iecrl_buf")
    sizes = {k: b[end] for k, b in box.items()}
    out = tmp_path / "out"
    p = serec("draw", "iecrl_buf", "--sizes", _sizes_file(tmp_path, sizes), "--out", out)
    assert p.returncode == 0, p.stderr
    cdl = (out / "iecrl_buf.cdl").read_text()
    assert f"nfet_01v8 w={sizes['wn']:g} l={sizes['ln']:g}" in cdl
    assert f"pfet_01v8 w={sizes['wp']:g} l={sizes['lp']:g}" in cdl
    for ext in ("gds", "mag", "lef"):
        assert (out / f"iecrl_buf.{ext}").stat().st_size > 0
