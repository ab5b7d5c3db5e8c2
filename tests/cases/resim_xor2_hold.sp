* Hold of iecrl_xor2's input rail A against PC at tt, 20 MHz, 10 fF on each output, re-simulated
* by hand apart from serec/sim (tests/test_16_resim.py compares the printed figure with
* lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definitions (serec/sim/char.py's text). A rail decides an
* output in the vectors where flipping it flips the output: A (rail high) with B = 0 and B = 1.
* Cycle 0 holds the vector with A flipped (A = 0), cycle 1 (from the valley at 50 ns) the vector.
* "Right" = at PC's peak of cycle 1 (75 ns) the rail the function makes high is >= 1.6 V and the
* other <= 0.1 V. PC's ramp: up = down = 25 ns, slope 1.8 V / 25 ns = 0.072 V/ns; h = 1.6 / 1.8.
* hold: A high from the valley (an edge 49.75..50.25 ns; for a fall starting before 0.5 ns, an
* edge of 0.5 ns ending 0.25 ns before the fall), then falling from 50 ns + x with the clock's
* falling slope to 0 V; AB low all of cycle 1; x runs over [-up/2, peak - ramp start] =
* [-12.5, 25] ns; hold_rising = the earliest instant, from 50 ns (negative before it), at which A
* may pass below 1.6 V (signoff.level_high, the falling threshold) with the outputs still right,
* x + (1 - h) down (where the cell is right at x = -12.5 ns, that end); the worst (largest) over
* the two vectors.
* The setups of A are not measured here: the Liberty takes them from chains of gates on one ramp
* (serec/sim/depth.py), compared by tests/test_27_depth.py.
* Own method: the dropping inputs are behavioural sources, the instants they move set by DC
* sources (ns), and the two limits are found at once by bisections run side by side in ngspice's
* control loop (each step one transient of two copies of the cell), 13 halvings (4.6 ps; the
* characterizer: 10, 37 ps); the instants are measured on the waveforms of the last passing runs
* where A crosses 1.6 V.
* PC: 20 MHz triangle 0..1.8 V (repeated PWL), peak at 25 ns + k x 50 ns.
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
* AB: high in cycle 0, low from the valley at 50 ns
Vab ab 0 PWL(0 1.8 49.75n 1.8 50.25n 0)
Vh h 0 1.8
* hold copies: A rising over 0.5 ns from min(49.75 ns, 50 ns + dh - 0.75 ns), falling from
* 50 ns + dh at 0.072 V/ns to 0 V
Vdh0 dh0 0 0
Vdh1 dh1 0 0
Bah0 ah0 0 V = min(1.8 * min(max((time - min(49.75n, 49.25n + v(dh0) * 1n)) * 2e9, 0), 1), max(0, 1.8 - (time - 50n - v(dh0) * 1n) * 7.2e7))
Bah1 ah1 0 V = min(1.8 * min(max((time - min(49.75n, 49.25n + v(dh1) * 1n)) * 2e9, 0), 1), max(0, 1.8 - (time - 50n - v(dh1) * 1n) * 7.2e7))
Xh0 0 vdd clk clk2 ah0 ab 0 h yh0 ybh0 dut
Xh1 0 vdd clk clk2 ah1 ab h 0 yh1 ybh1 dut
Cyh0 yh0 0 10f
Cybh0 ybh0 0 10f
Cyh1 yh1 0 10f
Cybh1 ybh1 0 10f
.control
set numdgt=9
* right(hi, lo): an output right at PC's peak, the rail the function makes high >= 1.6 V and the
* other <= 0.1 V (B = 0: Y = 1; B = 1: Y = 0). Each run moves every copy to its own instant (ns).
define right(hi, lo) (hi >= 1.6) & (lo <= 0.1)
* brackets (ns): hold right at hh, wrong at hl (defined before any analysis, so they live in the
* const plot and outlive each run's `destroy all`)
let hl0 = -12.5
let hh0 = 25
let hl1 = -12.5
let hh1 = 25
* the near ends: x = 25 ns must be right (the input at its best)
alter vdh0 dc = 25
alter vdh1 dc = 25
tran 0.05n 76n 0 0.05n uic
meas tran g0 FIND v(yh0) AT=75n
meas tran gb0 FIND v(ybh0) AT=75n
meas tran g1 FIND v(yh1) AT=75n
meas tran gb1 FIND v(ybh1) AT=75n
let res_ends_pass = right(g0, gb0) & right(gb1, g1)
print res_ends_pass
destroy all
* the far ends: x = -12.5 ns
alter vdh0 dc = -12.5
alter vdh1 dc = -12.5
tran 0.05n 76n 0 0.05n uic
meas tran g0 FIND v(yh0) AT=75n
meas tran gb0 FIND v(ybh0) AT=75n
meas tran g1 FIND v(yh1) AT=75n
meas tran gb1 FIND v(ybh1) AT=75n
let res_early_right_b0 = right(g0, gb0)
let res_early_right_b1 = right(gb1, g1)
print res_early_right_b0 res_early_right_b1
* a copy right at its far end takes that end as its figure: both ends of its bracket there
if res_early_right_b0
  let hh0 = hl0
end
if res_early_right_b1
  let hh1 = hl1
end
destroy all
let n = 0
while n < 13
  let mh0 = (hl0 + hh0) / 2
  let mh1 = (hl1 + hh1) / 2
  alter vdh0 dc = $&mh0
  alter vdh1 dc = $&mh1
  tran 0.05n 76n 0 0.05n uic
  meas tran g0 FIND v(yh0) AT=75n
  meas tran gb0 FIND v(ybh0) AT=75n
  meas tran g1 FIND v(yh1) AT=75n
  meas tran gb1 FIND v(ybh1) AT=75n
  if right(g0, gb0)
    let hh0 = mh0
  else
    let hl0 = mh0
  end
  if right(gb1, g1)
    let hh1 = mh1
  else
    let hl1 = mh1
  end
  destroy all
  let n = n + 1
end
* the last right inputs, measured where they cross 1.6 V
alter vdh0 dc = $&hh0
alter vdh1 dc = $&hh1
tran 0.05n 76n 0 0.05n uic
meas tran ah0 WHEN v(ah0)=1.6 FALL=1
meas tran ah1 WHEN v(ah1)=1.6 FALL=1
meas tran g0 FIND v(yh0) AT=75n
meas tran gb0 FIND v(ybh0) AT=75n
meas tran g1 FIND v(yh1) AT=75n
meas tran gb1 FIND v(ybh1) AT=75n
let res_last_right = right(g0, gb0) & right(gb1, g1)
let res_hold_rising_b0 = ah0 - 50n
let res_hold_rising_b1 = ah1 - 50n
let res_hold_step_b0 = hh0 - hl0
let res_hold_step_b1 = hh1 - hl1
print res_hold_rising_b0 res_hold_rising_b1 res_last_right
print res_hold_step_b0 res_hold_step_b1
.endc
.end
