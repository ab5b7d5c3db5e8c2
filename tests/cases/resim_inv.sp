* Liberty re-simulation bench for cmos_inv at tt: the arc A -> Y at the sign-off input slew
* (0.1 ns between 10 and 90 % of 1.8 V, cmos_signoff_slew_ns) and 10 fF, and the leakage; written
* by hand apart from serec/sim (tests/test_16_resim.py compares what it prints with
* lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definitions (serec/sim/char.py's text): delays between
* the library thresholds, 0.9 V (char.arrival_pct, 50 % of 1.8 V) for a rising input or output
* and 1.6 V (signoff.level_high) for a falling one: cell_rise = Y rising through 0.9 V minus A
* falling through 1.6 V, cell_fall = Y falling through 1.6 V minus A rising through 0.9 V; rising
* transition 10 to 90 %, falling 90 to 80 % of 1.8 V; leakage = the mean over A = 0, 1 of the
* power every source delivers, power clocks at 0 V.
* Own: the input is one PWL with straight 0.125 ns edges (0..100 %) at 2 ns (rising) and 5 ns
* (falling); the transient starts from the operating point, not from a discharged circuit; the
* leakage comes from an operating point of two more copies with their own supply.
* A leakage mean whose magnitude is below ngspice's current resolution, abstol 1 pA times VPWR
* (1.8 pW), is the figure 0 (the characterizer's definition); res_leakage_op is the mean as computed.
* The test fills in {lib}, {netlist} and the {xdut} line (the cell wired by port name).
.lib {lib} tt
.include {netlist}
.temp 25
.option num_threads=1
.subckt dut vgnd vpwr pc pc2 a y
{xdut}
.ends
Vdd vdd 0 1.8
Va a 0 PWL(0 0 2n 0 2.125n 1.8 5n 1.8 5.125n 0)
X1 0 vdd 0 0 a y dut
Cy y 0 10f
Vlkd lkd 0 1.8
Vlki lki 0 1.8
X20 0 lkd 0 0 0 y20 dut
X21 0 lkd 0 0 lki y21 dut
.control
set numdgt=9
tran 0.5p 8n 0 0.5p
meas tran ar WHEN v(a)=0.9 RISE=1
meas tran af WHEN v(a)=1.6 FALL=1
meas tran yf WHEN v(y)=1.6 FALL=1
meas tran yr WHEN v(y)=0.9 RISE=1
meas tran yr10 WHEN v(y)=0.18 RISE=1
meas tran yr90 WHEN v(y)=1.62 RISE=1
meas tran yf90 WHEN v(y)=1.62 FALL=1
meas tran yf80 WHEN v(y)=1.44 FALL=1
let res_cell_fall = yf - ar
let res_cell_rise = yr - af
let res_rise_tr = yr90 - yr10
let res_fall_tr = yf80 - yf90
print res_cell_rise res_cell_fall res_rise_tr res_fall_tr
destroy all
op
let res_leakage_op = -(v(lkd)*i(vlkd) + v(lki)*i(vlki)) / 2
if abs(res_leakage_op) < 1.8e-12
  let res_leakage = 0
else
  let res_leakage = res_leakage_op
end
print res_leakage res_leakage_op
.endc
.end
