# serec sign-off: extract one cell for LVS (devices and connectivity, no parasitics).
# In (environment): SEREC_GDS, SEREC_CELL, SEREC_OUT (run folder, also the cwd).
# Out: SEREC_OUT/<cell>.spice (hierarchical, .subckt per cell; top-cell ports are
#      the GDS labels that sit on pin shapes); file SEREC_OUT/serec_done.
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
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -p $out -o [file join $out $cell.spice]
    if {![file isfile [file join $out $cell.spice]]} { error "ext2spice wrote no netlist" }
    set f [open [file join $out serec_done] w]; puts $f END; close $f
} err]} {
    puts stderr "SEREC_ERROR: $err"
    exit 1
}
exit 0
