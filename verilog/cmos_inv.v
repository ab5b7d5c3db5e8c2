// cmos_inv: Verilog view written by serec.views.verilog from the cell's topology and the Liberty
// files.
// Do not edit: regenerate (python3 -m serec.views.verilog).
//
// Function: Y = !A.
//
// Behaviour: static CMOS on VPWR/VGND, continuous; the power-clock tracks pass through unused.
//
// Specify, min:typ:max = tt:tt:ss from tt: serec_tt_025C_1v80.lib (library serec_tt_025C_1v80),
// ss: serec_ss_100C_1v80.lib (library serec_ss_100C_1v80); each number is one table entry at the
// sign-off point (load 10 fF, input transition 0.1 ns), never interpolated.
// In the specify block: combinational arcs are paths from the input pin, with cell_rise alone for
// both output transitions or cell_rise and cell_fall. From the Liberty:
//   A -> Y: Y combinational on A: cell_rise, cell_fall
//
// Ports, in the topology's order: A, Y, PC, PC2; inside USE_POWER_PINS: VPWR, VGND, VPB, VNB.

`timescale 1ns/1ps
`celldefine
module cmos_inv (A, Y, PC, PC2
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    output Y;
    input PC;
    input PC2;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    assign Y = !A;

    specify
        (A -=> Y) = (0.159587:0.159587:0.168653, 0.036398:0.036398:0.04443);
    endspecify
endmodule
`endcelldefine
