* cmos_inv reference schematic, written by hand: a static CMOS inverter, Y = !A (1x drive).
* Not derived from the layout. Sizes: nfet w=0.65 l=0.15, pfet w=1.00 l=0.15 (um; the kit scales by 1u).
* Bodies on VPB/VNB (tied to VPWR/VGND by the tap). The power clocks PC and PC2 pass through unused.
.subckt cmos_inv A Y PC PC2 VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends cmos_inv
