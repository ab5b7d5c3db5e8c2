* Liberty re-simulation bench for iecrl_dff at tt, written by hand apart from serec/sim
* (tests/test_16_resim.py compares what it prints with lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definitions of the figures (serec/sim/char.py's text):
* Q belongs to stage 2, on PC2, so its arcs are from PC2: rising_edge = Q crossing 0.9 V
* (char.arrival_pct, 50 % of the 1.8 V peak) after the start of PC2's ramp, its transition PC2's
* own ramp from 10 to 90 % of the peak (0.18 to 1.62 V); falling_edge = Q back below 1.6 V
* (signoff.level_high) after PC2's peak, its transition from 90 % to 80 % of the peak (1.62 to
* 1.44 V); the vector D = 1 after a cycle of D = 0; a clock pin's capacitance = the charge its
* source delivers over its ramp with no output load, over 1.8 V; an input's, the charge over its
* 0.5 ns edge (+-0.5 ns) over 1.8 V; internal power = net energy per cycle each clock delivers,
* D toggling every cycle; leakage = the mean over D = 0, 1 of the power every source delivers
* with both clocks at 1.8 V. 20 MHz, 10 fF on each output. Sources, instances and measurements are
* this file's own; every figure comes from its own copy of the cell in one transient, the leakage
* from an operating point.
* The arcs' delays are compared as the cell's own lag: rising, Q's crossing of 0.9 V minus the
* ideal clock's (PC2's) crossing of 0.9 V on the same ramp (12.5 ns after the ramp starts);
* falling, Q's crossing of 1.6 V minus PC2's crossing of 1.6 V after the same peak (2.78 ns after
* it); both sides measured here, PC2 on its own source. rise_transition: PC2's source from 0.18 V
* to 1.62 V on its ramp of cycle 1 (75..100 ns).
* PC: 20 MHz triangle 0..1.8 V, ramp 0..25 ns, peak 25 ns, valley 50 ns (repeated PWL). PC2: the
* same triangle 25 ns later (ramp 75..100 ns in cycle 1). D moves in PC's valleys in 0.5 ns.
* The test fills in {lib}, {netlist} and the {xdut} line (the cell wired by port name).
.lib {lib} tt
.include {netlist}
.temp 25
.option num_threads=1
.subckt dut vgnd vpwr pc pc2 d db q qb
{xdut}
.ends
Vdd vdd 0 1.8
Vclk clk 0 PWL(0 0 25n 1.8 50n 0) r=0
Vclk2 clk2 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
* 1. the arcs PC2 -> Q and D's capacitance: D = 0 in cycle 0, 1 in cycle 1
Vd1 d1 0 PWL(0 0 49.75n 0 50.25n 1.8)
Vdb1 db1 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
X1 0 vdd clk clk2 d1 db1 q1 qb1 dut
Cq1 q1 0 10f
Cqb1 qb1 0 10f
* 2. the clocks' capacitance: own clock sources, no load, D = 1 then 0
Vpc2 pc2 0 PWL(0 0 25n 1.8 50n 0) r=0
Vpcb2 pcb2 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
Vd2 d2 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
Vdb2 db2 0 PWL(0 0 49.75n 0 50.25n 1.8)
X2 0 vdd pc2 pcb2 d2 db2 q2 qb2 dut
* 3. the clocks' energy: own clock sources, D = 0 1 0 1 0 in cycles 0..4, 10 fF each
Vpc3 pc3 0 PWL(0 0 25n 1.8 50n 0) r=0
Vpcb3 pcb3 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
Vd3 d3 0 PWL(0 0 49.75n 0 50.25n 1.8 99.75n 1.8 100.25n 0 149.75n 0 150.25n 1.8 199.75n 1.8 200.25n 0)
Vdb3 db3 0 PWL(0 1.8 49.75n 1.8 50.25n 0 99.75n 0 100.25n 1.8 149.75n 1.8 150.25n 0 199.75n 0 200.25n 1.8)
X3 0 vdd pc3 pcb3 d3 db3 q3 qb3 dut
Cq3 q3 0 10f
Cqb3 qb3 0 10f
* 4. leakage: VPWR and both clocks at 1.8 V, one copy per D, own supplies
*    A leakage mean whose magnitude is below ngspice's current resolution, abstol 1 pA times VPWR
*    (1.8 pW), is the figure 0 (the characterizer's definition); res_leakage_op is the mean as computed.
Vlkd lkd 0 1.8
Vlkc lkc 0 1.8
Vlkc2 lkc2 0 1.8
Vlki lki 0 1.8
X40 0 lkd lkc lkc2 0 lki q40 qb40 dut
X41 0 lkd lkc lkc2 lki 0 q41 qb41 dut
.control
set numdgt=9
tran 0.02n 200n 0 0.02n uic
meas tran x WHEN v(clk2)=0.9 RISE=1 TD=75n
meas tran xf WHEN v(clk2)=1.6 FALL=1 TD=100n
meas tran c10 WHEN v(clk2)=0.18 RISE=1 TD=75n
meas tran c90 WHEN v(clk2)=1.62 RISE=1 TD=75n
meas tran r WHEN v(q1)=0.9 RISE=1 TD=75n
meas tran f WHEN v(q1)=1.6 FALL=1 TD=100n
meas tran f90 WHEN v(q1)=1.62 FALL=1 TD=100n
meas tran f80 WHEN v(q1)=1.44 FALL=1 TD=100n
meas tran qd INTEG i(vd1) FROM=49.5n TO=50.5n
meas tran qpc INTEG i(vpc2) FROM=50n TO=75n
meas tran qpcb INTEG i(vpcb2) FROM=75n TO=100n
meas tran qread FIND v(q1) AT=100n
meas tran qbread FIND v(qb1) AT=100n
let p1 = -v(pc3) * i(vpc3)
let p2 = -v(pcb3) * i(vpcb3)
* the whole cycles 2 and 3, PC's valley to valley (PC2's too: it is at its peak then, so each
* clock is counted over two whole periods of its own)
meas tran e1 INTEG p1 FROM=100n TO=200n
meas tran e2 INTEG p2 FROM=100n TO=200n
let res_q_lag = r - x
let res_q_rise_tr = c90 - c10
let res_q_fall_lag = f - xf
let res_q_fall_tr = f80 - f90
let res_cap_d = -qd / 1.8
let res_cap_pc = -qpc / 1.8
let res_cap_pc2 = -qpcb / 1.8
let res_energy_pc = e1 / 2
let res_energy_pc2 = e2 / 2
let res_q_read = qread
let res_qb_read = qbread
print res_q_lag res_q_rise_tr res_q_fall_lag res_q_fall_tr
print res_cap_d res_cap_pc res_cap_pc2 res_energy_pc res_energy_pc2 res_q_read res_qb_read
destroy all
op
let res_leakage_op = -(v(lkd)*i(vlkd) + v(lkc)*i(vlkc) + v(lkc2)*i(vlkc2) + v(lki)*i(vlki)) / 2
if abs(res_leakage_op) < 1.8e-12
  let res_leakage = 0
else
  let res_leakage = res_leakage_op
end
print res_leakage res_leakage_op
.endc
.end
