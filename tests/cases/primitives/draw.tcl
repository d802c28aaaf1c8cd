set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root layout kaklet]

# SHAPES
proc cell_box {} {
    select top cell
    set box [box values]
    select clear
    return $box
}

proc cell_layers {} {
    select top cell
    select area
    set layers [lsort [lindex [what -list] 0]]
    select clear
    return $layers
}

proc set_box {box} {
    magic::box values {*}[lmap value $box {format %.3fum $value}]
}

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
            save $cell
            extract all
            ext2spice lvs
            ext2spice
            dict set entry spice [file join $folder $cell.spice]
        }
        dict set results $cell $entry
    }

    # DRC
    # A drc(full) check of a cell before its extraction drops its nfet_03v3_nvt
    # from the extracted netlist (Magic 8.3.629), so every cell is extracted first.
    drc style drc(full)
    dict for {cell entry} $results {
        if {[dict get $entry code]} {
            continue
        }
        load $cell
        set_box [kaklet::grow [cell_box] 2.0]
        drc check
        drc catchup

        # Plain drc count total only prints the count, the listall form returns it.
        dict set results $cell drc [dict create style [drc list style] total [drc listall count total] why [drc listall why]]
    }

    set file [open [file join $folder results.tcl] w]
    puts $file $results
    close $file
}

if {[catch run message]} {
    puts stderr "draw.tcl: $message"
    exit 1
}
exit 0
