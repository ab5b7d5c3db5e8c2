* Liberty re-simulation bench for iecrl_xor2 at tt: the arc PC -> Y (rising_edge), written by
* hand apart from serec/sim (tests/test_16_resim.py compares what it prints with
* lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definitions (serec/sim/char.py's text): Y has arrived
* when it crosses 0.9 V (char.arrival_pct, 50 % of the 1.8 V peak) after the start of PC's ramp;
* the worst (largest) over the vectors that make Y high (AB = 01, 10), each after a cycle of
* AB = 00 (Y low); 20 MHz, 10 fF on each output; the rising transition of an I-ECRL output is its
* clock's own ramp from 10 to 90 % of the peak (0.18 to 1.62 V). Sources, instances and
* measurements are this file's own: both vectors run side by side in one transient, each in its
* own copy of the cell.
* The arc's delay is compared as the cell's own lag: Y's crossing of 0.9 V minus the ideal clock's
* crossing of 0.9 V on the same ramp (12.5 ns after the ramp starts), both measured here, the
* clock on its own source. rise_transition: PC's source (the arc's clock) from 0.18 V to 1.62 V
* on the ramp of cycle 1; and the same of a 100 MHz PC source (the table's fastest clock; the
* Liberty's row of 100 MHz and 2 fF is compared with it).
* And the leakage: the mean over the four vectors of the power every source delivers at the
* operating point with both clocks and VPWR at 1.8 V, one copy per vector with its own supplies.
* A leakage mean whose magnitude is below ngspice's current resolution, abstol 1 pA times VPWR
* (1.8 pW), is the figure 0 (the characterizer's definition); res_leakage_op is the mean as computed.
* PC: 20 MHz triangle 0..1.8 V, ramp 0..25 ns, peak 25 ns, valley 50 ns (repeated PWL). PC2: the
* same triangle 25 ns later. Inputs move in the valley at 50 ns in 0.5 ns.
* The test fills in {lib}, {netlist} and the {xdut} line (the cell wired by port name).
.lib {lib} tt
.include {netlist}
.temp 25
.option num_threads=1
.subckt dut vgnd vpwr pc pc2 a ab b bb y yb
{xdut}
.ends
Vdd vdd 0 1.8
Vclk clk 0 PWL(0 0 25n 1.8 50n 0) r=0
Vclk2 clk2 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
* an input rail that rises (r) or falls (f) at 50 ns
Vr r 0 PWL(0 0 49.75n 0 50.25n 1.8)
Vf f 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
Vh h 0 1.8
* AB = 01: B rises; AB = 10: A rises
X01 0 vdd clk clk2 0 h r f y01 yb01 dut
X10 0 vdd clk clk2 r f 0 h y10 yb10 dut
Cy01 y01 0 10f
Cyb01 yb01 0 10f
Cy10 y10 0 10f
Cyb10 yb10 0 10f
* 100 MHz: PC ramps 0..5 ns, peaks at 5 ns, valley at 10 ns; cycle 1 is 10..20 ns
Vclkf clkf 0 PWL(0 0 5n 1.8 10n 0) r=0
* leakage: VPWR, PC, PC2 and every high input rail at 1.8 V from their own sources; AB = 00 .. 11
Vlkd lkd 0 1.8
Vlkc lkc 0 1.8
Vlkc2 lkc2 0 1.8
Vlki lki 0 1.8
Xlk00 0 lkd lkc lkc2 0 lki 0 lki ylk00 yblk00 dut
Xlk01 0 lkd lkc lkc2 0 lki lki 0 ylk01 yblk01 dut
Xlk10 0 lkd lkc lkc2 lki 0 0 lki ylk10 yblk10 dut
Xlk11 0 lkd lkc lkc2 lki 0 lki 0 ylk11 yblk11 dut
Cylk00 ylk00 0 10f
Cyblk00 yblk00 0 10f
Cylk01 ylk01 0 10f
Cyblk01 yblk01 0 10f
Cylk10 ylk10 0 10f
Cyblk10 yblk10 0 10f
Cylk11 ylk11 0 10f
Cyblk11 yblk11 0 10f
.control
set numdgt=9
tran 0.02n 76n 0 0.02n uic
meas tran x WHEN v(clk)=0.9 RISE=1 TD=50n
meas tran c10 WHEN v(clk)=0.18 RISE=1 TD=50n
meas tran c90 WHEN v(clk)=1.62 RISE=1 TD=50n
meas tran r01 WHEN v(y01)=0.9 RISE=1 TD=50n
meas tran r10 WHEN v(y10)=0.9 RISE=1 TD=50n
meas tran read01 FIND v(y01) AT=75n
meas tran read10 FIND v(y10) AT=75n
meas tran readb01 FIND v(yb01) AT=75n
meas tran readb10 FIND v(yb10) AT=75n
meas tran cf10 WHEN v(clkf)=0.18 RISE=1 TD=10n
meas tran cf90 WHEN v(clkf)=1.62 RISE=1 TD=10n
let res_y_lag_01 = r01 - x
let res_y_lag_10 = r10 - x
let res_y_rise_tr = c90 - c10
let res_y100_rise_tr = cf90 - cf10
let res_y_read_01 = read01
let res_y_read_10 = read10
let res_yb_read_01 = readb01
let res_yb_read_10 = readb10
print res_y_lag_01 res_y_lag_10 res_y_rise_tr res_y100_rise_tr
print res_y_read_01 res_y_read_10 res_yb_read_01 res_yb_read_10
destroy all
op
let res_leakage_op = -(v(lkd)*i(vlkd) + v(lkc)*i(vlkc) + v(lkc2)*i(vlkc2) + v(lki)*i(vlki)) / 4
if abs(res_leakage_op) < 1.8e-12
  let res_leakage = 0
else
  let res_leakage = res_leakage_op
end
* the copies' outputs: the rail the function makes high (Y = A xor B for 01 and 10, YB for 00 and
* 11) and the other
let res_lk_hi_00 = v(yblk00)
let res_lk_hi_01 = v(ylk01)
let res_lk_hi_10 = v(ylk10)
let res_lk_hi_11 = v(yblk11)
let res_lk_lo_00 = v(ylk00)
let res_lk_lo_01 = v(yblk01)
let res_lk_lo_10 = v(yblk10)
let res_lk_lo_11 = v(ylk11)
print res_leakage res_leakage_op
print res_lk_hi_00 res_lk_hi_01 res_lk_hi_10 res_lk_hi_11 res_lk_lo_00 res_lk_lo_01 res_lk_lo_10 res_lk_lo_11
.endc
.end
