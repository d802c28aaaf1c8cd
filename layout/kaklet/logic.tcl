# rails WIDTH BOTTOM TOP LEFT RIGHT: p-tap row from BOTTOM and n-tap row from TOP, 0.41 high from LEFT to RIGHT, met1 rails across WIDTH; returns the vss and vdd rails
proc kaklet::rails {width bottom top left right} {
    set across [/ [rule contacted_tap] 2.0]
    set result {}
    foreach type {ptap ntap} base [list $bottom $top] {
        foreach item [rail_rects $type [+ $base $across] $left $right -metal [list 0 $width]] {
            rect {*}$item
            switch -- [lindex $item 0] {
                nsubdiff {rect nwell {*}[grow [lrange $item 1 end] [rule nwell_ntap]]}
                m1 {lappend result [lrange $item 1 end]}
            }
        }
    }
    return $result
}

# diffusion TYPE x0 y0 x1 y1 LEFT RIGHT: contacted source/drain diffusion with strips at LEFT and RIGHT; returns the two li strips
proc kaklet::diffusion {type x0 y0 x1 y1 left right} {
    variable types
    set rules [dict get $types $type]
    set contact [rule licon]
    set inside [rule licon_diff]
    set reach [snap [- [rule li_licon] $inside]]
    rect [dict get $rules diff] $x0 $y0 $x1 $y1
    set strips {}
    foreach x [list $left $right] {
        rect [dict get $rules contact] $x [+ $y0 $inside] [+ $x $contact] [- $y1 $inside]
        lappend strips [rect li $x [- $y0 $reach] [+ $x $contact] [+ $y1 $reach]]
    }
    return $strips
}

# stack NTOP PGAP TAPGAP WP WELL HEIGHT: pfet bottom, n-well edge and n-tap row of a two-row tile, raised to WELL and HEIGHT when given
proc kaklet::stack {ntop pgap tapgap wp well height} {
    set enclosure [rule nwell_pdiff]
    set tile [snap [+ [rule contacted_tap] [rule nwell_ntap]]]
    set pbottom [snap [+ $ntop $pgap]]
    if {$well eq ""} {
        set well [- $pbottom $enclosure]
    } elseif {$well < $pbottom - $enclosure - 1e-9} {
        error "-well $well is below the minimum [- $pbottom $enclosure] of this tile"
    } else {
        set pbottom [+ $well $enclosure]
    }
    set taprow [+ $pbottom $wp $tapgap]
    if {$height ne ""} {
        if {$height < $taprow + $tile - 1e-9} {
            error "-height $height is below the minimum [+ $taprow $tile] of this tile"
        }
        set taprow [- $height $tile]
    }
    return [list $pbottom $well $taprow]
}

# logic_tile ARGUMENTS: options of an inverter or transmission-gate tile after the type checks, with the poly length, diffusion edges left and right, and tile width added
proc kaklet::logic_tile {arguments} {
    set tile [options $arguments [list -wn [rule fet_width] -ln [rule nfet_length] \
        -wp [rule fet_width] -lp [rule pfet_length] -well {} -height {}]]
    dict with tile {}
    type_rules nfet_01v8_lvt ${-wn} ${-ln}
    type_rules pfet_01v8_lvt ${-wp} ${-lp}
    set length [max ${-ln} ${-lp}]
    set left [rule nwell_pdiff]
    set right [+ $left $length [* 2 [rule contacted_diff]]]
    set width [+ $right [rule nwell_pdiff]]
    return [dict merge $tile [dict create length $length left $left right $right width $width]]
}

# inverter x y -wn -ln -wp -lp ?-well Y? ?-height H?: nfet and pfet (above, n-well from Y) on one poly column, taps and rails, tile top H; pins in, out (li), vdd, vss (met1)
proc kaklet::inverter {x y args} {
    set tile [logic_tile $args]
    dict with tile {}
    set inside [rule licon_diff]
    set strip [rule contacted_diff]
    set endcap [rule poly_endcap]
    set tapcut [snap [- [rule contacted_tap] $inside]]
    set source [+ $left $inside]
    set drain [+ $left $length [snap [+ $strip $inside]]]
    set nbottom [snap [+ [rule contacted_tap] [rule diff_space]]]
    set ntop [+ $nbottom ${-wn}]
    # The gate contact between the rows keeps the gate gaps of the devices.
    set low [+ $ntop [rule pc_ndiff_drawn]]
    set high [+ $low [rule licon]]
    set pgap [snap [+ [rule pc_ndiff_drawn] [rule licon] [rule pc_pdiff_drawn]]]
    lassign [stack $ntop $pgap [rule diff_space] ${-wp} ${-well} ${-height}] pbottom well taprow
    set ptop [+ $pbottom ${-wp}]
    record

    # TRANSISTORS
    lassign [diffusion nfet_01v8_lvt $left $nbottom $right $ntop $source $drain] nsource ndrain
    lassign [diffusion pfet_01v8_lvt $left $pbottom $right $ptop $source $drain] psource pdrain
    set split [+ $ntop 0.3]
    foreach {length bottom top gate} [list ${-ln} [- $nbottom $endcap] $split nfetlvt ${-lp} $split [+ $ptop $endcap] pfetlvt] {
        set x0 [snap [+ $left $strip [/ [- [max ${-ln} ${-lp}] $length] 2.0]]]
        rect poly $x0 $bottom [+ $x0 $length] $top
        if {$gate eq "nfetlvt"} {
            rect $gate $x0 $nbottom [+ $x0 $length] $ntop
        } else {
            rect $gate $x0 $pbottom [+ $x0 $length] $ptop
        }
    }
    rect nwell 0 $well $width [+ $taprow [snap [+ [rule contacted_tap] [rule nwell_ntap]]]]

    # GATE CONTACT
    set padright [- $drain [rule li_space]]
    # The pad reaches left so that met1 pads on in and out keep their spacing.
    set pad [rect li [- $padright 0.45] $low $padright [+ $high 0.02]]
    set cut [list [- $padright 0.37] $low [- $padright [rule li_licon]] $high]
    rect pc {*}$cut
    rect poly {*}[grow $cut [rule licon_poly_end]]

    # WIRING
    lassign [rails $width 0 $taprow $left $right] vss vdd
    rect li [lindex $nsource 0] $inside [lindex $nsource 2] [lindex $nsource 3]
    rect li [lindex $psource 0] [lindex $psource 1] [lindex $psource 2] [+ $taprow $tapcut]
    set out [rect li [lindex $ndrain 0] [lindex $ndrain 1] [lindex $ndrain 2] [lindex $pdrain 3]]

    return [finish $x $y [dict create in [list li {*}$pad] out [list li {*}$out] \
        vdd [list m1 {*}$vdd] vss [list m1 {*}$vss]]]
}

# tgate x y -wn -ln -wp -lp ?-well Y? ?-height H?: nfet and pfet (above, n-well from Y) sharing both strips, taps and rails, tile top H; pins a, b, gn, gp (li), vdd, vss (met1)
proc kaklet::tgate {x y args} {
    set tile [logic_tile $args]
    dict with tile {}
    # The n gate contact below keeps the p gap from the p-tap row, which
    # licon.9 counts as p-diffusion, and the p gate contact above keeps
    # licon.14 from the n-tap row.
    set nbottom [snap [+ [rule contacted_tap] [rule pc_pdiff_drawn] [rule licon] [rule pc_ndiff_drawn]]]
    set ntop [+ $nbottom ${-wn}]
    set pgap [snap [+ [rule nwell_ndiff] [rule nwell_pdiff]]]
    set tapgap [snap [+ [rule pc_pdiff_drawn] [rule licon] [rule pc_ndiff]]]
    lassign [stack $ntop $pgap $tapgap ${-wp} ${-well} ${-height}] pbottom well taprow
    set ptop [+ $pbottom ${-wp}]
    record

    # TRANSISTORS
    set nrow [at $left $nbottom {fingers nfet_01v8_lvt ${-wn} ${-ln} {{bottom gn}} $length}]
    set prow [at $left $pbottom {fingers pfet_01v8_lvt ${-wp} ${-lp} {{top gp}} $length}]
    rect nwell 0 $well $width [+ $taprow [snap [+ [rule contacted_tap] [rule nwell_ntap]]]]

    # WIRING
    lassign [rails $width 0 $taprow $left $right] vss vdd
    lassign [dict get $nrow strips] na nb
    lassign [dict get $prow strips] pa pb
    set a [rect li [+ $left [lindex $na 0]] [+ $nbottom [lindex $na 1]] [+ $left [lindex $na 2]] [+ $pbottom [lindex $pa 3]]]
    set b [rect li [+ $left [lindex $nb 0]] [+ $nbottom [lindex $nb 1]] [+ $left [lindex $nb 2]] [+ $pbottom [lindex $pb 3]]]
    set gn [shift [lindex [dict get $nrow pads] 0] $left $nbottom]
    set gp [shift [lindex [dict get $prow pads] 0] $left $pbottom]

    return [finish $x $y [dict create a [list li {*}$a] b [list li {*}$b] \
        gn [list li {*}$gn] gp [list li {*}$gp] vdd [list m1 {*}$vdd] vss [list m1 {*}$vss]]]
}
