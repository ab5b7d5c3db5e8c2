// fr_dffpc_direct: iecrl_dffpc's Q read directly by a NAND in series with a rail from a gate on the same ramp
// (g1): iecrl_dffpc's Q is valid at PC's peak like a gate's output (reports/flopread.md reads it
// right with STA agreeing). The design check passes it.
module fr_dffpc_direct (A, AB, B, BB, PC, PC2, Y, YB);
  input A, AB, B, BB, PC, PC2;
  output Y, YB;
  wire q, qb, r, rb;

  iecrl_dffpc ff1 (.D(A), .DB(AB), .Q(q), .QB(qb), .PC(PC), .PC2(PC2));
  iecrl_buf g1 (.A(B), .AB(BB), .Y(r), .YB(rb), .PC(PC), .PC2(PC2));
  iecrl_nand2 rd1 (.A(q), .AB(qb), .B(r), .BB(rb), .Y(Y), .YB(YB), .PC(PC), .PC2(PC2));
endmodule
