// The cascade bench of serec/sim/pipeline.py as a gate-level netlist for OpenSTA, written by hand:
// dff1 -> buf1 -> nand1 (B from e) -> xor1 (B from f) -> dff2. Every node is a port so it carries
// the SDC's output load, as every output of the bench carries 10 fF; q1, x and q2 are read by the
// bench, so only they get the "valid at the peak" output delay (tests/test_13_liberty.py).
module cascade (d, db, e, eb, f, fb, PC, PC2, q1, q1b, y1, y1b, n1, n1b, x, xb, q2, q2b);
  input d, db, e, eb, f, fb, PC, PC2;
  output q1, q1b, y1, y1b, n1, n1b, x, xb, q2, q2b;
  iecrl_dff dff1 (.D(d), .DB(db), .PC(PC), .PC2(PC2), .Q(q1), .QB(q1b));
  iecrl_buf buf1 (.A(q1), .AB(q1b), .PC(PC), .PC2(PC2), .Y(y1), .YB(y1b));
  iecrl_nand2 nand1 (.A(y1), .AB(y1b), .B(e), .BB(eb), .PC(PC), .PC2(PC2), .Y(n1), .YB(n1b));
  iecrl_xor2 xor1 (.A(n1), .AB(n1b), .B(f), .BB(fb), .PC(PC), .PC2(PC2), .Y(x), .YB(xb));
  iecrl_dff dff2 (.D(x), .DB(xb), .PC(PC), .PC2(PC2), .Q(q2), .QB(q2b));
endmodule
