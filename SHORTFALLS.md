# Shortfalls: figures of ../shared/SPEC.md not yet met

One row per unmet figure. A row leaves only in the commit that makes its figure pass in CI.
No release is cut while a row remains.

| # | Figure of the spec | State |
|---|---|---|
| 15 | Phase 2: four-phase ECRL pipelines | absent (the template has two clock tracks a row; README says how four phases fit) |
| 16 | Phase 2: a power-clock-aware placement pass | absent (demo3ff places with OpenROAD's own placer; every row carries PC and PC2) |
| 17 | Size boxes of at least 0.42 um to 4x the X1 default (the sizing loop's boxes): iecrl_xor2's P1/P2 W; and so iecrl_xor2_4, the X4 drive of `serec draw iecrl_xor2 --drive 4` | its box ends at wp 1.26 um (3x): at wn 1.68 with wp 1.47 or 1.68 no folding routes within the tap spacing; wn up to 1.47 with wp 1.47/1.68 drew but is not in the box (sizing.cell_max). At 40 fF no point of the box is as fast as X1 at 10 fF (best 191.9 / 226.9 ps tt / ss against 170.0 / 213.3 ps, reports/drives/): the table has no iecrl_xor2_4 and drawing it is refused |
| 18 | Drives of every I-ECRL cell: iecrl_dff_2 and iecrl_dff_4 (`serec draw iecrl_dff --drive 2/4`) | not in the table, drawing them is refused. With P1/P2 at the minimum L, at 20 fF every P1/P2 wider than 0.42 um loses the flip-flop's stored level at ss (0.662 to 0.670 V against stored_min 0.69 V) and at 0.42 um it lags 300 to 350 / 368 to 440 ps (tt / ss); at 40 fF the points fast enough (wp 1.68: 145 to 156 / 171 to 186 ps) hold 0.686 to 0.689 V at ss. X1 lags 173.5 / 217.0 ps at 10 fF (reports/drives/): the drive rule finds no size |
| 19 | CI within 60 minutes on 2 cores as well as 8 (SPEC, CI) | not shown on 2 cores: .ci/run of b54d80c pinned to 2 cores (taskset -c 0,1) took 3957 s (65.9 min; other work ran on the other cores at times); 3010345, with its early runs on 2 cores, was stopped at 2460 s on course for more than 60 minutes; HEAD, whose early runs start only from 3 cores, has not been timed on 2 cores in full (`python3 bench/ci_cost.py run --cpus 0,1 --out DIR`). On 8 cores 3010345 took 1400 s (reports/ci_cost.md) |
