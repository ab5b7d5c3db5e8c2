# serec sign-off: extract one cell for LVS (devices and connectivity, no parasitics).
# In (environment): SEREC_GDS, SEREC_CELL, SEREC_OUT (run folder, also the cwd).
# Out: SEREC_OUT/<cell>.spice (hierarchical, .subckt per cell; top-cell ports are
#      the GDS labels that sit on pin shapes); file SEREC_OUT/serec_done.
if {[catch {
    source [file join $::env(SEREC_TCL) magic_load.tcl]
    serec_load
    extract path $::out
    extract all
    ext2spice lvs
    ext2spice -p $::out -o [file join $::out $::cell.spice]
    if {![file isfile [file join $::out $::cell.spice]]} { error "ext2spice wrote no netlist" }
    set f [open [file join $::out serec_done] w]; puts $f END; close $f
} err]} {
    puts stderr "SEREC_ERROR: $err"
    exit 1
}
exit 0
