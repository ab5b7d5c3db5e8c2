# Characterization cost per cell and corner (issue 15)

Measured with `python3 bench/char_cost.py --jobs 1 iecrl_buf iecrl_nand2 iecrl_or2 iecrl_mux2` at this
tree and with `--rev b1595fb` (the characterizer before issue 15), one run at a time on a shared
8-core machine: user + sys seconds of each run and of the ngspice and Magic it started (core-seconds).
Before, every corner's run drew the cell again; after, the cell is drawn once for both corners (row
"draw") and each corner starts from that drawing, as `serec char` does.

| cell | corner | before (core-s) | after (core-s) | after / before |
|---|---|---|---|---|
| iecrl_buf | tt | 47.9 | 14.5 | 0.30 |
| iecrl_buf | ss | 44.9 | 15.2 | 0.34 |
| iecrl_buf | draw | (in each corner) | 0.5 | |
| iecrl_nand2 | tt | 122.3 | 34.4 | 0.28 |
| iecrl_nand2 | ss | 136.1 | 48.0 | 0.35 |
| iecrl_nand2 | draw | (in each corner) | 2.4 | |
| iecrl_or2 | tt | 112.2 | 43.1 | 0.38 |
| iecrl_or2 | ss | 145.2 | 45.4 | 0.31 |
| iecrl_or2 | draw | (in each corner) | 2.9 | |
| iecrl_mux2 | tt | 534.6 | 127.8 | 0.24 |
| iecrl_mux2 | ss | 537.0 | 142.7 | 0.27 |
| iecrl_mux2 | draw | (in each corner) | 25.5 | |
| all | | 1680.4 | 502.3 | 0.30 |

Where it went (README, "What a characterization costs"): time steps of T/250 instead of T/1000 for the
arcs and searches (a run costs in proportion to its steps), runs that end where nothing more is read,
setup and hold searches started from the last frequency's boundary, a rail's further vectors searched
only where they are worse, one drawing for both corners. No table entry was dropped.
