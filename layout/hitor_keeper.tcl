namespace eval hitor_keeper {
    # Routing tracks start where the readout cell's do, so the column tracks
    # lie on the routing grid in both cells.
    variable origin 0.42
}

# COLUMN TRACKS

# column tracks from the edges file, each tied to the rails of its own net
# A rail on the top or bottom edge would put its via1 past the end of the
# track, so there the via moves inside the outline on a patch of metal 1.
proc hitor_keeper::column_tracks {edges height rails} {
    set inset [kaklet::rule m2_via1]
    set size [kaklet::rule via1]
    set half [expr {$size / 2.0}]
    set tracks {}
    foreach track [dict get $edges vertical] {
        dict with track {}
        kaklet::metal $layer $net $low 0 $high $height
        dict set tracks $net [list $low $high]
        foreach rail $rails {
            lassign $rail railnet y
            if {$railnet ne $net} continue
            set centre [expr {min(max($y, $inset + $half), $height - $inset - $half)}]
            if {abs($centre - $y) > 1e-6} {
                set bottom [expr {min($y, $centre - $half - $inset)}]
                set top [expr {max($y, $centre + $half + $inset)}]
                kaklet::metal m1 $net $low [expr {max(0.0, $bottom)}] $high [expr {min($height, $top)}]
            }
            kaklet::shape via1 [expr {$low + $inset}] [expr {$centre - $half}] [expr {$high - $inset}] [expr {$centre + $half}]
        }
    }
    foreach net {hitor reset vdd vss} {
        if {![dict exists $tracks $net]} {
            error "hitor_keeper: the edges file declares no $net track"
        }
    }
    return $tracks
}

# CELL

proc hitor_keeper::generate {netlist edgesfile} {
    variable origin
    set devices [kaklet::read_devices $netlist hitor_keeper]
    set edges [kaklet::read_edges $edgesfile]
    lassign [dict get $edges outline] width height
    kaklet::router_reset $width $height $origin

    # FLOORPLAN
    # The cell sits on top of a pixel column, so its p row and vdd rail face
    # the readout cell's guard ring at the bottom edge. The precharge pair
    # keeps one finger each, so that its series node and its drain on the bus
    # are shared with the keeper in one island. Islands stay left of the
    # column tracks.
    set floorplan {
        {p {XMreset_p {XMprecharge_1 1} {XMprecharge_2 1} XMkeeper XMsense_p}
         n {XMreset_n XMsense_n}}
    }
    kaklet::check_floorplan hitor_keeper $devices $floorplan
    set tracks_left [tcl::mathfunc::min {*}[lmap track [dict get $edges vertical] {dict get $track low}]]
    set layout [kaklet::place_rows hitor_keeper $devices $floorplan [list $width $height] \
        -spread [expr {$width - $tracks_left + 0.5}]]
    set drawn [kaklet::draw_rows $layout]
    set pins [dict get $drawn pins]
    set tracks [column_tracks $edges $height [dict get $drawn rails]]

    # SENSE PIN
    set sense [kaklet::edge_pin $edges sense]
    kaklet::metal m2 sense {*}$sense

    # ROUTING
    kaklet::route_setup $pins
    set failed [kaklet::route_passes [kaklet::route_order {{vdd vss} {hitor reset_b}}] 12]
    if {[llength $failed]} {
        puts "hitor_keeper: unrouted: [join $failed {, }]"
    }
    kaklet::paint_routes
    kaklet::paint_store

    # PORTS
    kaklet::port sense m2 {*}$sense
    foreach net {hitor reset vdd vss} use {{} {} power ground} {
        lassign [dict get $tracks $net] x0 x1
        kaklet::port $net m2 $x0 0 $x1 0.6 -use $use
    }
    return $failed
}

# MAIN

set hitor_keeper::failed [hitor_keeper::generate \
    [file join [file dirname [file dirname [file normalize [info script]]]] build netlist hitor_keeper.spice] \
    [file join [file dirname [file normalize [info script]]] hitor_keeper.edges]]
if {[llength $hitor_keeper::failed]} {
    error "hitor_keeper: [llength $hitor_keeper::failed] nets left unrouted"
}
