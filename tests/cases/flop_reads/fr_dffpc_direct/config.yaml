# fr_dffpc_direct: a block for the design check's flip-flop reads only (serec.block.design.check_flop_reads,
# tests/test_03f_flop_reads.py); it is loaded, never placed or routed. The floorplan and the rest
# are demo3ff's (blocks/demo3ff/config.yaml explains each), on fewer rows.
block: fr_dffpc_direct
verilog: fr_dffpc_direct.v
clocks: [PC, PC2]
floorplan:
  rows: 2
  sites_per_row: 48
  core_origin: {x: 4.60, y: 5.44}
  core_margin: {x: 4.60, y: 5.44}
  utilisation: {min: 0.50, max: 0.70}
taps:
  distance: 7.36
pdn:
  strap_layer: met4
  strap_width: 1.60
  strap_pitch: 10.58
  strap_offset: {VPWR: 1.00, VGND: 3.60, PC: 6.20, PC2: 8.80}
place:
  density: 0.65
  pin_hor_layers: met3
  pin_ver_layers: met2
route:
  layers: met1-met4
  layer_adjustment: 0.2
  or_seed: 42
  end_iter: 64
