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
| tt | 96 of 96 | 1.7859 | 0.734 |
| ss | 96 of 96 | 1.7813 | 1.220 |

## Energy per cycle (fJ)

serec: net energy from PC + PC2 + VPWR over the cycles from the third on (the flip-flops known), 10 fF on each output rail, inputs apart; reads judged against the gate-level reference at every frequency. Kit: the same function synthesised by Yosys onto sky130_fd_sc_hd cells, simulated from the kit's SPICE, net energy from VPWR, 10 fF on each output.

| MHz | corner | serec total | PC | PC2 | VPWR | serec reads wrong | kit | kit / serec |
|---|---|---|---|---|---|---|---|---|
| 5 | ss | 137.33 | 116.28 | 11.01 | 10.03 | 0 | 174.28 | 1.27 |
| 5 | tt | 104.38 | 86.05 | 10.08 | 8.25 | 0 | 174.40 | 1.67 |
| 10 | ss | 141.50 | 120.53 | 11.28 | 9.69 | 0 | 174.19 | 1.23 |
| 10 | tt | 113.43 | 94.42 | 10.75 | 8.27 | 0 | 174.20 | 1.54 |
| 20 | ss | 167.39 | 144.63 | 13.16 | 9.60 | 0 | 173.91 | 1.04 |
| 20 | tt | 131.10 | 110.53 | 12.43 | 8.14 | 0 | 174.13 | 1.33 |
| 40 | ss | 208.11 | 182.44 | 16.21 | 9.46 | 0 | 174.62 | 0.84 |
| 40 | tt | 157.10 | 134.21 | 14.90 | 7.99 | 0 | 174.29 | 1.11 |
| 60 | ss | 257.77 | 229.62 | 18.70 | 9.46 | 8 | 174.39 | 0.68 |
| 60 | tt | 178.72 | 153.98 | 16.75 | 7.98 | 0 | 174.19 | 0.97 |
| 100 | ss | 316.84 | 283.94 | 23.28 | 9.63 | 24 | 174.24 | 0.55 |
| 100 | tt | 227.87 | 199.89 | 20.00 | 7.98 | 12 | 174.07 | 0.76 |
