source [file join [file dirname [file dirname [file normalize [info script]]]] magic.tcl]

# types at the centre and the four corners of the 0.17 um pad on a node
proc pad_layers {x y} {
    set result {}
    foreach {dx dy} {0 0 -0.08 -0.08 0.08 -0.08 -0.08 0.08 0.08 0.08} {
        set px [expr {$x + $dx}]
        set py [expr {$y + $dy}]
        set_box [list [expr {$px - 0.005}] [expr {$py - 0.005}] [expr {$px + 0.005}] [expr {$py + 0.005}]]
        select clear
        select area
        lappend result [lsort [lindex [what -list] 0]]
        select clear
    }
    return $result
}

# SUPPLY
# The row gets the tapped rail of its supply from kaklet::rail_rects, as the
# readout cell draws it, so the drawn cell has no latch-up or well-tap error of its own.
proc supply {net rail left right low high} {
    if {$net eq "vdd"} {
        kaklet::paint_box nwell [expr {$left - 0.5}] $low [expr {$right + 0.5}] $high
    }
    foreach item [kaklet::rail_rects [expr {$net eq "vdd" ? "ntap" : "ptap"}] $rail $left $right] {
        kaklet::paint_box {*}$item
    }
    set_box [list $left $rail $left $rail]
    label $net c li
}

# Every net is labelled at the first node of its first pin.
proc label_pins {pins} {
    set done {}
    foreach pin $pins {
        set net [dict get $pin net]
        if {$net in $done || ![llength [dict get $pin nodes]]} {
            continue
        }
        lappend done $net
        lassign [lindex [dict get $pin nodes] 0] x y
        set_box [list $x $y $x $y]
        label $net c li
    }
}

proc run {} {
    global env
    package require kaklet
    set folder [file normalize $env(OUT)]
    cd $folder
    drc off
    units microns

    # DRAWING AND EXTRACTION
    set results {}
    foreach {cell case} $env(CASES) {
        dict with case {}
        load $cell
        if {[cellname filepath $cell] ne ""} {
            error "cell $cell was read from [cellname filepath $cell], expected a new cell"
        }
        box values 0 0 0 0
        set code [catch {
            set plan [kaklet::plan_stack $kind $fingers $xstart -pitch $pitch -origin $origin]
            kaklet::draw_stack $plan $edge $direction $rail $railnet
        } result]
        set entry [dict create code $code result $result layers [cell_layers]]
        if {$code == 0} {
            set nodes {}
            foreach pin $result {
                foreach node [dict get $pin nodes] {
                    lappend nodes [list {*}$node [pad_layers {*}$node]]
                }
            }
            dict set entry plan $plan
            dict set entry nodes $nodes
            dict set entry stack [cell_box]
            lassign [cell_box] left bottom right top
            supply $railnet $rail [expr {$left - 0.3}] [expr {$right + 0.3}] \
                [expr {min($bottom, $rail) - 0.4}] [expr {max($top, $rail) + 0.4}]
            label_pins $result
            dict set entry spice [extract_cell $cell $folder]
            gds write [file join $folder $cell.gds]
        }
        dict set results $cell $entry
    }

    # DRC
    set results [full_drc $results]

    write_results [file join $folder results.tcl] $results
}

main draw.tcl
