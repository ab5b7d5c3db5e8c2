// allcells: a block of serec cells that uses every logic cell of `serec cells` at least once, a
// structural netlist of our own (the netlist OpenROAD places and routes, OpenSTA times and
// iverilog simulates with serec's Verilog views). The tap and the fill cells come from the flow.
//
// Every I-ECRL net is a dual-rail pair (x, xb). As in a real design, every logic gate is fed by
// other library cells on the same PC ramp:
//   inputs A, B, C (dual rail) and D (single rail; the cmos_inv makes DB) are registered:
//     the iecrl_dffpc ff0..ff2 take A, B, C, their Q (b0..b2) valid at PC's peak like a gate's
//     output; the iecrl_dff ff3 takes n2 (state: the block needs its two start-up cycles), its Q
//     taken by its buffer bf3 (b3), as iecrl_dff's Q must be (README, Cells);
//   depth 1, u1..u14: the central gates and iecrl_or2, each reading b0..b3 and an input or the
//     tie (u7: a NAND with B tied high);
//   depth 2, every kind and drive of the library: the nine iecrl_or2 and nine iecrl_mux2 drives
//     and P1/P2 options, iecrl_nand2, iecrl_xor2, iecrl_buf and n2n2p_nand2, each reading depth-1
//     gates (m5, m6, m8 and m9 also one of b0..b3 or an input), each driving one output pair
//     Yk/YkB, read at PC's peak.
// No net drives more than four gate inputs (limit.max_fanout); no path has more than three gates
// on PC from a flip-flop to an output (b0..b3, a depth-1 and a depth-2 gate).
module allcells (A, AB, B, BB, C, CB, D, PC, PC2,
    Y1, Y1B, Y2, Y2B, Y3, Y3B, Y4, Y4B, Y5, Y5B, Y6, Y6B, Y7, Y7B, Y8, Y8B, Y9, Y9B, Y10, Y10B, Y11,
    Y11B, Y12, Y12B, Y13, Y13B, Y14, Y14B, Y15, Y15B, Y16, Y16B, Y17, Y17B, Y18, Y18B, Y19, Y19B,
    Y20, Y20B, Y21, Y21B, Y22, Y22B);
  input A, AB, B, BB, C, CB, D, PC, PC2;
  output Y1, Y1B, Y2, Y2B, Y3, Y3B, Y4, Y4B, Y5, Y5B, Y6, Y6B, Y7, Y7B, Y8, Y8B, Y9, Y9B, Y10, Y10B,
    Y11, Y11B, Y12, Y12B, Y13, Y13B, Y14, Y14B, Y15, Y15B, Y16, Y16B, Y17, Y17B, Y18, Y18B, Y19,
    Y19B, Y20, Y20B, Y21, Y21B, Y22, Y22B;
  wire one, zero, DB, q3, q3b, b0, b0b, b1, b1b, b2, b2b, b3, b3b, n1,
    n1b, n2, n2b, n3, n3b, n4, n4b, n5, n5b, n6, n6b, n7, n7b, n8, n8b, n9, n9b, n10, n10b, n11,
    n11b, n12, n12b, n13, n13b, n14, n14b;

  tie tie0 (.HI(one), .LO(zero), .PC(PC), .PC2(PC2));
  cmos_inv invd (.A(D), .Y(DB), .PC(PC), .PC2(PC2));
  iecrl_dffpc ff0 (.D(A), .DB(AB), .Q(b0), .QB(b0b), .PC(PC), .PC2(PC2));
  iecrl_dffpc ff1 (.D(B), .DB(BB), .Q(b1), .QB(b1b), .PC(PC), .PC2(PC2));
  iecrl_dffpc ff2 (.D(C), .DB(CB), .Q(b2), .QB(b2b), .PC(PC), .PC2(PC2));
  iecrl_dff ff3 (.D(n2), .DB(n2b), .Q(q3), .QB(q3b), .PC(PC), .PC2(PC2));
  iecrl_buf bf3 (.A(q3), .AB(q3b), .Y(b3), .YB(b3b), .PC(PC), .PC2(PC2));
  iecrl_nand2 u1 (.A(b0), .AB(b0b), .B(A), .BB(AB), .Y(n1), .YB(n1b), .PC(PC), .PC2(PC2));
  iecrl_xor2 u2 (.A(b1), .AB(b1b), .B(B), .BB(BB), .Y(n2), .YB(n2b), .PC(PC), .PC2(PC2));
  iecrl_or2 u3 (.A(b2), .AB(b2b), .B(C), .BB(CB), .Y(n3), .YB(n3b), .PC(PC), .PC2(PC2));
  iecrl_nand2 u4 (.A(b3), .AB(b3b), .B(D), .BB(DB), .Y(n4), .YB(n4b), .PC(PC), .PC2(PC2));
  iecrl_xor2 u5 (.A(b0), .AB(b0b), .B(C), .BB(CB), .Y(n5), .YB(n5b), .PC(PC), .PC2(PC2));
  iecrl_buf u6 (.A(b1), .AB(b1b), .Y(n6), .YB(n6b), .PC(PC), .PC2(PC2));
  iecrl_nand2 u7 (.A(b2), .AB(b2b), .B(one), .BB(zero), .Y(n7), .YB(n7b), .PC(PC), .PC2(PC2));
  iecrl_or2 u8 (.A(b3), .AB(b3b), .B(A), .BB(AB), .Y(n8), .YB(n8b), .PC(PC), .PC2(PC2));
  iecrl_xor2 u9 (.A(b2), .AB(b2b), .B(D), .BB(DB), .Y(n9), .YB(n9b), .PC(PC), .PC2(PC2));
  iecrl_nand2 u10 (.A(b1), .AB(b1b), .B(C), .BB(CB), .Y(n10), .YB(n10b), .PC(PC), .PC2(PC2));
  iecrl_or2 u11 (.A(b0), .AB(b0b), .B(B), .BB(BB), .Y(n11), .YB(n11b), .PC(PC), .PC2(PC2));
  iecrl_buf u12 (.A(b3), .AB(b3b), .Y(n12), .YB(n12b), .PC(PC), .PC2(PC2));
  iecrl_xor2 u13 (.A(b3), .AB(b3b), .B(B), .BB(BB), .Y(n13), .YB(n13b), .PC(PC), .PC2(PC2));
  iecrl_or2 u14 (.A(b1), .AB(b1b), .B(D), .BB(DB), .Y(n14), .YB(n14b), .PC(PC), .PC2(PC2));
  iecrl_or2 o1 (.A(n1), .AB(n1b), .B(n3), .BB(n3b), .Y(Y1), .YB(Y1B), .PC(PC), .PC2(PC2));
  iecrl_or2_hvt o2 (.A(n4), .AB(n4b), .B(n5), .BB(n5b), .Y(Y2), .YB(Y2B), .PC(PC), .PC2(PC2));
  iecrl_or2_ll o3 (.A(n6), .AB(n6b), .B(n7), .BB(n7b), .Y(Y3), .YB(Y3B), .PC(PC), .PC2(PC2));
  iecrl_or2_2 o4 (.A(n8), .AB(n8b), .B(n9), .BB(n9b), .Y(Y4), .YB(Y4B), .PC(PC), .PC2(PC2));
  iecrl_or2_2_hvt o5 (.A(n10), .AB(n10b), .B(n2), .BB(n2b), .Y(Y5), .YB(Y5B), .PC(PC), .PC2(PC2));
  iecrl_or2_2_ll o6 (.A(n12), .AB(n12b), .B(n13), .BB(n13b), .Y(Y6), .YB(Y6B), .PC(PC), .PC2(PC2));
  iecrl_or2_4 o7 (.A(n14), .AB(n14b), .B(n1), .BB(n1b), .Y(Y7), .YB(Y7B), .PC(PC), .PC2(PC2));
  iecrl_or2_4_hvt o8 (.A(n2), .AB(n2b), .B(n3), .BB(n3b), .Y(Y8), .YB(Y8B), .PC(PC), .PC2(PC2));
  iecrl_or2_4_ll o9 (.A(n4), .AB(n4b), .B(n6), .BB(n6b), .Y(Y9), .YB(Y9B), .PC(PC), .PC2(PC2));
  iecrl_mux2 m1 (.A0(n5), .A0B(n5b), .A1(n7), .A1B(n7b), .S(n8), .SB(n8b), .Y(Y10), .YB(Y10B), .PC(PC), .PC2(PC2));
  iecrl_mux2_hvt m2 (.A0(n9), .A0B(n9b), .A1(n10), .A1B(n10b), .S(n11), .SB(n11b), .Y(Y11), .YB(Y11B), .PC(PC), .PC2(PC2));
  iecrl_mux2_ll m3 (.A0(n12), .A0B(n12b), .A1(n13), .A1B(n13b), .S(n14), .SB(n14b), .Y(Y12), .YB(Y12B), .PC(PC), .PC2(PC2));
  iecrl_mux2_2 m4 (.A0(n1), .A0B(n1b), .A1(n2), .A1B(n2b), .S(n3), .SB(n3b), .Y(Y13), .YB(Y13B), .PC(PC), .PC2(PC2));
  iecrl_mux2_2_hvt m5 (.A0(n4), .A0B(n4b), .A1(n5), .A1B(n5b), .S(n6), .SB(n6b), .Y(Y14), .YB(Y14B), .PC(PC), .PC2(PC2));
  iecrl_mux2_2_ll m6 (.A0(n7), .A0B(n7b), .A1(n8), .A1B(n8b), .S(n9), .SB(n9b), .Y(Y15), .YB(Y15B), .PC(PC), .PC2(PC2));
  iecrl_mux2_4 m7 (.A0(n10), .A0B(n10b), .A1(n11), .A1B(n11b), .S(n12), .SB(n12b), .Y(Y16), .YB(Y16B), .PC(PC), .PC2(PC2));
  iecrl_mux2_4_hvt m8 (.A0(n13), .A0B(n13b), .A1(n14), .A1B(n14b), .S(n1), .SB(n1b), .Y(Y17), .YB(Y17B), .PC(PC), .PC2(PC2));
  iecrl_mux2_4_ll m9 (.A0(n3), .A0B(n3b), .A1(n4), .A1B(n4b), .S(n5), .SB(n5b), .Y(Y18), .YB(Y18B), .PC(PC), .PC2(PC2));
  iecrl_nand2 g1 (.A(n6), .AB(n6b), .B(n7), .BB(n7b), .Y(Y19), .YB(Y19B), .PC(PC), .PC2(PC2));
  iecrl_xor2 g2 (.A(n8), .AB(n8b), .B(n9), .BB(n9b), .Y(Y20), .YB(Y20B), .PC(PC), .PC2(PC2));
  iecrl_buf g3 (.A(n10), .AB(n10b), .Y(Y21), .YB(Y21B), .PC(PC), .PC2(PC2));
  n2n2p_nand2 g4 (.A(n11), .AB(n11b), .B(n12), .BB(n12b), .Y(Y22), .YB(Y22B), .PC(PC), .PC2(PC2));
endmodule
