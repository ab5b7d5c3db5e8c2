# Shortfalls: figures of ../shared/SPEC.md not yet met

One row per unmet figure. A row leaves only in the commit that makes its figure pass in CI.
No release is cut while a row remains.

| # | Figure of the spec | State |
|---|---|---|
| 15 | Phase 2: four-phase ECRL pipelines | absent (the template has two clock tracks a row; README says how four phases fit) |
| 16 | Phase 2: a power-clock-aware placement pass | absent (demo3ff places with OpenROAD's own placer; every row carries PC and PC2) |
| 17 | Size boxes of at least 0.42 um to 4x the X1 default (the sizing loop's boxes): iecrl_xor2's P1/P2 W; and so iecrl_xor2_4, the X4 drive of `serec draw iecrl_xor2 --drive 4` | its box ends at wp 1.26 um (3x): at wn 1.68 with wp 1.47 or 1.68 no folding routes within the tap spacing; wn up to 1.47 with wp 1.47/1.68 drew but is not in the box (sizing.cell_max). Measured again on the drive rule with the driven bench (`bash bench/drive_sizes.sh iecrl_xor2`, reports/drives/iecrl_xor2_x4_iterates.csv): at 40 fF, P1/P2 at the minimum L, wn 0.42 and 0.63 under wp 1.26 read wrong from an X1 iecrl_buf on the same ramp (0.05 V at tt, 0.14 V at ss where 1.6 V was due), and the fastest point that works, wn 1.05 wp 1.26, lags 198.0 / 234.5 ps (tt / ss) against X1's 170.0 / 213.3 ps at 10 fF: the table has no iecrl_xor2_4 and drawing it is refused |
| 18 | Drives of every I-ECRL cell: iecrl_dff_2 and iecrl_dff_4 (`serec draw iecrl_dff --drive 2/4`) | not in the table, drawing them is refused. Measured again on the drive rule with the driven bench (`bash bench/drive_sizes.sh iecrl_dff`, reports/drives/iecrl_dff_x{2,4}_iterates.csv): with P1/P2 at the minimum L, at 20 fF every P1/P2 wider than 0.42 um loses the flip-flop's stored level at ss (0.662 to 0.671 V against stored_min 0.69 V, on both benches) and at 0.42 um it lags 300 to 350 / 368 to 440 ps (tt / ss); at 40 fF the points with wp 1.68 (145 to 156 / 171 to 186 ps) hold 0.686 to 0.689 V at ss and the fastest that works (wn 2.1, wp 1.26) lags 192.3 / 227.2 ps. X1 lags 173.5 / 217.0 ps at 10 fF: the drive rule finds no size. (Outside the rule's minimum L, wn 1.26 wp 1.26 at lp 0.2 works at 20 fF and lags 162.4 / 197.9 ps.) |
| 21 | The sizing loop improves the cost over its starting point on iecrl_xor2 (SPEC, Figures; Sizing: a feasible point works after other gates) | not met since the driven bench is in the loop's feasibility: `serec size iecrl_xor2 --corners tt,ss --freq 20e6 --cost energy,delay,area,access` at 45cd8e0 stops after 13 iterates with the start on the front; every wider latch over X1's pull-downs at lp 0.15 reads wrong from an X1 iecrl_buf on the same ramp (iterates 2 and 5: Y 0.33 V at tt and 0.27 V at ss where 1.6 V was due), and the one that works, wn 0.42 wp 0.63 lp 0.16, lags 117.6 / 141.1 ps against 170.0 / 213.3 ps but takes 14.284 fJ at tt against the start's worst 14.27 fJ (README, Sizing). Listed miss below |
| 22 | The timing views are the library's contract: OpenSTA never passes a block the extracted simulation gets wrong (SPEC, Depth and CI: STA's verdict agrees with the simulation's) | not met for a direct read of iecrl_dff's Q: a gate reading it in series with a rail from a gate on the same ramp reads wrong (3 of 18 reads at tt, 4 at ss; the high rail at 0.068 / 0.059 V) while STA meets it (setup +9.14 / +8.31 ns, hold +2.69 / +2.58 ns), because the Liberty has Q arrive before the ramp and never leave, while the flip-flop's first stage rewrites it as PC rises (`python3 -m serec.sim.flopread reports/flopread.md`). The library's flip-flop read on PC, iecrl_dffpc, reads right in every case with STA agreeing, and every block of blocks/ reads iecrl_dff's Q through a buffer. `serec block`'s design check refuses a netlist that reads iecrl_dff's Q or QB other than by an iecrl_buf (serec.block.design.check_flop_reads, tests/test_03f_flop_reads.py), so no block reaches STA with that read; the timing views themselves still do not make STA fail it (the flip-flop read bench's series case). Listed misses below |
| 23 | Size boxes for every I-ECRL cell (the sizing loop's boxes; `serec size CELL`, `serec draw CELL --sizes`) | iecrl_dffpc has none: the rule table's sizing.cells leaves it out, so `serec size iecrl_dffpc` and `serec draw iecrl_dffpc --sizes` are refused and tests/test_17_sizes.py draws none of its points. Measured (the generator at the box's points, drawn from a copy of the table with iecrl_dffpc in sizing.cells): at wp 0.42 and 1.68 um, no folding of pull-downs of wn 1.68, 2.1, 2.52, 2.94 or 3.36 um routes within the tap spacing ("no candidate routed"); wn 0.84 with wp 1.68 and lp 0.50 draws (23 sites). Listed miss below |
| 24 | Depth: the library states the depth of a chain on one ramp (Liberty header, datasheet) and its timing views make OpenSTA fail every chain deeper than the extracted simulation allows, never one it allows; a chain it allows that STA fails is pessimism, a listed miss counted by cause (SPEC, Figures: Depth) | half met. Met: lib/depth.yaml (chains from the R+C extractions at 5, 10, 20 and 40 fF on every rail, each run's deck and extraction digests and commit) gives the depth in the Liberty header and every datasheet; STA fails every one of the 636 chains one gate past its depth, at tt and ss, with SPEC's derate and without it (`python3 -m serec.depth report reports/depth.md`); a block sets pc_freq_mhz in its config.yaml. Not met: STA also fails chains the simulation reads right (listed misses below): at their depth 73 of 318 at tt (26 meet without the clock uncertainty, 45 fail on a path from a gate's own clock arc, the hvt and long-L variants at 5 and 10 MHz, whose output with its inputs set in the valley comes later than where the chain brings it; 2 other: the mixed chain at 10 and 60 MHz, whose gates drive a reader of another kind, heavier than their own chain's next pin, so their arcs take part of the late term) and 262 of 318 at ss (184 meet without SPEC's late derate of 1.05, which acts on clock arcs of up to 55 ns at 5 MHz, mostly the ramp's own time; 29 on a gate's own clock arc; 49 other, by 0.01 to 7.6 ns: 36 at 100 MHz, where the chains are 0 to 2 gates deep and the input iecrl_buf's clock arc starts the worst path, 7 at 40, 4 at 20 and one each at 10 and 5 MHz, mostly the X2/X4 mux2 and the mixed chain, whose first gates' pins are heavier than the next pin of the input buffer's own chain); one gate shorter than their depth 29 of 294 at tt and 110 of 262 at ss. The blocks are timed on both views of their wires, OpenRCX's SPEF and the net loads of their own R+C extraction (serec/block/loads.py), each corner's verdict the lesser slack: on OpenRCX's alone STA met parity6 at 20 MHz and tt (+1.02 ns), which its extracted simulation reads wrong (X5 in 5 reads), because Magic puts about twice OpenRCX's capacitance on a routed net (3.5 to 13.9 fF on the chain's nets beyond the cells against 2.6 to 6.1); on both it fails it (-3.21 ns at tt, -23.93 at ss; tests/test_03e_parity6.py at 8899eba). In the blocks (`python3 -m serec.block.table reports/blocks.md` at 8899eba, every read right at both corners): demo3ff meets (setup +5.53 / +0.99 ns at tt / ss); allcells meets at tt (+2.06) and at ss STA fails 22 of its 25 timed cells its simulation reads right (worst setup -43.42 ns: ff1's Q through u10, an iecrl_nand2 whose YB rail carries 39 fF in the extraction's loads, between the 20 and 40 fF chains, where at 40 fF no gate of the chain reads right at ss and 20 MHz and the model takes one period, so its arc is 47.6 ns; the stimulus toggled that path end to end in cycle 3); parity6 at its 10 MHz meets at tt (+9.06) and fails at ss (-2.90 ns on the extraction's loads, +5.25 on OpenRCX's) where the simulation reads right, on a path the stimulus never toggled end to end in one cycle. Listed misses below. 2 fF is not measured (a lighter load than 5 fF takes the 5 fF lag) |
| 25 | CI ends within 60 minutes on the project's machine, 8 cores, nothing else running (SPEC, CI) | not met: .ci/run on a fresh clone of 42653bf took 4260 s (71.0 min; CPU 13640 s), `python3 bench/ci_cost.py run --rev 42653bf` (reports/ci_cost.md, ci10); the longest files test_03d_allcells 773 s, test_27_depth 638 s (three OpenSTA sessions on the planted depth chains), test_20_size_xor2 573 s, test_03e_parity6 322 s. The 2-core figure was not measured at this code |

## Listed misses

Test cases that fail today and stay in. Each runs on every CI run; tests/listed.py reports a
listed case that fails an assertion as a listed miss (printed at the end of the run) and does not
fail CI on it; a listed case that passes, or that errors (a check that could not run), fails CI,
and so does a row naming a test that does not exist. A row leaves in the commit whose CI shows
its case passing. Figures: test_20's from CI's run of 45cd8e0 (bench/ci_cost.py run); test_13b's from `python3 -m serec.sim.flopread reports/flopread.md` at commit 74df8c4; test_17's from its own run; test_27's from the STA of `python3 -m serec.depth report reports/depth.md` (the same planted chains, Liberty and SDC as the test) and test_03d's from `python3 -m serec.block.table reports/blocks.md`, each at the commit its header names.

| test | what fails |
|---|---|
| tests/test_20_size_xor2.py::test_front_dominates_the_start | the 10-iterate run's front is the start (iterate 0, worst energy 14.27 fJ, lag 213.3 ps) and iterate 9 (14.284 fJ, 141.1 ps): no feasible point dominates the start (SHORTFALLS row 21) |
| tests/test_13b_flopread.py::test_sta_agrees_with_the_simulation[iecrl_dff-series-tt] | iecrl_dff series at tt: STA meets (setup 9.1430 ns, hold 2.6892 ns), the simulation reads wrong (15 of 18; the high rail at 0.0684 V) (SHORTFALLS row 22) |
| tests/test_13b_flopread.py::test_sta_agrees_with_the_simulation[iecrl_dff-series-ss] | iecrl_dff series at ss: STA meets (setup 8.3079 ns, hold 2.5795 ns), the simulation reads wrong (14 of 18; the high rail at 0.0590 V) (SHORTFALLS row 22) |
| tests/test_17_sizes.py::test_every_iecrl_cell_has_a_size_box | iecrl_dffpc has no size box in the rule table (SHORTFALLS row 23) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_buf-ss] | iecrl_buf (g3) at ss: STA fails (setup -41.352 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2-ss] | iecrl_mux2 (m1) at ss: STA fails (setup -41.622 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_2-ss] | iecrl_mux2_2 (m4) at ss: STA fails (setup -32.402 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_2_hvt-ss] | iecrl_mux2_2_hvt (m5) at ss: STA fails (setup -40.220 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_2_ll-ss] | iecrl_mux2_2_ll (m6) at ss: STA fails (setup -21.940 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_4-ss] | iecrl_mux2_4 (m7) at ss: STA fails (setup -41.196 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_4_hvt-ss] | iecrl_mux2_4_hvt (m8) at ss: STA fails (setup -32.058 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_4_ll-ss] | iecrl_mux2_4_ll (m9) at ss: STA fails (setup -39.456 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_hvt-ss] | iecrl_mux2_hvt (m2) at ss: STA fails (setup -43.419 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_ll-ss] | iecrl_mux2_ll (m3) at ss: STA fails (setup -22.203 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_nand2-ss] | iecrl_nand2 (g1) at ss: STA fails (setup -22.671 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2-ss] | iecrl_or2 (o1) at ss: STA fails (setup -34.807 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_2-ss] | iecrl_or2_2 (o4) at ss: STA fails (setup -21.809 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_2_hvt-ss] | iecrl_or2_2_hvt (o5) at ss: STA fails (setup -41.505 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_2_ll-ss] | iecrl_or2_2_ll (o6) at ss: STA fails (setup -0.617 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_4-ss] | iecrl_or2_4 (o7) at ss: STA fails (setup -32.334 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_4_hvt-ss] | iecrl_or2_4_hvt (o8) at ss: STA fails (setup -22.415 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_4_ll-ss] | iecrl_or2_4_ll (o9) at ss: STA fails (setup -11.877 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_hvt-ss] | iecrl_or2_hvt (o2) at ss: STA fails (setup -41.503 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_ll-ss] | iecrl_or2_ll (o3) at ss: STA fails (setup -22.364 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_xor2-ss] | iecrl_xor2 (g2) at ss: STA fails (setup -25.013 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[n2n2p_nand2-ss] | n2n2p_nand2 (g4) at ss: STA fails (setup -0.051 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_buf-ss] | iecrl_buf (g3) at ss: STA fails (setup -41.352 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2-ss] | iecrl_mux2 (m1) at ss: STA fails (setup -41.622 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_2-ss] | iecrl_mux2_2 (m4) at ss: STA fails (setup -32.402 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_2_hvt-ss] | iecrl_mux2_2_hvt (m5) at ss: STA fails (setup -40.220 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_2_ll-ss] | iecrl_mux2_2_ll (m6) at ss: STA fails (setup -21.940 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_4-ss] | iecrl_mux2_4 (m7) at ss: STA fails (setup -41.196 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_4_hvt-ss] | iecrl_mux2_4_hvt (m8) at ss: STA fails (setup -32.058 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_4_ll-ss] | iecrl_mux2_4_ll (m9) at ss: STA fails (setup -39.456 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_hvt-ss] | iecrl_mux2_hvt (m2) at ss: STA fails (setup -43.419 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_ll-ss] | iecrl_mux2_ll (m3) at ss: STA fails (setup -22.203 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_nand2-ss] | iecrl_nand2 (g1) at ss: STA fails (setup -22.671 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2-ss] | iecrl_or2 (o1) at ss: STA fails (setup -34.807 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_2-ss] | iecrl_or2_2 (o4) at ss: STA fails (setup -21.809 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_2_hvt-ss] | iecrl_or2_2_hvt (o5) at ss: STA fails (setup -41.505 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_2_ll-ss] | iecrl_or2_2_ll (o6) at ss: STA fails (setup -0.617 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_4-ss] | iecrl_or2_4 (o7) at ss: STA fails (setup -32.334 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_4_hvt-ss] | iecrl_or2_4_hvt (o8) at ss: STA fails (setup -22.415 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_4_ll-ss] | iecrl_or2_4_ll (o9) at ss: STA fails (setup -11.877 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_hvt-ss] | iecrl_or2_hvt (o2) at ss: STA fails (setup -41.503 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_ll-ss] | iecrl_or2_ll (o3) at ss: STA fails (setup -22.364 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_xor2-ss] | iecrl_xor2 (g2) at ss: STA fails (setup -25.013 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[n2n2p_nand2-ss] | n2n2p_nand2 (g4) at ss: STA fails (setup -0.051 ns) where the simulation reads it right; allcells' worst path at ss on the R+C extraction's loads, ff1's Q through u10 (iecrl_nand2, its YB rail 39 fF, between the 20 and 40 fF chains, and at 40 fF no gate of the chain reads right at ss and 20 MHz (depth 0: the model takes one period there), so its arc is 47.6 ns) and m2 to Y11B, was toggled end to end by the stimulus in cycle 3 (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_03e_parity6.py::test_sta_meets_at_its_frequency[ss] | parity6 at 10 MHz and ss: STA fails (setup -2.900 ns on the R+C extraction's loads; +5.251 ns on OpenRCX's) where the simulation reads every output right; the worst path, r1's QB through the five iecrl_xor2 to rp's D, was never toggled end to end in one cycle by the stimulus (reports/blocks.md) (SHORTFALLS row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-5-uncertainty] | 1 of 53 chains at their depth at tt 5 MHz fail STA, cause uncertainty (worst iecrl_or2_4.B: setup -0.029 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-5-clock arc] | 30 of 53 chains at their depth at tt 5 MHz fail STA, cause clock arc (worst iecrl_or2_hvt.B: setup -5.248 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-10-uncertainty] | 5 of 53 chains at their depth at tt 10 MHz fail STA, cause uncertainty (worst iecrl_or2_2_ll.A: setup -0.132 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-10-clock arc] | 15 of 53 chains at their depth at tt 10 MHz fail STA, cause clock arc (worst iecrl_or2_hvt.A: setup -1.711 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-10-other] | 1 of 53 chains at their depth at tt 10 MHz fail STA, cause other (worst mixed: setup -0.601 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-20-uncertainty] | 6 of 53 chains at their depth at tt 20 MHz fail STA, cause uncertainty (worst iecrl_mux2_4_ll.S: setup -0.131 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-40-uncertainty] | 7 of 53 chains at their depth at tt 40 MHz fail STA, cause uncertainty (worst iecrl_or2_4.B: setup -0.096 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-60-uncertainty] | 6 of 53 chains at their depth at tt 60 MHz fail STA, cause uncertainty (worst iecrl_mux2_4.A1: setup -0.112 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-60-other] | 1 of 53 chains at their depth at tt 60 MHz fail STA, cause other (worst mixed: setup -4.179 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-100-uncertainty] | 1 of 53 chains at their depth at tt 100 MHz fail STA, cause uncertainty (worst iecrl_mux2_2.S: setup -0.026 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-5-derate] | 37 of 53 chains at their depth at ss 5 MHz fail STA, cause derate (worst iecrl_mux2_2_ll.A1: setup -4.968 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-5-clock arc] | 15 of 53 chains at their depth at ss 5 MHz fail STA, cause clock arc (worst iecrl_or2_hvt.B: setup -11.072 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-5-other] | 1 of 53 chains at their depth at ss 5 MHz fail STA, cause other (worst mixed: setup -6.043 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-10-derate] | 38 of 53 chains at their depth at ss 10 MHz fail STA, cause derate (worst iecrl_or2_2.A: setup -2.377 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-10-clock arc] | 14 of 53 chains at their depth at ss 10 MHz fail STA, cause clock arc (worst iecrl_mux2_hvt.A1: setup -3.995 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-10-other] | 1 of 53 chains at their depth at ss 10 MHz fail STA, cause other (worst iecrl_mux2_2.S: setup -2.499 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-20-derate] | 37 of 53 chains at their depth at ss 20 MHz fail STA, cause derate (worst iecrl_or2_4_hvt.A: setup -1.235 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-20-other] | 4 of 53 chains at their depth at ss 20 MHz fail STA, cause other (worst iecrl_or2_4_hvt.B: setup -1.279 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-40-derate] | 27 of 53 chains at their depth at ss 40 MHz fail STA, cause derate (worst iecrl_mux2_2.S: setup -0.563 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-40-other] | 7 of 53 chains at their depth at ss 40 MHz fail STA, cause other (worst mixed: setup -7.640 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-60-derate] | 36 of 53 chains at their depth at ss 60 MHz fail STA, cause derate (worst iecrl_or2_4.B: setup -0.393 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-100-derate] | 9 of 53 chains at their depth at ss 100 MHz fail STA, cause derate (worst iecrl_mux2_hvt.A0: setup -0.126 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-100-other] | 36 of 53 chains at their depth at ss 100 MHz fail STA, cause other (worst iecrl_mux2_4_hvt.S: setup -3.676 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_one_less_than_its_limit[tt-5] | 24 of 53 chains one gate shorter than their depth at tt 5 MHz fail STA: iecrl_mux2_2_hvt.A0 (-2.846 ns), iecrl_mux2_2_hvt.A1 (-2.431 ns), iecrl_mux2_2_hvt.S (-2.003 ns), iecrl_mux2_2_ll.A0 (-0.669 ns), iecrl_mux2_2_ll.A1 (-0.328 ns), iecrl_mux2_4_hvt.A0 (-2.776 ns), iecrl_mux2_4_hvt.A1 (-2.706 ns), iecrl_mux2_4_hvt.S (-2.443 ns), iecrl_mux2_4_ll.A0 (-0.756 ns), iecrl_mux2_4_ll.A1 (-0.483 ns), iecrl_mux2_4_ll.S (-0.377 ns), iecrl_mux2_hvt.A0 (-2.554 ns), iecrl_mux2_hvt.A1 (-2.764 ns), iecrl_mux2_hvt.S (-2.478 ns), iecrl_or2_2_hvt.A (-2.428 ns), iecrl_or2_2_hvt.B (-2.445 ns), iecrl_or2_2_ll.A (-0.113 ns), iecrl_or2_2_ll.B (-0.572 ns), iecrl_or2_4_hvt.A (-2.176 ns), iecrl_or2_4_hvt.B (-2.338 ns), iecrl_or2_4_ll.B (-0.113 ns), iecrl_or2_hvt.A (-3.016 ns), iecrl_or2_hvt.B (-3.326 ns), iecrl_or2_ll.B (-0.162 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_one_less_than_its_limit[tt-10] | 5 of 53 chains one gate shorter than their depth at tt 10 MHz fail STA: iecrl_mux2_2_hvt.A1 (-0.259 ns), iecrl_mux2_4_hvt.A0 (-0.082 ns), iecrl_mux2_4_hvt.A1 (-0.421 ns), iecrl_or2_2_hvt.A (-0.126 ns), iecrl_or2_4_hvt.A (-0.240 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_one_less_than_its_limit[ss-5] | 52 of 53 chains one gate shorter than their depth at ss 5 MHz fail STA: iecrl_buf.A (-3.287 ns), iecrl_mux2.A0 (-1.345 ns), iecrl_mux2.A1 (-0.175 ns), iecrl_mux2.S (-0.145 ns), iecrl_mux2_2.A0 (-3.183 ns), iecrl_mux2_2.A1 (-2.954 ns), iecrl_mux2_2.S (-2.891 ns), iecrl_mux2_2_hvt.A0 (-6.467 ns), iecrl_mux2_2_hvt.A1 (-6.867 ns), iecrl_mux2_2_hvt.S (-5.254 ns), iecrl_mux2_2_ll.A0 (-3.317 ns), iecrl_mux2_2_ll.A1 (-3.562 ns), iecrl_mux2_2_ll.S (-3.043 ns), iecrl_mux2_4.A0 (-3.941 ns), iecrl_mux2_4.A1 (-3.631 ns), iecrl_mux2_4.S (-3.770 ns), iecrl_mux2_4_hvt.A0 (-6.079 ns), iecrl_mux2_4_hvt.A1 (-5.951 ns), iecrl_mux2_4_hvt.S (-5.926 ns), iecrl_mux2_4_ll.A0 (-3.572 ns), iecrl_mux2_4_ll.A1 (-3.626 ns), iecrl_mux2_4_ll.S (-3.547 ns), iecrl_mux2_hvt.A0 (-7.222 ns), iecrl_mux2_hvt.A1 (-7.517 ns), iecrl_mux2_hvt.S (-6.380 ns), iecrl_mux2_ll.A0 (-1.017 ns), iecrl_mux2_ll.A1 (-1.022 ns), iecrl_mux2_ll.S (-1.357 ns), iecrl_nand2.A (-1.150 ns), iecrl_nand2.B (-1.461 ns), iecrl_or2.A (-0.704 ns), iecrl_or2.B (-1.552 ns), iecrl_or2_2.A (-3.676 ns), iecrl_or2_2.B (-3.494 ns), iecrl_or2_2_hvt.A (-6.384 ns), iecrl_or2_2_hvt.B (-6.662 ns), iecrl_or2_2_ll.A (-3.302 ns), iecrl_or2_2_ll.B (-3.409 ns), iecrl_or2_4.A (-3.548 ns), iecrl_or2_4.B (-3.386 ns), iecrl_or2_4_hvt.A (-5.582 ns), iecrl_or2_4_hvt.B (-6.029 ns), iecrl_or2_4_ll.A (-3.507 ns), iecrl_or2_4_ll.B (-3.698 ns), iecrl_or2_hvt.A (-6.785 ns), iecrl_or2_hvt.B (-7.935 ns), iecrl_or2_ll.A (-0.472 ns), iecrl_or2_ll.B (-1.440 ns), iecrl_xor2.A (-0.752 ns), mixed (-3.629 ns), n2n2p_nand2.A (-0.966 ns), n2n2p_nand2.B (-1.013 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_one_less_than_its_limit[ss-10] | 35 of 53 chains one gate shorter than their depth at ss 10 MHz fail STA: iecrl_buf.A (-1.048 ns), iecrl_mux2_2.A0 (-0.729 ns), iecrl_mux2_2.A1 (-0.556 ns), iecrl_mux2_2.S (-1.181 ns), iecrl_mux2_2_hvt.A0 (-1.692 ns), iecrl_mux2_2_hvt.A1 (-1.458 ns), iecrl_mux2_2_hvt.S (-0.710 ns), iecrl_mux2_2_ll.A0 (-0.745 ns), iecrl_mux2_2_ll.A1 (-0.532 ns), iecrl_mux2_2_ll.S (-0.420 ns), iecrl_mux2_4.A0 (-1.036 ns), iecrl_mux2_4.A1 (-1.201 ns), iecrl_mux2_4.S (-1.416 ns), iecrl_mux2_4_hvt.A0 (-1.589 ns), iecrl_mux2_4_hvt.A1 (-1.742 ns), iecrl_mux2_4_hvt.S (-1.474 ns), iecrl_mux2_4_ll.A0 (-1.160 ns), iecrl_mux2_4_ll.A1 (-1.255 ns), iecrl_mux2_4_ll.S (-1.319 ns), iecrl_mux2_hvt.A0 (-0.842 ns), iecrl_mux2_hvt.A1 (-0.939 ns), iecrl_or2_2.A (-1.226 ns), iecrl_or2_2.B (-1.075 ns), iecrl_or2_2_hvt.A (-1.474 ns), iecrl_or2_2_hvt.B (-2.071 ns), iecrl_or2_2_ll.A (-0.639 ns), iecrl_or2_2_ll.B (-1.135 ns), iecrl_or2_4.A (-1.226 ns), iecrl_or2_4.B (-1.012 ns), iecrl_or2_4_hvt.A (-1.445 ns), iecrl_or2_4_hvt.B (-1.562 ns), iecrl_or2_4_ll.A (-0.911 ns), iecrl_or2_4_ll.B (-1.116 ns), iecrl_or2_hvt.A (-0.662 ns), iecrl_or2_hvt.B (-0.381 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_one_less_than_its_limit[ss-20] | 12 of 53 chains one gate shorter than their depth at ss 20 MHz fail STA: iecrl_mux2_4.A1 (-0.038 ns), iecrl_mux2_4.S (-0.079 ns), iecrl_mux2_4_ll.A0 (-0.176 ns), iecrl_mux2_4_ll.A1 (-0.232 ns), iecrl_mux2_4_ll.S (-0.359 ns), iecrl_or2_2.A (-0.192 ns), iecrl_or2_2.B (-0.099 ns), iecrl_or2_2_hvt.A (-0.005 ns), iecrl_or2_4_hvt.A (-0.159 ns), iecrl_or2_4_hvt.B (-0.199 ns), iecrl_or2_4_ll.A (-0.117 ns), iecrl_or2_4_ll.B (-0.177 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_one_less_than_its_limit[ss-100] | 11 of 11 chains one gate shorter than their depth at ss 100 MHz fail STA: iecrl_mux2_4.A0 (-1.263 ns), iecrl_mux2_4.A1 (-1.277 ns), iecrl_mux2_4_hvt.A0 (-1.292 ns), iecrl_mux2_4_hvt.A1 (-1.303 ns), iecrl_mux2_4_ll.A0 (-1.280 ns), iecrl_mux2_4_ll.A1 (-1.292 ns), iecrl_or2_2.B (-0.304 ns), iecrl_or2_4_hvt.A (-0.569 ns), iecrl_or2_4_hvt.B (-0.533 ns), iecrl_or2_4_ll.A (-0.559 ns), iecrl_or2_4_ll.B (-0.524 ns) (row 24) |
