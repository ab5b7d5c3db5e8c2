* tap reference schematic, written by hand: no devices; PC passes through.
.subckt tap PC VPWR VGND
.ends tap
