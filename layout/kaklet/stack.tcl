# track_at INDEX PITCH ORIGIN: position of routing track INDEX
proc kaklet::track_at {index pitch origin} {
    return [snap [expr {$origin + $index * $pitch}]]
}

# track_of VALUE PITCH ORIGIN: index of the routing track nearest to VALUE
proc kaklet::track_of {value pitch origin} {
    return [expr {int(round(($value - $origin) / $pitch))}]
}

# separation A B: distance between two boxes, negative where they overlap
proc kaklet::separation {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {max($bx0 - $ax1, $ax0 - $bx1, $by0 - $ay1, $ay0 - $by1)}]
}

# FINGERS

# fold NAME DEVICE ?COUNT?: COUNT fingers of a device {nodes {d g s b} model w l}, by default the fewest of at most 2 um on the grid
proc kaklet::fold {name device {count 0}} {
    lassign [dict get $device nodes] drain gate source
    set total [double [dict get $device w]]
    if {$count == 0} {
        set count [expr {int(ceil($total / 2.0 - 1e-9))}]
        while {abs([snap [expr {$total / $count}]] * $count - $total) > 1e-6} {
            incr count
        }
    }
    set width [snap [expr {$total / double($count)}]]
    if {abs($width * $count - $total) > 1e-6} {
        error "$name: width $total does not split into $count fingers on the grid"
    }
    if {$width < [rule fet_width] - 1e-9} {
        error "$name: width $total folds into $count fingers of $width, below [rule fet_width]"
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [dict create name $name gate $gate nets [list $drain $source] \
            w $width l [dict get $device l] model [dict get $device model]]
    }
    return $result
}

# dummy_finger NET TEMPLATE: a finger of the template's size with gate, source and drain on NET
proc kaklet::dummy_finger {net template} {
    return [dict create name dummy gate $net nets [list $net $net] \
        w [dict get $template w] l [dict get $template l] model [dict get $template model]]
}

# abba_pair NAMEA DEVICEA NAMEB DEVICEB: fingers of a matched pair for a stack, dummy A B B A dummy with each device in two halves and the dummies shorted to A's drain
proc kaklet::abba_pair {namea devicea nameb deviceb} {
    foreach key {w l} {
        if {abs([dict get $devicea $key] - [dict get $deviceb $key]) > 1e-6} {
            error "abba_pair $namea and $nameb differ in $key"
        }
    }
    if {[dict get $devicea model] ne [dict get $deviceb model]} {
        error "abba_pair $namea and $nameb differ in model"
    }
    set halves {}
    foreach name [list $namea $nameb] device [list $devicea $deviceb] {
        lappend halves [lindex [fold $name $device 2] 0]
    }
    lassign $halves a b
    set outer [lindex [dict get $a nets] 0]
    return [list [dummy_finger $outer $a] $a $b $b $a [dummy_finger $outer $a]]
}

# STACK PLAN

# stack_orient FINGERS: turn each finger so that it shares diffusion with its left neighbour where the nets allow
proc kaklet::stack_orient {fingers} {
    set result {}
    set previous ""
    set count [llength $fingers]
    for {set k 0} {$k < $count} {incr k} {
        set finger [lindex $fingers $k]
        lassign [dict get $finger nets] first second
        if {$previous ne "" && $previous eq $first} {
            set left $first; set right $second; set split 0
        } elseif {$previous ne "" && $previous eq $second} {
            set left $second; set right $first; set split 0
        } else {
            set split [expr {$k > 0}]
            set left $first; set right $second
            if {$k + 1 < $count} {
                set following [dict get [lindex $fingers [expr {$k + 1}]] nets]
                if {$first in $following && $second ni $following} {
                    set left $second; set right $first
                }
            }
        }
        dict set finger left $left
        dict set finger right $right
        dict set finger split $split
        lappend result $finger
        set previous $right
    }
    return $result
}

# stack_columns KIND FINGERS X PITCH EXTRA: source and drain columns and gates from X, islands EXTRA further apart than one contact level
proc kaklet::stack_columns {kind fingers xstart pitch extra} {
    set strip [rule contacted_diff]
    set step [level_step $pitch]
    set columns {}
    set gates {}
    set islands 0
    set x $xstart
    set index 0
    set previous ""
    foreach finger [stack_orient $fingers] {
        set model [dict get $finger model]
        if {$index == 0} {
            lappend columns [dict create x $x net [dict get $finger left] left -1 right 0]
            incr islands
        } elseif {[dict get $finger split] || $model ne $previous} {
            set x [snap [expr {$x + $step + $extra}]]
            lappend columns [dict create x $x net [dict get $finger left] left -1 right $index]
            incr islands
        } else {
            set last [lindex $columns end]
            dict set last right $index
            lset columns end $last
        }
        set width [snap [expr {$pitch * ceil(([dict get $finger l] + $strip) / $pitch - 1e-6)}]]
        dict set finger x [snap [expr {$x + $width / 2.0}]]
        set previous $model
        lappend gates $finger
        set x [snap [expr {$x + $width}]]
        lappend columns [dict create x $x net [dict get $finger right] left $index right -1]
        incr index
    }
    set gates [spread_gates $columns $gates]

    set widest 0.0
    foreach finger $gates {
        set widest [expr {max($widest, [dict get $finger w])}]
    }
    set gap [rule [expr {$kind eq "p" ? "pc_pdiff" : "pc_ndiff"}]]
    return [dict create kind $kind columns $columns gates $gates width $widest islands $islands \
        head [snap [+ $gap [/ [rule licon] 2.0]]] step $step \
        left [expr {$xstart - $strip / 2.0}] right [expr {$x + $strip / 2.0}]]
}

# spread_gates COLUMNS GATES: gates moved apart where one column joins fingers of unequal width, no nearer to a contact than licon.11
# The wider diffusion steps back by the poly.4 space from the narrower gate
# and must still run the poly.7 length past its own gate. On the 0.23 um grid
# two 0.15 um gates are 0.015 um short of that, so the gates move off their
# tracks rather than widen the column by a whole pitch.
proc kaklet::spread_gates {columns gates} {
    set cut [/ [rule licon] 2.0]
    set clear [rule licon_gate]
    set wanted [+ [rule poly_diff] [rule diff_extension]]
    set count [llength $gates]
    for {set k 0} {$k < $count} {incr k} {
        set before($k) ""
        set after($k) ""
        set need($k) ""
    }

    # contacts beside each gate, and the least move against the left neighbour
    foreach column $columns {
        set x [dict get $column x]
        set left [dict get $column left]
        set right [dict get $column right]
        if {$left >= 0} {
            set after($left) $x
        }
        if {$right >= 0} {
            set before($right) $x
        }
        if {$left >= 0 && $right >= 0} {
            set a [lindex $gates $left]
            set b [lindex $gates $right]
            if {abs([dict get $a w] - [dict get $b w]) > 1e-6} {
                set gap [expr {[dict get $b x] - [dict get $b l] / 2.0 - [dict get $a x] - [dict get $a l] / 2.0}]
                set need($right) [snap [- $wanted $gap]]
            }
        }
    }

    # room each way
    for {set k 0} {$k < $count} {incr k} {
        set gate [lindex $gates $k]
        set half [expr {[dict get $gate l] / 2.0}]
        set x [dict get $gate x]
        set down($k) [snap [max 0.0 [expr {$x - $half - $before($k) - $cut - $clear}]]]
        set up($k) [snap [max 0.0 [expr {$after($k) - $cut - $x - $half - $clear}]]]
    }

    # highest move of each gate that leaves the gates after it a place
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set highest($k) $up($k)
        set next [expr {$k + 1}]
        if {$next < $count && $need($next) ne ""} {
            set highest($k) [min $highest($k) [- $highest($next) $need($next)]]
        }
    }

    # each gate as near its track as the others allow
    set result {}
    set previous 0.0
    for {set k 0} {$k < $count} {incr k} {
        set low [- $down($k)]
        if {$need($k) ne ""} {
            set low [max $low [+ $previous $need($k)]]
        }
        if {$low > $highest($k) + 1e-6} {
            set first [expr {$need($k) ne "" ? $k - 1 : $k}]
            set a [lindex $gates $first]
            set b [lindex $gates [expr {$first + 1}]]
            error [format "%s and %s: fingers of unequal width on one column need %.3f um between their gates, and the contacts beside them leave no room" \
                [dict get $a name] [dict get $b name] $wanted]
        }
        set move [snap [min $highest($k) [max $low 0.0]]]
        set gate [lindex $gates $k]
        dict set gate x [snap [+ [dict get $gate x] $move]]
        lappend result $gate
        set previous $move
    }
    return $result
}

# level_step PITCH: rise from one gate contact level to the next, the fewest tracks that clear a contact head and the poly space
proc kaklet::level_step {pitch} {
    set head [snap [+ [rule licon] [* 2 [rule licon_poly_end]]]]
    return [snap [expr {$pitch * ceil(($head + [rule poly_space]) / $pitch - 1e-6)}]]
}

# head_rects FINGER LEVEL HEAD STEP: poly of a gate contact head at LEVEL and of its neck, in stack coordinates
proc kaklet::head_rects {finger level head step} {
    set y [expr {$head + $step * $level}]
    set node [dict get $finger node]
    set x [dict get $finger x]
    set half [expr {[dict get $finger l] / 2.0}]
    set across [/ [snap [+ [rule licon] [* 2 [rule licon_poly]]]] 2.0]
    set along [/ [snap [+ [rule licon] [* 2 [rule licon_poly_end]]]] 2.0]
    return [list [list [expr {$node - $across}] [expr {$y - $along}] [expr {$node + $across}] [expr {$y + $along}]] \
        [list [expr {$x - $half}] 0.0 [expr {$x + $half}] $y]]
}

# stack_heads PLAN PITCH ORIGIN: put each gate contact on a track at the lowest level where it fits
proc kaklet::stack_heads {plan pitch origin} {
    set head [dict get $plan head]
    set step [dict get $plan step]
    set across [/ [snap [+ [rule licon] [* 2 [rule licon_poly]]]] 2.0]
    set placed {}
    set result {}
    foreach finger [dict get $plan gates] {
        set steps [expr {([dict get $finger x] - $origin) / $pitch}]
        set reach [+ $across [/ [dict get $finger l] 2.0]]
        set candidates {}
        foreach node [lsort -unique -real [list [track_at [expr {int(floor($steps + 1e-6))}] $pitch $origin] \
                [track_at [expr {int(ceil($steps - 1e-6))}] $pitch $origin]]] {
            if {abs($node - [dict get $finger x]) < $reach - 1e-6} {
                lappend candidates $node
            }
        }
        # Gate contacts of short neighbouring gates are staggered over two or
        # more levels, because 0.46 um gate pitch leaves no room for poly heads side by side.
        set done 0
        for {set level 0} {$level < 4 && !$done} {incr level} {
            foreach node $candidates {
                dict set finger node $node
                set mine [head_rects $finger $level $head $step]
                set clash 0
                foreach other $placed {
                    lassign $other otherlevel othernode otherpoly
                    if {$otherlevel == $level && abs($othernode - $node) < $step - 1e-6} {
                        set clash 1
                        break
                    }
                    foreach a $mine {
                        foreach b $otherpoly {
                            if {[separation $a $b] < [rule poly_space] - 1e-6} {
                                set clash 1
                            }
                        }
                    }
                    if {$clash} break
                }
                if {!$clash} {
                    dict set finger level $level
                    lappend placed [list $level $node $mine]
                    set done 1
                    break
                }
            }
        }
        if {!$done} {
            error "no room for the gate contact of [dict get $finger name]"
        }
        lappend result $finger
    }

    dict set plan gates $result
    set top 0
    foreach finger $result {
        set top [expr {max($top, [dict get $finger level])}]
    }
    dict set plan levels [expr {$top + 1}]
    return $plan
}

# plan_stack n|p FINGERS X ?-pitch P? ?-origin O? ?-limit L?: one row of fingers from X sharing diffusion, islands spread up to L, gate contacts on the tracks (the router's unless given); returns the plan (width, levels, head, step, islands, left, right)
proc kaklet::plan_stack {kind fingers xstart args} {
    set options [options $args {-pitch {} -origin {} -limit {}}]
    if {[dict get $options -pitch] eq ""} {
        dict set options -pitch [grid_pitch]
    }
    if {[dict get $options -origin] eq ""} {
        dict set options -origin [grid_origin]
    }
    dict with options {}
    if {$kind ni {n p}} {
        error "stack kind $kind is not n or p"
    }
    set plan [stack_columns $kind $fingers $xstart ${-pitch} 0.0]
    set gaps [expr {[dict get $plan islands] - 1}]
    if {${-limit} ne ""} {
        set slack [expr {${-limit} - [dict get $plan right]}]
        if {$gaps > 0 && $slack >= ${-pitch} - 1e-6} {
            set extra [expr {${-pitch} * floor($slack / $gaps / ${-pitch} + 1e-6)}]
            set plan [stack_columns $kind $fingers $xstart ${-pitch} $extra]
        }
    }
    dict set plan pitch ${-pitch}
    dict set plan origin ${-origin}
    return [stack_heads $plan ${-pitch} ${-origin}]
}

# STACK DRAWING

# stack_rect LAYER x0 y0 x1 y1 EDGE DIRECTION: record a rectangle in stack coordinates, y being 0 at the diffusion edge that faces the gate contacts and negative into the diffusion
proc kaklet::stack_rect {layer x0 y0 x1 y1 edge direction} {
    rect $layer $x0 [expr {$edge + $direction * $y0}] $x1 [expr {$edge + $direction * $y1}]
}

# stack_tracks PLAN y0 y1: track positions whose 0.17 li pad fits between y0 and y1
proc kaklet::stack_tracks {plan y0 y1} {
    set pitch [dict get $plan pitch]
    set origin [dict get $plan origin]
    set half [/ [rule li_width] 2.0]
    set rows {}
    for {set row [track_of $y0 $pitch $origin]} {[track_at $row $pitch $origin] <= $y1} {incr row} {
        set y [track_at $row $pitch $origin]
        if {$y - $half >= $y0 - 1e-6 && $y + $half <= $y1 + 1e-6} {
            lappend rows $y
        }
    }
    return $rows
}

# draw_stack PLAN EDGE DIRECTION RAIL RAILNET: paint a planned row, diffusion edge at EDGE with the diffusion on side -DIRECTION, columns on RAILNET strapped in li to the rail at RAIL; returns pins {net nodes owner} with nodes on the tracks
proc kaklet::draw_stack {plan edge direction rail railnet} {
    variable types
    set kind [dict get $plan kind]
    set head [dict get $plan head]
    set step [dict get $plan step]
    set gates [dict get $plan gates]
    set endcap [rule poly_endcap]
    set cut [/ [rule licon] 2.0]
    set pad [snap [+ $cut [rule li_licon]]]
    set strip [/ [rule contacted_diff] 2.0]
    set inside [rule licon_diff]
    set reach [snap [- [rule li_licon] $inside]]
    set back [rule poly_diff]
    set pins {}
    record

    # GATES AND CONTACT HEADS
    foreach finger $gates {
        set rules [dict get $types [dict get $finger model]]
        set x [dict get $finger x]
        set half [expr {[dict get $finger l] / 2.0}]
        set width [dict get $finger w]
        stack_rect [dict get $rules gate] [expr {$x - $half}] [expr {-$width}] [expr {$x + $half}] 0 $edge $direction
        stack_rect poly [expr {$x - $half}] [expr {-$width - $endcap}] [expr {$x + $half}] 0 $edge $direction
        foreach box [head_rects $finger [dict get $finger level] $head $step] {
            stack_rect poly {*}$box $edge $direction
        }
        set node [dict get $finger node]
        set y [expr {$head + $step * [dict get $finger level]}]
        stack_rect pc [expr {$node - $cut}] [expr {$y - $cut}] [expr {$node + $cut}] [expr {$y + $cut}] $edge $direction
        stack_rect li [expr {$node - $pad}] [expr {$y - $cut}] [expr {$node + $pad}] [expr {$y + $cut}] $edge $direction
        set absolute [snap [expr {$edge + $direction * $y}]]
        lappend pins [dict create net [dict get $finger gate] nodes [list [list $node $absolute]] \
            owner [dict get $finger name]]
    }

    # SOURCE AND DRAIN COLUMNS
    foreach column [dict get $plan columns] {
        set x [dict get $column x]
        set left [dict get $column left]
        set right [dict get $column right]
        set heights {}
        set leftedge [expr {$x - $strip}]
        set rightedge [expr {$x + $strip}]
        if {$left >= 0} {
            set finger [lindex $gates $left]
            lappend heights [dict get $finger w]
            set leftedge [expr {[dict get $finger x] + [dict get $finger l] / 2.0}]
            set rules [dict get $types [dict get $finger model]]
        }
        if {$right >= 0} {
            set finger [lindex $gates $right]
            lappend heights [dict get $finger w]
            set rightedge [expr {[dict get $finger x] - [dict get $finger l] / 2.0}]
            set rules [dict get $types [dict get $finger model]]
        }
        set diffusion [dict get $rules diff]
        set low [min {*}$heights]
        stack_rect $diffusion $leftedge [expr {-$low}] $rightedge 0 $edge $direction

        # Between fingers of unequal width the wider diffusion steps back by
        # the poly.4 space from the narrower gate, whose poly end runs past it.
        if {$left >= 0 && [dict get [lindex $gates $left] w] > $low} {
            set stop [expr {$right >= 0 ? $rightedge - $back : $rightedge}]
            stack_rect $diffusion $leftedge [expr {-[dict get [lindex $gates $left] w]}] $stop 0 $edge $direction
        }
        if {$right >= 0 && [dict get [lindex $gates $right] w] > $low} {
            set start [expr {$left >= 0 ? $leftedge + $back : $leftedge}]
            stack_rect $diffusion $start [expr {-[dict get [lindex $gates $right] w]}] $rightedge 0 $edge $direction
        }
        stack_rect [dict get $rules contact] [expr {$x - $cut}] [expr {-$low + $inside}] [expr {$x + $cut}] [- $inside] $edge $direction
        stack_rect li [expr {$x - $cut}] [expr {-$low - $reach}] [expr {$x + $cut}] $reach $edge $direction

        # strap to rail or pin
        set net [dict get $column net]
        if {$net eq $railnet} {
            rect li [expr {$x - $cut}] $rail [expr {$x + $cut}] [expr {$edge - $direction * ($low + $reach)}]
        } else {
            set ya [expr {$edge - $direction * ($low + $reach)}]
            set yb [expr {$edge + $direction * $reach}]
            set nodes {}
            foreach y [stack_tracks $plan [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]] {
                lappend nodes [list $x $y]
            }
            lappend pins [dict create net $net nodes $nodes owner column]
        }
    }
    lassign [extent] left bottom
    flush $left $bottom
    return $pins
}
