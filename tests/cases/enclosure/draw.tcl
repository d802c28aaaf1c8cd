set cases $env(CASES)
set folder [file normalize $env(OUT)]
set retired {}

# DRAWING
source [file join [file dirname [info script]] drawing.tcl]

# READOUT CELL
# Outline 25 x 20 um. The ring is flush with the outline, nwell 1.5 um wide
# with the tap band from 0.4 to 1.1 um and a contact strip along its middle.
proc readout_cell {with_tap} {
    new_cell readout_cell

    rect nwell 0 0 25 1.5
    rect nwell 0 18.5 25 20
    rect nwell 0 0 1.5 20
    rect nwell 23.5 0 25 20

    if {$with_tap} {
        rect nsubdiff 0.4 0.4 24.6 1.1
        rect nsubdiff 0.4 18.9 24.6 19.6
        rect nsubdiff 0.4 0.4 1.1 19.6
        rect nsubdiff 23.9 0.4 24.6 19.6
        rect nsubdiffcont 0.665 0.665 24.335 0.835
        rect nsubdiffcont 0.665 19.165 24.335 19.335
        rect nsubdiffcont 0.665 0.665 0.835 19.335
        rect nsubdiffcont 24.165 0.665 24.335 19.335
    }

    # interior well with its own tap, away from the centre
    rect nwell 4 4 10 9
    rect nsubdiff 4.5 4.5 5.2 5.2
    rect locali 12 3 13 17
    rect metal1 11 8 14 12

    # devices in the lower right and upper left
    rect ndiff 16 4 18 6
    rect pdiff 6 13 8 15
}

# Cuts one grid step (0.005 um) wide across the ring band of one side.
proc cut_side {side {layers {nwell nsubdiff nsubdiffcont}}} {
    load readout_cell
    switch $side {
        north {cut $layers 7 18.5 7.005 20}
        south {cut $layers 18 0 18.005 1.5}
        west  {cut $layers 0 4 1.5 4.005}
        east  {cut $layers 23.5 15 25 15.005}
    }
}

# Ring material at the centre of the cell, alone or joined to the ring.
proc centre_island {} {
    load readout_cell
    rect nwell 11 8.5 14 11.5
    rect nsubdiff 11.5 9 13.5 11
}

proc centre_spoke {} {
    load readout_cell
    rect nwell 12 9.5 13 20
    rect nsubdiff 12.2 9.8 12.8 19.6
}

# A 2 um cut in the north side with a barrier of ring material behind it,
# open only through a 0.1 um slit.
proc slit {} {
    load readout_cell
    cut {nwell nsubdiff nsubdiffcont} 7 18.5 9 20
    foreach {x0 x1} {1.1 8 8.1 23.9} {
        rect nwell $x0 17 $x1 17.7
        rect nsubdiff $x0 17 $x1 17.7
    }
}

# HIERARCHY
proc row {name count} {
    new_cell $name
    place readout_cell 0 0
    array $count 1
}

# Odd rows are mirrored about x, as in a pixel array sharing supply rails.
proc column {rows {last_row readout_row}} {
    new_cell readout_array
    for {set r 0} {$r < $rows} {incr r} {
        set row readout_row
        if {$r == $rows - 1} {
            set row $last_row
        }
        if {$r % 2} {
            place $row 0 [expr {20 * $r}] v
        } else {
            place $row 0 [expr {20 * $r}]
        }
    }
}

proc top_of {cell x y} {
    new_cell readout_column
    place $cell $x $y
}

# The wrapper holds the cell mirrored about y, the row is an array of
# wrappers turned by 180 degrees, and odd rows are turned once more.
proc deep_column {} {
    new_cell readout_wrap
    place readout_cell 0 0 h

    new_cell readout_row
    place readout_wrap 0 0 180
    array 4 1

    new_cell readout_array
    for {set r 0} {$r < 16} {incr r} {
        if {$r % 2} {
            place readout_row 0 [expr {20 * $r}] 180
        } else {
            place readout_row 0 [expr {20 * $r}]
        }
    }
}

# Two cells side by side with the master cut on its north side. The parent
# patches the ring of one of them, so only the other one stays open.
proc patched_pair {patched} {
    readout_cell 1
    cut_side north

    new_cell readout_column
    place readout_cell 0 0
    place readout_cell 25 0
    set x [expr {$patched eq "left" ? 6 : 31}]
    rect nwell $x 18.5 [expr {$x + 2}] 20
    rect nsubdiff $x 18.9 [expr {$x + 2}] 19.6
}

# CASES
proc draw {case} {
    switch $case {
        clean {
            readout_cell 1
            row readout_row 4
            column 16
            top_of readout_array 10 5
        }
        gap {
            readout_cell 1
            cut_side north
            row readout_row 4
            column 16
            top_of readout_array 10 5
        }
        no_tap {
            readout_cell 0
            row readout_row 4
            column 16
            top_of readout_array 10 5
        }
        short {
            readout_cell 1
            row readout_row 4
            row readout_row_short 3
            column 16 readout_row_short
            top_of readout_array 10 5
        }
        deep {
            readout_cell 1
            deep_column
            top_of readout_array 10 5
        }
        single {
            readout_cell 1
            top_of readout_cell 3 7
        }
        north - south - east - west {
            readout_cell 1
            cut_side $case
            top_of readout_cell 3 7
        }
        island {
            readout_cell 1
            centre_island
            top_of readout_cell 3 7
        }
        island_north {
            readout_cell 1
            centre_island
            cut_side north
            top_of readout_cell 3 7
        }
        spoke {
            readout_cell 1
            centre_spoke
            top_of readout_cell 3 7
        }
        spoke_south {
            readout_cell 1
            centre_spoke
            cut_side south
            top_of readout_cell 3 7
        }
        well_cut {
            readout_cell 1
            cut_side north nwell
            top_of readout_cell 3 7
        }
        tap_cut {
            readout_cell 1
            cut_side north {nsubdiff nsubdiffcont}
            top_of readout_cell 3 7
        }
        patched_left {
            patched_pair left
        }
        patched_right {
            patched_pair right
        }
        slit {
            readout_cell 1
            slit
            top_of readout_cell 3 7
        }
        bare {
            readout_cell 1
            cut {ndiff pdiff} 0 0 25 20
            top_of readout_cell 3 7
        }
        empty {
            new_cell readout_column
        }
        default {
            error "unknown case $case"
        }
    }
}

# OUTPUT
# A case named with .mag is written as Magic cells into a folder of its own,
# any other one as one GDS file.
proc write_layout {case folder} {
    global retired
    set cells {}
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)" && $cell ni $retired} {
            lappend cells $cell
        }
    }

    load readout_column
    if {[file extension $case] eq ".mag"} {
        set folder [file join $folder [file rootname $case]]
        file mkdir $folder
        foreach cell $cells {
            cellname filepath $cell $folder
        }
        writeall force {*}$cells
    } else {
        gds write [file join $folder $case.gds]
    }

    # Renamed cells free their names for the next case.
    load (UNNAMED)
    foreach cell $cells {
        set name retired_[llength $retired]_$cell
        cellname rename $cell $name
        lappend retired $name
    }
}

foreach case $cases {
    if {[catch {draw [file rootname $case]; write_layout $case $folder} message]} {
        puts stderr "draw.tcl: $case: $message"
        exit 1
    }
}
exit 0
