* Independent level bench for the two-stage flip-flop, written by hand apart from serec/sim.
* Stage 1's clock (pin PC): 20 MHz triangle 0 to 1.8 V, peaks at 25 ns + k x 50 ns.
* Stage 2's clock (pin PC2): the same triangle 25 ns later, peaks at 50 ns + k x 50 ns.
* D runs 0 1 1 0 0 1 0 1 1 1 0 0, one value a 50 ns cycle, changing in PC's valleys.
* Q and QB (10 fF each) are read at PC2's peak after each PC peak; the stored level at PC2's
* valley after cycles whose next D is the same (k = 1 3 7 8 10).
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
.tran 0.02n 620n uic
.control
set numdgt=9
run
let k = 0
while k < 12
  let t = 50n + k * 50n
  meas tran hy FIND v(out_q) AT=$&t
  meas tran hyb FIND v(out_qb) AT=$&t
  print k hy hyb
  let k = k + 1
end
foreach j 1 3 7 8 10
  let t = 75n + $j * 50n
  meas tran sy FIND v(out_q) AT=$&t
  meas tran syb FIND v(out_qb) AT=$&t
  print sy syb
end
.endc
.end
