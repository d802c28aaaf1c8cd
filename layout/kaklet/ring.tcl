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
    if {$across < 0.29 - 1e-9 || $along < 0.41 - 1e-9} {
        error "tap $box is smaller than 0.29 x 0.41"
    }

    # CONTACT ROW
    if {$horizontal} {
        set cut [list [+ $x0 0.12] [+ $y0 0.06] [- $x1 0.12] [- $y1 0.06]]
        set lipad [grow $cut 0.08 0]
        set metal [grow $cut 0.06 0.03]
    } else {
        set cut [list [+ $x0 0.06] [+ $y0 0.12] [- $x1 0.06] [- $y1 0.12]]
        set lipad [grow $cut 0 0.08]
        set metal [grow $cut 0.03 0.06]
    }
    set result [dict create]
    rect [lindex $layers 0] {*}$box
    rect [lindex $layers 1] {*}$cut
    dict set result li [rect li {*}$lipad]
    if {$type eq "ntap"} {
        dict set result nwell [rect nwell {*}[grow $box 0.18]]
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
    set a [- $centre 0.085]
    set b [+ $centre 0.085]
    rect $layer [+ $x0 $a 0.08] [+ $y0 $a] [- $x1 $a 0.08] [+ $y0 $b]
    rect $layer [+ $x0 $a 0.08] [- $y1 $b] [- $x1 $a 0.08] [- $y1 $a]
    rect $layer [+ $x0 $a] [+ $y0 $b $gap] [+ $x0 $b] [- $y1 $b $gap]
    rect $layer [- $x1 $b] [+ $y0 $b $gap] [- $x1 $a] [- $y1 $b $gap]
}

# guard_ring x0 y0 x1 y1 ?-width W?: n-well ring (W >= 0.84) inside the box with n-tap, li and met1 all around; returns bbox, well (its inner edge), inner (0.34 further in), sides, pins vdd
proc kaklet::guard_ring {x0 y0 x1 y1 args} {
    set options [options $args {-width 0.84}]
    set width [snap [dict get $options -width]]
    set outer [list [min $x0 $x1] [min $y0 $y1] [max $x0 $x1] [max $y0 $y1]]
    lassign $outer x0 y0 x1 y1
    if {$width < 0.84 - 1e-9} {
        error "guard ring width $width is below the n-well minimum 0.84"
    }
    if {$x1 - $x0 < 2 * $width + 1.0 || $y1 - $y0 < 2 * $width + 1.0} {
        error "guard ring box $outer leaves no interior"
    }
    set centre [snap [/ $width 2.0]]

    loop nwell $outer $width
    loop nsubdiff [grow $outer -0.18] [- $width 0.36]
    cut_loop nsc $outer $centre 0.2
    loop li [grow $outer [- 0.085 $centre]] 0.17
    cut_loop viali $outer $centre 0.2
    set metal [grow $outer [- 0.145 $centre]]
    loop m1 $metal 0.29

    lassign $metal mx0 my0 mx1 my1
    set well [grow $outer [- $width]]
    return [dict create bbox $outer well $well inner [grow $well -0.34] \
        pins [dict create vdd [list m1 $mx0 $my0 $mx1 [+ $my0 0.29]]] \
        sides [dict create \
            bottom [list $mx0 $my0 $mx1 [+ $my0 0.29]] \
            top [list $mx0 [- $my1 0.29] $mx1 $my1] \
            left [list $mx0 $my0 [+ $mx0 0.29] $my1] \
            right [list [- $mx1 0.29] $my0 $mx1 $my1]]]
}
