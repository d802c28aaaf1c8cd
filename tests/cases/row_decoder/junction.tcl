source [file join [file dirname [file dirname [file normalize [info script]]]] magic.tcl]

# The built row_decoder with two readout_tile copies to its right, which
# give rows 0 to 3 of the array, extracted and checked in full DRC in FOLDER.
# WIDTH is the decoder's width and HEIGHT the tile's height.
proc run {} {
    global env
    package require kaklet
    foreach name {DECODER TILE} {
        if {![file readable $env($name)]} {
            error "cannot read $env($name)"
        }
    }
    set folder [file normalize $env(FOLDER)]
    file mkdir $folder
    cd $folder
    drc off
    units microns
    gds read $env(DECODER)
    gds read $env(TILE)
    foreach cell {row_decoder readout_tile} {
        if {[lsearch -exact [cellname list allcells] $cell] < 0} {
            error "no cell $cell in the GDS read"
        }
    }

    load junction
    box values 0 0 0 0
    getcell row_decoder child 0 0 parent 0um 0um
    identify decoder
    foreach index {0 1} {
        box values 0 0 0 0
        getcell readout_tile child 0 0 parent $env(WIDTH)um [format %.3fum [expr {$env(HEIGHT) * $index}]]
        identify tile$index
    }
    set results [dict create junction [dict create code 0 spice [extract_cell junction $folder]]]
    set results [full_drc $results]
    write_results [file join $folder results.tcl] $results
}

main junction
