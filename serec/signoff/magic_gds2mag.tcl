# serec sign-off: convert one GDS cell (and its subcells) to Magic .mag files.
# In (environment): SEREC_GDS, SEREC_CELL, SEREC_OUT (output folder, also the cwd).
# Out: SEREC_OUT/<cell>.mag and one .mag per subcell; file SEREC_OUT/serec_done.
if {[catch {
    source [file join $::env(SEREC_TCL) magic_load.tcl]
    serec_load
    cd $::out
    writeall force
    if {![file isfile [file join $::out $::cell.mag]]} {
        error "writeall did not write [file join $::out $::cell.mag]"
    }
    set f [open [file join $::out serec_done] w]; puts $f END; close $f
} err]} {
    puts stderr "SEREC_ERROR: $err"
    exit 1
}
exit 0
