# Cells in blocks

Written by `python3 -m serec.block.table reports/blocks.md --blocks demo3ff,allcells,parity6` at commit 8899eba. For each block: every logic cell it holds, whether the block was routed (router 0) and passed Magic and KLayout DRC and LVS; whether the cell's reads were right at tt and ss (by the instances that drive a read output, else through their fan-out); STA's worst setup and hold slack on its paths (serec.block.verdicts); and whether STA's verdict and the simulation's agree. Each block's first line also says whether the R+C extraction it simulates is the LVS extraction's circuit.

## demo3ff

demo3ff: 7 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 7 of 7 at tt and 7 of 7 at ss; STA agrees with the simulation on 6 of the 6 cells it times at 20 MHz

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| cmos_inv | inv3 | yes | right | right | meets 23.448 / 47.949 | meets 22.762 / 47.733 | agree |
| iecrl_buf | b6i | yes | right | right | meets 7.351 / 2.454 | meets 4.179 / 2.791 | agree |
| iecrl_dff | ff6 | yes | right | right | meets 6.345 / 28.704 | meets 3.242 / 16.376 | agree |
| iecrl_dffpc | ff5, ff7 | yes | right | right | meets 5.528 / 26.409 | meets 0.988 / 26.802 | agree |
| iecrl_nand2 | g17i | yes | right | right | meets 5.973 / 2.704 | meets 1.369 / 2.599 | agree |
| iecrl_xor2 | g18i | yes | right | right | meets 7.088 / 2.694 | meets 4.179 / 2.582 | agree |
| tie | tie0 | yes | right | right | no timed path | no timed path | no STA verdict |

## allcells

allcells: 26 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 26 of 26 at tt and 26 of 26 at ss; STA agrees with the simulation on 3 of the 25 cells it times at 20 MHz

- STA fails at ss (setup -43.419 ns, hold 2.457 ns) where the simulation read every output right: worst path ff1/PC -> ff1/Q -> u10/A -> u10/YB -> m2/A1B -> m2/YB; the stimulus toggled every net on it in cycle 3.

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| cmos_inv | invd | yes | right | right | meets 23.391 / 48.756 | meets 21.770 / 48.449 | agree |
| iecrl_buf | g3 | yes | right | right | meets 3.877 / 2.706 | fails -41.352 / 2.599 | disagree at ss |
| iecrl_dff | ff3 | yes | right | right | meets 4.845 / 17.375 | meets 0.622 / 29.853 | agree |
| iecrl_dffpc | ff0, ff1, ff2 | yes | right | right | meets 2.055 / 42.306 | meets 23.834 / 49.072 | agree |
| iecrl_mux2 | m1 | yes | right | right | meets 2.240 / 2.696 | fails -41.622 / 2.587 | disagree at ss |
| iecrl_mux2_2 | m4 | yes | right | right | meets 3.857 / 2.638 | fails -32.402 / 2.517 | disagree at ss |
| iecrl_mux2_2_hvt | m5 | yes | right | right | meets 2.816 / 2.650 | fails -40.220 / 2.534 | disagree at ss |
| iecrl_mux2_2_ll | m6 | yes | right | right | meets 3.393 / 2.652 | fails -21.940 / 2.532 | disagree at ss |
| iecrl_mux2_4 | m7 | yes | right | right | meets 4.127 / 2.596 | fails -41.196 / 2.468 | disagree at ss |
| iecrl_mux2_4_hvt | m8 | yes | right | right | meets 4.147 / 2.602 | fails -32.058 / 2.477 | disagree at ss |
| iecrl_mux2_4_ll | m9 | yes | right | right | meets 3.287 / 2.604 | fails -39.456 / 2.477 | disagree at ss |
| iecrl_mux2_hvt | m2 | yes | right | right | meets 2.267 / 2.741 | fails -43.419 / 2.659 | disagree at ss |
| iecrl_mux2_ll | m3 | yes | right | right | meets 2.953 / 2.743 | fails -22.203 / 2.639 | disagree at ss |
| iecrl_nand2 | g1 | yes | right | right | meets 4.394 / 2.724 | fails -22.671 / 2.623 | disagree at ss |
| iecrl_or2 | o1 | yes | right | right | meets 2.760 / 2.713 | fails -34.807 / 2.608 | disagree at ss |
| iecrl_or2_2 | o4 | yes | right | right | meets 3.640 / 2.629 | fails -21.809 / 2.505 | disagree at ss |
| iecrl_or2_2_hvt | o5 | yes | right | right | meets 3.744 / 2.639 | fails -41.505 / 2.519 | disagree at ss |
| iecrl_or2_2_ll | o6 | yes | right | right | meets 3.832 / 2.662 | fails -0.617 / 2.543 | disagree at ss |
| iecrl_or2_4 | o7 | yes | right | right | meets 4.132 / 2.587 | fails -32.334 / 2.457 | disagree at ss |
| iecrl_or2_4_hvt | o8 | yes | right | right | meets 4.407 / 2.597 | fails -22.415 / 2.468 | disagree at ss |
| iecrl_or2_4_ll | o9 | yes | right | right | meets 4.372 / 2.601 | fails -11.877 / 2.473 | disagree at ss |
| iecrl_or2_hvt | o2 | yes | right | right | meets 2.084 / 2.742 | fails -41.503 / 2.663 | disagree at ss |
| iecrl_or2_ll | o3 | yes | right | right | meets 4.168 / 2.726 | fails -22.364 / 2.617 | disagree at ss |
| iecrl_xor2 | g2 | yes | right | right | meets 2.055 / 2.714 | fails -25.013 / 2.610 | disagree at ss |
| n2n2p_nand2 | g4 | yes | right | right | meets 3.811 / 2.751 | fails -0.051 / 2.655 | disagree at ss |
| tie | tie0 | yes | right | right | no timed path | no timed path | no STA verdict |

## parity6

parity6: 2 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 2 of 2 at tt and 2 of 2 at ss; STA agrees with the simulation on 0 of the 2 cells it times at 10 MHz

- STA fails at ss (setup -2.900 ns, hold 5.301 ns) where the simulation read every output right: worst path r1/PC -> r1/QB -> g1/BB -> g1/YB -> g2/AB -> g2/Y -> g3/A -> g3/Y -> g4/A -> g4/YB -> g5/AB -> g5/Y -> rp/D -> rp/PC; the stimulus never toggled every net on it in one cycle.

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| iecrl_dffpc | rp | yes | right | right | meets 9.061 / 5.542 | fails -2.900 / 5.308 | disagree at ss |
| iecrl_xor2 | g5 | yes | right | right | meets 9.605 / 5.535 | fails -2.146 / 5.301 | disagree at ss |
