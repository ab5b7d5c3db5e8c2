# serec sign-off: shared by every Magic job. Reads SEREC_GDS, refuses a missing file or a
# missing top cell (Magic would load an empty cell that passes every check), loads the cell.
# Sets ::gds ::cell ::out from SEREC_GDS, SEREC_CELL, SEREC_OUT.
proc serec_load {} {
    set ::gds  $::env(SEREC_GDS)
    set ::cell $::env(SEREC_CELL)
    set ::out  $::env(SEREC_OUT)
    if {![file isfile $::gds]} { error "GDS file not found: $::gds" }
    gds read $::gds
    if {[lsearch -exact [cellname list allcells] $::cell] < 0} {
        error "cell $::cell is not in $::gds (cells: [cellname list allcells])"
    }
    load $::cell
    select top cell
}
