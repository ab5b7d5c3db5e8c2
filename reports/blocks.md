# Cells in blocks

Written by `python3 -m serec.block.table reports/blocks.md --blocks demo3ff,allcells,parity6` at commit 2b7e94b, each cell's verdicts computed again from those runs with the verdict code of de57b31 (a static CMOS cell judged also at the I-ECRL input pins it drives). For each block: every logic cell it holds, whether the block was routed (router 0) and passed Magic and KLayout DRC and LVS; whether the cell's reads were right at tt and ss (by the instances that drive a read output, else through their fan-out); STA's worst setup and hold slack on its paths (serec.block.verdicts); and whether STA's verdict and the simulation's agree. Each block's first line also says whether the R+C extraction it simulates is the LVS extraction's circuit.

## demo3ff

demo3ff: 7 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 7 of 7 at tt and 7 of 7 at ss; STA agrees with the simulation on 6 of the 6 cells it times at 20 MHz

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| cmos_inv | inv3 | yes | right | right | meets 23.456 / 47.949 | meets 22.776 / 47.733 | agree |
| iecrl_buf | b6i | yes | right | right | meets 7.822 / 2.454 | meets 5.392 / 2.791 | agree |
| iecrl_dff | ff6 | yes | right | right | meets 7.083 / 28.704 | meets 4.870 / 18.992 | agree |
| iecrl_dffpc | ff5, ff7 | yes | right | right | meets 6.166 / 26.409 | meets 3.599 / 26.802 | agree |
| iecrl_nand2 | g17i | yes | right | right | meets 6.667 / 2.704 | meets 3.826 / 2.599 | agree |
| iecrl_xor2 | g18i | yes | right | right | meets 7.709 / 2.694 | meets 5.392 / 2.582 | agree |
| tie | tie0 | yes | right | right | no timed path | no timed path | no STA verdict |

## allcells

allcells: 26 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 26 of 26 at tt and 26 of 26 at ss; STA agrees with the simulation on 20 of the 25 cells it times at 20 MHz

- STA fails at ss (setup -1.906 ns, hold 2.457 ns) where the simulation read every output right: worst path ff0/PC -> ff0/QB -> u5/AB -> u5/Y -> o2/B -> o2/Y; the stimulus toggled every net on it in cycle 12.

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| cmos_inv | invd | yes | right | right | meets 23.412 / 48.756 | meets 21.803 / 48.449 | agree |
| iecrl_buf | g3 | yes | right | right | meets 6.069 / 2.706 | meets 3.764 / 2.599 | agree |
| iecrl_dff | ff3 | yes | right | right | meets 6.601 / 17.375 | meets 4.262 / 16.951 | agree |
| iecrl_dffpc | ff0, ff1, ff2 | yes | right | right | meets 3.510 / 42.306 | meets 0.125 / 41.935 | agree |
| iecrl_mux2 | m1 | yes | right | right | meets 3.548 / 2.696 | fails -1.859 / 2.587 | disagree at ss |
| iecrl_mux2_2 | m4 | yes | right | right | meets 6.050 / 2.638 | meets 3.468 / 2.517 | agree |
| iecrl_mux2_2_hvt | m5 | yes | right | right | meets 4.236 / 2.650 | fails -0.476 / 2.534 | disagree at ss |
| iecrl_mux2_2_ll | m6 | yes | right | right | meets 4.801 / 2.652 | meets 1.200 / 2.532 | agree |
| iecrl_mux2_4 | m7 | yes | right | right | meets 6.319 / 2.596 | meets 3.939 / 2.468 | agree |
| iecrl_mux2_4_hvt | m8 | yes | right | right | meets 6.036 / 2.602 | meets 3.469 / 2.477 | agree |
| iecrl_mux2_4_ll | m9 | yes | right | right | meets 4.666 / 2.604 | meets 0.125 / 2.477 | agree |
| iecrl_mux2_hvt | m2 | yes | right | right | meets 4.030 / 2.741 | fails -0.228 / 2.659 | disagree at ss |
| iecrl_mux2_ll | m3 | yes | right | right | meets 5.005 / 2.743 | meets 1.841 / 2.639 | agree |
| iecrl_nand2 | g1 | yes | right | right | meets 6.024 / 2.724 | meets 3.167 / 2.623 | agree |
| iecrl_or2 | o1 | yes | right | right | meets 5.225 / 2.713 | meets 1.640 / 2.608 | agree |
| iecrl_or2_2 | o4 | yes | right | right | meets 5.150 / 2.629 | meets 1.533 / 2.505 | agree |
| iecrl_or2_2_hvt | o5 | yes | right | right | meets 6.056 / 2.639 | meets 3.367 / 2.519 | agree |
| iecrl_or2_2_ll | o6 | yes | right | right | meets 5.764 / 2.662 | meets 3.236 / 2.543 | agree |
| iecrl_or2_4 | o7 | yes | right | right | meets 6.282 / 2.587 | meets 3.563 / 2.457 | agree |
| iecrl_or2_4_hvt | o8 | yes | right | right | meets 6.212 / 2.597 | meets 3.616 / 2.468 | agree |
| iecrl_or2_4_ll | o9 | yes | right | right | meets 5.928 / 2.601 | meets 3.629 / 2.473 | agree |
| iecrl_or2_hvt | o2 | yes | right | right | meets 3.510 / 2.742 | fails -1.906 / 2.663 | disagree at ss |
| iecrl_or2_ll | o3 | yes | right | right | meets 5.575 / 2.726 | meets 3.210 / 2.617 | agree |
| iecrl_xor2 | g2 | yes | right | right | meets 3.981 / 2.714 | fails -0.761 / 2.610 | disagree at ss |
| n2n2p_nand2 | g4 | yes | right | right | meets 5.428 / 2.751 | meets 2.540 / 2.655 | agree |
| tie | tie0 | yes | right | right | no timed path | no timed path | no STA verdict |

## parity6

parity6: 2 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 2 of 2 at tt and 2 of 2 at ss; STA agrees with the simulation on 2 of the 2 cells it times at 10 MHz

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| iecrl_dffpc | rp | yes | right | right | meets 12.586 / 5.542 | meets 5.251 / 5.308 | agree |
| iecrl_xor2 | g5 | yes | right | right | meets 13.130 / 5.535 | meets 6.005 / 5.301 | agree |
