* iecrl_mux2: improved-ECRL multiplexer (Zhang/Hu/Yu Fig. 4), written by hand (the LVS reference).
* Y = S ? A1 : A0. With S high the A1 branch decides: A1B pulls Y low, A1 pulls YB low; with S
* low (SB high) the A0 branch: A0B pulls Y low, A0 pulls YB low. Each branch is the select
* device on the output in series with the data device to VGND.
* P1/P2: cross-coupled PMOS latch with sources on the power clock PC; PC2 passes through.
.subckt iecrl_mux2 A0 A0B A1 A1B S SB Y YB PC PC2 VPWR VGND VPB VNB
XM1 Y   S   y1   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 y1  A1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3 Y   SB  y0   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4 y0  A0B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM5 YB  S   yb1  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM6 yb1 A1  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM7 YB  SB  yb0  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM8 yb0 A0  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y   YB  PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 YB  Y   PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends iecrl_mux2
