* tap reference schematic, written by hand: no devices; the power clocks PC and PC2 pass through.
.subckt tap PC PC2 VPWR VGND
.ends tap
