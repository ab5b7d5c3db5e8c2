* Independent level bench for a tie cell, written by hand apart from serec/sim.
* Fixed loads: 10 uA pulled out of HI to ground, 10 uA pushed into LO from the 1.8 V supply.
* One operating point; .nodeset starts it from HI high and LO low, the state the cell is for.
* The test fills in {lib} {models} {netlist} {temp} and the {xdut} line (outputs hi, lo).
.lib {lib} {models}
.include {netlist}
.temp {temp}
.option num_threads=1
Vdd vdd 0 1.8
Ipullhi hi 0 DC 10u
Ipushlo vdd lo DC 10u
{xdut}
.nodeset v(hi)=1.8 v(lo)=0
.control
set numdgt=9
op
print v(hi) v(lo)
.endc
.end
