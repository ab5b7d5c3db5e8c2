* iecrl_or2: improved-ECRL OR2/NOR2 (Zhang/Hu/Yu Fig. 4), written by hand (the LVS reference).
* Y = A | B: Y is pulled low only when A and B are both low, by AB and BB in series;
* YB = !(A | B) is pulled low by A or by B, in parallel.
* P1/P2: cross-coupled PMOS latch with sources on the power clock PC; PC2 (the flip-flop's
* second phase) passes through on its track.
.subckt iecrl_or2 A AB B BB Y YB PC PC2 VPWR VGND VPB VNB
XMAB Y   AB  ymid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB ymid BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA  YB  A   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB  YB  B   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1  Y   YB  PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2  YB  Y   PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends iecrl_or2
