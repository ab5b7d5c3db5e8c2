"""The depth data's provenance (serec.sim.depth): the digest of a deck and of an extraction, the key
file a run leaves and the rule by which a measurement started again takes a run from its folder,
the provenance data() writes for every run, the merge of a load into data written before, the
provenance rebuilt for runs whose folders were not kept, the key files adopted for runs of code
that wrote none, stale(): the cells whose extraction no longer matches the data, the extractions
made again while they are not the data's file (fresh_extractions), and the record of the drawings
and extraction setup the data came from (serec.sim.depth_sources). No ngspice and no Magic: the
extractions are stand-in files with each cell's ports, and where a run must be made a stand-in
`ngspice` on PATH writes its log; but the last test, which draws every gate and flip-flop as the
measurement does and holds them and the extraction setup to lib/depth_sources.yaml."""
import os
import stat
from pathlib import Path

import pytest
import yaml

from serec.cells import TOPOLOGIES
from serec.rules import REPO
from serec.sim import bench, depth, depth_sources
from serec.views import depth as model

CORNERS = ("tt", "ss")


# ---- stand-in extractions -----------------------------------------------------------------------
def _ports(rules, cell: str) -> list[str]:
    topo = TOPOLOGIES[cell]
    b = bench.Bench.from_rules(rules)
    return [*bench.RAILS, *b.clocking, *(q for p in topo.true_inputs for q in (p, p + "B")),
            *(q for y in topo.logic for q in (y, y + "B"))]


def _extract(rules, work, cells, corners=CORNERS, tag="") -> dict:
    """(cell, corner) -> a stand-in R+C extraction where depth.pex_path puts it: the cell's ports
    and one resistor, `tag` in a comment (another tag: another content)."""
    out = {}
    for k in corners:
        for c in cells:
            p = depth.pex_path(work, c, k)
            p.parent.mkdir(parents=True, exist_ok=True)
            ports = _ports(rules, c)
            p.write_text(f"* stand-in {c} {k} {tag}\n.subckt {c} {' '.join(ports)}\nR0 {ports[0]} {ports[1]} 1\n.ends\n")
            out[(c, k)] = p
    return out


def _nets(ext: dict, corner: str, cells) -> dict:
    return {c: ext[(c, corner)] for c in cells}


def _bench(rules, load_ff=None):
    from dataclasses import replace
    b = bench.Bench.from_rules(rules)
    return b if load_ff is None else replace(b, load=load_ff * 1e-15)


NAND = ["iecrl_buf", "iecrl_nand2"]


def _nand_deck(rules, ext, n=6, mhz=20, corner="tt"):
    return depth.chain_deck(depth.stages(depth.chains()["iecrl_nand2.A"], n), _nets(ext, corner, NAND),
                            rules.corner(corner), mhz * 1e6, _bench(rules))


# ---- the deck's digest ----------------------------------------------------------------------------
def test_deck_digest_ignores_the_work_folder(rules, tmp_path):
    a = _extract(rules, tmp_path / "a", NAND, ("tt",))
    b = _extract(rules, tmp_path / "elsewhere" / "b", NAND, ("tt",))
    da, _ = _nand_deck(rules, a)
    db, _ = _nand_deck(rules, b)
    assert da != db and str(a[("iecrl_nand2", "tt")]) in da          # the texts name their own folders
    assert depth.deck_digest(da) == depth.deck_digest(db)
    assert len(depth.deck_digest(da)) == 16 and int(depth.deck_digest(da), 16) >= 0
    # a flip-flop window's deck the same
    fa = _extract(rules, tmp_path / "a", ["iecrl_dff"], ("tt",))
    fb = _extract(rules, tmp_path / "elsewhere" / "b", ["iecrl_dff"], ("tt",))
    decks = [depth.flop_deck("iecrl_dff", {**_nets(x, "tt", ["iecrl_dff"]), "iecrl_buf": y[("iecrl_buf", "tt")]},
                             rules.corner("tt"), 20e6, _bench(rules), 4)[0] for x, y in ((fa, a), (fb, b))]
    assert decks[0] != decks[1] and depth.deck_digest(decks[0]) == depth.deck_digest(decks[1])


def test_deck_digest_changes_with_the_deck(rules, tmp_path):
    a = _extract(rules, tmp_path, NAND, ("tt", "ss"))
    d = depth.deck_digest(_nand_deck(rules, a)[0])
    others = [_nand_deck(rules, a, n=7)[0], _nand_deck(rules, a, mhz=40)[0], _nand_deck(rules, a, corner="ss")[0],
              depth.chain_deck(depth.stages(depth.chains()["iecrl_nand2.A"], 6), _nets(a, "tt", NAND),
                               rules.corner("tt"), 20e6, _bench(rules, 20))[0]]
    got = [depth.deck_digest(x) for x in others]
    assert d not in got and len(set(got)) == len(got)


def test_deck_digest_changes_with_an_included_files_content(rules, tmp_path):
    a = _extract(rules, tmp_path, NAND, ("tt",))
    deck, _ = _nand_deck(rules, a)
    before = depth.deck_digest(deck)
    x = depth.extraction_digest(a[("iecrl_nand2", "tt")])
    a[("iecrl_nand2", "tt")].write_text(a[("iecrl_nand2", "tt")].read_text() + "* extracted again\n")
    assert _nand_deck(rules, a)[0] == deck                          # the same deck text
    assert depth.deck_digest(deck) != before
    assert depth.extraction_digest(a[("iecrl_nand2", "tt")]) != x
    # the digest of an extraction is sha256 of its bytes, 16 hex digits
    import hashlib
    p = a[("iecrl_buf", "tt")]
    assert depth.extraction_digest(p) == hashlib.sha256(p.read_bytes()).hexdigest()[:16]


def test_deck_digest_of_a_missing_include_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        depth.deck_digest(f"* d\n.include {tmp_path / 'none.spice'}\n.end\n")


# ---- the run's key file and the reuse rule ---------------------------------------------------------
LOG = "lv_s0_1 = 1.7e+00\nlv_s0b_1 = 1.0e-03\n"
READS = ["lv_s0_1", "lv_s0b_1"]


def _path(monkeypatch, tmp_path, ngspice: bool):
    """PATH holding nothing, or a stand-in ngspice that writes LOG to its -o file."""
    bin_ = tmp_path / ("bin_ng" if ngspice else "bin")
    bin_.mkdir(exist_ok=True)
    if ngspice:
        exe = bin_ / "ngspice"
        # `ngspice -b -o LOG DECK`: the log, by the shell's own printf (PATH holds nothing else)
        exe.write_text("#!/bin/sh\nprintf '" + LOG.replace("\n", "\\n") + "' > \"$3\"\n")
        exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(bin_))


def _folder(tmp_path, key: bool = True):
    """A run folder holding a finished run of a deck that includes one file: (folder, deck, the file)."""
    inc = tmp_path / "x" / "cell.pex.spice"
    inc.parent.mkdir(parents=True, exist_ok=True)
    inc.write_text(".subckt cell a b\nR0 a b 1\n.ends\n")
    deck = f"* d\n.include {inc}\n.end\n"
    work = tmp_path / "run"
    work.mkdir(exist_ok=True)
    (work / "chain.sp").write_text(deck)
    (work / "chain.log").write_text(LOG)
    if key:
        depth.write_key(work, "chain", deck, "abc1234")
    return work, deck, inc


def test_a_run_with_its_key_file_equal_is_taken(monkeypatch, tmp_path):
    work, deck, _ = _folder(tmp_path)
    _path(monkeypatch, tmp_path, ngspice=False)
    vals, _ = depth._run(deck, work, "chain", READS)
    assert vals == {"lv_s0_1": 1.7, "lv_s0b_1": 0.001}
    assert depth.read_key(work, "chain")["commit"] == "abc1234"     # the key kept


def test_a_run_without_a_key_file_is_run_again(monkeypatch, tmp_path):
    work, deck, _ = _folder(tmp_path, key=False)
    _path(monkeypatch, tmp_path, ngspice=False)
    with pytest.raises((RuntimeError, FileNotFoundError)):
        depth._run(deck, work, "chain", READS)


@pytest.mark.parametrize("damage", ["content", "garbled", "other_deck"])
def test_a_run_whose_key_does_not_match_is_run_again(monkeypatch, tmp_path, damage):
    """The same deck text, but its included file's content changed since the run (a cell extracted
    again), or a key file that does not parse, or one of another deck."""
    work, deck, inc = _folder(tmp_path)
    if damage == "content":
        inc.write_text(inc.read_text() + "* extracted again\n")
    elif damage == "garbled":
        (work / "chain.key").write_text("{not json")
    else:
        other = deck.replace("* d", "* e")
        depth.write_key(work, "chain", other, "abc1234")
    assert (work / "chain.sp").read_text() == deck
    _path(monkeypatch, tmp_path, ngspice=False)
    with pytest.raises((RuntimeError, FileNotFoundError)):
        depth._run(deck, work, "chain", READS)


def test_a_run_made_writes_its_key_and_is_then_taken_with_its_commit(monkeypatch, tmp_path):
    """A run made (stand-in ngspice) leaves a key file naming the commit it was given, the deck's
    digest and its included file's; taken again later (no ngspice), it keeps that commit."""
    work, deck, inc = _folder(tmp_path, key=False)
    _path(monkeypatch, tmp_path, ngspice=True)
    vals, _ = depth._run(deck, work, "chain", READS, commit="1111111")
    assert vals == {"lv_s0_1": 1.7, "lv_s0b_1": 0.001}
    key = depth.read_key(work, "chain")
    assert key == {"deck": depth.deck_digest(deck), "files": {str(inc): depth.file_digest(inc)},
                   "commit": "1111111", "how": "made"}
    _path(monkeypatch, tmp_path, ngspice=False)
    assert depth._run(deck, work, "chain", READS, commit="2222222")[0] == vals
    assert depth.read_key(work, "chain")["commit"] == "1111111"
    # a run made again (its include changed) drops the old key before it runs
    inc.write_text(inc.read_text() + "* again\n")
    with pytest.raises((RuntimeError, FileNotFoundError)):
        depth._run(deck, work, "chain", READS, commit="2222222")
    assert depth.read_key(work, "chain") is None


def test_measure_records_the_provenance_of_the_run_that_found_the_depth(monkeypatch, rules, tmp_path):
    """measure() on stand-in runs: a key file with a commit in the folder is what its 'prov' names
    (the run taken from the folder keeps its commit), with each cell's extraction digest."""
    ext = _extract(rules, tmp_path / "w", NAND, ("tt",))
    nets = _nets(ext, "tt", NAND)
    work = tmp_path / "run"
    b = _bench(rules)
    n = depth.first_length(20e6, b.load)
    deck, reads = depth.chain_deck(depth.stages(depth.chains()["iecrl_nand2.A"], n), nets, rules.corner("tt"), 20e6, b)
    work.mkdir()
    (work / "chain.sp").write_text(deck)
    # every gate right up to gate 3, gate 4 wrong in every cycle
    vals = {}
    for c in range(1, depth.CYCLES):
        for k, v in enumerate(depth.values(depth.stages(depth.chains()["iecrl_nand2.A"], n), c % 2)):
            hi, lo = (depth.node(k), depth.node(k) + "b") if v else (depth.node(k) + "b", depth.node(k))
            good = k < 4
            vals[f"lv_{hi}_{c}"], vals[f"lv_{lo}_{c}"] = (1.75, 0.001) if good else (0.5, 0.5)
    (work / "chain.log").write_text("".join(f"{k} = {v:e}\n" for k, v in vals.items()))
    assert set(reads) <= set(vals)
    depth.write_key(work, "chain", deck, "3333333")
    _path(monkeypatch, tmp_path, ngspice=False)
    res = depth.measure(depth.chains()["iecrl_nand2.A"], nets, rules.corner("tt"), 20e6, b, work)
    assert res["depth"] == 3
    assert res["prov"] == {"deck": depth.deck_digest(deck), "commit": "3333333", "how": "made", "length": n,
                           "x": {c: depth.file_digest(p) for c, p in nets.items()}}


# ---- data(): provenance of every run, and the merge ----------------------------------------------------
def _prov(name, k, n, digests, commit="aaaaaaa", how="made"):
    return {"deck": f"{abs(hash((name, k, n, commit))) % 16 ** 16:016x}", "commit": commit, "how": how, "length": n,
            "x": {c: digests[(c, k)] for c in depth._run_cells(name)}}


def _chain_res(d, n, prov, shift=0.0, head_wrong=False):
    if head_wrong:
        return {"depth": None, "head_wrong": True, "length": n, "prov": prov,
                "stages": [{"ok": False, "worst_high": 1.1, "worst_low": 0.1, "arrival": None}]}
    st = [{"ok": True, "worst_high": 1.75 - 0.001 * k, "worst_low": 0.001 * k, "arrival": (10 + 0.7 * k + shift) * 1e-9}
          for k in range(d + 1)]
    st.append({"ok": False, "worst_high": 0.9, "worst_low": 0.2, "arrival": (10.5 + 0.7 * d + shift) * 1e-9})
    return {"depth": d, "stages": st, "length": n, "prov": prov}


def _digests(tag="v1", cells=None):
    cells = cells or [*depth.gates(), *depth.FLOPS]
    return {(c, k): f"{abs(hash((c, k, tag))) % 16 ** 16:016x}" for c in cells for k in CORNERS}


def _results(rules, loads, digests, commit="aaaaaaa", names=None, shift=0.0):
    """Stand-in run_all() results: every chain of `names` (default all) at both corners, every
    frequency and each load; a depth that falls with frequency and load; the head wrong at 100 MHz
    and 40 fF."""
    out = {}
    for name in names or depth.chains():
        for k in CORNERS:
            for i, f in enumerate(rules.char("freqs_mhz")):
                for ld in loads:
                    n = depth.first_length(f * 1e6, ld * 1e-15)
                    hw = f == 100 and ld == 40
                    d = max(0, 12 - 2 * i - ld // 10)
                    out[(name, k, f, ld)] = _chain_res(d, n, _prov(name, k, n, digests, commit), shift, hw)
    return out


def _flops(rules, digests, commit="aaaaaaa", shift=0.0):
    out = {}
    for fl in depth.FLOPS:
        for k in CORNERS:
            for f in rules.char("freqs_mhz"):
                st = [{"ok": True, "worst_high": 1.7, "worst_low": 0.0, "arrival": (5 + k_ + shift) * 1e-9}
                      for k_ in range(3)] + [{"ok": False, "worst_high": 0.5, "worst_low": 0.3, "arrival": None}]
                out[(fl, k, f)] = {"stage": None, "buffer_wrong": 3, "stages": st, "length": 10,
                                   "prov": _prov(fl, k, 10, digests, commit)}
    return out


# the merge tests' chains: a gate of one input, two of two, the mixed chain (every chain: the
# provenance and size tests)
SOME = ["iecrl_buf.A", "iecrl_nand2.A", "iecrl_nand2.B", "iecrl_xor2.A", "iecrl_xor2.B", "mixed"]
SOME_CELLS = sorted(set().union(*(depth._run_cells(n) for n in SOME + list(depth.FLOPS))))


def _load(text):
    return yaml.load(text, Loader=getattr(yaml, "CSafeLoader", yaml.SafeLoader))


def test_data_writes_the_provenance_of_every_run(rules, tmp_path):
    dg = _digests()
    so = rules.signoff("load_ff")
    res = _results(rules, [so, 40], dg)
    fl = _flops(rules, dg)
    text = depth.data(rules, res, fl)
    doc = _load(text)
    assert "commit" not in doc
    want = {k for k in res if "." in k[0] or k[3] == so} | set(fl)
    got = depth.provenance(doc)
    assert set(got) == want
    for key in want:
        p = (res.get(key) or fl.get(key))["prov"]
        assert got[key] == p, key
        assert doc["runs"][depth.run_name(key)]["commit"] == "aaaaaaa"
    assert doc["extractions"] == {k: {c: dg[(c, k)] for c in sorted({c for c, kk in dg if kk == k})} for k in CORNERS}
    assert not any("x" in v for v in doc["runs"].values())          # every run on the data's extractions
    # the view's loader takes it; the header names the digests and how each run's provenance came
    (tmp_path / "depth.yaml").write_text(text)
    assert model.load_data(rules, tmp_path / "depth.yaml")["signoff_load_ff"] == so
    for word in ("extractions.<corner>.<cell>", "deck_digest", "rebuilt", "adopted"):
        assert word in text.split("\narrival_pct:")[0], word


def test_data_refuses_a_run_without_provenance(rules):
    dg = _digests()
    res = _results(rules, [rules.signoff("load_ff")], dg, names=["iecrl_buf.A"])
    del res[next(iter(res))]["prov"]
    with pytest.raises(RuntimeError, match="no provenance"):
        depth.data(rules, res, {})


def test_data_of_every_load_stays_small(rules):
    """Every chain and flip-flop window at every load of char.loads_ff (one more than measured
    today): well under 600 kB."""
    dg = _digests()
    text = depth.data(rules, _results(rules, rules.char("loads_ff"), dg), _flops(rules, dg))
    assert len(text.encode()) < 520_000, len(text.encode())


@pytest.mark.parametrize("extraction", ["same", "changed"])
def test_a_load_merged_in_keeps_the_others(rules, extraction):
    """5 fF merged into data of 10 and 40 fF: every 10 and 40 fF figure and its provenance as
    before, the flip-flop windows kept (5 fF is not the sign-off load), the 5 fF runs added. With
    iecrl_nand2's extraction changed for the new runs: the data's extractions are the new ones, and
    every kept run through iecrl_nand2 names its old digest as its own."""
    so = rules.signoff("load_ff")
    old_dg = _digests("v1")
    new_dg = dict(old_dg)
    if extraction == "changed":
        new_dg.update({("iecrl_nand2", k): "0123456789abcdef" for k in CORNERS})
    before = _load(depth.data(rules, _results(rules, [so, 40], old_dg, "f2fb41f", SOME), _flops(rules, old_dg, "f2fb41f")))
    res5 = _results(rules, [5], new_dg, "be44ace", SOME, shift=0.25)
    after = _load(depth.data(rules, res5, {}, prior=before))
    old, new = depth.entries_of(before), depth.entries_of(after)
    assert set(new) == set(old) | {k for k in res5 if "." in k[0]}
    for key, e in old.items():
        assert new[key] == e, key                      # figures and provenance kept
    for key in res5:
        if "." in key[0]:
            assert new[key]["prov"] == res5[key]["prov"]
            assert new[key]["prov"]["commit"] == "be44ace"
    assert after["extractions"]["tt"]["iecrl_nand2"] == new_dg[("iecrl_nand2", "tt")]
    own = {n for n, v in after["runs"].items() if "x" in v}
    if extraction == "same":
        assert not own
    else:
        assert own == {depth.run_name(k) for k in old if "iecrl_nand2" in depth._run_cells(k[0])}
    # the cells' depths and the flip-flop windows untouched, the 5 fF column filled
    assert after["cells"]["iecrl_nand2"]["tt"]["depth"] == before["cells"]["iecrl_nand2"]["tt"]["depth"]
    for fl in depth.FLOPS:
        assert after["cells"][fl] == before["cells"][fl]
    j5 = after["loads_ff"].index(5)
    assert all(row[j5] is not None for row in after["cells"]["iecrl_xor2"]["ss"]["pins"]["B"]["depth"])
    assert all(row[j5] is None for row in before["cells"]["iecrl_xor2"]["ss"]["pins"]["B"]["depth"])


def test_the_signoff_load_merged_in_again_keeps_the_others(rules):
    """The other order: data of 5 and 40 fF (40 from the first measurement, 5 merged in), then the
    sign-off load measured again on another extraction and merged in: 5 and 40 fF kept as they were,
    10 fF and the flip-flop windows (run with it) replaced, the cells' depths the new 10 fF ones."""
    so = rules.signoff("load_ff")
    dg1, dg2 = _digests("v1"), _digests("v2")
    first = _load(depth.data(rules, _results(rules, [so, 40], dg1, "f2fb41f", SOME), _flops(rules, dg1, "f2fb41f")))
    second = _load(depth.data(rules, _results(rules, [5], dg1, "be44ace", SOME), {}, prior=first))
    res10 = _results(rules, [so], dg2, "ccccccc", SOME, shift=0.5)
    fl10 = _flops(rules, dg2, "ccccccc", shift=0.5)
    third = _load(depth.data(rules, res10, fl10, prior=second))
    a, c = depth.entries_of(second), depth.entries_of(third)
    for key, e in a.items():
        if len(key) == 4 and key[3] != so:
            assert c[key] == e, key
        else:
            assert c[key]["prov"]["commit"] == "ccccccc" and c[key] != e, key
    assert third["extractions"] == {k: {c_: dg2[(c_, k)] for c_ in SOME_CELLS} for k in CORNERS}
    kept = [n for n, v in third["runs"].items() if v["commit"] != "ccccccc"]
    assert kept and all(set(third["runs"][n]["x"]) == set(third["run_cells"][n.split("|")[0]]) for n in kept)
    assert model.commits(third)[0] == "ccccccc" and set(model.commits(third)) == {"ccccccc", "be44ace", "f2fb41f"}


def test_data_read_back_is_written_the_same(rules):
    """render(entries_of(data)) is the data: a merge writes what it kept as it was."""
    dg = _digests()
    text = depth.data(rules, _results(rules, [5, rules.signoff("load_ff")], dg, names=SOME), _flops(rules, dg))
    assert depth.render(rules, depth.entries_of(_load(text)), _load(text)["extractions"]) == text


def test_the_committed_data_read_back_is_written_the_same(rules):
    """lib/depth.yaml (figures without provenance) read back and written again: the same text from
    arrival_pct on, up to the provenance keys added at the end."""
    from serec.rules import REPO
    text = (REPO / "lib" / "depth.yaml").read_text()
    doc = _load(text)
    out = depth.render(rules, depth.entries_of(doc), doc.get("extractions"))
    body = out[out.index("\narrival_pct:"):]
    if "runs" not in doc:
        body = body[:body.index("\nextractions:")] + "\n"
    assert body == text[text.index("\narrival_pct:"):]


def test_measure_merge_runs_only_the_loads_given(monkeypatch, rules, tmp_path):
    """`python3 -m serec.depth measure --loads 5 --merge`: run_all at 5 fF alone, no flip-flop
    window run, the file's other loads and windows kept; without --merge the sign-off load is
    required."""
    import serec.depth as cli
    so = rules.signoff("load_ff")
    dg = _digests()
    path = tmp_path / "depth.yaml"
    path.write_text(depth.data(rules, _results(rules, [so], dg, "f2fb41f", SOME), _flops(rules, dg, "f2fb41f")))
    calls = []
    monkeypatch.setattr(cli, "run_all", lambda r, work, loads_ff, jobs: calls.append(("chains", loads_ff))
                        or _results(rules, loads_ff, dg, "be44ace", SOME))
    monkeypatch.setattr(cli, "run_flops", lambda r, work, jobs: calls.append(("flops",)) or _flops(rules, dg, "be44ace"))
    before = _load(path.read_text())
    assert cli.main(["measure", "--loads", "5", "--merge", "--data", str(path), "--work", str(tmp_path / "w")]) == 0
    assert calls == [("chains", [5])]
    after = _load(path.read_text())
    at5 = lambda n: n.count("|") == 3 and n.endswith("|5")          # noqa: E731  (a flip-flop's "|5" is 5 MHz)
    assert {n: v for n, v in after["runs"].items() if not at5(n)} == before["runs"]
    assert {v["commit"] for n, v in after["runs"].items() if at5(n)} == {"be44ace"}
    assert model.load_data(rules, path)["cells"]["iecrl_dff"] == before["cells"]["iecrl_dff"]
    # --flops runs the windows again
    calls.clear()
    assert cli.main(["measure", "--loads", "5", "--merge", "--flops", "--data", str(path), "--work", str(tmp_path / "w")]) == 0
    assert calls == [("chains", [5]), ("flops",)]
    assert _load(path.read_text())["runs"]["iecrl_dff|tt|20"]["commit"] == "be44ace"
    with pytest.raises(SystemExit, match="sign-off load"):
        cli.main(["measure", "--loads", "5", "--data", str(path), "--work", str(tmp_path / "w")])


# ---- provenance rebuilt, key files adopted ---------------------------------------------------------
def test_lengths_of_a_run_from_its_depth():
    """first_length 10: depth 4 (gate 5 wrong) -> 10; depth 12 -> 20; depth 9 (gate 10, the last of
    10) -> 10 or 20; the head wrong -> 10."""
    assert depth.lengths(10, 4, False) == [10]
    assert depth.lengths(10, 12, False) == [20]
    assert depth.lengths(10, 9, False) == [10, 20]
    assert depth.lengths(10, 19, False) == [20, 40]
    assert depth.lengths(10, None, True) == [10]
    assert depth.lengths(6, 0, False) == [6]


def test_provenance_rebuilt_for_runs_without_it(rules, tmp_path):
    """Data without provenance (as lib/depth.yaml before it), rebuilt from stand-in extractions:
    every run gets the commit named for its load (the flip-flop windows theirs), the extraction
    digests of the files, and the digest of the deck chain_deck() builds at the length lengths()
    gives (two where the first wrong gate is the last of a length); a window no deck. A load
    without a commit named is an error."""
    so = rules.signoff("load_ff")
    names = ["iecrl_buf.A", "iecrl_nand2.A", "iecrl_nand2.B", "mixed"]
    cells = sorted(set().union(*(depth._run_cells(n) for n in names)) | {"iecrl_dff", "iecrl_dffpc"})
    ext = _extract(rules, tmp_path / "w", cells)
    dg = {(c, k): depth.file_digest(p) for (c, k), p in ext.items()}
    res = _results(rules, [so, 40], dg, names=names)
    res[("iecrl_nand2.A", "tt", 20, so)] = _chain_res(9, 10, res[("iecrl_nand2.A", "tt", 20, so)]["prov"])
    doc = _load(depth.data(rules, res, _flops(rules, dg)))
    for k in ("extractions", "run_cells", "runs"):
        del doc[k]
    with pytest.raises(ValueError, match="40 fF"):
        depth.rebuild(rules, doc, tmp_path / "w", {so: "f2fb41f", "flops": "f2fb41f"})
    out = _load(depth.rebuild(rules, doc, tmp_path / "w", {so: "f2fb41f", 40: "839a07c", "flops": "f2fb41f"}))
    got = depth.provenance(out)
    assert set(got) == set(depth.entries_of(doc))
    for key, p in got.items():
        assert p["how"] == "rebuilt" and p["x"] == {c: dg[(c, key[1])] for c in depth._run_cells(key[0])}
        if len(key) == 3:
            assert p["commit"] == "f2fb41f" and p["deck"] is None and p["length"] is None
            continue
        name, k, f, ld = key
        assert p["commit"] == ("f2fb41f" if ld == so else "839a07c")
        e = depth.entries_of(doc)[key]
        ns = depth.lengths(depth.first_length(f * 1e6, ld * 1e-15), e["depth"], e["head_wrong"])
        decks = [depth.deck_digest(depth.chain_deck(depth.stages(depth.chains()[name], n),
                                                    _nets(ext, k, depth._run_cells(name)), rules.corner(k), f * 1e6,
                                                    _bench(rules, ld))[0]) for n in ns]
        assert (p["deck"], p["length"]) == ((decks[0], ns[0]) if len(ns) == 1 else (decks, ns)), key
    assert got[("iecrl_nand2.A", "tt", 20, so)]["length"] == [10, 20]
    assert out["cells"] == doc["cells"] and out["mixed"] == doc["mixed"]


def _log_of(chain, reads):
    return "".join(f"{n} = 1.000000e+00\n" for n in reads)


def test_adopt_keys_a_run_only_where_its_deck_is_this_codes(monkeypatch, rules, tmp_path):
    """adopt(): a run folder without a key file whose chain.sp is the deck this code builds and
    whose log is whole gets a key file (how 'adopted', the commit named) and is then taken by
    _run; one whose deck differs or whose log is cut off is refused and left without a key."""
    work = tmp_path / "w"
    ext = _extract(rules, work, ["iecrl_buf", "iecrl_nand2"], ("tt",))
    b = _bench(rules, 5)
    folders = {}
    for name, flaw in (("iecrl_buf.A", None), ("iecrl_nand2.A", "deck"), ("iecrl_nand2.B", "log")):
        n = depth.first_length(20e6, b.load)
        chain = depth.stages(depth.chains()[name], n)
        deck, reads = depth.chain_deck(chain, _nets(ext, "tt", depth._run_cells(name)), rules.corner("tt"), 20e6, b)
        f = depth.run_folder(work, name, "tt", 20, 5)
        f.mkdir(parents=True)
        (f / "chain.sp").write_text(deck.replace(".end\n", "* other\n.end\n") if flaw == "deck" else deck)
        (f / "chain.log").write_text(_log_of(chain, reads[:-1] if flaw == "log" else reads))
        folders[name] = (f, deck, reads)
    got = depth.adopt(rules, work, [5], "be44ace", corners=("tt",), freqs_mhz=[20],
                      names=["iecrl_buf.A", "iecrl_nand2.A", "iecrl_nand2.B", "iecrl_xor2.A"])
    assert got["adopted"] == ["iecrl_buf.A|tt|20|5"]
    assert [n for n, _ in got["refused"]] == ["iecrl_nand2.A|tt|20|5", "iecrl_nand2.B|tt|20|5"]
    assert got["absent"] == ["iecrl_xor2.A|tt|20|5"]
    f, deck, reads = folders["iecrl_buf.A"]
    key = depth.read_key(f, "chain")
    assert (key["how"], key["commit"], key["deck"]) == ("adopted", "be44ace", depth.deck_digest(deck))
    assert depth.read_key(folders["iecrl_nand2.A"][0], "chain") is None
    assert depth.read_key(folders["iecrl_nand2.B"][0], "chain") is None
    _path(monkeypatch, tmp_path, ngspice=False)
    assert set(depth._run(deck, f, "chain", reads)[0]) == set(reads)
    # adopted once: a second pass finds the key file there
    assert depth.adopt(rules, work, [5], "be44ace", corners=("tt",), freqs_mhz=[20], names=["iecrl_buf.A"])["keyed"] \
        == ["iecrl_buf.A|tt|20|5"]


# ---- stale(): the data against the extractions now ---------------------------------------------------
@pytest.fixture(scope="module")
def planted_data(rules, tmp_path_factory):
    """Data of every chain and flip-flop window on stand-in extractions of every cell the
    measurement covers, at both corners (the stand-ins' content does not name their folder)."""
    cells = [*depth.gates(), *depth.FLOPS]
    ext = _extract(rules, tmp_path_factory.mktemp("planted"), cells)
    dg = {(c, k): depth.file_digest(p) for (c, k), p in ext.items()}
    return depth.data(rules, _results(rules, [rules.signoff("load_ff")], dg), _flops(rules, dg)), dg


@pytest.fixture
def planted(rules, tmp_path, planted_data):
    """planted_data's data (a copy to change) and the stand-ins again in a folder of the test's own."""
    text, dg = planted_data
    cells = [*depth.gates(), *depth.FLOPS]
    ext = _extract(rules, tmp_path / "w", cells)
    assert {(c, k): depth.file_digest(p) for (c, k), p in ext.items()} == dg
    return _load(text), {k: {c: ext[(c, k)] for c in cells} for k in CORNERS}, dg


def test_stale_none_where_every_extraction_matches(planted):
    doc, nets, _ = planted
    assert len(doc["extractions"]["tt"]) == len(depth.gates()) + len(depth.FLOPS) > 20
    assert depth.stale(doc, nets) == []


def test_stale_names_exactly_the_cell_that_changed(planted):
    doc, nets, dg = planted
    p = nets["ss"]["iecrl_mux2_2_hvt"]
    p.write_text(p.read_text() + "* extracted again\n")
    assert depth.stale(doc, nets) == [("iecrl_mux2_2_hvt", "ss", dg[("iecrl_mux2_2_hvt", "ss")], depth.file_digest(p))]


def test_stale_names_a_cell_missing_from_the_data(planted):
    doc, nets, dg = planted
    del doc["extractions"]["tt"]["iecrl_or2_ll"]
    for v in doc["runs"].values():
        v.pop("x", None)
    assert depth.stale(doc, nets) == [("iecrl_or2_ll", "tt", None, dg[("iecrl_or2_ll", "tt")])]


def test_stale_names_a_cell_whose_extraction_is_not_given(planted):
    doc, nets, dg = planted
    del nets["tt"]["iecrl_dffpc"]
    assert depth.stale(doc, nets) == [("iecrl_dffpc", "tt", dg[("iecrl_dffpc", "tt")], None)]
    assert depth.stale(doc, {}) and all(now is None for *_, now in depth.stale(doc, {}))


def test_stale_names_a_run_on_another_extraction(planted):
    """One run whose own extraction digest of iecrl_xor2 differs from the data's: reported beside
    the data's own digest, which matches."""
    doc, nets, dg = planted
    name = next(n for n in doc["runs"] if n.startswith("iecrl_xor2.A|tt|"))
    doc["runs"][name]["x"] = {"iecrl_xor2": "fedcba9876543210"}
    assert depth.stale(doc, nets) == [("iecrl_xor2", "tt", "fedcba9876543210", dg[("iecrl_xor2", "tt")])]


LATE = "SEREC_TEST_LATE"      # this file's stand-in extraction: "cell:corner:attempt" (below)


def _standin_attempt(args):
    """A stand-in for depth.fresh_extractions' extraction (runs in its pool): the planted data's file
    (the stand-in of tag ""), but for the cell and corner $SEREC_TEST_LATE names, whose attempts
    before the one it names (0: the first) are another file, as Magic's last digit can be."""
    from serec.rules import load
    table, cell, corner, folder = args
    late_cell, late_corner, late = (os.environ.get(LATE) or "::0").split(":")
    i = int(Path(folder).parent.name.removeprefix("attempt"))
    tag = "jitter" if (cell, corner) == (late_cell, late_corner) and i < int(late) else ""
    return _extract(load(), Path(folder), [cell], [corner], tag)[(cell, corner)]


@pytest.mark.parametrize("late", [depth.ATTEMPTS - 1, depth.ATTEMPTS], ids=["last-attempt", "past-the-attempts"])
def test_fresh_extractions_attempts(planted, tmp_path, monkeypatch, late):
    """The data's file at the last attempt (index ATTEMPTS - 1) matches; one attempt later, that
    cell and corner alone is stale, named with the file its attempts gave; every other cell took one
    attempt."""
    doc, _, dg = planted
    monkeypatch.setenv(LATE, f"iecrl_xor2:ss:{late}")
    got = depth.fresh_extractions(doc, tmp_path / "f", extract=_standin_attempt, jobs=4)
    tries = {(c, k): len(fs) for k, cv in got.items() for c, fs in cv.items()}
    assert tries.pop(("iecrl_xor2", "ss")) == depth.ATTEMPTS
    assert set(tries.values()) == {1} and len(tries) == 2 * (len(depth.gates()) + len(depth.FLOPS)) - 1
    bad = depth.stale(doc, got)
    if late < depth.ATTEMPTS:
        assert bad == []
    else:
        jitter = depth.file_digest(got["ss"]["iecrl_xor2"][0])
        assert jitter != dg[("iecrl_xor2", "ss")]
        assert bad == [("iecrl_xor2", "ss", dg[("iecrl_xor2", "ss")], jitter)]


def test_fresh_extractions_of_a_cell_the_data_lacks_take_one_attempt(planted, tmp_path):
    doc, _, dg = planted
    del doc["extractions"]["tt"]["iecrl_or2_ll"]
    for v in doc["runs"].values():
        v.pop("x", None)
    got = depth.fresh_extractions(doc, tmp_path / "f", extract=_standin_attempt, jobs=4)
    assert len(got["tt"]["iecrl_or2_ll"]) == 1
    assert depth.stale(doc, got) == [("iecrl_or2_ll", "tt", None, dg[("iecrl_or2_ll", "tt")])]


# ---- the drawings and extraction setup the data came from (serec.sim.depth_sources) ---------
def _sources(doc, cells=None):
    """A sources record for planted data, and a now() that matches it."""
    cells_, corners = depth.judged(doc)
    got = {"drawings": {c: f"d{i:015d}" for i, c in enumerate(cells_)},
           "setup": {k: f"s{i:015d}" for i, k in enumerate(corners)}}
    return yaml.safe_load(depth_sources.text(doc, got)), got


def test_sources_match_where_nothing_changed(planted):
    doc, _, _ = planted
    src, got = _sources(doc)
    assert len(src["drawings"]) == len(depth.gates()) + len(depth.FLOPS) and list(src["setup"]) == list(CORNERS)
    assert depth_sources.stale_sources(doc, src, got) == []


@pytest.mark.parametrize("what", ["drawing", "setup", "data", "record"])
def test_sources_name_the_one_thing_that_changed(planted, what):
    """One cell's drawing, one corner's setup, one of the data's extraction digests, or one cell
    the record lacks: that line alone."""
    doc, _, dg = planted
    src, got = _sources(doc)
    if what == "drawing":
        got["drawings"]["iecrl_mux2_2_hvt"] = "f" * 16
        want = "iecrl_mux2_2_hvt: drawn as"
    elif what == "setup":
        got["setup"]["ss"] = "f" * 16
        want = "ss: extraction setup"
    elif what == "data":
        doc["extractions"]["tt"]["iecrl_or2_ll"] = "f" * 16
        want = "iecrl_or2_ll tt: the data's extraction digests"
    else:
        del src["drawings"]["iecrl_dffpc"]
        want = "iecrl_dffpc: drawn as"
    bad = depth_sources.stale_sources(doc, src, got)
    assert len(bad) == 1 and bad[0].startswith(want), bad


@pytest.mark.parametrize("garble", ["missing", "not yaml", "no setup"])
def test_sources_file_that_cannot_be_read_is_refused(tmp_path, garble):
    f = tmp_path / "depth_sources.yaml"
    if garble == "not yaml":
        f.write_text("drawings: [\n")
    elif garble == "no setup":
        f.write_text("drawings: {a: b}\nextractions: {}\n")
    with pytest.raises(ValueError, match=str(f)):
        depth_sources.load(f)


def test_drawing_digest_follows_the_shapes_not_the_file(rules, tmp_path):
    """The same drawing written twice (gdstk writes the time into the file) has one digest; one
    shape moved by one grid step has another."""
    import gdstk
    from serec.signoff import flow
    cv = flow.draw(rules, "iecrl_buf")
    a = flow.drawn(cv, tmp_path / "a").gds
    b = flow.drawn(cv, tmp_path / "b").gds
    assert depth_sources.drawing_digest(a) == depth_sources.drawing_digest(b)
    lib = gdstk.read_gds(str(b))
    poly = lib.cells[0].polygons[0]
    poly.translate(0.005, 0)
    lib.write_gds(str(b))
    assert depth_sources.drawing_digest(a) != depth_sources.drawing_digest(b)


def test_every_cells_drawing_and_setup_are_the_ones_the_data_came_from(rules, tmp_path):
    """Every gate and flip-flop drawn now (each in a process of its own, as the measurement draws)
    and the extraction setup of each corner, against lib/depth_sources.yaml, whose extraction
    digests must be the data's: a cell drawn otherwise since the chains were measured, an
    extraction setup changed, or chains measured again without the record written again, fails
    here (serec/sim/depth_sources.py says why the extraction's own digest is not what is held)."""
    dep = model.load_data(rules)
    src = depth_sources.load(REPO / "lib" / depth_sources.SOURCES)
    cells, corners = depth.judged(dep)
    bad = depth_sources.stale_sources(dep, src, depth_sources.now(rules, cells, corners, tmp_path))
    assert bad == [], f"{len(bad)} differ from lib/depth_sources.yaml: {bad[:6]}"
