# serec sign-off: Magic DRC of one cell, drc(full) style.
# In (environment): SEREC_GDS  GDS file, SEREC_CELL  top cell, SEREC_OUT  result file.
# Out: SEREC_OUT, one line per rule: "<error box count>\t<rule description>",
#      then a last line "END". Magic -dnull exits 0 on an uncaught Tcl error,
#      so the body is caught and the script exits 1 itself.
if {[catch {
    set gds  $::env(SEREC_GDS)
    set cell $::env(SEREC_CELL)
    set out  $::env(SEREC_OUT)
    if {![file isfile $gds]} { error "GDS file not found: $gds" }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "cell $cell is not in $gds (cells: [cellname list allcells])"
    }
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set why [drc listall why]
    set f [open $out w]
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
