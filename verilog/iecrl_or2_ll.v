// iecrl_or2_ll: Verilog view written by serec.views.verilog from the cell's topology and the
// Liberty files.
// Do not edit: regenerate (python3 -m serec.views.verilog).
//
// Function: Y = A | B, YB = !(A | B).
//
// Behaviour: every I-ECRL stage is a dual-rail latch, level-sensitive on its power clock. While
// the clock is 1 (the ramp, from the SDC rising edge at its start to the falling edge at the
// peak) the stage's outputs follow {X, XB} = {f, !f} of its true inputs; a rail pair that is not
// complementary (equal, x or z) while the clock is 1 drives both outputs to x; a clock at x or z
// does too; while the clock is 0 the outputs hold. The rails' return to zero between cycles is
// not modelled: in a digital simulation it would race at the phase boundaries, so the outputs
// hold instead. A stage's outputs change by non-blocking assignment, so a clock rising in the
// same time step as another falls (PC rises at PC2's peak) does not let a new value through both
// stages, whichever edge the simulator takes first. Data is sampled at the clock's rise; the
// outputs are valid at its peak.
//
// Specify, min:typ:max = tt:tt:ss from tt: serec_tt_025C_1v80.lib (library serec_tt_025C_1v80),
// ss: serec_ss_100C_1v80.lib (library serec_ss_100C_1v80); each number is one table entry at the
// sign-off point (load 10 fF, PC transition 20 ns at 20 MHz; the through arcs' tables, indexed by
// their input rail's transition at each characterization frequency, at the 20 MHz entry), never
// interpolated.
// In the specify block: rising_edge arcs are edge-sensitive paths from the clock's rising edge,
// one delay (cell_rise) for both output transitions, the pair being decided together as the clock
// ramps up; combinational arcs are paths from the input pin, with cell_rise alone for both output
// transitions or cell_rise and cell_fall; setup_rising with hold_rising of a pin is $setuphold on
// the clock's rising edge. From the Liberty:
//   PC -> Y: Y rising_edge on PC: cell_rise
//   PC -> YB: YB rising_edge on PC: cell_rise
//   A -> Y: Y combinational on A: cell_rise
//   B -> Y: Y combinational on B: cell_rise
//   AB -> YB: YB combinational on AB: cell_rise
//   BB -> YB: YB combinational on BB: cell_rise
//   PC -> A: A setup_rising on PC: rise_constraint, A hold_rising on PC: fall_constraint
//   PC -> AB: AB setup_rising on PC: rise_constraint, AB hold_rising on PC: fall_constraint
//   PC -> B: B setup_rising on PC: rise_constraint, B hold_rising on PC: fall_constraint
//   PC -> BB: BB setup_rising on PC: rise_constraint, BB hold_rising on PC: fall_constraint
// Not in the model: falling_edge arcs (the rails' recovery as the clock ramps down; the model
// holds instead) and setup_falling (the model follows the rails through the whole ramp; Verilog's
// $setup takes no negative limit):
//   A setup_falling on PC; AB setup_falling on PC; B setup_falling on PC; BB setup_falling on PC;
//       Y falling_edge on PC; YB falling_edge on PC
//
// Ports, in the topology's order: A, AB, B, BB, Y, YB, PC, PC2; inside USE_POWER_PINS: VPWR,
// VGND, VPB, VNB.

`timescale 1ns/1ps
`celldefine
module iecrl_or2_ll (A, AB, B, BB, Y, YB, PC, PC2
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    input AB;
    input B;
    input BB;
    output Y;
    output YB;
    input PC;
    input PC2;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    reg Y_r, YB_r;

    // stage 1 on PC: Y = A | B, YB = !(A | B)
    always @*
        if (PC === 1'b1) begin
            Y_r <= ((A ^ AB) & (B ^ BB)) === 1'b1 ? (A | B) : 1'bx;
            YB_r <= ((A ^ AB) & (B ^ BB)) === 1'b1 ? !(A | B) : 1'bx;
        end else if (PC !== 1'b0) begin
            Y_r <= 1'bx;
            YB_r <= 1'bx;
        end

    assign Y = Y_r;
    assign YB = YB_r;

    specify
        (posedge PC => (Y : A | B)) = (16.5349:16.5349:16.1528);
        (posedge PC => (YB : !(A | B))) = (16.5262:16.5262:16.1612);
        (A => Y) = (1.5454:1.5454:2.3454);
        (B => Y) = (1.5086:1.5086:2.1222);
        (AB => YB) = (1.5532:1.5532:2.3681);
        (BB => YB) = (1.4939:1.4939:2.1006);
        $setuphold(posedge PC, A, -23.2595:-23.2595:-22.0385, 1.97822:1.97822:2.01484);
        $setuphold(posedge PC, AB, -23.2595:-23.2595:-22.0385, 1.86835:1.86835:2.03315);
        $setuphold(posedge PC, B, -23.114:-23.114:-23.6635, 2.06977:2.06977:2.16132);
        $setuphold(posedge PC, BB, -23.114:-23.114:-23.6635, 1.72187:1.72187:1.86835);
    endspecify
endmodule
`endcelldefine
