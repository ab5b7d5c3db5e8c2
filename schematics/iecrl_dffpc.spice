* iecrl_dffpc reference schematic (the LVS reference, written apart from the layout and from
* serec's topology): a D flip-flop whose Q is valid at PC's peak, as a gate's output is. Stages 1
* and 2 are iecrl_dff's ("Adiabatic Computing for CMOS Integrated Circuits with Dual-threshold CMOS
* and Gate-length Biasing Techniques", the I-ECRL D flip-flop): stage 1 (P1/P2, N1/N2) on PC drives
* M/MB, stage 2 (P3/P4, N3/N4) on PC2 drives S/SB. Stage 3 (P5/P6, N5/N6) on PC is a 2N-2N2P
* buffer ("Energy efficient MOS digital circuit for low power VLSI design", 5.2 2N-2N2P): S/SB to
* Q/QB, with the cross-coupled pair N7/N8 from each output to VGND holding the low output after
* S/SB have fallen.
.subckt iecrl_dffpc D DB Q QB PC PC2 VPWR VGND VPB VNB
XP1 M  MB PC   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 MB M  PC   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 MB D  VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 M  DB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP3 S  SB PC2  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 SB S  PC2  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 SB M  VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN4 S  MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP5 Q  QB PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 QB Q  PC   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN5 QB S  VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN6 Q  SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN7 Q  QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN8 QB Q  VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends iecrl_dffpc
