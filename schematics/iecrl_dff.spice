* iecrl_dff reference schematic, written by hand (the LVS reference): the I-ECRL D flip-flop of
* Zhang/Hu/Yu Fig. 5, a two-stage I-ECRL buffer chain. Stage 1 (P1/P2, N1/N2) runs on the power
* clock PC and drives M/MB; stage 2 (P3/P4, N3/N4) runs on PC2 and drives Q/QB. As a stage's
* clock falls below |Vtp| its PMOS turns off and the high output keeps about |Vtp|: the stored bit.
.subckt iecrl_dff D DB Q QB PC PC2 VPWR VGND VPB VNB
XP1 M  MB PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 MB M  PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 MB D  VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 M  DB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP3 Q  QB PC2  VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 QB Q  PC2  VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 QB M  VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN4 Q  MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends iecrl_dff
