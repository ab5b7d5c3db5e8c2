* Liberty re-simulation bench for iecrl_buf at tt, written by hand apart from serec/sim
* (tests/test_16_resim.py compares what it prints with lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definitions of the figures (serec/sim/char.py's text:
* a rising rail has arrived when it crosses 0.9 V (char.arrival_pct, 50 % of the 1.8 V peak), a
* falling rail has gone when it falls below 1.6 V (signoff.level_high); the rising transition of
* an I-ECRL output is its clock's own ramp from 10 to 90 % of the peak (0.18 to 1.62 V), the
* falling transition the output's own from 90 to 80 % (1.62 to 1.44 V); the clock's ramp start
* and peak as the reference instants, the sign-off point 20 MHz and 10 fF on each output). The
* sources, the way the instances are laid out and the measurements are this file's own.
* Every figure comes from its own copy of the cell in one transient (each copy has the sources
* it needs), so one run covers them all; the leakage from a DC operating point.
* The arcs' delays are compared as the cell's own lag: rising, Y's crossing of 0.9 V minus the
* ideal clock's crossing of 0.9 V on the same ramp (12.5 ns after the ramp starts); falling, Y's
* crossing of 1.6 V minus the clock's crossing of 1.6 V after the same peak (2.78 ns after it);
* both sides measured here, the clock on its own source. rise_transition: PC's source (the arc's
* clock) from 0.18 V to 1.62 V on the ramp of cycle 1.
* PC: 20 MHz triangle 0..1.8 V, ramp 0..25 ns, peak 25 ns, valley 50 ns (repeated PWL; ngspice 45's
* PULSE with PW 0 does not return to 0 V). PC2: the same triangle 25 ns later.
* Cycle 0 is 0..50 ns, cycle 1 50..100 ns; inputs move in the valley at 50 ns in 0.5 ns.
* The test fills in {lib}, {netlist} and the {xdut} line (the cell wired by port name).
.lib {lib} tt
.include {netlist}
.temp 25
.option num_threads=1
.subckt dut vgnd vpwr pc pc2 a ab y yb
{xdut}
.ends
Vdd vdd 0 1.8
Vclk clk 0 PWL(0 0 25n 1.8 50n 0) r=0
Vclk2 clk2 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
*
* 1. The arc PC -> Y (rising_edge and falling_edge) and A's capacitance: A = 0 in cycle 0, 1 in
*    cycle 1 (the only vector that makes Y high, from the one that makes it low); 10 fF each.
Va1 a1 0 PWL(0 0 49.75n 0 50.25n 1.8)
Vab1 ab1 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
X1 0 vdd clk clk2 a1 ab1 y1 yb1 dut
Cy1 y1 0 10f
Cyb1 yb1 0 10f
* 2. AB's capacitance: AB rises in the valley (A = 1 then 0).
Va2 a2 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
Vab2 ab2 0 PWL(0 0 49.75n 0 50.25n 1.8)
X2 0 vdd clk clk2 a2 ab2 y2 yb2 dut
Cy2 y2 0 10f
Cyb2 yb2 0 10f
* 3. PC's (and PC2's) capacitance: own clock sources, no load, A = 1 then 0.
Vpc3 pc3 0 PWL(0 0 25n 1.8 50n 0) r=0
Vpc23 pc23 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
Va3 a3 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
Vab3 ab3 0 PWL(0 0 49.75n 0 50.25n 1.8)
X3 0 vdd pc3 pc23 a3 ab3 y3 yb3 dut
* 4. Leakage: both clocks and VPWR held at 1.8 V, one copy per input vector, own supplies; the
*    figure is the mean over the two vectors of the power every source delivers.
*    A leakage mean whose magnitude is below ngspice's current resolution, abstol 1 pA times VPWR
*    (1.8 pW), is the figure 0 (the characterizer's definition); res_leakage_op is the mean as computed.
Vlkd lkd 0 1.8
Vlkc lkc 0 1.8
Vlkc2 lkc2 0 1.8
Vlki lki 0 1.8
X40 0 lkd lkc lkc2 0 lki y40 yb40 dut
X41 0 lkd lkc lkc2 lki 0 y41 yb41 dut
Cy40 y40 0 10f
Cyb40 yb40 0 10f
Cy41 y41 0 10f
Cyb41 yb41 0 10f
.control
set numdgt=9
tran 0.02n 110n 0 0.02n uic
meas tran x WHEN v(clk)=0.9 RISE=1 TD=50n
meas tran xf WHEN v(clk)=1.6 FALL=1 TD=75n
meas tran c10 WHEN v(clk)=0.18 RISE=1 TD=50n
meas tran c90 WHEN v(clk)=1.62 RISE=1 TD=50n
meas tran r WHEN v(y1)=0.9 RISE=1 TD=50n
meas tran f WHEN v(y1)=1.6 FALL=1 TD=75n
meas tran f90 WHEN v(y1)=1.62 FALL=1 TD=75n
meas tran f80 WHEN v(y1)=1.44 FALL=1 TD=75n
meas tran qa INTEG i(va1) FROM=49.5n TO=50.5n
meas tran qab INTEG i(vab2) FROM=49.5n TO=50.5n
meas tran qpc INTEG i(vpc3) FROM=50n TO=75n
meas tran qpc2 INTEG i(vpc23) FROM=75n TO=100n
meas tran y1read FIND v(y1) AT=75n
meas tran yb1read FIND v(yb1) AT=75n
let res_y_lag = r - x
let res_y_rise_tr = c90 - c10
let res_y_fall_lag = f - xf
let res_y_fall_tr = f80 - f90
let res_cap_a = -qa / 1.8
let res_cap_ab = -qab / 1.8
let res_cap_pc = -qpc / 1.8
let res_cap_pc2 = -qpc2 / 1.8
let res_y_read = y1read
let res_yb_read = yb1read
print res_y_lag res_y_rise_tr res_y_fall_lag res_y_fall_tr
print res_cap_a res_cap_ab res_cap_pc res_cap_pc2 res_y_read res_yb_read
destroy all
op
let res_leakage_op = -(v(lkd)*i(vlkd) + v(lkc)*i(vlkc) + v(lkc2)*i(vlkc2) + v(lki)*i(vlki)) / 2
if abs(res_leakage_op) < 1.8e-12
  let res_leakage = 0
else
  let res_leakage = res_leakage_op
end
let res_lk_y41 = v(y41)
let res_lk_yb40 = v(yb40)
print res_leakage res_leakage_op res_lk_y41 res_lk_yb40
.endc
.end
