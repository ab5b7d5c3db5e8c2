# Broken copies of tech/sky130_16t.yaml, one changed entry each: `path` (the keys down to it) set
# to `value`, or removed (`remove: true`). `serec rules check` must refuse each, every error line
# naming `names` (default: the changed entry). The table itself is the case just inside.
below_kit: {path: [rules, licon.11], value: 0.05}
corner_temp: {path: [corners, ss, temp], value: hot}
missing_key: {path: [rules, li.3], remove: true}
negative: {path: [rules, poly.2], value: -0.21}
offgrid: {path: [rules, met1.2], value: 0.142}
pc_width: {path: [template, power_clocks, width], value: 0.23}     # 0.23 um: no via1 lands on it
row_height: {path: [template, row_height], value: 5.1}
# PC2 on track 14 keeps exactly met1.2 from the VPWR rail: one track up, or one 5 nm step wider,
# does not; on track 13 it is within met1.2 of PC on 12
pc2_rail_track: {path: [template, power_clocks, tracks, PC2], value: 15, names: template.power_clocks.tracks.PC2}
pc2_one_step_wider: {path: [template, power_clocks, width], value: 0.265, names: template.power_clocks.tracks.PC2}
pc2_beside_pc: {path: [template, power_clocks, tracks, PC2], value: 13, names: template.power_clocks.tracks.PC2}
# PC's rise + high + fall is exactly one period: a hundredth more does not fit
pc_longer_than_a_period: {path: [clocking, PC, high], value: 0.01, names: clocking.PC}
pc2_no_waveform: {path: [clocking, PC2], remove: true, names: clocking.PC2}
# the characterization grid, limits and SDC constants (serec char, the SDC)
loads_not_rising: {path: [char, loads_ff], value: [2, 10, 5, 20, 40]}
max_cap_not_largest_load: {path: [char, max_capacitance_ff], value: 39.99, names: char.max_capacitance_ff}
freqs_without_signoff: {path: [char, freqs_mhz], value: [5, 10, 40, 60, 100], names: char.freqs_mhz}
loads_without_signoff: {path: [char, loads_ff], value: [2, 5, 20, 40], names: char.loads_ff}
cmos_slew_off_list: {path: [char, cmos_signoff_slew_ns], value: 0.11}
slew_upside_down: {path: [char, slew_pct], value: [90, 10]}
slew_fall_at_100: {path: [char, slew_fall_pct], value: [80, 100]}
arrival_at_0: {path: [char, arrival_pct], value: 0}
arrival_at_100: {path: [char, arrival_pct], value: 100}
arrival_not_a_number: {path: [char, arrival_pct], value: half}
arrival_missing: {path: [char, arrival_pct], remove: true}
no_search_steps: {path: [char, search_steps], remove: true}
derate_early_late_swapped: {path: [corners, ss, derate], value: {early: 1.05, late: 0.95}}
derate_word: {path: [corners, tt, derate], value: nothing}
liberty_name_missing: {path: [corners, tt, liberty], remove: true}
sdc_missing: {path: [sdc], remove: true}
uncertainty_negative: {path: [sdc, clock_uncertainty_ns], value: -0.25}
# the size boxes (sizing:): each key's range and step, the widest fingers
sizing_missing: {path: [sizing], remove: true}
sizing_min_below_difftap2: {path: [sizing, keys, wn, min], value: 0.21, names: sizing.keys.wn}
sizing_step_off_grid: {path: [sizing, keys, wp, step], value: 0.212, names: sizing.keys.wp}
sizing_lp_max_off_step: {path: [sizing, keys, lp, max], value: 0.505}
# an L of 0.65 leaves no licon.11 between a gate and the contacts a column pitch away
sizing_lp_too_long: {path: [sizing, keys, lp, max], value: 0.65, names: sizing.keys.lp}
sizing_max_x_below_default: {path: [sizing, keys, wn, max_x], value: 0.5, names: sizing.keys.wn}
sizing_no_ln: {path: [sizing, keys, ln], remove: true}
sizing_unknown_cell: {path: [sizing, cells], value: [iecrl_buf, iecrl_mux9]}
sizing_finger_below_difftap2: {path: [sizing, finger, n], value: 0.4}
sizing_cell_max_off_step: {path: [sizing, cell_max, iecrl_xor2, wp], value: 1.3}
sizing_cell_max_below_default: {path: [sizing, cell_max, iecrl_xor2, wp], value: 0.21}
# serec size's search settings (size_loop:): counts of at least 1, moves a whole number of steps,
# the long-L factor on the lp step (1.2 x 0.15 = 0.18 is; 1.25 x 0.15 = 0.1875 is not)
size_loop_missing: {path: [size_loop], remove: true}
size_loop_no_iterations: {path: [size_loop, iterations], value: 0}
size_loop_stall_not_a_count: {path: [size_loop, stall], value: 2.5}
size_loop_move_off_step: {path: [size_loop, moves, wn], value: 0.3}
size_loop_move_missing: {path: [size_loop, moves], value: {wn: 0.42, wp: 0.42}, names: size_loop.moves}
size_loop_ll_off_step: {path: [size_loop, ll_factor], value: 1.25}
size_loop_ll_not_longer: {path: [size_loop, ll_factor], value: 1.0}
# hvtp (the hvt cells' P1/P2): the kit's hvtp.1 and hvtp.2 (KLayout) and hvtp.4 (Magic), one step below
hvtp_narrow: {path: [rules, hvtp.1], value: 0.375}
hvtp_close: {path: [rules, hvtp.2], value: 0.375}
hvtp_gate_close: {path: [rules, hvtp.4], value: 0.355}
hvtp_missing: {path: [rules, hvtp.2], remove: true}
