# Shortfalls: figures of ../shared/SPEC.md not yet met

One row per unmet figure. A row leaves only in the commit that makes its figure pass in CI.
No release is cut while a row remains.

| # | Figure of the spec | State |
|---|---|---|
| 3 | Liberty, Verilog and datasheets of the issue-14 cells: iecrl_or2 and iecrl_mux2 in X1/X2/X4 x svt/hvt/ll (18 cells) and n2n2p_nand2 (drawn and signed off: tests/test_21_more_cells.py) | absent: `serec char` and the Verilog views cover the central cells only (issue 15) |
| 7 | One-page datasheet per cell | absent |
| 14 | CI within 60 minutes on 2 cores as well as 8 | measured by hand (see the closing note of issue 2), not enforced by CI |
| 15 | Phase 2: four-phase ECRL pipelines | absent (the template has two clock tracks a row; README says how four phases fit) |
| 16 | Phase 2: a power-clock-aware placement pass | absent (demo3ff places with OpenROAD's own placer; every row carries PC and PC2) |
| 17 | Size boxes of at least 0.42 um to 4x the X1 default (issue 13): iecrl_xor2's P1/P2 W | its box ends at wp 1.26 um (3x): at wn 1.68 with wp 1.47 or 1.68 no folding routes within the tap spacing; wn up to 1.47 with wp 1.47/1.68 drew but is not in the box (sizing.cell_max) |
