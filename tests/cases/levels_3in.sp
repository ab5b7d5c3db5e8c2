* Independent level bench for a three-input dual-rail cell (iecrl_mux2: A0, A1, S), written by
* hand apart from serec/sim. (A0 A1 S) count 000 001 ... 111 and back down 111 ... 000, one
* vector per 50 ns power-clock cycle (20 MHz triangle, 0 to 1.8 V), changing in the valleys;
* Y and YB, 10 fF each, read at every peak (16 reads).
* The clock is a repeated PWL, not PULSE (ngspice 45's PULSE with PW 0 and TR + TF = PER never
* returns to 0 V in the valleys).
* The test fills in {lib} {models} {netlist} {temp} and the {xdut} line.
.lib {lib} {models}
.include {netlist}
.temp {temp}
.option num_threads=1
Vdd vdd 0 1.8
Vclk clk 0 PWL(0 0 25n 1.8 50n 0) r=0
* the flip-flop's second clock passes through every cell on its own track: drive it too
Vclk2 clk2 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
Va0 in_a0 0 PWL(0 0 199.75n 0 200.25n 1.8 599.75n 1.8 600.25n 0)
Va0b in_a0b 0 PWL(0 1.8 199.75n 1.8 200.25n 0 599.75n 0 600.25n 1.8)
Va1 in_a1 0 PWL(0 0 99.75n 0 100.25n 1.8 199.75n 1.8 200.25n 0 299.75n 0 300.25n 1.8 499.75n 1.8 500.25n 0 599.75n 0 600.25n 1.8 699.75n 1.8 700.25n 0)
Va1b in_a1b 0 PWL(0 1.8 99.75n 1.8 100.25n 0 199.75n 0 200.25n 1.8 299.75n 1.8 300.25n 0 499.75n 0 500.25n 1.8 599.75n 1.8 600.25n 0 699.75n 0 700.25n 1.8)
Vs in_s 0 PWL(0 0 49.75n 0 50.25n 1.8 99.75n 1.8 100.25n 0 149.75n 0 150.25n 1.8 199.75n 1.8 200.25n 0 249.75n 0 250.25n 1.8 299.75n 1.8 300.25n 0 349.75n 0 350.25n 1.8 449.75n 1.8 450.25n 0 499.75n 0 500.25n 1.8 549.75n 1.8 550.25n 0 599.75n 0 600.25n 1.8 649.75n 1.8 650.25n 0 699.75n 0 700.25n 1.8 749.75n 1.8 750.25n 0)
Vsb in_sb 0 PWL(0 1.8 49.75n 1.8 50.25n 0 99.75n 0 100.25n 1.8 149.75n 1.8 150.25n 0 199.75n 0 200.25n 1.8 249.75n 1.8 250.25n 0 299.75n 0 300.25n 1.8 349.75n 1.8 350.25n 0 449.75n 0 450.25n 1.8 499.75n 1.8 500.25n 0 549.75n 0 550.25n 1.8 599.75n 1.8 600.25n 0 649.75n 0 650.25n 1.8 699.75n 1.8 700.25n 0 749.75n 0 750.25n 1.8)
{xdut}
Cly out_y 0 10f
Clyb out_yb 0 10f
.tran 0.02n 800n uic
.control
set numdgt=9
run
let k = 0
while k < 16
  let t = 25n + k * 50n
  meas tran hy FIND v(out_y) AT=$&t
  meas tran hyb FIND v(out_yb) AT=$&t
  print k hy hyb
  let k = k + 1
end
.endc
.end
