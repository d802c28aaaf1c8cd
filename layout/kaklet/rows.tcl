# FLOORPLAN

# floorplan_device CELL DEVICES NAME: the netlist record of NAME
proc kaklet::floorplan_device {cell devices name} {
    if {![dict exists $devices $name]} {
        error "$cell: device $name missing from the netlist"
    }
    return [dict get $devices $name]
}

# floorplan_names ENTRIES: device names of one row, an entry being NAME, {NAME COUNT} or {pair A B}
proc kaklet::floorplan_names {entries} {
    set names {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "pair"} {
            lappend names {*}[lrange $entry 1 end]
        } else {
            lappend names [lindex $entry 0]
        }
    }
    return $names
}

# floorplan_fingers CELL DEVICES ENTRIES: fingers of one row, {NAME COUNT} folded into COUNT fingers and {pair A B} drawn as a matched pair
proc kaklet::floorplan_fingers {cell devices entries} {
    set fingers {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "pair"} {
            if {[llength $entry] != 3} {
                error "$cell: the floorplan entry {$entry} names a pair of [expr {[llength $entry] - 1}] devices"
            }
            lassign $entry - first second
            lappend fingers {*}[abba_pair $first [floorplan_device $cell $devices $first] \
                $second [floorplan_device $cell $devices $second]]
        } else {
            if {[llength $entry] > 2} {
                error "$cell: the floorplan entry {$entry} is neither NAME, {NAME COUNT} nor {pair A B}"
            }
            lassign $entry name count
            lappend fingers {*}[fold $name [floorplan_device $cell $devices $name] {*}$count]
        }
    }
    return $fingers
}

# check_floorplan CELL DEVICES FLOORPLAN ?OTHERS?: every netlist device placed exactly once, by the floorplan or by name in OTHERS, each as a single device
# The floorplan folds every device itself, so a device given with nf or m
# above 1 would be drawn as one device of the full width.
proc kaklet::check_floorplan {cell devices floorplan {others {}}} {
    dict for {name record} $devices {
        if {[dict get $record nf] != 1 || [dict get $record m] != 1} {
            error "$cell: $name has nf=[dict get $record nf] m=[dict get $record m], the floorplan expects one device"
        }
    }
    set placed {}
    foreach pair $floorplan {
        foreach {kind entries} $pair {
            lappend placed {*}[floorplan_names $entries]
        }
    }
    lappend placed {*}$others
    set seen {}
    foreach name $placed {
        if {[dict exists $seen $name]} {
            error "$cell: $name is named twice in the floorplan"
        }
        floorplan_device $cell $devices $name
        dict set seen $name 1
    }
    foreach name [dict keys $devices] {
        if {![dict exists $seen $name]} {
            error "$cell: $name of the netlist has no place in the floorplan"
        }
    }
}

# check_pairs CELL DEVICES FLOORPLAN: pairs of an n and a p row, each row holding devices of its own type, and neighbouring pairs meeting on one supply
proc kaklet::check_pairs {cell devices floorplan} {
    if {![llength $floorplan]} {
        error "$cell: the floorplan has no rows"
    }
    set index 0
    set previous ""
    foreach pair $floorplan {
        incr index
        if {[llength $pair] != 4} {
            error "$cell: pair $index of the floorplan is not {KIND ENTRIES KIND ENTRIES}"
        }
        lassign $pair lower - upper
        foreach kind [list $lower $upper] {
            if {$kind ni {n p}} {
                error "$cell: pair $index has a row of kind $kind, not n or p"
            }
        }
        if {$lower eq $upper} {
            error "$cell: pair $index has two $lower rows, a pair is one n and one p row"
        }
        if {$previous ne "" && $lower ne $previous} {
            error "$cell: pair $index starts with a $lower row on the rail of the $previous row below it"
        }
        set previous $upper
        foreach {kind entries} $pair {
            if {![llength $entries]} {
                error "$cell: pair $index has an empty $kind row"
            }
            foreach name [floorplan_names $entries] {
                set model [dict get [floorplan_device $cell $devices $name] model]
                if {![string match ${kind}fet* $model]} {
                    error "$cell: $name is $model, it cannot go in the $kind row of pair $index"
                }
            }
        }
    }
}

# ROW PLACEMENT

proc kaklet::report_row {cell label plan} {
    puts [format "%s: %-3s %5.2f .. %5.2f um, %d islands, widest %.2f um, %d contact levels" \
        $cell $label [dict get $plan left] [dict get $plan right] [dict get $plan islands] \
        [dict get $plan width] [dict get $plan levels]]
}

# place_rows CELL DEVICES FLOORPLAN {WIDTH HEIGHT} ?option value ...?: rows of the floorplan stacked from the first rail up inside the outline, on the router's grid; returns the layout for draw_rows
# Options (distances in um):
#   -start X        first source/drain column of every row
#   -right D        least space from the end of the longest row to the right edge
#   -spread D       islands are spread out to D short of the right edge
#   -bottom Y       centre line of the first rail
#   -clearance D    first rail's centre line to the first row's diffusion
#   -top {NET D}    least space from the last rail's centre line to the top edge, by its net
#   -stretch 0|1    move the last rail up to that space from the top edge
#   -outer NETS     nets whose rails the cell draws itself at -bottom from the bottom and top edges
#   -vdd, -vss      rail ends {tap INSET metal INSET cut INSET}, from the side edges and for the contacts from the tap's ends
proc kaklet::place_rows {cell devices floorplan outline args} {
    lassign $outline width height
    set tap [expr {[rule contacted_tap] / 2.0}]
    set spacing [snap [expr {$tap + [rule diff_space]}]]
    set options [options $args [list -start {} -right [rule nwell_pdiff] -spread {} -bottom 0.0 \
        -clearance $spacing -top {} -stretch 1 -outer {} -vdd {} -vss {}]]
    dict with options {}
    if {${-start} eq ""} {
        set -start [grid_ceil [expr {[rule nwell_pdiff] + [rule contacted_diff] / 2.0}]]
    }
    if {${-spread} eq ""} {
        set -spread ${-right}
    }
    foreach net [dict keys ${-top}] {
        if {$net ni {vdd vss}} {
            error "$cell: -top gives a space for $net, the rails are vdd and vss"
        }
    }
    set ends {}
    foreach net {vdd vss} {
        set given [options [dict get $options -$net] [list tap [expr {$net eq "vdd" ? [rule nwell_ntap] : 0.0}] \
            metal 0.0 cut [rule licon_tap]]]
        dict set ends $net $given
    }
    check_pairs $cell $devices $floorplan
    set firstnet [expr {[lindex $floorplan 0 0] eq "n" ? "vss" : "vdd"}]
    if {[llength ${-outer}] && $firstnet ni ${-outer}} {
        error "$cell: the first row puts a $firstnet rail on the cell's own [join ${-outer} { and }] rail at [format %.3f ${-bottom}] um"
    }

    # widest row
    set needed 0.0
    foreach pair $floorplan {
        foreach {kind entries} $pair {
            set plan [plan_stack $kind [floorplan_fingers $cell $devices $entries] ${-start}]
            set needed [expr {max($needed, [dict get $plan right])}]
        }
    }
    if {$needed + ${-right} > $width + 1e-6} {
        error [format "%s: the rows need %.3f um of width, the outline is %.3f um wide" \
            $cell [expr {$needed + ${-right}}] $width]
    }

    # Islands are spread out up to the limit, and a row that needs more runs
    # on past it.
    set limit [expr {$width - ${-spread}}]
    set plans {}
    set index 0
    foreach pair $floorplan {
        lassign $pair lowerkind lowerentries upperkind upperentries
        set lower [plan_stack $lowerkind [floorplan_fingers $cell $devices $lowerentries] ${-start} -limit $limit]
        set upper [plan_stack $upperkind [floorplan_fingers $cell $devices $upperentries] ${-start} -limit $limit]
        incr index
        report_row $cell "${lowerkind}$index" $lower
        report_row $cell "${upperkind}$index" $upper
        lappend plans [list $lower $upper]
    }

    # row heights
    set rail ${-bottom}
    set clearance ${-clearance}
    set rows {}
    foreach pair $plans {
        lassign $pair lower upper
        set step [dict get $lower step]
        set level [grid_ceil [expr {$rail + $clearance + [dict get $lower width] + [dict get $lower head]}]]
        set clearance $spacing
        set loweredge [snap [expr {$level - [dict get $lower head]}]]
        set lowertop [snap [expr {$level + $step * ([dict get $lower levels] - 1)}]]
        set uppertop [snap [expr {$lowertop + $step}]]
        set upperlevel [snap [expr {$uppertop + $step * ([dict get $upper levels] - 1)}]]
        set upperedge [snap [expr {$upperlevel + [dict get $upper head]}]]
        set top [snap [expr {$upperedge + [dict get $upper width] + $spacing}]]
        lappend rows [dict create lower $lower upper $upper bottom $rail top $top \
            loweredge $loweredge upperedge $upperedge boundary [snap [expr {$lowertop + $step / 2.0}]]]
        set rail $top
    }
    set topnet [expr {[dict get [lindex $plans end 1] kind] eq "n" ? "vss" : "vdd"}]
    set headroom [expr {[dict exists ${-top} $topnet] ? [dict get ${-top} $topnet] : 0.0}]
    if {$rail + $headroom > $height + 1e-6} {
        error [format "%s: the rows need %.3f um of height, the outline is %.3f um high" \
            $cell [expr {$rail + $headroom}] $height]
    }
    if {${-stretch}} {
        set rail [snap [expr {$height - $headroom}]]
        lset rows end [dict replace [lindex $rows end] top $rail]
    }
    return [dict create cell $cell rows $rows width $width height $height topnet $topnet toprail $rail \
        bottom ${-bottom} outer ${-outer} ends $ends]
}

# ROW DRAWING

# row_rail LAYOUT NET Y: tapped rail of NET centred on Y, kept in the shape store
proc kaklet::row_rail {layout net y} {
    set width [dict get $layout width]
    dict with layout ends $net {}
    tapped_rail $net [expr {$net eq "vdd" ? "ntap" : "ptap"}] $y $tap [expr {$width - $tap}] -cut $cut \
        -metal [list $metal [expr {$width - $metal}]]
}

# draw_rows LAYOUT: rails, wells and device rows of a place_rows layout; returns the pins of the rows and the rails drawn, {NET Y} each
proc kaklet::draw_rows {layout} {
    set width [dict get $layout width]
    set height [dict get $layout height]
    set outer [dict get $layout outer]
    set enclosure [expr {[rule contacted_tap] / 2.0 + [rule nwell_ntap]}]
    set rails {}
    set pins {}
    set first 1
    foreach row [dict get $layout rows] {
        set lower [dict get $row lower]
        set upper [dict get $row upper]
        set bottom [dict get $row bottom]
        set top [dict get $row top]
        set lowernet [expr {[dict get $lower kind] eq "n" ? "vss" : "vdd"}]
        set uppernet [expr {[dict get $upper kind] eq "n" ? "vss" : "vdd"}]

        # rails and well
        if {!$first || $lowernet ni $outer} {
            row_rail $layout $lowernet $bottom
            lappend rails [list $lowernet $bottom]
        }
        set first 0

        # The well runs 0.6 um past its rail's centre line. It stops at the
        # outline unless that would cut into the tap's enclosure, as for a
        # rail on the edge.
        set boundary [dict get $row boundary]
        if {$lowernet eq "vdd"} {
            set low [expr {$bottom - 0.6}]
            if {$bottom - $enclosure > -1e-6} {
                set low [expr {max(0.0, $low)}]
            }
            shape nwell 0 $low $width $boundary
        } else {
            set high [expr {$top + 0.6}]
            if {$top + $enclosure < $height + 1e-6} {
                set high [expr {min($height, $high)}]
            }
            shape nwell 0 $boundary $width $high
        }

        # devices
        lappend pins {*}[draw_stack $lower [dict get $row loweredge] 1 $bottom $lowernet]
        lappend pins {*}[draw_stack $upper [dict get $row upperedge] -1 $top $uppernet]
    }

    set toprail [dict get $layout toprail]
    set topnet [dict get $layout topnet]
    if {$topnet ni $outer || $toprail < $height - [dict get $layout bottom] - 1e-6} {
        row_rail $layout $topnet $toprail
        lappend rails [list $topnet $toprail]
    }
    return [dict create pins $pins rails $rails]
}
