* n2n2p_nand2: 2N-2N2P NAND2/AND2 for comparison (Jain/Tokekar/Neema 5.2), written by hand (the
* LVS reference): iecrl_nand2's networks and PMOS latch, plus a cross-coupled NMOS pair (XN1,
* XN2) from each output to VGND, which keeps the low output driven through the recovery phase.
* Y = !(A & B): A and B in series pull Y low; AB or BB pulls YB low.
.subckt n2n2p_nand2 A AB B BB Y YB PC PC2 VPWR VGND VPB VNB
XMA  Y   A   mid  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB  mid B   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAB YB  AB  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB YB  BB  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1  Y   YB  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2  YB  Y   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1  Y   YB  PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2  YB  Y   PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends n2n2p_nand2
