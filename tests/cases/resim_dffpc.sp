* Liberty re-simulation bench for iecrl_dffpc at tt, written apart from serec/sim
* (tests/test_16_resim.py compares what it prints with lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definitions of the figures (serec/sim/char.py's text).
* The flip-flop's three stages: D -> M on PC, M -> S on PC2, S -> Q on PC, so the D set in the valley
* at 50 ns (cycle 1) is taken at PC's peak at 75 ns, passed on at PC2's peak at 100 ns and read on
* Q at PC's next peak, 125 ns. Q belongs to stage 3, on PC, and its arcs are measured from the PC
* ramp that ends in that read (cycle 2: ramp 100..125 ns): rising_edge = Q reaching 1.6 V
* (signoff.level_high) after 100 ns, its transition from its last rise through 10 % of the 1.8 V
* peak between 75 and 125 ns to 90 %; falling_edge = Q back below 1.6 V after the peak at 125 ns,
* its transition from 90 % to 80 % of the peak; the vector D = 1 after a cycle of D = 0, D held
* at 1 after it. A clock pin's capacitance = the charge its source delivers over its ramp of
* cycle 1 (PC 50..75 ns, PC2 75..100 ns) with no output load, over 1.8 V, D = 1 then 0; D's, the
* charge over its 0.5 ns edge (+-0.5 ns) at 50 ns over 1.8 V, with the load on; internal power =
* net energy per cycle each clock delivers, D toggling every cycle, over cycles 2 and 3 (after
* the characterizer's two settling periods of this cell); leakage = the mean over D = 0, 1 of
* the power every source delivers with both clocks at 1.8 V. 20 MHz, 10 fF on each output.
* Sources, instances and measurements are this file's own; every figure comes from its own copy
* of the cell in one transient, the leakage from an operating point.
* The arcs' delays are compared as the cell's own lag: Q's crossing of 1.6 V minus the ideal
* clock's (PC's) crossing of 1.6 V on the same ramp (rising) or after the same peak (falling),
* both measured here, PC on its own source (22.22 ns after the ramp starts, 2.78 after the peak).
* Setup and hold of the rail D against PC (the vector D = 1 after D = 0; D decides Q): "right" =
* at Q's read (125 ns) Q >= 1.6 V and QB <= 0.1 V. PC's ramp: up = down = 25 ns, slope
* 1.8 V / 25 ns = 0.072 V/ns; h = 1.6 / 1.8.
* setup: D stays low into cycle 1 and rises d after the ramp start (50 ns) with the clock's slope
* (PC's ramp delayed by d), following PC's fall down to 0 V where it meets it, then 0 V; DB low
* from the valley at 50 ns on. The latest start that still reaches 1.6 V before PC's fall is
* reach = (1 - h)(up + down) = 5.5555556 ns; d runs over [0, reach], and where the cell is still
* right at d = reach that end is the figure. setup_rising = minus the arrival (D reaching 1.6 V)
* after 50 ns, setup_falling = the arrival before PC's peak at 75 ns.
* hold: D high from the valley (an edge 49.75..50.25 ns; for a fall starting before 0.5 ns, an
* edge of 0.5 ns ending 0.25 ns before the fall), then falling from 50 ns + x with the clock's
* falling slope to 0 V, then 0 V; DB low from the valley on; x runs over [-up/2, peak - ramp
* start] = [-12.5, 25] ns; hold_rising = the earliest instant, from 50 ns (negative before it),
* at which D may pass below 1.6 V with the outputs still right, x + (1 - h) down (where the cell
* is right at x = -12.5 ns, that end).
* The searches: behavioural D sources, the instants they move set by DC sources (ns), both limits
* found at once by bisections run side by side in ngspice's control loop (each step one transient,
* 0.05 ns steps, to just past the read), 13 halvings (setup 0.7 ps, hold 4.6 ps); the arrivals
* measured on the waveforms of the last passing runs where they cross 1.6 V (for setup, D's rise
* before PC clips it).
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
* 5. setup and hold of D: DB high in cycle 0, low from the valley at 50 ns on
Vdbs dbs 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
*    setup copy: D low, then rising at 0.072 V/ns from 50 ns + ds, never above PC's fall of
*    cycle 1 (1.8 V at 75 ns to 0 V at 100 ns), 0 V after it
Vds ds 0 0
Bds dsx 0 V = max(0, min((time - 50n - v(ds) * 1n) * 7.2e7, 1.8 - (time - 75n) * 7.2e7))
*    ... and D's rise before PC clips it, where the arrival is read (at d = reach the clipped
*    rail only touches 1.6 V, at its top)
Brs rs 0 V = max(0, (time - 50n - v(ds) * 1n) * 7.2e7)
Xs 0 vdd clk clk2 dsx dbs qs qbs dut
Cqs qs 0 10f
Cqbs qbs 0 10f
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
* the searches' brackets (ns): setup right at sl, wrong at sh; hold right at hh, wrong at hl
* (defined before any analysis, so they live in the const plot and outlive `destroy all`)
let sl = 0
let sh = 5.5555556
let hl = -12.5
let hh = 25
* the figures' run; the search copies at their best (setup d = 0, hold x = 25 ns)
alter vds dc = 0
alter vdh dc = 25
tran 0.02n 200n 0 0.02n uic
* the rising crossings timed from the ramp's start at 100 ns, the falling ones from the peak at
* 125 ns (TRIG AT): a meas result keeps 7 digits, 0.1 ps of an instant near 122 ns
meas tran x TRIG AT=100n TARG v(clk) VAL=1.6 RISE=1 TD=100n
meas tran xf TRIG AT=125n TARG v(clk) VAL=1.6 FALL=1 TD=125n
meas tran r TRIG AT=100n TARG v(q1) VAL=1.6 RISE=1 TD=100n
meas tran r10 WHEN v(q1)=0.18 RISE=LAST FROM=75n TO=125n
meas tran r90 TRIG AT=100n TARG v(q1) VAL=1.62 RISE=1 TD=100n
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
let res_q_rise_tr = r90 + 100n - r10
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
* the searches' near ends: setup d = 0 and hold x = 25 ns must be right (the input at its best)
alter vds dc = 0
alter vdh dc = 25
tran 0.05n 126n 0 0.05n uic
meas tran ys FIND v(qs) AT=125n
meas tran ybs FIND v(qbs) AT=125n
meas tran yh FIND v(qh) AT=125n
meas tran ybh FIND v(qbh) AT=125n
let res_ends_pass = right(ys, ybs) & right(yh, ybh)
print res_ends_pass
destroy all
* the far ends: setup d = reach, hold x = -12.5 ns
alter vds dc = 5.5555556
alter vdh dc = -12.5
tran 0.05n 126n 0 0.05n uic
meas tran ys FIND v(qs) AT=125n
meas tran ybs FIND v(qbs) AT=125n
meas tran yh FIND v(qh) AT=125n
meas tran ybh FIND v(qbh) AT=125n
let res_reach_right_d = right(ys, ybs)
let res_early_right_d = right(yh, ybh)
print res_reach_right_d res_early_right_d
* a search right at its far end takes that end as its figure: both ends of its bracket there
if res_reach_right_d
  let sl = sh
end
if res_early_right_d
  let hh = hl
end
destroy all
let n = 0
while n < 13
  let ms = (sl + sh) / 2
  let mh = (hl + hh) / 2
  alter vds dc = $&ms
  alter vdh dc = $&mh
  tran 0.05n 126n 0 0.05n uic
  meas tran ys FIND v(qs) AT=125n
  meas tran ybs FIND v(qbs) AT=125n
  meas tran yh FIND v(qh) AT=125n
  meas tran ybh FIND v(qbh) AT=125n
  if right(ys, ybs)
    let sl = ms
  else
    let sh = ms
  end
  if right(yh, ybh)
    let hh = mh
  else
    let hl = mh
  end
  destroy all
  let n = n + 1
end
* the last right inputs, measured where they cross 1.6 V
alter vds dc = $&sl
alter vdh dc = $&hh
tran 0.05n 126n 0 0.05n uic
meas tran arr WHEN v(rs)=1.6 RISE=1 TD=50n
meas tran gone WHEN v(dhx)=1.6 FALL=1
meas tran ys FIND v(qs) AT=125n
meas tran ybs FIND v(qbs) AT=125n
meas tran yh FIND v(qh) AT=125n
meas tran ybh FIND v(qbh) AT=125n
let res_last_right = right(ys, ybs) & right(yh, ybh)
let res_setup_rising_d = -(arr - 50n)
let res_setup_falling_d = 75n - arr
let res_hold_rising_d = gone - 50n
let res_setup_step_d = sh - sl
let res_hold_step_d = hh - hl
print res_setup_rising_d res_setup_falling_d res_hold_rising_d res_last_right
print res_setup_step_d res_hold_step_d
.endc
.end
