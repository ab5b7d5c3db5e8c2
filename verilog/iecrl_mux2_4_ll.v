// iecrl_mux2_4_ll: Verilog view written by serec.views.verilog from the cell's topology and the
// Liberty files.
// Do not edit: regenerate (python3 -m serec.views.verilog).
//
// Function: Y = (S & A1) | (!S & A0), YB = !((S & A1) | (!S & A0)).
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
//   A0 -> Y: Y combinational on A0: cell_rise
//   A1 -> Y: Y combinational on A1: cell_rise
//   S -> Y: Y combinational on S: cell_rise
//   SB -> Y: Y combinational on SB: cell_rise
//   A0B -> YB: YB combinational on A0B: cell_rise
//   A1B -> YB: YB combinational on A1B: cell_rise
//   S -> YB: YB combinational on S: cell_rise
//   SB -> YB: YB combinational on SB: cell_rise
//   PC -> A0: A0 setup_rising on PC: rise_constraint, A0 hold_rising on PC: fall_constraint
//   PC -> A0B: A0B setup_rising on PC: rise_constraint, A0B hold_rising on PC: fall_constraint
//   PC -> A1: A1 setup_rising on PC: rise_constraint, A1 hold_rising on PC: fall_constraint
//   PC -> A1B: A1B setup_rising on PC: rise_constraint, A1B hold_rising on PC: fall_constraint
//   PC -> S: S setup_rising on PC: rise_constraint, S hold_rising on PC: fall_constraint
//   PC -> SB: SB setup_rising on PC: rise_constraint, SB hold_rising on PC: fall_constraint
// Not in the model: falling_edge arcs (the rails' recovery as the clock ramps down; the model
// holds instead) and setup_falling (the model follows the rails through the whole ramp; Verilog's
// $setup takes no negative limit):
//   A0 setup_falling on PC; A0B setup_falling on PC; A1 setup_falling on PC; A1B setup_falling on
//       PC; S setup_falling on PC; SB setup_falling on PC; Y falling_edge on PC; YB falling_edge
//       on PC
//
// Ports, in the topology's order: A0, A0B, A1, A1B, S, SB, Y, YB, PC, PC2; inside USE_POWER_PINS:
// VPWR, VGND, VPB, VNB.

`timescale 1ns/1ps
`celldefine
module iecrl_mux2_4_ll (A0, A0B, A1, A1B, S, SB, Y, YB, PC, PC2
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A0;
    input A0B;
    input A1;
    input A1B;
    input S;
    input SB;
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

    // stage 1 on PC: Y = (S & A1) | (!S & A0), YB = !((S & A1) | (!S & A0))
    always @*
        if (PC === 1'b1) begin
            Y_r <= ((S ^ SB) & (A1 ^ A1B) & (A0 ^ A0B)) === 1'b1 ? ((S & A1) | (!S & A0)) : 1'bx;
            YB_r <= ((S ^ SB) & (A1 ^ A1B) & (A0 ^ A0B)) === 1'b1 ? !((S & A1) | (!S & A0)) : 1'bx;
        end else if (PC !== 1'b0) begin
            Y_r <= 1'bx;
            YB_r <= 1'bx;
        end

    assign Y = Y_r;
    assign YB = YB_r;

    specify
        (posedge PC => (Y : (S & A1) | (!S & A0))) = (15.8209:15.8209:15.1864);
        (posedge PC => (YB : !((S & A1) | (!S & A0)))) = (15.7687:15.7687:15.12);
        (A0 => Y) = (0.6472:0.6472:0.8821);
        (A1 => Y) = (0.6293:0.6293:0.8491);
        (S => Y) = (0.5679:0.5679:0.725);
        (SB => Y) = (0.5679:0.5679:0.725);
        (A0B => YB) = (0.6398:0.6398:0.8784);
        (A1B => YB) = (0.6302:0.6302:0.8501);
        (S => YB) = (0.5679:0.5679:0.725);
        (SB => YB) = (0.5679:0.5679:0.725);
        $setuphold(posedge PC, A0, -24.4707:-24.4707:-24.3421, 1.17255:1.17255:0.311957);
        $setuphold(posedge PC, A0B, -24.4707:-24.4707:-24.3421, 1.00776:1.00776:0.147163);
        $setuphold(posedge PC, A1, -24.5201:-24.5201:-24.4002, 1.13593:1.13593:0.275336);
        $setuphold(posedge PC, A1B, -24.5201:-24.5201:-24.4002, 1.04438:1.04438:0.183784);
        $setuphold(posedge PC, S, -24.6005:-24.6005:-24.4109, 2.56415:2.56415:1.50214);
        $setuphold(posedge PC, SB, -24.6005:-24.6005:-24.4109, 2.56415:2.56415:1.48383);
    endspecify
endmodule
`endcelldefine
