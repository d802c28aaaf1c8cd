source [file join [file dirname [file dirname [file normalize [info script]]]] magic.tcl]

# The built hitor_keeper placed on top of the built readout_cell, checked in
# full DRC and extracted in OUT.
proc run {} {
    global env root
    package require kaklet
    set folder [file normalize $env(OUT)]
    file mkdir $folder
    cd $folder
    drc off
    units microns

    foreach cell {readout_cell hitor_keeper} {
        set layout [file join $root build mag $cell.mag]
        if {![file readable $layout]} {
            error "cannot read $layout"
        }
        load $layout
    }
    set edges [kaklet::read_edges [file join $root layout readout_cell.edges]]
    lassign [dict get $edges outline] width height

    load keeper_on_column
    box values 0 0 0 0
    getcell readout_cell
    identify column
    box values 0um ${height}um 0um ${height}um
    getcell hitor_keeper
    identify keeper
    set results [dict create keeper_on_column [dict create code 0 spice [extract_cell keeper_on_column $folder]]]
    set results [full_drc $results]
    write_results [file join $folder results.tcl] $results
}

main keeper_on_column
