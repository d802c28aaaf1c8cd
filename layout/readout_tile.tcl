namespace eval readout_tile {
    namespace path {::kaklet ::tcl::mathop ::tcl::mathfunc}
    variable rows 2
    variable columns 2

    # Nets that every cell of the tile shares. The column joins the pieces of
    # each pixel column in its periphery, so the tile labels one piece per column.
    variable shared {reset vbias_dead vref_dead vdd vss}
}

proc readout_tile::microns {value} {
    return [format %.3fum $value]
}

# label LAYER NET BOX: a second labelled piece of a port that the level above joins
proc readout_tile::label {layer net box} {
    kaklet::paint_box $layer {*}$box
    magic::label $net c $layer
}

proc readout_tile::generate {edges} {
    variable rows
    variable columns
    variable shared
    lassign [dict get $edges outline] width height

    # ARRAY
    # Cells abut without flips, so every declared track meets its own copy at
    # the shared edge.
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            box values 0 0 0 0
            getcell readout_cell child 0 0 parent [microns [* $column $width]] [microns [* $row $height]]
            identify x[expr {$row * $columns + $column}]
        }
    }

    # SPAD PADS
    foreach pin [dict get $edges pin] {
        if {[dict get $pin net] ne "spad"} continue
        lassign [dict get $pin box] x0 y0 x1 y1
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set dx [* $column $width]
                set dy [* $row $height]
                port spad_[expr {$row * $columns + $column}] [dict get $pin layer] \
                    [+ $x0 $dx] [+ $y0 $dy] [+ $x1 $dx] [+ $y1 $dy]
            }
        }
    }

    # ROW TRACKS
    foreach track [dict get $edges horizontal] {
        set y0 [dict get $track low]
        set y1 [dict get $track high]
        for {set row 0} {$row < $rows} {incr row} {
            set dy [* $row $height]
            port [dict get $track net]_$row [dict get $track layer] 0 [+ $y0 $dy] 0.6 [+ $y1 $dy]
        }
    }

    # COLUMN TRACKS
    foreach track [dict get $edges vertical] {
        set net [dict get $track net]
        set layer [dict get $track layer]
        set x0 [dict get $track low]
        set x1 [dict get $track high]
        for {set column 0} {$column < $columns} {incr column} {
            set box [list [+ $x0 [* $column $width]] 0 [+ $x1 [* $column $width]] 0.6]
            if {$net ni $shared} {
                port ${net}_$column $layer {*}$box
            } elseif {$column == 0} {
                port $net $layer {*}$box
            } else {
                label $layer $net $box
            }
        }
    }
}

# MAIN

set readout_tile::layout [file dirname [file normalize [info script]]]
addpath [file join [file dirname $readout_tile::layout] build mag]
readout_tile::generate [kaklet::read_edges [file join $readout_tile::layout readout_cell.edges]]
