namespace eval bias_mirror {
    namespace path {::kaklet ::tcl::mathop ::tcl::mathfunc}

    # Each group is drawn in the wells and taps of its device type, and the
    # placement follows the sizes that the netlist gives it.
    variable groups {
        pair    {XMpd XMpm}      pfet_01v8_lvt
        mirror  {XMnr}           nfet_01v8_lvt
        divider {XMvt XMvm XMvb} pfet_01v8_lvt
        decap   {XMdb XMdr}      nfet_01v8_lvt
    }
}

# NETLIST

# read_sizes PATH: model, W and L of each device group, from the netlist
proc bias_mirror::read_sizes {path} {
    variable groups
    set devices [read_devices $path bias_mirror]
    set listed {}
    foreach {group names model} $groups {
        lappend listed {*}$names
    }
    dict for {name record} $devices {
        if {$name ni $listed} {
            error "bias_mirror: $name of the netlist has no place in the layout"
        }
        if {[dict get $record nf] != 1 || [dict get $record m] != 1} {
            error "bias_mirror: $name has nf=[dict get $record nf] m=[dict get $record m], the layout folds each device itself"
        }
    }
    set sizes {}
    foreach {group names model} $groups {
        set found {}
        foreach name $names {
            if {![dict exists $devices $name]} {
                error "bias_mirror: device $name missing from the netlist"
            }
            set record [dict get $devices $name]
            set found [dict create model [dict get $record model] w [dict get $record w] l [dict get $record l]]
            if {![dict exists $sizes $group]} {
                dict set sizes $group $found
                set first $name
            } elseif {![same $found [dict get $sizes $group]]} {
                error "bias_mirror: the $group devices must match, $first is [describe [dict get $sizes $group]] and $name is [describe $found]"
            }
        }
        if {[dict get $found model] ne $model} {
            error "bias_mirror: the $group is [describe $found] in the netlist, the layout draws it as $model"
        }
    }
    return $sizes
}

proc bias_mirror::same {size other} {
    return [expr {[dict get $size model] eq [dict get $other model]
        && abs([dict get $size w] - [dict get $other w]) < 1e-6
        && abs([dict get $size l] - [dict get $other l]) < 1e-6}]
}

proc bias_mirror::describe {size} {
    return "[dict get $size model] W=[dict get $size w] L=[dict get $size l]"
}

# size_options SIZE ?OPTION VALUE ...?: options of a kaklet device for SIZE, which W gives in total over all fingers
proc bias_mirror::size_options {size args} {
    return [list -type [dict get $size model] -w [dict get $size w] -l [dict get $size l] {*}$args]
}

# apart BOX OTHER SPACE: whether two rectangles lie at least SPACE apart
proc bias_mirror::apart {box other space} {
    lassign $box x0 y0 x1 y1
    lassign $other a0 b0 a1 b1
    return [expr {$a0 >= $x1 + $space - 1e-6 || $x0 >= $a1 + $space - 1e-6
        || $b0 >= $y1 + $space - 1e-6 || $y0 >= $b1 + $space - 1e-6}]
}

# clear_of BAR DEVICE NAME: stop when Mdr's li BAR, which runs right from Mdr, comes within the li space of the strips or the gate bar of an nfet DEVICE to its right
proc bias_mirror::clear_of {bar device name} {
    set space [rule li_space]
    lassign $bar - y0 x1
    lassign [dict get $device pins g] - gx0 gy0 - gy1
    if {$x1 <= [lindex [dict get $device bbox] 0] - $space + 1e-6} {
        return
    }
    # The gate bar starts the drawn contact gap above the diffusion, and the strips end the li reach above it.
    set striptop [+ [- $gy0 [rule pc_ndiff_drawn]] [snap [- [rule li_licon] [rule licon_diff]]]]
    if {$y0 < $striptop + $space - 1e-6} {
        error "bias_mirror: Mdr's vref_dead bar crosses $name [format %.3f [- $y0 $striptop]] um above its strips, less than the li space"
    }
    if {$x1 > $gx0 - $space + 1e-6 && $y0 < $gy1 + $space - 1e-6} {
        error "bias_mirror: Mdr's vref_dead bar ends [format %.3f [- $gx0 $x1]] um short of $name's gate bar, less than the li space"
    }
}

# DEVICES

# divider_pfet X Y SOURCE OPTIONS: diode-connected pfet of OPTIONS, its diffusion from X and its own n-well from Y, tapped to the source strip on side SOURCE; returns met1 pads source and drain and the well
proc bias_mirror::divider_pfet {x y source options} {
    set tapwidth [rule contacted_tap]
    set reach [snap [- [rule li_licon] [rule licon_diff]]]
    set device [device [- $x [rule nwell_pdiff]] $y {*}$options]
    set pins [dict get $device pins]
    set gate [lrange [dict get $pins g] 1 end]
    set left [lrange [dict get $pins s] 1 end]
    set right [lrange [dict get $pins d] 1 end]
    lassign [dict get $pins nwell] - wx0 wy0 wx1 wy1

    # diffusion edges, inside the strips
    set bottom [snap [+ [lindex $left 1] $reach]]
    set top [snap [- [lindex $left 3] $reach]]

    # WELL TAP
    if {$source eq "left"} {
        set tapx [- $x [snap [+ $tapwidth [rule diff_space]]]]
        lassign [list $left $right] strip drain
    } else {
        set tapx [+ [lindex $right 2] [snap [+ [rule licon_diff] [rule diff_space]]]]
        lassign [list $right $left] strip drain
    }
    set tap [tap ntap $tapx $bottom [+ $tapx $tapwidth] $top -m1 1]
    set well [rule nwell_ntap]
    set box [rect nwell [min $wx0 [- $tapx $well]] $wy0 [max $wx1 [+ $tapx [snap [+ $tapwidth $well]]]] $wy1]
    lassign [dict get $tap li] tx0 ly0 tx1 ly1
    set centres [list [/ [+ $tx0 $tx1] 2.0] [/ [+ [lindex $strip 0] [lindex $strip 2]] 2.0]]
    rect li [min {*}$centres] $ly0 [max {*}$centres] $ly1

    # DIODE
    lassign $drain dx0 - dx1
    rect li $dx0 [- $top $reach] $dx1 [lindex $gate 3]
    rect li [min $dx0 [lindex $gate 2]] [lindex $gate 1] [max $dx1 [lindex $gate 0]] [lindex $gate 3]
    set pad [mcon [/ [+ $dx0 $dx1] 2.0] [/ [+ [lindex $gate 1] [lindex $gate 3]] 2.0]]
    return [dict create source [dict get $tap m1] drain $pad well $box]
}

# via_stack X Y: mcon and via1 on one spot, li to met2
proc bias_mirror::via_stack {x y} {
    mcon $x $y
    return [via1 $x $y]
}

namespace eval bias_mirror {

    # SIZES
    set sizes [read_sizes [file join [file dirname [file dirname [file normalize [info script]]]] build netlist bias_mirror.spice]]
    set pairsize [size_options [dict get $sizes pair] -fingers 2]
    set mirrorsize [size_options [dict get $sizes mirror] -fingers 2 -dummies 1]
    set decapsize [size_options [dict get $sizes decap] -nf 2]
    set dividersize [size_options [dict get $sizes divider]]

    # RULES
    set enclosure [rule nwell_pdiff]
    set tapwidth [rule contacted_tap]
    set space [rule diff_space]
    set tapstep [snap [+ $tapwidth $space]]
    set padhalf [/ [snap [+ [rule via1] [* 2 [rule m2_via1]]]] 2.0]
    set railmetal [snap [- [rule licon_diff] [rule m1_mcon_side]]]
    set reach [snap [- [rule li_licon] [rule licon_diff]]]
    set wellspace [rule nwell_space]

    # PLACEMENT CHOICES
    set margin 0.3          ;# left edge to Mdr and the taps
    set rightmargin 0.8     ;# widest row to the right edge
    set devicegap 0.6       ;# between the bottom row devices
    set decapy 0.26         ;# decap source bars on the tap row
    set mirrory 0.52        ;# Mnr rail above the tap row
    set rowgap 0.4          ;# bottom row to the pair
    set tapgap 0.65         ;# pair diffusion to the tap row above
    set overrun 0.2         ;# Mdr gate bar past the vref_dead column
    set decapinset 0.22     ;# Mdb via stack from its gate bar end
    set vssinset 0.4        ;# vss via from the right edge

    # BOTTOM ROW
    # Mdr, Mnr and Mdb share one substrate tap row. Mnr's dummy poly contacts stay 0.235 above
    # that tap, because licon.9 counts a p-tap as p-diffusion.
    set mdr [device $margin $decapy {*}$decapsize]
    set mnr [mirror [+ [lindex [dict get $mdr bbox] 2] $devicegap] $mirrory {*}$mirrorsize]
    set mdb [device [+ [lindex [dict get $mnr bbox] 2] $devicegap] $decapy {*}$decapsize]
    set bottomtop [max [lindex [dict get $mdr bbox] 3] [lindex [dict get $mnr bbox] 3] [lindex [dict get $mdb bbox] 3]]

    # PFET PAIR
    # Mpd is device A, so the dummies sit on ibias_dead with both gates and A's drain.
    # The pair's left tap lines up with Mdr at the margin.
    set pair [cc_pair [- [+ $margin $tapstep] $enclosure] [+ $bottomtop $rowgap] {*}$pairsize]
    set pins [dict get $pair pins]
    lassign [dict get $pins nwell] - wx0 wy0 wx1 wy1
    set diffx0 [+ $wx0 $enclosure]
    set diffx1 [- $wx1 $enclosure]
    set diffy0 [+ $wy0 $enclosure]
    set diffy1 [- $wy1 $enclosure]
    set taps {}
    foreach tapx [list [- $diffx0 $tapstep] [+ $diffx1 $space]] {
        lappend taps [dict get [tap ntap $tapx $diffy0 [+ $tapx $tapwidth] $diffy1 -m1 1] m1]
    }
    # The row above keeps every p-diffusion of the long pair within 15 um of an n-tap (LU.3).
    set rowtop [snap [+ $tapgap $tapwidth]]
    set row [dict get [tap ntap [- $diffx0 $tapstep] [+ $diffy1 $tapgap] [+ $diffx1 $tapstep] [+ $diffy1 $rowtop] -m1 1] m1]
    set welltop [+ $diffy1 [snap [+ $rowtop [rule nwell_ntap]]]]
    set wellside [snap [+ $tapstep [rule nwell_ntap]]]
    rect nwell [- $diffx0 $wellside] $wy0 [+ $diffx1 $wellside] $welltop
    lassign [dict get $pins sa] - - y0 - y1
    rect m1 [lindex $taps 0 0] $y0 [lindex $taps 1 2] $y1
    rect m1 [lindex $taps 0 0] [lindex $row 1] [lindex $taps 1 2] [lindex $row 3]
    foreach side $taps {
        lassign $side x0 - x1 y1
        rect m1 $x0 $y1 $x1 [lindex $row 3]
    }

    # Gate A rises from the left drain strip, and gate B reaches the left dummy's gate pad.
    lassign [dict get $pins ga] - gx0 gy0 gx1 gy1
    set strip [+ $diffx0 [rule licon_diff]]
    rect li $strip [- $diffy1 $reach] [+ $strip [rule licon]] $gy1
    rect li $strip $gy0 $gx0 $gy1
    lassign [dict get $pins gb] - bx0 by0 bx1 by1
    rect li [+ $diffx0 [rule contacted_diff]] $by0 $bx0 $by1

    # DIVIDER
    # Mvt, Mvm and Mvb form a chain, each well nwell.2a from the next.
    set dividery [+ $welltop $wellspace]
    set mvt [divider_pfet $diffx0 $dividery left $dividersize]
    lassign [dict get $mvt well] x0 - x1
    set pitch [snap [+ [- $x1 $x0] $wellspace]]
    set mvm [divider_pfet [+ $diffx0 $pitch] $dividery left $dividersize]
    set mvb [divider_pfet [+ $diffx0 [* 2 $pitch]] $dividery left $dividersize]
    set right [max [lindex $taps 1 2] [lindex [dict get $mdb bbox] 2] [lindex [dict get $mvb well] 2]]
    set width [+ $right $rightmargin]

    lassign [dict get $mvt source] x0 y0 x1
    set vdd [rect m1 $x0 [lindex $taps 0 3] $x1 $y0]

    set chain {}
    foreach {upper lower} [list $mvt $mvm $mvm $mvb] {
        lassign [dict get $upper drain] x0 y0 x1 y1
        lassign [dict get $lower source] sx0 sy0 sx1 sy1
        rect m1 $x0 $y0 $sx1 $y1
        lappend chain [rect m1 $sx0 $sy0 $sx1 $y1]
    }
    set vref [lindex $chain 0]

    # SUBSTRATE TAP AND VSS
    set railtap [tap ptap $margin 0 [- $width $margin] $tapwidth -m1 1]
    set vss [rect m1 0 $railmetal $width [snap [- $tapwidth $railmetal]]]
    foreach decap [list $mdr $mdb] {
        lassign [dict get $decap pins d] - x0 - x1 y1
        rect m1 $x0 $railmetal $x1 $y1
    }
    lassign [dict get $mnr pins s] - x0 y0 x1 y1
    rect li $x0 [lindex [dict get $railtap li] 1] $x1 $y0
    rect m1 $x0 $railmetal $x1 $y1

    lassign [dict get $mvb drain] x0 y0 x1 y1
    set top [via1 [/ [+ $x0 $x1] 2.0] [/ [+ $y0 $y1] 2.0]]
    set bottom [via1 [- $width $vssinset] [/ $tapwidth 2.0]]
    set vssroutes [list \
        [rect m2 [lindex $top 0] [lindex $top 1] [lindex $bottom 2] [lindex $top 3]] \
        [rect m2 [lindex $bottom 0] [lindex $bottom 1] [lindex $bottom 2] [lindex $top 3]]]

    # VREF_DEAD
    # Mdr's gate bar reaches right to a met2 column under the Mvt and Mvm junction.
    lassign [dict get $mdr pins g] - gx0 gy0 gx1 gy1
    set column [+ [lindex $vref 0] $padhalf]
    set bar [rect li $gx1 $gy0 [+ $column $overrun] $gy1]
    set bottom [via_stack $column [/ [+ $gy0 $gy1] 2.0]]
    set top [via1 $column [- [lindex $vref 3] $padhalf]]
    set vrefroute [rect m2 [lindex $bottom 0] [lindex $bottom 1] [lindex $top 2] [lindex $top 3]]

    # The bar may pass over Mnr and Mdb, above their strips and short of their gate bars.
    clear_of $bar $mnr Mnr
    clear_of $bar $mdb Mdb

    # VBIAS_DEAD
    # One met2 track at the height of Mnr's gate bar joins Mnr, the pair's drain B and Mdb's gate.
    lassign [dict get $mnr pins d] - dx0 dy0 - -
    lassign [dict get $mnr pins g] - - gy0 - gy1
    set centre [snap [+ [rule m1_mcon] [/ [rule mcon] 2.0]]]
    set mirrorx [+ $dx0 $centre]
    set track [/ [+ $gy0 $gy1] 2.0]
    set pad [mcon $mirrorx $track]
    rect m1 [lindex $pad 0] $dy0 [lindex $pad 2] [lindex $pad 3]
    set mirrorvia [via1 $mirrorx $track]

    lassign [dict get $pins db] - dx0 dy0 - -
    set pairx [+ $dx0 $centre]
    set pairvia [via1 $pairx [+ $dy0 $padhalf]]
    lassign [dict get $mdb pins g] - gx0 gy0 - gy1
    set decapx [+ $gx0 $decapinset]
    set decapvia [via_stack $decapx [/ [+ $gy0 $gy1] 2.0]]

    set left [- [min $mirrorx $pairx $decapx] $padhalf]
    set right [+ [max $mirrorx $pairx $decapx] $padhalf]
    set vbias [rect m2 $left [lindex $mirrorvia 1] $right [lindex $mirrorvia 3]]
    set vbiasroutes [list $vbias \
        [rect m2 [- $pairx $padhalf] [lindex $mirrorvia 1] [+ $pairx $padhalf] [lindex $pairvia 3]] \
        [rect m2 [lindex $decapvia 0] [lindex $mirrorvia 1] [lindex $decapvia 2] [lindex $decapvia 3]]]

    # MET2 SPACE
    # The met2 routes of the three nets cross the cell, so a size can bring two of them together.
    set routes [list vref_dead [list $vrefroute] vbias_dead $vbiasroutes vss $vssroutes]
    foreach {net boxes} $routes {
        foreach {other others} $routes {
            if {$net eq $other} {
                continue
            }
            foreach box $boxes {
                foreach near $others {
                    if {![apart $box $near [rule m2_space]]} {
                        error "bias_mirror: the $net and $other met2 routes come closer than the met2 space"
                    }
                }
            }
        }
    }

    # PORTS
    port ibias_dead m1 {*}[lrange [dict get $pins da] 1 end]
    port vbias_dead m2 {*}$vbias
    port vref_dead m1 {*}$vref
    port vdd m1 {*}$vdd
    port vss m1 {*}$vss
}
