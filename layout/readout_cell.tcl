namespace eval readout_cell {
    variable fixed {}
    variable devices {}
    # Routing tracks start on the centre line of the 0.84 um guard ring.
    variable origin 0.42
}

# NETLIST

proc readout_cell::device {name} {
    variable devices
    return [kaklet::floorplan_device readout_cell $devices $name]
}

# RING AND RAILS

# The ring is drawn from the n-well band of the edges file. The build stops
# when a drawn loop leaves its declared band, and when the ring's centre line
# is not the origin that the rails and the routing start from.
proc readout_cell::ring {edges} {
    variable fixed
    variable origin
    lassign [dict get $edges outline] width height

    # DECLARED BANDS
    set bands {}
    foreach band [dict get $edges band] {
        dict with band {}
        if {$net ne "vdd" || $layer ni {nwell m1}} {
            error "readout_cell: the edges file declares a $net band on $layer, the ring draws vdd bands on nwell and m1 only"
        }
        if {[dict exists $bands $layer]} {
            error "readout_cell: the edges file declares more than one vdd band on $layer"
        }
        dict set bands $layer [list $low $high]
    }
    foreach layer {nwell m1} {
        if {![dict exists $bands $layer]} {
            error "readout_cell: the edges file declares no vdd band on $layer for the ring"
        }
    }

    lassign [dict get $bands nwell] inset reach
    set ring [kaklet::guard_ring $inset $inset [expr {$width - $inset}] [expr {$height - $inset}] \
        -width [expr {$reach - $inset}]]

    # DRAWN LOOPS
    lassign [dict get $ring bbox] x0 y0 x1 y1
    lassign [dict get $ring well] wx0 wy0 wx1 wy1
    set loops [list nwell [dict create bottom [list $x0 $y0 $x1 $wy0] top [list $x0 $wy1 $x1 $y1] \
        left [list $x0 $y0 $wx0 $y1] right [list $wx1 $y0 $x1 $y1]] m1 [dict get $ring sides]]
    foreach {layer sides} $loops {
        lassign [dict get $bands $layer] low high
        dict for {side rect} $sides {
            lassign $rect rx0 ry0 rx1 ry1
            switch -- $side {
                bottom {set drawn [list $ry0 $ry1]}
                top {set drawn [list [expr {$height - $ry1}] [expr {$height - $ry0}]]}
                left {set drawn [list $rx0 $rx1]}
                right {set drawn [list [expr {$width - $rx1}] [expr {$width - $rx0}]]}
            }
            if {abs([lindex $drawn 0] - $low) > 1e-6 || abs([lindex $drawn 1] - $high) > 1e-6} {
                error [format "readout_cell: the ring's %s lies %.3f to %.3f um from the outline on the %s side, the edges file declares its vdd band at %.3f to %.3f um" \
                    $layer {*}$drawn $side $low $high]
            }
        }
    }
    lassign [dict get $bands m1] low high
    set centre [expr {($low + $high) / 2.0}]
    if {abs($centre - $origin) > 1e-6} {
        error [format "readout_cell: the ring's centre line lies %.3f um from the outline, the rails and the routing start at %.3f um" \
            $centre $origin]
    }

    dict for {side rect} [dict get $ring sides] {
        lappend fixed [list m1 vdd {*}$rect]
    }
    return $ring
}

# COLUMN AND ROW TRACKS

# column tracks from the edges file, drawn from the right edge inward
proc readout_cell::column_tracks {edges height rails} {
    set inset [kaklet::rule m2_via1]
    set half [expr {[kaklet::rule via1] / 2.0}]
    set declared [lmap track [dict get $edges vertical] {list [dict get $track low] $track}]
    set tracks {}
    foreach item [lsort -real -decreasing -index 0 $declared] {
        set track [lindex $item 1]
        set net [dict get $track net]
        set x0 [dict get $track low]
        set x1 [dict get $track high]
        kaklet::metal [dict get $track layer] $net $x0 0 $x1 $height
        dict set tracks $net [list $x0 $x1]
        # vias to own rails
        foreach rail $rails {
            lassign $rail railnet y
            if {$railnet ne $net} continue
            kaklet::shape via1 [expr {$x0 + $inset}] [expr {$y - $half}] [expr {$x1 - $inset}] [expr {$y + $half}]
        }
    }
    return $tracks
}

# row_track EDGES NET Y WIDTH: metal 3 track of NET as declared, which the via2 landing at Y must centre
proc readout_cell::row_track {edges net y width} {
    lassign [kaklet::edge_track $edges horizontal $net] y0 y1
    foreach track [dict get $edges horizontal] {
        if {[dict get $track net] eq $net && [dict get $track layer] ne "m3"} {
            error "readout_cell: $net lands on m3, its track in the edges file is on [dict get $track layer]"
        }
    }
    set centre [expr {($y0 + $y1) / 2.0}]
    if {abs($y - $centre) > 1e-6} {
        error [format "readout_cell: %s lands at y = %.3f um, its track in the edges file is centred at y = %.3f um" \
            $net $y $centre]
    }
    kaklet::shape m3 0 $y0 $width $y1
    return [list $y0 $y1]
}

# TIMING CAPACITOR

# The bottom plate reaches over the vss track and drops onto it through via2.
# The top plate leaves on metal 4 for a via stack clear of capm by the capm.11 space.
proc readout_cell::capacitor {name right top vsstrack rampnode} {
    set record [device $name]
    set w [dict get $record w]
    set l [dict get $record l]
    set via2 [expr {[kaklet::rule via2] / 2.0}]
    set via3 [expr {[kaklet::rule via3] / 2.0}]
    lassign $vsstrack tx0 tx1
    set x1 $right
    set x0 [expr {$x1 - $w}]
    set y1 $top
    set y0 [expr {$y1 - $l}]

    # plates
    set margin [kaklet::rule m3_capm_drawn]
    set inset [kaklet::rule capm_mimcc_drawn]
    set plate [expr {$inset - [kaklet::rule m4_mimcc]}]
    kaklet::shape m3 [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {max($x1 + $margin, $tx1)}] [expr {$y1 + $margin}]
    kaklet::shape mimcap $x0 $y0 $x1 $y1
    kaklet::shape mimcc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    kaklet::shape m4 [expr {$x0 + $plate}] [expr {$y0 + $plate}] [expr {$x1 - $plate}] [expr {$y1 - $plate}]
    set center [expr {($tx0 + $tx1) / 2.0}]
    for {set y [expr {$y0 + 0.3}]} {$y + $via2 < $y1 - 0.3} {set y [expr {$y + 0.6}]} {
        kaklet::shape via2 [expr {$center - $via2}] [expr {$y - $via2}] [expr {$center + $via2}] [expr {$y + $via2}]
    }

    # top plate connection
    lassign $rampnode rx ry direction
    set middle [kaklet::landing ramp $rx $ry $direction]
    kaklet::shape m3 [expr {$rx - 0.3}] [expr {$middle - 0.3}] [expr {$rx + 0.3}] [expr {$middle + 0.3}]
    kaklet::shape via3 [expr {$rx - $via3}] [expr {$middle - $via3}] [expr {$rx + $via3}] [expr {$middle + $via3}]
    kaklet::shape m4 [expr {$rx - 0.3}] [expr {$middle - 0.3}] [expr {$x0 + 1.0}] [expr {$middle + 0.3}]
    if {$middle < $y0 + 0.5 || $middle > $y1 - 0.5} {
        set ym [expr {min(max($middle, $y0 + 0.5), $y1 - 0.5)}]
        kaklet::shape m4 [expr {$x0 + $plate}] [expr {min($middle, $ym) - 0.3}] [expr {$x0 + 1.0}] [expr {max($middle, $ym) + 0.3}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# CELL

proc readout_cell::find_pins {pins owner} {
    set nodes {}
    foreach pin $pins {
        if {[dict get $pin owner] eq $owner} {
            lappend nodes [lindex [dict get $pin nodes] 0]
        }
    }
    if {[llength $nodes] == 0} {
        error "readout_cell: no gate contact found for $owner"
    }
    return $nodes
}

proc readout_cell::generate {netlist edgesfile} {
    variable fixed
    variable devices
    variable origin
    set fixed {}
    set devices [kaklet::read_devices $netlist readout_cell]
    set edges [kaklet::read_edges $edgesfile]
    lassign [dict get $edges outline] width height
    kaklet::router_reset $width $height $origin

    # FLOORPLAN
    # An entry {NAME N} folds that device into N fingers. The folds keep the
    # p rows of the first two pairs low enough for the 20 um outline. The
    # comparator loads Mc3 and Mc4 keep the three 1 um fingers of the
    # signed-off layout.
    set floorplan {
        {p {{XMr1 3} {XMr2 3} {XMh1 2} XMh2 XMh5 XMh6 {XMb1 2} XMb2 XMb5 XMb6 XMb7 {XMa1 2} {XMa2 2}}
         n {{XMr4 4} {XMr3 4} XMr6 XMor1 XMh3 XMh4 XMh8 XMh7 XMb3 XMb4 XMb10 XMb9 XMb8 XMa3 XMa4}}
        {n {XMrea XMcn XMhd XMrn XMln XMdn1 XMdn2 {XMs6 2} {XMs5 2} {XMs4 2} XMc9 XMc11}
         p {XMcp {XMinh 4} {XMdp1 2} {XMdp2 2} XMlp XMrp XMs1 XMs2 XMs3 XMc8 XMc10 XMr5}}
        {p {XMo1 XMo3 XMo5 XMo6 XMc7 {XMc3 3} {XMc4 3} XMt1 XMt2}
         n {XMo2 XMo4 XMo7 XMo8 XMc5 XMc6 {pair XMc1 XMc2} XMt3 XMt4 XMk}}
    }
    kaklet::check_floorplan readout_cell $devices $floorplan XCcap

    # The ring is the first and last vdd rail. Its tap reaches further in than
    # a rail's tap (0.035 um for the 0.84 um ring), so the first row keeps its
    # diffusion that much further from the ring's centre line, and a vss rail
    # on top keeps its tap clear of the ring's well. A vdd rail runs into the
    # ring, its tap and metal ending half their width short of the ring's
    # centre line and its contacts clear of the ring's. Islands are spread out
    # to 5 um short of the right edge, and a row that needs more runs on under
    # the metal 2 column tracks.
    set tap [expr {[kaklet::rule contacted_tap] / 2.0}]
    set layout [kaklet::place_rows readout_cell $devices $floorplan [list $width $height] \
        -start [kaklet::grid_at 4] -right 1.18 -spread 5.0 -bottom $origin \
        -clearance [kaklet::snap [expr {$origin - [kaklet::rule nwell_ntap] + [kaklet::rule diff_space]}]] \
        -top [list vdd $origin vss [expr {$tap + [kaklet::rule nwell_ptap] + [kaklet::rule nwell_width]}]] \
        -stretch 0 -outer vdd \
        -vdd [list tap [expr {$origin - $tap}] metal [expr {$origin - [kaklet::grid_half]}] cut 0.58] \
        -vss {tap 1.0 metal 0.8}]
    puts "readout_cell: outline $width x $height um"

    ring $edges
    foreach shape $fixed {
        kaklet::fixed_metal {*}$shape
    }
    set drawn [kaklet::draw_rows $layout]
    set pins [dict get $drawn pins]
    set rails [dict get $drawn rails]
    lappend rails [list vdd $origin] [list vdd [expr {$height - $origin}]]
    set tracks [column_tracks $edges $height $rails]

    # ROW SELECT
    # Folded, Mr3 has gate contacts on both levels of its row, and row_sel
    # lands from the lowest, next to the p row.
    lassign [lindex [lsort -real -index 1 [find_pins $pins XMr3]] 0] selectx selecty
    lassign [lindex [find_pins $pins XMr2] 0] inversex inversey
    set down [expr {$selecty < $inversey ? -1 : 1}]
    set selecty [kaklet::landing row_sel $selectx $selecty $down]
    set inversey [kaklet::landing row_sel_b $inversex $inversey [expr {-$down}]]
    set rowtracks [dict create \
        row_sel [row_track $edges row_sel $selecty $width] \
        row_sel_b [row_track $edges row_sel_b $inversey $width]]

    # TIMING NODE
    lassign [dict get $tracks vss] vssx0
    set capright [expr {$vssx0 - 0.1}]
    set capleft [expr {$capright - [dict get [device XCcap] w]}]
    # rightmost ramp gate contact, its 0.6 um via stack pad clear of capm
    set limit [expr {$capleft - [kaklet::rule capm_metal_space] - 0.3}]
    set rampnode {}
    foreach node [find_pins $pins XMc1] {
        if {$rampnode eq "" || [lindex $node 0] > [lindex $rampnode 0]} {
            set rampnode $node
        }
    }
    if {[lindex $rampnode 0] > $limit} {
        lset rampnode 0 [kaklet::grid_floor $limit]
    }
    lassign [capacitor XCcap $capright [expr {$height - 0.7}] [dict get $tracks vss] \
        [list {*}$rampnode 1]] - capbottom
    set space [kaklet::rule capm_metal_space]
    dict for {net track} $rowtracks {
        if {[lindex $track 1] > $capbottom - $space} {
            error "readout_cell: the $net track at y = [lindex $track 1] is within $space um of the MiM"
        }
    }

    # SPAD PAD
    set strip {}
    foreach pin $pins {
        if {[dict get $pin net] eq "spad" && [llength [dict get $pin nodes]] > [llength $strip]} {
            set strip [dict get $pin nodes]
        }
    }
    set half [kaklet::grid_half]
    set padx [lindex $strip 0 0]
    set pady [lindex $strip [expr {[llength $strip] / 2}] 1]
    set padrect [list [expr {$padx - $half}] [expr {$pady - 0.62}] [expr {$padx + $half}] [expr {$pady + 0.62}]]
    set declared [kaklet::edge_pin $edges spad]
    foreach value $padrect other $declared {
        if {abs($value - $other) > 1e-6} {
            error "readout_cell: the spad pad is at [lmap value $padrect {format %.3f $value}] um, the edges file declares $declared um"
        }
    }
    kaklet::metal m2 spad {*}$padrect

    # ROUTING
    kaklet::route_setup $pins
    # busy_b reaches from the first row to Mk in the third, and goes before the
    # short nets of the second row, which otherwise close its way.
    set nets [kaklet::route_order {{vdd vss} {ramp tail cmp_d cmpo} {busy_b}}]
    set failed [kaklet::route_passes $nets 12]
    if {[llength $failed]} {
        puts "readout_cell: unrouted: [join $failed {, }]"
    }
    kaklet::paint_routes
    kaklet::paint_store

    # PROBE LABELS
    # A plain label names an internal net for probing in the extracted netlist
    # without making it a port.
    foreach net {hit set_b busy ramp rearm} {
        kaklet::route_label $net
    }

    # PORTS
    kaklet::port spad m2 {*}$padrect
    foreach net {vbias_dead vref_dead reset} {
        lassign [dict get $tracks $net] x0 x1
        kaklet::port $net m2 $x0 0 $x1 0.6
    }
    dict for {net track} $rowtracks {
        kaklet::port $net m3 0 {*}[linsert $track 1 0.6]
    }
    foreach net {hitor data_b vdd vss} use {{} {} power ground} {
        lassign [dict get $tracks $net] x0 x1
        kaklet::port $net m2 $x0 0 $x1 0.6 -use $use
    }
    return $failed
}

# MAIN

set readout_cell::failed [readout_cell::generate \
    [file join [file dirname [file dirname [file normalize [info script]]]] build netlist readout_cell.spice] \
    [file join [file dirname [file normalize [info script]]] readout_cell.edges]]
if {[llength $readout_cell::failed]} {
    error "readout_cell: [llength $readout_cell::failed] nets left unrouted"
}
