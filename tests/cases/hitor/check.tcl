source [file join [file dirname [file dirname [file normalize [info script]]]] magic.tcl]

# The built hitor_keeper is extracted and checked in full DRC in OUT.
proc run {} {
    global env root
    package require kaklet
    set layout [file join $root build mag hitor_keeper.mag]
    if {![file readable $layout]} {
        error "cannot read $layout"
    }
    set folder [file normalize $env(OUT)]
    file mkdir $folder
    cd $folder
    drc off
    units microns

    load $layout
    set results [dict create hitor_keeper [dict create code 0 spice [extract_cell hitor_keeper $folder]]]
    set results [full_drc $results]
    write_results [file join $folder results.tcl] $results
}

main hitor_keeper_check
