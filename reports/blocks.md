# Cells in blocks

Written by `python3 -m serec.block.table reports/blocks.md --blocks demo3ff,allcells` at commit 21396ba. For each block: every logic cell it holds, whether the block was routed (router 0) and passed Magic and KLayout DRC and LVS; whether the cell's reads were right at tt and ss (by the instances that drive a read output, else through their fan-out); STA's worst setup and hold slack on its paths (serec.block.verdicts); and whether STA's verdict and the simulation's agree. Each block's first line also says whether the R+C extraction it simulates is the LVS extraction's circuit.

## demo3ff

demo3ff: 6 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 6 of 6 at tt and 6 of 6 at ss; STA agrees with the simulation on 5 of the 5 cells it times

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| cmos_inv | inv3 | yes | right | right | meets 15.496 / 83.241 | meets 25.213 / 74.291 | agree |
| iecrl_buf | b5i, b6i | yes | right | right | meets 2.441 / 21.910 | meets 1.278 / 20.907 | agree |
| iecrl_dff | ff5, ff6, ff7 | yes | right | right | meets 5.219 / 21.910 | meets 4.070 / 20.907 | agree |
| iecrl_nand2 | g17i | yes | right | right | meets 2.341 / 2.699 | meets 1.170 / 2.592 | agree |
| iecrl_xor2 | g18i | yes | right | right | meets 2.333 / 2.693 | meets 1.157 / 2.582 | agree |
| tie | tie0 | yes | right | right | no timed path | no timed path | no STA verdict |

## allcells

allcells: 25 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 18 of 25 at tt and 24 of 25 at ss; STA agrees with the simulation on 17 of the 24 cells it times

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| cmos_inv | invd | yes | right | right | meets 16.706 / 78.790 | meets 22.967 / 76.300 | agree |
| iecrl_buf | g3 | yes | right | right | meets 2.252 / 2.708 | meets 1.012 / 2.601 | agree |
| iecrl_dff | ff0, ff1, ff2, ff3 | yes | right | right | meets 5.118 / 21.898 | meets 3.917 / 20.921 | agree |
| iecrl_mux2 | m1 | yes | wrong: m1 21 of 22 reads right; cycle 4 Y10=0: y10b 0.001 V, y10 1.789 V | right | meets 2.192 / 2.696 | meets 0.919 / 2.587 | disagree at tt |
| iecrl_mux2_2 | m4 | yes | wrong: m4 21 of 22 reads right; cycle 4 Y13=0: y13b 0.001 V, y13 1.792 V | right | meets 2.300 / 2.639 | meets 1.081 / 2.517 | disagree at tt |
| iecrl_mux2_2_hvt | m5 | yes | right | right | meets 2.273 / 2.648 | meets 1.025 / 2.532 | agree |
| iecrl_mux2_2_ll | m6 | yes | right | right | meets 2.243 / 2.649 | meets 0.990 / 2.527 | agree |
| iecrl_mux2_4 | m7 | yes | right | right | meets 2.319 / 2.597 | meets 1.109 / 2.469 | agree |
| iecrl_mux2_4_hvt | m8 | yes | right | right | meets 2.367 / 2.603 | meets 1.165 / 2.478 | agree |
| iecrl_mux2_4_ll | m9 | yes | wrong: m9 21 of 22 reads right; cycle 4 Y18=1: y18 0.001 V, y18b 1.795 V | right | meets 2.330 / 2.605 | meets 1.120 / 2.478 | disagree at tt |
| iecrl_mux2_hvt | m2 | yes | wrong: m2 21 of 22 reads right; cycle 4 Y11=1: y11 0.001 V, y11b 1.784 V | wrong: m2 21 of 22 reads right; cycle 18 Y11=0: y11b 1.394 V, y11 0.025 V | meets 2.220 / 2.740 | meets 0.923 / 2.659 | disagree at tt, ss |
| iecrl_mux2_ll | m3 | yes | right | right | meets 2.135 / 2.740 | meets 0.866 / 2.635 | agree |
| iecrl_nand2 | g1 | yes | right | right | meets 2.246 / 2.724 | meets 1.010 / 2.624 | agree |
| iecrl_or2 | o1 | yes | right | right | meets 2.199 / 2.713 | meets 0.927 / 2.608 | agree |
| iecrl_or2_2 | o4 | yes | right | right | meets 2.268 / 2.629 | meets 1.024 / 2.505 | agree |
| iecrl_or2_2_hvt | o5 | yes | right | right | meets 2.331 / 2.640 | meets 1.115 / 2.522 | agree |
| iecrl_or2_2_ll | o6 | yes | right | right | meets 2.226 / 2.657 | meets 0.989 / 2.537 | agree |
| iecrl_or2_4 | o7 | yes | right | right | meets 2.355 / 2.590 | meets 1.151 / 2.460 | agree |
| iecrl_or2_4_hvt | o8 | yes | wrong: o8 21 of 22 reads right; cycle 4 Y8=1: y8 0.001 V, y8b 1.795 V | right | meets 2.366 / 2.597 | meets 1.148 / 2.468 | disagree at tt |
| iecrl_or2_4_ll | o9 | yes | right | right | meets 2.323 / 2.602 | meets 1.111 / 2.473 | agree |
| iecrl_or2_hvt | o2 | yes | right | right | meets 2.176 / 2.736 | meets 0.860 / 2.656 | agree |
| iecrl_or2_ll | o3 | yes | wrong: o3 21 of 22 reads right; cycle 4 Y3=0: y3b 0.001 V, y3 1.787 V | right | meets 2.257 / 2.722 | meets 1.033 / 2.613 | disagree at tt |
| iecrl_xor2 | g2 | yes | wrong: g2 21 of 22 reads right; cycle 4 Y20=0: y20b 0.001 V, y20 1.786 V | right | meets 2.202 / 2.713 | meets 0.919 / 2.609 | disagree at tt |
| n2n2p_nand2 | g4 | yes | right | right | meets 2.125 / 2.752 | meets 0.847 / 2.657 | agree |
| tie | tie0 | yes | right | right | no timed path | no timed path | no STA verdict |
