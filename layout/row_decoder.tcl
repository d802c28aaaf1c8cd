namespace eval row_decoder {
    variable devices {}
    variable rows 16
    # Routing tracks start 0.42 um in from the edges of every row cell, as in
    # readout_cell, so the via2 of each row line lands on the grid of both.
    variable origin 0.42
    variable finger 4.4               ;# tallest finger of a folded device
    variable margin 2.0               ;# right of the rows, for the row line landings
}

# NETLIST

proc row_decoder::device {name} {
    variable devices
    return [kaklet::floorplan_device row_decoder $devices $name]
}

# FLOORPLAN

# folds NAME: fewest fingers of at most the tallest finger that split the width on the grid
proc row_decoder::folds {name} {
    variable finger
    set width [dict get [device $name] w]
    set count [expr {int(ceil($width / $finger - 1e-9))}]
    while {abs([kaklet::snap [expr {$width / $count}]] * $count - $width) > 1e-6} {
        incr count
    }
    return [list $name $count]
}

# The address path is spread over the row cells: the buffers of bit k sit in
# row k, line j of predecoder a in row 4 + j and of predecoder b in row 8 + j.
proc row_decoder::floorplan {row} {
    set n {}
    set p {}
    if {$row < 4} {
        set p [list XMc${row}p XMt${row}p]
        set n [list XMc${row}n XMt${row}n]
    } elseif {$row < 12} {
        set line [expr {$row < 8 ? "a" : "b"}][expr {$row % 4}]
        set p [list XMp${line}p1 XMp${line}p2 XMi${line}p]
        set n [list XMi${line}n XMp${line}n2 XMp${line}n1]
    }

    # The lower nfet of each NAND2 comes first, so the two nfets share a
    # stack column.
    lappend p XMd${row}p XMr${row}p1 XMr${row}p2
    lappend n XMd${row}n XMr${row}n2 XMr${row}n1
    return [list [list n [lmap name $n {folds $name}] p [lmap name $p {folds $name}]]]
}

# EDGES

# check_grid WHAT VALUE: VALUE must lie on a routing track
proc row_decoder::check_grid {what value} {
    if {abs([kaklet::grid_at [kaklet::grid_of $value]] - $value) > 1e-6} {
        error [format "row_decoder: %s is centred at %.3f um, off the routing grid" $what $value]
    }
}

# Bus tracks, address pins and row line pins of the edges file, checked
# against the grid of a row cell and against readout_cell's row tracks.
proc row_decoder::read_edges {path cellpath} {
    variable rows
    set edges [kaklet::read_edges $path]
    set cell [kaklet::read_edges $cellpath]
    lassign [dict get $edges outline] width height
    set pitch [lindex [dict get $cell outline] 1]
    if {abs($height - $rows * $pitch) > 1e-6} {
        error "row_decoder: the edges file declares a height of $height um, $rows rows of readout_cell take [expr {$rows * $pitch}] um"
    }
    variable origin
    kaklet::router_reset $width $pitch $origin
    if {[llength [dict get $edges horizontal]] || [llength [dict get $edges band]]} {
        error "row_decoder: the edges file may declare vertical tracks and pins only"
    }
    foreach track [dict get $edges vertical] {
        if {[dict get $track layer] ne "m2"} {
            error "row_decoder: the [dict get $track net] track is on [dict get $track layer], the bus is on m2"
        }
        check_grid "the [dict get $track net] track" [expr {([dict get $track low] + [dict get $track high]) / 2.0}]
    }

    # PINS
    set pins {}
    foreach pin [dict get $edges pin] {
        set net [dict get $pin net]
        lassign [dict get $pin box] x0 y0 x1 y1
        if {[regexp {^row_addr_(\d+)$} $net - bit]} {
            if {$bit >= 4} {
                error "row_decoder: the edges file declares a pin of $net, the decoder has four address bits"
            }
            set row $bit
            set side left
            set layer m1
        } elseif {[regexp {^(row_sel|row_sel_b)_(\d+)$} $net - line row]} {
            set side right
            set layer m3
            lassign [kaklet::edge_track $cell horizontal $line] low high
            set low [expr {$low + $row * $pitch}]
            set high [expr {$high + $row * $pitch}]
            if {abs($y0 - $low) > 1e-6 || abs($y1 - $high) > 1e-6} {
                error [format "row_decoder: %s is declared at y = %.3f to %.3f um, the %s track of readout_cell row %d lies at %.3f to %.3f um" \
                    $net $y0 $y1 $line $row $low $high]
            }
        } else {
            error "row_decoder: the edges file declares a pin of $net, which is not a port"
        }
        if {$row >= $rows} {
            error "row_decoder: the edges file declares a pin of $net, the decoder has $rows rows"
        }
        if {[dict get $pin layer] ne $layer} {
            error "row_decoder: $net is declared on [dict get $pin layer], the decoder brings it out on $layer"
        }
        if {($side eq "left" && abs($x0) > 1e-6) || ($side eq "right" && abs($x1 - $width) > 1e-6)} {
            error "row_decoder: $net is declared off the $side edge"
        }
        if {$y0 < $row * $pitch || $y1 > ($row + 1) * $pitch} {
            error "row_decoder: $net is declared outside row $row"
        }
        if {[dict exists $pins $net]} {
            error "row_decoder: the edges file declares $net twice"
        }
        dict set pins $net [dict create row $row box [list $x0 $y0 $x1 $y1] layer $layer]
    }
    set expected {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend expected row_sel_$row row_sel_b_$row
    }
    foreach net [list {*}$expected row_addr_0 row_addr_1 row_addr_2 row_addr_3] {
        if {![dict exists $pins $net]} {
            error "row_decoder: the edges file declares no pin of $net"
        }
    }
    foreach net {vdd vss} {
        if {$net ni [lmap track [dict get $edges vertical] {dict get $track net}]} {
            error "row_decoder: the edges file declares no $net track"
        }
    }
    return [dict create outline [list $width $height] pitch $pitch vertical [dict get $edges vertical] pins $pins]
}

# ROW CELL

# Bus tracks over the whole row cell, vias from the supply tracks to their rails.
proc row_decoder::bus {tracks pitch rails} {
    set half [expr {[kaklet::rule via1] / 2.0}]
    set inset [kaklet::rule m2_via1]
    foreach track $tracks {
        set net [dict get $track net]
        set x0 [dict get $track low]
        set x1 [dict get $track high]
        kaklet::metal m2 $net $x0 0 $x1 $pitch
        foreach rail $rails {
            lassign $rail railnet y
            if {$railnet eq $net} {
                kaklet::shape via1 [expr {$x0 + $inset}] [expr {$y - $half}] [expr {$x1 - $inset}] [expr {$y + $half}]
            }
        }
    }
}

# Each row line rises through a via2 landing near the right edge and leaves
# on metal 3. Each landing's via is centred on its pin.
proc row_decoder::row_lines {row pins width pitch} {
    variable margin
    set column [kaklet::grid_of [expr {$width - $margin / 2.0}]]
    foreach line {row_sel_b row_sel} {
        set net ${line}_$row
        lassign [dict get $pins $net box] x0 y0 x1 y1
        set y0 [expr {$y0 - $row * $pitch}]
        set y1 [expr {$y1 - $row * $pitch}]
        set centre [expr {($y0 + $y1) / 2.0}]
        set x [kaklet::grid_at $column]
        set landing [expr {$centre - [kaklet::grid_pitch] / 2.0}]
        check_grid "the $net landing" $landing
        kaklet::landing $net $x $landing 1
        kaklet::shape m3 [expr {$x - 0.3}] $y0 $width $y1
        incr column -3
    }
}

proc row_decoder::row_cell {row edges} {
    variable devices
    variable origin
    variable margin
    lassign [dict get $edges outline] width
    set pitch [dict get $edges pitch]
    set cell row_decoder_row_$row
    load $cell
    if {[cellname filepath $cell] ne ""} {
        error "row_decoder: cell $cell was read from [cellname filepath $cell], expected a new cell"
    }
    kaklet::router_reset $width $pitch $origin

    # ROWS
    # The rows start right of the bus. The top rail stays on the p row, so
    # its straps stay short, and the cell above keeps its vss rail 0.42 um
    # in from its edge.
    set tracks [dict get $edges vertical]
    set start [kaklet::grid_ceil [expr {[tcl::mathfunc::max 0.0 {*}[lmap track $tracks {dict get $track high}]] + 0.3}]]
    set outline [list $width $pitch]
    set layout [kaklet::place_rows $cell $devices [floorplan $row] $outline \
        -start $start -right $margin -spread $margin -bottom $origin -top [list vdd $origin] -stretch 0 \
        -vdd {tap 0.3 metal 0.3} -vss {tap 0.3 metal 0.3}]
    set drawn [kaklet::draw_rows $layout]
    bus $tracks $pitch [dict get $drawn rails]
    row_lines $row [dict get $edges pins] $width $pitch

    # address input
    set pin row_addr_$row
    if {[dict exists $edges pins $pin]} {
        lassign [dict get $edges pins $pin box] x0 y0 x1 y1
        set y0 [expr {$y0 - $row * $pitch}]
        set y1 [expr {$y1 - $row * $pitch}]
        check_grid "the $pin pin" [expr {($y0 + $y1) / 2.0}]
        kaklet::metal m1 $pin $x0 $y0 $x1 $y1
    }

    # ROUTING
    kaklet::route_setup [dict get $drawn pins]
    set failed [kaklet::route_passes [kaklet::route_order {{vdd vss}}] 12]
    if {[llength $failed]} {
        error "row_decoder: [llength $failed] nets left unrouted in $cell: [join [lmap item $failed {lindex $item 0}] {, }]"
    }
    kaklet::paint_routes
    kaklet::paint_store
}

# CELL

proc row_decoder::generate {netlist edgesfile cellfile} {
    variable devices
    variable rows
    set devices [kaklet::read_devices $netlist row_decoder]
    set edges [read_edges $edgesfile $cellfile]
    set pitch [dict get $edges pitch]
    set floorplan {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend floorplan {*}[floorplan $row]
    }
    kaklet::check_floorplan row_decoder $devices $floorplan

    for {set row 0} {$row < $rows} {incr row} {
        row_cell $row $edges
    }

    # The row cells abut without flips, each on the row of readout_cell that
    # it drives.
    load row_decoder
    for {set row 0} {$row < $rows} {incr row} {
        box values 0 0 0 0
        getcell row_decoder_row_$row child 0 0 parent 0um [format %.3fum [expr {$row * $pitch}]]
        identify row$row
    }

    # PORTS
    dict for {net pin} [dict get $edges pins] {
        kaklet::port $net [dict get $pin layer] {*}[dict get $pin box]
    }
    foreach track [dict get $edges vertical] {
        set net [dict get $track net]
        if {$net in {vdd vss}} {
            kaklet::port $net m2 [dict get $track low] 0 [dict get $track high] 0.6 \
                -use [expr {$net eq "vdd" ? "power" : "ground"}]
        }
    }
}

# MAIN

set row_decoder::layout [file dirname [file normalize [info script]]]
row_decoder::generate [file join [file dirname $row_decoder::layout] build netlist row_decoder.spice] \
    [file join $row_decoder::layout row_decoder.edges] [file join $row_decoder::layout readout_cell.edges]
