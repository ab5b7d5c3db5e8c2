* iecrl_nand2: improved-ECRL NAND2/AND2, written by hand (the LVS reference).
* Y = !(A & B): the series pair A-B pulls Y low; YB = A & B: AB or BB pulls YB low.
* P1/P2: cross-coupled PMOS latch with sources on the power clock PC; PC2 (the flip-flop's
* second phase) passes through on its track.
.subckt iecrl_nand2 A AB B BB Y YB PC PC2 VPWR VGND VPB VNB
XMA  Y   A   mid  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB  mid B   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAB YB  AB  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB YB  BB  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1  Y   YB  PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2  YB  Y   PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends iecrl_nand2
