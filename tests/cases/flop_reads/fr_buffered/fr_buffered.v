// fr_buffered: iecrl_dff's Q read through an iecrl_buf (bq1), the buffer then read by a NAND in series
// with a rail from a gate on the same ramp (g1): the read the library takes (reports/flopread.md,
// the buffered case). The design check passes it.
module fr_buffered (A, AB, B, BB, PC, PC2, Y, YB);
  input A, AB, B, BB, PC, PC2;
  output Y, YB;
  wire q, qb, b, bb, r, rb;

  iecrl_dff ff1 (.D(A), .DB(AB), .Q(q), .QB(qb), .PC(PC), .PC2(PC2));
  iecrl_buf bq1 (.A(q), .AB(qb), .Y(b), .YB(bb), .PC(PC), .PC2(PC2));
  iecrl_buf g1 (.A(B), .AB(BB), .Y(r), .YB(rb), .PC(PC), .PC2(PC2));
  iecrl_nand2 rd1 (.A(b), .AB(bb), .B(r), .BB(rb), .Y(Y), .YB(YB), .PC(PC), .PC2(PC2));
endmodule
