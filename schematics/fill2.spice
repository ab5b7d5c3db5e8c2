* fill2 reference schematic, written by hand: 2 sites of the row frame, no devices.
* The rails and the power clocks PC and PC2 pass through; the nwell has no port (a tap ties it).
.subckt fill2 PC PC2 VPWR VGND
.ends fill2
