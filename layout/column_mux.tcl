namespace eval column_mux {
    variable origin 0.42
    variable columns 4
    variable finger 1.26        ;# widest finger that keeps both rows within 7 um
}

# folded DEVICES NAME: the floorplan entry of NAME, folded into fingers no
# wider than the finger limit that split its width on the grid.
proc column_mux::folded {devices name} {
    variable finger
    set width [dict get $devices $name w]
    set count [expr {int(ceil($width / $finger - 1e-9))}]
    while {abs([kaklet::snap [expr {$width / $count}]] * $count - $width) > 1e-6} {
        incr count
    }
    return [list $name $count]
}

# EDGES

# Each data_b pin must reach the top edge over the data_b track of the
# readout cell above it, one cell width further right per column.
proc column_mux::check_data_lines {edges cell} {
    variable columns
    lassign [dict get $edges outline] width height
    lassign [dict get $cell outline] pitch
    lassign [kaklet::edge_track $cell vertical data_b] low high
    for {set column 0} {$column < $columns} {incr column} {
        lassign [kaklet::edge_pin $edges data_b_$column] x0 y0 x1 y1
        set left [expr {$low + $column * $pitch}]
        set right [expr {$high + $column * $pitch}]
        if {abs($x0 - $left) > 1e-6 || abs($x1 - $right) > 1e-6} {
            error [format "column_mux: data_b_%d enters at x = %.3f to %.3f um, the data_b track of readout_cell column %d is at %.3f to %.3f um" \
                $column $x0 $x1 $column $left $right]
        }
        if {abs($y1 - $height) > 1e-6} {
            error [format "column_mux: data_b_%d ends %.3f um below the top edge" $column [expr {$height - $y1}]]
        }
    }
}

# entry NET BOX Y HEIGHT: metal 2 from a pin at the top or bottom edge of a
# cell HEIGHT high to the routing node nearest its centre on the track row
# at Y. A pin off the router's grid is joined to the node by a jog as high as
# a node.
proc column_mux::entry {net box y height} {
    lassign $box x0 y0 x1 y1
    set half [kaklet::grid_half]
    set x [kaklet::grid_at [kaklet::grid_of [expr {($x0 + $x1) / 2.0}]]]
    set y [kaklet::grid_at [kaklet::grid_of $y]]
    if {$y1 > $height - 1e-6} {
        kaklet::metal m2 $net $x0 [expr {$y - $half}] $x1 $y1
    } elseif {$y0 < 1e-6} {
        kaklet::metal m2 $net $x0 $y0 $x1 [expr {$y + $half}]
    } else {
        error "column_mux: pin $net touches neither the top nor the bottom edge"
    }
    kaklet::metal m2 $net [expr {min($x0, $x - $half)}] [expr {$y - $half}] \
        [expr {max($x1, $x + $half)}] [expr {$y + $half}]
}

# LAYOUT

proc column_mux::generate {netlist edgesfile cellfile} {
    variable origin
    variable columns
    set devices [kaklet::read_devices $netlist column_mux]
    set edges [kaklet::read_edges $edgesfile]
    check_data_lines $edges [kaklet::read_edges $cellfile]
    lassign [dict get $edges outline] width height
    kaklet::router_reset $width $height $origin

    # ROWS
    # Each column's select NAND2, select driver, sense inverter and column
    # gate stand together, the address inverters first and the NAND4 last.
    set prow {XMcomp0p XMcomp1p}
    set nrow {XMcomp0n XMcomp1n}
    for {set column 0} {$column < $columns} {incr column} {
        lappend prow XMnand${column}pa XMnand${column}pb XMdrive${column}p \
            XMsense${column}p XMgate${column}pa XMgate${column}pb
        lappend nrow XMnand${column}na XMnand${column}nb XMdrive${column}n \
            XMsense${column}n XMgate${column}na XMgate${column}nb
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend prow XMjoin${column}p
        lappend nrow XMjoin${column}n
    }
    set prow [lmap name $prow {folded $devices $name}]
    set nrow [lmap name $nrow {folded $devices $name}]
    set floorplan [list [list p $prow n $nrow]]
    kaklet::check_floorplan column_mux $devices $floorplan
    set layout [kaklet::place_rows column_mux $devices $floorplan [list $width $height] \
        -bottom 0.42 -top {vss 0.42} -vss {tap 0.13}]
    set drawn [kaklet::draw_rows $layout]
    set pins [dict get $drawn pins]
    set rails [dict get $drawn rails]

    # ENTRIES
    set top [lindex [lsearch -inline -exact -index 0 $rails vss] 1]
    set bottom [lindex [lsearch -inline -exact -index 0 $rails vdd] 1]
    foreach pin [dict get $edges pin] {
        set net [dict get $pin net]
        set box [dict get $pin box]
        if {[lindex $box 3] > $height - 1e-6} {
            entry $net $box [expr {$top - 2 * [kaklet::grid_pitch]}] $height
        } else {
            entry $net $box [expr {$bottom + 2 * [kaklet::grid_pitch]}] $height
        }
    }

    # ROUTING
    kaklet::route_setup $pins
    set failed [kaklet::route_passes [kaklet::route_order {{vdd vss}}] 12]
    kaklet::paint_routes
    kaklet::paint_store

    # PORTS
    foreach pin [dict get $edges pin] {
        kaklet::port [dict get $pin net] [dict get $pin layer] {*}[dict get $pin box]
    }
    set half [kaklet::grid_half]
    foreach rail $rails {
        lassign $rail net y
        kaklet::port $net m1 1.0 [expr {$y - $half}] 2.0 [expr {$y + $half}] \
            -use [expr {$net eq "vdd" ? "power" : "ground"}]
    }
    return $failed
}

# MAIN

set column_mux::failed [column_mux::generate \
    [file join [file dirname [file dirname [file normalize [info script]]]] build netlist column_mux.spice] \
    [file join [file dirname [file normalize [info script]]] column_mux.edges] \
    [file join [file dirname [file normalize [info script]]] readout_cell.edges]]
if {[llength $column_mux::failed]} {
    error "column_mux: unrouted: [join $column_mux::failed {, }]"
}
