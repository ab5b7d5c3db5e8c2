# demo3ff: placed and routed, signed off, simulated from its extraction

Written by `python3 -m serec.signoff.block_report` from one `serec block demo3ff` run; tests/test_03b_block.py compares a fresh run with it.

## The routed block

| figure | value |
|---|---|
| cells | 16: cmos_inv 1, iecrl_buf 2, iecrl_dff 3, iecrl_nand2 7, iecrl_xor2 2, tie 1 |
| tap and fill | fill1 9, fill2 9, fill4 11, fill8 4, tap 20 |
| die, core (um) | [0.0, 0.0, 31.28, 43.52], [4.6, 5.44, 26.68, 38.08] (6 rows) |
| core area | 720.69 um2 |
| utilisation | 64.2% (logic and taps), 50.3% (logic) |
| router violations per iteration | [2, 0] |
| Magic drc(full) on the merged GDS | 0 |
| KLayout deck (feol, beol, offgrid) | 0 |
| netgen LVS | Circuits match uniquely. |

## Static timing (OpenSTA, our Liberty, OpenRCX parasitics, the committed SDC)

| corner | OpenRCX | worst setup slack (ns) | its path | worst hold slack (ns) | its path |
|---|---|---|---|---|---|
| tt | nom | 2.3325 | g18i (rising edge-triggered flip-flop clocked by PC) -> G18 (output port clocked by PC) | 1.6004 | ff7 (falling edge-triggered flip-flop clocked by PC2) -> b7i (rising edge-triggered flip-flop clocked by PC) |
| ss | max | 1.1573 | g18i (rising edge-triggered flip-flop clocked by PC) -> G18 (output port clocked by PC) | 1.1481 | ff7 (falling edge-triggered flip-flop clocked by PC2) -> b7i (rising edge-triggered flip-flop clocked by PC) |

## Simulated from the extracted GDS (Magic R+C, the corner's style; 20 MHz)

| corner | reads right | worst high (V) | worst low (mV) |
|---|---|---|---|
| tt | 96 of 96 | 1.7861 | 0.735 |
| ss | 96 of 96 | 1.7815 | 1.223 |

## Energy per cycle (fJ)

serec: net energy from PC + PC2 + VPWR over the cycles from the third on (the flip-flops known), 10 fF on each output rail, inputs apart; reads judged against the gate-level function at every frequency. Kit: the same function synthesised by Yosys onto sky130_fd_sc_hd cells, simulated from the kit's SPICE, net energy from VPWR, 10 fF on each output.

| MHz | corner | serec total | PC | PC2 | VPWR | serec reads wrong | kit | kit / serec |
|---|---|---|---|---|---|---|---|---|
| 5 | ss | 156.45 | 131.72 | 12.96 | 11.77 | 0 | 174.28 | 1.11 |
| 5 | tt | 122.53 | 101.15 | 11.80 | 9.58 | 0 | 174.40 | 1.42 |
| 10 | ss | 176.50 | 151.04 | 14.02 | 11.43 | 0 | 174.19 | 0.99 |
| 10 | tt | 136.32 | 113.94 | 12.89 | 9.49 | 0 | 174.20 | 1.28 |
| 20 | ss | 212.59 | 184.86 | 16.44 | 11.28 | 0 | 173.91 | 0.82 |
| 20 | tt | 159.38 | 135.15 | 14.80 | 9.43 | 0 | 174.13 | 1.09 |
| 40 | ss | 269.26 | 237.84 | 20.20 | 11.22 | 0 | 174.62 | 0.65 |
| 40 | tt | 194.19 | 167.27 | 17.62 | 9.29 | 0 | 174.29 | 0.90 |
| 60 | ss | 313.89 | 279.46 | 23.22 | 11.21 | 11 | 174.39 | 0.56 |
| 60 | tt | 223.37 | 194.26 | 19.83 | 9.28 | 0 | 174.19 | 0.78 |
| 100 | ss | 363.13 | 326.34 | 25.64 | 11.14 | 25 | 174.24 | 0.48 |
| 100 | tt | 283.60 | 250.82 | 23.51 | 9.28 | 12 | 174.07 | 0.61 |

Made by `python3 -m serec.signoff.block_report reports/demo3ff.md` at commit 21396ba.
