# finger_width W COUNT: width of one of COUNT parallel fingers, which must fall on the grid
proc kaklet::finger_width {width count} {
    if {$count < 1} {
        error "finger count $count is below 1"
    }
    set finger [snap [/ [double $width] $count]]
    if {abs($finger * $count - $width) > 1e-6} {
        error "width $width does not split into $count fingers on the grid"
    }
    return $finger
}

# type_rules TYPE WIDTH LENGTH: rules of a device type, after checking the finger size
proc kaklet::type_rules {type width length} {
    variable types
    variable grid
    if {![dict exists $types $type]} {
        error "unknown device type $type, expected one of [dict keys $types]"
    }
    set rules [dict get $types $type]
    if {$length < [dict get $rules lmin] - 1e-9} {
        error "$type length $length is below [dict get $rules lmin]"
    }
    if {$width < [rule fet_width] - 1e-9} {
        error "$type finger width $width is below [rule fet_width]"
    }
    foreach value [list $width $length] {
        if {abs([snap $value] - $value) > 1e-6} {
            error "$type size $value is off the $grid grid"
        }
    }
    return $rules
}

# fingers TYPE WIDTH LENGTH GATES ?SLOT?: record a finger row from (0, 0), GATES a list of {side net} with side top, bottom or none (neighbours on one side and net share poly), strips spaced as for length SLOT
proc kaklet::fingers {type width length gates {slot 0}} {
    set rules [type_rules $type $width $length]
    set strip [rule contacted_diff]
    set contact [rule licon]
    set inside [rule licon_diff]
    set reach [snap [- [rule li_licon] $inside]]
    set slot [max $slot $length]
    set pitch [+ $slot $strip]
    set inset [snap [/ [- $slot $length] 2.0]]
    set count [llength $gates]
    set right [+ [* $count $pitch] $strip]
    set gap [dict get $rules polygap]
    rect [dict get $rules diff] 0 0 $right $width

    # SOURCE AND DRAIN STRIPS
    set strips {}
    for {set i 0} {$i <= $count} {incr i} {
        set x0 [snap [+ [* $i $pitch] $inside]]
        rect [dict get $rules contact] $x0 $inside [+ $x0 $contact] [- $width $inside]
        lappend strips [rect li $x0 [- $reach] [+ $x0 $contact] [+ $width $reach]]
    }

    # GATES
    set columns {}
    set pads {}
    set polypads {}
    foreach gate $gates {
        lassign $gate side
        set x0 [snap [+ $strip $inset [* [llength $columns] $pitch]]]
        set x1 [+ $x0 $length]
        set endcap [rule poly_endcap]
        set end [rule licon_poly_end]
        set cover [rule li_licon]
        rect [dict get $rules gate] $x0 0 $x1 $width
        lappend columns [list $x0 0 $x1 $width]
        if {$side eq "none"} {
            rect poly $x0 [- $endcap] $x1 [+ $width $endcap]
            lappend pads {}
            lappend polypads {}
            continue
        }
        if {$length >= [snap [+ $contact [* 2 $end]]]} {
            set cx0 [+ $x0 $end]
            set cx1 [- $x1 $end]
        } else {
            set cx0 [snap [- [/ [+ $x0 $x1] 2.0] [/ $contact 2.0]]]
            set cx1 [+ $cx0 $contact]
        }
        switch -- $side {
            top {
                set cut [list $cx0 [+ $width $gap] $cx1 [+ $width $gap $contact]]
                lappend pads [list [- $cx0 $cover] [lindex $cut 1] [+ $cx1 $cover] [+ [lindex $cut 3] 0.02]]
                rect poly $x0 [- $endcap] $x1 [lindex $cut 1]
            }
            bottom {
                set cut [list $cx0 [- 0 $gap $contact] $cx1 [- 0 $gap]]
                lappend pads [list [- $cx0 $cover] [- [lindex $cut 1] 0.02] [+ $cx1 $cover] [lindex $cut 3]]
                rect poly $x0 [lindex $cut 3] $x1 [+ $width $endcap]
            }
            default {
                error "gate side $side is not top, bottom or none"
            }
        }
        rect pc {*}$cut
        lappend polypads [rect poly {*}[grow $cut $end]]
        rect li {*}[lindex $pads end]
    }

    # SHARED POLY
    for {set i 1} {$i < $count} {incr i} {
        set left [lindex $gates [- $i 1]]
        if {[lindex $left 0] ne "none" && $left eq [lindex $gates $i]} {
            lassign [lindex $polypads [- $i 1]] - y0 x0
            lassign [lindex $polypads $i] x1 - - y1
            rect poly $x0 $y0 $x1 $y1
        }
    }
    return [dict create strips $strips columns $columns pads $pads right $right width $width]
}

# well_around BOX: record the n-well that encloses p-diffusion BOX by 0.18, at least 0.84 wide
proc kaklet::well_around {box} {
    lassign [grow $box [rule nwell_pdiff]] x0 y0 x1 y1
    set dx [snap [/ [max 0 [- [rule nwell_width] [- $x1 $x0]]] 2.0]]
    set dy [snap [/ [max 0 [- [rule nwell_width] [- $y1 $y0]]] 2.0]]
    return [rect nwell {*}[grow [list $x0 $y0 $x1 $y1] $dx $dy]]
}

# strap STRIPS INDICES Y: met1 bar at height Y (bottom edge) joining the given li strips with one mcon each
proc kaklet::strap {strips indices y} {
    set first [lindex $strips [lindex $indices 0]]
    set last [lindex $strips [lindex $indices end]]
    set contact [rule mcon]
    set side [rule m1_mcon_side]
    foreach i $indices {
        set x0 [lindex $strips $i 0]
        rect viali $x0 [+ $y $side] [+ $x0 $contact] [snap [+ $y $side $contact]]
    }
    set x0 [- [lindex $first 0] [rule m1_mcon]]
    set x1 [+ [lindex $last 2] [rule m1_mcon]]
    if {$x1 - $x0 < 0.4} {
        set x1 [+ $x0 0.4]
    }
    return [rect m1 $x0 $y $x1 [snap [+ $y $side $contact $side]]]
}

# li_bar BOXES: li bar spanning the given li boxes horizontally, at the height of the first
proc kaklet::li_bar {boxes} {
    set x0 [lindex $boxes 0 0]
    set x1 [lindex $boxes end 2]
    foreach box $boxes {
        set x0 [min $x0 [lindex $box 0]]
        set x1 [max $x1 [lindex $box 2]]
    }
    lassign [lindex $boxes 0] - y0 - y1
    return [rect li $x0 $y0 $x1 $y1]
}

# device x y -type nfet_01v8_lvt|pfet_01v8_lvt|nfet_03v3_nvt -w W -l L ?-nf N?: W is the total width, N fingers of W/N
proc kaklet::device {x y args} {
    set options [options $args [list -type nfet_01v8_lvt -w [rule fet_width] -l [rule nfet_length] -nf 1]]
    dict with options {}
    set finger [finger_width ${-w} ${-nf}]
    set rules [type_rules ${-type} $finger ${-l}]
    record
    set row [fingers ${-type} $finger ${-l} [lrepeat ${-nf} {top g}]]
    set strips [dict get $row strips]
    set pins {}
    if {${-nf} == 1} {
        dict set pins d [list li {*}[lindex $strips 1]]
        dict set pins s [list li {*}[lindex $strips 0]]
        dict set pins g [list li {*}[lindex [dict get $row pads] 0]]
    } else {
        set sources {}
        set drains {}
        for {set i 0} {$i <= ${-nf}} {incr i} {
            lappend [expr {$i % 2 ? "drains" : "sources"}] $i
        }
        foreach i $sources {
            lassign [lindex $strips $i] x0 - x1
            rect li $x0 -0.42 $x1 0
        }
        # The source bar keeps the li space from the ends of the drain strips.
        set reach [snap [- [rule li_licon] [rule licon_diff]]]
        set bar [- [snap [+ $reach [rule li_space]]]]
        set height [snap [+ [rule mcon] [* 2 [rule m1_mcon_side]]]]
        set first [lindex $strips [lindex $sources 0]]
        set last [lindex $strips [lindex $sources end]]
        dict set pins s [list li {*}[rect li [lindex $first 0] -0.42 [lindex $last 2] $bar]]
        dict set pins d [list m1 {*}[strap $strips $drains [snap [- [/ $finger 2.0] [/ $height 2.0]]]]]
        dict set pins g [list li {*}[li_bar [dict get $row pads]]]
    }
    if {[dict get $rules well] ne ""} {
        dict set pins nwell [list nwell {*}[well_around [list 0 0 [dict get $row right] $finger]]]
    }
    return [finish $x $y $pins]
}
