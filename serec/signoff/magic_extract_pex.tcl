# serec sign-off: parasitic extraction of one cell (C to substrate, coupling C,
# and R from extresist), flattened into one ngspice subcircuit.
# In (environment): SEREC_GDS, SEREC_CELL, SEREC_EXT_STYLE, SEREC_OUT (run folder, also the cwd:
#      ext2sim and extresist write <cell>.sim / .nodes / .res.ext there), SEREC_FLATTEN (optional,
#      1: flatten the cell first).
# Out: SEREC_OUT/<cell>.pex.raw.spice (Magic's text, with **FLOATING tags);
#      file SEREC_OUT/serec_done.
if {[catch {
    source [file join $::env(SEREC_TCL) magic_load.tcl]
    serec_load
    # SEREC_FLATTEN=1 (a routed block): one cell of every shape before extraction. Extracted
    # hierarchically, a block's wells and substrate are nodes of each subcell joined in the parent
    # by resistors, and in blocks/allcells one flip-flop's NMOS bodies came out joined to no VGND,
    # where the LVS extraction joins them; flat, the two extractions are one circuit.
    if {[info exists ::env(SEREC_FLATTEN)] && $::env(SEREC_FLATTEN) eq "1"} {
        flatten ${::cell}_serec_flat
        load ${::cell}_serec_flat
        cellname delete $::cell -noprompt
        cellname rename ${::cell}_serec_flat $::cell
        load $::cell
        select top cell
    }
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
