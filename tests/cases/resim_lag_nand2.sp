* Own-lag bench of iecrl_nand2 and n2n2p_nand2 (the same pins and function) at tt, PC -> Y
* rising_edge: AB = 00, 01, 10 after AB = 11,
* written by hand apart from serec/sim (tests/test_16_resim.py compares what it prints with
* lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definitions (serec/sim/char.py's text): the rail the
* function makes high has arrived when it crosses 0.9 V (char.arrival_pct, 50 % of the 1.8 V peak)
* after the start of its clock's ramp; the worst (largest) over the vectors that make it high, each
* after a cycle of a vector that makes it low, inputs changing in the valley before; the load on
* both outputs; a point of the table is a frequency and a load. Sources, instances and measurements
* are this file's own.
* The figure compared is the cell's OWN LAG: the output's crossing of 0.9 V minus the ideal
* power clock's crossing of 0.9 V on the same ramp, both measured here on this deck's waveforms
* (the clock is an ideal source: half its ramp after the ramp starts, 12.5 ns at 20 MHz, 6.25 ns
* at 40 MHz). Each point and vector is its own copy of the cell, all in one transient;
* res_lag_<MHz>_<fF>_<vector>, and the two rails at the read (the clock's peak): res_hi_ (the rail
* that must be high), res_lo_; res_clock_<MHz>: the clock's crossing after its ramp starts.
* Points: 20 and 40 MHz, 2 and 40 fF (see tests/resim.py, LAG_POINTS). Inputs change in the
* valley at T (50 ns, 25 ns) in 0.5 ns; a rail that keeps its value is tied to 1.8 V (h) or 0.
* The test fills in {lib}, {netlist} and the {xdut} line (the cell wired by port name).
.lib {lib} tt
.include {netlist}
.temp 25
.option num_threads=1
.subckt dut vgnd vpwr pc pc2 a ab b bb y yb
{xdut}
.ends
Vdd vdd 0 1.8
* 20 MHz: PC ramps 0..25 ns, peak 25 ns, valley 50 ns; PC2 the same triangle 25 ns later
Vc20 c20 0 PWL(0 0 25n 1.8 50n 0) r=0
Vcc20 cc20 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
Vr20 r20 0 PWL(0 0 49.75n 0 50.25n 1.8)
Vf20 f20 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
* 40 MHz: PC ramps 0..12.5 ns, peak 12.5 ns, valley 25 ns; PC2 the same triangle 12.5 ns later
Vc40 c40 0 PWL(0 0 12.5n 1.8 25n 0) r=0
Vcc40 cc40 0 PWL(0 0 12.5n 0 25n 1.8 37.5n 0) r=12.5n
Vr40 r40 0 PWL(0 0 24.75n 0 25.25n 1.8)
Vf40 f40 0 PWL(0 1.8 24.75n 1.8 25.25n 0)
Vh h 0 1.8
* 20 MHz, 2 fF on Y and YB
X20_2_00 0 vdd c20 cc20 f20 r20 f20 r20 y20_2_00 yb20_2_00 dut
Cy20_2_00 y20_2_00 0 2f
Cyb20_2_00 yb20_2_00 0 2f
X20_2_01 0 vdd c20 cc20 f20 r20 h 0 y20_2_01 yb20_2_01 dut
Cy20_2_01 y20_2_01 0 2f
Cyb20_2_01 yb20_2_01 0 2f
X20_2_10 0 vdd c20 cc20 h 0 f20 r20 y20_2_10 yb20_2_10 dut
Cy20_2_10 y20_2_10 0 2f
Cyb20_2_10 yb20_2_10 0 2f
* 20 MHz, 40 fF on Y and YB
X20_40_00 0 vdd c20 cc20 f20 r20 f20 r20 y20_40_00 yb20_40_00 dut
Cy20_40_00 y20_40_00 0 40f
Cyb20_40_00 yb20_40_00 0 40f
X20_40_01 0 vdd c20 cc20 f20 r20 h 0 y20_40_01 yb20_40_01 dut
Cy20_40_01 y20_40_01 0 40f
Cyb20_40_01 yb20_40_01 0 40f
X20_40_10 0 vdd c20 cc20 h 0 f20 r20 y20_40_10 yb20_40_10 dut
Cy20_40_10 y20_40_10 0 40f
Cyb20_40_10 yb20_40_10 0 40f
* 40 MHz, 2 fF on Y and YB
X40_2_00 0 vdd c40 cc40 f40 r40 f40 r40 y40_2_00 yb40_2_00 dut
Cy40_2_00 y40_2_00 0 2f
Cyb40_2_00 yb40_2_00 0 2f
X40_2_01 0 vdd c40 cc40 f40 r40 h 0 y40_2_01 yb40_2_01 dut
Cy40_2_01 y40_2_01 0 2f
Cyb40_2_01 yb40_2_01 0 2f
X40_2_10 0 vdd c40 cc40 h 0 f40 r40 y40_2_10 yb40_2_10 dut
Cy40_2_10 y40_2_10 0 2f
Cyb40_2_10 yb40_2_10 0 2f
* 40 MHz, 40 fF on Y and YB
X40_40_00 0 vdd c40 cc40 f40 r40 f40 r40 y40_40_00 yb40_40_00 dut
Cy40_40_00 y40_40_00 0 40f
Cyb40_40_00 yb40_40_00 0 40f
X40_40_01 0 vdd c40 cc40 f40 r40 h 0 y40_40_01 yb40_40_01 dut
Cy40_40_01 y40_40_01 0 40f
Cyb40_40_01 yb40_40_01 0 40f
X40_40_10 0 vdd c40 cc40 h 0 f40 r40 y40_40_10 yb40_40_10 dut
Cy40_40_10 y40_40_10 0 40f
Cyb40_40_10 yb40_40_10 0 40f
.control
set numdgt=9
* steps of at most 0.1 ns (T/500 at 20 MHz): the lags are within 0.25 ps of 20 ps steps' (iecrl_mux2)
tran 0.1n 75.5n 0 0.1n uic
* the ideal clock's crossing of 0.9 V on the output's ramp of cycle 1, at each frequency
meas tran x20 WHEN v(c20)=0.9 RISE=1 TD=50n
meas tran x40 WHEN v(c40)=0.9 RISE=1 TD=25n
meas tran t20_2_00 WHEN v(y20_2_00)=0.9 RISE=1 TD=50n
meas tran h20_2_00 FIND v(y20_2_00) AT=75n
meas tran l20_2_00 FIND v(yb20_2_00) AT=75n
meas tran t20_2_01 WHEN v(y20_2_01)=0.9 RISE=1 TD=50n
meas tran h20_2_01 FIND v(y20_2_01) AT=75n
meas tran l20_2_01 FIND v(yb20_2_01) AT=75n
meas tran t20_2_10 WHEN v(y20_2_10)=0.9 RISE=1 TD=50n
meas tran h20_2_10 FIND v(y20_2_10) AT=75n
meas tran l20_2_10 FIND v(yb20_2_10) AT=75n
meas tran t20_40_00 WHEN v(y20_40_00)=0.9 RISE=1 TD=50n
meas tran h20_40_00 FIND v(y20_40_00) AT=75n
meas tran l20_40_00 FIND v(yb20_40_00) AT=75n
meas tran t20_40_01 WHEN v(y20_40_01)=0.9 RISE=1 TD=50n
meas tran h20_40_01 FIND v(y20_40_01) AT=75n
meas tran l20_40_01 FIND v(yb20_40_01) AT=75n
meas tran t20_40_10 WHEN v(y20_40_10)=0.9 RISE=1 TD=50n
meas tran h20_40_10 FIND v(y20_40_10) AT=75n
meas tran l20_40_10 FIND v(yb20_40_10) AT=75n
meas tran t40_2_00 WHEN v(y40_2_00)=0.9 RISE=1 TD=25n
meas tran h40_2_00 FIND v(y40_2_00) AT=37.5n
meas tran l40_2_00 FIND v(yb40_2_00) AT=37.5n
meas tran t40_2_01 WHEN v(y40_2_01)=0.9 RISE=1 TD=25n
meas tran h40_2_01 FIND v(y40_2_01) AT=37.5n
meas tran l40_2_01 FIND v(yb40_2_01) AT=37.5n
meas tran t40_2_10 WHEN v(y40_2_10)=0.9 RISE=1 TD=25n
meas tran h40_2_10 FIND v(y40_2_10) AT=37.5n
meas tran l40_2_10 FIND v(yb40_2_10) AT=37.5n
meas tran t40_40_00 WHEN v(y40_40_00)=0.9 RISE=1 TD=25n
meas tran h40_40_00 FIND v(y40_40_00) AT=37.5n
meas tran l40_40_00 FIND v(yb40_40_00) AT=37.5n
meas tran t40_40_01 WHEN v(y40_40_01)=0.9 RISE=1 TD=25n
meas tran h40_40_01 FIND v(y40_40_01) AT=37.5n
meas tran l40_40_01 FIND v(yb40_40_01) AT=37.5n
meas tran t40_40_10 WHEN v(y40_40_10)=0.9 RISE=1 TD=25n
meas tran h40_40_10 FIND v(y40_40_10) AT=37.5n
meas tran l40_40_10 FIND v(yb40_40_10) AT=37.5n
let res_clock_20 = x20 - 50n
let res_clock_40 = x40 - 25n
let res_lag_20_2_00 = t20_2_00 - x20
let res_hi_20_2_00 = h20_2_00
let res_lo_20_2_00 = l20_2_00
let res_lag_20_2_01 = t20_2_01 - x20
let res_hi_20_2_01 = h20_2_01
let res_lo_20_2_01 = l20_2_01
let res_lag_20_2_10 = t20_2_10 - x20
let res_hi_20_2_10 = h20_2_10
let res_lo_20_2_10 = l20_2_10
let res_lag_20_40_00 = t20_40_00 - x20
let res_hi_20_40_00 = h20_40_00
let res_lo_20_40_00 = l20_40_00
let res_lag_20_40_01 = t20_40_01 - x20
let res_hi_20_40_01 = h20_40_01
let res_lo_20_40_01 = l20_40_01
let res_lag_20_40_10 = t20_40_10 - x20
let res_hi_20_40_10 = h20_40_10
let res_lo_20_40_10 = l20_40_10
let res_lag_40_2_00 = t40_2_00 - x40
let res_hi_40_2_00 = h40_2_00
let res_lo_40_2_00 = l40_2_00
let res_lag_40_2_01 = t40_2_01 - x40
let res_hi_40_2_01 = h40_2_01
let res_lo_40_2_01 = l40_2_01
let res_lag_40_2_10 = t40_2_10 - x40
let res_hi_40_2_10 = h40_2_10
let res_lo_40_2_10 = l40_2_10
let res_lag_40_40_00 = t40_40_00 - x40
let res_hi_40_40_00 = h40_40_00
let res_lo_40_40_00 = l40_40_00
let res_lag_40_40_01 = t40_40_01 - x40
let res_hi_40_40_01 = h40_40_01
let res_lo_40_40_01 = l40_40_01
let res_lag_40_40_10 = t40_40_10 - x40
let res_hi_40_40_10 = h40_40_10
let res_lo_40_40_10 = l40_40_10
print res_clock_20 res_clock_40
print res_lag_20_2_00 res_hi_20_2_00 res_lo_20_2_00
print res_lag_20_2_01 res_hi_20_2_01 res_lo_20_2_01
print res_lag_20_2_10 res_hi_20_2_10 res_lo_20_2_10
print res_lag_20_40_00 res_hi_20_40_00 res_lo_20_40_00
print res_lag_20_40_01 res_hi_20_40_01 res_lo_20_40_01
print res_lag_20_40_10 res_hi_20_40_10 res_lo_20_40_10
print res_lag_40_2_00 res_hi_40_2_00 res_lo_40_2_00
print res_lag_40_2_01 res_hi_40_2_01 res_lo_40_2_01
print res_lag_40_2_10 res_hi_40_2_10 res_lo_40_2_10
print res_lag_40_40_00 res_hi_40_40_00 res_lo_40_40_00
print res_lag_40_40_01 res_hi_40_40_01 res_lo_40_40_01
print res_lag_40_40_10 res_hi_40_40_10 res_lo_40_40_10
.endc
.end
