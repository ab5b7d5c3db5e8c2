* Independent delay bench for a CMOS inverter, written by hand apart from serec/sim.
* The input starts high and falls first (PULSE, 100 ps linear edges 0..100 %), rises 1.5 ns
* later; 10 fF on the output. Delays from the 0.9 V crossings (50 % of 1.8 V), subtracted here.
* The test fills in {lib} {models} {netlist} {temp} and the {xdut} line (input in, output out).
.lib {lib} {models}
.include {netlist}
.temp {temp}
.option num_threads=1
Vdd vdd 0 1.8
Vin in 0 PULSE(1.8 0 0.5n 100p 100p 1.4n 4n)
{xdut}
Cout out 0 10f
.tran 0.05p 3n
.control
set numdgt=9
run
meas tran tin_fall WHEN v(in)=0.9 FALL=1
meas tran tout_rise WHEN v(out)=0.9 RISE=1
meas tran tin_rise WHEN v(in)=0.9 RISE=1
meas tran tout_fall WHEN v(out)=0.9 FALL=1
let lh = tout_rise - tin_fall
let hl = tout_fall - tin_rise
print lh hl
.endc
.end
