# serec platform for OpenROAD: the kit's sky130hd tech LEF (layers, vias, rules) by path, and
# serec's own site, cell LEFs and Liberty from the repo. No sky130_fd_sc_hd cell is read:
# the tech LEF holds layers and vias only (its sites unithd/unithddbl are never used for rows).
# In: FLOW_HOME (the OpenROAD flow scripts, /opt/orfs/flow), SEREC_ROOT (optional, the repo;
# defaults to two folders above this file), SEREC_CELLS (every cell of `serec cells`, written by
# serec/block/route.py), SEREC_CORNER_LIB (optional Liberty file name in lib/).
set serec_platform_dir [file dirname [file normalize [info script]]]
if {[info exists ::env(SEREC_ROOT)]} {
    set serec_root [file normalize $::env(SEREC_ROOT)]
} else {
    set serec_root [file normalize [file join $serec_platform_dir .. ..]]
}
if {![info exists ::env(FLOW_HOME)]} { error "platform: FLOW_HOME is not set (the kit's OpenROAD flow, e.g. /opt/orfs/flow)" }
set serec_tech_lef [file join $::env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd.tlef]

# the cells OpenROAD may place: every cell of the library, logic (in the Liberty) and physical
# (tap, fill: in the Liberty as area only)
if {![info exists ::env(SEREC_CELLS)] || [llength $::env(SEREC_CELLS)] == 0} {
    error "platform: SEREC_CELLS is not set (the cells of `serec cells`)"
}
set serec_cells $::env(SEREC_CELLS)
set serec_tap_cell tap
# filler_placement tries them in this order, widest first
set serec_fill_cells {fill8 fill4 fill2 fill1}

set serec_lib_name serec_tt_025C_1v80.lib
if {[info exists ::env(SEREC_CORNER_LIB)] && $::env(SEREC_CORNER_LIB) ne ""} {
    set serec_lib_name $::env(SEREC_CORNER_LIB)
}
set serec_lib [file join $serec_root lib $serec_lib_name]

# every input must exist: read_lef of a missing file is an error, but say which one and why
foreach f [concat [list $serec_tech_lef [file join $serec_root lef serec16t.lef] $serec_lib] \
               [lmap c $serec_cells {file join $serec_root lef $c.lef}]] {
    if {![file isfile $f]} { error "platform: missing input $f" }
}

read_lef $serec_tech_lef
# the site before the cells that name it
read_lef [file join $serec_root lef serec16t.lef]
foreach c $serec_cells { read_lef [file join $serec_root lef $c.lef] }
read_liberty $serec_lib
