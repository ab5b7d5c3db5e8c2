# serec rule table for sky130A, 16-track rows. The one source of every layout number.
# Units: um (areas um^2). Rule names are the kit's (Magic sky130A.tech / KLayout sky130A_mr.drc),
# with the periphery manual's 'difftap' for Magic's 'diff/tap'.
kit: sky130A
grid: 0.005

# GDS layer / datatype, by the kit's layer names
layers:
  nwell: [64, 20]
  nwell.label: [64, 5]
  nwell.pin: [64, 16]
  pwell.pin: [122, 16]
  pwell.label: [64, 59]
  diff: [65, 20]
  tap: [65, 44]
  poly: [66, 20]
  licon1: [66, 44]
  li1: [67, 20]
  li1.label: [67, 5]
  li1.pin: [67, 16]
  mcon: [67, 44]
  met1: [68, 20]
  met1.label: [68, 5]
  met1.pin: [68, 16]
  nsdm: [93, 44]
  psdm: [94, 20]
  npc: [95, 20]
  hvtp: [78, 44]
  areaid.standardc: [81, 4]
  prBoundary: [235, 4]

# Kit rules the drawing uses; each must be at or above the kit's own value.
rules:
  nwell.1: 0.84        # nwell width
  nwell.2a: 1.27       # nwell spacing
  difftap.1: 0.15      # diff/tap width
  difftap.2: 0.42      # transistor width
  difftap.3: 0.27      # diff/tap spacing
  difftap.8: 0.18      # nwell enclosure of pdiff
  difftap.9: 0.34      # ndiff spacing to nwell
  difftap.10: 0.18     # nwell enclosure of ntap
  difftap.11: 0.13     # ptap spacing to nwell
  poly.1a: 0.15        # poly width (minimum L)
  poly.2: -0.21        # poly spacing
  poly.4: 0.075        # field poly spacing to diff
  poly.7: 0.25         # diff extension beyond gate
  poly.8: 0.13         # poly endcap beyond diff
  licon.1: 0.17        # licon size
  licon.2: 0.17        # licon spacing
  licon.5a: 0.04       # diff enclosure of licon
  licon.5c: 0.06       # diff enclosure of licon, one direction
  licon.7: 0.12        # tap enclosure of licon, one direction
  licon.8: 0.05        # poly enclosure of licon
  licon.8a: 0.08       # poly enclosure of licon, one direction
  licon.9: 0.235       # poly licon spacing to pdiff
  licon.11: 0.055      # diff licon spacing to gate
  licon.14: 0.19       # poly licon spacing to diff
  npc.1: 0.27          # npc width
  npc.2: 0.27          # npc spacing
  licon.4: 0.09        # diff licon spacing to npc
  nsdm.2: 0.38         # nsdm width
  psdm.2: 0.38         # psdm width
  nsdm.1: 0.38         # nsdm spacing
  psdm.1: 0.38         # psdm spacing
  nsd.10b: 0.07011     # ntap area (um^2)
  psd.10b: 0.07011     # ptap area (um^2)
  li.1: 0.17           # li1 width
  li.3: 0.17           # li1 spacing
  li.5: 0.08           # li1 enclosure of licon, one direction
  li.6: 0.0561         # li1 area (um^2)
  mcon.1: 0.17         # mcon size
  mcon.2: 0.19         # mcon spacing
  met1.1: 0.14         # met1 width
  met1.2: 0.14         # met1 spacing
  met1.4: 0.03         # met1 enclosure of mcon
  met1.5: 0.06         # met1 enclosure of mcon, one direction
  met1.6: 0.083        # met1 area (um^2)
  via.1a: 0.15         # via1 size
  via.4a: 0.055        # met1 enclosure of via1

# The 16-track template
template:
  site: {name: serec16t, width: 0.46}
  tracks: {count: 16, pitch: 0.34, offset: 0.17}   # horizontal met1 tracks
  row_height: 5.44
  access: {x_pitch: 0.46, x_offset: 0.23}          # vertical grid of pin access (met2/li1 tracks)
  rails: {met1_width: 0.48, li1_width: 0.17}       # VGND at y=0, VPWR at y=row_height
  power_clocks:
    width: 0.26                                    # met1: a via1 (0.15) with 0.055 on each side lands on it
    tracks: {PC: 12, PC2: 14}                      # every other track: gates on PC, the dff's second stage on PC2
  nwell: {bottom: 2.69, top_extension: 0.19}
  implant_edge: 2.69                               # nsdm below, psdm above (taps swap them)
  ndiff_bottom: 0.30
  pdiff_bottom: 2.87
  npc_enclosure: 0.1                               # npc around poly licons (Magic grows NPC 0.1 on output)
  tap_contacts: 2                                  # licons per tap diffusion (a count)
  column_pitch: 0.46                               # contact and gate columns on the access grid
  tap_spacing: 14.72                               # max tap-to-tap distance in a row (LU.2/LU.3: 15 um)

# Sign-off corners and constants: they must equal the Sign-off constants table of
# ../shared/SPEC.md (a test compares them). Temperatures in C, voltages in V.
corners:
  tt: {models: tt, temp: 25, pc_peak: 1.80, vpwr: 1.80, magic_ext: "ngspice()", openrcx: nom}
  ss: {models: ss, temp: 100, pc_peak: 1.80, vpwr: 1.80, magic_ext: "ngspice(hrhc)", openrcx: max}
signoff:
  load_ff: 10          # on each output pin (Y and YB each), for levels, function and energy
  level_high: 1.60     # V at the clock peak, at least
  level_low: 0.10      # V at the clock peak, at most
  pc_freq_mhz: 20      # power-clock frequency of the functional bench
  stored_min: 0.69     # V: a flip-flop's stored high at the end of its clock's low phase, at least: the
                       # level an iecrl_buf on PC still resolves (R+C extraction: 0.686 V tt, 0.664 V ss;
                       # reports/clocking.md, Resolve threshold)

# Power-clock waveforms, one per clock track, in fractions of the period T (the scheme is chosen
# by simulation: reports/clocking.md). A clock is 0 V until `offset`, then each period ramps up
# over `rise`, holds its peak for `high`, ramps down over `fall` and rests at 0 V for the rest.
clocking:
  PC: {offset: 0.0, rise: 0.5, high: 0.0, fall: 0.5}     # the gates' single-phase triangle
  PC2: {offset: 0.5, rise: 0.5, high: 0.0, fall: 0.5}    # the flip-flop's second stage

# Default device sizes per cell (W, L in um)
cells:
  iecrl_buf: {wn: 0.84, ln: 0.15, wp: 0.42, lp: 0.15}
  iecrl_nand2: {wn: 0.42, ln: 0.15, wp: 0.42, lp: 0.15}
  iecrl_xor2: {wn: 0.42, ln: 0.15, wp: 0.42, lp: 0.15}
  iecrl_dff: {wn: 0.84, ln: 0.15, wp: 0.42, lp: 0.15}
  cmos_inv: {wn: 0.65, ln: 0.15, wp: 1.00, lp: 0.15}     # a 1x drive
  tie: {wn: 0.42, ln: 0.15, wp: 0.42, lp: 0.15}
