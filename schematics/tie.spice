* tie reference schematic, written by hand: constant outputs HI and LO, no resistor.
* Not derived from the layout. Sizes: nfet and pfet w=0.42 l=0.15 (um; the kit scales by 1u).
* The pfet pulls HI to VPWR while LO is low; the nfet pulls LO to VGND while HI is high.
* Bodies on VPB/VNB (tied to VPWR/VGND by the tap). The power clocks PC and PC2 pass through unused.
.subckt tie HI LO PC PC2 VPWR VGND VPB VNB
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends tie
