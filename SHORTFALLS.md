# Shortfalls: figures of ../shared/SPEC.md not yet met

One row per unmet figure. A row leaves only in the commit that makes its figure pass in CI.
No release is cut while a row remains.

| # | Figure of the spec | State |
|---|---|---|
| 3 | iecrl_or2/nor2 and iecrl_mux2 in X1/X2/X4, hvt (--pload hvt) and long-L variants, 2N-2N2P NAND2 (about 20 cells); `serec draw --drive/--pload` | not drawn; options absent |
| 5 | Verilog view per cell with specify blocks (PC a clock pin, delays from the Liberty) | absent |
| 6 | Liberty from our ngspice runs (`serec char core --corners tt,ss`); OpenSTA reads it; committed figures within 1% / 0.5 ps of regenerated; one arc per cell re-simulated within 5% / 2 ps | absent |
| 7 | One-page datasheet per cell | absent |
| 8 | Energy per cycle (net from the power-clock source over whole cycles) at 5, 10, 20, 40, 60, 100 MHz beside sky130_fd_sc_hd__nand2_1, __xor2_1, __dfxtp_1 driving the same load | absent |
| 9 | Sizing loop `serec size` (draw, extract with parasitics, simulate, adjust W/L; Pareto front; every iterate to CSV); improves cost over its start on iecrl_xor2; long-L starts 20% above minimum L | absent |
| 10 | demo3ff (three flip-flops, about a dozen gates, s27 style) placed and routed in OpenROAD using every row cell; merged GDS passes DRC and LVS; simulates correctly from extracted GDS | absent |
| 11 | Extracted simulation compared against each cell's Verilog model | the functional model (`logic` beside the topology, Verilog syntax) is what the benches check; the Verilog view that will print it is absent |
| 13 | Faults caught: mux select and data exchanged; a Liberty delay halved (IN/INB swapped on iecrl_xor2, an inner node of iecrl_nand2 cut and a LEF pin moved off its shape are caught) | mux and Liberty absent |
| 14 | CI within 60 minutes on 2 cores as well as 8 | measured by hand (see the closing note of issue 2), not enforced by CI |
| 15 | A test compares SDC, derates, limits (max fanout, max capacitance), Liberty file names and corner-RC pairs with the Sign-off constants table (corners, load, levels and the gates' PC waveform against sdc.pc_waveform are compared) | SDC, derates, limits and Liberty not yet in the project |
