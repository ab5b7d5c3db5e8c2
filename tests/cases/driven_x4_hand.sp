* Independent bench of one X4 gate fed on the same ramp by X1 buffers, written by hand apart
* from serec/sim: iecrl_or2_4 (its R+C extraction) with A/AB from one iecrl_buf and B/BB from
* another, both buffers on PC like the gate, so the gate's inputs rise with the ramp it evaluates on.
* Power clocks: PC a triangle 0 -> 1.8 V at T/2 -> 0 V at T, every period; PC2 the same triangle
* T/2 later. 1.8 V is the sign-off peak and VPWR.
* The buffers' inputs (dual rail) change in PC's valleys, at t = k T, with 0.5 ns edges, one bit a
* period; the vectors (A, B) count up then down: 00 01 10 11 11 10 01 00, so
*   a_in = 0 0 1 1 1 1 0 0    (rises at 2, falls at 6)
*   b_in = 0 1 0 1 1 0 1 0    (rises at 1, 3, 6; falls at 2, 5, 7)
* Loads: 10 fF on each buffer output rail (the X1 rated load, beside the gate's inputs), 40 fF on
* each gate output rail (4 x 10 fF).
* Printed for k = 0 .. 7: Y and YB at (k + 1/2) T (PC's k-th peak), and the highest level of each
* from k T (the ramp's start) to that peak.
* The test fills in {lib} {models} {temp} {period} {includes} and the lines {x_bufa} {x_bufb} {x_or}.
.lib {lib} {models}
{includes}
.temp {temp}
.option num_threads=1
.param T={period} e=0.25n
Vdd vdd 0 1.8
Vpc pc 0 PWL(0 0 'T/2' 1.8 'T' 0) r=0
Vpc2 pc2 0 PWL(0 0 'T/2' 1.8 'T' 0) r=0 td='T/2'
Va a_in 0 PWL(0 0 '2*T-e' 0 '2*T+e' 1.8 '6*T-e' 1.8 '6*T+e' 0)
Vab a_inb 0 PWL(0 1.8 '2*T-e' 1.8 '2*T+e' 0 '6*T-e' 0 '6*T+e' 1.8)
Vb b_in 0 PWL(0 0 '1*T-e' 0 '1*T+e' 1.8 '2*T-e' 1.8 '2*T+e' 0 '3*T-e' 0 '3*T+e' 1.8 '5*T-e' 1.8 '5*T+e' 0
+ '6*T-e' 0 '6*T+e' 1.8 '7*T-e' 1.8 '7*T+e' 0)
Vbb b_inb 0 PWL(0 1.8 '1*T-e' 1.8 '1*T+e' 0 '2*T-e' 0 '2*T+e' 1.8 '3*T-e' 1.8 '3*T+e' 0 '5*T-e' 0 '5*T+e' 1.8
+ '6*T-e' 1.8 '6*T+e' 0 '7*T-e' 0 '7*T+e' 1.8)
{x_bufa}
{x_bufb}
{x_or}
Ca a 0 10f
Cab ab 0 10f
Cb b 0 10f
Cbb bb 0 10f
Cy y 0 40f
Cyb yb 0 40f
.control
set numdgt=9
let per = {period}
let tstep = per / 2500
let tstop = 8 * per
tran $&tstep $&tstop uic
let k = 0
while k < 8
  let t0 = k * per
  let tr = (k + 0.5) * per
  meas tran hy FIND v(y) AT=$&tr
  meas tran hyb FIND v(yb) AT=$&tr
  meas tran my MAX v(y) FROM=$&t0 TO=$&tr
  meas tran myb MAX v(yb) FROM=$&t0 TO=$&tr
  print k hy hyb my myb
  let k = k + 1
end
.endc
.end
