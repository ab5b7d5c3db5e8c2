* Liberty re-simulation bench for iecrl_nand2 at tt, written by hand apart from serec/sim
* (tests/test_16_resim.py compares what it prints with lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definitions of the figures (serec/sim/char.py's text: a
* rising rail has arrived when it crosses 0.9 V (char.arrival_pct, 50 % of the 1.8 V peak); the
* rising transition of an I-ECRL output is its clock's own ramp from 10 to 90 % of the peak
* (0.18 to 1.62 V); the clock's ramp start as the reference instant, the worst input vector,
* 20 MHz and 10 fF on each output; the clock pin's internal power is the net energy per cycle PC
* delivers with A toggling every cycle and B held at 1). The sources, the instances and the
* measurements are this file's own.
* Each figure comes from its own copy of the cell in one transient.
* The arc's delay is compared as the cell's own lag: Y's crossing of 0.9 V minus the ideal clock's
* crossing of 0.9 V on the same ramp (12.5 ns after the ramp starts), both measured here, the
* clock on its own source; the worst (largest) over the three vectors. rise_transition: PC's
* source (the arc's clock) from 0.18 V to 1.62 V on the ramp of cycle 1, one figure for every
* vector.
* PC: 20 MHz triangle 0..1.8 V, ramp 0..25 ns, peak 25 ns, valley 50 ns (repeated PWL). PC2: the
* same triangle 25 ns later. Inputs move in PC's valleys in 0.5 ns.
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
* The rails of an input: high (h), low (z), falling at 50 ns (f), rising at 50 ns (r).
Vh h 0 1.8
Vf f 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
Vr r 0 PWL(0 0 49.75n 0 50.25n 1.8)
*
* 1. PC -> Y rising_edge: the three vectors that make Y high (AB = 00, 01, 10), each in cycle 1
*    after AB = 11 in cycle 0 (Y low then); 10 fF on Y and YB.
X00 0 vdd clk clk2 f r f r y00 yb00 dut
X01 0 vdd clk clk2 f r h 0 y01 yb01 dut
X10 0 vdd clk clk2 h 0 f r y10 yb10 dut
Cy00 y00 0 10f
Cyb00 yb00 0 10f
Cy01 y01 0 10f
Cyb01 yb01 0 10f
Cy10 y10 0 10f
Cyb10 yb10 0 10f
* 2. A's capacitance: A rising in the valley with B = 0 and with B = 1, each from its own source.
Vca0 ca0 0 PWL(0 0 49.75n 0 50.25n 1.8)
Vca1 ca1 0 PWL(0 0 49.75n 0 50.25n 1.8)
Xc0 0 vdd clk clk2 ca0 f 0 h yc0 ybc0 dut
Xc1 0 vdd clk clk2 ca1 f h 0 yc1 ybc1 dut
Cyc0 yc0 0 10f
Cybc0 ybc0 0 10f
Cyc1 yc1 0 10f
Cybc1 ybc1 0 10f
* 3. PC's energy: own clock source, PC2 at 0 V, A = 0 1 0 1 0 in cycles 0..4, B = 1; 10 fF each.
Vpce pce 0 PWL(0 0 25n 1.8 50n 0) r=0
Vae ae 0 PWL(0 0 49.75n 0 50.25n 1.8 99.75n 1.8 100.25n 0 149.75n 0 150.25n 1.8 199.75n 1.8 200.25n 0)
Vaeb aeb 0 PWL(0 1.8 49.75n 1.8 50.25n 0 99.75n 0 100.25n 1.8 149.75n 1.8 150.25n 0 199.75n 0 200.25n 1.8)
Xe 0 vdd pce 0 ae aeb h 0 ye ybe dut
Cye ye 0 10f
Cybe ybe 0 10f
.control
set numdgt=9
tran 0.02n 200n 0 0.02n uic
* the whole cycles 2 and 3, valley to valley
let ppc = -v(pce) * i(vpce)
meas tran epc INTEG ppc FROM=100n TO=200n
meas tran x WHEN v(clk)=0.9 RISE=1 TD=50n
meas tran c10 WHEN v(clk)=0.18 RISE=1 TD=50n
meas tran c90 WHEN v(clk)=1.62 RISE=1 TD=50n
meas tran r00 WHEN v(y00)=0.9 RISE=1 TD=50n
meas tran r01 WHEN v(y01)=0.9 RISE=1 TD=50n
meas tran r10 WHEN v(y10)=0.9 RISE=1 TD=50n
meas tran qa0 INTEG i(vca0) FROM=49.5n TO=50.5n
meas tran qa1 INTEG i(vca1) FROM=49.5n TO=50.5n
meas tran read00 FIND v(y00) AT=75n
meas tran read01 FIND v(y01) AT=75n
meas tran read10 FIND v(y10) AT=75n
meas tran readb00 FIND v(yb00) AT=75n
meas tran readb01 FIND v(yb01) AT=75n
meas tran readb10 FIND v(yb10) AT=75n
let res_y_lag_00 = r00 - x
let res_y_lag_01 = r01 - x
let res_y_lag_10 = r10 - x
let res_y_rise_tr = c90 - c10
let res_cap_a_b0 = -qa0 / 1.8
let res_cap_a_b1 = -qa1 / 1.8
let res_energy_pc = epc / 2
let res_y_read_00 = read00
let res_y_read_01 = read01
let res_y_read_10 = read10
let res_yb_read_00 = readb00
let res_yb_read_01 = readb01
let res_yb_read_10 = readb10
print res_y_lag_00 res_y_lag_01 res_y_lag_10
print res_y_rise_tr
print res_cap_a_b0 res_cap_a_b1 res_energy_pc
print res_y_read_00 res_y_read_01 res_y_read_10 res_yb_read_00 res_yb_read_01 res_yb_read_10
.endc
.end
