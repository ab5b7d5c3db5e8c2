# serec sign-off: parasitic extraction of one cell (C to substrate, coupling C,
# and R from extresist), flattened into one ngspice subcircuit.
# In (environment): SEREC_GDS, SEREC_CELL, SEREC_EXT_STYLE, SEREC_OUT (run folder, also the cwd:
#      ext2sim and extresist write <cell>.sim / .nodes / .res.ext there).
# Out: SEREC_OUT/<cell>.pex.raw.spice (Magic's text, with **FLOATING tags);
#      file SEREC_OUT/serec_done.
if {[catch {
    source [file join $::env(SEREC_TCL) magic_load.tcl]
    serec_load
    cd $::out
    # the corner's extraction style; Magic only prints a note on an unknown one, so the
    # Python wrapper looks for its "Extraction style is now" line in the log
    extract style $::env(SEREC_EXT_STYLE)
    extract path $::out
    extract do capacitance
    extract do coupling
    extract do resistance
    extract do adjust
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    if {![file isfile [file join $::out $::cell.res.ext]]} { error "extresist wrote no $::cell.res.ext" }
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -p $::out -o [file join $::out $::cell.pex.raw.spice]
    if {![file isfile [file join $::out $::cell.pex.raw.spice]]} { error "ext2spice wrote no netlist" }
    set f [open [file join $::out serec_done] w]; puts $f END; close $f
} err]} {
    puts stderr "SEREC_ERROR: $err"
    exit 1
}
exit 0
