// demo3ff: a block of serec cells in the style of ISCAS s27, a structural netlist of our own (the netlist
// OpenROAD places and routes, OpenSTA times and iverilog simulates with serec's Verilog views).
// Three flip-flops hold the state: ff5 and ff7 are iecrl_dffpc, whose Q is valid at PC's peak like
// a gate's output, so gates read it directly (g14 reads Q5; b7i, a NAND with B tied high by the tie,
// reads Q7); ff6 is an iecrl_dff, whose Q is good only early in the next ramp (README, Cells), so
// its buffer b6i takes it first. Nine more I-ECRL gates (iecrl_buf, iecrl_nand2, iecrl_xor2)
// compute the next state and two outputs; a cmos_inv makes the complement rail of the single-rail
// input G3.
//
// Every I-ECRL net is a dual-rail pair (x, xb). The state feeds back through the flip-flops as
// in s27; no path has more than four gates on PC from a flip-flop or an input to a flip-flop or an
// output (iecrl_dffpc's own third stage counted), within the single-ramp depth of reports/cascade.md:
//   G8  = !G0 & Q6         G12 = !G1 & !Q7        G14 = G2 ^ Q5
//   G17 = G12 | G8         G18 = G3 ^ G8          (outputs, read at PC's peak)
//   Q5 <= G14 & G12        Q6 <= !G8 & !G14       Q7 <= !G2 & !G12
// G0 = G1 = 1 in one cycle sets Q5 and Q7 to 0, and Q6 follows a cycle later: the block
// needs no reset.
module demo3ff (G0, G0B, G1, G1B, G2, G2B, G3, PC, PC2, G17, G17B, G18, G18B);
  input G0, G0B, G1, G1B, G2, G2B, G3, PC, PC2;
  output G17, G17B, G18, G18B;
  wire one, zero, G3B;
  wire q6, q6b, q7, q7b, b5, b5b, b6, b6b, b7, b7b;
  wire g8, g8b, g10, g10b, g11, g11b, g12, g12b, g13, g13b, g14, g14b;

  tie tie0 (.HI(one), .LO(zero), .PC(PC), .PC2(PC2));
  cmos_inv inv3 (.A(G3), .Y(G3B), .PC(PC), .PC2(PC2));

  iecrl_dffpc ff5 (.D(g10), .DB(g10b), .Q(b5), .QB(b5b), .PC(PC), .PC2(PC2));
  iecrl_dff ff6 (.D(g11), .DB(g11b), .Q(q6), .QB(q6b), .PC(PC), .PC2(PC2));
  iecrl_dffpc ff7 (.D(g13), .DB(g13b), .Q(q7), .QB(q7b), .PC(PC), .PC2(PC2));

  iecrl_buf b6i (.A(q6), .AB(q6b), .Y(b6), .YB(b6b), .PC(PC), .PC2(PC2));
  // Q7 through a NAND with B tied high: Y = !Q7, YB = Q7
  iecrl_nand2 b7i (.A(q7), .AB(q7b), .B(one), .BB(zero), .Y(b7b), .YB(b7), .PC(PC), .PC2(PC2));

  iecrl_nand2 g8i (.A(G0B), .AB(G0), .B(b6), .BB(b6b), .Y(g8b), .YB(g8), .PC(PC), .PC2(PC2));
  iecrl_nand2 g12i (.A(G1B), .AB(G1), .B(b7b), .BB(b7), .Y(g12b), .YB(g12), .PC(PC), .PC2(PC2));
  iecrl_xor2 g14i (.A(G2), .AB(G2B), .B(b5), .BB(b5b), .Y(g14), .YB(g14b), .PC(PC), .PC2(PC2));

  iecrl_nand2 g17i (.A(g12b), .AB(g12), .B(g8b), .BB(g8), .Y(G17), .YB(G17B), .PC(PC), .PC2(PC2));
  iecrl_xor2 g18i (.A(G3), .AB(G3B), .B(g8), .BB(g8b), .Y(G18), .YB(G18B), .PC(PC), .PC2(PC2));
  iecrl_nand2 g10i (.A(g14), .AB(g14b), .B(g12), .BB(g12b), .Y(g10b), .YB(g10), .PC(PC), .PC2(PC2));
  iecrl_nand2 g11i (.A(g8b), .AB(g8), .B(g14b), .BB(g14), .Y(g11b), .YB(g11), .PC(PC), .PC2(PC2));
  iecrl_nand2 g13i (.A(G2B), .AB(G2), .B(g12b), .BB(g12), .Y(g13b), .YB(g13), .PC(PC), .PC2(PC2));
endmodule
