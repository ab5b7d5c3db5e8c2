# Shortfalls: figures of ../shared/SPEC.md not yet met

One row per unmet figure. A row leaves only in the commit that makes its figure pass in CI.
No release is cut while a row remains.

| # | Figure of the spec | State |
|---|---|---|
| 15 | Phase 2: four-phase ECRL pipelines | absent (the template has two clock tracks a row; README says how four phases fit) |
| 16 | Phase 2: a power-clock-aware placement pass | absent (demo3ff places with OpenROAD's own placer; every row carries PC and PC2) |
| 17 | Size boxes of at least 0.42 um to 4x the X1 default (the sizing loop's boxes): iecrl_xor2's P1/P2 W; and so iecrl_xor2_4, the X4 drive of `serec draw iecrl_xor2 --drive 4` | its box ends at wp 1.26 um (3x): at wn 1.68 with wp 1.47 or 1.68 no folding routes within the tap spacing; wn up to 1.47 with wp 1.47/1.68 drew but is not in the box (sizing.cell_max). Measured again on the drive rule with the driven bench (`bash bench/drive_sizes.sh iecrl_xor2`, reports/drives/iecrl_xor2_x4_iterates.csv): at 40 fF, P1/P2 at the minimum L, wn 0.42 and 0.63 under wp 1.26 read wrong from an X1 iecrl_buf on the same ramp (0.05 V at tt, 0.14 V at ss where 1.6 V was due), and the fastest point that works, wn 1.05 wp 1.26, lags 198.0 / 234.5 ps (tt / ss) against X1's 170.0 / 213.3 ps at 10 fF: the table has no iecrl_xor2_4 and drawing it is refused |
| 18 | Drives of every I-ECRL cell: iecrl_dff_2 and iecrl_dff_4 (`serec draw iecrl_dff --drive 2/4`) | not in the table, drawing them is refused. Measured again on the drive rule with the driven bench (`bash bench/drive_sizes.sh iecrl_dff`, reports/drives/iecrl_dff_x{2,4}_iterates.csv): with P1/P2 at the minimum L, at 20 fF every P1/P2 wider than 0.42 um loses the flip-flop's stored level at ss (0.662 to 0.671 V against stored_min 0.69 V, on both benches) and at 0.42 um it lags 300 to 350 / 368 to 440 ps (tt / ss); at 40 fF the points with wp 1.68 (145 to 156 / 171 to 186 ps) hold 0.686 to 0.689 V at ss and the fastest that works (wn 2.1, wp 1.26) lags 192.3 / 227.2 ps. X1 lags 173.5 / 217.0 ps at 10 fF: the drive rule finds no size. (Outside the rule's minimum L, wn 1.26 wp 1.26 at lp 0.2 works at 20 fF and lags 162.4 / 197.9 ps.) |
| 20 | A block using every cell of the library, each gate fed by other library cells as in a real design, whose extraction simulates right at tt and ss, with STA's verdict agreeing with the simulation's (SPEC, CI) | blocks/allcells is routed (router 0), Magic and KLayout DRC 0, LVS unique, and its flattened R+C extraction is the LVS extraction's circuit, but it does not simulate right: reads right for 7 of 25 logic cells at tt and 1 of 25 at ss; many wrong reads are in cycles 2 and 3 in the flip-flops' fan-out (probed at tt in cycle 2: ff1's QB, high, falls to 0 V within 15 ns of the ramp on which its buffer reads it, as ff1's first stage takes the next D, and the buffer resolves to the wrong rail); STA's worst setup slack is -35.0 ns at tt and -74.0 ns at ss (the X4 cells, whose Liberty through delays pass half a period, and iecrl_mux2_2 and iecrl_or2_2 at ss); STA agrees with the simulation on 7 of 24 cells (reports/blocks.md, commit 6f3a390). Each failing case is a listed miss below |

## Listed misses

Test cases that fail today and stay in. Each runs on every CI run; tests/listed.py reports a
listed case that fails an assertion as a listed miss (printed at the end of the run) and does not
fail CI on it; a listed case that passes, or that errors (a check that could not run), fails CI,
and so does a row naming a test that does not exist. A row leaves in the commit whose CI shows
its case passing. Figures: `python3 -m pytest tests/test_03d_allcells.py` at commit 6f3a390 (the
run reports/blocks.md was written from gives the same figures).

| test | what fails |
|---|---|
| tests/test_03d_allcells.py::test_reads_right[iecrl_buf-ss] | iecrl_buf at ss: {'g3': '21 of 22 reads right; cycle 22 Y21=1: y21 1.245 V, y21b 0.008 V'} (wrong in cycles 22) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_nand2-ss] | iecrl_nand2 at ss: {'g1': '20 of 22 reads right; cycle 18 Y19=0: y19b -0.015 V, y19 0.961 V'} (wrong in cycles 18, 21) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_xor2-tt] | iecrl_xor2 at tt: {'g2': '21 of 22 reads right; cycle 3 Y20=0: y20b 0.001 V, y20 1.788 V'} (wrong in cycles 3) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_xor2-ss] | iecrl_xor2 at ss: {'g2': '19 of 22 reads right; cycle 3 Y20=0: y20b 0.001 V, y20 1.784 V'} (wrong in cycles 3, 18, 21) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_dff-tt] | iecrl_dff at tt: {'ff3': '0 of 13 outputs of its fan-out read right in every cycle'} |
| tests/test_03d_allcells.py::test_reads_right[iecrl_dff-ss] | iecrl_dff at ss: {'ff1': '0 of 21 outputs of its fan-out read right in every cycle', 'ff3': '0 of 13 outputs of its fan-out read right in every cycle'} |
| tests/test_03d_allcells.py::test_reads_right[cmos_inv-ss] | cmos_inv at ss: {'invd': '0 of 11 outputs of its fan-out read right in every cycle'} |
| tests/test_03d_allcells.py::test_reads_right[tie-ss] | tie at ss: {'tie0': '0 of 4 outputs of its fan-out read right in every cycle'} |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_hvt-tt] | iecrl_or2_hvt at tt: {'o2': '21 of 22 reads right; cycle 3 Y2=0: y2b 0.001 V, y2 1.785 V'} (wrong in cycles 3) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_hvt-ss] | iecrl_or2_hvt at ss: {'o2': '21 of 22 reads right; cycle 3 Y2=0: y2b 0.001 V, y2 1.778 V'} (wrong in cycles 3) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_ll-tt] | iecrl_or2_ll at tt: {'o3': '21 of 22 reads right; cycle 2 Y3=0: y3b 0.001 V, y3 1.782 V'} (wrong in cycles 2) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_ll-ss] | iecrl_or2_ll at ss: {'o3': '20 of 22 reads right; cycle 2 Y3=0: y3b 0.001 V, y3 1.777 V'} (wrong in cycles 2, 22) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_2-tt] | iecrl_or2_2 at tt: {'o4': '21 of 22 reads right; cycle 5 Y4=0: y4b 0.806 V, y4 0.373 V'} (wrong in cycles 5) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_2-ss] | iecrl_or2_2 at ss: {'o4': '20 of 22 reads right; cycle 5 Y4=0: y4b 0.003 V, y4 1.304 V'} (wrong in cycles 5, 11) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_2_hvt-ss] | iecrl_or2_2_hvt at ss: {'o5': '21 of 22 reads right; cycle 7 Y5=0: y5b -0.013 V, y5 1.171 V'} (wrong in cycles 7) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_2_ll-tt] | iecrl_or2_2_ll at tt: {'o6': '21 of 22 reads right; cycle 3 Y6=1: y6 0.001 V, y6b 1.792 V'} (wrong in cycles 3) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_2_ll-ss] | iecrl_or2_2_ll at ss: {'o6': '16 of 22 reads right; cycle 3 Y6=1: y6 1.171 V, y6b 0.053 V'} (wrong in cycles 3, 5, 8, 10, 16, 21) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_4-tt] | iecrl_or2_4 at tt: {'o7': '20 of 22 reads right; cycle 9 Y7=0: y7b 0.086 V, y7 1.427 V'} (wrong in cycles 9, 10) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_4-ss] | iecrl_or2_4 at ss: {'o7': '20 of 22 reads right; cycle 9 Y7=0: y7b 0.086 V, y7 1.522 V'} (wrong in cycles 9, 10) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_4_hvt-tt] | iecrl_or2_4_hvt at tt: {'o8': '21 of 22 reads right; cycle 10 Y8=0: y8b 0.059 V, y8 1.350 V'} (wrong in cycles 10) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_4_hvt-ss] | iecrl_or2_4_hvt at ss: {'o8': '21 of 22 reads right; cycle 10 Y8=0: y8b 0.048 V, y8 1.480 V'} (wrong in cycles 10) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_4_ll-tt] | iecrl_or2_4_ll at tt: {'o9': '19 of 22 reads right; cycle 2 Y9=0: y9b 0.001 V, y9 1.795 V'} (wrong in cycles 2, 19, 22) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_or2_4_ll-ss] | iecrl_or2_4_ll at ss: {'o9': '19 of 22 reads right; cycle 2 Y9=0: y9b 0.002 V, y9 1.794 V'} (wrong in cycles 2, 19, 22) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2-tt] | iecrl_mux2 at tt: {'m1': '21 of 22 reads right; cycle 3 Y10=1: y10 0.001 V, y10b 1.786 V'} (wrong in cycles 3) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2-ss] | iecrl_mux2 at ss: {'m1': '17 of 22 reads right; cycle 3 Y10=1: y10 0.002 V, y10b 1.781 V'} (wrong in cycles 3, 5, 14, 18, 21) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_hvt-ss] | iecrl_mux2_hvt at ss: {'m2': '19 of 22 reads right; cycle 5 Y11=0: y11b 1.173 V, y11 0.028 V'} (wrong in cycles 5, 18, 22) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_ll-tt] | iecrl_mux2_ll at tt: {'m3': '21 of 22 reads right; cycle 3 Y12=1: y12 0.002 V, y12b 1.787 V'} (wrong in cycles 3) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_ll-ss] | iecrl_mux2_ll at ss: {'m3': '21 of 22 reads right; cycle 3 Y12=1: y12 0.003 V, y12b 1.783 V'} (wrong in cycles 3) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_2-tt] | iecrl_mux2_2 at tt: {'m4': '15 of 22 reads right; cycle 2 Y13=1: y13 1.206 V, y13b 0.057 V'} (wrong in cycles 2, 4, 7, 9, 15, 20, 23) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_2-ss] | iecrl_mux2_2 at ss: {'m4': '10 of 22 reads right; cycle 2 Y13=1: y13 1.377 V, y13b 0.026 V'} (wrong in cycles 2, 4, 5, 7, 9, 10, 11, 15, 16, 17, 20, 23) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_2_hvt-tt] | iecrl_mux2_2_hvt at tt: {'m5': '21 of 22 reads right; cycle 2 Y14=0: y14b 0.002 V, y14 1.792 V'} (wrong in cycles 2) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_2_hvt-ss] | iecrl_mux2_2_hvt at ss: {'m5': '13 of 22 reads right; cycle 2 Y14=0: y14b 0.817 V, y14 0.250 V'} (wrong in cycles 2, 4, 7, 9, 12, 13, 14, 15, 18) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_2_ll-tt] | iecrl_mux2_2_ll at tt: {'m6': '21 of 22 reads right; cycle 3 Y15=1: y15 0.001 V, y15b 1.792 V'} (wrong in cycles 3) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_2_ll-ss] | iecrl_mux2_2_ll at ss: {'m6': '10 of 22 reads right; cycle 3 Y15=1: y15 0.003 V, y15b 1.789 V'} (wrong in cycles 3, 4, 5, 6, 7, 8, 9, 14, 15, 16, 18, 22) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_4-tt] | iecrl_mux2_4 at tt: {'m7': '14 of 22 reads right; cycle 3 Y16=1: y16 1.440 V, y16b 0.083 V'} (wrong in cycles 3, 4, 8, 12, 14, 15, 16, 21) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_4-ss] | iecrl_mux2_4 at ss: {'m7': '16 of 22 reads right; cycle 3 Y16=1: y16 1.532 V, y16b 0.085 V'} (wrong in cycles 3, 4, 8, 12, 14, 21) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_4_hvt-tt] | iecrl_mux2_4_hvt at tt: {'m8': '15 of 22 reads right; cycle 4 Y17=0: y17b 0.041 V, y17 1.450 V'} (wrong in cycles 4, 7, 9, 10, 13, 15, 21) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_4_hvt-ss] | iecrl_mux2_4_hvt at ss: {'m8': '12 of 22 reads right; cycle 3 Y17=1: y17 0.150 V, y17b 1.473 V'} (wrong in cycles 3, 4, 5, 7, 9, 12, 13, 15, 16, 21) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_4_ll-tt] | iecrl_mux2_4_ll at tt: {'m9': '20 of 22 reads right; cycle 2 Y18=0: y18b 0.095 V, y18 1.363 V'} (wrong in cycles 2, 12) |
| tests/test_03d_allcells.py::test_reads_right[iecrl_mux2_4_ll-ss] | iecrl_mux2_4_ll at ss: {'m9': '20 of 22 reads right; cycle 2 Y18=0: y18b 0.098 V, y18 1.482 V'} (wrong in cycles 2, 12) |
| tests/test_03d_allcells.py::test_reads_right[n2n2p_nand2-tt] | n2n2p_nand2 at tt: {'g4': '21 of 22 reads right; cycle 3 Y22=0: y22b 0.000 V, y22 1.784 V'} (wrong in cycles 3) |
| tests/test_03d_allcells.py::test_reads_right[n2n2p_nand2-ss] | n2n2p_nand2 at ss: {'g4': '21 of 22 reads right; cycle 3 Y22=0: y22b 0.001 V, y22 1.777 V'} (wrong in cycles 3) |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_2-ss] | iecrl_or2_2 at ss: worst setup slack -23.9275 ns, hold 2.5092 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_4-tt] | iecrl_or2_4 at tt: worst setup slack -35.0432 ns, hold 2.5969 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_4-ss] | iecrl_or2_4 at ss: worst setup slack -38.6074 ns, hold 2.4685 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_4_hvt-tt] | iecrl_or2_4_hvt at tt: worst setup slack -15.3 ns, hold 2.5986 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_4_hvt-ss] | iecrl_or2_4_hvt at ss: worst setup slack -38.7425 ns, hold 2.4718 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_4_ll-tt] | iecrl_or2_4_ll at tt: worst setup slack -16.1713 ns, hold 2.5956 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_or2_4_ll-ss] | iecrl_or2_4_ll at ss: worst setup slack -37.8609 ns, hold 2.4663 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_2-ss] | iecrl_mux2_2 at ss: worst setup slack -38.408 ns, hold 2.5011 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_4-tt] | iecrl_mux2_4 at tt: worst setup slack -34.9522 ns, hold 2.5913 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_4-ss] | iecrl_mux2_4 at ss: worst setup slack -38.4977 ns, hold 2.4612 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_4_hvt-tt] | iecrl_mux2_4_hvt at tt: worst setup slack -16.9147 ns, hold 2.5958 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_4_hvt-ss] | iecrl_mux2_4_hvt at ss: worst setup slack -37.7039 ns, hold 2.4677 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_4_ll-tt] | iecrl_mux2_4_ll at tt: worst setup slack -14.7712 ns, hold 2.597 ns |
| tests/test_03d_allcells.py::test_sta_meets[iecrl_mux2_4_ll-ss] | iecrl_mux2_4_ll at ss: worst setup slack -39.3393 ns, hold 2.467 ns |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_buf-ss] | iecrl_buf at ss: STA meets (setup 0.992 ns, hold 2.6093 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_nand2-ss] | iecrl_nand2 at ss: STA meets (setup 1.083 ns, hold 2.5909 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_xor2-tt] | iecrl_xor2 at tt: STA meets (setup 2.2539 ns, hold 2.6929 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_xor2-ss] | iecrl_xor2 at ss: STA meets (setup 1.0032 ns, hold 2.5815 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_dff-tt] | iecrl_dff at tt: STA meets (setup 5.13 ns, hold 21.9679 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_dff-ss] | iecrl_dff at ss: STA meets (setup 3.9407 ns, hold 20.9327 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[cmos_inv-ss] | cmos_inv at ss: STA meets (setup 20.0826 ns, hold 77.2622 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_hvt-tt] | iecrl_or2_hvt at tt: STA meets (setup 2.2582 ns, hold 2.7461 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_hvt-ss] | iecrl_or2_hvt at ss: STA meets (setup 0.977 ns, hold 2.6704 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_ll-tt] | iecrl_or2_ll at tt: STA meets (setup 2.2248 ns, hold 2.759 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_ll-ss] | iecrl_or2_ll at ss: STA meets (setup 0.9726 ns, hold 2.6586 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_2-tt] | iecrl_or2_2 at tt: STA meets (setup 2.3024 ns, hold 2.632 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_2_hvt-ss] | iecrl_or2_2_hvt at ss: STA meets (setup 1.0762 ns, hold 2.5313 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_2_ll-tt] | iecrl_or2_2_ll at tt: STA meets (setup 2.335 ns, hold 2.6453 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_or2_2_ll-ss] | iecrl_or2_2_ll at ss: STA meets (setup 0.8157 ns, hold 2.5237 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2-tt] | iecrl_mux2 at tt: STA meets (setup 2.2093 ns, hold 2.7167 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2-ss] | iecrl_mux2 at ss: STA meets (setup 0.9298 ns, hold 2.615 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_hvt-ss] | iecrl_mux2_hvt at ss: STA meets (setup 0.8607 ns, hold 2.6862 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_ll-tt] | iecrl_mux2_ll at tt: STA meets (setup 2.2538 ns, hold 2.726 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_ll-ss] | iecrl_mux2_ll at ss: STA meets (setup 1.0266 ns, hold 2.6176 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_2-tt] | iecrl_mux2_2 at tt: STA meets (setup 2.3569 ns, hold 2.6257 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_2_hvt-tt] | iecrl_mux2_2_hvt at tt: STA meets (setup 2.3597 ns, hold 2.6403 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_2_hvt-ss] | iecrl_mux2_2_hvt at ss: STA meets (setup 1.0107 ns, hold 2.5221 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_2_ll-tt] | iecrl_mux2_2_ll at tt: STA meets (setup 2.2934 ns, hold 2.6421 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[iecrl_mux2_2_ll-ss] | iecrl_mux2_2_ll at ss: STA meets (setup 1.02 ns, hold 2.5193 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[n2n2p_nand2-tt] | n2n2p_nand2 at tt: STA meets (setup 2.2415 ns, hold 2.7404 ns), reads wrong |
| tests/test_03d_allcells.py::test_sta_agrees_with_the_simulation[n2n2p_nand2-ss] | n2n2p_nand2 at ss: STA meets (setup 1.0013 ns, hold 2.6432 ns), reads wrong |
| tests/test_03d_allcells.py::test_gate_level_timing_equals_the_function | 18 reads differ from the function, e.g. cycle 4 Y16: 1, function 0 (outputs Y16, Y16B, Y7B, Y8B) |
