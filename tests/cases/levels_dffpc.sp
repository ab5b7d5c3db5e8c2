* Independent level bench for the three-stage flip-flop read on PC (iecrl_dffpc), written apart
* from serec/sim: its own clocks, D sequence and reads.
* Stages 1 and 3 on PC: 20 MHz triangle 0 to 1.8 V, peaks at 25 ns + k x 50 ns.
* Stage 2 on PC2: the same triangle 25 ns later, peaks at 50 ns + k x 50 ns.
* D runs 0 1 1 0 0 1 0 1 1 1 0 0, one value a 50 ns cycle, changing in PC's valleys (k x 50 ns,
* 0.5 ns edges); after the last cycle D stays 0.
* The D of cycle k is taken by stage 1 at PC's peak (25 ns + k x 50 ns), passed on by stage 2 at
* PC2's next peak (50 ns + k x 50 ns), and Q and QB (10 fF each) are read at PC's peak after that,
* one PC cycle after D: 75 ns + k x 50 ns. Q is on PC again, so no level is stored across a
* low phase of its clock: nothing else is read.
* The clock is a repeated PWL, not PULSE: ngspice 45's PULSE with PW 0 and TR + TF = PER never
* returns to 0 V in the valleys (seen: 0.9 V).
* The test fills in {lib} {models} {netlist} {temp} and the {xdut} line.
.lib {lib} {models}
.include {netlist}
.temp {temp}
.option num_threads=1
Vdd vdd 0 1.8
Vclk clk 0 PWL(0 0 25n 1.8 50n 0) r=0
Vclk2 clk2 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
Vd in_d 0 PWL(0 0 49.75n 0 50.25n 1.8 149.75n 1.8 150.25n 0 249.75n 0 250.25n 1.8 299.75n 1.8 300.25n 0 349.75n 0 350.25n 1.8 499.75n 1.8 500.25n 0)
Vdb in_db 0 PWL(0 1.8 49.75n 1.8 50.25n 0 149.75n 0 150.25n 1.8 249.75n 1.8 250.25n 0 299.75n 0 300.25n 1.8 349.75n 1.8 350.25n 0 499.75n 0 500.25n 1.8)
{xdut}
Clq out_q 0 10f
Clqb out_qb 0 10f
.tran 0.02n 630n uic
.control
set numdgt=9
run
let k = 0
while k < 12
  let t = 75n + k * 50n
  meas tran hy FIND v(out_q) AT=$&t
  meas tran hyb FIND v(out_qb) AT=$&t
  print k hy hyb
  let k = k + 1
end
.endc
.end
