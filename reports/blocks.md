# Cells in blocks

Written by `python3 -m serec.block.table reports/blocks.md --blocks demo3ff,allcells` at commit 6f3a390. For each block: every logic cell it holds, whether the block was routed (router 0) and passed Magic and KLayout DRC and LVS; whether the cell's reads were right at tt and ss (by the instances that drive a read output, else through their fan-out); STA's worst setup and hold slack on its paths (serec.block.verdicts); and whether STA's verdict and the simulation's agree. Each block's first line also says whether the R+C extraction it simulates is the LVS extraction's circuit.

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

allcells: 25 logic cells, routed, DRC and LVS clean; the simulated R+C extraction is the LVS extraction's circuit at tt and ss; reads right for 7 of 25 at tt and 1 of 25 at ss; STA agrees with the simulation on 7 of the 24 cells it times

| cell | instances | routed, DRC, LVS | reads tt | reads ss | STA tt (setup / hold ns) | STA ss (setup / hold ns) | STA and simulation |
|---|---|---|---|---|---|---|---|
| cmos_inv | invd | yes | right | wrong: invd 0 of 11 outputs of its fan-out read right in every cycle | meets 15.063 / 81.948 | meets 20.083 / 77.262 | disagree at ss |
| iecrl_buf | g3 | yes | right | wrong: g3 21 of 22 reads right; cycle 22 Y21=1: y21 1.245 V, y21b 0.008 V | meets 2.237 / 2.715 | meets 0.992 / 2.609 | disagree at ss |
| iecrl_dff | ff0, ff1, ff2, ff3 | yes | wrong: ff3 0 of 13 outputs of its fan-out read right in every cycle | wrong: ff1 0 of 21 outputs of its fan-out read right in every cycle; ff3 0 of 13 outputs of its fan-out read right in every cycle | meets 5.130 / 21.968 | meets 3.941 / 20.933 | disagree at tt, ss |
| iecrl_mux2 | m1 | yes | wrong: m1 21 of 22 reads right; cycle 3 Y10=1: y10 0.001 V, y10b 1.786 V | wrong: m1 17 of 22 reads right; cycle 3 Y10=1: y10 0.002 V, y10b 1.781 V | meets 2.209 / 2.717 | meets 0.930 / 2.615 | disagree at tt, ss |
| iecrl_mux2_2 | m4 | yes | wrong: m4 15 of 22 reads right; cycle 2 Y13=1: y13 1.206 V, y13b 0.057 V | wrong: m4 10 of 22 reads right; cycle 2 Y13=1: y13 1.377 V, y13b 0.026 V | meets 2.357 / 2.626 | fails -38.408 / 2.501 | disagree at tt |
| iecrl_mux2_2_hvt | m5 | yes | wrong: m5 21 of 22 reads right; cycle 2 Y14=0: y14b 0.002 V, y14 1.792 V | wrong: m5 13 of 22 reads right; cycle 2 Y14=0: y14b 0.817 V, y14 0.250 V | meets 2.360 / 2.640 | meets 1.011 / 2.522 | disagree at tt, ss |
| iecrl_mux2_2_ll | m6 | yes | wrong: m6 21 of 22 reads right; cycle 3 Y15=1: y15 0.001 V, y15b 1.792 V | wrong: m6 10 of 22 reads right; cycle 3 Y15=1: y15 0.003 V, y15b 1.789 V | meets 2.293 / 2.642 | meets 1.020 / 2.519 | disagree at tt, ss |
| iecrl_mux2_4 | m7 | yes | wrong: m7 14 of 22 reads right; cycle 3 Y16=1: y16 1.440 V, y16b 0.083 V | wrong: m7 16 of 22 reads right; cycle 3 Y16=1: y16 1.532 V, y16b 0.085 V | fails -34.952 / 2.591 | fails -38.498 / 2.461 | agree |
| iecrl_mux2_4_hvt | m8 | yes | wrong: m8 15 of 22 reads right; cycle 4 Y17=0: y17b 0.041 V, y17 1.450 V | wrong: m8 12 of 22 reads right; cycle 3 Y17=1: y17 0.150 V, y17b 1.473 V | fails -16.915 / 2.596 | fails -37.704 / 2.468 | agree |
| iecrl_mux2_4_ll | m9 | yes | wrong: m9 20 of 22 reads right; cycle 2 Y18=0: y18b 0.095 V, y18 1.363 V | wrong: m9 20 of 22 reads right; cycle 2 Y18=0: y18b 0.098 V, y18 1.482 V | fails -14.771 / 2.597 | fails -39.339 / 2.467 | agree |
| iecrl_mux2_hvt | m2 | yes | right | wrong: m2 19 of 22 reads right; cycle 5 Y11=0: y11b 1.173 V, y11 0.028 V | meets 2.180 / 2.760 | meets 0.861 / 2.686 | disagree at ss |
| iecrl_mux2_ll | m3 | yes | wrong: m3 21 of 22 reads right; cycle 3 Y12=1: y12 0.002 V, y12b 1.787 V | wrong: m3 21 of 22 reads right; cycle 3 Y12=1: y12 0.003 V, y12b 1.783 V | meets 2.254 / 2.726 | meets 1.027 / 2.618 | disagree at tt, ss |
| iecrl_nand2 | g1 | yes | right | wrong: g1 20 of 22 reads right; cycle 18 Y19=0: y19b -0.015 V, y19 0.961 V | meets 2.296 / 2.698 | meets 1.083 / 2.591 | disagree at ss |
| iecrl_or2 | o1 | yes | right | right | meets 2.251 / 2.728 | meets 1.008 / 2.627 | agree |
| iecrl_or2_2 | o4 | yes | wrong: o4 21 of 22 reads right; cycle 5 Y4=0: y4b 0.806 V, y4 0.373 V | wrong: o4 20 of 22 reads right; cycle 5 Y4=0: y4b 0.003 V, y4 1.304 V | meets 2.302 / 2.632 | fails -23.927 / 2.509 | disagree at tt |
| iecrl_or2_2_hvt | o5 | yes | right | wrong: o5 21 of 22 reads right; cycle 7 Y5=0: y5b -0.013 V, y5 1.171 V | meets 2.301 / 2.647 | meets 1.076 / 2.531 | disagree at ss |
| iecrl_or2_2_ll | o6 | yes | wrong: o6 21 of 22 reads right; cycle 3 Y6=1: y6 0.001 V, y6b 1.792 V | wrong: o6 16 of 22 reads right; cycle 3 Y6=1: y6 1.171 V, y6b 0.053 V | meets 2.335 / 2.645 | meets 0.816 / 2.524 | disagree at tt, ss |
| iecrl_or2_4 | o7 | yes | wrong: o7 20 of 22 reads right; cycle 9 Y7=0: y7b 0.086 V, y7 1.427 V | wrong: o7 20 of 22 reads right; cycle 9 Y7=0: y7b 0.086 V, y7 1.522 V | fails -35.043 / 2.597 | fails -38.607 / 2.469 | agree |
| iecrl_or2_4_hvt | o8 | yes | wrong: o8 21 of 22 reads right; cycle 10 Y8=0: y8b 0.059 V, y8 1.350 V | wrong: o8 21 of 22 reads right; cycle 10 Y8=0: y8b 0.048 V, y8 1.480 V | fails -15.300 / 2.599 | fails -38.742 / 2.472 | agree |
| iecrl_or2_4_ll | o9 | yes | wrong: o9 19 of 22 reads right; cycle 2 Y9=0: y9b 0.001 V, y9 1.795 V | wrong: o9 19 of 22 reads right; cycle 2 Y9=0: y9b 0.002 V, y9 1.794 V | fails -16.171 / 2.596 | fails -37.861 / 2.466 | agree |
| iecrl_or2_hvt | o2 | yes | wrong: o2 21 of 22 reads right; cycle 3 Y2=0: y2b 0.001 V, y2 1.785 V | wrong: o2 21 of 22 reads right; cycle 3 Y2=0: y2b 0.001 V, y2 1.778 V | meets 2.258 / 2.746 | meets 0.977 / 2.670 | disagree at tt, ss |
| iecrl_or2_ll | o3 | yes | wrong: o3 21 of 22 reads right; cycle 2 Y3=0: y3b 0.001 V, y3 1.782 V | wrong: o3 20 of 22 reads right; cycle 2 Y3=0: y3b 0.001 V, y3 1.777 V | meets 2.225 / 2.759 | meets 0.973 / 2.659 | disagree at tt, ss |
| iecrl_xor2 | g2 | yes | wrong: g2 21 of 22 reads right; cycle 3 Y20=0: y20b 0.001 V, y20 1.788 V | wrong: g2 19 of 22 reads right; cycle 3 Y20=0: y20b 0.001 V, y20 1.784 V | meets 2.254 / 2.693 | meets 1.003 / 2.582 | disagree at tt, ss |
| n2n2p_nand2 | g4 | yes | wrong: g4 21 of 22 reads right; cycle 3 Y22=0: y22b 0.000 V, y22 1.784 V | wrong: g4 21 of 22 reads right; cycle 3 Y22=0: y22b 0.001 V, y22 1.777 V | meets 2.241 / 2.740 | meets 1.001 / 2.643 | disagree at tt, ss |
| tie | tie0 | yes | right | wrong: tie0 0 of 4 outputs of its fan-out read right in every cycle | no timed path | no timed path | no STA verdict |
