* Independent cascade bench, written by hand apart from serec/sim:
*   dff1 -> buf -> nand2 -> xor2 -> dff2, every cell its own extracted netlist.
* Power clocks: PC a triangle 0 -> 1.8 V at T/2 -> 0 V at T, every period; PC2 the same
* triangle T/2 later (0 V for the first half period). 1.8 V is the sign-off peak and VPWR.
* Inputs (dual rail, 1.8 V / 0 V) change in PC's valleys, at t = k T, with 0.5 ns edges;
* one bit a period (bit k holds from k T to (k + 1) T), the last bit held to the end:
*   D = 0110010111000110   into dff1
*   E = 1101101100111011   the NAND's second input (B)
*   F = 0011011000101101   the XOR's second input (B)
* Outputs: q1 (dff1), y1 (buf), n1 (nand2), x (xor2), q2 (dff2), 10 fF on each rail.
* Printed for k = 0 .. 15: Q1 and Q2 at (k + 1) T (PC2's peak after PC's k-th), X at (k + 1/2) T
* (PC's k-th peak).
* The test fills in {lib} {models} {temp} {period} {includes} and the lines {x_dff1} {x_buf}
* {x_nand} {x_xor} {x_dff2}; ngspice expressions are in single quotes.
.lib {lib} {models}
{includes}
.temp {temp}
.option num_threads=1
.param T={period} e=0.25n
Vdd vdd 0 1.8
Vpc pc 0 PWL(0 0 'T/2' 1.8 'T' 0) r=0
Vpc2 pc2 0 PWL(0 0 'T/2' 1.8 'T' 0) r=0 td='T/2'
* D = 0110010111000110: rises at 1, 5, 7, 13; falls at 3, 6, 10, 15
Vd d 0 PWL(0 0 '1*T-e' 0 '1*T+e' 1.8 '3*T-e' 1.8 '3*T+e' 0 '5*T-e' 0 '5*T+e' 1.8 '6*T-e' 1.8 '6*T+e' 0
+ '7*T-e' 0 '7*T+e' 1.8 '10*T-e' 1.8 '10*T+e' 0 '13*T-e' 0 '13*T+e' 1.8 '15*T-e' 1.8 '15*T+e' 0)
Vdb db 0 PWL(0 1.8 '1*T-e' 1.8 '1*T+e' 0 '3*T-e' 0 '3*T+e' 1.8 '5*T-e' 1.8 '5*T+e' 0 '6*T-e' 0 '6*T+e' 1.8
+ '7*T-e' 1.8 '7*T+e' 0 '10*T-e' 0 '10*T+e' 1.8 '13*T-e' 1.8 '13*T+e' 0 '15*T-e' 0 '15*T+e' 1.8)
* E = 1101101100111011: falls at 2, 5, 8, 13; rises at 3, 6, 10, 14
Ve e 0 PWL(0 1.8 '2*T-e' 1.8 '2*T+e' 0 '3*T-e' 0 '3*T+e' 1.8 '5*T-e' 1.8 '5*T+e' 0 '6*T-e' 0 '6*T+e' 1.8
+ '8*T-e' 1.8 '8*T+e' 0 '10*T-e' 0 '10*T+e' 1.8 '13*T-e' 1.8 '13*T+e' 0 '14*T-e' 0 '14*T+e' 1.8)
Veb eb 0 PWL(0 0 '2*T-e' 0 '2*T+e' 1.8 '3*T-e' 1.8 '3*T+e' 0 '5*T-e' 0 '5*T+e' 1.8 '6*T-e' 1.8 '6*T+e' 0
+ '8*T-e' 0 '8*T+e' 1.8 '10*T-e' 1.8 '10*T+e' 0 '13*T-e' 0 '13*T+e' 1.8 '14*T-e' 1.8 '14*T+e' 0)
* F = 0011011000101101: rises at 2, 5, 10, 12, 15; falls at 4, 7, 11, 14
Vf f 0 PWL(0 0 '2*T-e' 0 '2*T+e' 1.8 '4*T-e' 1.8 '4*T+e' 0 '5*T-e' 0 '5*T+e' 1.8 '7*T-e' 1.8 '7*T+e' 0
+ '10*T-e' 0 '10*T+e' 1.8 '11*T-e' 1.8 '11*T+e' 0 '12*T-e' 0 '12*T+e' 1.8 '14*T-e' 1.8 '14*T+e' 0
+ '15*T-e' 0 '15*T+e' 1.8)
Vfb fb 0 PWL(0 1.8 '2*T-e' 1.8 '2*T+e' 0 '4*T-e' 0 '4*T+e' 1.8 '5*T-e' 1.8 '5*T+e' 0 '7*T-e' 0 '7*T+e' 1.8
+ '10*T-e' 1.8 '10*T+e' 0 '11*T-e' 0 '11*T+e' 1.8 '12*T-e' 1.8 '12*T+e' 0 '14*T-e' 0 '14*T+e' 1.8
+ '15*T-e' 1.8 '15*T+e' 0)
{x_dff1}
{x_buf}
{x_nand}
{x_xor}
{x_dff2}
Cq1 q1 0 10f
Cq1b q1b 0 10f
Cy1 y1 0 10f
Cy1b y1b 0 10f
Cn1 n1 0 10f
Cn1b n1b 0 10f
Cx x 0 10f
Cxb xb 0 10f
Cq2 q2 0 10f
Cq2b q2b 0 10f
.control
set numdgt=9
let per = {period}
let tstep = per / 2000
let tstop = 17 * per
tran $&tstep $&tstop uic
let k = 0
while k < 16
  let tq = (k + 1) * per
  let tx = (k + 0.5) * per
  meas tran hq1 FIND v(q1) AT=$&tq
  meas tran hq1b FIND v(q1b) AT=$&tq
  meas tran hx FIND v(x) AT=$&tx
  meas tran hxb FIND v(xb) AT=$&tx
  meas tran hq2 FIND v(q2) AT=$&tq
  meas tran hq2b FIND v(q2b) AT=$&tq
  print k hq1 hq1b hx hxb hq2 hq2b
  let k = k + 1
end
.endc
.end
