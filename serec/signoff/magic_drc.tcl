# serec sign-off: Magic DRC of one cell, drc(full) style.
# In (environment): SEREC_GDS  GDS file, SEREC_CELL  top cell, SEREC_OUT  result file.
# Out: SEREC_OUT, one line per rule: "<error box count>\t<rule description>",
#      then a last line "END". Magic -dnull exits 0 on an uncaught Tcl error,
#      so the body is caught and the script exits 1 itself.
if {[catch {
    source [file join $::env(SEREC_TCL) magic_load.tcl]
    serec_load
    drc style drc(full)
    drc check
    drc catchup
    set why [drc listall why]
    set f [open $::out w]
    foreach {rule boxes} $why {
        puts $f "[llength $boxes]\t$rule"
    }
    puts $f "END"
    close $f
} err]} {
    puts stderr "SEREC_ERROR: $err"
    exit 1
}
exit 0
