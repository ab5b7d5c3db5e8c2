# demo3ff: placed and routed, signed off, simulated from its extraction

Written by `python3 -m serec.signoff.block_report` from one `serec block demo3ff` run; tests/test_03b_block.py compares a fresh run with it.

## The routed block

| figure | value |
|---|---|
| cells | 15: cmos_inv 1, iecrl_buf 1, iecrl_dff 1, iecrl_dffpc 2, iecrl_nand2 7, iecrl_xor2 2, tie 1 |
| tap and fill | fill1 10, fill2 8, fill4 12, fill8 2, tap 20 |
| die, core (um) | [0.0, 0.0, 31.28, 43.52], [4.6, 5.44, 26.68, 38.08] (6 rows) |
| core area | 720.69 um2 |
| utilisation | 68.8% (logic and taps), 54.9% (logic) |
| router violations per iteration | [0] |
| Magic drc(full) on the merged GDS | 0 |
| KLayout deck (feol, beol, offgrid) | 0 |
| netgen LVS | Circuits match uniquely. |

## Static timing (OpenSTA, our Liberty, the committed SDC)

Each corner is timed twice: on OpenRCX's parasitics (SPEF) and on the net loads of the block's own R+C extraction (serec.block.loads); the verdict is the lesser slack of the two.

| corner | wires | worst setup slack (ns) | its path | worst hold slack (ns) | its path |
|---|---|---|---|---|---|
| tt | OpenRCX nom | 6.1664 | ff7 (rising edge-triggered flip-flop clocked by PC) -> ff5 (falling edge-triggered flip-flop clocked by PC) | 2.4535 | ff6 (falling edge-triggered flip-flop clocked by PC2) -> b6i (rising edge-triggered flip-flop clocked by PC) |
| tt | R+C extraction's loads | 5.5284 | ff7 (rising edge-triggered flip-flop clocked by PC) -> ff7 (falling edge-triggered flip-flop clocked by PC) | 2.4649 | ff6 (falling edge-triggered flip-flop clocked by PC2) -> b6i (rising edge-triggered flip-flop clocked by PC) |
| ss | OpenRCX max | 3.5986 | ff7 (rising edge-triggered flip-flop clocked by PC) -> ff5 (falling edge-triggered flip-flop clocked by PC) | 2.5823 | g18i (falling edge-triggered flip-flop clocked by PC) -> G18B (output port clocked by PC) |
| ss | R+C extraction's loads | 0.9878 | ff7 (rising edge-triggered flip-flop clocked by PC) -> ff7 (falling edge-triggered flip-flop clocked by PC) | 2.5990 | g18i (falling edge-triggered flip-flop clocked by PC) -> G18B (output port clocked by PC) |

## Simulated from the extracted GDS (Magic R+C, the corner's style; 20 MHz)

| corner | reads right | worst high (V) | worst low (mV) |
|---|---|---|---|
| tt | 96 of 96 | 1.7871 | 0.836 |
| ss | 96 of 96 | 1.7833 | 1.342 |

## Energy per cycle (fJ)

serec: net energy from PC + PC2 + VPWR over the cycles from the third on (the flip-flops known), 10 fF on each output rail, inputs apart; reads judged against the gate-level function at every frequency. Kit: the same function synthesised by Yosys onto sky130_fd_sc_hd cells, simulated from the kit's SPICE, net energy from VPWR, 10 fF on each output.

| MHz | corner | serec total | PC | PC2 | VPWR | serec reads wrong | kit | kit / serec |
|---|---|---|---|---|---|---|---|---|
| 5 | ss | 190.51 | 169.97 | 10.21 | 10.34 | 0 | 174.28 | 0.91 |
| 5 | tt | 149.37 | 131.37 | 9.49 | 8.51 | 0 | 174.40 | 1.17 |
| 10 | ss | 216.90 | 195.49 | 11.40 | 10.01 | 0 | 174.19 | 0.80 |
| 10 | tt | 167.22 | 148.24 | 10.60 | 8.39 | 0 | 174.20 | 1.04 |
| 20 | ss | 263.21 | 239.97 | 13.31 | 9.92 | 0 | 173.91 | 0.66 |
| 20 | tt | 195.64 | 175.25 | 12.13 | 8.27 | 0 | 174.13 | 0.89 |
| 40 | ss | 335.24 | 309.40 | 16.06 | 9.78 | 1 | 174.62 | 0.52 |
| 40 | tt | 238.62 | 216.17 | 14.27 | 8.18 | 0 | 174.29 | 0.73 |
| 60 | ss | 384.86 | 357.16 | 17.95 | 9.76 | 12 | 174.39 | 0.45 |
| 60 | tt | 274.48 | 250.42 | 15.91 | 8.16 | 1 | 174.19 | 0.63 |
| 100 | ss | 366.00 | 340.13 | 16.02 | 9.84 | 22 | 174.24 | 0.48 |
| 100 | tt | 320.94 | 294.72 | 18.08 | 8.14 | 12 | 174.07 | 0.54 |

The sign-off part: the demo3ff run of `python3 -m serec.block.table reports/blocks.md` at commit 8899eba. The energy section: `python3 -m serec.signoff.block_report reports/demo3ff.md` at commit f6f5b6e (energy does not read the Liberty; tests/test_03b_block.py compares its 20 MHz rows with a fresh run).
