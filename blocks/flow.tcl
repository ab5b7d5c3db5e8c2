# serec block flow for OpenROAD: floorplan, taps, power grid with the two power clocks, placement,
# fill, routing; one script for every block, its inputs in environment variables (written by
# serec/block/route.py from tech/sky130_16t.yaml and blocks/<block>/config.yaml; the run
# folder's env.sh holds them, so `. env.sh && openroad ... flow.tcl` repeats the run):
#   FLOW_HOME SEREC_ROOT SEREC_CELLS         the kit's OpenROAD flow, the repo, the library's cells
#   SEREC_BLOCK SEREC_VERILOG SEREC_OUT      top module, its netlist, the run folder
#   SEREC_SITE SEREC_ROW_HEIGHT SEREC_TRACK_COUNT SEREC_TRACK_PITCH SEREC_TRACK_OFFSET
#   SEREC_PC_TRACK SEREC_PC2_TRACK SEREC_CLOCK_WIDTH SEREC_RAIL_WIDTH SEREC_TAP_SPACING
#                                            the template (rule table)
#   SEREC_DIE_AREA SEREC_CORE_AREA SEREC_UTIL_MIN SEREC_UTIL_MAX SEREC_TAP_DISTANCE
#   SEREC_STRAP_LAYER SEREC_STRAP_WIDTH SEREC_STRAP_PITCH SEREC_STRAP_OFFSET_{VPWR,VGND,PC,PC2}
#   SEREC_PLACE_DENSITY SEREC_PIN_HOR_LAYERS SEREC_PIN_VER_LAYERS
#   SEREC_ROUTE_LAYERS SEREC_LAYER_ADJUSTMENT SEREC_OR_SEED SEREC_DRT_END_ITER
#                                            the block's choices (config.yaml)
# Out (SEREC_OUT): <block>.def, <block>.odb, drt.rpt (the router's last violations),
# summary.txt ("key value" lines: areas, counts, final violations), checks of the grid.
# Every failure is a Tcl error: the script prints "SEREC_ERROR: ..." and exits 1.

proc serec_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "environment variable $name is not set" }
    return $::env($name)
}

proc serec_summary {key value} {
    puts $::serec_sum "$key $value"
    flush $::serec_sum
}

# rows, taps and fill: every row full (gaps split the nwell), every row's taps at most
# tap_spacing apart centre to centre and within half of it from each row end
proc serec_check_rows {full} {
    set block [ord::get_db_block]
    set sp [serec_dbu $::serec(tap_spacing)]
    set byrow {}
    foreach inst [$block getInsts] {
        lassign [$inst getLocation] x y
        dict lappend byrow $y [list $x [[$inst getMaster] getWidth] [[$inst getMaster] getName]]
    }
    foreach row [$block getRows] {
        set bb [$row getBBox]
        set x0 [$bb xMin]; set x1 [$bb xMax]; set y [$bb yMin]
        set cells [expr {[dict exists $byrow $y] ? [lsort -integer -index 0 [dict get $byrow $y]] : {}}]
        set taps {}
        set used 0
        foreach c $cells {
            lassign $c x w m
            incr used $w
            if {$m eq $::serec_tap_cell} { lappend taps [expr {$x + $w / 2}] }
        }
        if {[llength $taps] == 0} { error "row [$row getName] has no tap" }
        set gaps [list [expr {2 * ([lindex $taps 0] - $x0)}] [expr {2 * ($x1 - [lindex $taps end])}]]
        for {set i 1} {$i < [llength $taps]} {incr i} {
            lappend gaps [expr {[lindex $taps $i] - [lindex $taps [expr {$i - 1}]]}]
        }
        foreach g $gaps {
            if {$g > $sp} {
                error "row [$row getName]: taps [expr {double($g) / $::serec(dbu)}] um apart (row ends counted twice), more than template.tap_spacing $::serec(tap_spacing)"
            }
        }
        if {$full && $used != $x1 - $x0} {
            error "row [$row getName]: cells cover [expr {double($used) / $::serec(dbu)}] of [expr {double($x1 - $x0) / $::serec(dbu)}] um (a gap splits the nwell)"
        }
    }
}

# every supply pin of every instance on its own net (taps and fill included)
proc serec_check_supply_pins {} {
    set bad {}
    foreach inst [[ord::get_db_block] getInsts] {
        foreach it [$inst getITerms] {
            set p [[$it getMTerm] getName]
            set want [dict create VPWR VPWR VPB VPWR VGND VGND VNB VGND PC PC PC2 PC2]
            if {[dict exists $want $p]} {
                set net [$it getNet]
                if {$net eq "NULL" || [$net getName] ne [dict get $want $p]} {
                    lappend bad "[$inst getName]/$p"
                }
            }
        }
    }
    if {[llength $bad] > 0} { error "supply pins not on their net: [join [lrange $bad 0 19] { }]" }
}

proc serec_areas {} {
    set block [ord::get_db_block]
    set logic 0; set taps 0; set fill 0
    set counts {}
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        set a [expr {double([$m getWidth]) * [$m getHeight]}]
        set name [$m getName]
        dict incr counts $name
        if {$name eq $::serec_tap_cell} { set taps [expr {$taps + $a}] } elseif {
            [lsearch -exact $::serec_fill_cells $name] >= 0} { set fill [expr {$fill + $a}] } else {
            set logic [expr {$logic + $a}] }
    }
    set core [$block getCoreArea]
    set ca [expr {double([$core dx]) * [$core dy]}]
    return [list $logic $taps $fill $ca $counts]
}

if {[catch {
    set_thread_count 1
    foreach v {FLOW_HOME SEREC_ROOT} { serec_env $v }
    set out [file normalize [serec_env SEREC_OUT]]
    set block_name [serec_env SEREC_BLOCK]
    file mkdir $out
    set ::serec_sum [open [file join $out summary.txt] w]

    # the flow's inputs in ::serec
    foreach {k v} {site SITE row_height ROW_HEIGHT track_count TRACK_COUNT track_pitch TRACK_PITCH
                   track_offset TRACK_OFFSET pc_track PC_TRACK pc2_track PC2_TRACK clock_width CLOCK_WIDTH
                   rail_width RAIL_WIDTH tap_spacing TAP_SPACING tap_distance TAP_DISTANCE
                   util_min UTIL_MIN util_max UTIL_MAX
                   strap_layer STRAP_LAYER strap_width STRAP_WIDTH strap_pitch STRAP_PITCH
                   strap_offset_VPWR STRAP_OFFSET_VPWR strap_offset_VGND STRAP_OFFSET_VGND
                   strap_offset_PC STRAP_OFFSET_PC strap_offset_PC2 STRAP_OFFSET_PC2
                   place_density PLACE_DENSITY pin_hor PIN_HOR_LAYERS pin_ver PIN_VER_LAYERS
                   route_layers ROUTE_LAYERS layer_adj LAYER_ADJUSTMENT or_seed OR_SEED end_iter DRT_END_ITER} {
        set ::serec($k) [serec_env SEREC_$v]
    }

    source [file join $::env(SEREC_ROOT) blocks platform platform.tcl]
    source [file join $::env(SEREC_ROOT) blocks platform pdn.tcl]

    read_verilog [serec_env SEREC_VERILOG]
    link_design $block_name
    set block [ord::get_db_block]
    set ::serec(dbu) [$block getDbUnitsPerMicron]

    # --- floorplan: rows of the serec16t site on the track grid
    initialize_floorplan -site $::serec(site) -die_area [serec_env SEREC_DIE_AREA] -core_area [serec_env SEREC_CORE_AREA]
    set core [$block getCoreArea]
    set want [lmap v [serec_env SEREC_CORE_AREA] {serec_dbu $v}]
    if {[list [$core xMin] [$core yMin] [$core xMax] [$core yMax]] ne $want} {
        error "initialize_floorplan moved the core to ([$core xMin] [$core yMin]) ([$core xMax] [$core yMax]), not $want (dbu): the origin must be a multiple of the site width in x and the row height in y"
    }
    source [file join $::env(SEREC_ROOT) blocks platform make_tracks.tcl]
    # every row's cell tracks (all of them, the clocks' among them) on make_tracks' met1 grid
    set tg [$block findTrackGrid [[ord::get_db_tech] findLayer met1]]
    if {$tg eq "NULL"} { error "make_tracks made no met1 track grid" }
    set grid_y {}
    foreach y [$tg getGridY] { dict set grid_y $y 1 }
    foreach row [$block getRows] {
        for {set k 0} {$k < $::serec(track_count)} {incr k} {
            set y [serec_track_y $row $k]
            if {![dict exists $grid_y $y]} { error "row [$row getName]: cell track $k at $y dbu is off the met1 track grid" }
        }
    }

    # --- taps (tap doubles as endcap so each row ends in one), then the utilisation
    tapcell -tapcell_master $::serec_tap_cell -endcap_master $::serec_tap_cell -distance $::serec(tap_distance)
    serec_check_rows 0
    lassign [serec_areas] logic taps fill ca counts
    set util [expr {($logic + $taps) / $ca}]
    if {$util < $::serec(util_min) || $util > $::serec(util_max)} {
        error "utilisation [format %.3f $util] (logic + taps over core) is outside $::serec(util_min)..$::serec(util_max)"
    }

    # --- power: VPWR, VGND, PC by pdngen (PC: one strap, its pin at the top end); PC2 drawn from
    # PC; every row checked
    foreach n {PC PC2} { serec_make_supply $n }
    serec_global_connect
    serec_pdngen
    serec_clock_pin_at_end PC
    serec_copy_clock PC PC2 $::serec(pc_track) $::serec(pc2_track) \
        [expr {$::serec(strap_offset_PC2) - $::serec(strap_offset_PC)}]
    serec_check_clearance PC2 {VPWR VGND PC}
    set stacks [serec_check_grid]
    serec_summary grid_stacks [list $stacks]

    # --- pins and placement (as ORFS: placement without IO, pins, placement)
    global_placement -skip_io -density $::serec(place_density)
    place_pins -hor_layers $::serec(pin_hor) -ver_layers $::serec(pin_ver)
    global_placement -density $::serec(place_density)
    detailed_placement
    filler_placement $::serec_fill_cells
    check_placement -verbose
    # the fill's supply pins onto their nets (the rules of serec_global_connect)
    global_connect
    serec_check_supply_pins
    serec_check_rows 1

    # --- routing: the clocks and supplies are special nets; the routers route the rest
    set_routing_layers -signal $::serec(route_layers)
    set_global_routing_layer_adjustment $::serec(route_layers) $::serec(layer_adj)
    global_route -verbose
    tee -variable drtlog [list detailed_route -output_drc [file join $out drt.rpt] -or_seed $::serec(or_seed) \
                              -droute_end_iter $::serec(end_iter) -verbose 1]
    set drv [detailed_route_num_drvs]
    # the router's count at the end of each iteration (DRT-0199), for the wrapper to compare
    # with the log and the metrics
    set per_iter [lmap {all n} [regexp -all -inline {DRT-0199\]\s+Number of violations = (\d+)} $drtlog] {set n}]
    serec_summary violations_per_iteration [list $per_iter]
    if {[llength $per_iter] == 0 || [lindex $per_iter end] != $drv} {
        error "detailed_route: iterations $per_iter disagree with its final count $drv"
    }

    if {![design_is_routed]} { error "detailed_route left nets unrouted" }
    # the router must have left the grid as it was
    serec_check_grid
    lassign [serec_areas] logic taps fill ca counts
    serec_summary final_violations $drv
    serec_summary die_area [list [lmap v [list [[$block getDieArea] xMin] [[$block getDieArea] yMin] [[$block getDieArea] xMax] [[$block getDieArea] yMax]] {expr {double($v) / $::serec(dbu)}}]]
    serec_summary core_area [list [lmap v [list [$core xMin] [$core yMin] [$core xMax] [$core yMax]] {expr {double($v) / $::serec(dbu)}}]]
    set u2 [expr {double($::serec(dbu)) * $::serec(dbu)}]
    serec_summary area_logic [expr {$logic / $u2}]
    serec_summary area_taps [expr {$taps / $u2}]
    serec_summary area_fill [expr {$fill / $u2}]
    serec_summary area_core [expr {$ca / $u2}]
    serec_summary rows [llength [$block getRows]]
    dict for {m c} $counts { serec_summary "cell_$m" $c }

    write_def [file join $out $block_name.def]
    write_db [file join $out $block_name.odb]
    serec_summary done 1
    close $::serec_sum
} err]} {
    puts "SEREC_ERROR: $err"
    exit 1
}
exit 0
