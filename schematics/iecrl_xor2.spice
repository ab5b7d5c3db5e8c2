* iecrl_xor2: improved-ECRL XOR2/XNOR2, written by hand (the LVS reference).
* Y = A ^ B: Y is pulled low when A = B (A.B or AB.BB); YB when A != B (A.BB or AB.B).
* P1/P2: cross-coupled PMOS latch with sources on the power clock PC; PC2 (the flip-flop's
* second phase) passes through on its track.
.subckt iecrl_xor2 A AB B BB Y YB PC PC2 VPWR VGND VPB VNB
XM1 Y   A   y1   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 y1  B   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3 Y   AB  y2   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4 y2  BB  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM5 YB  A   yb1  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM6 yb1 BB  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM7 YB  AB  yb2  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM8 yb2 B   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y   YB  PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 YB  Y   PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends iecrl_xor2
