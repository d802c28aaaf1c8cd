set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root layout kaklet]

# SHAPES
proc set_box {x0 y0 x1 y1} {
    magic::box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
}

proc paint_at {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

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

# types at the centre and the four corners of the 0.17 um pad on a node
proc pad_layers {x y} {
    set result {}
    foreach {dx dy} {0 0 -0.08 -0.08 0.08 -0.08 -0.08 0.08 0.08 0.08} {
        set px [expr {$x + $dx}]
        set py [expr {$y + $dy}]
        set_box [expr {$px - 0.005}] [expr {$py - 0.005}] [expr {$px + 0.005}] [expr {$py + 0.005}]
        select clear
        select area
        lappend result [lsort [lindex [what -list] 0]]
        select clear
    }
    return $result
}

# SUPPLY
# The row gets the tapped rail of its supply, as the readout cell draws it, so
# the drawn cell has no latch-up or well-tap error of its own.
proc supply {net rail left right low high} {
    if {$net eq "vdd"} {
        paint_at nwell [expr {$left - 0.5}] $low [expr {$right + 0.5}] $high
        set tap nsubdiff
        set contact nsc
    } else {
        set tap psubdiff
        set contact psc
    }
    paint_at $tap $left [expr {$rail - 0.205}] $right [expr {$rail + 0.205}]
    paint_at $contact [expr {$left + 0.12}] [expr {$rail - 0.085}] [expr {$right - 0.12}] [expr {$rail + 0.085}]
    paint_at li $left [expr {$rail - 0.165}] $right [expr {$rail + 0.165}]
    set_box $left $rail $left $rail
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
        set_box $x $y $x $y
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
            save $cell
            extract all
            ext2spice lvs
            ext2spice
            dict set entry spice [file join $folder $cell.spice]
        }
        dict set results $cell $entry
    }

    # DRC
    # Every cell is extracted before its full check, as in the primitives run.
    drc style drc(full)
    dict for {cell entry} $results {
        if {[dict get $entry code]} {
            continue
        }
        load $cell
        set_box {*}[kaklet::grow [cell_box] 2.0]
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
