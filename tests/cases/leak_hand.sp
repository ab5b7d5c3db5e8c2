* Independent leakage bench for a two-input I-ECRL OR gate, written by hand apart from serec/sim.
* Method: a transient, not serec's DC point. The power clock PC rises from 0 to its 1.8 V peak over
* 100 ns (the first ramp of a 5 MHz triangle) and stays there; PC2 sits at 0 V (a gate has no stage
* on it), VPWR and the n-wells at 1.8 V. Inputs from the start: A = 1 (AB = 0) and B = 0 (BB = 1),
* so the cell evaluates Y = A | B = 1 as PC rises. Y and YB carry 10 fF each. The leakage is the
* mean power PC's source delivers from 300 to 400 ns, 200 ns after it stopped (an OR gate's nodes
* are still by then: no stack of it holds an inner node between an on and an off device here).
* The test fills in {lib} {models} {netlist} {temp} and the {xdut} line.
.lib {lib} {models}
.include {netlist}
.temp {temp}
.option num_threads=1
Vdd vdd 0 1.8
Vpc clk 0 PWL(0 0 100n 1.8 500n 1.8)
Vpc2 clk2 0 0
Va in_a 0 1.8
Vab in_ab 0 0
Vb in_b 0 0
Vbb in_bb 0 1.8
{xdut}
Cly out_y 0 10f
Clyb out_yb 0 10f
.tran 0.1n 410n uic
.control
set numdgt=9
run
let ppc = -v(clk)*i(Vpc)
meas tran hand_pc_w AVG ppc FROM=300n TO=400n
meas tran hand_y FIND v(out_y) AT=400n
meas tran hand_yb FIND v(out_yb) AT=400n
.endc
.end
