* Independent energy bench for iecrl_buf, written by hand apart from serec/sim.
* 20 MHz: the power clock PC a 50 ns triangle 0 -> 1.8 V -> 0, as a repeated PWL (ngspice 45's
* PULSE with PW 0 and TR + TF = PER never returns to 0 V); PC2 held at 0 V (the buffer has no
* stage on it). A toggles every cycle (0 in the first, 1 in the next, ...), AB its complement,
* each edge 0.5 ns centred on the end of a cycle (PC's valley). Y and YB carry 10 fF each.
* Method: the circuit integrates the power PC's source delivers. A current of -v(pc)*i(Vpc)
* amperes charges 1 fF, so v(epc) in volts is the net energy in fJ since the start (what the
* source takes back flows out again). Per cycle: the rise of v(epc) over four whole cycles,
* from 2.75 periods (137.5 ns, the falling ramp of the third cycle, no input moving) to
* 6.75 periods, divided by four.
* The test fills in {lib} {models} {netlist} {temp} and the {xdut} line.
.lib {lib} {models}
.include {netlist}
.temp {temp}
.option num_threads=1
Vdd vdd 0 1.8
Vpc clk 0 PWL(0 0 25n 1.8 50n 0) r=0
Vpc2 clk2 0 0
Va in_a 0 PWL(0 0 0.25n 0 49.75n 0 50.25n 1.8 99.75n 1.8 100.25n 0) r=0.25n
Vab in_ab 0 PWL(0 1.8 0.25n 1.8 49.75n 1.8 50.25n 0 99.75n 0 100.25n 1.8) r=0.25n
{xdut}
Cly out_y 0 10f
Clyb out_yb 0 10f
Bint 0 epc I=-v(clk)*i(Vpc)
Cint epc 0 1f
.tran 0.02n 340n uic
.control
set numdgt=9
run
meas tran ea FIND v(epc) AT=137.5n
meas tran eb FIND v(epc) AT=337.5n
let hand_fj = (eb - ea) / 4
print hand_fj
.endc
.end
