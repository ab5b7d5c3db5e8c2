* Liberty re-simulation bench for tie at tt: its leakage, written by hand apart from serec/sim
* (tests/test_16_resim.py compares what it prints with lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definition (serec/sim/char.py's text): the power every
* source delivers at the operating point, power clocks at 0 V, 10 fF on HI and LO.
* A leakage mean whose magnitude is below ngspice's current resolution, abstol 1 pA times VPWR
* (1.8 pW), is the figure 0 (the characterizer's definition); res_leakage_op is the mean as computed.
* The tie's devices are all on at zero bias: its operating point's power is noise of either sign
* around 1e-17 W, so its figure is 0.
* The test fills in {lib}, {netlist} and the {xdut} line (the cell wired by port name).
.lib {lib} tt
.include {netlist}
.temp 25
.option num_threads=1
.subckt dut vgnd vpwr pc pc2 hi lo
{xdut}
.ends
Vdd vdd 0 1.8
X1 0 vdd 0 0 hi lo dut
Chi hi 0 10f
Clo lo 0 10f
.control
set numdgt=9
op
let res_leakage_op = -v(vdd) * i(vdd)
if abs(res_leakage_op) < 1.8e-12
  let res_leakage = 0
else
  let res_leakage = res_leakage_op
end
let res_hi = v(hi)
let res_lo = v(lo)
print res_leakage res_leakage_op res_hi res_lo
.endc
.end
