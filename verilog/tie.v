// tie: Verilog view written by serec.views.verilog from the cell's topology and the Liberty
// files.
// Do not edit: regenerate (python3 -m serec.views.verilog).
//
// Function: HI = 1; LO = 0.
//
// Behaviour: static CMOS on VPWR/VGND, continuous; the power-clock tracks pass through unused.
//
// Specify, min:typ:max = tt:tt:ss from tt: serec_tt_025C_1v80.lib (library serec_tt_025C_1v80),
// ss: serec_ss_100C_1v80.lib (library serec_ss_100C_1v80); each number is one table entry at the
// sign-off point (load 10 fF), never interpolated.
// The Liberty has no timing arcs for this cell: no specify block.
//
// Ports, in the topology's order: HI, LO, PC, PC2; inside USE_POWER_PINS: VPWR, VGND, VPB, VNB.

`timescale 1ns/1ps
`celldefine
module tie (HI, LO, PC, PC2
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output HI;
    output LO;
    input PC;
    input PC2;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
