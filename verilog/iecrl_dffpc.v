// iecrl_dffpc: Verilog view written by serec.views.verilog from the cell's topology and the
// Liberty files.
// Do not edit: regenerate (python3 -m serec.views.verilog).
//
// Function: Q = D, QB = !(D), one clock phase later: stage 1 on PC: M = D, MB = !(D); stage 2 on
// PC2: S = M, SB = !(M); stage 3 on PC: Q = S, QB = !(S).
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
// sign-off point (load 10 fF, PC transition 20 ns at 20 MHz, PC2 transition 20 ns at 20 MHz),
// never interpolated.
// In the specify block: rising_edge arcs are edge-sensitive paths from the clock's rising edge,
// one delay (cell_rise) for both output transitions, the pair being decided together as the clock
// ramps up; setup_rising with hold_rising of a pin is $setuphold on the clock's rising edge. From
// the Liberty:
//   PC -> Q: Q rising_edge on PC: cell_rise
//   PC -> QB: QB rising_edge on PC: cell_rise
//   PC -> D: D setup_rising on PC: rise_constraint, D hold_rising on PC: fall_constraint
//   PC -> DB: DB setup_rising on PC: rise_constraint, DB hold_rising on PC: fall_constraint
// Not in the model: falling_edge arcs (the rails' recovery as the clock ramps down; the model
// holds instead) and setup_falling (the model follows the rails through the whole ramp; Verilog's
// $setup takes no negative limit):
//   D setup_falling on PC; DB setup_falling on PC; Q falling_edge on PC; QB falling_edge on PC
//
// Ports, in the topology's order: D, DB, Q, QB, PC, PC2; inside USE_POWER_PINS: VPWR, VGND, VPB,
// VNB.

`timescale 1ns/1ps
`celldefine
module iecrl_dffpc (D, DB, Q, QB, PC, PC2
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input D;
    input DB;
    output Q;
    output QB;
    input PC;
    input PC2;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    reg M, MB, S, SB;        // between the stages
    reg Q_r, QB_r;

    // stage 1 on PC: M = D, MB = !(D)
    always @*
        if (PC === 1'b1) begin
            M <= (D ^ DB) === 1'b1 ? (D) : 1'bx;
            MB <= (D ^ DB) === 1'b1 ? !(D) : 1'bx;
        end else if (PC !== 1'b0) begin
            M <= 1'bx;
            MB <= 1'bx;
        end

    // stage 2 on PC2: S = M, SB = !(M)
    always @*
        if (PC2 === 1'b1) begin
            S <= (M ^ MB) === 1'b1 ? (M) : 1'bx;
            SB <= (M ^ MB) === 1'b1 ? !(M) : 1'bx;
        end else if (PC2 !== 1'b0) begin
            S <= 1'bx;
            SB <= 1'bx;
        end

    // stage 3 on PC: Q = S, QB = !(S)
    always @*
        if (PC === 1'b1) begin
            Q_r <= (S ^ SB) === 1'b1 ? (S) : 1'bx;
            QB_r <= (S ^ SB) === 1'b1 ? !(S) : 1'bx;
        end else if (PC !== 1'b0) begin
            Q_r <= 1'bx;
            QB_r <= 1'bx;
        end

    assign Q = Q_r;
    assign QB = QB_r;

    specify
        (posedge PC => (Q : D)) = (15.7531:15.7531:15.6489);
        (posedge PC => (QB : !(D))) = (15.8135:15.8135:15.728);
        $setuphold(posedge PC, D, -24.2763:-24.2763:-24.085, 1.13593:1.13593:0.495063);
        $setuphold(posedge PC, DB, -24.2763:-24.2763:-24.085, 1.19086:1.19086:0.678168);
    endspecify
endmodule
`endcelldefine
