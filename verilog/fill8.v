// fill8: Verilog view written by serec.views.verilog from the cell's topology.
// Do not edit: regenerate (python3 -m serec.views.verilog).
//
// A physical cell: its ports, no logic (the power-clock tracks and rails pass through).
//
// Ports, in the topology's order: PC, PC2; inside USE_POWER_PINS: VPWR, VGND.

`timescale 1ns/1ps
`celldefine
module fill8 (PC, PC2
`ifdef USE_POWER_PINS
    , VPWR, VGND
`endif
);
    input PC;
    input PC2;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif
endmodule
`endcelldefine
