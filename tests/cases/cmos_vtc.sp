* Independent switching-point bench for a CMOS inverter, written by hand apart from serec/sim.
* No sweep: the inverter's input tied to its own output settles where Y = A, its switching point.
* The test fills in {lib} {models} {netlist} {temp} and the {xdut} line (A and Y both on node m).
.lib {lib} {models}
.include {netlist}
.temp {temp}
.option num_threads=1
Vdd vdd 0 1.8
{xdut}
.control
set numdgt=9
op
print v(m)
.endc
.end
