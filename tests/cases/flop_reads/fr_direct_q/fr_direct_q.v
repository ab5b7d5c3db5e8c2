// fr_direct_q: the same NAND reading iecrl_dff's Q and QB directly, in series with a rail from a gate on
// the same ramp (g1): reports/flopread.md's series case, which reads wrong in simulation while STA
// meets it. The design check refuses it (rd1 reads ff1's Q on pin A).
module fr_direct_q (A, AB, B, BB, PC, PC2, Y, YB);
  input A, AB, B, BB, PC, PC2;
  output Y, YB;
  wire q, qb, r, rb;

  iecrl_dff ff1 (.D(A), .DB(AB), .Q(q), .QB(qb), .PC(PC), .PC2(PC2));
  iecrl_buf g1 (.A(B), .AB(BB), .Y(r), .YB(rb), .PC(PC), .PC2(PC2));
  iecrl_nand2 rd1 (.A(q), .AB(qb), .B(r), .BB(rb), .Y(Y), .YB(YB), .PC(PC), .PC2(PC2));
endmodule
