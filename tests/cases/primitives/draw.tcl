source [file join [file dirname [file dirname [file normalize [info script]]]] magic.tcl]

# pin layer extent inside each pin box
proc pin_extents {pins} {
    set result {}
    dict for {name pin} $pins {
        set_box [lrange $pin 1 end]
        select clear
        select area [lindex $pin 0]
        dict set result $name [select bbox]
        select clear
    }
    return $result
}

# Pins that repeat an earlier one (sb of cc_pair is sa) are labelled once.
proc label_pins {pins} {
    set done {}
    dict for {name pin} $pins {
        if {$pin in $done} {
            continue
        }
        lappend done $pin
        set_box [lrange $pin 1 end]
        label $name c [lindex $pin 0]
    }
}

proc run {} {
    global env
    package require kaklet
    set cases $env(CASES)
    set folder [file normalize $env(OUT)]
    cd $folder
    drc off
    units microns

    # DRAWING AND EXTRACTION
    set results {}
    foreach {cell call} $cases {
        load $cell
        if {[cellname filepath $cell] ne ""} {
            error "cell $cell was read from [cellname filepath $cell], expected a new cell"
        }
        box values 0 0 0 0
        set code [catch {kaklet::[lindex $call 0] {*}[lrange $call 1 end]} result]
        set entry [dict create code $code result $result paint [cell_box] layers [cell_layers]]
        if {$code == 0} {
            dict set entry pins [pin_extents [dict get $result pins]]
            label_pins [dict get $result pins]
            dict set entry spice [extract_cell $cell $folder]
        }
        dict set results $cell $entry
    }

    # DRC
    set results [full_drc $results]

    write_results [file join $folder results.tcl] $results
}

main draw.tcl
