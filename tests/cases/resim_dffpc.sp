* Liberty re-simulation bench for iecrl_dffpc at tt, written apart from serec/sim
* (tests/test_16_resim.py compares what it prints with lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definitions of the figures (serec/sim/char.py's text).
* The flip-flop's three stages: D -> M on PC, M -> S on PC2, S -> Q on PC, so the D set in the valley
* at 50 ns (cycle 1) is taken at PC's peak at 75 ns, passed on at PC2's peak at 100 ns and read on
* Q at PC's next peak, 125 ns. Q belongs to stage 3, on PC, and its arcs are measured from the PC
* ramp that ends in that read (cycle 2: ramp 100..125 ns): rising_edge = Q crossing 0.9 V
* (char.arrival_pct, 50 % of the 1.8 V peak) after 100 ns, its transition PC's own ramp from 10 to
* 90 % of the peak (0.18 to 1.62 V); falling_edge = Q back below 1.6 V (signoff.level_high) after
* the peak at 125 ns, its transition from 90 % to 80 % of the peak (1.62 to 1.44 V); the vector
* D = 1 after a cycle of D = 0, D held at 1 after it. A clock pin's capacitance = the charge its
* source delivers over its ramp of cycle 1 (PC 50..75 ns, PC2 75..100 ns) with no output load,
* over 1.8 V, D = 1 then 0; D's, the charge over its 0.5 ns edge (+-0.5 ns) at 50 ns over 1.8 V,
* with the load on; internal power = net energy per cycle each clock delivers, D toggling every
* cycle, over cycles 2 and 3 (after the characterizer's two settling periods of this cell);
* leakage = the mean over D = 0, 1 of the power every source delivers with both clocks at 1.8 V.
* 20 MHz, 10 fF on each output.
* Sources, instances and measurements are this file's own; every figure comes from its own copy
* of the cell in one transient, the leakage from an operating point.
* The arcs' delays are compared as the cell's own lag: rising, Q's crossing of 0.9 V minus the
* ideal clock's (PC's) crossing of 0.9 V on the same ramp (12.5 ns after the ramp starts);
* falling, Q's crossing of 1.6 V minus PC's crossing of 1.6 V after the same peak (2.78 ns after
* it); both sides measured here, PC on its own source. rise_transition: PC's source from 0.18 V
* to 1.62 V on its ramp of cycle 2 (100..125 ns).
* Hold of the rail D against PC (the vector D = 1 after D = 0; D decides Q): "right" = at Q's read
* (125 ns) Q >= 1.6 V and QB <= 0.1 V. PC's ramp: up = down = 25 ns, slope 1.8 V / 25 ns =
* 0.072 V/ns; h = 1.6 / 1.8. D high from the valley (an edge 49.75..50.25 ns; for a fall starting
* before 0.5 ns, an edge of 0.5 ns ending 0.25 ns before the fall), then falling from 50 ns + x
* with the clock's falling slope to 0 V, then 0 V; DB low from the valley on; x runs over
* [-up/2, peak - ramp start] = [-12.5, 25] ns; hold_rising = the earliest instant, from 50 ns
* (negative before it), at which D may pass below 1.6 V with the outputs still right,
* x + (1 - h) down (where the cell is right at x = -12.5 ns, that end). The setups of D are not
* measured here: the Liberty takes them from chains of gates on one ramp (serec/sim/depth.py),
* compared by tests/test_27_depth.py.
* The search: a behavioural D source, the instant it moves set by a DC source (ns), the limit
* found by a bisection in ngspice's control loop (each step one transient, 0.05 ns steps, to just
* past the read), 13 halvings (4.6 ps); the instant measured on the waveform of the last passing
* run where D crosses 1.6 V.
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
* 1. the arcs PC -> Q (read at 125 ns) and D's capacitance: D = 0 in cycle 0, 1 from cycle 1 on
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
* 3. the clocks' energy: own clock sources, D = 0 1 0 1 in cycles 0..3 (0 from 200 ns), 10 fF each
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
* 5. hold of D: DB high in cycle 0, low from the valley at 50 ns on
Vdbs dbs 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
*    hold copy: D rising over 0.5 ns from min(49.75 ns, 50 ns + dh - 0.75 ns), falling from
*    50 ns + dh at 0.072 V/ns to 0 V
Vdh dh 0 0
Bdh dhx 0 V = min(1.8 * min(max((time - min(49.75n, 49.25n + v(dh) * 1n)) * 2e9, 0), 1), max(0, 1.8 - (time - 50n - v(dh) * 1n) * 7.2e7))
Xh 0 vdd clk clk2 dhx dbs qh qbh dut
Cqh qh 0 10f
Cqbh qbh 0 10f
.control
set numdgt=9
* right(hi, lo): Q right at its read, the rail D = 1 makes high (Q) >= 1.6 V, QB <= 0.1 V
define right(hi, lo) (hi >= 1.6) & (lo <= 0.1)
* the search's bracket (ns): hold right at hh, wrong at hl (defined before any analysis, so they
* live in the const plot and outlive `destroy all`)
let hl = -12.5
let hh = 25
* the figures' run; the hold copy at its best (x = 25 ns)
alter vdh dc = 25
tran 0.02n 200n 0 0.02n uic
* the rising crossings timed from the ramp's start at 100 ns, the falling ones from the peak at
* 125 ns (TRIG AT): a meas result keeps 7 digits, 0.1 ps of an instant near 122 ns
meas tran x TRIG AT=100n TARG v(clk) VAL=0.9 RISE=1 TD=100n
meas tran xf TRIG AT=125n TARG v(clk) VAL=1.6 FALL=1 TD=125n
meas tran c10 TRIG AT=100n TARG v(clk) VAL=0.18 RISE=1 TD=100n
meas tran c90 TRIG AT=100n TARG v(clk) VAL=1.62 RISE=1 TD=100n
meas tran r TRIG AT=100n TARG v(q1) VAL=0.9 RISE=1 TD=100n
meas tran f TRIG AT=125n TARG v(q1) VAL=1.6 FALL=1 TD=125n
meas tran f90 TRIG AT=125n TARG v(q1) VAL=1.62 FALL=1 TD=125n
meas tran f80 TRIG AT=125n TARG v(q1) VAL=1.44 FALL=1 TD=125n
meas tran qd INTEG i(vd1) FROM=49.5n TO=50.5n
meas tran qpc INTEG i(vpc2) FROM=50n TO=75n
meas tran qpcb INTEG i(vpcb2) FROM=75n TO=100n
meas tran qread FIND v(q1) AT=125n
meas tran qbread FIND v(qb1) AT=125n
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
destroy all
* the search's near end: x = 25 ns must be right (the input at its best)
alter vdh dc = 25
tran 0.05n 126n 0 0.05n uic
meas tran yh FIND v(qh) AT=125n
meas tran ybh FIND v(qbh) AT=125n
let res_ends_pass = right(yh, ybh)
print res_ends_pass
destroy all
* the far end: x = -12.5 ns
alter vdh dc = -12.5
tran 0.05n 126n 0 0.05n uic
meas tran yh FIND v(qh) AT=125n
meas tran ybh FIND v(qbh) AT=125n
let res_early_right_d = right(yh, ybh)
print res_early_right_d
* a search right at its far end takes that end as its figure: both ends of its bracket there
if res_early_right_d
  let hh = hl
end
destroy all
let n = 0
while n < 13
  let mh = (hl + hh) / 2
  alter vdh dc = $&mh
  tran 0.05n 126n 0 0.05n uic
  meas tran yh FIND v(qh) AT=125n
  meas tran ybh FIND v(qbh) AT=125n
  if right(yh, ybh)
    let hh = mh
  else
    let hl = mh
  end
  destroy all
  let n = n + 1
end
* the last right input, measured where it crosses 1.6 V
alter vdh dc = $&hh
tran 0.05n 126n 0 0.05n uic
meas tran gone WHEN v(dhx)=1.6 FALL=1
meas tran yh FIND v(qh) AT=125n
meas tran ybh FIND v(qbh) AT=125n
let res_last_right = right(yh, ybh)
let res_hold_rising_d = gone - 50n
let res_hold_step_d = hh - hl
print res_hold_rising_d res_last_right res_hold_step_d
.endc
.end
