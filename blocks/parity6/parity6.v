// parity6: the parity of six registered inputs through a chain of five iecrl_xor2 on one ramp,
// a structural netlist of our own (OpenROAD places and routes it, OpenSTA times it, iverilog
// simulates it with serec's Verilog views). Six iecrl_dffpc take A0..A5; their Q (valid at PC's
// peak like a gate's output) feed x1 = q0 ^ q1, x2 = x1 ^ q2, ... x5 = x4 ^ q5, five gates on one
// ramp after the flip-flops' output stages; a seventh iecrl_dffpc takes x5 (output P, its Q),
// and x5 is an output too (X5, read at PC's peak). Five xor2 in series is deeper than the
// library's depth at ss and 20 MHz (3; lib/depth.yaml) and within it at 10 MHz (6 at ss):
// the block runs at 10 MHz (config.yaml pc_freq_mhz), and at 20 MHz STA must fail it.
module parity6 (A0, A0B, A1, A1B, A2, A2B, A3, A3B, A4, A4B, A5, A5B, PC, PC2, P, PB, X5, X5B);
  input A0, A0B, A1, A1B, A2, A2B, A3, A3B, A4, A4B, A5, A5B, PC, PC2;
  output P, PB, X5, X5B;
  wire q0, q0b, q1, q1b, q2, q2b, q3, q3b, q4, q4b, q5, q5b, x1, x1b, x2, x2b, x3, x3b, x4, x4b;
  iecrl_dffpc r0 (.D(A0), .DB(A0B), .Q(q0), .QB(q0b), .PC(PC), .PC2(PC2));
  iecrl_dffpc r1 (.D(A1), .DB(A1B), .Q(q1), .QB(q1b), .PC(PC), .PC2(PC2));
  iecrl_dffpc r2 (.D(A2), .DB(A2B), .Q(q2), .QB(q2b), .PC(PC), .PC2(PC2));
  iecrl_dffpc r3 (.D(A3), .DB(A3B), .Q(q3), .QB(q3b), .PC(PC), .PC2(PC2));
  iecrl_dffpc r4 (.D(A4), .DB(A4B), .Q(q4), .QB(q4b), .PC(PC), .PC2(PC2));
  iecrl_dffpc r5 (.D(A5), .DB(A5B), .Q(q5), .QB(q5b), .PC(PC), .PC2(PC2));
  iecrl_xor2 g1 (.A(q0), .AB(q0b), .B(q1), .BB(q1b), .Y(x1), .YB(x1b), .PC(PC), .PC2(PC2));
  iecrl_xor2 g2 (.A(x1), .AB(x1b), .B(q2), .BB(q2b), .Y(x2), .YB(x2b), .PC(PC), .PC2(PC2));
  iecrl_xor2 g3 (.A(x2), .AB(x2b), .B(q3), .BB(q3b), .Y(x3), .YB(x3b), .PC(PC), .PC2(PC2));
  iecrl_xor2 g4 (.A(x3), .AB(x3b), .B(q4), .BB(q4b), .Y(x4), .YB(x4b), .PC(PC), .PC2(PC2));
  iecrl_xor2 g5 (.A(x4), .AB(x4b), .B(q5), .BB(q5b), .Y(X5), .YB(X5B), .PC(PC), .PC2(PC2));
  iecrl_dffpc rp (.D(X5), .DB(X5B), .Q(P), .QB(PB), .PC(PC), .PC2(PC2));
endmodule
