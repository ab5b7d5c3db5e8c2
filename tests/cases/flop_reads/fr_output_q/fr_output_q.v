// fr_output_q: iecrl_dff's Q read through an iecrl_buf (bq1) to the outputs the stimulus reads, and Q/QB
// also on output ports of their own (Q, QB): whatever reads those outside the block reads the
// flip-flop's Q directly. The design check refuses it (output port Q, and QB).
module fr_output_q (A, AB, B, BB, PC, PC2, Y, YB, Q, QB);
  input A, AB, B, BB, PC, PC2;
  output Y, YB, Q, QB;
  wire r, rb;

  iecrl_dff ff1 (.D(A), .DB(AB), .Q(Q), .QB(QB), .PC(PC), .PC2(PC2));
  iecrl_buf bq1 (.A(Q), .AB(QB), .Y(r), .YB(rb), .PC(PC), .PC2(PC2));
  iecrl_nand2 rd1 (.A(r), .AB(rb), .B(B), .BB(BB), .Y(Y), .YB(YB), .PC(PC), .PC2(PC2));
endmodule
