# Depth on one ramp: how many gates on PC read right, and what STA says of them

`python3 -m serec.depth report reports/depth.md` at commit 74df8c4, from lib/depth.yaml (`python3 -m serec.depth measure`; its runs made at commits f2fb41f, 839a07c, be44ace, each run's commit and digests in the file) and OpenSTA with the committed Liberty (lib/) and each corner's SDC at the chain's frequency. The bench (serec/sim/depth.py): an input iecrl_buf whose input toggles every cycle, set in PC's valleys, then gates of one kind on PC, each driving the next through one input, their other inputs from held iecrl_buf of their own; 10 fF on every rail besides the next gate; each gate's output pair read at PC's peak in four cycles against 1.6 / 0.1 V; a chain's depth is the number of gates before the first one read wrong. All cells are their Magic R+C extractions.

## Depth (gates after the input buffer that read right)

A gate's depth is the least over its inputs; `mixed` repeats nand2 (A), xor2 (A), or2 (A), mux2 (A0), n2n2p_nand2 (A), buf.

| tt | 5 MHz | 10 MHz | 20 MHz | 40 MHz | 60 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| iecrl_buf | 50 | 24 | 11 | 5 | 3 | 1 |
| iecrl_nand2 | 30 | 15 | 7 | 3 | 1 | 0 |
| iecrl_xor2 | 22 | 11 | 5 | 2 | 1 | 0 |
| iecrl_or2 | 26 | 12 | 6 | 2 | 1 | 0 |
| iecrl_or2_hvt | 22 | 11 | 5 | 2 | 1 | 0 |
| iecrl_or2_ll | 24 | 11 | 5 | 2 | 1 | 0 |
| iecrl_or2_2 | 52 | 25 | 12 | 5 | 3 | 1 |
| iecrl_or2_2_hvt | 42 | 21 | 10 | 4 | 2 | 1 |
| iecrl_or2_2_ll | 44 | 22 | 10 | 4 | 3 | 1 |
| iecrl_or2_4 | 62 | 29 | 13 | 6 | 3 | 1 |
| iecrl_or2_4_hvt | 52 | 25 | 12 | 5 | 3 | 1 |
| iecrl_or2_4_ll | 53 | 26 | 12 | 5 | 3 | 1 |
| iecrl_mux2 | 24 | 11 | 5 | 2 | 1 | 0 |
| iecrl_mux2_hvt | 20 | 10 | 4 | 2 | 1 | 0 |
| iecrl_mux2_ll | 22 | 11 | 5 | 2 | 1 | 0 |
| iecrl_mux2_2 | 44 | 21 | 10 | 4 | 2 | 1 |
| iecrl_mux2_2_hvt | 36 | 17 | 8 | 3 | 2 | 0 |
| iecrl_mux2_2_ll | 37 | 18 | 8 | 3 | 2 | 0 |
| iecrl_mux2_4 | 62 | 31 | 14 | 6 | 3 | 1 |
| iecrl_mux2_4_hvt | 53 | 25 | 12 | 5 | 3 | 1 |
| iecrl_mux2_4_ll | 54 | 26 | 13 | 5 | 3 | 1 |
| n2n2p_nand2 | 28 | 13 | 6 | 2 | 1 | 0 |
| mixed | 28 | 14 | 6 | 2 | 1 | 0 |

| ss | 5 MHz | 10 MHz | 20 MHz | 40 MHz | 60 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| iecrl_buf | 41 | 20 | 9 | 4 | 2 | 0 |
| iecrl_nand2 | 20 | 10 | 4 | 2 | 1 | 0 |
| iecrl_xor2 | 13 | 6 | 3 | 1 | 0 | 0 |
| iecrl_or2 | 16 | 8 | 3 | 1 | 1 | 0 |
| iecrl_or2_hvt | 14 | 7 | 3 | 1 | 0 | 0 |
| iecrl_or2_ll | 16 | 8 | 3 | 1 | 1 | 0 |
| iecrl_or2_2 | 40 | 19 | 9 | 4 | 2 | 0 |
| iecrl_or2_2_hvt | 33 | 16 | 8 | 3 | 2 | 0 |
| iecrl_or2_2_ll | 36 | 17 | 8 | 3 | 2 | 0 |
| iecrl_or2_4 | 40 | 18 | 8 | 3 | 2 | 0 |
| iecrl_or2_4_hvt | 39 | 19 | 9 | 4 | 2 | 1 |
| iecrl_or2_4_ll | 41 | 19 | 9 | 4 | 2 | 1 |
| iecrl_mux2 | 14 | 7 | 3 | 1 | 0 | 0 |
| iecrl_mux2_hvt | 13 | 6 | 3 | 1 | 0 | 0 |
| iecrl_mux2_ll | 16 | 7 | 3 | 1 | 0 | 0 |
| iecrl_mux2_2 | 33 | 16 | 7 | 3 | 1 | 0 |
| iecrl_mux2_2_hvt | 27 | 13 | 6 | 2 | 1 | 0 |
| iecrl_mux2_2_ll | 30 | 14 | 6 | 2 | 1 | 0 |
| iecrl_mux2_4 | 47 | 22 | 10 | 4 | 2 | 0 |
| iecrl_mux2_4_hvt | 40 | 20 | 9 | 4 | 2 | 0 |
| iecrl_mux2_4_ll | 43 | 21 | 10 | 4 | 2 | 0 |
| n2n2p_nand2 | 18 | 8 | 4 | 1 | 0 | 0 |
| mixed | 19 | 8 | 3 | 1 | 0 | 0 |

## STA on the same chains

Each chain at its depth (limit), one gate longer (past) and one gate shorter (less): STA must fail every past chain (else it is optimistic, which is never allowed) and should meet the others (a limit or less chain it fails is pessimism: a listed miss, counted by cause). Setup and hold: the worst slack (ns) of the paths to any input pin of the chain's gates and to its last outputs (due at PC's peak). As in the measured run, every rail carries the sign-off load besides its reader, the last gate drives the next stage's input too, and neither the held side inputs nor the head's input (set in PC's valleys: the head's output is its clock arc) start a path. The causes of a limit fail, the first that holds: it meets without the corner's derate (SPEC's sign-off constant; STA run again without it, an analysis only), it meets without the clock uncertainty (likewise), its worst path starts at a gate of the chain by its own clock arc, or other.

| corner | past: STA meets (optimistic) | limit: STA fails | derate | uncertainty | clock arc | other | less: STA fails |
|---|---|---|---|---|---|---|---|
| tt | 0 of 318 | 73 of 318 | 0 | 26 | 45 | 2 | 29 of 294 |
| ss | 0 of 318 | 262 of 318 | 184 | 0 | 29 | 49 | 110 of 262 |

Limit fails by corner and MHz: ss 5: 53, ss 10: 53, ss 20: 41, ss 40: 34, ss 60: 36, ss 100: 45, tt 5: 31, tt 10: 21, tt 20: 6, tt 40: 7, tt 60: 7, tt 100: 1

Chains one gate shorter than their depth that STA fails (139): iecrl_buf.A ss 5 MHz (-3.287 ns), iecrl_buf.A ss 10 MHz (-1.048 ns), iecrl_mux2.A0 ss 5 MHz (-1.345 ns), iecrl_mux2.A1 ss 5 MHz (-0.175 ns), iecrl_mux2.S ss 5 MHz (-0.145 ns), iecrl_mux2_2.A0 ss 5 MHz (-3.183 ns), iecrl_mux2_2.A0 ss 10 MHz (-0.729 ns), iecrl_mux2_2.A1 ss 5 MHz (-2.954 ns), iecrl_mux2_2.A1 ss 10 MHz (-0.556 ns), iecrl_mux2_2.S ss 5 MHz (-2.891 ns), iecrl_mux2_2.S ss 10 MHz (-1.181 ns), iecrl_mux2_2_hvt.A0 ss 5 MHz (-6.467 ns), iecrl_mux2_2_hvt.A0 ss 10 MHz (-1.692 ns), iecrl_mux2_2_hvt.A0 tt 5 MHz (-2.846 ns), iecrl_mux2_2_hvt.A1 ss 5 MHz (-6.867 ns), iecrl_mux2_2_hvt.A1 ss 10 MHz (-1.458 ns), iecrl_mux2_2_hvt.A1 tt 5 MHz (-2.431 ns), iecrl_mux2_2_hvt.A1 tt 10 MHz (-0.259 ns), iecrl_mux2_2_hvt.S ss 5 MHz (-5.254 ns), iecrl_mux2_2_hvt.S ss 10 MHz (-0.710 ns), iecrl_mux2_2_hvt.S tt 5 MHz (-2.003 ns), iecrl_mux2_2_ll.A0 ss 5 MHz (-3.317 ns), iecrl_mux2_2_ll.A0 ss 10 MHz (-0.745 ns), iecrl_mux2_2_ll.A0 tt 5 MHz (-0.669 ns), iecrl_mux2_2_ll.A1 ss 5 MHz (-3.562 ns), iecrl_mux2_2_ll.A1 ss 10 MHz (-0.532 ns), iecrl_mux2_2_ll.A1 tt 5 MHz (-0.328 ns), iecrl_mux2_2_ll.S ss 5 MHz (-3.043 ns), iecrl_mux2_2_ll.S ss 10 MHz (-0.420 ns), iecrl_mux2_4.A0 ss 5 MHz (-3.941 ns), iecrl_mux2_4.A0 ss 10 MHz (-1.036 ns), iecrl_mux2_4.A0 ss 100 MHz (-1.263 ns), iecrl_mux2_4.A1 ss 5 MHz (-3.631 ns), iecrl_mux2_4.A1 ss 10 MHz (-1.201 ns), iecrl_mux2_4.A1 ss 20 MHz (-0.038 ns), iecrl_mux2_4.A1 ss 100 MHz (-1.277 ns), iecrl_mux2_4.S ss 5 MHz (-3.770 ns), iecrl_mux2_4.S ss 10 MHz (-1.416 ns), iecrl_mux2_4.S ss 20 MHz (-0.079 ns), iecrl_mux2_4_hvt.A0 ss 5 MHz (-6.079 ns), iecrl_mux2_4_hvt.A0 ss 10 MHz (-1.589 ns), iecrl_mux2_4_hvt.A0 ss 100 MHz (-1.292 ns), iecrl_mux2_4_hvt.A0 tt 5 MHz (-2.776 ns), iecrl_mux2_4_hvt.A0 tt 10 MHz (-0.082 ns), iecrl_mux2_4_hvt.A1 ss 5 MHz (-5.951 ns), iecrl_mux2_4_hvt.A1 ss 10 MHz (-1.742 ns), iecrl_mux2_4_hvt.A1 ss 100 MHz (-1.303 ns), iecrl_mux2_4_hvt.A1 tt 5 MHz (-2.706 ns), iecrl_mux2_4_hvt.A1 tt 10 MHz (-0.421 ns), iecrl_mux2_4_hvt.S ss 5 MHz (-5.926 ns), iecrl_mux2_4_hvt.S ss 10 MHz (-1.474 ns), iecrl_mux2_4_hvt.S tt 5 MHz (-2.443 ns), iecrl_mux2_4_ll.A0 ss 5 MHz (-3.572 ns), iecrl_mux2_4_ll.A0 ss 10 MHz (-1.160 ns), iecrl_mux2_4_ll.A0 ss 20 MHz (-0.176 ns), iecrl_mux2_4_ll.A0 ss 100 MHz (-1.280 ns), iecrl_mux2_4_ll.A0 tt 5 MHz (-0.756 ns), iecrl_mux2_4_ll.A1 ss 5 MHz (-3.626 ns), iecrl_mux2_4_ll.A1 ss 10 MHz (-1.255 ns), iecrl_mux2_4_ll.A1 ss 20 MHz (-0.232 ns), iecrl_mux2_4_ll.A1 ss 100 MHz (-1.292 ns), iecrl_mux2_4_ll.A1 tt 5 MHz (-0.483 ns), iecrl_mux2_4_ll.S ss 5 MHz (-3.547 ns), iecrl_mux2_4_ll.S ss 10 MHz (-1.319 ns), iecrl_mux2_4_ll.S ss 20 MHz (-0.359 ns), iecrl_mux2_4_ll.S tt 5 MHz (-0.377 ns), iecrl_mux2_hvt.A0 ss 5 MHz (-7.222 ns), iecrl_mux2_hvt.A0 ss 10 MHz (-0.842 ns), iecrl_mux2_hvt.A0 tt 5 MHz (-2.554 ns), iecrl_mux2_hvt.A1 ss 5 MHz (-7.517 ns), iecrl_mux2_hvt.A1 ss 10 MHz (-0.939 ns), iecrl_mux2_hvt.A1 tt 5 MHz (-2.764 ns), iecrl_mux2_hvt.S ss 5 MHz (-6.380 ns), iecrl_mux2_hvt.S tt 5 MHz (-2.478 ns), iecrl_mux2_ll.A0 ss 5 MHz (-1.017 ns), iecrl_mux2_ll.A1 ss 5 MHz (-1.022 ns), iecrl_mux2_ll.S ss 5 MHz (-1.357 ns), iecrl_nand2.A ss 5 MHz (-1.150 ns), iecrl_nand2.B ss 5 MHz (-1.461 ns), iecrl_or2.A ss 5 MHz (-0.704 ns), iecrl_or2.B ss 5 MHz (-1.552 ns), iecrl_or2_2.A ss 5 MHz (-3.676 ns), iecrl_or2_2.A ss 10 MHz (-1.226 ns), iecrl_or2_2.A ss 20 MHz (-0.192 ns), iecrl_or2_2.B ss 5 MHz (-3.494 ns), iecrl_or2_2.B ss 10 MHz (-1.075 ns), iecrl_or2_2.B ss 20 MHz (-0.099 ns), iecrl_or2_2.B ss 100 MHz (-0.304 ns), iecrl_or2_2_hvt.A ss 5 MHz (-6.384 ns), iecrl_or2_2_hvt.A ss 10 MHz (-1.474 ns), iecrl_or2_2_hvt.A ss 20 MHz (-0.005 ns), iecrl_or2_2_hvt.A tt 5 MHz (-2.428 ns), iecrl_or2_2_hvt.A tt 10 MHz (-0.126 ns), iecrl_or2_2_hvt.B ss 5 MHz (-6.662 ns), iecrl_or2_2_hvt.B ss 10 MHz (-2.071 ns), iecrl_or2_2_hvt.B tt 5 MHz (-2.445 ns), iecrl_or2_2_ll.A ss 5 MHz (-3.302 ns), iecrl_or2_2_ll.A ss 10 MHz (-0.639 ns), iecrl_or2_2_ll.A tt 5 MHz (-0.113 ns), iecrl_or2_2_ll.B ss 5 MHz (-3.409 ns), iecrl_or2_2_ll.B ss 10 MHz (-1.135 ns), iecrl_or2_2_ll.B tt 5 MHz (-0.572 ns), iecrl_or2_4.A ss 5 MHz (-3.548 ns), iecrl_or2_4.A ss 10 MHz (-1.226 ns), iecrl_or2_4.B ss 5 MHz (-3.386 ns), iecrl_or2_4.B ss 10 MHz (-1.012 ns), iecrl_or2_4_hvt.A ss 5 MHz (-5.582 ns), iecrl_or2_4_hvt.A ss 10 MHz (-1.445 ns), iecrl_or2_4_hvt.A ss 20 MHz (-0.159 ns), iecrl_or2_4_hvt.A ss 100 MHz (-0.569 ns), iecrl_or2_4_hvt.A tt 5 MHz (-2.176 ns), iecrl_or2_4_hvt.A tt 10 MHz (-0.240 ns), iecrl_or2_4_hvt.B ss 5 MHz (-6.029 ns), iecrl_or2_4_hvt.B ss 10 MHz (-1.562 ns), iecrl_or2_4_hvt.B ss 20 MHz (-0.199 ns), iecrl_or2_4_hvt.B ss 100 MHz (-0.533 ns), iecrl_or2_4_hvt.B tt 5 MHz (-2.338 ns), iecrl_or2_4_ll.A ss 5 MHz (-3.507 ns), iecrl_or2_4_ll.A ss 10 MHz (-0.911 ns), iecrl_or2_4_ll.A ss 20 MHz (-0.117 ns), iecrl_or2_4_ll.A ss 100 MHz (-0.559 ns), iecrl_or2_4_ll.B ss 5 MHz (-3.698 ns), iecrl_or2_4_ll.B ss 10 MHz (-1.116 ns), iecrl_or2_4_ll.B ss 20 MHz (-0.177 ns), iecrl_or2_4_ll.B ss 100 MHz (-0.524 ns), iecrl_or2_4_ll.B tt 5 MHz (-0.113 ns), iecrl_or2_hvt.A ss 5 MHz (-6.785 ns), iecrl_or2_hvt.A ss 10 MHz (-0.662 ns), iecrl_or2_hvt.A tt 5 MHz (-3.016 ns), iecrl_or2_hvt.B ss 5 MHz (-7.935 ns), iecrl_or2_hvt.B ss 10 MHz (-0.381 ns), iecrl_or2_hvt.B tt 5 MHz (-3.326 ns), iecrl_or2_ll.A ss 5 MHz (-0.472 ns), iecrl_or2_ll.B ss 5 MHz (-1.440 ns), iecrl_or2_ll.B tt 5 MHz (-0.162 ns), iecrl_xor2.A ss 5 MHz (-0.752 ns), mixed ss 5 MHz (-3.629 ns), n2n2p_nand2.A ss 5 MHz (-0.966 ns), n2n2p_nand2.B ss 5 MHz (-1.013 ns)

## The cuts of the model's pessimism, one at a time

The same planted chains and the same STA (serec.signoff.depth_sta at commit 8512a9e and after: the head's input starts no path) on the Liberty of each stage, each written from the same characterization figures (`serec char all --corners tt,ss --work build/char` at efa6e87, serec.signoff.charflow.write); counted by serec.signoff.depth_report.counts. A step variant (the late term from 0.01 fF past each measured point, bench/depth_stages.py's arcs_steps), measured on the 10/20/40 fF data with the STA before 8512a9e, failed 108 of 318 at tt and 278 at ss at their depth and was not taken.

| stage | corner | past: STA meets | limit: STA fails | derate | uncertainty | clock arc | other | less: STA fails |
|---|---|---|---|---|---|---|---|---|
| before: the Liberty of df2cbf9 (its through arcs at char.loads_ff, the late term interpolated between them) | tt | 0 of 318 | 104 of 318 | 0 | 44 | 46 | 14 | 30 of 294 |
| before: the Liberty of df2cbf9 (its through arcs at char.loads_ff, the late term interpolated between them) | ss | 0 of 318 | 263 of 318 | 172 | 0 | 30 | 61 | 116 of 262 |
| points: each through arc's own loads, the measured totals (load + the next pin) with the sign-off point among them; 10, 20 and 40 fF chains | tt | 0 of 318 | 74 of 318 | 0 | 26 | 45 | 3 | 29 of 294 |
| points: each through arc's own loads, the measured totals (load + the next pin) with the sign-off point among them; 10, 20 and 40 fF chains | ss | 0 of 318 | 262 of 318 | 184 | 0 | 29 | 49 | 110 of 262 |
| 5 fF: the same with the 5 fF chains (the committed Liberty) | tt | 0 of 318 | 73 of 318 | 0 | 26 | 45 | 2 | 29 of 294 |
| 5 fF: the same with the 5 fF chains (the committed Liberty) | ss | 0 of 318 | 262 of 318 | 184 | 0 | 29 | 49 | 110 of 262 |

| chain | corner | MHz | depth | limit: setup / hold | STA | past: setup / hold | STA | limit: worst high / low V | past: worst high / low V | limit fails: cause |
|---|---|---|---|---|---|---|---|---|---|---|
| iecrl_buf.A | tt | 5 | 50 | 0.4058 / 11.0396 | meets | -0.4724 / 11.0396 | fails | 1.7725 / 0.0013 | 1.3386 / 0.0039 |  |
| iecrl_buf.A | tt | 10 | 24 | 0.3316 / 5.4838 | meets | -0.5065 / 5.4838 | fails | 1.7628 / 0.0012 | 1.2914 / 0.0025 |  |
| iecrl_buf.A | tt | 20 | 11 | 0.2781 / 2.7056 | meets | -0.5096 / 2.7056 | fails | 1.7745 / 0.0008 | 1.5040 / 0.0020 |  |
| iecrl_buf.A | tt | 40 | 5 | 0.1997 / 1.3158 | meets | -0.5193 / 1.3158 | fails | 1.7119 / 0.0021 | 1.0492 / 0.0058 |  |
| iecrl_buf.A | tt | 60 | 3 | 0.1417 / 0.8514 | meets | -0.5347 / 0.8514 | fails | 1.6586 / 0.0026 | 0.7130 / 0.0265 |  |
| iecrl_buf.A | tt | 100 | 1 | 0.0697 / 0.4744 | meets | -0.5842 / 0.4744 | fails | 1.6951 / 0.0023 | 1.0551 / 0.0053 |  |
| iecrl_buf.A | ss | 5 | 41 | -4.4414 / 10.5143 | fails | -5.5953 / 10.5143 | fails | 1.7660 / 0.0016 | 1.2574 / 0.0036 | derate |
| iecrl_buf.A | ss | 10 | 20 | -2.1287 / 5.2362 | fails | -3.2094 / 5.2362 | fails | 1.7290 / 0.0021 | 0.9079 / 0.0167 | derate |
| iecrl_buf.A | ss | 20 | 9 | -0.7730 / 2.5968 | fails | -1.7905 / 2.5968 | fails | 1.7626 / 0.0013 | 1.4752 / 0.0019 | derate |
| iecrl_buf.A | ss | 40 | 4 | -0.3075 / 1.2758 | fails | -1.2330 / 1.2758 | fails | 1.6904 / 0.0026 | 0.7433 / 0.0320 | derate |
| iecrl_buf.A | ss | 60 | 2 | -0.1152 / 0.8331 | fails | -1.0129 / 0.8331 | fails | 1.7144 / 0.0024 | 1.0834 / 0.0076 | derate |
| iecrl_buf.A | ss | 100 | 0 | -0.3012 / 0.3392 | fails | -10.8012 / 0.3392 | fails | 1.7193 / 0.0012 | 1.5717 / 0.0034 | other |
| iecrl_nand2.A | tt | 5 | 31 | 0.0015 / 11.0355 | meets | -1.4328 / 11.0355 | fails | 1.6179 / 0.0021 | -0.0431 / 1.1927 |  |
| iecrl_nand2.A | tt | 10 | 15 | 0.0664 / 5.4798 | meets | -1.2983 / 5.4798 | fails | 1.6211 / 0.0034 | -0.0182 / 0.7727 |  |
| iecrl_nand2.A | tt | 20 | 7 | 0.1422 / 2.7016 | meets | -1.1488 / 2.7016 | fails | 1.6709 / 0.0039 | 0.0540 / 0.5163 |  |
| iecrl_nand2.A | tt | 40 | 3 | 0.1704 / 1.3119 | meets | -1.0577 / 1.3119 | fails | 1.6753 / 0.0043 | 0.0947 / 0.4554 |  |
| iecrl_nand2.A | tt | 60 | 1 | 0.4463 / 0.8477 | meets | -0.9571 / 0.8477 | fails | 1.7603 / 0.0033 | 1.5410 / 0.0081 |  |
| iecrl_nand2.A | tt | 100 | 0 | 0.9613 / 0.4689 | meets | -9.0387 / 0.4717 | fails | 1.7385 / 0.0010 | 1.2119 / 0.0319 |  |
| iecrl_nand2.A | ss | 5 | 20 | -3.4756 / 10.5113 | fails | -5.8017 / 10.5113 | fails | 1.7937 / 0.0014 | 1.4932 / 0.0089 | derate |
| iecrl_nand2.A | ss | 10 | 10 | -2.1269 / 5.2332 | fails | -4.2992 / 5.2332 | fails | 1.7202 / 0.0039 | -0.0146 / 0.9092 | derate |
| iecrl_nand2.A | ss | 20 | 4 | 0.0212 / 2.5938 | meets | -2.1103 / 2.5938 | fails | 1.7808 / 0.0022 | 0.8629 / 0.1788 |  |
| iecrl_nand2.A | ss | 40 | 2 | -0.2471 / 1.2730 | fails | -2.0896 / 1.2730 | fails | 1.6955 / 0.0057 | -0.0128 / 0.9728 | derate |
| iecrl_nand2.A | ss | 60 | 1 | -0.1822 / 0.8307 | fails | -2.2372 / 0.8307 | fails | 1.6224 / 0.0094 | 0.0074 / 0.8351 | derate |
| iecrl_nand2.A | ss | 100 | 0 | 0.1050 / 0.3829 | meets | -10.3950 / 0.3880 | fails | 1.7225 / 0.0013 | 0.2396 / 0.5806 |  |
| iecrl_nand2.B | tt | 5 | 30 | 0.6739 / 11.0375 | meets | -0.7845 / 11.0375 | fails | 1.7933 / 0.0020 | 0.9609 / 0.0902 |  |
| iecrl_nand2.B | tt | 10 | 15 | 0.0982 / 5.4817 | meets | -1.2628 / 5.4817 | fails | 1.6189 / 0.0036 | -0.0160 / 0.8007 |  |
| iecrl_nand2.B | tt | 20 | 7 | 0.1778 / 2.7035 | meets | -1.1060 / 2.7035 | fails | 1.6783 / 0.0038 | 0.0646 / 0.4958 |  |
| iecrl_nand2.B | tt | 40 | 3 | 0.1991 / 1.3138 | meets | -1.0163 / 1.3138 | fails | 1.6818 / 0.0041 | 0.1105 / 0.4129 |  |
| iecrl_nand2.B | tt | 60 | 1 | 0.4434 / 0.8495 | meets | -0.9349 / 0.8495 | fails | 1.7598 / 0.0023 | 1.5598 / 0.0077 |  |
| iecrl_nand2.B | tt | 100 | 0 | 0.9560 / 0.4697 | meets | -9.0440 / 0.4732 | fails | 1.7400 / 0.0011 | 1.2433 / 0.0285 |  |
| iecrl_nand2.B | ss | 5 | 20 | -3.8005 / 10.5142 | fails | -6.1400 / 10.5142 | fails | 1.7944 / 0.0024 | 0.9385 / 0.1561 | derate |
| iecrl_nand2.B | ss | 10 | 10 | -2.1663 / 5.2361 | fails | -4.3391 / 5.2361 | fails | 1.6846 / 0.0052 | -0.0331 / 0.9995 | derate |
| iecrl_nand2.B | ss | 20 | 4 | 0.0289 / 2.5967 | meets | -2.0951 / 2.5967 | fails | 1.7825 / 0.0027 | 0.8016 / 0.2057 |  |
| iecrl_nand2.B | ss | 40 | 2 | -0.2504 / 1.2758 | fails | -2.0875 / 1.2758 | fails | 1.6941 / 0.0057 | -0.0163 / 0.9594 | derate |
| iecrl_nand2.B | ss | 60 | 1 | -0.1732 / 0.8333 | fails | -2.2085 / 0.8333 | fails | 1.6175 / 0.0098 | 0.0198 / 0.8666 | derate |
| iecrl_nand2.B | ss | 100 | 0 | -0.0236 / 0.3704 | fails | -10.5236 / 0.3737 | fails | 1.7205 / 0.0010 | 0.2503 / 0.5666 | derate |
| iecrl_xor2.A | tt | 5 | 23 | 0.3132 / 11.0488 | meets | -1.5717 / 11.0488 | fails | 1.7574 / 0.0030 | 0.0870 / 0.9196 |  |
| iecrl_xor2.A | tt | 10 | 11 | 0.3105 / 5.4930 | meets | -1.4840 / 5.4930 | fails | 1.7501 / 0.0035 | 0.0687 / 0.8738 |  |
| iecrl_xor2.A | tt | 20 | 5 | 0.3628 / 2.7147 | meets | -1.3394 / 2.7147 | fails | 1.7539 / 0.0022 | 0.0758 / 0.7977 |  |
| iecrl_xor2.A | tt | 40 | 2 | 0.5074 / 1.3247 | meets | -1.0697 / 1.3247 | fails | 1.7544 / 0.0024 | 0.1370 / 0.6358 |  |
| iecrl_xor2.A | tt | 60 | 1 | 0.4845 / 0.8599 | meets | -1.0059 / 0.8599 | fails | 1.7418 / 0.0032 | 0.1947 / 0.5715 |  |
| iecrl_xor2.A | tt | 100 | 0 | 0.8531 / 0.4757 | meets | -9.1469 / 0.4811 | fails | 1.7291 / 0.0012 | 0.6329 / 0.2482 |  |
| iecrl_xor2.A | ss | 5 | 14 | -4.0426 / 10.5284 | fails | -7.3330 / 10.5284 | fails | 1.7962 / 0.0005 | 0.1861 / 0.7343 | derate |
| iecrl_xor2.A | ss | 10 | 6 | -0.7096 / 5.2502 | fails | -3.9858 / 5.2502 | fails | 1.7924 / 0.0044 | 1.1759 / 0.1173 | derate |
| iecrl_xor2.A | ss | 20 | 3 | -0.6326 / 2.6106 | fails | -3.5573 / 2.6106 | fails | 1.7581 / 0.0024 | 0.0362 / 0.9947 | derate |
| iecrl_xor2.A | ss | 40 | 1 | 0.4525 / 1.2893 | meets | -2.2758 / 1.2893 | fails | 1.7625 / 0.0035 | 0.1610 / 0.7474 |  |
| iecrl_xor2.A | ss | 60 | 0 | 1.6744 / 0.8348 | meets | -15.8256 / 0.8456 | fails | 1.7515 / 0.0015 | 1.1346 / 0.1178 |  |
| iecrl_xor2.A | ss | 100 | 0 | -2.3607 / 0.1164 | fails | -12.8607 / 0.1130 | fails | 1.6931 / 0.0009 | 0.1226 / 0.8639 | other |
| iecrl_xor2.B | tt | 5 | 22 | 1.0157 / 11.0393 | meets | -0.9491 / 11.0393 | fails | 1.7942 / 0.0000 | 1.0945 / 0.1001 |  |
| iecrl_xor2.B | tt | 10 | 11 | 0.2057 / 5.4835 | meets | -1.6303 / 5.4835 | fails | 1.7068 / 0.0032 | -0.0208 / 1.0194 |  |
| iecrl_xor2.B | tt | 20 | 5 | 0.4173 / 2.7052 | meets | -1.3181 / 2.7052 | fails | 1.7652 / 0.0018 | 0.0501 / 0.7206 |  |
| iecrl_xor2.B | tt | 40 | 2 | 0.5373 / 1.3154 | meets | -1.0947 / 1.3154 | fails | 1.7647 / 0.0024 | 0.1540 / 0.5901 |  |
| iecrl_xor2.B | tt | 60 | 1 | 0.5465 / 0.8507 | meets | -1.0386 / 0.8507 | fails | 1.7544 / 0.0034 | 0.2023 / 0.5519 |  |
| iecrl_xor2.B | tt | 100 | 0 | 0.9315 / 0.4770 | meets | -9.0685 / 0.4730 | fails | 1.7347 / 0.0007 | 0.6486 / 0.2519 |  |
| iecrl_xor2.B | ss | 5 | 13 | -3.4506 / 10.5150 | fails | -7.0056 / 10.5150 | fails | 1.7948 / 0.0011 | 0.6324 / 0.3681 | derate |
| iecrl_xor2.B | ss | 10 | 6 | -0.9937 / 5.2368 | fails | -4.3945 / 5.2368 | fails | 1.7911 / 0.0012 | 0.4614 / 0.4759 | derate |
| iecrl_xor2.B | ss | 20 | 3 | -0.7082 / 2.5973 | fails | -3.7546 / 2.5973 | fails | 1.7494 / 0.0047 | -0.0021 / 1.0251 | derate |
| iecrl_xor2.B | ss | 40 | 1 | 0.4054 / 1.2762 | meets | -2.5535 / 1.2762 | fails | 1.7666 / 0.0033 | 0.1243 / 0.7838 |  |
| iecrl_xor2.B | ss | 60 | 0 | 1.8161 / 0.8375 | meets | -15.6840 / 0.8330 | fails | 1.7525 / 0.0004 | 1.0035 / 0.1705 |  |
| iecrl_xor2.B | ss | 100 | 0 | -0.6464 / 0.3017 | fails | -11.1464 / 0.2966 | fails | 1.7163 / 0.0008 | 0.1052 / 0.8771 | other |
| iecrl_or2.A | tt | 5 | 26 | 0.6488 / 11.0365 | meets | -1.0357 / 11.0365 | fails | 1.7931 / 0.0028 | 0.7774 / 0.1470 |  |
| iecrl_or2.A | tt | 10 | 12 | 0.8476 / 5.4807 | meets | -0.7922 / 5.4807 | fails | 1.7896 / 0.0032 | 1.2769 / 0.0268 |  |
| iecrl_or2.A | tt | 20 | 6 | 0.1767 / 2.7025 | meets | -1.3225 / 2.7025 | fails | 1.6945 / 0.0033 | -0.0267 / 0.9122 |  |
| iecrl_or2.A | tt | 40 | 2 | 0.5880 / 1.3128 | meets | -0.8908 / 1.3128 | fails | 1.7712 / 0.0041 | 1.2326 / 0.0323 |  |
| iecrl_or2.A | tt | 60 | 1 | 0.4453 / 0.8486 | meets | -0.9549 / 0.8486 | fails | 1.7563 / 0.0047 | 0.9188 / 0.0961 |  |
| iecrl_or2.A | tt | 100 | 0 | 0.9587 / 0.4688 | meets | -9.0413 / 0.4724 | fails | 1.7390 / 0.0011 | 1.2133 / 0.0323 |  |
| iecrl_or2.A | ss | 5 | 16 | -3.6183 / 10.5135 | fails | -6.5322 / 10.5135 | fails | 1.7917 / 0.0038 | 1.1045 / 0.1047 | derate |
| iecrl_or2.A | ss | 10 | 8 | -2.1491 / 5.2354 | fails | -4.8639 / 5.2354 | fails | 1.7144 / 0.0040 | -0.0301 / 1.0618 | derate |
| iecrl_or2.A | ss | 20 | 3 | 0.3324 / 2.5960 | meets | -2.3690 / 2.5960 | fails | 1.7817 / 0.0042 | 1.3870 / 0.0350 |  |
| iecrl_or2.A | ss | 40 | 1 | 0.5237 / 1.2751 | meets | -1.9958 / 1.2751 | fails | 1.7648 / 0.0053 | 0.9981 / 0.1263 |  |
| iecrl_or2.A | ss | 60 | 1 | -0.1923 / 0.8326 | fails | -2.2493 / 0.8326 | fails | 1.6207 / 0.0100 | 0.0009 / 1.1943 | derate |
| iecrl_or2.A | ss | 100 | 0 | 0.0087 / 0.3739 | meets | -10.4913 / 0.3773 | fails | 1.7198 / 0.0014 | 0.2332 / 0.5857 |  |
| iecrl_or2.B | tt | 5 | 27 | 0.4819 / 11.0357 | meets | -1.1465 / 11.0357 | fails | 1.7881 / 0.0046 | 0.3440 / 0.3464 |  |
| iecrl_or2.B | tt | 10 | 13 | 0.3369 / 5.4799 | meets | -1.2163 / 5.4799 | fails | 1.7556 / 0.0021 | 0.1178 / 0.5352 |  |
| iecrl_or2.B | tt | 20 | 6 | 0.3940 / 2.7017 | meets | -1.0693 / 2.7017 | fails | 1.7583 / 0.0024 | 0.1821 / 0.4616 |  |
| iecrl_or2.B | tt | 40 | 2 | 0.5940 / 1.3120 | meets | -0.8573 / 1.3120 | fails | 1.7741 / 0.0034 | 1.4227 / 0.0141 |  |
| iecrl_or2.B | tt | 60 | 1 | 0.4469 / 0.8478 | meets | -0.9382 / 0.8478 | fails | 1.7593 / 0.0045 | 1.0718 / 0.0561 |  |
| iecrl_or2.B | tt | 100 | 0 | 0.9598 / 0.4699 | meets | -9.0402 / 0.4718 | fails | 1.7404 / 0.0010 | 1.2395 / 0.0280 |  |
| iecrl_or2.B | ss | 5 | 17 | -4.3384 / 10.5115 | fails | -7.1252 / 10.5115 | fails | 1.7796 / 0.0009 | 0.0599 / 0.7407 | derate |
| iecrl_or2.B | ss | 10 | 8 | -1.7203 / 5.2335 | fails | -4.3830 / 5.2335 | fails | 1.7797 / 0.0017 | 0.1367 / 0.6350 | derate |
| iecrl_or2.B | ss | 20 | 3 | 0.3521 / 2.5940 | meets | -2.3086 / 2.5940 | fails | 1.7843 / 0.0027 | 1.5814 / 0.0126 |  |
| iecrl_or2.B | ss | 40 | 1 | 0.5364 / 1.2733 | meets | -1.9784 / 1.2733 | fails | 1.7677 / 0.0046 | 1.1229 / 0.0847 |  |
| iecrl_or2.B | ss | 60 | 1 | -0.1786 / 0.8309 | fails | -2.2253 / 0.8309 | fails | 1.6167 / 0.0098 | -0.0012 / 1.1134 | derate |
| iecrl_or2.B | ss | 100 | 0 | -0.0152 / 0.3699 | fails | -10.5152 / 0.3829 | fails | 1.7219 / 0.0009 | 0.2465 / 0.5654 | derate |
| iecrl_or2_hvt.A | tt | 5 | 22 | -5.0179 / 11.0642 | fails | -7.0197 / 11.0642 | fails | 1.7585 / 0.0013 | 0.1049 / 0.4278 | clock arc |
| iecrl_or2_hvt.A | tt | 10 | 11 | -1.7114 / 5.5083 | fails | -3.5595 / 5.5083 | fails | 1.6680 / 0.0028 | -0.0357 / 0.8450 | clock arc |
| iecrl_or2_hvt.A | tt | 20 | 5 | 0.3915 / 2.7299 | meets | -1.3256 / 2.7299 | fails | 1.7654 / 0.0027 | 0.3703 / 0.2196 |  |
| iecrl_or2_hvt.A | tt | 40 | 2 | 0.6425 / 1.3397 | meets | -0.9201 / 1.3397 | fails | 1.7597 / 0.0036 | 0.6344 / 0.1163 |  |
| iecrl_or2_hvt.A | tt | 60 | 1 | 0.4680 / 0.8745 | meets | -0.9749 / 0.8745 | fails | 1.7458 / 0.0043 | 0.6653 / 0.1058 |  |
| iecrl_or2_hvt.A | tt | 100 | 0 | 0.9584 / 0.4689 | meets | -9.0416 / 0.4049 | fails | 1.7404 / 0.0010 | 1.1346 / 0.0172 |  |
| iecrl_or2_hvt.A | ss | 5 | 14 | -10.0883 / 10.5664 | fails | -13.3915 / 10.5664 | fails | 1.7937 / 0.0028 | 1.4125 / 0.0097 | clock arc |
| iecrl_or2_hvt.A | ss | 10 | 7 | -3.6669 / 5.2879 | fails | -6.6713 / 5.2879 | fails | 1.7770 / 0.0023 | 0.2766 / 0.3132 | clock arc |
| iecrl_or2_hvt.A | ss | 20 | 3 | 0.2186 / 2.6478 | meets | -2.5516 / 2.6478 | fails | 1.7758 / 0.0038 | 0.8666 / 0.0733 |  |
| iecrl_or2_hvt.A | ss | 40 | 1 | 0.4911 / 1.3252 | meets | -1.9541 / 1.3252 | fails | 1.7580 / 0.0049 | 0.9992 / 0.0446 |  |
| iecrl_or2_hvt.A | ss | 60 | 0 | 1.8640 / 0.8252 | meets | -15.6361 / 0.7623 | fails | 1.7577 / 0.0006 | 1.5908 / 0.0064 |  |
| iecrl_or2_hvt.A | ss | 100 | 0 | -0.0011 / 0.3728 | fails | -10.5011 / -0.2500 | fails | 1.7209 / 0.0012 | 0.3357 / 0.2805 | derate |
| iecrl_or2_hvt.B | tt | 5 | 23 | -5.2478 / 11.0633 | fails | -7.1698 / 11.0633 | fails | 1.6919 / 0.0040 | 0.0074 / 0.6348 | clock arc |
| iecrl_or2_hvt.B | tt | 10 | 11 | -1.3272 / 5.5073 | fails | -3.1376 / 5.5073 | fails | 1.7785 / 0.0024 | 0.5633 / 0.1392 | clock arc |
| iecrl_or2_hvt.B | tt | 20 | 5 | 0.5333 / 2.7289 | meets | -1.1491 / 2.7289 | fails | 1.7781 / 0.0029 | 0.8826 / 0.0514 |  |
| iecrl_or2_hvt.B | tt | 40 | 2 | 0.6522 / 1.3388 | meets | -0.8863 / 1.3388 | fails | 1.7639 / 0.0035 | 0.8611 / 0.0543 |  |
| iecrl_or2_hvt.B | tt | 60 | 1 | 0.4723 / 0.8736 | meets | -0.9640 / 0.8736 | fails | 1.7481 / 0.0041 | 0.7911 / 0.0692 |  |
| iecrl_or2_hvt.B | tt | 100 | 0 | 0.9596 / 0.4700 | meets | -9.0404 / 0.4073 | fails | 1.7408 / 0.0009 | 1.1490 / 0.0157 |  |
| iecrl_or2_hvt.B | ss | 5 | 15 | -11.0723 / 10.5639 | fails | -14.2091 / 10.5639 | fails | 1.7838 / 0.0019 | 0.3013 / 0.3003 | clock arc |
| iecrl_or2_hvt.B | ss | 10 | 7 | -3.3278 / 5.2855 | fails | -6.2744 / 5.2855 | fails | 1.7877 / 0.0028 | 1.0342 / 0.0409 | clock arc |
| iecrl_or2_hvt.B | ss | 20 | 3 | 0.3593 / 2.6454 | meets | -2.3665 / 2.6454 | fails | 1.7795 / 0.0032 | 1.2103 / 0.0201 |  |
| iecrl_or2_hvt.B | ss | 40 | 1 | 0.5044 / 1.3229 | meets | -1.9443 / 1.3229 | fails | 1.7598 / 0.0042 | 1.1100 / 0.0284 |  |
| iecrl_or2_hvt.B | ss | 60 | 0 | 1.8678 / 0.8267 | meets | -15.6322 / 0.7406 | fails | 1.7579 / 0.0006 | 1.5853 / 0.0063 |  |
| iecrl_or2_hvt.B | ss | 100 | 0 | -0.0201 / 0.3694 | fails | -10.5201 / -0.2500 | fails | 1.7227 / 0.0010 | 0.3537 / 0.2664 | derate |
| iecrl_or2_ll.A | tt | 5 | 24 | -1.7428 / 11.0594 | fails | -3.5840 / 11.0594 | fails | 1.7255 / 0.0036 | 0.0047 / 0.7285 | clock arc |
| iecrl_or2_ll.A | tt | 10 | 11 | 0.7373 / 5.5035 | meets | -1.0317 / 5.5035 | fails | 1.7917 / 0.0021 | 1.5246 / 0.0055 |  |
| iecrl_or2_ll.A | tt | 20 | 5 | 0.8237 / 2.7251 | meets | -0.8281 / 2.7251 | fails | 1.7817 / 0.0033 | 1.2217 / 0.0208 |  |
| iecrl_or2_ll.A | tt | 40 | 2 | 0.6061 / 1.3349 | meets | -0.9072 / 1.3349 | fails | 1.7650 / 0.0040 | 0.9370 / 0.0608 |  |
| iecrl_or2_ll.A | tt | 60 | 1 | 0.4498 / 0.8699 | meets | -0.9578 / 0.8699 | fails | 1.7494 / 0.0046 | 0.8064 / 0.0915 |  |
| iecrl_or2_ll.A | tt | 100 | 0 | 0.9586 / 0.4689 | meets | -9.0415 / 0.4020 | fails | 1.7401 / 0.0010 | 1.1925 / 0.0215 |  |
| iecrl_or2_ll.A | ss | 5 | 16 | -3.3708 / 10.5345 | fails | -6.2691 / 10.5345 | fails | 1.7934 / 0.0031 | 1.4345 / 0.0187 | derate |
| iecrl_or2_ll.A | ss | 10 | 8 | -1.9020 / 5.2563 | fails | -4.5859 / 5.2563 | fails | 1.7568 / 0.0022 | 0.0054 / 0.7820 | derate |
| iecrl_or2_ll.A | ss | 20 | 3 | 0.2825 / 2.6166 | meets | -2.3606 / 2.6166 | fails | 1.7821 / 0.0033 | 1.5457 / 0.0123 |  |
| iecrl_or2_ll.A | ss | 40 | 1 | 0.4715 / 1.2952 | meets | -1.9366 / 1.2952 | fails | 1.7631 / 0.0053 | 1.1953 / 0.0500 |  |
| iecrl_or2_ll.A | ss | 60 | 1 | -0.1072 / 0.8515 | fails | -2.0790 / 0.8515 | fails | 1.6360 / 0.0076 | 0.0034 / 1.0920 | derate |
| iecrl_or2_ll.A | ss | 100 | 0 | 0.0060 / 0.3736 | meets | -10.4940 / 0.3904 | fails | 1.7203 / 0.0013 | 0.3050 / 0.4335 |  |
| iecrl_or2_ll.B | tt | 5 | 25 | -1.9344 / 11.0584 | fails | -3.7068 / 11.0584 | fails | 1.6204 / 0.0001 | -0.0393 / 0.9927 | clock arc |
| iecrl_or2_ll.B | tt | 10 | 12 | 0.1656 / 5.5026 | meets | -1.5039 / 5.5026 | fails | 1.7694 / 0.0024 | 0.3439 / 0.2728 |  |
| iecrl_or2_ll.B | tt | 20 | 5 | 0.8250 / 2.7242 | meets | -0.7906 / 2.7242 | fails | 1.7856 / 0.0020 | 1.5738 / 0.0052 |  |
| iecrl_or2_ll.B | tt | 40 | 2 | 0.6146 / 1.3340 | meets | -0.8724 / 1.3340 | fails | 1.7686 / 0.0037 | 1.1748 / 0.0241 |  |
| iecrl_or2_ll.B | tt | 60 | 1 | 0.4529 / 0.8691 | meets | -0.9446 / 0.8691 | fails | 1.7520 / 0.0044 | 0.9474 / 0.0562 |  |
| iecrl_or2_ll.B | tt | 100 | 0 | 0.9597 / 0.4700 | meets | -9.0403 / 0.4044 | fails | 1.7407 / 0.0009 | 1.2102 / 0.0193 |  |
| iecrl_or2_ll.B | ss | 5 | 17 | -4.2089 / 10.5324 | fails | -6.9773 / 10.5324 | fails | 1.7908 / 0.0018 | 0.3442 / 0.3873 | derate |
| iecrl_or2_ll.B | ss | 10 | 8 | -1.4410 / 5.2542 | fails | -4.0688 / 5.2542 | fails | 1.7854 / 0.0022 | 0.4768 / 0.3068 | derate |
| iecrl_or2_ll.B | ss | 20 | 4 | -0.9035 / 2.6145 | fails | -3.2637 / 2.6145 | fails | 1.6663 / 0.0057 | -0.0267 / 0.9820 | derate |
| iecrl_or2_ll.B | ss | 40 | 1 | 0.4832 / 1.2932 | meets | -1.9203 / 1.2932 | fails | 1.7652 / 0.0044 | 1.3008 / 0.0325 |  |
| iecrl_or2_ll.B | ss | 60 | 1 | -0.0934 / 0.8497 | fails | -2.0549 / 0.8497 | fails | 1.6327 / 0.0074 | 0.0025 / 0.9955 | derate |
| iecrl_or2_ll.B | ss | 100 | 0 | -0.0167 / 0.3697 | fails | -10.5167 / 0.3955 | fails | 1.7223 / 0.0009 | 0.3241 / 0.4127 | derate |
| iecrl_or2_2.A | tt | 5 | 52 | 0.2582 / 10.9562 | meets | -0.5892 / 10.9562 | fails | 1.7891 / 0.0035 | 1.1931 / 0.0416 |  |
| iecrl_or2_2.A | tt | 10 | 25 | 0.2366 / 5.4006 | meets | -0.5720 / 5.4006 | fails | 1.7881 / 0.0037 | 1.2147 / 0.0385 |  |
| iecrl_or2_2.A | tt | 20 | 12 | -0.0028 / 2.6227 | fails | -0.7635 / 2.6227 | fails | 1.7316 / 0.0031 | 0.0244 / 0.7095 | uncertainty |
| iecrl_or2_2.A | tt | 40 | 5 | 0.1646 / 1.2335 | meets | -0.5667 / 1.2335 | fails | 1.7671 / 0.0046 | 0.7246 / 0.1638 |  |
| iecrl_or2_2.A | tt | 60 | 3 | 0.0609 / 0.7703 | meets | -0.6431 / 0.7703 | fails | 1.7410 / 0.0040 | 0.1899 / 0.4547 |  |
| iecrl_or2_2.A | tt | 100 | 1 | 0.1159 / 0.3994 | meets | -0.6359 / 0.3994 | fails | 1.7497 / 0.0057 | 0.6266 / 0.2013 |  |
| iecrl_or2_2.A | ss | 5 | 40 | -4.8702 / 10.4135 | fails | -6.0644 / 10.4135 | fails | 1.7529 / 0.0001 | -0.0152 / 0.8839 | derate |
| iecrl_or2_2.A | ss | 10 | 19 | -2.3768 / 5.1356 | fails | -3.5279 / 5.1356 | fails | 1.7655 / 0.0008 | 0.0477 / 0.7638 | derate |
| iecrl_or2_2.A | ss | 20 | 9 | -1.2758 / 2.4966 | fails | -2.3601 / 2.4966 | fails | 1.6503 / 0.0081 | -0.0459 / 1.1104 | other |
| iecrl_or2_2.A | ss | 40 | 4 | -0.6761 / 1.1769 | fails | -1.6945 / 1.1769 | fails | 1.6042 / 0.0129 | -0.0400 / 1.2143 | other |
| iecrl_or2_2.A | ss | 60 | 2 | -0.2308 / 0.7367 | fails | -1.2671 / 0.7367 | fails | 1.7509 / 0.0043 | 0.1106 / 0.6591 | derate |
| iecrl_or2_2.A | ss | 100 | 0 | -0.3366 / 0.3352 | fails | -10.8366 / 0.3838 | fails | 1.7099 / 0.0017 | 1.5795 / 0.0162 | other |
| iecrl_or2_2.B | tt | 5 | 53 | 0.0146 / 10.9568 | meets | -0.8212 / 10.9568 | fails | 1.7179 / 0.0020 | -0.0134 / 0.7811 |  |
| iecrl_or2_2.B | tt | 10 | 25 | 0.3003 / 5.4012 | meets | -0.5030 / 5.4012 | fails | 1.7957 / 0.0024 | 1.5636 / 0.0047 |  |
| iecrl_or2_2.B | tt | 20 | 12 | 0.1086 / 2.6233 | meets | -0.6424 / 2.6233 | fails | 1.7720 / 0.0032 | 0.3537 / 0.3357 |  |
| iecrl_or2_2.B | tt | 40 | 5 | 0.2120 / 1.2342 | meets | -0.5089 / 1.2342 | fails | 1.7776 / 0.0048 | 1.0579 / 0.0692 |  |
| iecrl_or2_2.B | tt | 60 | 3 | 0.0947 / 0.7710 | meets | -0.5971 / 0.7710 | fails | 1.7526 / 0.0044 | 0.3629 / 0.3320 |  |
| iecrl_or2_2.B | tt | 100 | 1 | 0.1098 / 0.4000 | meets | -0.6169 / 0.4000 | fails | 1.7576 / 0.0057 | 0.7531 / 0.1544 |  |
| iecrl_or2_2.B | ss | 5 | 40 | -4.6831 / 10.4142 | fails | -5.8719 / 10.4142 | fails | 1.7950 / 0.0062 | 0.4715 / 0.3621 | derate |
| iecrl_or2_2.B | ss | 10 | 19 | -2.2178 / 5.1363 | fails | -3.3601 / 5.1363 | fails | 1.7902 / 0.0028 | 0.3887 / 0.4141 | derate |
| iecrl_or2_2.B | ss | 20 | 9 | -1.1716 / 2.4973 | fails | -2.2437 / 2.4973 | fails | 1.7263 / 0.0045 | 0.0151 / 0.7989 | derate |
| iecrl_or2_2.B | ss | 40 | 4 | -0.6232 / 1.1775 | fails | -1.6276 / 1.1775 | fails | 1.6549 / 0.0091 | -0.0384 / 1.0369 | other |
| iecrl_or2_2.B | ss | 60 | 2 | -0.1959 / 0.7374 | fails | -1.2134 / 0.7374 | fails | 1.7574 / 0.0043 | 0.1908 / 0.5737 | derate |
| iecrl_or2_2.B | ss | 100 | 1 | -1.2725 / 0.3845 | fails | -2.2408 / 0.3845 | fails | 1.6125 / 0.0133 | -0.0216 / 1.1024 | other |
| iecrl_or2_2_hvt.A | tt | 5 | 42 | -3.4765 / 10.9696 | fails | -4.5255 / 10.9696 | fails | 1.7867 / 0.0033 | 0.6248 / 0.1082 | clock arc |
| iecrl_or2_2_hvt.A | tt | 10 | 21 | -1.0934 / 5.4140 | fails | -2.0609 / 5.4140 | fails | 1.7659 / 0.0036 | 0.2594 / 0.2550 | clock arc |
| iecrl_or2_2_hvt.A | tt | 20 | 10 | 0.1234 / 2.6360 | meets | -0.7705 / 2.6360 | fails | 1.7695 / 0.0033 | 0.4712 / 0.1586 |  |
| iecrl_or2_2_hvt.A | tt | 40 | 4 | 0.2771 / 1.2468 | meets | -0.5728 / 1.2468 | fails | 1.7815 / 0.0034 | 1.4329 / 0.0070 |  |
| iecrl_or2_2_hvt.A | tt | 60 | 2 | 0.2274 / 0.7835 | meets | -0.6103 / 0.7835 | fails | 1.7761 / 0.0033 | 1.5579 / 0.0058 |  |
| iecrl_or2_2_hvt.A | tt | 100 | 1 | 0.1255 / 0.4123 | meets | -0.6440 / 0.4123 | fails | 1.7341 / 0.0052 | 0.3712 / 0.2100 |  |
| iecrl_or2_2_hvt.A | ss | 5 | 33 | -7.8225 / 10.4324 | fails | -9.2609 / 10.4324 | fails | 1.7846 / 0.0036 | 0.5273 / 0.1928 | clock arc |
| iecrl_or2_2_hvt.A | ss | 10 | 16 | -2.8156 / 5.1544 | fails | -4.1571 / 5.1544 | fails | 1.7862 / 0.0038 | 0.9723 / 0.0566 | clock arc |
| iecrl_or2_2_hvt.A | ss | 20 | 8 | -1.2174 / 2.5152 | fails | -2.4296 / 2.5152 | fails | 1.6628 / 0.0048 | -0.0507 / 0.9587 | derate |
| iecrl_or2_2_hvt.A | ss | 40 | 3 | -0.1148 / 1.1953 | fails | -1.2809 / 1.1953 | fails | 1.7713 / 0.0048 | 0.9098 / 0.0701 | derate |
| iecrl_or2_2_hvt.A | ss | 60 | 2 | -0.2904 / 0.7549 | fails | -1.3557 / 0.7549 | fails | 1.7066 / 0.0046 | -0.0175 / 0.6936 | derate |
| iecrl_or2_2_hvt.A | ss | 100 | 0 | -0.3531 / 0.3334 | fails | -10.8531 / 0.4011 | fails | 1.7138 / 0.0017 | 1.5280 / 0.0106 | other |
| iecrl_or2_2_hvt.B | tt | 5 | 44 | -3.4440 / 10.9703 | fails | -4.4430 / 10.9703 | fails | 1.7953 / 0.0029 | 1.2137 / 0.0115 | clock arc |
| iecrl_or2_2_hvt.B | tt | 10 | 21 | -0.9111 / 5.4147 | fails | -1.8689 / 5.4147 | fails | 1.7934 / 0.0029 | 1.1826 / 0.0136 | clock arc |
| iecrl_or2_2_hvt.B | tt | 20 | 10 | 0.2224 / 2.6367 | meets | -0.6597 / 2.6367 | fails | 1.7862 / 0.0035 | 1.0294 / 0.0293 |  |
| iecrl_or2_2_hvt.B | tt | 40 | 4 | 0.2822 / 1.2475 | meets | -0.5566 / 1.2475 | fails | 1.7843 / 0.0028 | 1.5467 / 0.0053 |  |
| iecrl_or2_2_hvt.B | tt | 60 | 3 | -0.0517 / 0.7843 | fails | -0.7919 / 0.7843 | fails | 1.6010 / 0.0050 | -0.0521 / 0.8067 | uncertainty |
| iecrl_or2_2_hvt.B | tt | 100 | 1 | 0.1222 / 0.4129 | meets | -0.6300 / 0.4129 | fails | 1.7421 / 0.0053 | 0.4627 / 0.1726 |  |
| iecrl_or2_2_hvt.B | ss | 5 | 34 | -8.0629 / 10.4331 | fails | -9.4644 / 10.4331 | fails | 1.7548 / 0.0014 | 0.0284 / 0.5675 | clock arc |
| iecrl_or2_2_hvt.B | ss | 10 | 17 | -3.3618 / 5.1552 | fails | -4.6528 / 5.1552 | fails | 1.6358 / 0.0045 | -0.0546 / 0.9088 | clock arc |
| iecrl_or2_2_hvt.B | ss | 20 | 8 | -1.0767 / 2.5160 | fails | -2.2707 / 2.5160 | fails | 1.7430 / 0.0031 | 0.0364 / 0.5241 | derate |
| iecrl_or2_2_hvt.B | ss | 40 | 3 | -0.1117 / 1.1961 | fails | -1.2604 / 1.1961 | fails | 1.7780 / 0.0048 | 1.1321 / 0.0334 | derate |
| iecrl_or2_2_hvt.B | ss | 60 | 2 | -0.2551 / 0.7557 | fails | -1.3014 / 0.7557 | fails | 1.7195 / 0.0044 | 0.0244 / 0.5590 | derate |
| iecrl_or2_2_hvt.B | ss | 100 | 0 | -0.3214 / 0.3381 | fails | -10.8214 / 0.4018 | fails | 1.7182 / 0.0016 | 1.5559 / 0.0097 | other |
| iecrl_or2_2_ll.A | tt | 5 | 44 | -1.1091 / 10.9729 | fails | -2.1054 / 10.9729 | fails | 1.7956 / 0.0028 | 1.5491 / 0.0037 | clock arc |
| iecrl_or2_2_ll.A | tt | 10 | 22 | -0.1323 / 5.4172 | fails | -1.0593 / 5.4172 | fails | 1.7493 / 0.0017 | 0.1266 / 0.4349 | uncertainty |
| iecrl_or2_2_ll.A | tt | 20 | 10 | 0.3326 / 2.6392 | meets | -0.5446 / 2.6392 | fails | 1.7851 / 0.0035 | 1.2766 / 0.0134 |  |
| iecrl_or2_2_ll.A | tt | 40 | 4 | 0.2649 / 1.2499 | meets | -0.5718 / 1.2499 | fails | 1.7826 / 0.0028 | 1.5772 / 0.0059 |  |
| iecrl_or2_2_ll.A | tt | 60 | 3 | -0.0584 / 0.7866 | fails | -0.8019 / 0.7866 | fails | 1.6100 / 0.0056 | -0.0521 / 0.9232 | uncertainty |
| iecrl_or2_2_ll.A | tt | 100 | 1 | 0.1222 / 0.4151 | meets | -0.6413 / 0.4151 | fails | 1.7344 / 0.0055 | 0.4081 / 0.2150 |  |
| iecrl_or2_2_ll.A | ss | 5 | 36 | -4.6219 / 10.4317 | fails | -5.9417 / 10.4317 | fails | 1.7844 / 0.0045 | 0.4177 / 0.2850 | derate |
| iecrl_or2_2_ll.A | ss | 10 | 17 | -1.8977 / 5.1539 | fails | -3.1559 / 5.1539 | fails | 1.7906 / 0.0033 | 1.5099 / 0.0138 | derate |
| iecrl_or2_2_ll.A | ss | 20 | 8 | -0.9087 / 2.5147 | fails | -2.0825 / 2.5147 | fails | 1.7724 / 0.0034 | 0.4259 / 0.2853 | derate |
| iecrl_or2_2_ll.A | ss | 40 | 3 | -0.1306 / 1.1948 | fails | -1.2685 / 1.1948 | fails | 1.7745 / 0.0050 | 1.2919 / 0.0299 | derate |
| iecrl_or2_2_ll.A | ss | 60 | 2 | -0.2532 / 0.7545 | fails | -1.3003 / 0.7545 | fails | 1.7245 / 0.0047 | 0.0320 / 0.6458 | derate |
| iecrl_or2_2_ll.A | ss | 100 | 0 | -0.3455 / 0.3342 | fails | -10.8455 / 0.4007 | fails | 1.7128 / 0.0016 | 1.5534 / 0.0125 | other |
| iecrl_or2_2_ll.B | tt | 5 | 46 | -1.5328 / 10.9737 | fails | -2.4938 / 10.9737 | fails | 1.7451 / 0.0028 | 0.0702 / 0.4663 | clock arc |
| iecrl_or2_2_ll.B | tt | 10 | 22 | 0.0363 / 5.4179 | meets | -0.8821 / 5.4179 | fails | 1.7879 / 0.0029 | 0.8177 / 0.0770 |  |
| iecrl_or2_2_ll.B | tt | 20 | 11 | -0.0561 / 2.6399 | fails | -0.8902 / 2.6399 | fails | 1.6037 / 0.0046 | -0.0569 / 0.9482 | uncertainty |
| iecrl_or2_2_ll.B | tt | 40 | 5 | -0.0234 / 1.2507 | fails | -0.7914 / 1.2507 | fails | 1.6508 / 0.0044 | -0.0379 / 0.6880 | uncertainty |
| iecrl_or2_2_ll.B | tt | 60 | 3 | -0.0225 / 0.7873 | fails | -0.7531 / 0.7873 | fails | 1.6462 / 0.0049 | -0.0341 / 0.6872 | uncertainty |
| iecrl_or2_2_ll.B | tt | 100 | 1 | 0.1185 / 0.4158 | meets | -0.6260 / 0.4158 | fails | 1.7425 / 0.0056 | 0.5110 / 0.1734 |  |
| iecrl_or2_2_ll.B | ss | 5 | 37 | -4.6946 / 10.4325 | fails | -5.9800 / 10.4325 | fails | 1.7979 / 0.0054 | 0.3392 / 0.3493 | derate |
| iecrl_or2_2_ll.B | ss | 10 | 18 | -2.3480 / 5.1547 | fails | -3.5608 / 5.1547 | fails | 1.7448 / 0.0024 | 0.0300 / 0.6389 | derate |
| iecrl_or2_2_ll.B | ss | 20 | 8 | -0.7679 / 2.5155 | fails | -1.9234 / 2.5155 | fails | 1.7844 / 0.0040 | 0.9741 / 0.0855 | derate |
| iecrl_or2_2_ll.B | ss | 40 | 3 | -0.1276 / 1.1956 | fails | -1.2467 / 1.1956 | fails | 1.7799 / 0.0043 | 1.4541 / 0.0164 | derate |
| iecrl_or2_2_ll.B | ss | 60 | 2 | -0.2135 / 0.7552 | fails | -1.2393 / 0.7552 | fails | 1.7355 / 0.0047 | 0.1085 / 0.5241 | derate |
| iecrl_or2_2_ll.B | ss | 100 | 0 | -0.3131 / 0.3389 | fails | -10.8131 / 0.4014 | fails | 1.7178 / 0.0015 | 1.5818 / 0.0110 | other |
| iecrl_or2_4.A | tt | 5 | 62 | 0.2277 / 10.9207 | meets | -0.4822 / 10.9207 | fails | 1.7899 / 0.0034 | 1.4485 / 0.0288 |  |
| iecrl_or2_4.A | tt | 10 | 29 | 0.1687 / 5.3651 | meets | -0.5290 / 5.3651 | fails | 1.7883 / 0.0028 | 1.0926 / 0.1051 |  |
| iecrl_or2_4.A | tt | 20 | 13 | 0.1901 / 2.5872 | meets | -0.4931 / 2.5872 | fails | 1.7879 / 0.0046 | 1.3284 / 0.0485 |  |
| iecrl_or2_4.A | tt | 40 | 6 | -0.0626 / 1.1983 | fails | -0.7066 / 1.1983 | fails | 1.7560 / 0.0036 | -0.0319 / 0.9320 | uncertainty |
| iecrl_or2_4.A | tt | 60 | 3 | 0.1507 / 0.7352 | meets | -0.5147 / 0.7352 | fails | 1.7763 / 0.0062 | 1.0006 / 0.1290 |  |
| iecrl_or2_4.A | tt | 100 | 1 | 0.1174 / 0.3647 | meets | -0.6436 / 0.3647 | fails | 1.7689 / 0.0065 | 0.7661 / 0.2156 |  |
| iecrl_or2_4.A | ss | 5 | 42 | -4.6790 / 10.3731 | fails | -5.8096 / 10.3731 | fails | 1.7906 / 0.0068 | 0.6716 / 0.3548 | derate |
| iecrl_or2_4.A | ss | 10 | 19 | -2.3734 / 5.0953 | fails | -3.5214 / 5.0953 | fails | 1.7978 / 0.0001 | 0.0582 / 0.8547 | derate |
| iecrl_or2_4.A | ss | 20 | 8 | -0.8165 / 2.4563 | fails | -1.9745 / 2.4563 | fails | 1.7845 / 0.0052 | 1.0561 / 0.1791 | derate |
| iecrl_or2_4.A | ss | 40 | 3 | -0.1098 / 1.1367 | fails | -1.2714 / 1.1367 | fails | 1.7807 / 0.0063 | 1.2992 / 0.0930 | derate |
| iecrl_or2_4.A | ss | 60 | 2 | -0.3706 / 0.6968 | fails | -1.4680 / 0.6968 | fails | 1.7670 / 0.0048 | -0.0122 / 1.0062 | derate |
| iecrl_or2_4.A | ss | 100 | 0 | -0.5458 / 0.3125 | fails | -11.0458 / 0.3447 | fails | 1.6942 / 0.0039 | 1.3990 / 0.0722 | other |
| iecrl_or2_4.B | tt | 5 | 62 | -0.0289 / 10.9211 | fails | -0.7428 / 10.9211 | fails | 1.7674 / 0.0000 | -0.0352 / 1.0052 | uncertainty |
| iecrl_or2_4.B | tt | 10 | 29 | -0.0730 / 5.3655 | fails | -0.7788 / 5.3655 | fails | 1.7295 / 0.0002 | -0.0496 / 1.0885 | uncertainty |
| iecrl_or2_4.B | tt | 20 | 13 | 0.1138 / 2.5876 | meets | -0.5767 / 2.5876 | fails | 1.7932 / 0.0029 | 0.4575 / 0.3859 |  |
| iecrl_or2_4.B | tt | 40 | 6 | -0.0956 / 1.1986 | fails | -0.7446 / 1.1986 | fails | 1.7013 / 0.0069 | -0.0511 / 1.0886 | uncertainty |
| iecrl_or2_4.B | tt | 60 | 3 | 0.1537 / 0.7356 | meets | -0.5135 / 0.7356 | fails | 1.7831 / 0.0055 | 0.8139 / 0.2008 |  |
| iecrl_or2_4.B | tt | 100 | 1 | 0.1109 / 0.3651 | meets | -0.6185 / 0.3651 | fails | 1.7758 / 0.0062 | 0.7817 / 0.2131 |  |
| iecrl_or2_4.B | ss | 5 | 40 | -4.5703 / 10.3735 | fails | -5.7541 / 10.3735 | fails | 1.7934 / 0.0053 | 1.1883 / 0.1299 | derate |
| iecrl_or2_4.B | ss | 10 | 18 | -2.2142 / 5.0956 | fails | -3.4166 / 5.0956 | fails | 1.7977 / 0.0028 | 0.3154 / 0.6106 | derate |
| iecrl_or2_4.B | ss | 20 | 8 | -1.0230 / 2.4567 | fails | -2.2062 / 2.4567 | fails | 1.7941 / 0.0023 | 0.1366 / 0.7860 | derate |
| iecrl_or2_4.B | ss | 40 | 3 | -0.1822 / 1.1371 | fails | -1.3669 / 1.1371 | fails | 1.7872 / 0.0045 | 0.7098 / 0.3456 | derate |
| iecrl_or2_4.B | ss | 60 | 2 | -0.3926 / 0.6972 | fails | -1.4998 / 0.6972 | fails | 1.7551 / 0.0066 | -0.0252 / 1.0610 | derate |
| iecrl_or2_4.B | ss | 100 | 0 | -0.5112 / 0.3176 | fails | -11.0112 / 0.3451 | fails | 1.7094 / 0.0035 | 1.4721 / 0.0550 | other |
| iecrl_or2_4_hvt.A | tt | 5 | 52 | -3.0204 / 10.9293 | fails | -3.8651 / 10.9293 | fails | 1.7945 / 0.0034 | 1.3006 / 0.0246 | clock arc |
| iecrl_or2_4_hvt.A | tt | 10 | 26 | -1.0288 / 5.3737 | fails | -1.8171 / 5.3737 | fails | 1.6691 / 0.0022 | -0.0583 / 1.1079 | clock arc |
| iecrl_or2_4_hvt.A | tt | 20 | 12 | 0.1752 / 2.5958 | meets | -0.5678 / 2.5958 | fails | 1.7855 / 0.0042 | 0.7735 / 0.1118 |  |
| iecrl_or2_4_hvt.A | tt | 40 | 5 | 0.1797 / 1.2067 | meets | -0.5229 / 1.2067 | fails | 1.7878 / 0.0042 | 1.5821 / 0.0098 |  |
| iecrl_or2_4_hvt.A | tt | 60 | 3 | 0.1431 / 0.7437 | meets | -0.5277 / 0.7437 | fails | 1.7742 / 0.0052 | 0.6566 / 0.1543 |  |
| iecrl_or2_4_hvt.A | tt | 100 | 1 | 0.0975 / 0.3731 | meets | -0.6225 / 0.3731 | fails | 1.7671 / 0.0067 | 0.8693 / 0.0828 |  |
| iecrl_or2_4_hvt.A | ss | 5 | 39 | -6.7971 / 10.3840 | fails | -8.0119 / 10.3840 | fails | 1.7878 / 0.0033 | 0.6170 / 0.2286 | clock arc |
| iecrl_or2_4_hvt.A | ss | 10 | 19 | -2.5935 / 5.1063 | fails | -3.7421 / 5.1063 | fails | 1.7882 / 0.0003 | -0.0467 / 0.8279 | clock arc |
| iecrl_or2_4_hvt.A | ss | 20 | 9 | -1.2346 / 2.4673 | fails | -2.3101 / 2.4673 | fails | 1.7565 / 0.0036 | -0.0561 / 0.9185 | derate |
| iecrl_or2_4_hvt.A | ss | 40 | 4 | -0.6207 / 1.1476 | fails | -1.6190 / 1.1476 | fails | 1.7401 / 0.0051 | -0.0467 / 0.9809 | other |
| iecrl_or2_4_hvt.A | ss | 60 | 2 | -0.1899 / 0.7076 | fails | -1.1962 / 0.7076 | fails | 1.7758 / 0.0035 | 0.0951 / 0.5730 | derate |
| iecrl_or2_4_hvt.A | ss | 100 | 1 | -1.5750 / 0.3553 | fails | -2.5815 / 0.3553 | fails | 1.6474 / 0.0128 | -0.0168 / 1.1987 | other |
| iecrl_or2_4_hvt.B | tt | 5 | 53 | -3.1695 / 10.9297 | fails | -4.0005 / 10.9297 | fails | 1.7989 / 0.0045 | 0.3839 / 0.2748 | clock arc |
| iecrl_or2_4_hvt.B | tt | 10 | 25 | -0.6000 / 5.3741 | fails | -1.4020 / 5.3741 | fails | 1.7966 / 0.0035 | 1.5180 / 0.0037 | clock arc |
| iecrl_or2_4_hvt.B | tt | 20 | 12 | 0.1786 / 2.5962 | meets | -0.5638 / 2.5962 | fails | 1.7913 / 0.0041 | 0.7247 / 0.1295 |  |
| iecrl_or2_4_hvt.B | tt | 40 | 5 | 0.1946 / 1.2072 | meets | -0.5078 / 1.2072 | fails | 1.7893 / 0.0044 | 1.5481 / 0.0109 |  |
| iecrl_or2_4_hvt.B | tt | 60 | 3 | 0.1474 / 0.7441 | meets | -0.5214 / 0.7441 | fails | 1.7802 / 0.0050 | 0.6412 / 0.1622 |  |
| iecrl_or2_4_hvt.B | tt | 100 | 1 | 0.0934 / 0.3735 | meets | -0.6025 / 0.3735 | fails | 1.7730 / 0.0065 | 0.9043 / 0.0742 |  |
| iecrl_or2_4_hvt.B | ss | 5 | 40 | -7.2233 / 10.3845 | fails | -8.4174 / 10.3845 | fails | 1.6367 / 0.0000 | -0.0551 / 1.3191 | clock arc |
| iecrl_or2_4_hvt.B | ss | 10 | 19 | -2.7174 / 5.1067 | fails | -3.8723 / 5.1067 | fails | 1.6810 / 0.0056 | -0.0598 / 1.1392 | clock arc |
| iecrl_or2_4_hvt.B | ss | 20 | 9 | -1.2791 / 2.4677 | fails | -2.3589 / 2.4677 | fails | 1.7019 / 0.0073 | -0.0575 / 1.0528 | other |
| iecrl_or2_4_hvt.B | ss | 40 | 4 | -0.6393 / 1.1480 | fails | -1.6415 / 1.1480 | fails | 1.7142 / 0.0070 | -0.0484 / 1.0345 | other |
| iecrl_or2_4_hvt.B | ss | 60 | 2 | -0.1852 / 0.7080 | fails | -1.1878 / 0.7080 | fails | 1.7786 / 0.0034 | 0.0749 / 0.6050 | derate |
| iecrl_or2_4_hvt.B | ss | 100 | 1 | -1.5034 / 0.3558 | fails | -2.4739 / 0.3558 | fails | 1.6769 / 0.0109 | -0.0220 / 1.1015 | other |
| iecrl_or2_4_ll.A | tt | 5 | 53 | -0.8252 / 10.9315 | fails | -1.6539 / 10.9315 | fails | 1.7948 / 0.0042 | 1.4224 / 0.0109 | clock arc |
| iecrl_or2_4_ll.A | tt | 10 | 26 | 0.2762 / 5.3759 | meets | -0.4967 / 5.3759 | fails | 1.7929 / 0.0033 | 1.4224 / 0.0166 |  |
| iecrl_or2_4_ll.A | tt | 20 | 12 | 0.2279 / 2.5981 | meets | -0.5088 / 2.5981 | fails | 1.7886 / 0.0046 | 1.2591 / 0.0332 |  |
| iecrl_or2_4_ll.A | tt | 40 | 5 | 0.1745 / 1.2090 | meets | -0.5266 / 1.2090 | fails | 1.7872 / 0.0041 | 1.5923 / 0.0115 |  |
| iecrl_or2_4_ll.A | tt | 60 | 3 | 0.1402 / 0.7459 | meets | -0.5319 / 0.7459 | fails | 1.7736 / 0.0051 | 0.5845 / 0.2052 |  |
| iecrl_or2_4_ll.A | tt | 100 | 1 | 0.0998 / 0.3752 | meets | -0.6251 / 0.3752 | fails | 1.7658 / 0.0067 | 0.8080 / 0.1194 |  |
| iecrl_or2_4_ll.A | ss | 5 | 41 | -4.6649 / 10.3848 | fails | -5.8226 / 10.3848 | fails | 1.7890 / 0.0031 | 0.2711 / 0.4825 | derate |
| iecrl_or2_4_ll.A | ss | 10 | 19 | -2.0418 / 5.1069 | fails | -3.1722 / 5.1069 | fails | 1.7874 / 0.0048 | 1.2237 / 0.0678 | derate |
| iecrl_or2_4_ll.A | ss | 20 | 9 | -1.1868 / 2.4679 | fails | -2.2570 / 2.4679 | fails | 1.7740 / 0.0027 | -0.0359 / 0.8549 | derate |
| iecrl_or2_4_ll.A | ss | 40 | 4 | -0.6411 / 1.1483 | fails | -1.6448 / 1.1483 | fails | 1.7262 / 0.0073 | -0.0481 / 1.0596 | other |
| iecrl_or2_4_ll.A | ss | 60 | 2 | -0.2169 / 0.7083 | fails | -1.2370 / 0.7083 | fails | 1.7753 / 0.0037 | 0.0757 / 0.6787 | derate |
| iecrl_or2_4_ll.A | ss | 100 | 1 | -1.5791 / 0.3560 | fails | -2.5992 / 0.3560 | fails | 1.6280 / 0.0176 | -0.0179 / 1.2483 | other |
| iecrl_or2_4_ll.B | tt | 5 | 56 | -0.8970 / 10.9320 | fails | -1.6815 / 10.9320 | fails | 1.7953 / 0.0032 | 1.2409 / 0.0338 | clock arc |
| iecrl_or2_4_ll.B | tt | 10 | 26 | 0.1196 / 5.3763 | meets | -0.6601 / 5.3763 | fails | 1.7958 / 0.0023 | 0.4616 / 0.2593 |  |
| iecrl_or2_4_ll.B | tt | 20 | 12 | 0.2418 / 2.5985 | meets | -0.4954 / 2.5985 | fails | 1.7921 / 0.0041 | 1.1063 / 0.0551 |  |
| iecrl_or2_4_ll.B | tt | 40 | 5 | 0.1903 / 1.2094 | meets | -0.5104 / 1.2094 | fails | 1.7889 / 0.0044 | 1.5599 / 0.0131 |  |
| iecrl_or2_4_ll.B | tt | 60 | 3 | 0.1457 / 0.7463 | meets | -0.5238 / 0.7463 | fails | 1.7797 / 0.0049 | 0.5742 / 0.2123 |  |
| iecrl_or2_4_ll.B | tt | 100 | 1 | 0.0951 / 0.3756 | meets | -0.6035 / 0.3756 | fails | 1.7721 / 0.0066 | 0.8510 / 0.1072 |  |
| iecrl_or2_4_ll.B | ss | 5 | 41 | -4.8595 / 10.3852 | fails | -6.0214 / 10.3852 | fails | 1.7738 / 0.0040 | -0.0549 / 0.9534 | derate |
| iecrl_or2_4_ll.B | ss | 10 | 19 | -2.2569 / 5.1073 | fails | -3.3982 / 5.1073 | fails | 1.7973 / 0.0022 | 0.2088 / 0.5461 | derate |
| iecrl_or2_4_ll.B | ss | 20 | 9 | -1.2548 / 2.4684 | fails | -2.3321 / 2.4684 | fails | 1.7266 / 0.0071 | -0.0580 / 1.0183 | other |
| iecrl_or2_4_ll.B | ss | 40 | 4 | -0.6639 / 1.1487 | fails | -1.6725 / 1.1487 | fails | 1.6862 / 0.0107 | -0.0492 / 1.1234 | other |
| iecrl_or2_4_ll.B | ss | 60 | 2 | -0.2121 / 0.7087 | fails | -1.2286 / 0.7087 | fails | 1.7770 / 0.0037 | 0.0605 / 0.7129 | derate |
| iecrl_or2_4_ll.B | ss | 100 | 1 | -1.5063 / 0.3564 | fails | -2.4890 / 0.3564 | fails | 1.6626 / 0.0144 | -0.0233 / 1.1508 | other |
| iecrl_mux2.A0 | tt | 5 | 24 | 0.8710 / 11.0312 | meets | -0.9431 / 11.0312 | fails | 1.7933 / -0.0001 | 1.1396 / 0.0709 |  |
| iecrl_mux2.A0 | tt | 10 | 12 | 0.1583 / 5.4755 | meets | -1.5371 / 5.4755 | fails | 1.6812 / 0.0032 | -0.0224 / 1.0380 |  |
| iecrl_mux2.A0 | tt | 20 | 5 | 0.8322 / 2.6973 | meets | -0.8203 / 2.6973 | fails | 1.7854 / 0.0019 | 1.0879 / 0.0776 |  |
| iecrl_mux2.A0 | tt | 40 | 2 | 0.6520 / 1.3075 | meets | -0.8961 / 1.3075 | fails | 1.7721 / 0.0029 | 0.6388 / 0.2401 |  |
| iecrl_mux2.A0 | tt | 60 | 1 | 0.5032 / 0.8433 | meets | -0.9915 / 0.8433 | fails | 1.7592 / 0.0036 | 0.5087 / 0.3085 |  |
| iecrl_mux2.A0 | tt | 100 | 0 | 0.9538 / 0.4679 | meets | -9.0462 / 0.4675 | fails | 1.7386 / 0.0006 | 0.9266 / 0.1152 |  |
| iecrl_mux2.A0 | ss | 5 | 15 | -4.5090 / 10.5060 | fails | -7.6727 / 10.5060 | fails | 1.7524 / 0.0004 | -0.0164 / 1.0577 | derate |
| iecrl_mux2.A0 | ss | 10 | 7 | -1.6729 / 5.2279 | fails | -4.7025 / 5.2279 | fails | 1.7853 / 0.0012 | 0.0679 / 0.8081 | derate |
| iecrl_mux2.A0 | ss | 20 | 3 | -0.1225 / 2.5884 | fails | -2.9995 / 2.5884 | fails | 1.7831 / 0.0017 | 0.2371 / 0.6267 | derate |
| iecrl_mux2.A0 | ss | 40 | 1 | 0.6464 / 1.2676 | meets | -2.1206 / 1.2676 | fails | 1.7691 / 0.0030 | 0.3547 / 0.5306 |  |
| iecrl_mux2.A0 | ss | 60 | 0 | 1.8540 / 0.8242 | meets | -15.6460 / 0.8253 | fails | 1.7557 / 0.0004 | 1.3986 / 0.0454 |  |
| iecrl_mux2.A0 | ss | 100 | 0 | -0.1221 / 0.3597 | fails | -10.6221 / 0.3589 | fails | 1.7220 / 0.0008 | 0.1394 / 0.7823 | derate |
| iecrl_mux2.A1 | tt | 5 | 24 | 0.3475 / 11.0316 | meets | -1.4903 / 11.0316 | fails | 1.7948 / 0.0004 | 0.0756 / 0.7330 |  |
| iecrl_mux2.A1 | tt | 10 | 11 | 0.9712 / 5.4758 | meets | -0.8062 / 5.4758 | fails | 1.7921 / 0.0013 | 1.2965 / 0.0420 |  |
| iecrl_mux2.A1 | tt | 20 | 5 | 0.7933 / 2.6976 | meets | -0.8831 / 2.6976 | fails | 1.7849 / 0.0023 | 0.7317 / 0.2073 |  |
| iecrl_mux2.A1 | tt | 40 | 2 | 0.6595 / 1.3078 | meets | -0.9098 / 1.3078 | fails | 1.7728 / 0.0029 | 0.5078 / 0.3194 |  |
| iecrl_mux2.A1 | tt | 60 | 1 | 0.5126 / 0.8436 | meets | -1.0033 / 0.8436 | fails | 1.7607 / 0.0036 | 0.4379 / 0.3623 |  |
| iecrl_mux2.A1 | tt | 100 | 0 | 0.9600 / 0.4682 | meets | -9.0400 / 0.4677 | fails | 1.7399 / 0.0007 | 0.8771 / 0.1409 |  |
| iecrl_mux2.A1 | ss | 5 | 14 | -3.4974 / 10.5066 | fails | -6.8200 / 10.5066 | fails | 1.7945 / 0.0017 | 0.8136 / 0.2542 | derate |
| iecrl_mux2.A1 | ss | 10 | 7 | -2.0224 / 5.2284 | fails | -5.1085 / 5.2284 | fails | 1.7525 / 0.0039 | -0.0114 / 1.0292 | derate |
| iecrl_mux2.A1 | ss | 20 | 3 | -0.2420 / 2.5889 | fails | -3.1682 / 2.5889 | fails | 1.7828 / 0.0017 | 0.1344 / 0.7420 | derate |
| iecrl_mux2.A1 | ss | 40 | 1 | 0.6176 / 1.2681 | meets | -2.1962 / 1.2681 | fails | 1.7694 / 0.0033 | 0.2921 / 0.5978 |  |
| iecrl_mux2.A1 | ss | 60 | 0 | 1.8678 / 0.8247 | meets | -15.6322 / 0.8257 | fails | 1.7568 / 0.0004 | 1.3465 / 0.0596 |  |
| iecrl_mux2.A1 | ss | 100 | 0 | 0.0456 / 0.3779 | meets | -10.4544 / 0.3770 | fails | 1.7237 / 0.0007 | 0.1387 / 0.8176 |  |
| iecrl_mux2.S | tt | 5 | 24 | 0.6912 / 11.0404 | meets | -1.0976 / 11.0404 | fails | 1.7968 / 0.0010 | 0.7186 / 0.1618 |  |
| iecrl_mux2.S | tt | 10 | 11 | 0.9141 / 5.4846 | meets | -0.8156 / 5.4846 | fails | 1.7942 / 0.0022 | 1.3395 / 0.0156 |  |
| iecrl_mux2.S | tt | 20 | 5 | 0.7339 / 2.7063 | meets | -0.8906 / 2.7063 | fails | 1.7859 / 0.0025 | 0.6909 / 0.1746 |  |
| iecrl_mux2.S | tt | 40 | 2 | 0.6050 / 1.3165 | meets | -0.9090 / 1.3165 | fails | 1.7617 / 0.0043 | 0.4237 / 0.3141 |  |
| iecrl_mux2.S | tt | 60 | 1 | 0.4640 / 0.8519 | meets | -0.9844 / 0.8519 | fails | 1.7437 / 0.0040 | 0.3583 / 0.3614 |  |
| iecrl_mux2.S | tt | 100 | 0 | 0.8465 / 0.4749 | meets | -9.1535 / 0.4742 | fails | 1.7314 / 0.0013 | 0.7539 / 0.1453 |  |
| iecrl_mux2.S | ss | 5 | 15 | -3.1531 / 10.5166 | fails | -6.1614 / 10.5166 | fails | 1.7959 / 0.0020 | 1.5164 / 0.0125 | derate |
| iecrl_mux2.S | ss | 10 | 7 | -1.1188 / 5.2384 | fails | -3.9817 / 5.2384 | fails | 1.7930 / 0.0020 | 0.7485 / 0.2221 | derate |
| iecrl_mux2.S | ss | 20 | 3 | 0.0152 / 2.5989 | meets | -2.6881 / 2.5989 | fails | 1.7829 / 0.0032 | 0.5141 / 0.3553 |  |
| iecrl_mux2.S | ss | 40 | 1 | 0.5187 / 1.2777 | meets | -2.0374 / 1.2777 | fails | 1.7634 / 0.0051 | 0.4319 / 0.4144 |  |
| iecrl_mux2.S | ss | 60 | 0 | 1.6661 / 0.8337 | meets | -15.8339 / 0.8346 | fails | 1.7532 / 0.0009 | 1.3242 / 0.0337 |  |
| iecrl_mux2.S | ss | 100 | 0 | -2.4001 / 0.1129 | fails | -12.9001 / 0.1124 | fails | 1.6910 / 0.0007 | 0.1539 / 0.7761 | other |
| iecrl_mux2_hvt.A0 | tt | 5 | 21 | -4.6331 / 11.0584 | fails | -6.7122 / 11.0584 | fails | 1.7969 / 0.0026 | 0.5298 / 0.1836 | clock arc |
| iecrl_mux2_hvt.A0 | tt | 10 | 10 | -0.7881 / 5.5025 | fails | -2.7339 / 5.5025 | fails | 1.7917 / 0.0011 | 1.3154 / 0.0138 | clock arc |
| iecrl_mux2_hvt.A0 | tt | 20 | 5 | 0.2689 / 2.7241 | meets | -1.4707 / 2.7241 | fails | 1.7567 / 0.0019 | 0.1217 / 0.4372 |  |
| iecrl_mux2_hvt.A0 | tt | 40 | 2 | 0.6541 / 1.3338 | meets | -0.9393 / 1.3338 | fails | 1.7614 / 0.0028 | 0.4100 / 0.2422 |  |
| iecrl_mux2_hvt.A0 | tt | 60 | 1 | 0.5052 / 0.8687 | meets | -0.9941 / 0.8687 | fails | 1.7486 / 0.0036 | 0.4768 / 0.2095 |  |
| iecrl_mux2_hvt.A0 | tt | 100 | 0 | 0.9536 / 0.4680 | meets | -9.0464 / 0.3919 | fails | 1.7391 / 0.0006 | 0.9638 / 0.0449 |  |
| iecrl_mux2_hvt.A0 | ss | 5 | 14 | -10.5556 / 10.5576 | fails | -13.8896 / 10.5576 | fails | 1.7932 / 0.0011 | 0.5046 / 0.2346 | clock arc |
| iecrl_mux2_hvt.A0 | ss | 10 | 7 | -3.8732 / 5.2790 | fails | -6.9043 / 5.2790 | fails | 1.7694 / 0.0014 | 0.0556 / 0.5769 | clock arc |
| iecrl_mux2_hvt.A0 | ss | 20 | 3 | 0.1091 / 2.6389 | meets | -2.6906 / 2.6389 | fails | 1.7782 / 0.0023 | 0.5586 / 0.2065 |  |
| iecrl_mux2_hvt.A0 | ss | 40 | 1 | 0.5455 / 1.3162 | meets | -1.9865 / 1.3162 | fails | 1.7607 / 0.0036 | 0.7579 / 0.1221 |  |
| iecrl_mux2_hvt.A0 | ss | 60 | 0 | 1.8537 / 0.8243 | meets | -15.6463 / 0.8694 | fails | 1.7568 / 0.0004 | 1.5342 / 0.0088 |  |
| iecrl_mux2_hvt.A0 | ss | 100 | 0 | -0.1257 / 0.3594 | fails | -10.6257 / 0.3845 | fails | 1.7210 / 0.0008 | 0.2258 / 0.4104 | derate |
| iecrl_mux2_hvt.A1 | tt | 5 | 21 | -4.8562 / 11.0588 | fails | -6.9486 / 11.0588 | fails | 1.7969 / 0.0043 | 0.2507 / 0.3805 | clock arc |
| iecrl_mux2_hvt.A1 | tt | 10 | 10 | -0.8940 / 5.5028 | fails | -2.8545 / 5.5028 | fails | 1.7905 / 0.0016 | 0.9987 / 0.0503 | clock arc |
| iecrl_mux2_hvt.A1 | tt | 20 | 5 | 0.2352 / 2.7244 | meets | -1.5170 / 2.7244 | fails | 1.7517 / 0.0021 | 0.0638 / 0.5184 |  |
| iecrl_mux2_hvt.A1 | tt | 40 | 2 | 0.6502 / 1.3341 | meets | -0.9506 / 1.3341 | fails | 1.7630 / 0.0029 | 0.3725 / 0.2700 |  |
| iecrl_mux2_hvt.A1 | tt | 60 | 1 | 0.5066 / 0.8690 | meets | -0.9978 / 0.8690 | fails | 1.7508 / 0.0038 | 0.4582 / 0.2267 |  |
| iecrl_mux2_hvt.A1 | tt | 100 | 0 | 0.9597 / 0.4682 | meets | -9.0403 / 0.4050 | fails | 1.7404 / 0.0006 | 0.9573 / 0.0503 |  |
| iecrl_mux2_hvt.A1 | ss | 5 | 14 | -10.8790 / 10.5582 | fails | -14.2411 / 10.5582 | fails | 1.7884 / 0.0013 | 0.1279 / 0.5007 | clock arc |
| iecrl_mux2_hvt.A1 | ss | 10 | 7 | -3.9951 / 5.2796 | fails | -7.0510 / 5.2796 | fails | 1.7584 / 0.0018 | 0.0052 / 0.7020 | clock arc |
| iecrl_mux2_hvt.A1 | ss | 20 | 3 | 0.0934 / 2.6395 | meets | -2.7208 / 2.6395 | fails | 1.7788 / 0.0023 | 0.4946 / 0.2441 |  |
| iecrl_mux2_hvt.A1 | ss | 40 | 1 | 0.5456 / 1.3168 | meets | -1.9899 / 1.3168 | fails | 1.7620 / 0.0038 | 0.7520 / 0.1294 |  |
| iecrl_mux2_hvt.A1 | ss | 60 | 0 | 1.8674 / 0.8248 | meets | -15.6326 / 0.8698 | fails | 1.7576 / 0.0004 | 1.5421 / 0.0095 |  |
| iecrl_mux2_hvt.A1 | ss | 100 | 0 | 0.0412 / 0.3774 | meets | -10.4588 / 0.4033 | fails | 1.7228 / 0.0008 | 0.2325 / 0.4238 |  |
| iecrl_mux2_hvt.S | tt | 5 | 20 | -4.6267 / 11.0690 | fails | -6.7752 / 11.0690 | fails | 1.7831 / 0.0015 | 0.3552 / 0.2695 | clock arc |
| iecrl_mux2_hvt.S | tt | 10 | 10 | -1.4245 / 5.5131 | fails | -3.3894 / 5.5131 | fails | 1.7058 / 0.0021 | 0.0700 / 0.5939 | clock arc |
| iecrl_mux2_hvt.S | tt | 20 | 4 | 0.9417 / 2.7346 | meets | -0.9498 / 2.7346 | fails | 1.7876 / 0.0020 | 1.5105 / 0.0027 |  |
| iecrl_mux2_hvt.S | tt | 40 | 2 | 0.4529 / 1.3441 | meets | -1.1453 / 1.3441 | fails | 1.7096 / 0.0029 | 0.1376 / 0.4374 |  |
| iecrl_mux2_hvt.S | tt | 60 | 1 | 0.4847 / 0.8782 | meets | -1.0008 / 0.8782 | fails | 1.7140 / 0.0036 | 0.2533 / 0.3160 |  |
| iecrl_mux2_hvt.S | tt | 100 | 0 | 0.8460 / 0.4749 | meets | -9.1540 / 0.1619 | fails | 1.7320 / 0.0013 | 0.7570 / 0.0720 |  |
| iecrl_mux2_hvt.S | ss | 5 | 13 | -9.8511 / 10.5709 | fails | -13.3218 / 10.5709 | fails | 1.7956 / 0.0022 | 1.2814 / 0.0116 | clock arc |
| iecrl_mux2_hvt.S | ss | 10 | 6 | -2.4782 / 5.2922 | fails | -5.7159 / 5.2922 | fails | 1.7916 / 0.0023 | 1.4111 / 0.0057 | clock arc |
| iecrl_mux2_hvt.S | ss | 20 | 3 | -0.2815 / 2.6519 | fails | -3.0828 / 2.6519 | fails | 1.7488 / 0.0041 | 0.1770 / 0.4234 | derate |
| iecrl_mux2_hvt.S | ss | 40 | 1 | 0.4918 / 1.3285 | meets | -1.9981 / 1.3285 | fails | 1.7486 / 0.0051 | 0.4685 / 0.2139 |  |
| iecrl_mux2_hvt.S | ss | 60 | 0 | 1.6649 / 0.8339 | meets | -15.8351 / 0.8790 | fails | 1.7535 / 0.0009 | 1.3380 / 0.0090 |  |
| iecrl_mux2_hvt.S | ss | 100 | 0 | -2.4149 / 0.1113 | fails | -12.9149 / 0.1262 | fails | 1.6893 / 0.0010 | 0.1870 / 0.4471 | other |
| iecrl_mux2_ll.A0 | tt | 5 | 25 | -1.7541 / 11.0536 | fails | -3.5168 / 11.0536 | fails | 1.7660 / 0.0041 | 0.1201 / 0.5001 | clock arc |
| iecrl_mux2_ll.A0 | tt | 10 | 12 | 0.2579 / 5.4977 | meets | -1.3999 / 5.4977 | fails | 1.7851 / 0.0018 | 0.6417 / 0.1502 |  |
| iecrl_mux2_ll.A0 | tt | 20 | 6 | 0.1591 / 2.7193 | meets | -1.3425 / 2.7193 | fails | 1.6547 / 0.0034 | -0.0175 / 0.8565 |  |
| iecrl_mux2_ll.A0 | tt | 40 | 2 | 0.6115 / 1.3291 | meets | -0.8631 / 1.3291 | fails | 1.7711 / 0.0020 | 1.2479 / 0.0196 |  |
| iecrl_mux2_ll.A0 | tt | 60 | 1 | 0.4533 / 0.8641 | meets | -0.9433 / 0.8641 | fails | 1.7554 / 0.0032 | 0.9756 / 0.0538 |  |
| iecrl_mux2_ll.A0 | tt | 100 | 0 | 0.9576 / 0.4680 | meets | -9.0424 / 0.3974 | fails | 1.7402 / 0.0005 | 1.2087 / 0.0211 |  |
| iecrl_mux2_ll.A0 | ss | 5 | 17 | -3.7571 / 10.5264 | fails | -6.4967 / 10.5264 | fails | 1.7946 / 0.0011 | 1.1730 / 0.0599 | derate |
| iecrl_mux2_ll.A0 | ss | 10 | 8 | -1.2196 / 5.2482 | fails | -3.8172 / 5.2482 | fails | 1.7895 / 0.0019 | 0.8852 / 0.1362 | derate |
| iecrl_mux2_ll.A0 | ss | 20 | 4 | -0.8112 / 2.6085 | fails | -3.1452 / 2.6085 | fails | 1.7193 / 0.0037 | -0.0023 / 0.8895 | derate |
| iecrl_mux2_ll.A0 | ss | 40 | 1 | 0.4826 / 1.2871 | meets | -1.9191 / 1.2871 | fails | 1.7672 / 0.0025 | 1.3608 / 0.0293 |  |
| iecrl_mux2_ll.A0 | ss | 60 | 1 | -0.1050 / 0.8437 | fails | -2.0721 / 0.8437 | fails | 1.6492 / 0.0071 | 0.0193 / 1.0149 | derate |
| iecrl_mux2_ll.A0 | ss | 100 | 0 | -0.0242 / 0.3703 | fails | -10.5242 / 0.3824 | fails | 1.7223 / 0.0008 | 0.3035 / 0.4517 | derate |
| iecrl_mux2_ll.A1 | tt | 5 | 25 | -1.6429 / 11.0538 | fails | -3.4018 / 11.0538 | fails | 1.7942 / 0.0035 | 0.3697 / 0.2858 | clock arc |
| iecrl_mux2_ll.A1 | tt | 10 | 12 | 0.3019 / 5.4979 | meets | -1.3531 / 5.4979 | fails | 1.7876 / 0.0018 | 0.8040 / 0.0986 |  |
| iecrl_mux2_ll.A1 | tt | 20 | 6 | 0.1828 / 2.7195 | meets | -1.3171 / 2.7195 | fails | 1.6758 / 0.0033 | -0.0113 / 0.7937 |  |
| iecrl_mux2_ll.A1 | tt | 40 | 2 | 0.6107 / 1.3293 | meets | -0.8633 / 1.3293 | fails | 1.7718 / 0.0020 | 1.2828 / 0.0178 |  |
| iecrl_mux2_ll.A1 | tt | 60 | 1 | 0.4538 / 0.8643 | meets | -0.9469 / 0.8643 | fails | 1.7563 / 0.0033 | 0.9994 / 0.0507 |  |
| iecrl_mux2_ll.A1 | tt | 100 | 0 | 0.9624 / 0.4681 | meets | -9.0376 / 0.4076 | fails | 1.7408 / 0.0005 | 1.2123 / 0.0219 |  |
| iecrl_mux2_ll.A1 | ss | 5 | 17 | -3.7624 / 10.5267 | fails | -6.5027 / 10.5267 | fails | 1.7946 / 0.0010 | 1.3031 / 0.0368 | derate |
| iecrl_mux2_ll.A1 | ss | 10 | 8 | -1.1903 / 5.2485 | fails | -3.7889 / 5.2485 | fails | 1.7898 / 0.0019 | 0.9754 / 0.1100 | derate |
| iecrl_mux2_ll.A1 | ss | 20 | 4 | -0.7986 / 2.6088 | fails | -3.1353 / 2.6088 | fails | 1.7268 / 0.0037 | 0.0011 / 0.8733 | derate |
| iecrl_mux2_ll.A1 | ss | 40 | 1 | 0.4909 / 1.2874 | meets | -1.9322 / 1.2874 | fails | 1.7677 / 0.0028 | 1.3692 / 0.0298 |  |
| iecrl_mux2_ll.A1 | ss | 60 | 1 | -0.1155 / 0.8439 | fails | -2.1043 / 0.8439 | fails | 1.6497 / 0.0078 | 0.0230 / 1.0272 | derate |
| iecrl_mux2_ll.A1 | ss | 100 | 0 | 0.1128 / 0.3852 | meets | -10.3872 / 0.3975 | fails | 1.7241 / 0.0008 | 0.2884 / 0.4790 |  |
| iecrl_mux2_ll.S | tt | 5 | 22 | -0.7872 / 11.0639 | fails | -2.7195 / 11.0639 | fails | 1.7969 / 0.0013 | 1.5952 / 0.0023 | clock arc |
| iecrl_mux2_ll.S | tt | 10 | 11 | 0.1850 / 5.5080 | meets | -1.6024 / 5.5080 | fails | 1.7393 / 0.0023 | 0.1863 / 0.4700 |  |
| iecrl_mux2_ll.S | tt | 20 | 5 | 0.5233 / 2.7295 | meets | -1.1505 / 2.7295 | fails | 1.7531 / 0.0037 | 0.2650 / 0.3476 |  |
| iecrl_mux2_ll.S | tt | 40 | 2 | 0.5991 / 1.3390 | meets | -0.9379 / 1.3390 | fails | 1.7491 / 0.0039 | 0.3732 / 0.2718 |  |
| iecrl_mux2_ll.S | tt | 60 | 1 | 0.4595 / 0.8735 | meets | -0.9802 / 0.8735 | fails | 1.7349 / 0.0042 | 0.3982 / 0.2592 |  |
| iecrl_mux2_ll.S | tt | 100 | 0 | 0.8593 / 0.4749 | meets | -9.1407 / 0.1883 | fails | 1.7355 / 0.0013 | 0.8511 / 0.0722 |  |
| iecrl_mux2_ll.S | ss | 5 | 16 | -4.2508 / 10.5380 | fails | -7.1442 / 10.5380 | fails | 1.7687 / 0.0014 | 0.1811 / 0.6235 | derate |
| iecrl_mux2_ll.S | ss | 10 | 7 | -0.8423 / 5.2597 | fails | -3.6742 / 5.2597 | fails | 1.7924 / 0.0026 | 1.2675 / 0.0327 | derate |
| iecrl_mux2_ll.S | ss | 20 | 3 | 0.2152 / 2.6199 | meets | -2.4336 / 2.6199 | fails | 1.7858 / 0.0031 | 0.8664 / 0.1266 |  |
| iecrl_mux2_ll.S | ss | 40 | 1 | 0.4645 / 1.2981 | meets | -1.9746 / 1.2981 | fails | 1.7641 / 0.0057 | 0.6666 / 0.2072 |  |
| iecrl_mux2_ll.S | ss | 60 | 0 | 1.6842 / 0.8338 | meets | -15.8159 / 0.8535 | fails | 1.7542 / 0.0009 | 1.4374 / 0.0142 |  |
| iecrl_mux2_ll.S | ss | 100 | 0 | -2.1813 / 0.1366 | fails | -12.6813 / 0.1441 | fails | 1.6946 / 0.0009 | 0.1960 / 0.6085 | other |
| iecrl_mux2_2.A0 | tt | 5 | 47 | 0.1226 / 10.9613 | meets | -0.8163 / 10.9613 | fails | 1.7895 / 0.0019 | 0.2659 / 0.4374 |  |
| iecrl_mux2_2.A0 | tt | 10 | 23 | 0.2802 / 5.4057 | meets | -0.5949 / 5.4057 | fails | 1.7906 / 0.0024 | 1.0019 / 0.0624 |  |
| iecrl_mux2_2.A0 | tt | 20 | 11 | 0.1241 / 2.6278 | meets | -0.6917 / 2.6278 | fails | 1.7604 / 0.0031 | 0.2556 / 0.3803 |  |
| iecrl_mux2_2.A0 | tt | 40 | 5 | 0.0236 / 1.2386 | meets | -0.7324 / 1.2386 | fails | 1.7015 / 0.0034 | 0.0533 / 0.6190 |  |
| iecrl_mux2_2.A0 | tt | 60 | 3 | -0.0084 / 0.7753 | fails | -0.7310 / 0.7753 | fails | 1.6667 / 0.0042 | 0.0111 / 0.7479 | uncertainty |
| iecrl_mux2_2.A0 | tt | 100 | 1 | 0.1227 / 0.4042 | meets | -0.6236 / 0.4042 | fails | 1.7447 / 0.0055 | 0.4676 / 0.2725 |  |
| iecrl_mux2_2.A0 | ss | 5 | 36 | -4.4970 / 10.4198 | fails | -5.8111 / 10.4198 | fails | 1.7940 / 0.0047 | 0.8587 / 0.1702 | derate |
| iecrl_mux2_2.A0 | ss | 10 | 17 | -1.9898 / 5.1419 | fails | -3.2503 / 5.1419 | fails | 1.7907 / 0.0043 | 1.1057 / 0.0951 | derate |
| iecrl_mux2_2.A0 | ss | 20 | 8 | -0.9761 / 2.5028 | fails | -2.1542 / 2.5028 | fails | 1.7700 / 0.0028 | 0.1947 / 0.5478 | derate |
| iecrl_mux2_2.A0 | ss | 40 | 3 | -0.1030 / 1.1830 | fails | -1.2525 / 1.1830 | fails | 1.7765 / 0.0050 | 1.0253 / 0.1151 | derate |
| iecrl_mux2_2.A0 | ss | 60 | 2 | -0.2965 / 0.7428 | fails | -1.3571 / 0.7428 | fails | 1.7099 / 0.0052 | 0.0228 / 0.8392 | derate |
| iecrl_mux2_2.A0 | ss | 100 | 0 | -0.5411 / 0.3131 | fails | -11.0411 / 0.3895 | fails | 1.7129 / 0.0014 | 1.5111 / 0.0216 | other |
| iecrl_mux2_2.A1 | tt | 5 | 48 | 0.3849 / 10.9616 | meets | -0.5299 / 10.9616 | fails | 1.7959 / 0.0008 | 1.3360 / 0.0169 |  |
| iecrl_mux2_2.A1 | tt | 10 | 23 | 0.3820 / 5.4060 | meets | -0.4897 / 5.4060 | fails | 1.7959 / 0.0010 | 1.4539 / 0.0076 |  |
| iecrl_mux2_2.A1 | tt | 20 | 11 | 0.2043 / 2.6280 | meets | -0.6057 / 2.6280 | fails | 1.7795 / 0.0029 | 0.5887 / 0.2042 |  |
| iecrl_mux2_2.A1 | tt | 40 | 5 | 0.0506 / 1.2389 | meets | -0.7020 / 1.2389 | fails | 1.7322 / 0.0033 | 0.1086 / 0.5415 |  |
| iecrl_mux2_2.A1 | tt | 60 | 3 | 0.0001 / 0.7756 | meets | -0.7222 / 0.7756 | fails | 1.6931 / 0.0042 | 0.0225 / 0.7272 |  |
| iecrl_mux2_2.A1 | tt | 100 | 1 | 0.1294 / 0.4044 | meets | -0.6273 / 0.4044 | fails | 1.7497 / 0.0052 | 0.4521 / 0.2827 |  |
| iecrl_mux2_2.A1 | ss | 5 | 36 | -4.2629 / 10.4199 | fails | -5.5717 / 10.4199 | fails | 1.7971 / 0.0007 | 1.5704 / 0.0033 | derate |
| iecrl_mux2_2.A1 | ss | 10 | 17 | -1.8076 / 5.1420 | fails | -3.0596 / 5.1420 | fails | 1.7944 / 0.0008 | 1.5070 / 0.0191 | derate |
| iecrl_mux2_2.A1 | ss | 20 | 8 | -0.9157 / 2.5029 | fails | -2.0891 / 2.5029 | fails | 1.7812 / 0.0026 | 0.3420 / 0.4326 | derate |
| iecrl_mux2_2.A1 | ss | 40 | 3 | -0.0931 / 1.1831 | fails | -1.2457 / 1.1831 | fails | 1.7788 / 0.0037 | 1.0642 / 0.1023 | derate |
| iecrl_mux2_2.A1 | ss | 60 | 2 | -0.3027 / 0.7429 | fails | -1.3721 / 0.7429 | fails | 1.7175 / 0.0054 | 0.0265 / 0.8546 | derate |
| iecrl_mux2_2.A1 | ss | 100 | 0 | -0.3379 / 0.3364 | fails | -10.8379 / 0.3896 | fails | 1.7170 / 0.0010 | 1.4864 / 0.0254 | other |
| iecrl_mux2_2.S | tt | 5 | 44 | 0.2345 / 10.9804 | meets | -0.7420 / 10.9804 | fails | 1.7846 / 0.0011 | 0.6508 / 0.1695 |  |
| iecrl_mux2_2.S | tt | 10 | 21 | 0.0986 / 5.4247 | meets | -0.8379 / 5.4247 | fails | 1.7422 / 0.0022 | 0.2215 / 0.5258 |  |
| iecrl_mux2_2.S | tt | 20 | 10 | -0.0302 / 2.6467 | fails | -0.9027 / 2.6467 | fails | 1.6409 / 0.0055 | 0.0751 / 0.9648 | uncertainty |
| iecrl_mux2_2.S | tt | 40 | 4 | 0.1684 / 1.2574 | meets | -0.6765 / 1.2574 | fails | 1.7550 / 0.0064 | 0.3905 / 0.3153 |  |
| iecrl_mux2_2.S | tt | 60 | 2 | 0.2261 / 0.7941 | meets | -0.6220 / 0.7941 | fails | 1.7698 / 0.0068 | 0.6742 / 0.1670 |  |
| iecrl_mux2_2.S | tt | 100 | 1 | -0.0257 / 0.4223 | fails | -0.8404 / 0.4223 | fails | 1.6112 / 0.0034 | 0.0660 / 0.9732 | uncertainty |
| iecrl_mux2_2.S | ss | 5 | 33 | -4.2766 / 10.4432 | fails | -5.6625 / 10.4432 | fails | 1.7973 / 0.0023 | 1.3794 / 0.0217 | derate |
| iecrl_mux2_2.S | ss | 10 | 16 | -2.4993 / 5.1653 | fails | -3.8180 / 5.1653 | fails | 1.6039 / 0.0049 | 0.0685 / 1.1870 | other |
| iecrl_mux2_2.S | ss | 20 | 7 | -0.9753 / 2.5262 | fails | -2.2465 / 2.5262 | fails | 1.7581 / 0.0056 | 0.2467 / 0.5525 | derate |
| iecrl_mux2_2.S | ss | 40 | 3 | -0.5629 / 1.2062 | fails | -1.7647 / 1.2062 | fails | 1.6513 / 0.0034 | 0.0621 / 1.0351 | derate |
| iecrl_mux2_2.S | ss | 60 | 1 | 0.0548 / 0.7657 | meets | -1.3001 / 0.7657 | fails | 1.7744 / 0.0070 | 0.9647 / 0.1183 |  |
| iecrl_mux2_2.S | ss | 100 | 0 | -3.5963 / -0.0167 | fails | -14.0963 / 0.4110 | fails | 1.6761 / 0.0043 | 0.6799 / 0.2554 | other |
| iecrl_mux2_2_hvt.A0 | tt | 5 | 40 | -3.9509 / 10.9753 | fails | -5.0560 / 10.9753 | fails | 1.6471 / 0.0003 | -0.0326 / 0.8035 | clock arc |
| iecrl_mux2_2_hvt.A0 | tt | 10 | 19 | -0.9030 / 5.4197 | fails | -1.9547 / 5.4197 | fails | 1.7924 / 0.0020 | 1.2502 / 0.0091 | clock arc |
| iecrl_mux2_2_hvt.A0 | tt | 20 | 9 | 0.2934 / 2.6416 | meets | -0.6734 / 2.6416 | fails | 1.7861 / 0.0021 | 1.2971 / 0.0056 |  |
| iecrl_mux2_2_hvt.A0 | tt | 40 | 4 | 0.2882 / 1.2524 | meets | -0.5903 / 1.2524 | fails | 1.7691 / 0.0040 | 0.7159 / 0.0742 |  |
| iecrl_mux2_2_hvt.A0 | tt | 60 | 2 | 0.2450 / 0.7890 | meets | -0.6133 / 0.7890 | fails | 1.7711 / 0.0030 | 1.2544 / 0.0083 |  |
| iecrl_mux2_2_hvt.A0 | tt | 100 | 1 | 0.1352 / 0.4174 | meets | -0.6366 / 0.4174 | fails | 1.7192 / 0.0052 | 0.2841 / 0.2562 |  |
| iecrl_mux2_2_hvt.A0 | ss | 5 | 30 | -8.0440 / 10.4394 | fails | -9.6207 / 10.4394 | fails | 1.7885 / 0.0032 | 0.4747 / 0.1872 | clock arc |
| iecrl_mux2_2_hvt.A0 | ss | 10 | 15 | -3.1291 / 5.1614 | fails | -4.5667 / 5.1614 | fails | 1.7733 / 0.0034 | 0.2549 / 0.3134 | clock arc |
| iecrl_mux2_2_hvt.A0 | ss | 20 | 7 | -0.8072 / 2.5222 | fails | -2.1290 / 2.5222 | fails | 1.7746 / 0.0039 | 0.4704 / 0.1964 | derate |
| iecrl_mux2_2_hvt.A0 | ss | 40 | 3 | -0.2308 / 1.2021 | fails | -1.4323 / 1.2021 | fails | 1.7594 / 0.0041 | 0.3608 / 0.2568 | derate |
| iecrl_mux2_2_hvt.A0 | ss | 60 | 2 | -0.3525 / 0.7616 | fails | -1.4404 / 0.7616 | fails | 1.6192 / 0.0054 | -0.0180 / 0.8856 | derate |
| iecrl_mux2_2_hvt.A0 | ss | 100 | 0 | -0.5584 / 0.3112 | fails | -11.0584 / 0.4070 | fails | 1.7145 / 0.0014 | 1.4453 / 0.0114 | other |
| iecrl_mux2_2_hvt.A1 | tt | 5 | 40 | -3.5270 / 10.9756 | fails | -4.6233 / 10.9756 | fails | 1.7964 / 0.0013 | 1.3517 / 0.0025 | clock arc |
| iecrl_mux2_2_hvt.A1 | tt | 10 | 20 | -1.2776 / 5.4200 | fails | -2.2963 / 5.4200 | fails | 1.7161 / 0.0051 | 0.0611 / 0.5726 | clock arc |
| iecrl_mux2_2_hvt.A1 | tt | 20 | 9 | 0.3199 / 2.6419 | meets | -0.6387 / 2.6419 | fails | 1.7904 / 0.0007 | 1.5722 / 0.0035 |  |
| iecrl_mux2_2_hvt.A1 | tt | 40 | 4 | 0.3043 / 1.2526 | meets | -0.5655 / 1.2526 | fails | 1.7755 / 0.0032 | 0.9182 / 0.0362 |  |
| iecrl_mux2_2_hvt.A1 | tt | 60 | 2 | 0.2461 / 0.7893 | meets | -0.6068 / 0.7893 | fails | 1.7737 / 0.0024 | 1.3622 / 0.0073 |  |
| iecrl_mux2_2_hvt.A1 | tt | 100 | 1 | 0.1389 / 0.4176 | meets | -0.6377 / 0.4176 | fails | 1.7286 / 0.0050 | 0.2887 / 0.2565 |  |
| iecrl_mux2_2_hvt.A1 | ss | 5 | 31 | -8.4064 / 10.4395 | fails | -9.9462 / 10.4395 | fails | 1.6851 / 0.0026 | -0.0287 / 0.8858 | clock arc |
| iecrl_mux2_2_hvt.A1 | ss | 10 | 15 | -2.8823 / 5.1615 | fails | -4.3069 / 5.1615 | fails | 1.7907 / 0.0020 | 0.9616 / 0.0469 | clock arc |
| iecrl_mux2_2_hvt.A1 | ss | 20 | 7 | -0.6945 / 2.5223 | fails | -2.0038 / 2.5223 | fails | 1.7830 / 0.0031 | 0.8286 / 0.0769 | derate |
| iecrl_mux2_2_hvt.A1 | ss | 40 | 3 | -0.1968 / 1.2022 | fails | -1.3921 / 1.2022 | fails | 1.7673 / 0.0037 | 0.4474 / 0.2229 | derate |
| iecrl_mux2_2_hvt.A1 | ss | 60 | 2 | -0.3446 / 0.7616 | fails | -1.4345 / 0.7616 | fails | 1.6516 / 0.0054 | -0.0091 / 0.8681 | derate |
| iecrl_mux2_2_hvt.A1 | ss | 100 | 0 | -0.3497 / 0.3351 | fails | -10.8497 / 0.4071 | fails | 1.7182 / 0.0009 | 1.4480 / 0.0122 | other |
| iecrl_mux2_2_hvt.S | tt | 5 | 36 | -3.1954 / 10.9970 | fails | -4.3878 / 10.9970 | fails | 1.7624 / 0.0012 | 0.3603 / 0.2673 | clock arc |
| iecrl_mux2_2_hvt.S | tt | 10 | 17 | -0.4306 / 5.4413 | fails | -1.5605 / 5.4413 | fails | 1.7964 / 0.0021 | 1.4469 / 0.0053 | clock arc |
| iecrl_mux2_2_hvt.S | tt | 20 | 8 | 0.3587 / 2.6632 | meets | -0.6828 / 2.6632 | fails | 1.7930 / 0.0031 | 0.8663 / 0.0432 |  |
| iecrl_mux2_2_hvt.S | tt | 40 | 3 | 0.3305 / 1.2738 | meets | -0.6615 / 1.2738 | fails | 1.7870 / 0.0033 | 1.4176 / 0.0026 |  |
| iecrl_mux2_2_hvt.S | tt | 60 | 2 | 0.1593 / 0.8102 | meets | -0.7410 / 0.8102 | fails | 1.7128 / 0.0057 | 0.2086 / 0.3207 |  |
| iecrl_mux2_2_hvt.S | tt | 100 | 0 | 0.7876 / 0.4945 | meets | -9.2124 / 0.4375 | fails | 1.7247 / 0.0014 | 1.5262 / 0.0030 |  |
| iecrl_mux2_2_hvt.S | ss | 5 | 27 | -6.9395 / 10.4667 | fails | -8.6249 / 10.4667 | fails | 1.7974 / 0.0030 | 1.3937 / 0.0056 | clock arc |
| iecrl_mux2_2_hvt.S | ss | 10 | 13 | -2.2762 / 5.1887 | fails | -3.8426 / 5.1887 | fails | 1.7955 / 0.0029 | 1.1366 / 0.0234 | derate |
| iecrl_mux2_2_hvt.S | ss | 20 | 6 | -0.7700 / 2.5493 | fails | -2.2181 / 2.5493 | fails | 1.7741 / 0.0042 | 0.4957 / 0.1962 | derate |
| iecrl_mux2_2_hvt.S | ss | 40 | 2 | -0.0127 / 1.2290 | fails | -1.4113 / 1.2290 | fails | 1.7830 / 0.0043 | 1.3157 / 0.0104 | derate |
| iecrl_mux2_2_hvt.S | ss | 60 | 1 | 0.0570 / 0.7880 | meets | -1.2946 / 0.7880 | fails | 1.7647 / 0.0080 | 0.7387 / 0.1023 |  |
| iecrl_mux2_2_hvt.S | ss | 100 | 0 | -3.6265 / -0.0199 | fails | -14.1265 / 0.4307 | fails | 1.6766 / 0.0041 | 0.7020 / 0.1217 | other |
| iecrl_mux2_2_ll.A0 | tt | 5 | 42 | -1.7194 / 10.9786 | fails | -2.7698 / 10.9786 | fails | 1.7518 / 0.0038 | 0.1657 / 0.4111 | clock arc |
| iecrl_mux2_2_ll.A0 | tt | 10 | 20 | 0.0082 / 5.4230 | meets | -0.9968 / 5.4230 | fails | 1.7852 / 0.0024 | 0.7767 / 0.0763 |  |
| iecrl_mux2_2_ll.A0 | tt | 20 | 10 | -0.0086 / 2.6449 | fails | -0.9191 / 2.6449 | fails | 1.6229 / 0.0035 | -0.0341 / 0.8286 | uncertainty |
| iecrl_mux2_2_ll.A0 | tt | 40 | 4 | 0.2979 / 1.2555 | meets | -0.5664 / 1.2555 | fails | 1.7736 / 0.0035 | 0.9723 / 0.0359 |  |
| iecrl_mux2_2_ll.A0 | tt | 60 | 2 | 0.2382 / 0.7921 | meets | -0.6086 / 0.7921 | fails | 1.7712 / 0.0029 | 1.3630 / 0.0082 |  |
| iecrl_mux2_2_ll.A0 | tt | 100 | 1 | 0.1321 / 0.4202 | meets | -0.6333 / 0.4202 | fails | 1.7211 / 0.0054 | 0.3122 / 0.2646 |  |
| iecrl_mux2_2_ll.A0 | ss | 5 | 33 | -4.7581 / 10.4388 | fails | -6.1995 / 10.4388 | fails | 1.7358 / 0.0023 | 0.0505 / 0.6288 | derate |
| iecrl_mux2_2_ll.A0 | ss | 10 | 16 | -2.0908 / 5.1608 | fails | -3.4362 / 5.1608 | fails | 1.7797 / 0.0037 | 0.4316 / 0.2626 | derate |
| iecrl_mux2_2_ll.A0 | ss | 20 | 7 | -0.5722 / 2.5216 | fails | -1.8494 / 2.5216 | fails | 1.7867 / 0.0020 | 1.4459 / 0.0102 | derate |
| iecrl_mux2_2_ll.A0 | ss | 40 | 3 | -0.1414 / 1.2016 | fails | -1.3134 / 1.2016 | fails | 1.7674 / 0.0049 | 0.6542 / 0.1763 | derate |
| iecrl_mux2_2_ll.A0 | ss | 60 | 2 | -0.3148 / 0.7610 | fails | -1.3843 / 0.7610 | fails | 1.6583 / 0.0057 | -0.0055 / 0.8242 | derate |
| iecrl_mux2_2_ll.A0 | ss | 100 | 0 | -0.5500 / 0.3121 | fails | -11.0500 / 0.4066 | fails | 1.7140 / 0.0014 | 1.4738 / 0.0147 | other |
| iecrl_mux2_2_ll.A1 | tt | 5 | 42 | -1.3718 / 10.9789 | fails | -2.4157 / 10.9789 | fails | 1.7965 / 0.0012 | 1.4138 / 0.0038 | clock arc |
| iecrl_mux2_2_ll.A1 | tt | 10 | 20 | 0.1790 / 5.4233 | meets | -0.8195 / 5.4233 | fails | 1.7942 / 0.0016 | 1.3648 / 0.0038 |  |
| iecrl_mux2_2_ll.A1 | tt | 20 | 10 | 0.0882 / 2.6452 | meets | -0.8143 / 2.6452 | fails | 1.7262 / 0.0025 | 0.0810 / 0.4423 |  |
| iecrl_mux2_2_ll.A1 | tt | 40 | 4 | 0.2944 / 1.2558 | meets | -0.5620 / 1.2558 | fails | 1.7780 / 0.0024 | 1.1761 / 0.0181 |  |
| iecrl_mux2_2_ll.A1 | tt | 60 | 2 | 0.2405 / 0.7924 | meets | -0.6022 / 0.7924 | fails | 1.7735 / 0.0023 | 1.4493 / 0.0076 |  |
| iecrl_mux2_2_ll.A1 | tt | 100 | 1 | 0.1363 / 0.4205 | meets | -0.6349 / 0.4205 | fails | 1.7295 / 0.0052 | 0.3133 / 0.2668 |  |
| iecrl_mux2_2_ll.A1 | ss | 5 | 34 | -4.9680 / 10.4389 | fails | -6.3744 / 10.4389 | fails | 1.6032 / 0.0012 | -0.0355 / 1.0975 | derate |
| iecrl_mux2_2_ll.A1 | ss | 10 | 16 | -1.8660 / 5.1609 | fails | -3.1998 / 5.1609 | fails | 1.7914 / 0.0016 | 1.1872 / 0.0328 | derate |
| iecrl_mux2_2_ll.A1 | ss | 20 | 8 | -1.2015 / 2.5217 | fails | -2.4105 / 2.5217 | fails | 1.6266 / 0.0055 | -0.0323 / 0.9930 | derate |
| iecrl_mux2_2_ll.A1 | ss | 40 | 3 | -0.1215 / 1.2016 | fails | -1.2919 / 1.2016 | fails | 1.7720 / 0.0042 | 0.7297 / 0.1517 | derate |
| iecrl_mux2_2_ll.A1 | ss | 60 | 2 | -0.3141 / 0.7611 | fails | -1.3890 / 0.7611 | fails | 1.6797 / 0.0058 | 0.0032 / 0.8224 | derate |
| iecrl_mux2_2_ll.A1 | ss | 100 | 0 | -0.3439 / 0.3357 | fails | -10.8439 / 0.4067 | fails | 1.7179 / 0.0009 | 1.4709 / 0.0162 | other |
| iecrl_mux2_2_ll.S | tt | 5 | 37 | -0.8730 / 11.0007 | fails | -2.0287 / 11.0007 | fails | 1.7978 / 0.0024 | 0.9184 / 0.0393 | clock arc |
| iecrl_mux2_2_ll.S | tt | 10 | 18 | 0.3168 / 5.4449 | meets | -0.7634 / 5.4449 | fails | 1.7908 / 0.0028 | 0.7769 / 0.0654 |  |
| iecrl_mux2_2_ll.S | tt | 20 | 8 | 0.4096 / 2.6667 | meets | -0.6117 / 2.6667 | fails | 1.7937 / 0.0027 | 1.4217 / 0.0060 |  |
| iecrl_mux2_2_ll.S | tt | 40 | 3 | 0.3181 / 1.2772 | meets | -0.6594 / 1.2772 | fails | 1.7859 / 0.0029 | 1.5293 / 0.0019 |  |
| iecrl_mux2_2_ll.S | tt | 60 | 2 | 0.1787 / 0.8135 | meets | -0.7122 / 0.8135 | fails | 1.7229 / 0.0061 | 0.2649 / 0.3001 |  |
| iecrl_mux2_2_ll.S | tt | 100 | 0 | 0.7880 / 0.4944 | meets | -9.2120 / 0.4405 | fails | 1.7242 / 0.0014 | 1.5428 / 0.0035 |  |
| iecrl_mux2_2_ll.S | ss | 5 | 30 | -4.5770 / 10.4657 | fails | -6.1112 / 10.4657 | fails | 1.7712 / 0.0009 | 0.3276 / 0.3774 | derate |
| iecrl_mux2_2_ll.S | ss | 10 | 14 | -1.8832 / 5.1877 | fails | -3.3459 / 5.1877 | fails | 1.7955 / 0.0028 | 0.9627 / 0.0711 | derate |
| iecrl_mux2_2_ll.S | ss | 20 | 6 | -0.5508 / 2.5483 | fails | -1.9517 / 2.5483 | fails | 1.7915 / 0.0035 | 1.3054 / 0.0172 | derate |
| iecrl_mux2_2_ll.S | ss | 40 | 2 | -0.0263 / 1.2280 | fails | -1.3969 / 1.2280 | fails | 1.7816 / 0.0040 | 1.4791 / 0.0077 | derate |
| iecrl_mux2_2_ll.S | ss | 60 | 1 | 0.0500 / 0.7870 | meets | -1.2917 / 0.7870 | fails | 1.7670 / 0.0077 | 0.8367 / 0.1065 |  |
| iecrl_mux2_2_ll.S | ss | 100 | 0 | -3.6125 / -0.0184 | fails | -14.1125 / 0.4302 | fails | 1.6767 / 0.0041 | 0.7234 / 0.1555 | other |
| iecrl_mux2_4.A0 | tt | 5 | 62 | 0.2676 / 10.9281 | meets | -0.4375 / 10.9281 | fails | 1.7947 / 0.0023 | 1.1511 / 0.0562 |  |
| iecrl_mux2_4.A0 | tt | 10 | 31 | 0.0633 / 5.3725 | meets | -0.5877 / 5.3725 | fails | 1.7858 / 0.0040 | 0.2108 / 0.4344 |  |
| iecrl_mux2_4.A0 | tt | 20 | 14 | 0.1780 / 2.5947 | meets | -0.4451 / 2.5947 | fails | 1.7928 / 0.0023 | 1.5311 / 0.0032 |  |
| iecrl_mux2_4.A0 | tt | 40 | 6 | 0.1241 / 1.2057 | meets | -0.4655 / 1.2057 | fails | 1.7849 / 0.0037 | 1.2067 / 0.0434 |  |
| iecrl_mux2_4.A0 | tt | 60 | 4 | -0.0939 / 0.7426 | fails | -0.6447 / 0.7426 | fails | 1.6704 / 0.0046 | -0.0422 / 0.9356 | uncertainty |
| iecrl_mux2_4.A0 | tt | 100 | 1 | 0.0549 / 0.3720 | meets | -0.5617 / 0.3720 | fails | 1.7737 / 0.0037 | 1.4932 / 0.0141 |  |
| iecrl_mux2_4.A0 | ss | 5 | 48 | -4.9291 / 10.3834 | fails | -5.9172 / 10.3834 | fails | 1.7004 / 0.0022 | -0.0536 / 1.0797 | derate |
| iecrl_mux2_4.A0 | ss | 10 | 22 | -2.0008 / 5.1056 | fails | -2.9659 / 5.1056 | fails | 1.7931 / 0.0030 | 1.4518 / 0.0289 | derate |
| iecrl_mux2_4.A0 | ss | 20 | 10 | -0.9196 / 2.4666 | fails | -1.8442 / 2.4666 | fails | 1.7888 / 0.0049 | 0.7527 / 0.2264 | derate |
| iecrl_mux2_4.A0 | ss | 40 | 4 | -0.2771 / 1.1470 | fails | -1.1671 / 1.1470 | fails | 1.7827 / 0.0058 | 0.8847 / 0.1728 | derate |
| iecrl_mux2_4.A0 | ss | 60 | 2 | -0.1031 / 0.7070 | fails | -0.9947 / 0.7070 | fails | 1.7772 / 0.0063 | 1.0057 / 0.1308 | derate |
| iecrl_mux2_4.A0 | ss | 100 | 1 | -2.1230 / 0.3548 | fails | -2.9826 / 0.3548 | fails | 1.7290 / 0.0067 | 0.0213 / 0.8746 | other |
| iecrl_mux2_4.A1 | tt | 5 | 62 | 0.0952 / 10.9280 | meets | -0.6123 / 10.9280 | fails | 1.7807 / 0.0064 | 0.1425 / 0.4955 |  |
| iecrl_mux2_4.A1 | tt | 10 | 31 | -0.0048 / 5.3724 | fails | -0.6575 / 5.3724 | fails | 1.7762 / 0.0037 | 0.0875 / 0.7395 | uncertainty |
| iecrl_mux2_4.A1 | tt | 20 | 14 | 0.1786 / 2.5946 | meets | -0.4476 / 2.5946 | fails | 1.7910 / 0.0030 | 1.2130 / 0.0425 |  |
| iecrl_mux2_4.A1 | tt | 40 | 6 | 0.1274 / 1.2056 | meets | -0.4653 / 1.2056 | fails | 1.7839 / 0.0044 | 1.0060 / 0.0820 |  |
| iecrl_mux2_4.A1 | tt | 60 | 4 | -0.1118 / 0.7425 | fails | -0.6658 / 0.7425 | fails | 1.6257 / 0.0082 | -0.0421 / 1.0467 | uncertainty |
| iecrl_mux2_4.A1 | tt | 100 | 1 | 0.0600 / 0.3719 | meets | -0.5648 / 0.3719 | fails | 1.7733 / 0.0050 | 1.4275 / 0.0224 |  |
| iecrl_mux2_4.A1 | ss | 5 | 47 | -4.6326 / 10.3833 | fails | -5.6344 / 10.3833 | fails | 1.7895 / 0.0100 | 0.7518 / 0.2176 | derate |
| iecrl_mux2_4.A1 | ss | 10 | 22 | -2.1735 / 5.1054 | fails | -3.1461 / 5.1054 | fails | 1.7954 / 0.0045 | 0.5958 / 0.2944 | derate |
| iecrl_mux2_4.A1 | ss | 20 | 10 | -0.9658 / 2.4664 | fails | -1.8938 / 2.4664 | fails | 1.7880 / 0.0046 | 0.5046 / 0.3439 | derate |
| iecrl_mux2_4.A1 | ss | 40 | 4 | -0.2848 / 1.1468 | fails | -1.1786 / 1.1468 | fails | 1.7825 / 0.0057 | 0.7387 / 0.2306 | derate |
| iecrl_mux2_4.A1 | ss | 60 | 2 | -0.0950 / 0.7069 | fails | -0.9925 / 0.7069 | fails | 1.7771 / 0.0065 | 0.8853 / 0.1707 | derate |
| iecrl_mux2_4.A1 | ss | 100 | 1 | -2.1461 / 0.3546 | fails | -3.0156 / 0.3546 | fails | 1.7168 / 0.0097 | 0.0164 / 0.9495 | other |
| iecrl_mux2_4.S | tt | 5 | 63 | 0.0563 / 10.9377 | meets | -0.6266 / 10.9377 | fails | 1.7989 / 0.0032 | 0.7581 / 0.1569 |  |
| iecrl_mux2_4.S | tt | 10 | 31 | -0.0158 / 5.3821 | fails | -0.6515 / 5.3821 | fails | 1.7901 / 0.0004 | 0.4260 / 0.3188 | uncertainty |
| iecrl_mux2_4.S | tt | 20 | 14 | 0.0896 / 2.6042 | meets | -0.5183 / 2.6042 | fails | 1.7953 / 0.0044 | 1.1625 / 0.0495 |  |
| iecrl_mux2_4.S | tt | 40 | 6 | 0.0535 / 1.2152 | meets | -0.5240 / 1.2152 | fails | 1.7908 / 0.0037 | 0.5782 / 0.2312 |  |
| iecrl_mux2_4.S | tt | 60 | 3 | 0.0645 / 0.7521 | meets | -0.5232 / 0.7521 | fails | 1.7891 / 0.0050 | 1.2366 / 0.0357 |  |
| iecrl_mux2_4.S | tt | 100 | 1 | 0.0447 / 0.3814 | meets | -0.6167 / 0.3814 | fails | 1.7850 / 0.0062 | 0.7912 / 0.1481 |  |
| iecrl_mux2_4.S | ss | 5 | 49 | -4.7120 / 10.3942 | fails | -5.6539 / 10.3942 | fails | 1.7984 / 0.0039 | 1.2472 / 0.0614 | derate |
| iecrl_mux2_4.S | ss | 10 | 23 | -2.3254 / 5.1164 | fails | -3.2348 / 5.1164 | fails | 1.7971 / 0.0025 | 0.6163 / 0.2902 | derate |
| iecrl_mux2_4.S | ss | 20 | 10 | -0.9598 / 2.4774 | fails | -1.8407 / 2.4774 | fails | 1.7941 / 0.0042 | 1.3145 / 0.0453 | derate |
| iecrl_mux2_4.S | ss | 40 | 4 | -0.3852 / 1.1577 | fails | -1.2413 / 1.1577 | fails | 1.7905 / 0.0038 | 0.6788 / 0.2587 | derate |
| iecrl_mux2_4.S | ss | 60 | 2 | -0.1982 / 0.7177 | fails | -1.0796 / 0.7177 | fails | 1.7855 / 0.0056 | 0.5415 / 0.3317 | derate |
| iecrl_mux2_4.S | ss | 100 | 0 | -3.6292 / -0.0202 | fails | -14.1292 / 0.3654 | fails | 1.7024 / 0.0042 | 1.4710 / 0.0269 | other |
| iecrl_mux2_4_hvt.A0 | tt | 5 | 54 | -3.5872 / 10.9375 | fails | -4.3984 / 10.9375 | fails | 1.7930 / 0.0035 | 0.4123 / 0.2007 | clock arc |
| iecrl_mux2_4_hvt.A0 | tt | 10 | 26 | -0.8490 / 5.3818 | fails | -1.6157 / 5.3818 | fails | 1.7962 / 0.0026 | 1.5014 / 0.0050 | clock arc |
| iecrl_mux2_4_hvt.A0 | tt | 20 | 13 | -0.0705 / 2.6040 | fails | -0.7671 / 2.6040 | fails | 1.6776 / 0.0044 | -0.0617 / 0.8109 | uncertainty |
| iecrl_mux2_4_hvt.A0 | tt | 40 | 6 | -0.0448 / 1.2149 | fails | -0.6750 / 1.2149 | fails | 1.7060 / 0.0034 | -0.0409 / 0.6158 | uncertainty |
| iecrl_mux2_4_hvt.A0 | tt | 60 | 3 | 0.1159 / 0.7517 | meets | -0.5065 / 0.7517 | fails | 1.7801 / 0.0032 | 1.4041 / 0.0094 |  |
| iecrl_mux2_4_hvt.A0 | tt | 100 | 1 | 0.0545 / 0.3810 | meets | -0.5626 / 0.3810 | fails | 1.7703 / 0.0043 | 1.3208 / 0.0114 |  |
| iecrl_mux2_4_hvt.A0 | ss | 5 | 41 | -7.2243 / 10.3954 | fails | -8.3698 / 10.3954 | fails | 1.7953 / 0.0035 | 0.9252 / 0.0836 | clock arc |
| iecrl_mux2_4_hvt.A0 | ss | 10 | 20 | -2.6579 / 5.1175 | fails | -3.7268 / 5.1175 | fails | 1.7916 / 0.0034 | 0.5666 / 0.1920 | clock arc |
| iecrl_mux2_4_hvt.A0 | ss | 20 | 9 | -0.7733 / 2.4785 | fails | -1.7723 / 2.4785 | fails | 1.7917 / 0.0019 | 1.5526 / 0.0051 | derate |
| iecrl_mux2_4_hvt.A0 | ss | 40 | 4 | -0.3159 / 1.1588 | fails | -1.2187 / 1.1588 | fails | 1.7793 / 0.0047 | 0.4865 / 0.2251 | derate |
| iecrl_mux2_4_hvt.A0 | ss | 60 | 2 | -0.1249 / 0.7187 | fails | -1.0028 / 0.7187 | fails | 1.7753 / 0.0061 | 0.9602 / 0.0661 | derate |
| iecrl_mux2_4_hvt.A0 | ss | 100 | 1 | -2.1109 / 0.3661 | fails | -2.9302 / 0.3661 | fails | 1.7251 / 0.0058 | 0.0248 / 0.6460 | other |
| iecrl_mux2_4_hvt.A1 | tt | 5 | 53 | -3.5308 / 10.9374 | fails | -4.3553 / 10.9374 | fails | 1.7935 / 0.0029 | 0.8174 / 0.0581 | clock arc |
| iecrl_mux2_4_hvt.A1 | tt | 10 | 26 | -1.2006 / 5.3817 | fails | -1.9799 / 5.3817 | fails | 1.6620 / 0.0024 | -0.0550 / 0.8352 | clock arc |
| iecrl_mux2_4_hvt.A1 | tt | 20 | 12 | 0.2506 / 2.6038 | meets | -0.4706 / 2.6038 | fails | 1.7927 / 0.0010 | 1.4978 / 0.0058 |  |
| iecrl_mux2_4_hvt.A1 | tt | 40 | 6 | -0.0715 / 1.2148 | fails | -0.7051 / 1.2148 | fails | 1.6633 / 0.0042 | -0.0507 / 0.7758 | uncertainty |
| iecrl_mux2_4_hvt.A1 | tt | 60 | 3 | 0.1225 / 0.7516 | meets | -0.5040 / 0.7516 | fails | 1.7792 / 0.0044 | 1.3027 / 0.0175 |  |
| iecrl_mux2_4_hvt.A1 | tt | 100 | 1 | 0.0610 / 0.3809 | meets | -0.5672 / 0.3809 | fails | 1.7698 / 0.0057 | 1.2388 / 0.0202 |  |
| iecrl_mux2_4_hvt.A1 | ss | 5 | 40 | -7.1212 / 10.3952 | fails | -8.2912 / 10.3952 | fails | 1.7959 / 0.0027 | 1.4033 / 0.0085 | clock arc |
| iecrl_mux2_4_hvt.A1 | ss | 10 | 20 | -2.8172 / 5.1174 | fails | -3.8918 / 5.1174 | fails | 1.7936 / 0.0068 | 0.1724 / 0.4066 | clock arc |
| iecrl_mux2_4_hvt.A1 | ss | 20 | 9 | -0.7728 / 2.4783 | fails | -1.7771 / 2.4783 | fails | 1.7913 / 0.0016 | 1.5778 / 0.0059 | derate |
| iecrl_mux2_4_hvt.A1 | ss | 40 | 4 | -0.3452 / 1.1586 | fails | -1.2534 / 1.1586 | fails | 1.7775 / 0.0052 | 0.3693 / 0.2789 | derate |
| iecrl_mux2_4_hvt.A1 | ss | 60 | 2 | -0.1127 / 0.7185 | fails | -1.0004 / 0.7185 | fails | 1.7747 / 0.0070 | 0.8400 / 0.0959 | derate |
| iecrl_mux2_4_hvt.A1 | ss | 100 | 1 | -2.1375 / 0.3660 | fails | -2.9715 / 0.3660 | fails | 1.7131 / 0.0074 | 0.0145 / 0.7760 | other |
| iecrl_mux2_4_hvt.S | tt | 5 | 53 | -3.2533 / 10.9484 | fails | -4.0636 / 10.9484 | fails | 1.7983 / 0.0030 | 0.5998 / 0.1309 | clock arc |
| iecrl_mux2_4_hvt.S | tt | 10 | 25 | -0.6419 / 5.3928 | fails | -1.4164 / 5.3928 | fails | 1.7973 / 0.0022 | 1.5883 / 0.0010 | clock arc |
| iecrl_mux2_4_hvt.S | tt | 20 | 12 | 0.1728 / 2.6149 | meets | -0.5310 / 2.6149 | fails | 1.7944 / 0.0041 | 1.1531 / 0.0192 |  |
| iecrl_mux2_4_hvt.S | tt | 40 | 5 | 0.1142 / 1.2258 | meets | -0.5399 / 1.2258 | fails | 1.7920 / 0.0042 | 1.3492 / 0.0065 |  |
| iecrl_mux2_4_hvt.S | tt | 60 | 3 | 0.0782 / 0.7626 | meets | -0.5411 / 0.7626 | fails | 1.7887 / 0.0062 | 0.8666 / 0.0605 |  |
| iecrl_mux2_4_hvt.S | tt | 100 | 1 | 0.0423 / 0.3918 | meets | -0.6125 / 0.3918 | fails | 1.7730 / 0.0064 | 0.6379 / 0.1201 |  |
| iecrl_mux2_4_hvt.S | ss | 5 | 41 | -7.0521 / 10.4079 | fails | -8.1777 / 10.4079 | fails | 1.7982 / 0.0038 | 0.6367 / 0.1290 | clock arc |
| iecrl_mux2_4_hvt.S | ss | 10 | 20 | -2.5158 / 5.1300 | fails | -3.5579 / 5.1300 | fails | 1.7965 / 0.0019 | 0.5990 / 0.1697 | clock arc |
| iecrl_mux2_4_hvt.S | ss | 20 | 9 | -0.8827 / 2.4909 | fails | -1.8526 / 2.4909 | fails | 1.7932 / 0.0043 | 1.3267 / 0.0120 | derate |
| iecrl_mux2_4_hvt.S | ss | 40 | 4 | -0.5007 / 1.1711 | fails | -1.3844 / 1.1711 | fails | 1.7590 / 0.0051 | 0.2056 / 0.4041 | derate |
| iecrl_mux2_4_hvt.S | ss | 60 | 2 | -0.1991 / 0.7310 | fails | -1.0791 / 0.7310 | fails | 1.7738 / 0.0058 | 0.4185 / 0.2627 | derate |
| iecrl_mux2_4_hvt.S | ss | 100 | 0 | -3.6761 / -0.0253 | fails | -14.1761 / 0.3782 | fails | 1.7057 / 0.0039 | 1.5052 / 0.0095 | other |
| iecrl_mux2_4_ll.A0 | tt | 5 | 56 | -1.5398 / 10.9399 | fails | -2.3235 / 10.9399 | fails | 1.7598 / 0.0037 | 0.0119 / 0.5152 | clock arc |
| iecrl_mux2_4_ll.A0 | tt | 10 | 27 | -0.0913 / 5.3843 | fails | -0.8407 / 5.3843 | fails | 1.7390 / 0.0008 | -0.0394 / 0.6496 | uncertainty |
| iecrl_mux2_4_ll.A0 | tt | 20 | 13 | 0.0620 / 2.6064 | meets | -0.6250 / 2.6064 | fails | 1.7743 / 0.0026 | 0.1985 / 0.3161 |  |
| iecrl_mux2_4_ll.A0 | tt | 40 | 6 | -0.0117 / 1.2172 | fails | -0.6365 / 1.2172 | fails | 1.7342 / 0.0039 | 0.0020 / 0.5253 | uncertainty |
| iecrl_mux2_4_ll.A0 | tt | 60 | 3 | 0.1126 / 0.7541 | meets | -0.5060 / 0.7541 | fails | 1.7798 / 0.0030 | 1.4559 / 0.0110 |  |
| iecrl_mux2_4_ll.A0 | tt | 100 | 1 | 0.0544 / 0.3832 | meets | -0.5623 / 0.3832 | fails | 1.7692 / 0.0045 | 1.3307 / 0.0146 |  |
| iecrl_mux2_4_ll.A0 | ss | 5 | 43 | -4.6688 / 10.3961 | fails | -5.7656 / 10.3961 | fails | 1.7937 / 0.0081 | 0.2577 / 0.3708 | derate |
| iecrl_mux2_4_ll.A0 | ss | 10 | 21 | -2.1798 / 5.1183 | fails | -3.1997 / 5.1183 | fails | 1.7932 / 0.0025 | 0.5560 / 0.2288 | derate |
| iecrl_mux2_4_ll.A0 | ss | 20 | 10 | -1.1208 / 2.4792 | fails | -2.0653 / 2.4792 | fails | 1.7663 / 0.0029 | 0.0351 / 0.5751 | derate |
| iecrl_mux2_4_ll.A0 | ss | 40 | 4 | -0.2876 / 1.1595 | fails | -1.1801 / 1.1595 | fails | 1.7799 / 0.0055 | 0.7000 / 0.1730 | derate |
| iecrl_mux2_4_ll.A0 | ss | 60 | 2 | -0.1250 / 0.7194 | fails | -1.0002 / 0.7194 | fails | 1.7748 / 0.0060 | 1.0366 / 0.0720 | derate |
| iecrl_mux2_4_ll.A0 | ss | 100 | 1 | -2.1020 / 0.3669 | fails | -2.9241 / 0.3669 | fails | 1.7238 / 0.0066 | 0.0301 / 0.7043 | other |
| iecrl_mux2_4_ll.A1 | tt | 5 | 54 | -1.2907 / 10.9398 | fails | -2.0981 / 10.9398 | fails | 1.7966 / 0.0032 | 1.2974 / 0.0258 | clock arc |
| iecrl_mux2_4_ll.A1 | tt | 10 | 26 | 0.2098 / 5.3842 | meets | -0.5559 / 5.3842 | fails | 1.7949 / 0.0024 | 1.3406 / 0.0112 |  |
| iecrl_mux2_4_ll.A1 | tt | 20 | 13 | 0.0172 / 2.6062 | meets | -0.6725 / 2.6062 | fails | 1.7533 / 0.0029 | 0.0301 / 0.4913 |  |
| iecrl_mux2_4_ll.A1 | tt | 40 | 6 | -0.0391 / 1.2171 | fails | -0.6674 / 1.2171 | fails | 1.7060 / 0.0040 | -0.0343 / 0.6492 | uncertainty |
| iecrl_mux2_4_ll.A1 | tt | 60 | 3 | 0.1195 / 0.7539 | meets | -0.5032 / 0.7539 | fails | 1.7789 / 0.0043 | 1.3645 / 0.0189 |  |
| iecrl_mux2_4_ll.A1 | tt | 100 | 1 | 0.0610 / 0.3831 | meets | -0.5668 / 0.3831 | fails | 1.7687 / 0.0059 | 1.2488 / 0.0247 |  |
| iecrl_mux2_4_ll.A1 | ss | 5 | 43 | -4.7226 / 10.3960 | fails | -5.8195 / 10.3960 | fails | 1.7877 / 0.0074 | 0.1347 / 0.4615 | derate |
| iecrl_mux2_4_ll.A1 | ss | 10 | 21 | -2.2789 / 5.1181 | fails | -3.3026 / 5.1181 | fails | 1.7877 / 0.0069 | 0.1152 / 0.4850 | derate |
| iecrl_mux2_4_ll.A1 | ss | 20 | 10 | -1.1816 / 2.4790 | fails | -2.1309 / 2.4790 | fails | 1.7370 / 0.0032 | -0.0262 / 0.7236 | derate |
| iecrl_mux2_4_ll.A1 | ss | 40 | 4 | -0.3024 / 1.1593 | fails | -1.2002 / 1.1593 | fails | 1.7787 / 0.0061 | 0.5530 / 0.2307 | derate |
| iecrl_mux2_4_ll.A1 | ss | 60 | 2 | -0.1120 / 0.7192 | fails | -0.9951 / 0.7192 | fails | 1.7742 / 0.0070 | 0.9079 / 0.1020 | derate |
| iecrl_mux2_4_ll.A1 | ss | 100 | 1 | -2.1264 / 0.3667 | fails | -2.9605 / 0.3667 | fails | 1.7116 / 0.0086 | 0.0216 / 0.8208 | other |
| iecrl_mux2_4_ll.S | tt | 5 | 54 | -1.1735 / 10.9510 | fails | -1.9701 / 10.9510 | fails | 1.7814 / 0.0025 | 0.3881 / 0.2244 | clock arc |
| iecrl_mux2_4_ll.S | tt | 10 | 26 | 0.2099 / 5.3954 | meets | -0.5370 / 5.3954 | fails | 1.7973 / 0.0034 | 1.4601 / 0.0040 |  |
| iecrl_mux2_4_ll.S | tt | 20 | 13 | -0.1314 / 2.6174 | fails | -0.8064 / 2.6174 | fails | 1.6221 / 0.0043 | 0.0437 / 0.9555 | uncertainty |
| iecrl_mux2_4_ll.S | tt | 40 | 5 | 0.1061 / 1.2283 | meets | -0.5425 / 1.2283 | fails | 1.7911 / 0.0035 | 1.4709 / 0.0048 |  |
| iecrl_mux2_4_ll.S | tt | 60 | 3 | 0.0774 / 0.7650 | meets | -0.5394 / 0.7650 | fails | 1.7902 / 0.0065 | 0.9247 / 0.0617 |  |
| iecrl_mux2_4_ll.S | tt | 100 | 1 | 0.0427 / 0.3941 | meets | -0.6141 / 0.3941 | fails | 1.7717 / 0.0066 | 0.6319 / 0.1380 |  |
| iecrl_mux2_4_ll.S | ss | 5 | 43 | -4.6176 / 10.4085 | fails | -5.6885 / 10.4085 | fails | 1.7982 / 0.0031 | 1.0920 / 0.0623 | derate |
| iecrl_mux2_4_ll.S | ss | 10 | 21 | -2.3139 / 5.1306 | fails | -3.3090 / 5.1306 | fails | 1.7968 / 0.0015 | 0.4890 / 0.2663 | derate |
| iecrl_mux2_4_ll.S | ss | 20 | 10 | -1.2778 / 2.4915 | fails | -2.1969 / 2.4915 | fails | 1.7044 / 0.0039 | 0.0642 / 0.8064 | other |
| iecrl_mux2_4_ll.S | ss | 40 | 4 | -0.4669 / 1.1717 | fails | -1.3426 / 1.1717 | fails | 1.7700 / 0.0052 | 0.2991 / 0.3774 | derate |
| iecrl_mux2_4_ll.S | ss | 60 | 2 | -0.1971 / 0.7316 | fails | -1.0767 / 0.7316 | fails | 1.7747 / 0.0059 | 0.4468 / 0.2883 | derate |
| iecrl_mux2_4_ll.S | ss | 100 | 0 | -3.6591 / -0.0235 | fails | -14.1591 / 0.3788 | fails | 1.7044 / 0.0038 | 1.5005 / 0.0133 | other |
| n2n2p_nand2.A | tt | 5 | 28 | 0.2647 / 11.0464 | meets | -1.3139 / 11.0464 | fails | 1.7633 / 0.0014 | 0.0226 / 0.7433 |  |
| n2n2p_nand2.A | tt | 10 | 13 | 0.6317 / 5.4906 | meets | -0.8995 / 5.4906 | fails | 1.7830 / 0.0009 | 1.3000 / 0.0065 |  |
| n2n2p_nand2.A | tt | 20 | 6 | 0.5587 / 2.7124 | meets | -0.8781 / 2.7124 | fails | 1.7688 / 0.0015 | 0.3202 / 0.3747 |  |
| n2n2p_nand2.A | tt | 40 | 2 | 0.7097 / 1.3225 | meets | -0.7332 / 1.3225 | fails | 1.7709 / 0.0011 | 1.1458 / 0.0252 |  |
| n2n2p_nand2.A | tt | 60 | 1 | 0.5436 / 0.8581 | meets | -1.0554 / 0.8581 | fails | 1.7418 / 0.0021 | 1.1201 / 0.0207 |  |
| n2n2p_nand2.A | tt | 100 | 0 | 0.9614 / 0.4691 | meets | -9.0386 / 0.4162 | fails | 1.7387 / 0.0009 | 0.7756 / 0.1410 |  |
| n2n2p_nand2.A | ss | 5 | 18 | -3.5545 / 10.5240 | fails | -6.1434 / 10.5240 | fails | 1.7923 / 0.0002 | 1.0432 / 0.0903 | derate |
| n2n2p_nand2.A | ss | 10 | 8 | -0.7016 / 5.2458 | fails | -3.2381 / 5.2458 | fails | 1.7910 / 0.0008 | 1.4219 / 0.0084 | derate |
| n2n2p_nand2.A | ss | 20 | 4 | -0.7153 / 2.6063 | fails | -3.0308 / 2.6063 | fails | 1.7433 / 0.0017 | 0.0075 / 0.9223 | derate |
| n2n2p_nand2.A | ss | 40 | 1 | 0.4988 / 1.2853 | meets | -2.4402 / 1.2853 | fails | 1.7575 / 0.0020 | 1.3382 / 0.0093 |  |
| n2n2p_nand2.A | ss | 60 | 0 | 1.8728 / 0.8259 | meets | -15.6272 / 0.8424 | fails | 1.7556 / 0.0009 | 1.2136 / 0.0311 |  |
| n2n2p_nand2.A | ss | 100 | 0 | 0.0673 / 0.3788 | meets | -10.4327 / 0.3969 | fails | 1.7215 / 0.0013 | 0.0766 / 0.7462 |  |
| n2n2p_nand2.B | tt | 5 | 28 | 0.1302 / 11.0486 | meets | -1.4517 / 11.0486 | fails | 1.6524 / 0.0046 | -0.0072 / 1.0120 |  |
| n2n2p_nand2.B | tt | 10 | 13 | 0.6914 / 5.4928 | meets | -0.8331 / 5.4928 | fails | 1.7836 / 0.0009 | 1.3230 / 0.0039 |  |
| n2n2p_nand2.B | tt | 20 | 6 | 0.5637 / 2.7146 | meets | -0.8694 / 2.7146 | fails | 1.7701 / 0.0009 | 0.3862 / 0.3344 |  |
| n2n2p_nand2.B | tt | 40 | 2 | 0.7086 / 1.3247 | meets | -0.7359 / 1.3247 | fails | 1.7707 / 0.0011 | 1.2000 / 0.0178 |  |
| n2n2p_nand2.B | tt | 60 | 1 | 0.5392 / 0.8601 | meets | -1.0285 / 0.8601 | fails | 1.7420 / 0.0014 | 1.0552 / 0.0207 |  |
| n2n2p_nand2.B | tt | 100 | 0 | 0.9553 / 0.4691 | meets | -9.0447 / 0.4166 | fails | 1.7412 / 0.0010 | 0.8205 / 0.1241 |  |
| n2n2p_nand2.B | ss | 5 | 18 | -3.6001 / 10.5280 | fails | -6.1871 / 10.5280 | fails | 1.7951 / 0.0018 | 0.9046 / 0.1527 | derate |
| n2n2p_nand2.B | ss | 10 | 8 | -0.7565 / 5.2498 | fails | -3.2943 / 5.2498 | fails | 1.7912 / 0.0009 | 1.3591 / 0.0143 | derate |
| n2n2p_nand2.B | ss | 20 | 4 | -0.7545 / 2.6103 | fails | -3.0721 / 2.6103 | fails | 1.7376 / 0.0011 | 0.0069 / 0.9211 | derate |
| n2n2p_nand2.B | ss | 40 | 1 | 0.5081 / 1.2892 | meets | -2.4019 / 1.2892 | fails | 1.7563 / 0.0013 | 1.2291 / 0.0158 |  |
| n2n2p_nand2.B | ss | 60 | 0 | 1.8575 / 0.8263 | meets | -15.6425 / 0.8459 | fails | 1.7580 / 0.0011 | 1.2156 / 0.0313 |  |
| n2n2p_nand2.B | ss | 100 | 0 | -0.0793 / 0.3644 | fails | -10.5793 / 0.3764 | fails | 1.7207 / 0.0008 | 0.0835 / 0.7362 | derate |
| mixed | tt | 5 | 28 | 0.3534 / 11.0328 | meets | -1.2740 / 11.0538 | fails | 1.7959 / 0.0020 | 1.4727 / 0.0119 |  |
| mixed | tt | 10 | 14 | -0.6008 / 5.4714 | fails | -2.2542 / 5.4825 | fails | 1.6405 / 0.0062 | -0.0332 / 1.1400 | other |
| mixed | tt | 20 | 6 | 0.4162 / 2.6983 | meets | -0.7103 / 2.7094 | fails | 1.7851 / 0.0007 | 1.1298 / 0.0373 |  |
| mixed | tt | 40 | 2 | 0.7226 / 1.3035 | meets | -1.0608 / 1.3146 | fails | 1.7701 / 0.0052 | 0.7281 / 0.1636 |  |
| mixed | tt | 60 | 1 | -4.1795 / 0.8551 | fails | -5.7447 / 0.8394 | fails | 1.7467 / 0.0029 | 0.3986 / 0.4140 | other |
| mixed | tt | 100 | 0 | 0.9613 / 0.4689 | meets | -9.0387 / 0.4776 | fails | 1.7383 / 0.0010 | 1.0210 / 0.0534 |  |
| mixed | ss | 5 | 19 | -6.0431 / 10.5209 | fails | -9.2284 / 10.4985 | fails | 1.7666 / 0.0009 | 0.1172 / 0.9124 | other |
| mixed | ss | 10 | 8 | -1.1547 / 5.2204 | fails | -3.9045 / 5.2383 | fails | 1.7894 / 0.0046 | 1.3268 / 0.0457 | derate |
| mixed | ss | 20 | 3 | 0.2907 / 2.5988 | meets | -2.4544 / 2.5889 | fails | 1.7833 / 0.0019 | 1.1703 / 0.0773 |  |
| mixed | ss | 40 | 1 | -7.6397 / 1.2823 | fails | -10.2798 / 1.2602 | fails | 1.7619 / 0.0023 | 0.3988 / 0.5364 | other |
| mixed | ss | 60 | 0 | 1.8729 / 0.8252 | meets | -6.0262 / 0.8392 | fails | 1.7571 / 0.0007 | 1.4842 / 0.0130 |  |
| mixed | ss | 100 | 0 | 0.1050 / 0.3829 | meets | -10.3950 / 0.1240 | fails | 1.7219 / 0.0013 | 0.2219 / 0.5837 |  |
