# tap ptap|ntap x0 y0 x1 y1 ?-m1 0|1?: contacted tap diffusion over the box (an n-tap gets its n-well); returns li, m1, nwell boxes
proc kaklet::tap {type x0 y0 x1 y1 args} {
    set options [options $args {-m1 0}]
    switch -- $type {
        ptap {set layers {psubdiff psc}}
        ntap {set layers {nsubdiff nsc}}
        default {error "tap type $type is not ptap or ntap"}
    }
    set box [list [min $x0 $x1] [min $y0 $y1] [max $x0 $x1] [max $y0 $y1]]
    lassign $box x0 y0 x1 y1
    set horizontal [expr {$x1 - $x0 >= $y1 - $y0}]
    set along [expr {$horizontal ? $x1 - $x0 : $y1 - $y0}]
    set across [expr {$horizontal ? $y1 - $y0 : $x1 - $x0}]
    set narrow [rule contacted_diff]
    set short [rule contacted_tap]
    if {$across < $narrow - 1e-9 || $along < $short - 1e-9} {
        error "tap $box is smaller than $narrow x $short"
    }

    # CONTACT ROW
    set end [rule licon_tap]
    set side [rule licon_diff]
    set cover [rule li_licon]
    set metalend [rule m1_mcon]
    set metalside [rule m1_mcon_side]
    if {$horizontal} {
        set cut [list [+ $x0 $end] [+ $y0 $side] [- $x1 $end] [- $y1 $side]]
        set lipad [grow $cut $cover 0]
        set metal [grow $cut $metalend $metalside]
    } else {
        set cut [list [+ $x0 $side] [+ $y0 $end] [- $x1 $side] [- $y1 $end]]
        set lipad [grow $cut 0 $cover]
        set metal [grow $cut $metalside $metalend]
    }
    set result [dict create]
    rect [lindex $layers 0] {*}$box
    rect [lindex $layers 1] {*}$cut
    dict set result li [rect li {*}$lipad]
    if {$type eq "ntap"} {
        dict set result nwell [rect nwell {*}[grow $box [rule nwell_ntap]]]
    }
    if {[dict get $options -m1]} {
        rect viali {*}$cut
        dict set result m1 [rect m1 {*}$metal]
    }
    return $result
}

# loop LAYER OUTER WIDTH: closed band of the given width along the inside of box OUTER
proc kaklet::loop {layer outer width} {
    lassign $outer x0 y0 x1 y1
    rect $layer $x0 $y0 $x1 [+ $y0 $width]
    rect $layer $x0 [- $y1 $width] $x1 $y1
    rect $layer $x0 $y0 [+ $x0 $width] $y1
    rect $layer [- $x1 $width] $y0 $x1 $y1
}

# cut_loop LAYER OUTER CENTRE GAP: 0.17 wide cut strips on the centre line CENTRE inside OUTER, side strips GAP clear of the top and bottom ones
proc kaklet::cut_loop {layer outer centre gap} {
    lassign $outer x0 y0 x1 y1
    set half [/ [rule [expr {$layer eq "viali" ? "mcon" : "licon"}]] 2.0]
    set cover [rule li_licon]
    set a [- $centre $half]
    set b [+ $centre $half]
    rect $layer [+ $x0 $a $cover] [+ $y0 $a] [- $x1 $a $cover] [+ $y0 $b]
    rect $layer [+ $x0 $a $cover] [- $y1 $b] [- $x1 $a $cover] [- $y1 $a]
    rect $layer [+ $x0 $a] [+ $y0 $b $gap] [+ $x0 $b] [- $y1 $b $gap]
    rect $layer [- $x1 $b] [+ $y0 $b $gap] [- $x1 $a] [- $y1 $b $gap]
}

# guard_ring x0 y0 x1 y1 ?-width W?: n-well ring (W >= 0.84) inside the box with n-tap, li and met1 all around; returns bbox, well (its inner edge), inner (0.34 further in), sides, pins vdd
proc kaklet::guard_ring {x0 y0 x1 y1 args} {
    set minimum [rule nwell_width]
    set options [options $args [list -width $minimum]]
    set width [snap [dict get $options -width]]
    set outer [list [min $x0 $x1] [min $y0 $y1] [max $x0 $x1] [max $y0 $y1]]
    lassign $outer x0 y0 x1 y1
    if {$width < $minimum - 1e-9} {
        error "guard ring width $width is below the n-well minimum $minimum"
    }
    if {$x1 - $x0 < 2 * $width + 1.0 || $y1 - $y0 < 2 * $width + 1.0} {
        error "guard ring box $outer leaves no interior"
    }
    set centre [snap [/ $width 2.0]]
    set tap [rule nwell_ntap]
    set li [rule li_width]
    set band [snap [+ [rule mcon] [* 2 [rule m1_mcon]]]]

    loop nwell $outer $width
    loop nsubdiff [grow $outer [- $tap]] [snap [- $width [* 2 $tap]]]
    cut_loop nsc $outer $centre 0.2
    loop li [grow $outer [- [/ $li 2.0] $centre]] $li
    cut_loop viali $outer $centre 0.2
    set metal [grow $outer [- [/ $band 2.0] $centre]]
    loop m1 $metal $band

    lassign $metal mx0 my0 mx1 my1
    set well [grow $outer [- $width]]
    return [dict create bbox $outer well $well inner [grow $well [- [rule nwell_ndiff]]] \
        pins [dict create vdd [list m1 $mx0 $my0 $mx1 [+ $my0 $band]]] \
        sides [dict create \
            bottom [list $mx0 $my0 $mx1 [+ $my0 $band]] \
            top [list $mx0 [- $my1 $band] $mx1 $my1] \
            left [list $mx0 $my0 [+ $mx0 $band] $my1] \
            right [list [- $mx1 $band] $my0 $mx1 $my1]]]
}
