source [file join [file dirname [file dirname [file normalize [info script]]]] magic.tcl]

# The built copy in TREE is extracted and checked in full DRC from TREE/check.
proc run {} {
    global env
    package require kaklet
    set tree [file normalize $env(TREE)]
    set layout [file join $tree build mag bias_mirror.mag]
    if {![file readable $layout]} {
        error "cannot read $layout"
    }
    set folder [file join $tree check]
    file mkdir $folder
    cd $folder
    drc off
    units microns

    load $layout
    set results [dict create bias_mirror [dict create code 0 spice [extract_cell bias_mirror $folder]]]
    set results [full_drc $results]
    write_results [file join $folder results.tcl] $results
}

main extract_drc
