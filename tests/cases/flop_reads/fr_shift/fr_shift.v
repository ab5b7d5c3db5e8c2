// fr_shift: a second iecrl_dff (ff2) taking iecrl_dff ff1's Q and QB directly on its D/DB, its own Q
// through an iecrl_buf: every reader of iecrl_dff's Q but an iecrl_buf is refused, a flip-flop
// too. The design check refuses it (ff2 reads ff1's Q on pin D).
module fr_shift (A, AB, B, BB, PC, PC2, Y, YB);
  input A, AB, B, BB, PC, PC2;
  output Y, YB;
  wire q, qb, q2, q2b;

  iecrl_dff ff1 (.D(A), .DB(AB), .Q(q), .QB(qb), .PC(PC), .PC2(PC2));
  iecrl_dff ff2 (.D(q), .DB(qb), .Q(q2), .QB(q2b), .PC(PC), .PC2(PC2));
  iecrl_buf bq2 (.A(q2), .AB(q2b), .Y(Y), .YB(YB), .PC(PC), .PC2(PC2));
endmodule
