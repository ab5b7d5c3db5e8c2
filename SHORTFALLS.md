# Shortfalls: figures of ../shared/SPEC.md not yet met

One row per unmet figure. A row leaves only in the commit that makes its figure pass in CI.
No release is cut while a row remains.

| # | Figure of the spec | State |
|---|---|---|
| 15 | Phase 2: four-phase ECRL pipelines | absent (the template has two clock tracks a row; README says how four phases fit) |
| 16 | Phase 2: a power-clock-aware placement pass | absent (demo3ff places with OpenROAD's own placer; every row carries PC and PC2) |
| 17 | Size boxes of at least 0.42 um to 4x the X1 default (the sizing loop's boxes): iecrl_xor2's P1/P2 W; and so iecrl_xor2_4, the X4 drive of `serec draw iecrl_xor2 --drive 4` | its box ends at wp 1.26 um (3x): at wn 1.68 with wp 1.47 or 1.68 no folding routes within the tap spacing; wn up to 1.47 with wp 1.47/1.68 drew but is not in the box (sizing.cell_max). Measured again on the drive rule with the driven bench (`bash bench/drive_sizes.sh iecrl_xor2`, reports/drives/iecrl_xor2_x4_iterates.csv): at 40 fF, P1/P2 at the minimum L, wn 0.42 and 0.63 under wp 1.26 read wrong from an X1 iecrl_buf on the same ramp (0.05 V at tt, 0.14 V at ss where 1.6 V was due), and the fastest point that works, wn 1.05 wp 1.26, lags 198.0 / 234.5 ps (tt / ss) against X1's 170.0 / 213.3 ps at 10 fF: the table has no iecrl_xor2_4 and drawing it is refused |
| 18 | Drives of every I-ECRL cell: iecrl_dff_2 and iecrl_dff_4 (`serec draw iecrl_dff --drive 2/4`) | not in the table, drawing them is refused. Measured again on the drive rule with the driven bench (`bash bench/drive_sizes.sh iecrl_dff`, reports/drives/iecrl_dff_x{2,4}_iterates.csv): with P1/P2 at the minimum L, at 20 fF every P1/P2 wider than 0.42 um loses the flip-flop's stored level at ss (0.662 to 0.671 V against stored_min 0.69 V, on both benches) and at 0.42 um it lags 300 to 350 / 368 to 440 ps (tt / ss); at 40 fF the points with wp 1.68 (145 to 156 / 171 to 186 ps) hold 0.686 to 0.689 V at ss and the fastest that works (wn 2.1, wp 1.26) lags 192.3 / 227.2 ps. X1 lags 173.5 / 217.0 ps at 10 fF: the drive rule finds no size. (Outside the rule's minimum L, wn 1.26 wp 1.26 at lp 0.2 works at 20 fF and lags 162.4 / 197.9 ps.) |
| 20 | A block using every cell of the library, each gate fed by other library cells as in a real design, whose extraction simulates right at tt and ss, with STA's verdict agreeing with the simulation's (SPEC, CI) | blocks/allcells is routed (router 0), Magic and KLayout DRC 0, LVS unique, and its flattened R+C extraction is the LVS extraction's circuit; with the drives sized on the driven bench it reads right for 18 of 25 logic cells at tt and 24 of 25 at ss (7 and 1 before), STA meets at both corners for every timed cell and agrees with the simulation on 17 of 24 (reports/blocks.md, commit 21396ba; the same figures at 4c78f7e). The wrong reads left: seven at tt, all in cycle 4, each wholly the other value, every one in the fan-out of the flip-flops' buffers (not yet probed); one at ss, iecrl_mux2_hvt in cycle 18 with its high rail at 1.394 V. Each failing case is a listed miss below |
| 21 | The sizing loop improves the cost over its starting point on iecrl_xor2 (SPEC, Figures; Sizing: a feasible point works after other gates) | not met since the driven bench is in the loop's feasibility: `serec size iecrl_xor2 --corners tt,ss --freq 20e6 --cost energy,delay,area,access` at 45cd8e0 stops after 13 iterates with the start on the front; every wider latch over X1's pull-downs at lp 0.15 reads wrong from an X1 iecrl_buf on the same ramp (iterates 2 and 5: Y 0.33 V at tt and 0.27 V at ss where 1.6 V was due), and the one that works, wn 0.42 wp 0.63 lp 0.16, lags 117.6 / 141.1 ps against 170.0 / 213.3 ps but takes 14.284 fJ at tt against the start's worst 14.27 fJ (README, Sizing). Listed miss below |

## Listed misses

Test cases that fail today and stay in. Each runs on every CI run; tests/listed.py reports a
listed case that fails an assertion as a listed miss (printed at the end of the run) and does not
fail CI on it; a listed case that passes, or that errors (a check that could not run), fails CI,
and so does a row naming a test that does not exist. A row leaves in the commit whose CI shows
its case passing. Figures: `python3 -m pytest tests/test_03d_allcells.py` at commit f7aad4b (the
runs reports/blocks.md was written from, at 4c78f7e and 21396ba, give the same figures); test_20's from CI's
run of 45cd8e0 (bench/ci_cost.py run).

| test | what fails |
|---|---|
| tests/test_20_size_xor2.py::test_front_dominates_the_start | the 10-iterate run's front is the start (iterate 0, worst energy 14.27 fJ, lag 213.3 ps) and iterate 9 (14.284 fJ, 141.1 ps): no feasible point dominates the start (SHORTFALLS row 21) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_xor2-tt] | iecrl_xor2 at tt: {'g2': '21 of 22 reads right; cycle 4 Y20=0: y20b 0.001 V, y20 1.786 V'} |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_ll-tt] | iecrl_or2_ll at tt: {'o3': '21 of 22 reads right; cycle 4 Y3=0: y3b 0.001 V, y3 1.787 V'} |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_4_hvt-tt] | iecrl_or2_4_hvt at tt: {'o8': '21 of 22 reads right; cycle 4 Y8=1: y8 0.001 V, y8b 1.795 V'} |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2-tt] | iecrl_mux2 at tt: {'m1': '21 of 22 reads right; cycle 4 Y10=0: y10b 0.001 V, y10 1.789 V'} |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_hvt-tt] | iecrl_mux2_hvt at tt: {'m2': '21 of 22 reads right; cycle 4 Y11=1: y11 0.001 V, y11b 1.784 V'} |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_hvt-ss] | iecrl_mux2_hvt at ss: {'m2': '21 of 22 reads right; cycle 18 Y11=0: y11b 1.394 V, y11 0.025 V'} |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_2-tt] | iecrl_mux2_2 at tt: {'m4': '21 of 22 reads right; cycle 4 Y13=0: y13b 0.001 V, y13 1.792 V'} |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_4_ll-tt] | iecrl_mux2_4_ll at tt: {'m9': '21 of 22 reads right; cycle 4 Y18=1: y18 0.001 V, y18b 1.795 V'} |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_xor2-tt] | iecrl_xor2 at tt: STA meets (setup 2.2023 ns, hold 2.7126 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_ll-tt] | iecrl_or2_ll at tt: STA meets (setup 2.2573 ns, hold 2.722 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_4_hvt-tt] | iecrl_or2_4_hvt at tt: STA meets (setup 2.3665 ns, hold 2.5966 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2-tt] | iecrl_mux2 at tt: STA meets (setup 2.1924 ns, hold 2.6959 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_hvt-tt] | iecrl_mux2_hvt at tt: STA meets (setup 2.2202 ns, hold 2.7405 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_hvt-ss] | iecrl_mux2_hvt at ss: STA meets (setup 0.9226 ns, hold 2.6595 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_2-tt] | iecrl_mux2_2 at tt: STA meets (setup 2.3002 ns, hold 2.6386 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_4_ll-tt] | iecrl_mux2_4_ll at tt: STA meets (setup 2.3301 ns, hold 2.6048 ns), reads wrong |
