# Cells in blocks

Written by `python3 -m serec.block.table reports/blocks.md --blocks demo3ff,allcells` at commit 49df1d2. For each block: every logic cell it holds, whether the block was routed (router 0) and passed Magic and KLayout DRC and LVS; whether the cell's reads were right at tt and ss (by the instances that drive a read output, else through their fan-out); STA's worst setup and hold slack on its paths (serec.block.verdicts); and whether STA's verdict and the simulation's agree. Each block's first line also says whether the R+C extraction it simulates is the LVS extraction's circuit.

## demo3ff

demo3ff: 7 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 7 of 7 at tt and 7 of 7 at ss; STA agrees with the simulation on 6 of the 6 cells it times

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| cmos_inv | inv3 | yes | right | right | meets 15.294 / 84.014 | meets 25.298 / 74.213 | agree |
| iecrl_buf | b6i | yes | right | right | meets 2.490 / 21.864 | meets 1.342 / 20.816 | agree |
| iecrl_dff | ff6 | yes | right | right | meets 5.218 / 21.864 | meets 4.068 / 20.816 | agree |
| iecrl_dffpc | ff5, ff7 | yes | right | right | meets 2.534 / 26.409 | meets 1.386 / 26.802 | agree |
| iecrl_nand2 | g17i | yes | right | right | meets 2.339 / 2.704 | meets 1.161 / 2.599 | agree |
| iecrl_xor2 | g18i | yes | right | right | meets 2.345 / 2.694 | meets 1.175 / 2.582 | agree |
| tie | tie0 | yes | right | right | no timed path | no timed path | no STA verdict |

## allcells

allcells: 26 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 26 of 26 at tt and 26 of 26 at ss; STA agrees with the simulation on 25 of the 25 cells it times

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| cmos_inv | invd | yes | right | right | meets 16.576 / 78.019 | meets 23.203 / 76.126 | agree |
| iecrl_buf | g3 | yes | right | right | meets 2.208 / 2.706 | meets 0.950 / 2.599 | agree |
| iecrl_dff | ff3 | yes | right | right | meets 5.074 / 22.012 | meets 3.852 / 20.996 | agree |
| iecrl_dffpc | ff0, ff1, ff2 | yes | right | right | meets 2.139 / 47.058 | meets 0.716 / 46.052 | agree |
| iecrl_mux2 | m1 | yes | right | right | meets 2.162 / 2.696 | meets 0.822 / 2.587 | agree |
| iecrl_mux2_2 | m4 | yes | right | right | meets 2.263 / 2.638 | meets 1.025 / 2.517 | agree |
| iecrl_mux2_2_hvt | m5 | yes | right | right | meets 2.240 / 2.650 | meets 0.889 / 2.534 | agree |
| iecrl_mux2_2_ll | m6 | yes | right | right | meets 2.215 / 2.652 | meets 0.951 / 2.532 | agree |
| iecrl_mux2_4 | m7 | yes | right | right | meets 2.305 / 2.596 | meets 1.091 / 2.468 | agree |
| iecrl_mux2_4_hvt | m8 | yes | right | right | meets 2.329 / 2.602 | meets 1.096 / 2.477 | agree |
| iecrl_mux2_4_ll | m9 | yes | right | right | meets 2.300 / 2.604 | meets 0.992 / 2.477 | agree |
| iecrl_mux2_hvt | m2 | yes | right | right | meets 2.161 / 2.741 | meets 0.847 / 2.659 | agree |
| iecrl_mux2_ll | m3 | yes | right | right | meets 2.116 / 2.743 | meets 0.842 / 2.639 | agree |
| iecrl_nand2 | g1 | yes | right | right | meets 2.229 / 2.724 | meets 0.984 / 2.623 | agree |
| iecrl_or2 | o1 | yes | right | right | meets 2.155 / 2.713 | meets 0.842 / 2.608 | agree |
| iecrl_or2_2 | o4 | yes | right | right | meets 2.239 / 2.629 | meets 0.983 / 2.505 | agree |
| iecrl_or2_2_hvt | o5 | yes | right | right | meets 2.264 / 2.639 | meets 1.023 / 2.519 | agree |
| iecrl_or2_2_ll | o6 | yes | right | right | meets 2.206 / 2.662 | meets 0.965 / 2.543 | agree |
| iecrl_or2_4 | o7 | yes | right | right | meets 2.318 / 2.587 | meets 1.088 / 2.457 | agree |
| iecrl_or2_4_hvt | o8 | yes | right | right | meets 2.347 / 2.597 | meets 1.124 / 2.468 | agree |
| iecrl_or2_4_ll | o9 | yes | right | right | meets 2.291 / 2.601 | meets 1.068 / 2.473 | agree |
| iecrl_or2_hvt | o2 | yes | right | right | meets 2.139 / 2.742 | meets 0.716 / 2.663 | agree |
| iecrl_or2_ll | o3 | yes | right | right | meets 2.218 / 2.726 | meets 0.974 / 2.617 | agree |
| iecrl_xor2 | g2 | yes | right | right | meets 2.170 / 2.714 | meets 0.871 / 2.610 | agree |
| n2n2p_nand2 | g4 | yes | right | right | meets 2.111 / 2.751 | meets 0.829 / 2.655 | agree |
| tie | tie0 | yes | right | right | no timed path | no timed path | no STA verdict |
