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
| 22 | The timing views are the library's contract: OpenSTA never passes a block the extracted simulation gets wrong (SPEC, Depth and CI: STA's verdict agrees with the simulation's) | not met for a direct read of iecrl_dff's Q: a gate reading it in series with a rail from a gate on the same ramp reads wrong (3 of 18 reads at tt, 4 at ss; the high rail at 0.068 / 0.059 V) while STA meets it (setup +2.35 / +1.19 ns, hold +2.69 / +2.58 ns), because the Liberty has Q arrive before the ramp and never leave, while the flip-flop's first stage rewrites it as PC rises (`python3 -m serec.sim.flopread reports/flopread.md`). The library's flip-flop read on PC, iecrl_dffpc, reads right in every case with STA agreeing, and every block of blocks/ reads iecrl_dff's Q through a buffer. `serec block`'s design check refuses a netlist that reads iecrl_dff's Q or QB other than by an iecrl_buf (serec.block.design.check_flop_reads, tests/test_03f_flop_reads.py), so no block reaches STA with that read; the timing views themselves still do not make STA fail it (the flip-flop read bench's series case). Listed misses below |
| 23 | Size boxes for every I-ECRL cell (the sizing loop's boxes; `serec size CELL`, `serec draw CELL --sizes`) | iecrl_dffpc has none: the rule table's sizing.cells leaves it out, so `serec size iecrl_dffpc` and `serec draw iecrl_dffpc --sizes` are refused and tests/test_17_sizes.py draws none of its points. Measured (the generator at the box's points, drawn from a copy of the table with iecrl_dffpc in sizing.cells): at wp 0.42 and 1.68 um, no folding of pull-downs of wn 1.68, 2.1, 2.52, 2.94 or 3.36 um routes within the tap spacing ("no candidate routed"); wn 0.84 with wp 1.68 and lp 0.50 draws (23 sites). Listed miss below |
| 24 | Depth: the library states the depth of a chain on one ramp (Liberty header, datasheet) and its timing views make OpenSTA fail every chain deeper than the extracted simulation allows, never one it allows; a block's frequency chosen in its own config (SPEC, Figures: Depth) | half met. Met: lib/depth.yaml (chains from the R+C extractions at 10, 20 and 40 fF on every rail) gives the depth in the Liberty header and every datasheet; STA fails all 636 chains one gate past their depth (each input of every I-ECRL gate and a mixed chain, tt and ss, 5 to 100 MHz: `python3 -m serec.sim.depth report reports/depth.md`); a block sets pc_freq_mhz in its config.yaml (parity6 at 10 MHz reads 88 of 88 right at tt and ss with STA meeting; at 20 MHz STA fails it at both corners, setup -0.12 / -7.16 ns, where its simulation reads wrong, the worst high rail 0.82 / 0.00 V). Not met: STA also fails 371 of the 636 chains at their depth (267 of 318 at ss, 104 of 318 at tt; listed misses below): at ss, 176 meet without SPEC's late derate of 1.05, which over a chain of about 100 ns at 5 MHz adds 5 ns, two to four stages; 80 more (the hvt and long-L variants at 5 and 10 MHz) fail on a path that starts at the chain's first gate by its own clock arc, that gate's output with its inputs set in the valley, which the characterization measures up to 6.4 ns later than the same gate's output in the chain (iecrl_or2_hvt at ss and 5 MHz); the other 115 by 0.003 to 6.06 ns (median 0.59 ns): the clock uncertainty (0.25 ns) against a window that lies half a stage past the last right input, the heavier-load term of the through arcs, which the interpolation carries partly into the sign-off load's total, and at 100 MHz the full period written at 20 fF where the chain's input buffer reads wrong there. The same views fail allcells at ss on five cells its simulation reads right (worst setup -1.58 ns: ff0's QB through u5, an iecrl_xor2 whose rail carries 22 fF, and m1 to Y10, a path the stimulus never toggled end to end; u5's arc there is the heavier-load term, 6.72 ns, where its lag alone would leave 0.04 ns; `python3 -m serec.block.table reports/blocks.md` at f6f5b6e) |

## Listed misses

Test cases that fail today and stay in. Each runs on every CI run; tests/listed.py reports a
listed case that fails an assertion as a listed miss (printed at the end of the run) and does not
fail CI on it; a listed case that passes, or that errors (a check that could not run), fails CI,
and so does a row naming a test that does not exist. A row leaves in the commit whose CI shows
its case passing. Figures: test_20's from CI's run of 45cd8e0 (bench/ci_cost.py run); test_13b's from `python3 -m serec.sim.flopread reports/flopread.md` at commit 49df1d2; test_17's from its own run; test_27's from `python3 -m serec.sim.depth report reports/depth.md` and test_03d's from `python3 -m serec.block.table reports/blocks.md`, each at the commit its header names.

| test | what fails |
|---|---|
| tests/test_20_size_xor2.py::test_front_dominates_the_start | the 10-iterate run's front is the start (iterate 0, worst energy 14.27 fJ, lag 213.3 ps) and iterate 9 (14.284 fJ, 141.1 ps): no feasible point dominates the start (SHORTFALLS row 21) |
| tests/test_13b_flopread.py::test_sta_agrees_with_the_simulation[iecrl_dff-series-tt] | iecrl_dff series at tt: STA meets (setup 2.3545 ns, hold 2.6892 ns), the simulation reads wrong (15 of 18; the high rail at 0.0684 V) (SHORTFALLS row 22) |
| tests/test_13b_flopread.py::test_sta_agrees_with_the_simulation[iecrl_dff-series-ss] | iecrl_dff series at ss: STA meets (setup 1.1884 ns, hold 2.5795 ns), the simulation reads wrong (14 of 18; the high rail at 0.0590 V) (SHORTFALLS row 22) |
| tests/test_17_sizes.py::test_every_iecrl_cell_has_a_size_box | iecrl_dffpc has no size box in the rule table (SHORTFALLS row 23) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-5] | 31 of 53 chains at their depth fail STA at tt 5 MHz, 30 on a path from the first gate's own clock arc (iecrl_or2_hvt.B: setup -5.25 ns) (SHORTFALLS row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-10] | 27 of 53 at tt 10 MHz, 17 from the first gate's clock arc (iecrl_or2_hvt.A: -1.71 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-20] | 17 of 53 at tt 20 MHz, by 0.003 to 0.43 ns (iecrl_mux2_4.S: -0.43 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-40] | 14 of 53 at tt 40 MHz (iecrl_mux2_4_ll.A0: -0.26 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-60] | 11 of 53 at tt 60 MHz (mixed: -0.81 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-100] | 4 of 53 at tt 100 MHz, the 20 fF point a full period (iecrl_mux2_4_hvt.S: -6.03 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-5] | 53 of 53 at ss 5 MHz, 35 meeting without the derate, 15 from the first gate's clock arc (iecrl_or2_hvt.B: -11.07 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-10] | 53 of 53 at ss 10 MHz, 35 meeting without the derate, 15 from the first gate's clock arc (iecrl_mux2_hvt.A1: -4.00 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-20] | 42 of 53 at ss 20 MHz, 30 meeting without the derate (iecrl_mux2_4_ll.A1: -1.51 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-40] | 34 of 53 at ss 40 MHz, 27 meeting without the derate (mixed: -1.29 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-60] | 36 of 53 at ss 60 MHz, all meeting without the derate (iecrl_or2_4.B: -0.39 ns) (row 24) |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[ss-100] | 49 of 53 at ss 100 MHz, 13 meeting without the derate, the others on the full period written at 20 fF (iecrl_mux2_4_hvt.A1: -5.24 ns) (row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_xor2-ss] | iecrl_xor2 (g2) at ss: STA fails (setup -0.640 ns) where the simulation reads it right (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_hvt-ss] | iecrl_or2_hvt (o2) at ss: STA fails (setup -1.568 ns) where the simulation reads it right (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2-ss] | iecrl_mux2 (m1) at ss: STA fails (setup -1.577 ns) where the simulation reads it right (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_hvt-ss] | iecrl_mux2_hvt (m2) at ss: STA fails (setup -0.088 ns) where the simulation reads it right (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_2_hvt-ss] | iecrl_mux2_2_hvt (m5) at ss: STA fails (setup -0.142 ns) where the simulation reads it right (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_xor2-ss] | iecrl_xor2 (g2) at ss: STA fails (setup -0.640 ns) where the simulation reads it right (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_hvt-ss] | iecrl_or2_hvt (o2) at ss: STA fails (setup -1.568 ns) where the simulation reads it right (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2-ss] | iecrl_mux2 (m1) at ss: STA fails (setup -1.577 ns) where the simulation reads it right (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_hvt-ss] | iecrl_mux2_hvt (m2) at ss: STA fails (setup -0.088 ns) where the simulation reads it right (SHORTFALLS row 24) |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_2_hvt-ss] | iecrl_mux2_2_hvt (m5) at ss: STA fails (setup -0.142 ns) where the simulation reads it right (SHORTFALLS row 24) |
