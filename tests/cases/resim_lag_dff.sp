* Own-lag bench of iecrl_dff at tt (PC2 -> Q rising_edge: Q belongs to stage 2, on PC2):
* D = 1 after D = 0,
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
.subckt dut vgnd vpwr pc pc2 d db q qb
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
* 20 MHz, 2 fF on Q and QB
X20_2_1 0 vdd c20 cc20 r20 f20 q20_2_1 qb20_2_1 dut
Cq20_2_1 q20_2_1 0 2f
Cqb20_2_1 qb20_2_1 0 2f
* 20 MHz, 40 fF on Q and QB
X20_40_1 0 vdd c20 cc20 r20 f20 q20_40_1 qb20_40_1 dut
Cq20_40_1 q20_40_1 0 40f
Cqb20_40_1 qb20_40_1 0 40f
* 40 MHz, 2 fF on Q and QB
X40_2_1 0 vdd c40 cc40 r40 f40 q40_2_1 qb40_2_1 dut
Cq40_2_1 q40_2_1 0 2f
Cqb40_2_1 qb40_2_1 0 2f
* 40 MHz, 40 fF on Q and QB
X40_40_1 0 vdd c40 cc40 r40 f40 q40_40_1 qb40_40_1 dut
Cq40_40_1 q40_40_1 0 40f
Cqb40_40_1 qb40_40_1 0 40f
.control
set numdgt=9
* steps of at most 0.1 ns (T/500 at 20 MHz): the lags are within 0.25 ps of 20 ps steps' (iecrl_mux2)
tran 0.1n 100.5n 0 0.1n uic
* the ideal clock's crossing of 0.9 V on the output's ramp of cycle 1, at each frequency
meas tran x20 WHEN v(cc20)=0.9 RISE=1 TD=75n
meas tran x40 WHEN v(cc40)=0.9 RISE=1 TD=37.5n
meas tran t20_2_1 WHEN v(q20_2_1)=0.9 RISE=1 TD=75n
meas tran h20_2_1 FIND v(q20_2_1) AT=100n
meas tran l20_2_1 FIND v(qb20_2_1) AT=100n
meas tran t20_40_1 WHEN v(q20_40_1)=0.9 RISE=1 TD=75n
meas tran h20_40_1 FIND v(q20_40_1) AT=100n
meas tran l20_40_1 FIND v(qb20_40_1) AT=100n
meas tran t40_2_1 WHEN v(q40_2_1)=0.9 RISE=1 TD=37.5n
meas tran h40_2_1 FIND v(q40_2_1) AT=50n
meas tran l40_2_1 FIND v(qb40_2_1) AT=50n
meas tran t40_40_1 WHEN v(q40_40_1)=0.9 RISE=1 TD=37.5n
meas tran h40_40_1 FIND v(q40_40_1) AT=50n
meas tran l40_40_1 FIND v(qb40_40_1) AT=50n
let res_clock_20 = x20 - 75n
let res_clock_40 = x40 - 37.5n
let res_lag_20_2_1 = t20_2_1 - x20
let res_hi_20_2_1 = h20_2_1
let res_lo_20_2_1 = l20_2_1
let res_lag_20_40_1 = t20_40_1 - x20
let res_hi_20_40_1 = h20_40_1
let res_lo_20_40_1 = l20_40_1
let res_lag_40_2_1 = t40_2_1 - x40
let res_hi_40_2_1 = h40_2_1
let res_lo_40_2_1 = l40_2_1
let res_lag_40_40_1 = t40_40_1 - x40
let res_hi_40_40_1 = h40_40_1
let res_lo_40_40_1 = l40_40_1
print res_clock_20 res_clock_40
print res_lag_20_2_1 res_hi_20_2_1 res_lo_20_2_1
print res_lag_20_40_1 res_hi_20_40_1 res_lo_20_40_1
print res_lag_40_2_1 res_hi_40_2_1 res_lo_40_2_1
print res_lag_40_40_1 res_hi_40_40_1 res_lo_40_40_1
.endc
.end
