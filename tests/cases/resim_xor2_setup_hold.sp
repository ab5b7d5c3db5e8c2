* Setup and hold of iecrl_xor2's input rail A against PC at tt, 20 MHz, 10 fF on each output,
* re-simulated by hand apart from serec/sim (tests/test_16_resim.py compares the printed figures
* with lib/serec_tt_025C_1v80.lib).
* Shared with the characterizer: only the definitions (serec/sim/char.py's text). A rail decides an
* output in the vectors where flipping it flips the output: A (rail high) with B = 0 and B = 1.
* Cycle 0 holds the vector with A flipped (A = 0), cycle 1 (from the valley at 50 ns) the vector.
* "Right" = at PC's peak of cycle 1 (75 ns) the rail the function makes high is >= 1.6 V and the
* other <= 0.1 V. PC's ramp: up = down = 25 ns, slope 1.8 V / 25 ns = 0.072 V/ns; h = 1.6 / 1.8.
* setup: A stays low into cycle 1 and rises d after the ramp start (50 ns) with the clock's slope
* (PC's ramp delayed by d), following PC down where it meets PC's fall; AB low all of cycle 1.
* The latest start that still reaches 1.6 V before PC's fall is reach = (1 - h)(up + down)
* = 5.5555556 ns; d runs over [0, reach], and where the cell is still right at d = reach that end
* is the figure. setup_rising = minus the arrival (A reaching 1.6 V) after 50 ns, setup_falling =
* the arrival before PC's peak at 75 ns; each the worst (largest) over the vectors.
* hold: A high from the valley (an edge 49.75..50.25 ns; for a fall starting before 0.5 ns, an
* edge of 0.5 ns ending 0.25 ns before the fall), then falling from 50 ns + x with the clock's
* falling slope to 0 V; x runs over [-up/2, peak - ramp start] = [-12.5, 25] ns; hold_rising = the
* earliest instant, from 50 ns (negative before it), at which A may pass below 1.6 V with the
* outputs still right, x + (1 - h) down (where the cell is right at x = -12.5 ns, that end); the
* worst (largest).
* Own method: the late and the dropping inputs are behavioural sources, the instants they move
* set by DC sources (ns), and the four limits are found at once by bisections run side by side
* in ngspice's control loop (each step one transient of four copies of the cell), 13 halvings
* (setup 0.7 ps, hold 4.6 ps; the characterizer: 10, 5.4 ps and 37 ps); the arrivals are measured
* on the waveforms of the last passing runs where they cross 1.6 V (for setup, A's rise before PC
* clips it).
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
* setup copies: A low, then rising at 0.072 V/ns from 50 ns + ds, never above PC (in cycle 1)
Vds0 ds0 0 0
Vds1 ds1 0 0
Bas0 as0 0 V = min(max(0, (time - 50n - v(ds0) * 1n) * 7.2e7), v(clk))
Bas1 as1 0 V = min(max(0, (time - 50n - v(ds1) * 1n) * 7.2e7), v(clk))
* ... and A's rise before PC clips it, where the arrival is read (at d = reach the clipped rail
* only touches 1.6 V, at its top)
Brs0 rs0 0 V = max(0, (time - 50n - v(ds0) * 1n) * 7.2e7)
Brs1 rs1 0 V = max(0, (time - 50n - v(ds1) * 1n) * 7.2e7)
Xs0 0 vdd clk clk2 as0 ab 0 h ys0 ybs0 dut
Xs1 0 vdd clk clk2 as1 ab h 0 ys1 ybs1 dut
* hold copies: A rising over 0.5 ns from min(49.75 ns, 50 ns + dh - 0.75 ns), falling from
* 50 ns + dh at 0.072 V/ns to 0 V
Vdh0 dh0 0 0
Vdh1 dh1 0 0
Bah0 ah0 0 V = min(1.8 * min(max((time - min(49.75n, 49.25n + v(dh0) * 1n)) * 2e9, 0), 1), max(0, 1.8 - (time - 50n - v(dh0) * 1n) * 7.2e7))
Bah1 ah1 0 V = min(1.8 * min(max((time - min(49.75n, 49.25n + v(dh1) * 1n)) * 2e9, 0), 1), max(0, 1.8 - (time - 50n - v(dh1) * 1n) * 7.2e7))
Xh0 0 vdd clk clk2 ah0 ab 0 h yh0 ybh0 dut
Xh1 0 vdd clk clk2 ah1 ab h 0 yh1 ybh1 dut
Cys0 ys0 0 10f
Cybs0 ybs0 0 10f
Cys1 ys1 0 10f
Cybs1 ybs1 0 10f
Cyh0 yh0 0 10f
Cybh0 ybh0 0 10f
Cyh1 yh1 0 10f
Cybh1 ybh1 0 10f
.control
set numdgt=9
* right(hi, lo): an output right at PC's peak, the rail the function makes high >= 1.6 V and the
* other <= 0.1 V (B = 0: Y = 1; B = 1: Y = 0). Each run moves every copy to its own instant (ns).
define right(hi, lo) (hi >= 1.6) & (lo <= 0.1)
* brackets (ns): setup right at sl, wrong at sh; hold right at hh, wrong at hl (defined before
* any analysis, so they live in the const plot and outlive each run's `destroy all`)
let sl0 = 0
let sh0 = 5.5555556
let sl1 = 0
let sh1 = 5.5555556
let hl0 = -12.5
let hh0 = 25
let hl1 = -12.5
let hh1 = 25
* the ends: setup d = 0 and hold x = 25 ns must be right (the input at its best)
alter vds0 dc = 0
alter vds1 dc = 0
alter vdh0 dc = 25
alter vdh1 dc = 25
tran 0.05n 76n 0 0.05n uic
meas tran y0 FIND v(ys0) AT=75n
meas tran yb0 FIND v(ybs0) AT=75n
meas tran y1 FIND v(ys1) AT=75n
meas tran yb1 FIND v(ybs1) AT=75n
meas tran g0 FIND v(yh0) AT=75n
meas tran gb0 FIND v(ybh0) AT=75n
meas tran g1 FIND v(yh1) AT=75n
meas tran gb1 FIND v(ybh1) AT=75n
let res_ends_pass = right(y0, yb0) & right(yb1, y1) & right(g0, gb0) & right(gb1, g1)
print res_ends_pass
destroy all
* the far ends: setup d = reach, hold x = -12.5 ns
alter vds0 dc = 5.5555556
alter vds1 dc = 5.5555556
alter vdh0 dc = -12.5
alter vdh1 dc = -12.5
tran 0.05n 76n 0 0.05n uic
meas tran y0 FIND v(ys0) AT=75n
meas tran yb0 FIND v(ybs0) AT=75n
meas tran y1 FIND v(ys1) AT=75n
meas tran yb1 FIND v(ybs1) AT=75n
meas tran g0 FIND v(yh0) AT=75n
meas tran gb0 FIND v(ybh0) AT=75n
meas tran g1 FIND v(yh1) AT=75n
meas tran gb1 FIND v(ybh1) AT=75n
let res_reach_right_b0 = right(y0, yb0)
let res_reach_right_b1 = right(yb1, y1)
let res_early_right_b0 = right(g0, gb0)
let res_early_right_b1 = right(gb1, g1)
print res_reach_right_b0 res_reach_right_b1 res_early_right_b0 res_early_right_b1
* a copy right at its far end takes that end as its figure: both ends of its bracket there
if res_reach_right_b0
  let sl0 = sh0
end
if res_reach_right_b1
  let sl1 = sh1
end
if res_early_right_b0
  let hh0 = hl0
end
if res_early_right_b1
  let hh1 = hl1
end
destroy all
let n = 0
while n < 13
  let ms0 = (sl0 + sh0) / 2
  let ms1 = (sl1 + sh1) / 2
  let mh0 = (hl0 + hh0) / 2
  let mh1 = (hl1 + hh1) / 2
  alter vds0 dc = $&ms0
  alter vds1 dc = $&ms1
  alter vdh0 dc = $&mh0
  alter vdh1 dc = $&mh1
  tran 0.05n 76n 0 0.05n uic
  meas tran y0 FIND v(ys0) AT=75n
  meas tran yb0 FIND v(ybs0) AT=75n
  meas tran y1 FIND v(ys1) AT=75n
  meas tran yb1 FIND v(ybs1) AT=75n
  meas tran g0 FIND v(yh0) AT=75n
  meas tran gb0 FIND v(ybh0) AT=75n
  meas tran g1 FIND v(yh1) AT=75n
  meas tran gb1 FIND v(ybh1) AT=75n
  if right(y0, yb0)
    let sl0 = ms0
  else
    let sh0 = ms0
  end
  if right(yb1, y1)
    let sl1 = ms1
  else
    let sh1 = ms1
  end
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
* the last right inputs, measured where they cross 1.6 V (run past the latest, 77.8 ns)
alter vds0 dc = $&sl0
alter vds1 dc = $&sl1
alter vdh0 dc = $&hh0
alter vdh1 dc = $&hh1
tran 0.05n 80n 0 0.05n uic
meas tran as0 WHEN v(rs0)=1.6 RISE=1 TD=50n
meas tran as1 WHEN v(rs1)=1.6 RISE=1 TD=50n
meas tran ah0 WHEN v(ah0)=1.6 FALL=1
meas tran ah1 WHEN v(ah1)=1.6 FALL=1
meas tran y0 FIND v(ys0) AT=75n
meas tran yb0 FIND v(ybs0) AT=75n
meas tran y1 FIND v(ys1) AT=75n
meas tran yb1 FIND v(ybs1) AT=75n
meas tran g0 FIND v(yh0) AT=75n
meas tran gb0 FIND v(ybh0) AT=75n
meas tran g1 FIND v(yh1) AT=75n
meas tran gb1 FIND v(ybh1) AT=75n
let res_last_right = right(y0, yb0) & right(yb1, y1) & right(g0, gb0) & right(gb1, g1)
let res_setup_rising_b0 = -(as0 - 50n)
let res_setup_rising_b1 = -(as1 - 50n)
let res_setup_falling_b0 = 75n - as0
let res_setup_falling_b1 = 75n - as1
let res_hold_rising_b0 = ah0 - 50n
let res_hold_rising_b1 = ah1 - 50n
let res_setup_step_b0 = sh0 - sl0
let res_setup_step_b1 = sh1 - sl1
let res_hold_step_b0 = hh0 - hl0
let res_hold_step_b1 = hh1 - hl1
print res_setup_rising_b0 res_setup_rising_b1 res_setup_falling_b0 res_setup_falling_b1
print res_hold_rising_b0 res_hold_rising_b1 res_last_right
print res_setup_step_b0 res_setup_step_b1 res_hold_step_b0 res_hold_step_b1
.endc
.end
