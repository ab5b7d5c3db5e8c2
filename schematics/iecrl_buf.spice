* iecrl_buf reference schematic, written by hand (I-ECRL buffer, Zhang/Hu/Yu Fig. 3).
* Not derived from the layout. Sizes: N1/N2 w=0.84 l=0.15, P1/P2 w=0.42 l=0.15 (um; the kit scales by 1u).
* P1/P2: cross-coupled loads, sources on the power clock PC, bodies on VPB (tied to VPWR by the tap).
* PC2 (the flip-flop's second phase) passes through on its track.
* N1/N2: pull-downs; A high clamps YB low, so Y follows A.
.subckt iecrl_buf A AB Y YB PC PC2 VPWR VGND VPB VNB
XP1 Y YB PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 YB Y PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 YB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 Y AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends iecrl_buf
