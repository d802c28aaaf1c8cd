set source [file normalize $env(SOURCE)]
set cases $env(CASES)
set folder [file normalize $env(OUT)]
set retired {}

# Cases on copies of the built readout_cell. Its outline is 25 x 20 um, the
# ring's n-well band is 0.84 um wide with its tap from 0.18 to 0.66 um in, and
# an inner n-tap strip joins the east and west sides at y = 11.71 to 12.12 um.
set ring_layers {nwell nsubdiff nsubdiffcont}
set tap_layers {nsubdiff nsubdiffcont}

# DRAWING
source [file join [file dirname [info script]] drawing.tcl]

# A fresh flat copy of the source, named readout_cell
proc cell {} {
    load readout_cell_source
    flatten readout_cell
    load readout_cell
}

proc single {} {
    new_cell readout_column
    place readout_cell 5 10
}

# CUTS
# Each side is cut 0.2 um wide across its whole band, the east and west
# sides both above and below the inner strip.
proc cut_at {place} {
    set layers $::ring_layers
    switch $place {
        north      {cut $layers 10 19 10.2 20}
        south      {cut $layers 10 0 10.2 1}
        east_high  {cut $layers 24 16 25 16.2}
        east_low   {cut $layers 24 7 25 7.2}
        west_high  {cut $layers 0 16 1 16.2}
        west_low   {cut $layers 0 7 1 7.2}
        north_east {cut $layers 23.8 18.8 25 20}
        north_west {cut $layers 0 18.8 1.2 20}
        south_east {cut $layers 23.8 0 25 1.2}
        south_west {cut $layers 0 0 1.2 1.2}
        default    {error "no cut $place"}
    }
}

# The tap of the north band is cut into two pieces that meet at the point
# (10, 19.4) only.
proc corner_touch {} {
    cut $::tap_layers 9 19.4 10 20
    cut $::tap_layers 10 19 11 19.4
}

# The same two pieces sharing 0.01 um of edge at x = 10 stay joined.
proc edge_touch {} {
    cut $::tap_layers 9 19.41 10 20
    cut $::tap_layers 10 19 11 19.4
}

# HIERARCHY
proc array_of {rows columns} {
    new_cell readout_column
    place readout_cell 0 0
    array $columns $rows
}

# A closed ring drawn in the parent around the cell, 1 um outside its outline
proc ring_outside {} {
    new_cell readout_column
    place readout_cell 5 10
    foreach {x0 y0 x1 y1} {2 7 33 9 2 31 33 33 2 7 4 33 31 7 33 33} {
        rect nwell $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} {2.5 7.5 32.5 8.5 2.5 31.5 32.5 32.5 2.5 7.5 3.5 32.5 31.5 7.5 32.5 32.5} {
        rect nsubdiff $x0 $y0 $x1 $y1
    }
}

# The cell turned by 90 degrees inside a wrapper, the wrapper mirrored
# inside the top.
proc deep_rotated {} {
    new_cell readout_wrap
    place readout_cell 0 0 90
    new_cell readout_column
    place readout_wrap 5 10 h
}

# CASES
proc draw {case} {
    switch -glob $case {
        clean        {cell; single}
        array        {cell; array_of 2 4}
        array_north  {cell; cut_at north; array_of 2 4}
        tap_north    {cell; cut $::tap_layers 0.84 19 24.16 20; single}
        corner_touch {cell; corner_touch; single}
        edge_touch   {cell; edge_touch; single}
        strip_cut    {cell; cut $::ring_layers 12 11.5 12.2 12.3; single}
        device_out   {cell; cut nwell 11.5 19.88 12.8 20; rect ndiff 12 19.9 12.3 20; single}
        ndiff_west   {cell; rect ndiff 0.03 15 0.15 15.5; single}
        outside_ring {cell; cut_at south; ring_outside}
        deep         {cell; deep_rotated}
        deep_south   {cell; cut_at south; deep_rotated}
        default      {cell; cut_at $case; single}
    }
}

# OUTPUT
# Every cell but the source is renamed after writing, which frees its name
# for the next case.
proc write_layout {case} {
    global retired folder
    load readout_column
    gds write [file join $folder $case.gds]

    load readout_cell_source
    foreach cell [cellname list allcells] {
        if {$cell ni [concat $retired {(UNNAMED) readout_cell_source}]} {
            set name retired_[llength $retired]_$cell
            cellname rename $cell $name
            lappend retired $name
        }
    }
}

if {[catch {
    gds flatten no
    gds flatglob none
    gds read $source
    if {"readout_cell" ni [cellname list allcells]} {
        error "no readout_cell in $source"
    }
    cellname rename readout_cell readout_cell_source
    foreach case $cases {
        draw $case
        write_layout $case
    }
} message]} {
    puts stderr "real.tcl: $message"
    exit 1
}
exit 0
