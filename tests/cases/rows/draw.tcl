source [file join [file dirname [file dirname [file normalize [info script]]]] magic.tcl]

# draw_cell CASE: the subcircuit of the case drawn by the row planner from its netlist and edges file into the open cell, routed and with its ports labelled; returns a summary of the rows
proc draw_cell {case} {
    dict with case {}
    set cell $subckt
    set devices [kaklet::read_devices $netlist $cell]
    set edges [kaklet::read_edges $edgesfile]
    lassign [dict get $edges outline] width height
    kaklet::router_reset $width $height $origin

    # ROWS
    kaklet::check_floorplan $cell $devices $floorplan
    set layout [kaklet::place_rows $cell $devices $floorplan [list $width $height] {*}$options]
    set drawn [kaklet::draw_rows $layout]
    set pins [dict get $drawn pins]

    # ROUTING
    kaklet::route_setup $pins
    set failed [kaklet::route_passes [kaklet::route_order {{vdd vss}}] 12]
    if {[llength $failed]} {
        error "$cell: unrouted: [join $failed {, }]"
    }
    kaklet::paint_routes
    kaklet::paint_store

    # PORTS
    # A supply is labelled on its first rail, another net on its routed
    # metal, or on its one pin where it needs no wire.
    foreach net [kaklet::subckt_ports $netlist $cell] {
        set rail [lsearch -inline -exact -index 0 [dict get $drawn rails] $net]
        if {$rail ne ""} {
            set y [lindex $rail 1]
            set_box [list [expr {$width / 2.0}] $y [expr {$width / 2.0}] $y]
            label $net c metal1
        } elseif {[llength [kaklet::routed $net]]} {
            kaklet::route_label $net
        } else {
            set pin [lsearch -inline -exact -index 1 $pins $net]
            if {$pin eq ""} {
                error "$cell: port $net has no pin, rail or route"
            }
            set_box [lrepeat 2 {*}[lindex [dict get $pin nodes] 0]]
            label $net c li
        }
        port make
    }

    set rows {}
    foreach row [dict get $layout rows] {
        foreach side {lower upper} {
            set plan [dict get $row $side]
            lappend rows [list [dict get $plan kind] [dict get $plan islands]]
        }
    }
    return [dict create rows $rows rails [dict get $drawn rails] outline [cell_box]]
}

proc run {} {
    global env
    package require kaklet
    set folder [file normalize $env(OUT)]
    cd $folder
    drc off
    units microns

    # DRAWING AND EXTRACTION
    set results {}
    foreach {cell case} $env(CASES) {
        load $cell
        if {[cellname filepath $cell] ne ""} {
            error "cell $cell was read from [cellname filepath $cell], expected a new cell"
        }
        box values 0 0 0 0
        set code [catch {draw_cell $case} result]
        set entry [dict create code $code result $result]
        if {$code == 0} {
            dict set entry spice [extract_cell $cell $folder]
        }
        dict set results $cell $entry
    }

    # DRC
    set results [full_drc $results]

    write_results [file join $folder results.tcl] $results
}

main rows/draw.tcl
