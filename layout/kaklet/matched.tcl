# tie_dummy STRIP PAD: li from a source/drain strip down to the bottom gate pad of its dummy
proc kaklet::tie_dummy {strip pad} {
    lassign $strip sx0 - sx1
    lassign $pad px0 py0 px1 py1
    rect li $sx0 $py0 $sx1 0
    rect li [min $sx0 $px0] $py0 [max $sx1 $px1] $py1
}

# cc_pair x y -type nfet_01v8_lvt|pfet_01v8_lvt -w W -l L ?-fingers N?: ABBA pair, each device N (even) fingers of W/N, common source, end dummies on drain A; pins da db sa sb (met1), ga gb (li), nwell
proc kaklet::cc_pair {x y args} {
    set options [options $args {-type nfet_01v8_lvt -w 1 -l 0.5 -fingers 2}]
    dict with options {}
    if {${-fingers} % 2} {
        error "cc_pair needs an even finger count, not ${-fingers}"
    }
    set finger [finger_width ${-w} ${-fingers}]
    set rules [type_rules ${-type} $finger ${-l}]
    set height [snap [+ [rule mcon] [* 2 [rule m1_mcon_side]]]]
    set pitch [snap [+ $height [rule m1_space]]]
    set reach [snap [- [rule li_licon] [rule licon_diff]]]
    set room [snap [- [+ $pitch $pitch $height] [* 2 $reach]]]
    if {$finger < $room - 1e-9} {
        error "cc_pair finger width $finger is below $room, the room for three met1 straps"
    }
    if {${-l} < 0.25 - 1e-9} {
        error "cc_pair length ${-l} is below 0.25"
    }

    # FINGER ORDER
    set gates [list {bottom left}]
    for {set i 0} {$i < ${-fingers} / 2} {incr i} {
        lappend gates {top a} {bottom b} {bottom b} {top a}
    }
    lappend gates {bottom right}
    set last [llength $gates]
    set drains_a [list 0 $last]
    set drains_b {}
    set sources {}
    for {set i 1} {$i < $last} {incr i} {
        switch -- [expr {($i - 1) % 4}] {
            0 {lappend drains_a $i}
            2 {lappend drains_b $i}
            default {lappend sources $i}
        }
    }

    record
    set row [fingers ${-type} $finger ${-l} $gates]
    set strips [dict get $row strips]
    set pads [dict get $row pads]
    tie_dummy [lindex $strips 0] [lindex $pads 0]
    tie_dummy [lindex $strips $last] [lindex $pads end]

    # GATE BARS
    set padsa {}
    set padsb {}
    foreach gate [lrange $gates 1 end-1] pad [lrange $pads 1 end-1] {
        lappend [expr {[lindex $gate 1] eq "a" ? "padsa" : "padsb"}] $pad
    }
    set ga [li_bar $padsa]
    set gb [li_bar $padsb]

    # STRAPS
    set base [snap [/ [- $finger [snap [+ $pitch $pitch $height]]] 2.0]]
    set da [strap $strips [lsort -integer $drains_a] $base]
    set sa [strap $strips $sources [+ $base $pitch]]
    set db [strap $strips $drains_b [+ $base [* 2 $pitch]]]

    set pins [dict create da [list m1 {*}$da] db [list m1 {*}$db] sa [list m1 {*}$sa] sb [list m1 {*}$sa] \
        ga [list li {*}$ga] gb [list li {*}$gb]]
    if {[dict get $rules well] ne ""} {
        dict set pins nwell [list nwell {*}[well_around [list 0 0 [dict get $row right] $finger]]]
    }
    return [finish $x $y $pins]
}

# mirror x y -type T -w W -l L ?-fingers N? ?-dummies D?: N (even) fingers of W/N, D dummies a side on the source rail; pins d (met1), g (li), s (met1 rail below), nwell for a pfet
proc kaklet::mirror {x y args} {
    set options [options $args {-type nfet_01v8_lvt -w 1 -l 1 -fingers 2 -dummies 1}]
    dict with options {}
    if {${-fingers} % 2} {
        error "mirror needs an even finger count, not ${-fingers}"
    }
    if {${-dummies} < 1} {
        error "mirror needs at least one dummy a side"
    }
    set finger [finger_width ${-w} ${-fingers}]
    set rules [type_rules ${-type} $finger ${-l}]
    if {${-l} < 0.25 - 1e-9} {
        error "mirror length ${-l} is below 0.25"
    }
    set gap [dict get $rules polygap]

    # FINGER ORDER
    set dummies [lrepeat ${-dummies} {bottom rail}]
    set gates [concat $dummies [lrepeat ${-fingers} {top g}] $dummies]
    set rail {}
    set drains {}
    for {set i 0} {$i <= [llength $gates]} {incr i} {
        set main [- $i ${-dummies}]
        if {$main >= 0 && $main <= ${-fingers} && $main % 2} {
            lappend drains $i
        } else {
            lappend rail $i
        }
    }

    record
    set row [fingers ${-type} $finger ${-l} $gates]
    set strips [dict get $row strips]
    set pads [dict get $row pads]

    # SOURCE RAIL
    set left [lindex $strips 0 0]
    set right [lindex $strips end 2]
    set edge [- $gap]
    set contact [rule mcon]
    set side [rule m1_mcon_side]
    set cut [- $edge 0.31]
    rect li $left [- $edge 0.36] $right $edge
    foreach i $rail {
        lassign [lindex $strips $i] x0 - x1
        rect li $x0 $edge $x1 0
    }
    rect viali [+ $left [rule m1_mcon]] $cut [- $right [rule m1_mcon]] [snap [+ $cut $contact]]
    set s [rect m1 $left [snap [- $cut $side]] $right [snap [+ $cut $contact $side]]]

    # GATE AND DRAIN
    set g [li_bar [lrange $pads ${-dummies} end-${-dummies}]]
    set height [snap [+ $contact [* 2 $side]]]
    set d [strap $strips $drains [snap [- [/ $finger 2.0] [/ $height 2.0]]]]

    set pins [dict create d [list m1 {*}$d] g [list li {*}$g] s [list m1 {*}$s]]
    if {[dict get $rules well] ne ""} {
        dict set pins nwell [list nwell {*}[well_around [list 0 0 [dict get $row right] $finger]]]
    }
    return [finish $x $y $pins]
}
