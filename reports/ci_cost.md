# What CI costs

Made by `python3 bench/ci_cost.py run [--rev REV] [--cpus 0,1] --out DIR` (.ci/run on a fresh clone
of REV with HOME empty and CI=true, pinned with taskset where --cpus is given) and
`python3 bench/ci_cost.py report DIR ...` (the tables below), on this project's 8-core machine.
Runs, each a fresh clone:

| run | commit | cores | .ci/run wall | what else ran on the machine |
|---|---|---|---|---|
| before2 | b54d80c | 2 (taskset -c 0,1) | 3957 s (65.9 min), exit 1 (over .ci/walltime's 3600 s), 1467 passed | other work on cores 2-7 during parts of it: profiling runs of one characterization and one drawing at a time, and for about seven minutes of its last half hour every library cell and sized point drawn twice over six cores; test_22's figure (1514 s, 2978 core-s) is higher than the 1236 s the last landing's note measured for it on 2 cores |
| after8a | 7462dff | 8 | 1636 s (27.3 min), exit 0, 1468 passed | nothing |
| after8b | 3010345 | 8 | 1400 s (23.3 min), exit 0, 1469 passed | nothing |
| after2c | 3010345 | 2 (taskset -c 0,1) | stopped at 2460 s (41 min) in test_14, every test before it passed: it was waiting on 12 of the 38 characterizations of its early run, on course for more than 60 minutes | nothing |
| final8 | 7925595 | 8 | 1437 s (24.0 min), exit 0, 1469 passed; CPU of the whole run 8708 s | nothing |
| final2 | b42fe35 (7925595's code) | 2 (taskset -c 0,1) | 2721 s (45.4 min), exit 0, 1469 passed; CPU of the whole run 4895 s | at times other work on cores 2-7: block flows (`serec block allcells`, `python3 -m serec.block.table`) and block tests on up to six cores for about 25 of its 45 minutes |
| blocks8a | 901e11f (blocks/allcells added, its R+C extraction hierarchical) | 8 | 1220 s (20.3 min), exit 0, 1595 passed and 80 listed misses; CPU of the whole run 6220 s | nothing |
| blocks8b | 418e37d (allcells' R+C extraction flattened) | 8 | 1046 s (17.4 min), exit 0, 1591 passed and 84 listed misses; CPU of the whole run 5276 s | nothing |
| blocks2 | 418e37d | 2 (taskset -c 0,1) | 2566 s (42.8 min), exit 0, 1591 passed and 84 listed misses; CPU of the whole run 4705 s | nothing |
| drives8a | 45cd8e0 (the drives sized on the driven bench) | 8 | 1432 s (23.9 min), exit 2: 5 failed (test_20's xor2 front no longer dominating its start, the README's xor2 table, test_21's mixed array with KLayout nsdm/psdm errors, test_22's regeneration of iecrl_mux2_4 and the halved-delay case on it), 1740 passed and 16 listed misses | nothing |
| drives8b | dcb341e | 8 | 1360 s (22.7 min), exit 0, 1744 passed and 17 listed misses; CPU of the whole run 6557 s | nothing |
| drives2 | dcb341e | 2 (taskset -c 0,1) | 3077 s (51.3 min), exit 0, 1744 passed and 17 listed misses; CPU of the whole run 5612 s | nothing |
| flop8 | 5ba4f14 (iecrl_dffpc, the flip-flop read bench) | 8 | 1591 s (26.5 min), exit 0, 1864 passed and 4 listed misses; CPU of the whole run 7062 s | nothing |
| flop2 | 5ba4f14 | 2 (taskset -c 0,1) | 3081 s (51.3 min), exit 0, 1864 passed and 4 listed misses; CPU of the whole run 5561 s | nothing |
| flop2b | adb333b (the benches' one wiring function; the decks the same text) | 2 (taskset -c 0,1) | 3424 s (57.1 min), exit 0, 1864 passed and 4 listed misses | nothing |
| back8 | d3bfa7f (75712c5's code: the depth-aware Liberty taken back; text only after it) | 8 | 3297 s (55.0 min), exit 0, 1864 passed and 4 listed misses; CPU of the whole run 14058 s | nothing running; a depth measurement stopped (SIGSTOP) for its first 36 minutes, then ended, holding memory only |
| ci9 | df2cbf9 (the load-aware depth views, taken back in 40f3ac2) | 8 | 4447 s (74.1 min), exit 1: 1 failed (test_13b_flopread's committed report, not made again with the new Liberty), 1915 passed and 26 listed misses; CPU of the whole run 13775 s | nothing |
| ci10 | 42653bf (the depth views landed: own-load through arcs, 5 fF chains, provenance; the block SDC's valley-input false path) | 8 | 4260 s (71.0 min), exit 2: 1 failed (test_27b's extraction check: iecrl_or2_2 and iecrl_dffpc at ss, the sign-off's extraction not the depth data's), 2031 passed and 44 listed misses; CPU of the whole run 13640 s | nothing |


With the driven bench (a step of every I-ECRL cell's sign-off and of every sizing iterate) and the
drives sized on it, dcb341e took 1360 s (22.7 min) on 8 cores and 3077 s (51.3 min) on 2 (drives8b,
drives2), within SPEC's 60 minutes but past the 45-minute 2-core target of blocks2's time: on 2
cores test_14 grew from 1195 to 1387 s (the cells after the central ones signed off in its
fixtures, the driven bench among their steps) and test_20 from 177 to 352 s (its two xor2 sizing
runs: each iterate runs the driven bench, and every batch's new workers draw and extract the
bench's drivers again); test_26 (the driven bench's own tests) adds 52 s. Collected tests: 1675 ->
1761.

The last landing's own CI run of b54d80c on this machine's 8 cores took 1756 s (the tracker's
record of that stop; its per-test figures are not kept). after2c's tests up to test_13 took 852 s
(wall) against 890 s in before2; the early run at nice 19 had signed off the cells after the
central ones only 1420 s into the run, so on 2 cores it mostly slowed the tests beside it. From
7925595 on, the early runs start only where the session has 3 cores or more; on 2 the fixtures
run in their turn, as at 7462dff. Timed on 2 cores in full (final2): 2721 s, 21 s over the
2-core target of 45 minutes and within SPEC's 60 (with other work beside it for part of the run);
test_14's characterization of the cells after the central ones (char_more, in the foreground
there) is 1419 s of it, 2781 CPU-seconds. With blocks/allcells added and nothing else running,
418e37d took 2566 s (42.8 min) on 2 cores and 1046 s (17.4 min) on 8 (blocks2, blocks8b); the
collected tests went from 1469 to 1675, and the only ids gone are test_03b's two
test_committed_sdc_is_the_tables_and_the_specs cases, whose check (the SDC equal to the table's and
to SPEC's rows) now runs on the SDC each block run writes, as
test_sdc_the_run_wrote_is_the_tables_and_the_specs[tt, ss]. Between after8a and after8b the cells
after the central ones moved to an early run at nice 19 (tests/more_cells.py): test_14 fell from
490 to 154 s, and the tests before it took longer (test_03b 115 -> 187 s, test_02 110 -> 121 s) as
that run shares the machine with them.

From 901e11f on, the per-test counts of bench/ci_cost.py also hold the test cases of the small
pytest sessions tests/test_25_listed.py starts (its plugin rides along in them): the "failed" there
are those sessions' planted failures, not CI's; .ci/run's own last line gives CI's counts.

A test file's CPU seconds count the processes its tests waited for; the early runs
(tests/more_cells.py, tests/warm.py) are waited for at the session's end, so their CPU is in no
test file's figure (the "all tests" row of an after run leaves it out).

Collected test ids (`python3 -m pytest --collect-only -q tests`), b54d80c against this commit:
nothing dropped; two added (tests/test_14_energy.py::test_toggling_point_equals_a_run_here
[iecrl_buf-tt-20] and [iecrl_mux2_4_ll-ss-100]).

Runs of one tool on an input it had read already in the same session (by digest), left on
purpose: the determinism checks (`serec size` run twice, an extraction run twice, the same
iterate with a tool failing and at another frequency), the wrappers' own tests on kit cells,
`serec signoff iecrl_buf` as a command (test_02: the command itself is what is tested), three
xor2 iterates that both sizing loops and test_17 reach with the same sizes, and one iecrl_or2_hvt
iterate (test_21).

Measured and not done:
- Every load of a table point in one transient: ngspice's time grows with the circuit, so five
  copies of iecrl_mux2 with five loads took 0.369 s of analysis where one took 0.073 s (5.0x).
- KLayout: 2.3 s of every run is the program starting (its Ruby and Python bindings; an empty
  script takes as long); RUBYOPT=--disable-gems changes nothing.
- The characterization's numerics (time step, search resolution): its hold figures are resolved
  to 1/1024 of their search range (about 30 ps at 20 MHz), coarser than tol.liberty_regen (1 % or
  0.5 ps), so any change of step or search moves them past that tolerance. What changed runs
  exactly the same transients to the same figures.

## before2: rev b54d80c, cpus 0,1 (2 cores)

.ci/run: exit 1, wall 3957 s (65.9 min); tests: {'passed': 1467}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_22_liberty_more.py | 5 | 1513.7 | 2977.8 |
| test_14_energy.py | 23 | 364.5 | 724.2 |
| test_20_size_xor2.py | 10 | 350.6 | 490.7 |
| test_17_sizes.py | 141 | 305.1 | 603.4 |
| test_16_resim.py | 205 | 278.3 | 537.2 |
| test_13_liberty.py | 8 | 168.7 | 313.1 |
| test_02_gates.py | 97 | 145.0 | 229.2 |
| test_12_cascade.py | 8 | 130.4 | 253.0 |
| test_03b_block.py | 32 | 127.3 | 194.8 |
| test_23_datasheet.py | 36 | 106.4 | 106.7 |
| test_03c_block_energy.py | 5 | 88.2 | 88.1 |
| test_03a_fill.py | 31 | 82.1 | 82.5 |
| test_04_damaged.py | 15 | 40.5 | 40.8 |
| test_21_more_cells.py | 290 | 35.4 | 36.1 |
| test_03_tap.py | 6 | 28.3 | 29.0 |
| test_19_sizing.py | 22 | 25.0 | 27.1 |
| test_signoff_klayout.py | 11 | 23.4 | 23.5 |
| test_01_rules.py | 50 | 21.7 | 28.3 |
| test_09_clocking.py | 22 | 21.1 | 36.9 |
| test_15_verilog.py | 277 | 18.6 | 18.9 |
| test_08_generator.py | 28 | 17.4 | 17.4 |
| test_signoff_magic.py | 12 | 12.7 | 12.7 |
| test_10_models.py | 4 | 12.1 | 12.1 |
| test_05_limits.py | 28 | 11.1 | 11.2 |
| test_18_sizebench.py | 29 | 5.2 | 6.2 |
| test_06_cli.py | 9 | 5.1 | 6.6 |
| test_11_cmos.py | 29 | 4.7 | 4.7 |
| test_signoff_netgen.py | 7 | 1.1 | 1.1 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_24_ci_time.py | 6 | 0.0 | 0.0 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_22_liberty_more.py::test_committed_liberty_equals_a_fresh_run[tt] | 1512.0 | 2976.1 |
| tests/test_14_energy.py::test_every_point_ran | 360.9 | 719.2 |
| tests/test_17_sizes.py::test_sized_cell_is_drc_clean_between_taps[iecrl_buf-wn_lo-wp_lo-lp_lo] | 299.3 | 596.3 |
| tests/test_16_resim.py::test_every_deck_ran | 270.1 | 529.0 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 169.0 | 237.9 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 161.5 | 306.0 |
| tests/test_20_size_xor2.py::test_a_bad_start_improves | 131.7 | 188.6 |
| tests/test_12_cascade.py::test_every_point_ran | 97.4 | 187.6 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 85.0 | 166.3 |
| tests/test_03b_block.py::test_block_passes | 76.6 | 144.0 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 10 | 4 | 2 | 12 | 35 |
| demo3ff | 9 | 4 | 2 | 2 | 47 |
| fill1 | 4 | 0 | 4 | 0 | 11 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 32 | 22 | 20 | 11 | 91 |
| iecrl_dff | 27 | 11 | 9 | 11 | 67 |
| iecrl_mux2 | 7 | 2 | 2 | 10 | 28 |
| iecrl_mux2_2 | 7 | 1 | 2 | 9 | 25 |
| iecrl_mux2_2_hvt | 7 | 1 | 2 | 9 | 25 |
| iecrl_mux2_2_ll | 7 | 1 | 2 | 9 | 25 |
| iecrl_mux2_4 | 7 | 1 | 2 | 9 | 25 |
| iecrl_mux2_4_hvt | 7 | 1 | 2 | 9 | 25 |
| iecrl_mux2_4_ll | 7 | 1 | 2 | 9 | 26 |
| iecrl_mux2_hvt | 7 | 1 | 2 | 9 | 25 |
| iecrl_mux2_ll | 7 | 1 | 2 | 9 | 25 |
| iecrl_nand2 | 28 | 12 | 15 | 9 | 76 |
| iecrl_or2 | 7 | 1 | 2 | 9 | 25 |
| iecrl_or2_2 | 7 | 1 | 2 | 9 | 25 |
| iecrl_or2_2_hvt | 7 | 1 | 2 | 9 | 26 |
| iecrl_or2_2_ll | 7 | 1 | 2 | 9 | 25 |
| iecrl_or2_4 | 7 | 3 | 2 | 9 | 27 |
| iecrl_or2_4_hvt | 8 | 1 | 2 | 9 | 26 |
| iecrl_or2_4_ll | 7 | 1 | 2 | 9 | 25 |
| iecrl_or2_hvt | 7 | 4 | 3 | 9 | 29 |
| iecrl_or2_ll | 7 | 2 | 2 | 9 | 26 |
| iecrl_xor2 | 109 | 30 | 29 | 56 | 230 |
| n2n2p_nand2 | 7 | 2 | 2 | 9 | 27 |
| tap | 18 | 0 | 13 | 0 | 34 |
| tie | 10 | 3 | 2 | 9 | 29 |
| (none) | 119 | 7 | 14 | 88 | 260 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_02_gates.py | 70 | 19 | 25 | 24 | 138 |
| test_03_tap.py | 13 | 0 | 4 | 0 | 17 |
| test_03a_fill.py | 21 | 0 | 15 | 0 | 36 |
| test_03b_block.py | 13 | 4 | 2 | 3 | 47 |
| test_03c_block_energy.py | 0 | 0 | 0 | 2 | 11 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 8 | 0 | 0 | 16 | 24 |
| test_13_liberty.py | 14 | 0 | 0 | 12 | 43 |
| test_14_energy.py | 56 | 0 | 0 | 60 | 116 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 185 |
| test_16_resim.py | 95 | 19 | 38 | 106 | 258 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 9 | 3 | 3 | 2 | 17 |
| test_20_size_xor2.py | 98 | 26 | 26 | 50 | 200 |
| test_21_more_cells.py | 14 | 8 | 2 | 2 | 26 |
| test_22_liberty_more.py | 2 | 0 | 0 | 38 | 40 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 509, netgen 120, klayout 155, ngspice 370, openroad 7, sta 25, yosys 7, iverilog 197; of these on an input the same tool had already read (by digest): magic 6, netgen 24, ngspice 1

## after8a: rev 7462dff, cpus all (8 cores)

.ci/run: exit 0, wall 1636 s (27.3 min); tests: {'passed': 1468}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_14_energy.py | 25 | 490.3 | 3597.4 |
| test_20_size_xor2.py | 10 | 193.3 | 550.0 |
| test_12_cascade.py | 8 | 135.4 | 764.1 |
| test_03b_block.py | 32 | 115.5 | 182.0 |
| test_02_gates.py | 97 | 110.5 | 258.9 |
| test_13_liberty.py | 7 | 90.8 | 318.2 |
| test_23_datasheet.py | 36 | 68.3 | 149.0 |
| test_03c_block_energy.py | 5 | 42.5 | 83.7 |
| test_signoff_klayout.py | 11 | 39.9 | 40.2 |
| test_21_more_cells.py | 290 | 37.9 | 42.7 |
| test_04_damaged.py | 15 | 37.6 | 39.6 |
| test_03a_fill.py | 31 | 36.5 | 36.6 |
| test_17_sizes.py | 141 | 35.5 | 225.3 |
| test_16_resim.py | 205 | 28.0 | 108.9 |
| test_19_sizing.py | 22 | 26.1 | 40.4 |
| test_01_rules.py | 50 | 22.4 | 44.0 |
| test_15_verilog.py | 277 | 17.6 | 19.6 |
| test_09_clocking.py | 22 | 17.3 | 36.7 |
| test_signoff_magic.py | 12 | 16.9 | 16.9 |
| test_08_generator.py | 28 | 14.8 | 14.8 |
| test_10_models.py | 4 | 11.7 | 11.7 |
| test_05_limits.py | 28 | 10.4 | 10.4 |
| test_18_sizebench.py | 29 | 7.7 | 8.7 |
| test_06_cli.py | 9 | 5.2 | 15.6 |
| test_11_cmos.py | 29 | 4.6 | 4.6 |
| test_03_tap.py | 6 | 2.9 | 2.9 |
| test_22_liberty_more.py | 5 | 2.4 | 2.4 |
| test_signoff_netgen.py | 7 | 1.2 | 1.3 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_24_ci_time.py | 6 | 0.1 | 0.1 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_14_energy.py::test_every_point_ran | 484.9 | 3590.7 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 139.9 | 479.5 |
| tests/test_12_cascade.py::test_every_point_ran | 106.1 | 703.6 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 84.1 | 311.5 |
| tests/test_03b_block.py::test_block_passes | 64.7 | 131.1 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 56.4 | 192.7 |
| tests/test_03c_block_energy.py::test_synthesis_uses_kit_cells_only | 42.3 | 83.5 |
| tests/test_03b_block.py::test_figures_equal_the_hand_bench | 35.2 | 35.2 |
| tests/test_20_size_xor2.py::test_same_command_same_csv | 32.5 | 49.7 |
| tests/test_17_sizes.py::test_sized_cell_is_drc_clean_between_taps[iecrl_buf-wn_lo-wp_lo-lp_lo] | 29.9 | 210.2 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 31 |
| demo3ff | 9 | 4 | 2 | 2 | 47 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 26 | 21 | 20 | 11 | 84 |
| iecrl_dff | 21 | 10 | 9 | 11 | 60 |
| iecrl_mux2 | 5 | 2 | 2 | 10 | 26 |
| iecrl_mux2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 9 | 24 |
| iecrl_mux2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_nand2 | 22 | 11 | 15 | 9 | 69 |
| iecrl_or2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 9 | 24 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_4 | 5 | 3 | 2 | 9 | 25 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 9 | 24 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_hvt | 5 | 4 | 3 | 9 | 27 |
| iecrl_or2_ll | 5 | 2 | 2 | 9 | 24 |
| iecrl_xor2 | 103 | 29 | 29 | 56 | 223 |
| n2n2p_nand2 | 5 | 2 | 2 | 9 | 25 |
| tap | 9 | 0 | 3 | 0 | 15 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 103 | 7 | 14 | 90 | 246 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_02_gates.py | 66 | 13 | 25 | 24 | 128 |
| test_03_tap.py | 4 | 0 | 0 | 0 | 4 |
| test_03a_fill.py | 9 | 0 | 7 | 0 | 16 |
| test_03b_block.py | 13 | 4 | 2 | 3 | 47 |
| test_03c_block_energy.py | 0 | 0 | 0 | 2 | 11 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 95 | 19 | 38 | 92 | 244 |
| test_13_liberty.py | 0 | 0 | 0 | 12 | 29 |
| test_14_energy.py | 12 | 0 | 0 | 100 | 112 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 185 |
| test_16_resim.py | 0 | 0 | 0 | 30 | 30 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 9 | 3 | 3 | 2 | 17 |
| test_20_size_xor2.py | 98 | 26 | 26 | 50 | 200 |
| test_21_more_cells.py | 14 | 8 | 2 | 2 | 26 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 416, netgen 114, klayout 143, ngspice 372, openroad 7, sta 25, yosys 7, iverilog 197; of these on an input the same tool had already read (by digest): magic 3, netgen 18, ngspice 1

## after8b: rev 3010345, cpus all (8 cores)

.ci/run: exit 0, wall 1400 s (23.3 min); tests: {'passed': 1469}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_20_size_xor2.py | 10 | 195.0 | 564.6 |
| test_03b_block.py | 32 | 186.6 | 294.7 |
| test_14_energy.py | 25 | 154.0 | 344.0 |
| test_02_gates.py | 97 | 120.6 | 313.1 |
| test_13_liberty.py | 8 | 116.0 | 356.7 |
| test_03c_block_energy.py | 5 | 80.4 | 139.4 |
| test_12_cascade.py | 8 | 72.2 | 292.7 |
| test_04_damaged.py | 15 | 60.4 | 61.7 |
| test_23_datasheet.py | 36 | 53.7 | 116.7 |
| test_17_sizes.py | 141 | 46.3 | 322.3 |
| test_21_more_cells.py | 290 | 37.7 | 42.5 |
| test_01_rules.py | 50 | 33.5 | 71.5 |
| test_16_resim.py | 205 | 32.9 | 130.0 |
| test_19_sizing.py | 22 | 27.1 | 41.4 |
| test_09_clocking.py | 22 | 23.4 | 48.1 |
| test_08_generator.py | 28 | 22.4 | 22.4 |
| test_signoff_klayout.py | 11 | 22.3 | 22.4 |
| test_15_verilog.py | 277 | 18.5 | 20.5 |
| test_05_limits.py | 28 | 15.7 | 15.6 |
| test_10_models.py | 4 | 13.4 | 13.4 |
| test_03a_fill.py | 31 | 13.3 | 65.1 |
| test_signoff_magic.py | 12 | 13.0 | 13.0 |
| test_18_sizebench.py | 29 | 7.7 | 8.7 |
| test_06_cli.py | 9 | 7.5 | 16.3 |
| test_11_cmos.py | 29 | 5.2 | 5.2 |
| test_03_tap.py | 6 | 4.6 | 4.6 |
| test_22_liberty_more.py | 5 | 2.3 | 2.3 |
| test_signoff_netgen.py | 7 | 1.1 | 1.1 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_24_ci_time.py | 6 | 0.0 | 0.0 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_14_energy.py::test_every_point_ran | 148.8 | 337.4 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 143.9 | 496.3 |
| tests/test_03b_block.py::test_block_passes | 111.6 | 220.2 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 106.5 | 347.3 |
| tests/test_03c_block_energy.py::test_synthesis_uses_kit_cells_only | 79.9 | 138.9 |
| tests/test_03b_block.py::test_figures_equal_the_hand_bench | 52.3 | 52.0 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 43.9 | 221.4 |
| tests/test_17_sizes.py::test_sized_cell_is_drc_clean_between_taps[iecrl_buf-wn_lo-wp_lo-lp_lo] | 40.8 | 307.4 |
| tests/test_12_cascade.py::test_every_point_ran | 40.7 | 219.9 |
| tests/test_20_size_xor2.py::test_same_command_same_csv | 32.0 | 49.1 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 31 |
| demo3ff | 9 | 4 | 2 | 2 | 47 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 26 | 21 | 20 | 11 | 84 |
| iecrl_dff | 21 | 10 | 9 | 11 | 60 |
| iecrl_mux2 | 5 | 2 | 2 | 10 | 26 |
| iecrl_mux2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 9 | 24 |
| iecrl_mux2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_nand2 | 22 | 11 | 15 | 9 | 69 |
| iecrl_or2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 9 | 24 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_4 | 5 | 2 | 2 | 9 | 24 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 9 | 24 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_hvt | 5 | 3 | 3 | 9 | 26 |
| iecrl_or2_ll | 5 | 2 | 2 | 9 | 24 |
| iecrl_xor2 | 103 | 29 | 29 | 56 | 223 |
| n2n2p_nand2 | 5 | 2 | 2 | 9 | 25 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 102 | 7 | 15 | 90 | 246 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| (between tests) | 1 | 0 | 0 | 0 | 1 |
| test_01_rules.py | 3 | 0 | 2 | 0 | 5 |
| test_02_gates.py | 124 | 24 | 52 | 65 | 265 |
| test_03_tap.py | 6 | 0 | 0 | 2 | 8 |
| test_03a_fill.py | 14 | 1 | 10 | 2 | 27 |
| test_03b_block.py | 41 | 11 | 8 | 42 | 127 |
| test_03c_block_energy.py | 0 | 0 | 0 | 4 | 13 |
| test_04_damaged.py | 15 | 5 | 4 | 11 | 35 |
| test_05_limits.py | 2 | 0 | 2 | 3 | 7 |
| test_06_cli.py | 2 | 0 | 0 | 1 | 3 |
| test_08_generator.py | 0 | 0 | 0 | 3 | 3 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 8 | 8 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 18 | 18 |
| test_13_liberty.py | 0 | 0 | 0 | 16 | 33 |
| test_14_energy.py | 10 | 0 | 0 | 69 | 79 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 185 |
| test_16_resim.py | 0 | 0 | 0 | 30 | 30 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 9 | 3 | 3 | 2 | 17 |
| test_20_size_xor2.py | 98 | 26 | 26 | 50 | 200 |
| test_21_more_cells.py | 12 | 6 | 2 | 2 | 22 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 414, netgen 112, klayout 143, ngspice 372, openroad 7, sta 25, yosys 7, iverilog 197; of these on an input the same tool had already read (by digest): magic 4, netgen 16, ngspice 1

## final8: rev 7925595, cpus all (8 cores)

.ci/run: exit 0, wall 1437 s (24.0 min), CPU 8708 s in all; tests: {'passed': 1469}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_03b_block.py | 32 | 188.3 | 296.7 |
| test_20_size_xor2.py | 10 | 181.3 | 524.2 |
| test_14_energy.py | 25 | 150.1 | 316.8 |
| test_02_gates.py | 97 | 137.2 | 340.8 |
| test_13_liberty.py | 8 | 121.9 | 395.9 |
| test_03c_block_energy.py | 5 | 82.7 | 163.8 |
| test_12_cascade.py | 8 | 75.0 | 328.2 |
| test_04_damaged.py | 15 | 67.8 | 69.1 |
| test_23_datasheet.py | 36 | 56.4 | 128.8 |
| test_17_sizes.py | 141 | 45.3 | 299.8 |
| test_21_more_cells.py | 290 | 40.5 | 45.4 |
| test_01_rules.py | 50 | 35.7 | 73.7 |
| test_16_resim.py | 205 | 29.0 | 122.9 |
| test_09_clocking.py | 22 | 27.4 | 55.1 |
| test_19_sizing.py | 22 | 26.8 | 41.0 |
| test_signoff_klayout.py | 11 | 23.7 | 23.8 |
| test_08_generator.py | 28 | 19.5 | 19.4 |
| test_05_limits.py | 28 | 19.1 | 18.9 |
| test_10_models.py | 4 | 18.1 | 17.9 |
| test_15_verilog.py | 277 | 16.9 | 18.8 |
| test_signoff_magic.py | 12 | 13.0 | 13.0 |
| test_03a_fill.py | 31 | 12.9 | 65.3 |
| test_06_cli.py | 9 | 8.6 | 17.2 |
| test_18_sizebench.py | 29 | 8.3 | 9.3 |
| test_11_cmos.py | 29 | 7.2 | 7.1 |
| test_03_tap.py | 6 | 5.2 | 5.1 |
| test_22_liberty_more.py | 5 | 2.4 | 2.4 |
| test_signoff_netgen.py | 7 | 1.1 | 1.1 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_24_ci_time.py | 6 | 0.0 | 0.0 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_14_energy.py::test_every_point_ran | 145.5 | 310.6 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 129.5 | 454.9 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 113.8 | 387.9 |
| tests/test_03b_block.py::test_block_passes | 104.1 | 212.8 |
| tests/test_03c_block_energy.py::test_synthesis_uses_kit_cells_only | 81.4 | 81.2 |
| tests/test_03b_block.py::test_figures_equal_the_hand_bench | 59.3 | 59.2 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 50.8 | 239.0 |
| tests/test_12_cascade.py::test_figure_holds_on_a_hand_written_bench[tt] | 40.0 | 95.8 |
| tests/test_17_sizes.py::test_sized_cell_is_drc_clean_between_taps[iecrl_buf-wn_lo-wp_lo-lp_lo] | 39.0 | 284.1 |
| tests/test_12_cascade.py::test_every_point_ran | 35.0 | 232.3 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 31 |
| demo3ff | 9 | 4 | 2 | 2 | 47 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 26 | 21 | 20 | 11 | 84 |
| iecrl_dff | 21 | 10 | 9 | 11 | 60 |
| iecrl_mux2 | 5 | 2 | 2 | 10 | 26 |
| iecrl_mux2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 9 | 24 |
| iecrl_mux2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_nand2 | 22 | 11 | 15 | 9 | 69 |
| iecrl_or2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 9 | 24 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_4 | 5 | 2 | 2 | 9 | 24 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 9 | 24 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_hvt | 5 | 3 | 3 | 9 | 26 |
| iecrl_or2_ll | 5 | 2 | 2 | 9 | 24 |
| iecrl_xor2 | 103 | 29 | 29 | 56 | 223 |
| n2n2p_nand2 | 5 | 2 | 2 | 9 | 25 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 102 | 7 | 15 | 90 | 246 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_01_rules.py | 4 | 0 | 3 | 0 | 7 |
| test_02_gates.py | 132 | 25 | 53 | 71 | 281 |
| test_03_tap.py | 8 | 1 | 5 | 2 | 16 |
| test_03a_fill.py | 12 | 0 | 7 | 0 | 19 |
| test_03b_block.py | 33 | 10 | 4 | 38 | 110 |
| test_03c_block_energy.py | 0 | 0 | 0 | 10 | 19 |
| test_04_damaged.py | 15 | 5 | 4 | 12 | 36 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 2 | 4 |
| test_08_generator.py | 0 | 0 | 0 | 1 | 1 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 14 | 14 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 17 | 34 |
| test_14_energy.py | 10 | 0 | 0 | 68 | 78 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 185 |
| test_16_resim.py | 0 | 0 | 0 | 30 | 30 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 9 | 3 | 3 | 2 | 17 |
| test_20_size_xor2.py | 98 | 26 | 26 | 50 | 200 |
| test_21_more_cells.py | 12 | 6 | 2 | 2 | 22 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 414, netgen 112, klayout 143, ngspice 372, openroad 7, sta 25, yosys 7, iverilog 197; of these on an input the same tool had already read (by digest): magic 4, netgen 16, ngspice 1

## final2: rev b42fe35, cpus 0,1 (2 cores)

.ci/run: exit 0, wall 2721 s (45.4 min), CPU 4895 s in all; tests: {'passed': 1469}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_14_energy.py | 25 | 1422.9 | 2786.6 |
| test_20_size_xor2.py | 10 | 252.2 | 423.9 |
| test_17_sizes.py | 141 | 208.6 | 410.9 |
| test_02_gates.py | 97 | 117.6 | 189.2 |
| test_13_liberty.py | 8 | 112.6 | 214.3 |
| test_12_cascade.py | 8 | 97.4 | 186.9 |
| test_03b_block.py | 32 | 92.1 | 139.9 |
| test_23_datasheet.py | 36 | 72.3 | 100.1 |
| test_21_more_cells.py | 290 | 39.9 | 40.5 |
| test_16_resim.py | 205 | 39.1 | 68.1 |
| test_03c_block_energy.py | 5 | 34.3 | 67.5 |
| test_04_damaged.py | 15 | 32.5 | 32.8 |
| test_19_sizing.py | 22 | 24.1 | 25.9 |
| test_signoff_klayout.py | 11 | 22.2 | 22.3 |
| test_03a_fill.py | 31 | 18.8 | 32.4 |
| test_01_rules.py | 50 | 16.7 | 22.5 |
| test_15_verilog.py | 277 | 16.7 | 17.0 |
| test_09_clocking.py | 22 | 16.3 | 28.5 |
| test_signoff_magic.py | 12 | 12.1 | 12.1 |
| test_08_generator.py | 28 | 11.9 | 11.9 |
| test_10_models.py | 4 | 10.0 | 10.0 |
| test_05_limits.py | 28 | 8.7 | 8.8 |
| test_18_sizebench.py | 29 | 7.1 | 8.0 |
| test_11_cmos.py | 29 | 5.2 | 5.2 |
| test_06_cli.py | 9 | 4.0 | 5.4 |
| test_22_liberty_more.py | 5 | 3.2 | 3.2 |
| test_03_tap.py | 6 | 2.2 | 2.2 |
| test_signoff_netgen.py | 7 | 1.0 | 1.0 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_24_ci_time.py | 6 | 0.0 | 0.0 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_14_energy.py::test_every_point_ran | 1418.6 | 2781.0 |
| tests/test_17_sizes.py::test_sized_cell_is_drc_clean_between_taps[iecrl_buf-wn_lo-wp_lo-lp_lo] | 203.6 | 404.7 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 198.7 | 356.4 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 107.5 | 209.2 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 74.2 | 143.4 |
| tests/test_12_cascade.py::test_every_point_ran | 69.7 | 138.2 |
| tests/test_03b_block.py::test_block_passes | 54.4 | 102.3 |
| tests/test_03c_block_energy.py::test_synthesis_uses_kit_cells_only | 34.1 | 67.2 |
| tests/test_20_size_xor2.py::test_same_command_same_csv | 33.3 | 47.3 |
| tests/test_16_resim.py::test_every_deck_ran | 31.2 | 60.2 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 31 |
| demo3ff | 9 | 4 | 2 | 2 | 47 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 26 | 21 | 20 | 11 | 84 |
| iecrl_dff | 21 | 10 | 9 | 11 | 60 |
| iecrl_mux2 | 5 | 2 | 2 | 10 | 26 |
| iecrl_mux2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 9 | 24 |
| iecrl_mux2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_nand2 | 22 | 11 | 15 | 9 | 69 |
| iecrl_or2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 9 | 24 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_4 | 5 | 2 | 2 | 9 | 24 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 9 | 24 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_hvt | 5 | 3 | 3 | 9 | 26 |
| iecrl_or2_ll | 5 | 2 | 2 | 9 | 24 |
| iecrl_xor2 | 103 | 29 | 29 | 56 | 223 |
| n2n2p_nand2 | 5 | 2 | 2 | 9 | 25 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 102 | 7 | 15 | 90 | 246 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_02_gates.py | 66 | 13 | 25 | 24 | 128 |
| test_03_tap.py | 4 | 0 | 0 | 0 | 4 |
| test_03a_fill.py | 9 | 0 | 7 | 0 | 16 |
| test_03b_block.py | 13 | 4 | 2 | 3 | 47 |
| test_03c_block_energy.py | 0 | 0 | 0 | 2 | 11 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 12 | 29 |
| test_14_energy.py | 107 | 19 | 38 | 176 | 340 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 185 |
| test_16_resim.py | 0 | 0 | 0 | 30 | 30 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 9 | 3 | 3 | 2 | 17 |
| test_20_size_xor2.py | 98 | 26 | 26 | 50 | 200 |
| test_21_more_cells.py | 12 | 6 | 2 | 2 | 22 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 414, netgen 112, klayout 143, ngspice 372, openroad 7, sta 25, yosys 7, iverilog 197; of these on an input the same tool had already read (by digest): magic 4, netgen 16, ngspice 1

## blocks8b: rev 418e37d, cpus all (8 cores)

.ci/run: exit 0, wall 1046 s (17.4 min), CPU 5276 s in all; tests: {'passed': 1682, 'failed': 3}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_03d_allcells.py | 174 | 338.0 | 700.4 |
| test_20_size_xor2.py | 10 | 112.7 | 309.1 |
| test_03b_block.py | 55 | 103.4 | 170.6 |
| test_02_gates.py | 97 | 67.6 | 179.4 |
| test_13_liberty.py | 8 | 60.6 | 203.0 |
| test_12_cascade.py | 8 | 39.1 | 155.7 |
| test_23_datasheet.py | 36 | 35.0 | 72.1 |
| test_03c_block_energy.py | 5 | 33.6 | 65.8 |
| test_14_energy.py | 25 | 27.9 | 192.7 |
| test_04_damaged.py | 15 | 27.0 | 28.7 |
| test_21_more_cells.py | 290 | 22.4 | 26.6 |
| test_17_sizes.py | 141 | 21.7 | 138.7 |
| test_19_sizing.py | 22 | 17.6 | 30.2 |
| test_signoff_klayout.py | 11 | 16.9 | 17.0 |
| test_01_rules.py | 50 | 16.5 | 51.6 |
| test_16_resim.py | 205 | 14.1 | 53.6 |
| test_15_verilog.py | 277 | 11.8 | 13.5 |
| test_09_clocking.py | 22 | 11.5 | 24.5 |
| test_08_generator.py | 28 | 9.5 | 9.5 |
| test_signoff_magic.py | 12 | 8.9 | 8.9 |
| test_10_models.py | 4 | 7.3 | 7.3 |
| test_05_limits.py | 28 | 7.0 | 7.0 |
| test_03a_fill.py | 31 | 6.5 | 35.0 |
| test_18_sizebench.py | 29 | 5.5 | 6.2 |
| test_06_cli.py | 9 | 3.3 | 12.4 |
| test_11_cmos.py | 29 | 3.3 | 3.3 |
| test_03_tap.py | 6 | 2.5 | 2.5 |
| test_25_listed.py | 9 | 1.8 | 5.9 |
| test_22_liberty_more.py | 5 | 1.7 | 1.7 |
| test_signoff_netgen.py | 7 | 0.8 | 0.8 |
| test_kitxor.py | 11 | 0.0 | 0.0 |
| test_24_ci_time.py | 6 | 0.0 | 0.0 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |
| listed_cases.py | 4 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_03d_allcells.py::test_router_converged_to_zero | 337.9 | 700.3 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 79.4 | 264.7 |
| tests/test_03b_block.py::test_block_passes | 56.2 | 113.4 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 55.6 | 198.0 |
| tests/test_03c_block_energy.py::test_synthesis_uses_kit_cells_only | 33.4 | 65.6 |
| tests/test_03b_block.py::test_figures_equal_the_hand_bench | 30.2 | 30.1 |
| tests/test_14_energy.py::test_every_point_ran | 24.5 | 188.4 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 23.5 | 121.8 |
| tests/test_20_size_xor2.py::test_same_command_same_csv | 20.3 | 31.4 |
| tests/test_12_cascade.py::test_every_point_ran | 19.7 | 116.7 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 63 |
| demo3ff | 9 | 8 | 2 | 2 | 75 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 26 | 21 | 20 | 11 | 84 |
| iecrl_dff | 21 | 10 | 9 | 11 | 60 |
| iecrl_mux2 | 5 | 2 | 2 | 10 | 26 |
| iecrl_mux2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 9 | 24 |
| iecrl_mux2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_nand2 | 22 | 11 | 15 | 9 | 69 |
| iecrl_or2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 9 | 24 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_4 | 5 | 2 | 2 | 9 | 24 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 9 | 24 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_hvt | 5 | 3 | 3 | 9 | 26 |
| iecrl_or2_ll | 5 | 2 | 2 | 9 | 24 |
| iecrl_xor2 | 103 | 29 | 29 | 56 | 223 |
| n2n2p_nand2 | 5 | 2 | 2 | 9 | 25 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 107 | 10 | 16 | 92 | 262 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_01_rules.py | 2 | 0 | 2 | 0 | 4 |
| test_02_gates.py | 117 | 23 | 45 | 64 | 249 |
| test_03_tap.py | 7 | 0 | 1 | 0 | 8 |
| test_03a_fill.py | 12 | 0 | 13 | 0 | 25 |
| test_03b_block.py | 51 | 17 | 11 | 47 | 175 |
| test_03c_block_energy.py | 0 | 0 | 0 | 3 | 12 |
| test_03d_allcells.py | 5 | 3 | 1 | 31 | 77 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 12 | 29 |
| test_14_energy.py | 10 | 0 | 0 | 62 | 72 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 185 |
| test_16_resim.py | 0 | 0 | 0 | 30 | 30 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 9 | 3 | 3 | 2 | 17 |
| test_20_size_xor2.py | 98 | 26 | 26 | 50 | 200 |
| test_21_more_cells.py | 12 | 6 | 2 | 2 | 22 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 419, netgen 119, klayout 144, ngspice 374, openroad 10, sta 27, yosys 7, iverilog 253; of these on an input the same tool had already read (by digest): magic 4, netgen 18, ngspice 1

## blocks2: rev 418e37d, cpus 0,1 (2 cores)

.ci/run: exit 0, wall 2566 s (42.8 min), CPU 4705 s in all; tests: {'passed': 1682, 'failed': 3}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_14_energy.py | 25 | 1194.9 | 2345.6 |
| test_03d_allcells.py | 174 | 355.3 | 691.9 |
| test_20_size_xor2.py | 10 | 176.9 | 305.5 |
| test_17_sizes.py | 141 | 164.0 | 322.4 |
| test_13_liberty.py | 8 | 97.5 | 185.2 |
| test_03b_block.py | 55 | 92.1 | 138.5 |
| test_02_gates.py | 97 | 90.5 | 144.0 |
| test_12_cascade.py | 8 | 79.4 | 153.7 |
| test_23_datasheet.py | 36 | 49.2 | 67.1 |
| test_16_resim.py | 205 | 30.6 | 55.3 |
| test_04_damaged.py | 15 | 30.3 | 30.6 |
| test_03c_block_energy.py | 5 | 29.6 | 58.0 |
| test_21_more_cells.py | 290 | 23.5 | 24.1 |
| test_19_sizing.py | 22 | 16.9 | 18.7 |
| test_signoff_klayout.py | 11 | 15.9 | 15.9 |
| test_03a_fill.py | 31 | 15.0 | 25.8 |
| test_09_clocking.py | 22 | 14.9 | 26.2 |
| test_01_rules.py | 50 | 12.9 | 18.0 |
| test_15_verilog.py | 277 | 12.2 | 12.5 |
| test_08_generator.py | 28 | 11.4 | 11.4 |
| test_signoff_magic.py | 12 | 8.9 | 8.9 |
| test_10_models.py | 4 | 8.2 | 8.2 |
| test_05_limits.py | 28 | 7.7 | 7.7 |
| test_18_sizebench.py | 29 | 5.5 | 6.2 |
| test_06_cli.py | 9 | 3.4 | 4.7 |
| test_11_cmos.py | 29 | 3.2 | 3.2 |
| test_22_liberty_more.py | 5 | 2.0 | 2.0 |
| test_03_tap.py | 6 | 1.9 | 1.9 |
| test_25_listed.py | 9 | 1.8 | 2.4 |
| test_signoff_netgen.py | 7 | 0.8 | 0.8 |
| test_kitxor.py | 11 | 0.0 | 0.0 |
| test_24_ci_time.py | 6 | 0.0 | 0.0 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |
| listed_cases.py | 4 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_14_energy.py::test_every_point_ran | 1191.4 | 2341.1 |
| tests/test_03d_allcells.py::test_router_converged_to_zero | 355.3 | 691.9 |
| tests/test_17_sizes.py::test_sized_cell_is_drc_clean_between_taps[iecrl_buf-wn_lo-wp_lo-lp_lo] | 160.1 | 317.3 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 142.4 | 261.4 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 92.8 | 180.6 |
| tests/test_12_cascade.py::test_every_point_ran | 57.7 | 115.0 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 54.1 | 105.2 |
| tests/test_03b_block.py::test_block_passes | 51.5 | 96.3 |
| tests/test_03c_block_energy.py::test_synthesis_uses_kit_cells_only | 29.4 | 57.8 |
| tests/test_03b_block.py::test_figures_equal_the_hand_bench | 26.7 | 26.7 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 63 |
| demo3ff | 9 | 8 | 2 | 2 | 75 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 26 | 21 | 20 | 11 | 84 |
| iecrl_dff | 21 | 10 | 9 | 11 | 60 |
| iecrl_mux2 | 5 | 2 | 2 | 10 | 26 |
| iecrl_mux2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4 | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 9 | 24 |
| iecrl_mux2_hvt | 5 | 1 | 2 | 9 | 23 |
| iecrl_mux2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_nand2 | 22 | 11 | 15 | 9 | 69 |
| iecrl_or2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2 | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 9 | 24 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_4 | 5 | 2 | 2 | 9 | 24 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 9 | 24 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 9 | 23 |
| iecrl_or2_hvt | 5 | 3 | 3 | 9 | 26 |
| iecrl_or2_ll | 5 | 2 | 2 | 9 | 24 |
| iecrl_xor2 | 103 | 29 | 29 | 56 | 223 |
| n2n2p_nand2 | 5 | 2 | 2 | 9 | 25 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 107 | 10 | 16 | 92 | 262 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_02_gates.py | 66 | 13 | 25 | 24 | 128 |
| test_03_tap.py | 4 | 0 | 0 | 0 | 4 |
| test_03a_fill.py | 9 | 0 | 7 | 0 | 16 |
| test_03b_block.py | 13 | 8 | 2 | 3 | 75 |
| test_03c_block_energy.py | 0 | 0 | 0 | 2 | 11 |
| test_03d_allcells.py | 5 | 3 | 1 | 2 | 48 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 12 | 29 |
| test_14_energy.py | 107 | 19 | 38 | 176 | 340 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 185 |
| test_16_resim.py | 0 | 0 | 0 | 30 | 30 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 9 | 3 | 3 | 2 | 17 |
| test_20_size_xor2.py | 98 | 26 | 26 | 50 | 200 |
| test_21_more_cells.py | 12 | 6 | 2 | 2 | 22 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 419, netgen 119, klayout 144, ngspice 374, openroad 10, sta 27, yosys 7, iverilog 253; of these on an input the same tool had already read (by digest): magic 4, netgen 18, ngspice 1

## Side by side

| test file | before2 wall s / CPU s | after8a wall s / CPU s | after8b wall s / CPU s | final8 wall s / CPU s |
|---|---|---|---|---|
| test_22_liberty_more.py | 1514 / 2978 | 2 / 2 | 2 / 2 | 2 / 2 |
| test_14_energy.py | 364 / 724 | 490 / 3597 | 154 / 344 | 150 / 317 |
| test_20_size_xor2.py | 351 / 491 | 193 / 550 | 195 / 565 | 181 / 524 |
| test_17_sizes.py | 305 / 603 | 36 / 225 | 46 / 322 | 45 / 300 |
| test_16_resim.py | 278 / 537 | 28 / 109 | 33 / 130 | 29 / 123 |
| test_03b_block.py | 127 / 195 | 115 / 182 | 187 / 295 | 188 / 297 |
| test_13_liberty.py | 169 / 313 | 91 / 318 | 116 / 357 | 122 / 396 |
| test_02_gates.py | 145 / 229 | 111 / 259 | 121 / 313 | 137 / 341 |
| test_12_cascade.py | 130 / 253 | 135 / 764 | 72 / 293 | 75 / 328 |
| test_23_datasheet.py | 106 / 107 | 68 / 149 | 54 / 117 | 56 / 129 |
| test_03c_block_energy.py | 88 / 88 | 43 / 84 | 80 / 139 | 83 / 164 |
| test_03a_fill.py | 82 / 82 | 36 / 37 | 13 / 65 | 13 / 65 |
| test_04_damaged.py | 41 / 41 | 38 / 40 | 60 / 62 | 68 / 69 |
| test_21_more_cells.py | 35 / 36 | 38 / 43 | 38 / 43 | 41 / 45 |
| test_signoff_klayout.py | 23 / 23 | 40 / 40 | 22 / 22 | 24 / 24 |
| test_01_rules.py | 22 / 28 | 22 / 44 | 34 / 71 | 36 / 74 |
| test_03_tap.py | 28 / 29 | 3 / 3 | 5 / 5 | 5 / 5 |
| test_09_clocking.py | 21 / 37 | 17 / 37 | 23 / 48 | 27 / 55 |
| test_19_sizing.py | 25 / 27 | 26 / 40 | 27 / 41 | 27 / 41 |
| test_08_generator.py | 17 / 17 | 15 / 15 | 22 / 22 | 20 / 19 |
| test_05_limits.py | 11 / 11 | 10 / 10 | 16 / 16 | 19 / 19 |
| test_15_verilog.py | 19 / 19 | 18 / 20 | 19 / 21 | 17 / 19 |
| test_10_models.py | 12 / 12 | 12 / 12 | 13 / 13 | 18 / 18 |
| test_signoff_magic.py | 13 / 13 | 17 / 17 | 13 / 13 | 13 / 13 |
| test_06_cli.py | 5 / 7 | 5 / 16 | 8 / 16 | 9 / 17 |
| test_18_sizebench.py | 5 / 6 | 8 / 9 | 8 / 9 | 8 / 9 |
| test_11_cmos.py | 5 / 5 | 5 / 5 | 5 / 5 | 7 / 7 |
| test_signoff_netgen.py | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| test_kitxor.py | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| test_24_ci_time.py | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| test_07_signoff_constants.py | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| all tests | 3944 / 6913 | 1624 / 6627 | 1387 / 3350 | 1421 / 3422 |

Tool runs per cell, side by side:

| cell | before2: magic / netgen / klayout / ngspice | after8a: magic / netgen / klayout / ngspice | after8b: magic / netgen / klayout / ngspice | final8: magic / netgen / klayout / ngspice |
|---|---|---|---|---|
| cmos_inv | 10 / 4 / 2 / 12 | 7 / 3 / 2 / 12 | 7 / 3 / 2 / 12 | 7 / 3 / 2 / 12 |
| demo3ff | 9 / 4 / 2 / 2 | 9 / 4 / 2 / 2 | 9 / 4 / 2 / 2 | 9 / 4 / 2 / 2 |
| fill1 | 4 / 0 / 4 / 0 | 4 / 0 / 2 / 0 | 4 / 0 / 2 / 0 | 4 / 0 / 2 / 0 |
| fill2 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 |
| fill4 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 |
| fill8 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 |
| iecrl_buf | 32 / 22 / 20 / 11 | 26 / 21 / 20 / 11 | 26 / 21 / 20 / 11 | 26 / 21 / 20 / 11 |
| iecrl_dff | 27 / 11 / 9 / 11 | 21 / 10 / 9 / 11 | 21 / 10 / 9 / 11 | 21 / 10 / 9 / 11 |
| iecrl_mux2 | 7 / 2 / 2 / 10 | 5 / 2 / 2 / 10 | 5 / 2 / 2 / 10 | 5 / 2 / 2 / 10 |
| iecrl_mux2_2 | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_mux2_2_hvt | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_mux2_2_ll | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_mux2_4 | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_mux2_4_hvt | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_mux2_4_ll | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_mux2_hvt | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_mux2_ll | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_nand2 | 28 / 12 / 15 / 9 | 22 / 11 / 15 / 9 | 22 / 11 / 15 / 9 | 22 / 11 / 15 / 9 |
| iecrl_or2 | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_or2_2 | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_or2_2_hvt | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_or2_2_ll | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_or2_4 | 7 / 3 / 2 / 9 | 5 / 3 / 2 / 9 | 5 / 2 / 2 / 9 | 5 / 2 / 2 / 9 |
| iecrl_or2_4_hvt | 8 / 1 / 2 / 9 | 6 / 1 / 2 / 9 | 6 / 1 / 2 / 9 | 6 / 1 / 2 / 9 |
| iecrl_or2_4_ll | 7 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 | 5 / 1 / 2 / 9 |
| iecrl_or2_hvt | 7 / 4 / 3 / 9 | 5 / 4 / 3 / 9 | 5 / 3 / 3 / 9 | 5 / 3 / 3 / 9 |
| iecrl_or2_ll | 7 / 2 / 2 / 9 | 5 / 2 / 2 / 9 | 5 / 2 / 2 / 9 | 5 / 2 / 2 / 9 |
| iecrl_xor2 | 109 / 30 / 29 / 56 | 103 / 29 / 29 / 56 | 103 / 29 / 29 / 56 | 103 / 29 / 29 / 56 |
| n2n2p_nand2 | 7 / 2 / 2 / 9 | 5 / 2 / 2 / 9 | 5 / 2 / 2 / 9 | 5 / 2 / 2 / 9 |
| tap | 18 / 0 / 13 / 0 | 9 / 0 / 3 / 0 | 8 / 0 / 2 / 0 | 8 / 0 / 2 / 0 |
| tie | 10 / 3 / 2 / 9 | 7 / 2 / 2 / 9 | 7 / 2 / 2 / 9 | 7 / 2 / 2 / 9 |
| (none) | 119 / 7 / 14 / 88 | 103 / 7 / 14 / 90 | 102 / 7 / 15 / 90 | 102 / 7 / 15 / 90 |

## drives8b: rev dcb341e, cpus all (8 cores)

.ci/run: exit 0, wall 1360 s (22.7 min), CPU 6557 s in all; tests: {'passed': 1769, 'failed': 3}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_03d_allcells.py | 174 | 386.3 | 771.9 |
| test_20_size_xor2.py | 10 | 232.4 | 736.5 |
| test_03b_block.py | 55 | 112.0 | 181.0 |
| test_02_gates.py | 105 | 95.9 | 253.3 |
| test_13_liberty.py | 14 | 63.2 | 213.9 |
| test_26_driven.py | 33 | 54.5 | 55.9 |
| test_12_cascade.py | 8 | 43.9 | 177.2 |
| test_23_datasheet.py | 36 | 37.4 | 78.0 |
| test_03c_block_energy.py | 5 | 33.4 | 65.6 |
| test_21_more_cells.py | 328 | 31.1 | 35.4 |
| test_14_energy.py | 25 | 30.2 | 209.6 |
| test_04_damaged.py | 15 | 28.8 | 30.5 |
| test_17_sizes.py | 141 | 25.6 | 163.1 |
| test_01_rules.py | 50 | 23.7 | 57.9 |
| test_19_sizing.py | 22 | 20.5 | 33.2 |
| test_16_resim.py | 205 | 18.4 | 61.2 |
| test_signoff_klayout.py | 11 | 17.7 | 17.7 |
| test_15_verilog.py | 277 | 13.8 | 15.6 |
| test_09_clocking.py | 22 | 12.8 | 27.4 |
| test_08_generator.py | 28 | 11.1 | 11.1 |
| test_signoff_magic.py | 12 | 9.1 | 9.1 |
| test_10_models.py | 4 | 8.8 | 8.7 |
| test_05_limits.py | 28 | 8.1 | 8.2 |
| test_03a_fill.py | 31 | 6.4 | 35.5 |
| test_18_sizebench.py | 29 | 6.0 | 6.7 |
| test_06_cli.py | 9 | 3.9 | 13.1 |
| test_11_cmos.py | 29 | 3.6 | 3.6 |
| test_03_tap.py | 6 | 2.7 | 2.7 |
| test_25_listed.py | 10 | 2.3 | 7.3 |
| test_22_liberty_more.py | 5 | 1.8 | 1.8 |
| test_signoff_netgen.py | 7 | 0.8 | 0.8 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_24_ci_time.py | 6 | 0.0 | 0.0 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |
| listed_cases.py | 4 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_03d_allcells.py::test_router_converged_to_zero | 386.2 | 771.8 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 188.2 | 676.3 |
| tests/test_03b_block.py::test_block_passes | 63.5 | 124.1 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 57.7 | 208.4 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 41.8 | 184.8 |
| tests/test_03c_block_energy.py::test_synthesis_uses_kit_cells_only | 33.2 | 65.4 |
| tests/test_03b_block.py::test_figures_equal_the_hand_bench | 29.9 | 29.9 |
| tests/test_20_size_xor2.py::test_same_command_same_csv | 29.8 | 45.8 |
| tests/test_14_energy.py::test_every_point_ran | 26.6 | 204.9 |
| tests/test_12_cascade.py::test_every_point_ran | 22.7 | 134.2 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 63 |
| demo3ff | 9 | 8 | 2 | 2 | 75 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 56 | 21 | 20 | 13 | 116 |
| iecrl_dff | 23 | 10 | 9 | 13 | 64 |
| iecrl_mux2 | 9 | 2 | 2 | 12 | 32 |
| iecrl_mux2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 11 | 26 |
| iecrl_mux2_hvt | 9 | 1 | 2 | 11 | 29 |
| iecrl_mux2_ll | 9 | 1 | 2 | 11 | 29 |
| iecrl_nand2 | 24 | 11 | 15 | 11 | 73 |
| iecrl_or2 | 11 | 2 | 3 | 11 | 33 |
| iecrl_or2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 11 | 26 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_4 | 9 | 3 | 4 | 13 | 35 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 11 | 26 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_hvt | 8 | 3 | 3 | 11 | 31 |
| iecrl_or2_ll | 9 | 2 | 2 | 11 | 30 |
| iecrl_xor2 | 185 | 29 | 29 | 98 | 347 |
| n2n2p_nand2 | 5 | 2 | 2 | 11 | 27 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 116 | 10 | 16 | 116 | 295 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_01_rules.py | 8 | 0 | 7 | 0 | 15 |
| test_02_gates.py | 139 | 23 | 39 | 76 | 277 |
| test_03_tap.py | 5 | 0 | 0 | 2 | 7 |
| test_03a_fill.py | 9 | 0 | 8 | 0 | 17 |
| test_03b_block.py | 68 | 17 | 18 | 71 | 223 |
| test_03c_block_energy.py | 2 | 0 | 0 | 12 | 23 |
| test_03d_allcells.py | 5 | 3 | 1 | 32 | 78 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 12 | 29 |
| test_14_energy.py | 10 | 0 | 0 | 62 | 72 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 185 |
| test_16_resim.py | 0 | 0 | 0 | 30 | 30 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 10 | 3 | 3 | 3 | 19 |
| test_20_size_xor2.py | 184 | 26 | 26 | 96 | 332 |
| test_21_more_cells.py | 14 | 6 | 2 | 3 | 25 |
| test_26_driven.py | 23 | 2 | 3 | 16 | 44 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 573, netgen 121, klayout 147, ngspice 486, openroad 10, sta 27, yosys 7, iverilog 253; of these on an input the same tool had already read (by digest): magic 29, netgen 16, ngspice 3

## drives2: rev dcb341e, cpus 0,1 (2 cores)

.ci/run: exit 0, wall 3077 s (51.3 min), CPU 5612 s in all; tests: {'passed': 1769, 'failed': 3}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_14_energy.py | 25 | 1386.9 | 2717.7 |
| test_03d_allcells.py | 174 | 394.1 | 749.5 |
| test_20_size_xor2.py | 10 | 352.1 | 639.3 |
| test_17_sizes.py | 141 | 163.0 | 320.5 |
| test_02_gates.py | 105 | 106.8 | 173.8 |
| test_13_liberty.py | 14 | 104.4 | 198.3 |
| test_03b_block.py | 55 | 103.8 | 155.1 |
| test_12_cascade.py | 8 | 85.4 | 166.1 |
| test_26_driven.py | 33 | 51.7 | 52.7 |
| test_23_datasheet.py | 36 | 47.8 | 65.4 |
| test_03c_block_energy.py | 5 | 33.3 | 65.4 |
| test_16_resim.py | 205 | 33.0 | 59.0 |
| test_04_damaged.py | 15 | 27.8 | 28.1 |
| test_21_more_cells.py | 328 | 27.7 | 28.3 |
| test_19_sizing.py | 22 | 18.7 | 20.5 |
| test_03a_fill.py | 31 | 17.3 | 29.6 |
| test_signoff_klayout.py | 11 | 16.0 | 16.0 |
| test_09_clocking.py | 22 | 14.9 | 26.1 |
| test_01_rules.py | 50 | 13.8 | 19.6 |
| test_15_verilog.py | 277 | 12.4 | 12.6 |
| test_08_generator.py | 28 | 11.0 | 11.0 |
| test_signoff_magic.py | 12 | 9.1 | 9.1 |
| test_10_models.py | 4 | 8.3 | 8.3 |
| test_05_limits.py | 28 | 8.2 | 8.2 |
| test_18_sizebench.py | 29 | 5.5 | 6.2 |
| test_06_cli.py | 9 | 4.1 | 5.4 |
| test_11_cmos.py | 29 | 3.5 | 3.5 |
| test_03_tap.py | 6 | 2.2 | 2.2 |
| test_25_listed.py | 10 | 2.2 | 2.9 |
| test_22_liberty_more.py | 5 | 1.5 | 1.5 |
| test_signoff_netgen.py | 7 | 0.7 | 0.7 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_24_ci_time.py | 6 | 0.0 | 0.0 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |
| listed_cases.py | 4 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_14_energy.py::test_every_point_ran | 1383.4 | 2713.3 |
| tests/test_03d_allcells.py::test_router_converged_to_zero | 394.1 | 749.4 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 313.1 | 587.9 |
| tests/test_17_sizes.py::test_sized_cell_is_drc_clean_between_taps[iecrl_buf-wn_lo-wp_lo-lp_lo] | 159.3 | 315.7 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 99.4 | 193.3 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 68.9 | 133.5 |
| tests/test_12_cascade.py::test_every_point_ran | 62.3 | 124.3 |
| tests/test_03b_block.py::test_block_passes | 58.0 | 107.6 |
| tests/test_03c_block_energy.py::test_synthesis_uses_kit_cells_only | 33.1 | 65.1 |
| tests/test_03b_block.py::test_figures_equal_the_hand_bench | 29.5 | 29.5 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 63 |
| demo3ff | 9 | 8 | 2 | 2 | 75 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 44 | 21 | 20 | 13 | 104 |
| iecrl_dff | 23 | 10 | 9 | 13 | 64 |
| iecrl_mux2 | 7 | 2 | 2 | 12 | 30 |
| iecrl_mux2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 11 | 26 |
| iecrl_mux2_hvt | 7 | 1 | 2 | 11 | 27 |
| iecrl_mux2_ll | 7 | 1 | 2 | 11 | 27 |
| iecrl_nand2 | 24 | 11 | 15 | 11 | 73 |
| iecrl_or2 | 11 | 2 | 3 | 11 | 33 |
| iecrl_or2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 11 | 26 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_4 | 9 | 3 | 4 | 13 | 35 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 11 | 26 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_hvt | 8 | 3 | 3 | 11 | 31 |
| iecrl_or2_ll | 7 | 2 | 2 | 11 | 28 |
| iecrl_xor2 | 141 | 29 | 29 | 98 | 303 |
| n2n2p_nand2 | 5 | 2 | 2 | 11 | 27 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 116 | 10 | 16 | 116 | 295 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_02_gates.py | 72 | 13 | 25 | 34 | 144 |
| test_03_tap.py | 4 | 0 | 0 | 0 | 4 |
| test_03a_fill.py | 9 | 0 | 7 | 0 | 16 |
| test_03b_block.py | 13 | 8 | 2 | 3 | 75 |
| test_03c_block_energy.py | 0 | 0 | 0 | 2 | 11 |
| test_03d_allcells.py | 5 | 3 | 1 | 2 | 48 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 12 | 29 |
| test_14_energy.py | 123 | 19 | 38 | 214 | 394 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 185 |
| test_16_resim.py | 0 | 0 | 0 | 30 | 30 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 10 | 3 | 3 | 3 | 19 |
| test_20_size_xor2.py | 140 | 26 | 26 | 96 | 288 |
| test_21_more_cells.py | 14 | 6 | 2 | 3 | 25 |
| test_26_driven.py | 23 | 2 | 3 | 16 | 44 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 509, netgen 121, klayout 147, ngspice 486, openroad 10, sta 27, yosys 7, iverilog 253; of these on an input the same tool had already read (by digest): magic 9, netgen 16, ngspice 3

## Side by side

| test file | ci8b wall s / CPU s | ci2b wall s / CPU s |
|---|---|---|
| test_14_energy.py | 30 / 210 | 1387 / 2718 |
| test_03d_allcells.py | 386 / 772 | 394 / 750 |
| test_20_size_xor2.py | 232 / 736 | 352 / 639 |
| test_17_sizes.py | 26 / 163 | 163 / 320 |
| test_03b_block.py | 112 / 181 | 104 / 155 |
| test_02_gates.py | 96 / 253 | 107 / 174 |
| test_13_liberty.py | 63 / 214 | 104 / 198 |
| test_12_cascade.py | 44 / 177 | 85 / 166 |
| test_26_driven.py | 54 / 56 | 52 / 53 |
| test_23_datasheet.py | 37 / 78 | 48 / 65 |
| test_03c_block_energy.py | 33 / 66 | 33 / 65 |
| test_16_resim.py | 18 / 61 | 33 / 59 |
| test_21_more_cells.py | 31 / 35 | 28 / 28 |
| test_04_damaged.py | 29 / 31 | 28 / 28 |
| test_01_rules.py | 24 / 58 | 14 / 20 |
| test_19_sizing.py | 21 / 33 | 19 / 21 |
| test_signoff_klayout.py | 18 / 18 | 16 / 16 |
| test_03a_fill.py | 6 / 35 | 17 / 30 |
| test_09_clocking.py | 13 / 27 | 15 / 26 |
| test_15_verilog.py | 14 / 16 | 12 / 13 |
| test_08_generator.py | 11 / 11 | 11 / 11 |
| test_signoff_magic.py | 9 / 9 | 9 / 9 |
| test_10_models.py | 9 / 9 | 8 / 8 |
| test_05_limits.py | 8 / 8 | 8 / 8 |
| test_18_sizebench.py | 6 / 7 | 5 / 6 |
| test_06_cli.py | 4 / 13 | 4 / 5 |
| test_11_cmos.py | 4 / 4 | 3 / 3 |
| test_03_tap.py | 3 / 3 | 2 / 2 |
| test_25_listed.py | 2 / 7 | 2 / 3 |
| test_22_liberty_more.py | 2 / 2 | 2 / 2 |
| test_signoff_netgen.py | 1 / 1 | 1 / 1 |
| test_kitxor.py | 0 / 0 | 0 / 0 |
| test_24_ci_time.py | 0 / 0 | 0 / 0 |
| test_07_signoff_constants.py | 0 / 0 | 0 / 0 |
| listed_cases.py | 0 / 0 | 0 / 0 |
| all tests | 1346 / 3294 | 3067 / 5603 |

Tool runs per cell, side by side:

| cell | ci8b: magic / netgen / klayout / ngspice | ci2b: magic / netgen / klayout / ngspice |
|---|---|---|
| cmos_inv | 7 / 3 / 2 / 12 | 7 / 3 / 2 / 12 |
| demo3ff | 9 / 8 / 2 / 2 | 9 / 8 / 2 / 2 |
| fill1 | 4 / 0 / 2 / 0 | 4 / 0 / 2 / 0 |
| fill2 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 |
| fill4 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 |
| fill8 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 |
| iecrl_buf | 56 / 21 / 20 / 13 | 44 / 21 / 20 / 13 |
| iecrl_dff | 23 / 10 / 9 / 13 | 23 / 10 / 9 / 13 |
| iecrl_mux2 | 9 / 2 / 2 / 12 | 7 / 2 / 2 / 12 |
| iecrl_mux2_2 | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_2_hvt | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_2_ll | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_4 | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_4_hvt | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_4_ll | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_hvt | 9 / 1 / 2 / 11 | 7 / 1 / 2 / 11 |
| iecrl_mux2_ll | 9 / 1 / 2 / 11 | 7 / 1 / 2 / 11 |
| iecrl_nand2 | 24 / 11 / 15 / 11 | 24 / 11 / 15 / 11 |
| iecrl_or2 | 11 / 2 / 3 / 11 | 11 / 2 / 3 / 11 |
| iecrl_or2_2 | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_or2_2_hvt | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_or2_2_ll | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_or2_4 | 9 / 3 / 4 / 13 | 9 / 3 / 4 / 13 |
| iecrl_or2_4_hvt | 6 / 1 / 2 / 11 | 6 / 1 / 2 / 11 |
| iecrl_or2_4_ll | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_or2_hvt | 8 / 3 / 3 / 11 | 8 / 3 / 3 / 11 |
| iecrl_or2_ll | 9 / 2 / 2 / 11 | 7 / 2 / 2 / 11 |
| iecrl_xor2 | 185 / 29 / 29 / 98 | 141 / 29 / 29 / 98 |
| n2n2p_nand2 | 5 / 2 / 2 / 11 | 5 / 2 / 2 / 11 |
| tap | 8 / 0 / 2 / 0 | 8 / 0 / 2 / 0 |
| tie | 7 / 2 / 2 / 9 | 7 / 2 / 2 / 9 |
| (none) | 116 / 10 / 16 / 116 | 116 / 10 / 16 / 116 |

With iecrl_dffpc (a central cell signed off and characterized with the others, its hand benches) and the flip-flop read bench (test_13b: 97 s on 2 cores, its two corners side by side), 5ba4f14 took 3081 s (51.3 min) on 2 cores, as dcb341e did (3077 s), and 1591 s (26.5 min) on 8, against 1360 s: on 8 cores test_03d's allcells run (one ngspice thread a corner, its critical path) took 359 s against 283 s on 2, the early runs at nice 19 beside it, and test_13b adds 108 s.

## flop8: rev 5ba4f14, cpus all (8 cores)

.ci/run: exit 0, wall 1591 s (26.5 min), CPU 7062 s in all; tests: {'passed': 1876, 'failed': 3}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_03d_allcells.py | 180 | 359.2 | 718.6 |
| test_20_size_xor2.py | 10 | 249.1 | 786.2 |
| test_03b_block.py | 55 | 114.3 | 181.6 |
| test_13b_flopread.py | 40 | 108.1 | 178.4 |
| test_02_gates.py | 123 | 105.4 | 287.1 |
| test_16_resim.py | 233 | 83.0 | 140.3 |
| test_13_liberty.py | 14 | 67.1 | 267.5 |
| test_26_driven.py | 33 | 59.0 | 61.1 |
| test_23_datasheet.py | 37 | 47.7 | 97.5 |
| test_03c_block_energy.py | 5 | 43.5 | 81.8 |
| test_12_cascade.py | 8 | 40.6 | 160.9 |
| test_17_sizes.py | 142 | 36.3 | 219.2 |
| test_14_energy.py | 27 | 34.9 | 234.6 |
| test_21_more_cells.py | 328 | 30.8 | 34.8 |
| test_04_damaged.py | 15 | 28.5 | 30.2 |
| test_19_sizing.py | 22 | 25.6 | 37.3 |
| test_01_rules.py | 50 | 21.0 | 53.1 |
| test_15_verilog.py | 285 | 20.2 | 21.8 |
| test_signoff_klayout.py | 11 | 18.6 | 18.7 |
| test_08_generator.py | 31 | 13.3 | 13.3 |
| test_09_clocking.py | 22 | 12.2 | 25.7 |
| test_signoff_magic.py | 12 | 11.9 | 12.0 |
| test_10_models.py | 4 | 9.5 | 9.5 |
| test_05_limits.py | 28 | 8.0 | 8.0 |
| test_03a_fill.py | 31 | 7.0 | 33.9 |
| test_18_sizebench.py | 29 | 6.7 | 7.8 |
| test_06_cli.py | 9 | 4.5 | 12.9 |
| test_11_cmos.py | 29 | 4.2 | 4.2 |
| test_25_listed.py | 10 | 2.8 | 7.4 |
| test_03_tap.py | 6 | 2.5 | 2.5 |
| test_22_liberty_more.py | 5 | 2.0 | 2.0 |
| test_signoff_netgen.py | 7 | 1.5 | 1.5 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_24_ci_time.py | 6 | 0.0 | 0.0 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |
| listed_cases.py | 4 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_03d_allcells.py::test_router_converged_to_zero | 359.1 | 718.5 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 202.9 | 723.8 |
| tests/test_13b_flopread.py::test_sta_agrees_with_the_simulation[iecrl_dffpc-series-tt] | 76.1 | 146.4 |
| tests/test_16_resim.py::test_every_deck_ran | 73.4 | 130.7 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 61.2 | 261.5 |
| tests/test_03b_block.py::test_block_passes | 59.1 | 117.0 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 45.1 | 212.5 |
| tests/test_03c_block_energy.py::test_synthesis_uses_kit_cells_only | 38.6 | 38.5 |
| tests/test_20_size_xor2.py::test_same_command_same_csv | 32.2 | 48.4 |
| tests/test_03b_block.py::test_figures_equal_the_hand_bench | 31.4 | 31.4 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 63 |
| demo3ff | 9 | 8 | 2 | 2 | 75 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 56 | 21 | 20 | 13 | 116 |
| iecrl_dff | 23 | 10 | 9 | 15 | 66 |
| iecrl_dffpc | 9 | 2 | 2 | 13 | 32 |
| iecrl_mux2 | 9 | 2 | 2 | 12 | 32 |
| iecrl_mux2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 11 | 26 |
| iecrl_mux2_hvt | 9 | 1 | 2 | 11 | 29 |
| iecrl_mux2_ll | 9 | 1 | 2 | 11 | 29 |
| iecrl_nand2 | 24 | 11 | 15 | 11 | 73 |
| iecrl_or2 | 11 | 2 | 3 | 11 | 33 |
| iecrl_or2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 11 | 26 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_4 | 9 | 3 | 4 | 13 | 35 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 11 | 26 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_hvt | 8 | 3 | 3 | 11 | 31 |
| iecrl_or2_ll | 9 | 2 | 2 | 11 | 30 |
| iecrl_xor2 | 185 | 29 | 29 | 98 | 347 |
| n2n2p_nand2 | 5 | 2 | 2 | 11 | 27 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 116 | 10 | 16 | 120 | 302 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| (between tests) | 0 | 0 | 0 | 1 | 1 |
| test_01_rules.py | 7 | 0 | 4 | 0 | 11 |
| test_02_gates.py | 154 | 25 | 45 | 88 | 312 |
| test_03_tap.py | 5 | 0 | 1 | 1 | 7 |
| test_03a_fill.py | 11 | 1 | 7 | 1 | 20 |
| test_03b_block.py | 63 | 16 | 17 | 74 | 219 |
| test_03c_block_energy.py | 0 | 0 | 0 | 2 | 11 |
| test_03d_allcells.py | 5 | 3 | 1 | 32 | 78 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 14 | 31 |
| test_13b_flopread.py | 0 | 0 | 0 | 6 | 9 |
| test_14_energy.py | 10 | 0 | 0 | 65 | 75 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 191 |
| test_16_resim.py | 0 | 0 | 0 | 32 | 32 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 10 | 3 | 3 | 3 | 19 |
| test_20_size_xor2.py | 184 | 26 | 26 | 96 | 332 |
| test_21_more_cells.py | 14 | 6 | 2 | 3 | 25 |
| test_26_driven.py | 23 | 2 | 3 | 16 | 44 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 582, netgen 123, klayout 149, ngspice 505, openroad 10, sta 30, yosys 7, iverilog 259; of these on an input the same tool had already read (by digest): magic 22, netgen 16, ngspice 3

## flop2: rev 5ba4f14, cpus 0,1 (2 cores)

.ci/run: exit 0, wall 3081 s (51.3 min), CPU 5561 s in all; tests: {'passed': 1876, 'failed': 3}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_14_energy.py | 27 | 1333.2 | 2616.0 |
| test_20_size_xor2.py | 10 | 361.8 | 647.5 |
| test_03d_allcells.py | 180 | 282.7 | 539.4 |
| test_17_sizes.py | 142 | 164.7 | 321.6 |
| test_13_liberty.py | 14 | 124.4 | 237.4 |
| test_02_gates.py | 123 | 117.0 | 185.0 |
| test_13b_flopread.py | 40 | 97.1 | 161.7 |
| test_03b_block.py | 55 | 87.4 | 131.5 |
| test_12_cascade.py | 8 | 76.9 | 152.8 |
| test_16_resim.py | 233 | 73.0 | 126.8 |
| test_23_datasheet.py | 37 | 58.2 | 79.7 |
| test_26_driven.py | 33 | 56.6 | 57.8 |
| test_21_more_cells.py | 328 | 33.0 | 33.6 |
| test_03c_block_energy.py | 5 | 27.1 | 52.9 |
| test_04_damaged.py | 15 | 24.0 | 24.3 |
| test_19_sizing.py | 22 | 21.9 | 23.6 |
| test_signoff_klayout.py | 11 | 18.4 | 18.5 |
| test_15_verilog.py | 285 | 15.3 | 15.6 |
| test_03a_fill.py | 31 | 14.7 | 25.3 |
| test_01_rules.py | 50 | 13.9 | 19.3 |
| test_09_clocking.py | 22 | 13.7 | 23.9 |
| test_signoff_magic.py | 12 | 10.7 | 10.8 |
| test_08_generator.py | 31 | 10.0 | 10.0 |
| test_10_models.py | 4 | 7.2 | 7.2 |
| test_05_limits.py | 28 | 6.4 | 6.5 |
| test_18_sizebench.py | 29 | 5.9 | 6.7 |
| test_11_cmos.py | 29 | 3.5 | 3.5 |
| test_06_cli.py | 9 | 3.2 | 4.4 |
| test_25_listed.py | 10 | 2.5 | 3.2 |
| test_22_liberty_more.py | 5 | 1.9 | 1.9 |
| test_03_tap.py | 6 | 1.8 | 1.8 |
| test_signoff_netgen.py | 7 | 1.0 | 1.0 |
| test_kitxor.py | 11 | 0.0 | 0.0 |
| test_24_ci_time.py | 6 | 0.0 | 0.0 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |
| listed_cases.py | 4 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_14_energy.py::test_every_point_ran | 1328.1 | 2609.8 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 318.8 | 591.5 |
| tests/test_03d_allcells.py::test_router_converged_to_zero | 282.7 | 539.4 |
| tests/test_17_sizes.py::test_sized_cell_is_drc_clean_between_taps[iecrl_buf-wn_lo-wp_lo-lp_lo] | 159.6 | 315.4 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 119.5 | 232.5 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 71.8 | 137.2 |
| tests/test_13b_flopread.py::test_sta_agrees_with_the_simulation[iecrl_dffpc-series-tt] | 66.8 | 131.4 |
| tests/test_16_resim.py::test_every_deck_ran | 64.8 | 118.6 |
| tests/test_12_cascade.py::test_every_point_ran | 57.4 | 114.0 |
| tests/test_03b_block.py::test_block_passes | 49.0 | 91.6 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 63 |
| demo3ff | 9 | 8 | 2 | 2 | 75 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 44 | 21 | 20 | 13 | 104 |
| iecrl_dff | 23 | 10 | 9 | 15 | 66 |
| iecrl_dffpc | 9 | 2 | 2 | 13 | 32 |
| iecrl_mux2 | 7 | 2 | 2 | 12 | 30 |
| iecrl_mux2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 11 | 26 |
| iecrl_mux2_hvt | 7 | 1 | 2 | 11 | 27 |
| iecrl_mux2_ll | 7 | 1 | 2 | 11 | 27 |
| iecrl_nand2 | 24 | 11 | 15 | 11 | 73 |
| iecrl_or2 | 11 | 2 | 3 | 11 | 33 |
| iecrl_or2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 11 | 26 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_4 | 9 | 3 | 4 | 13 | 35 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 11 | 26 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_hvt | 8 | 3 | 3 | 11 | 31 |
| iecrl_or2_ll | 7 | 2 | 2 | 11 | 28 |
| iecrl_xor2 | 141 | 29 | 29 | 98 | 303 |
| n2n2p_nand2 | 5 | 2 | 2 | 11 | 27 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 116 | 10 | 16 | 120 | 302 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_02_gates.py | 81 | 15 | 27 | 40 | 163 |
| test_03_tap.py | 4 | 0 | 0 | 0 | 4 |
| test_03a_fill.py | 9 | 0 | 7 | 0 | 16 |
| test_03b_block.py | 13 | 8 | 2 | 3 | 75 |
| test_03c_block_energy.py | 0 | 0 | 0 | 2 | 11 |
| test_03d_allcells.py | 5 | 3 | 1 | 2 | 48 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 14 | 31 |
| test_13b_flopread.py | 0 | 0 | 0 | 6 | 9 |
| test_14_energy.py | 123 | 19 | 38 | 217 | 397 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 191 |
| test_16_resim.py | 0 | 0 | 0 | 32 | 32 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 10 | 3 | 3 | 3 | 19 |
| test_20_size_xor2.py | 140 | 26 | 26 | 96 | 288 |
| test_21_more_cells.py | 14 | 6 | 2 | 3 | 25 |
| test_26_driven.py | 23 | 2 | 3 | 16 | 44 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 518, netgen 123, klayout 149, ngspice 505, openroad 10, sta 30, yosys 7, iverilog 259; of these on an input the same tool had already read (by digest): magic 8, netgen 16, ngspice 3

## Side by side

| test file | flop8 wall s / CPU s | flop2 wall s / CPU s |
|---|---|---|
| test_14_energy.py | 35 / 235 | 1333 / 2616 |
| test_20_size_xor2.py | 249 / 786 | 362 / 647 |
| test_03d_allcells.py | 359 / 719 | 283 / 539 |
| test_17_sizes.py | 36 / 219 | 165 / 322 |
| test_13_liberty.py | 67 / 267 | 124 / 237 |
| test_02_gates.py | 105 / 287 | 117 / 185 |
| test_03b_block.py | 114 / 182 | 87 / 132 |
| test_13b_flopread.py | 108 / 178 | 97 / 162 |
| test_16_resim.py | 83 / 140 | 73 / 127 |
| test_12_cascade.py | 41 / 161 | 77 / 153 |
| test_26_driven.py | 59 / 61 | 57 / 58 |
| test_23_datasheet.py | 48 / 98 | 58 / 80 |
| test_03c_block_energy.py | 43 / 82 | 27 / 53 |
| test_21_more_cells.py | 31 / 35 | 33 / 34 |
| test_04_damaged.py | 29 / 30 | 24 / 24 |
| test_19_sizing.py | 26 / 37 | 22 / 24 |
| test_01_rules.py | 21 / 53 | 14 / 19 |
| test_15_verilog.py | 20 / 22 | 15 / 16 |
| test_signoff_klayout.py | 19 / 19 | 18 / 18 |
| test_03a_fill.py | 7 / 34 | 15 / 25 |
| test_09_clocking.py | 12 / 26 | 14 / 24 |
| test_08_generator.py | 13 / 13 | 10 / 10 |
| test_signoff_magic.py | 12 / 12 | 11 / 11 |
| test_10_models.py | 9 / 9 | 7 / 7 |
| test_05_limits.py | 8 / 8 | 6 / 6 |
| test_18_sizebench.py | 7 / 8 | 6 / 7 |
| test_06_cli.py | 4 / 13 | 3 / 4 |
| test_11_cmos.py | 4 / 4 | 4 / 4 |
| test_25_listed.py | 3 / 7 | 3 / 3 |
| test_03_tap.py | 3 / 3 | 2 / 2 |
| test_22_liberty_more.py | 2 / 2 | 2 / 2 |
| test_signoff_netgen.py | 1 / 2 | 1 / 1 |
| test_kitxor.py | 0 / 0 | 0 / 0 |
| test_24_ci_time.py | 0 / 0 | 0 / 0 |
| test_07_signoff_constants.py | 0 / 0 | 0 / 0 |
| listed_cases.py | 0 / 0 | 0 / 0 |
| all tests | 1579 / 3751 | 3069 / 5551 |

Tool runs per cell, side by side:

| cell | run: magic / netgen / klayout / ngspice | run: magic / netgen / klayout / ngspice |
|---|---|---|
| cmos_inv | 7 / 3 / 2 / 12 | 7 / 3 / 2 / 12 |
| demo3ff | 9 / 8 / 2 / 2 | 9 / 8 / 2 / 2 |
| fill1 | 4 / 0 / 2 / 0 | 4 / 0 / 2 / 0 |
| fill2 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 |
| fill4 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 |
| fill8 | 3 / 0 / 2 / 0 | 3 / 0 / 2 / 0 |
| iecrl_buf | 56 / 21 / 20 / 13 | 44 / 21 / 20 / 13 |
| iecrl_dff | 23 / 10 / 9 / 15 | 23 / 10 / 9 / 15 |
| iecrl_dffpc | 9 / 2 / 2 / 13 | 9 / 2 / 2 / 13 |
| iecrl_mux2 | 9 / 2 / 2 / 12 | 7 / 2 / 2 / 12 |
| iecrl_mux2_2 | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_2_hvt | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_2_ll | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_4 | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_4_hvt | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_4_ll | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_mux2_hvt | 9 / 1 / 2 / 11 | 7 / 1 / 2 / 11 |
| iecrl_mux2_ll | 9 / 1 / 2 / 11 | 7 / 1 / 2 / 11 |
| iecrl_nand2 | 24 / 11 / 15 / 11 | 24 / 11 / 15 / 11 |
| iecrl_or2 | 11 / 2 / 3 / 11 | 11 / 2 / 3 / 11 |
| iecrl_or2_2 | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_or2_2_hvt | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_or2_2_ll | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_or2_4 | 9 / 3 / 4 / 13 | 9 / 3 / 4 / 13 |
| iecrl_or2_4_hvt | 6 / 1 / 2 / 11 | 6 / 1 / 2 / 11 |
| iecrl_or2_4_ll | 5 / 1 / 2 / 11 | 5 / 1 / 2 / 11 |
| iecrl_or2_hvt | 8 / 3 / 3 / 11 | 8 / 3 / 3 / 11 |
| iecrl_or2_ll | 9 / 2 / 2 / 11 | 7 / 2 / 2 / 11 |
| iecrl_xor2 | 185 / 29 / 29 / 98 | 141 / 29 / 29 / 98 |
| n2n2p_nand2 | 5 / 2 / 2 / 11 | 5 / 2 / 2 / 11 |
| tap | 8 / 0 / 2 / 0 | 8 / 0 / 2 / 0 |
| tie | 7 / 2 / 2 / 9 | 7 / 2 / 2 / 9 |
| (none) | 116 / 10 / 16 / 120 | 116 / 10 / 16 / 120 |

flop2b, a second 2-core run of the same benches (adb333b: the decks are the same text as at 5ba4f14), took 3424 s against flop2's 3081 s, nothing else running: every file's CPU seconds rose by about the same share (test_14 2616 -> 2901, test_02 185 -> 264, test_12 153 -> 187) while the single-process ones did not (test_26 58 and 58 s), so the machine ran slower, not the code. Within SPEC's 60 minutes, with 3 minutes to spare.

## back8: rev d3bfa7f, cpus all (8 cores)

.ci/run: exit 0, wall 3297 s (55.0 min), CPU 14058 s in all; tests: {'passed': 1876, 'failed': 3}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_03d_allcells.py | 180 | 823.6 | 1633.3 |
| test_20_size_xor2.py | 10 | 444.8 | 1503.7 |
| test_13b_flopread.py | 40 | 293.0 | 492.3 |
| test_03b_block.py | 55 | 266.1 | 423.5 |
| test_02_gates.py | 123 | 215.9 | 540.7 |
| test_26_driven.py | 33 | 139.6 | 140.9 |
| test_16_resim.py | 233 | 133.5 | 222.4 |
| test_13_liberty.py | 14 | 127.7 | 538.3 |
| test_23_datasheet.py | 37 | 107.9 | 203.2 |
| test_12_cascade.py | 8 | 85.7 | 355.3 |
| test_03c_block_energy.py | 5 | 70.3 | 133.6 |
| test_04_damaged.py | 15 | 66.2 | 67.5 |
| test_14_energy.py | 27 | 65.5 | 455.9 |
| test_21_more_cells.py | 328 | 52.6 | 57.4 |
| test_signoff_klayout.py | 11 | 51.8 | 50.5 |
| test_19_sizing.py | 22 | 45.6 | 59.6 |
| test_17_sizes.py | 142 | 44.2 | 277.1 |
| test_01_rules.py | 50 | 44.1 | 77.2 |
| test_signoff_magic.py | 12 | 27.5 | 26.6 |
| test_09_clocking.py | 22 | 27.4 | 56.9 |
| test_15_verilog.py | 285 | 23.6 | 25.6 |
| test_08_generator.py | 31 | 22.5 | 22.4 |
| test_10_models.py | 4 | 17.6 | 17.6 |
| test_05_limits.py | 28 | 17.5 | 17.5 |
| test_03a_fill.py | 31 | 13.2 | 70.5 |
| test_18_sizebench.py | 29 | 12.2 | 13.8 |
| test_06_cli.py | 9 | 10.6 | 20.5 |
| test_11_cmos.py | 29 | 7.4 | 7.4 |
| test_25_listed.py | 10 | 6.4 | 10.0 |
| test_03_tap.py | 6 | 5.7 | 5.6 |
| test_22_liberty_more.py | 5 | 4.0 | 4.0 |
| test_signoff_netgen.py | 7 | 2.4 | 2.2 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_24_ci_time.py | 6 | 0.1 | 0.1 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |
| listed_cases.py | 4 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_03d_allcells.py::test_router_converged_to_zero | 823.5 | 1633.1 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 380.6 | 1416.7 |
| tests/test_13b_flopread.py::test_sta_agrees_with_the_simulation[iecrl_dffpc-series-tt] | 206.0 | 406.2 |
| tests/test_03b_block.py::test_block_passes | 149.7 | 296.4 |
| tests/test_16_resim.py::test_every_deck_ran | 120.2 | 209.1 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 115.2 | 525.9 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 85.9 | 399.1 |
| tests/test_03b_block.py::test_figures_equal_the_hand_bench | 78.5 | 78.4 |
| tests/test_03c_block_energy.py::test_synthesis_uses_kit_cells_only | 69.9 | 133.2 |
| tests/test_14_energy.py::test_every_point_ran | 59.2 | 446.2 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 63 |
| demo3ff | 9 | 8 | 2 | 2 | 75 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 56 | 21 | 20 | 13 | 116 |
| iecrl_dff | 23 | 10 | 9 | 15 | 66 |
| iecrl_dffpc | 9 | 2 | 2 | 13 | 32 |
| iecrl_mux2 | 9 | 2 | 2 | 12 | 32 |
| iecrl_mux2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 11 | 26 |
| iecrl_mux2_hvt | 9 | 1 | 2 | 11 | 29 |
| iecrl_mux2_ll | 9 | 1 | 2 | 11 | 29 |
| iecrl_nand2 | 24 | 11 | 15 | 11 | 73 |
| iecrl_or2 | 11 | 2 | 3 | 11 | 33 |
| iecrl_or2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 11 | 26 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_4 | 9 | 3 | 4 | 13 | 35 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 11 | 26 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_hvt | 8 | 3 | 3 | 11 | 31 |
| iecrl_or2_ll | 9 | 2 | 2 | 11 | 30 |
| iecrl_xor2 | 185 | 29 | 29 | 98 | 347 |
| n2n2p_nand2 | 5 | 2 | 2 | 11 | 27 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 116 | 10 | 16 | 120 | 302 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_01_rules.py | 8 | 0 | 7 | 0 | 15 |
| test_02_gates.py | 150 | 25 | 41 | 86 | 302 |
| test_03_tap.py | 7 | 0 | 2 | 0 | 9 |
| test_03a_fill.py | 10 | 0 | 7 | 2 | 19 |
| test_03b_block.py | 65 | 17 | 17 | 77 | 225 |
| test_03c_block_energy.py | 0 | 0 | 0 | 2 | 11 |
| test_03d_allcells.py | 5 | 3 | 1 | 32 | 78 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 14 | 31 |
| test_13b_flopread.py | 0 | 0 | 0 | 6 | 9 |
| test_14_energy.py | 10 | 0 | 0 | 65 | 75 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 191 |
| test_16_resim.py | 0 | 0 | 0 | 32 | 32 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 10 | 3 | 3 | 3 | 19 |
| test_20_size_xor2.py | 184 | 26 | 26 | 96 | 332 |
| test_21_more_cells.py | 14 | 6 | 2 | 3 | 25 |
| test_26_driven.py | 23 | 2 | 3 | 16 | 44 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 582, netgen 123, klayout 149, ngspice 505, openroad 10, sta 30, yosys 7, iverilog 259; of these on an input the same tool had already read (by digest): magic 12, netgen 16, ngspice 3

back8 ran the code flop8 ran (5ba4f14's benches, the same deck text since 00adcac) on a fresh clone of d3bfa7f and took 3297 s on 8 cores against flop8's 1591 s: the CPU seconds of the whole run doubled (7062 -> 14058), and those of files that run in one process rose too (test_05_limits 8.0 -> 17.5 s, test_21_more_cells 34.8 -> 57.4, test_15_verilog 21.8 -> 25.6), so the machine ran slower per core that day, not the code. No 2-core run was made then; at that rate one would pass SPEC's 60 minutes.

## ci9: rev df2cbf9, cpus all (8 cores)

.ci/run: exit 1, wall 4447 s (74.1 min), CPU 13775 s in all; tests: {'passed': 1949, 'failed': 4}

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_03d_allcells.py | 189 | 820.7 | 1624.7 |
| test_20_size_xor2.py | 10 | 551.8 | 1711.1 |
| test_23_datasheet.py | 37 | 536.0 | 673.8 |
| test_03e_parity6.py | 9 | 493.0 | 956.6 |
| test_13b_flopread.py | 40 | 278.7 | 472.2 |
| test_02_gates.py | 123 | 207.0 | 537.3 |
| test_03b_block.py | 55 | 194.7 | 312.5 |
| test_27_depth.py | 56 | 178.6 | 323.1 |
| test_16_resim.py | 225 | 171.9 | 266.3 |
| test_26_driven.py | 33 | 125.2 | 128.7 |
| test_13_liberty.py | 14 | 91.4 | 398.7 |
| test_12_cascade.py | 8 | 79.3 | 348.7 |
| test_21_more_cells.py | 328 | 76.4 | 79.7 |
| test_03c_block_energy.py | 5 | 74.0 | 131.4 |
| test_17_sizes.py | 142 | 70.3 | 383.6 |
| test_14_energy.py | 27 | 69.0 | 450.3 |
| test_04_damaged.py | 15 | 59.9 | 61.9 |
| test_19_sizing.py | 22 | 55.2 | 66.7 |
| test_01_rules.py | 58 | 45.3 | 85.2 |
| test_signoff_klayout.py | 11 | 40.7 | 40.8 |
| test_15_verilog.py | 285 | 34.2 | 36.3 |
| test_09_clocking.py | 22 | 28.6 | 58.8 |
| test_signoff_magic.py | 12 | 25.3 | 25.3 |
| test_08_generator.py | 31 | 22.7 | 22.7 |
| test_05_limits.py | 28 | 19.3 | 19.4 |
| test_10_models.py | 4 | 14.8 | 14.8 |
| test_18_sizebench.py | 29 | 13.2 | 14.8 |
| test_03a_fill.py | 31 | 12.8 | 60.9 |
| test_06_cli.py | 9 | 9.4 | 19.6 |
| test_11_cmos.py | 29 | 9.4 | 9.4 |
| test_25_listed.py | 10 | 6.1 | 11.6 |
| test_03_tap.py | 6 | 5.7 | 5.7 |
| test_22_liberty_more.py | 5 | 3.5 | 3.5 |
| test_signoff_netgen.py | 7 | 2.0 | 2.0 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_24_ci_time.py | 6 | 0.1 | 0.1 |
| test_07_signoff_constants.py | 10 | 0.0 | 0.0 |
| listed_cases.py | 4 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_03d_allcells.py::test_router_converged_to_zero | 820.5 | 1624.5 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 443.4 | 1567.7 |
| tests/test_03e_parity6.py::test_block_signs_off_and_reads_right_at_its_frequency | 288.5 | 555.0 |
| tests/test_13b_flopread.py::test_sta_agrees_with_the_simulation[iecrl_dffpc-series-tt] | 204.9 | 398.5 |
| tests/test_03e_parity6.py::test_sta_fails_it_at_20_mhz_where_the_simulation_reads_wrong | 203.1 | 400.2 |
| tests/test_16_resim.py::test_every_deck_ran | 150.5 | 245.0 |
| tests/test_03b_block.py::test_block_passes | 104.1 | 210.5 |
| tests/test_02_gates.py::test_drc_clean[iecrl_buf-magic-row] | 86.0 | 398.5 |
| tests/test_13_liberty.py::test_committed_liberty_equals_a_fresh_run | 77.7 | 385.1 |
| tests/test_27_depth.py::test_sta_fails_every_chain_one_past_its_limit[tt-5] | 77.5 | 173.8 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 63 |
| demo3ff | 9 | 8 | 2 | 2 | 75 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 59 | 21 | 20 | 13 | 119 |
| iecrl_dff | 23 | 10 | 9 | 15 | 66 |
| iecrl_dffpc | 9 | 2 | 2 | 13 | 288 |
| iecrl_mux2 | 12 | 2 | 2 | 13 | 36 |
| iecrl_mux2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 11 | 26 |
| iecrl_mux2_hvt | 9 | 1 | 2 | 11 | 29 |
| iecrl_mux2_ll | 9 | 1 | 2 | 11 | 29 |
| iecrl_nand2 | 29 | 11 | 15 | 12 | 79 |
| iecrl_or2 | 12 | 2 | 3 | 11 | 34 |
| iecrl_or2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 11 | 26 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_4 | 9 | 3 | 4 | 13 | 35 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 11 | 26 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_hvt | 8 | 3 | 3 | 11 | 31 |
| iecrl_or2_ll | 9 | 2 | 2 | 11 | 30 |
| iecrl_xor2 | 188 | 29 | 29 | 99 | 351 |
| n2n2p_nand2 | 6 | 2 | 2 | 11 | 28 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 121 | 13 | 17 | 131 | 346 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| test_01_rules.py | 8 | 0 | 8 | 0 | 16 |
| test_02_gates.py | 158 | 26 | 42 | 92 | 318 |
| test_03_tap.py | 5 | 0 | 0 | 2 | 7 |
| test_03a_fill.py | 11 | 0 | 8 | 2 | 21 |
| test_03b_block.py | 56 | 16 | 16 | 69 | 206 |
| test_03c_block_energy.py | 0 | 0 | 0 | 2 | 11 |
| test_03d_allcells.py | 5 | 3 | 1 | 32 | 78 |
| test_03e_parity6.py | 7 | 3 | 1 | 4 | 280 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 14 | 31 |
| test_13b_flopread.py | 0 | 0 | 0 | 6 | 9 |
| test_14_energy.py | 10 | 0 | 0 | 65 | 75 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 191 |
| test_16_resim.py | 0 | 0 | 0 | 32 | 32 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 10 | 3 | 3 | 3 | 19 |
| test_20_size_xor2.py | 184 | 26 | 26 | 96 | 332 |
| test_21_more_cells.py | 14 | 6 | 2 | 3 | 25 |
| test_26_driven.py | 23 | 2 | 3 | 16 | 44 |
| test_27_depth.py | 16 | 0 | 0 | 10 | 41 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 603, netgen 126, klayout 150, ngspice 519, openroad 15, sta 49, yosys 7, iverilog 515; of these on an input the same tool had already read (by digest): magic 17, netgen 16, ngspice 3

ci9 used about the CPU of back8 (13775 against 14058 s) but took 1150 s more: parity6's block test (493 s) and test_27 (179 s) are new, and test_23_datasheet took 536 s of wall for 674 s of CPU, against 108 s in back8. Traced at d6385f9: the datasheet test's source check parsed lib/depth.yaml (165 kB, about 1.6 s of CPU a parse) once for each of the 12 depth figures of each of the 22 pages that print them, about 390 s in the pytest process; back8 had no depth figures. d6385f9 parses it once a session, and serec.views.depth.load_data reads it with libyaml's parser where it is installed.

## ci10: rev 42653bf, cpus all (8 cores)

.ci/run: exit 2, wall 4260 s (71.0 min), CPU 13640 s in all; tests: {'passed': 2083, 'failed': 4}

Past SPEC's 60 minutes: wall 4260 s on 8 cores against 3600 s, 660 s over (SPEC: a row of SHORTFALLS.md, naming the run)

| test file | tests | wall s | CPU s |
|---|---|---|---|
| test_03d_allcells.py | 191 | 773.0 | 1480.6 |
| test_27_depth.py | 105 | 638.3 | 1125.9 |
| test_20_size_xor2.py | 10 | 572.8 | 1812.9 |
| test_03e_parity6.py | 9 | 321.8 | 632.4 |
| test_03b_block.py | 55 | 269.2 | 447.8 |
| test_13b_flopread.py | 40 | 226.5 | 387.6 |
| test_02_gates.py | 123 | 178.7 | 407.9 |
| test_16_resim.py | 225 | 134.3 | 248.3 |
| test_26_driven.py | 33 | 130.9 | 135.0 |
| test_23_datasheet.py | 37 | 130.5 | 267.2 |
| test_13_liberty.py | 14 | 85.2 | 379.9 |
| test_12_cascade.py | 8 | 83.9 | 375.2 |
| test_03c_block_energy.py | 5 | 81.5 | 148.3 |
| test_21_more_cells.py | 328 | 77.2 | 81.0 |
| test_14_energy.py | 27 | 66.4 | 443.0 |
| test_04_damaged.py | 15 | 62.1 | 64.2 |
| test_17_sizes.py | 142 | 58.3 | 350.5 |
| test_19_sizing.py | 22 | 47.5 | 61.7 |
| test_signoff_klayout.py | 11 | 41.4 | 41.6 |
| test_15_verilog.py | 285 | 32.8 | 34.8 |
| test_09_clocking.py | 22 | 31.1 | 65.0 |
| test_01_rules.py | 58 | 29.6 | 71.0 |
| test_signoff_magic.py | 12 | 26.6 | 26.7 |
| test_08_generator.py | 31 | 24.9 | 24.9 |
| test_10_models.py | 4 | 16.9 | 16.8 |
| test_18_sizebench.py | 29 | 15.1 | 16.7 |
| test_03a_fill.py | 31 | 15.0 | 75.1 |
| test_05_limits.py | 28 | 14.3 | 14.3 |
| test_27b_depth_data.py | 29 | 12.1 | 12.1 |
| test_06_cli.py | 9 | 9.5 | 19.8 |
| test_11_cmos.py | 29 | 8.6 | 8.7 |
| test_25_listed.py | 10 | 6.0 | 11.0 |
| test_03_tap.py | 6 | 5.6 | 5.6 |
| test_22_liberty_more.py | 5 | 4.4 | 4.3 |
| test_27c_depth_arcs.py | 20 | 3.9 | 3.9 |
| test_signoff_netgen.py | 7 | 2.2 | 2.2 |
| test_24_ci_time.py | 20 | 0.9 | 0.9 |
| test_03f_flop_reads.py | 12 | 0.7 | 1.6 |
| test_03g_refrequency.py | 7 | 0.4 | 0.4 |
| test_kitxor.py | 11 | 0.1 | 0.1 |
| test_07_signoff_constants.py | 11 | 0.0 | 0.0 |
| listed_cases.py | 4 | 0.0 | 0.0 |

Ten slowest tests (setup + call + teardown):

| test | wall s | CPU s |
|---|---|---|
| tests/test_03d_allcells.py::test_router_converged_to_zero | 772.8 | 1480.4 |
| tests/test_20_size_xor2.py::test_every_iterate_is_a_row_with_a_progress_line | 471.5 | 1678.9 |
| tests/test_27_depth.py::test_sta_meets_every_chain_at_its_limit[tt-5-derate] | 230.6 | 422.7 |
| tests/test_27_depth.py::test_sta_fails_every_chain_one_past_its_limit[tt-5] | 217.2 | 422.6 |
| tests/test_03e_parity6.py::test_block_signs_off_and_reads_right_at_its_frequency | 174.3 | 338.7 |
| tests/test_13b_flopread.py::test_sta_agrees_with_the_simulation[iecrl_dffpc-series-tt] | 172.5 | 333.6 |
| tests/test_03b_block.py::test_block_passes | 166.0 | 333.4 |
| tests/test_03e_parity6.py::test_sta_fails_it_at_20_mhz_where_the_simulation_reads_wrong | 146.6 | 292.8 |
| tests/test_16_resim.py::test_every_deck_ran | 112.5 | 226.6 |
| tests/test_27_depth.py::test_sta_without_the_derate_still_fails_every_chain_one_past_its_limit[5] | 88.1 | 128.7 |

Tool runs per cell (all tests):

| cell | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| cmos_inv | 7 | 3 | 2 | 12 | 63 |
| demo3ff | 9 | 8 | 2 | 2 | 75 |
| fill1 | 4 | 0 | 2 | 0 | 9 |
| fill2 | 3 | 0 | 2 | 0 | 7 |
| fill4 | 3 | 0 | 2 | 0 | 6 |
| fill8 | 3 | 0 | 2 | 0 | 7 |
| iecrl_buf | 59 | 21 | 20 | 13 | 119 |
| iecrl_dff | 23 | 10 | 9 | 15 | 66 |
| iecrl_dffpc | 9 | 2 | 2 | 13 | 288 |
| iecrl_mux2 | 12 | 2 | 2 | 13 | 36 |
| iecrl_mux2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4 | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_hvt | 5 | 1 | 2 | 11 | 25 |
| iecrl_mux2_4_ll | 5 | 1 | 2 | 11 | 26 |
| iecrl_mux2_hvt | 9 | 1 | 2 | 11 | 29 |
| iecrl_mux2_ll | 9 | 1 | 2 | 11 | 29 |
| iecrl_nand2 | 29 | 11 | 15 | 12 | 79 |
| iecrl_or2 | 12 | 2 | 3 | 11 | 34 |
| iecrl_or2_2 | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_2_hvt | 5 | 1 | 2 | 11 | 26 |
| iecrl_or2_2_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_4 | 9 | 3 | 4 | 13 | 35 |
| iecrl_or2_4_hvt | 6 | 1 | 2 | 11 | 26 |
| iecrl_or2_4_ll | 5 | 1 | 2 | 11 | 25 |
| iecrl_or2_hvt | 8 | 3 | 3 | 11 | 31 |
| iecrl_or2_ll | 9 | 2 | 2 | 11 | 30 |
| iecrl_xor2 | 188 | 29 | 29 | 99 | 351 |
| n2n2p_nand2 | 6 | 2 | 2 | 11 | 28 |
| tap | 8 | 0 | 2 | 0 | 13 |
| tie | 7 | 2 | 2 | 9 | 25 |
| (none) | 119 | 13 | 17 | 131 | 360 |

Tool runs per test file:

| test file | magic | netgen | klayout | ngspice | all tools |
|---|---|---|---|---|---|
| (between tests) | 0 | 0 | 0 | 1 | 1 |
| test_01_rules.py | 10 | 0 | 8 | 0 | 18 |
| test_02_gates.py | 149 | 25 | 41 | 84 | 299 |
| test_03_tap.py | 5 | 0 | 0 | 3 | 8 |
| test_03a_fill.py | 13 | 1 | 8 | 2 | 24 |
| test_03b_block.py | 61 | 16 | 17 | 75 | 218 |
| test_03c_block_energy.py | 0 | 0 | 0 | 7 | 16 |
| test_03d_allcells.py | 5 | 3 | 1 | 27 | 73 |
| test_03e_parity6.py | 5 | 3 | 1 | 4 | 276 |
| test_04_damaged.py | 15 | 5 | 4 | 5 | 29 |
| test_05_limits.py | 2 | 0 | 2 | 0 | 4 |
| test_06_cli.py | 2 | 0 | 0 | 0 | 2 |
| test_09_clocking.py | 2 | 0 | 0 | 28 | 30 |
| test_10_models.py | 0 | 0 | 0 | 6 | 6 |
| test_11_cmos.py | 0 | 0 | 0 | 13 | 13 |
| test_12_cascade.py | 0 | 0 | 0 | 16 | 16 |
| test_13_liberty.py | 0 | 0 | 0 | 14 | 31 |
| test_13b_flopread.py | 0 | 0 | 0 | 6 | 9 |
| test_14_energy.py | 10 | 0 | 0 | 65 | 75 |
| test_15_verilog.py | 0 | 0 | 0 | 0 | 191 |
| test_16_resim.py | 0 | 0 | 0 | 32 | 32 |
| test_17_sizes.py | 59 | 29 | 28 | 0 | 116 |
| test_18_sizebench.py | 1 | 0 | 0 | 2 | 3 |
| test_19_sizing.py | 10 | 3 | 3 | 3 | 19 |
| test_20_size_xor2.py | 184 | 26 | 26 | 96 | 332 |
| test_21_more_cells.py | 14 | 6 | 2 | 3 | 25 |
| test_26_driven.py | 23 | 2 | 3 | 16 | 44 |
| test_27_depth.py | 16 | 0 | 0 | 10 | 59 |
| test_signoff_klayout.py | 0 | 0 | 6 | 0 | 6 |
| test_signoff_magic.py | 13 | 0 | 0 | 1 | 14 |
| test_signoff_netgen.py | 2 | 7 | 0 | 0 | 9 |

All runs: magic 601, netgen 126, klayout 150, ngspice 519, openroad 13, sta 67, yosys 7, iverilog 515; of these on an input the same tool had already read (by digest): magic 14, netgen 16, ngspice 3

ci10 was `python3 bench/ci_cost.py run --rev 42653bf` on a fresh clone with nothing else running. Against ci9 (df2cbf9), test_23_datasheet took 130 s against 536 s (lib/depth.yaml parsed once a session); test_27_depth 638 s against 179 s (three OpenSTA sessions on the planted chains, with the derate, without it at ss and without the clock uncertainty, and chains one gate shorter); parity6 322 s against 493 s (its 20 MHz case on the run's own extractions).
