namespace eval kaklet::router {
    variable layers {m1 m2}
    variable pitch {}
    variable origin {}
    variable columns 0
    variable rows 0
    variable half 0
    variable space 0
    variable reach 0
    variable shapes {}
    variable fixed {}
    variable terminals {}
    variable routed {}
    variable reserved {}
    foreach name {zone owner guard} {
        variable $name
        array set $name {}
    }
}

# ROUTER STATE

# Every routed node is a square of metal 1 or 2 the size of a via1 pad, one
# pitch from its neighbours, so two squares either overlap or stand at least
# the metal space apart. A node is free for a net when no metal of another net
# lies within that space of its square, and zone holds that net, or # where no
# net may go.

# router_reset WIDTH HEIGHT ORIGIN ?-pitch P?: empty grid over the outline with its first track ORIGIN in from each edge, and an empty shape store
proc kaklet::router_reset {width height origin args} {
    set node [snap [+ [rule via1] [* 2 [rule m2_via1]]]]
    set space [max [rule m1_space] [rule m2_space]]
    set options [options $args [list -pitch [snap [/ [+ $node $space] 2.0]]]]
    set pitch [dict get $options -pitch]
    if {$pitch >= $node - 1e-9 || 2 * $pitch < $node + $space - 1e-9} {
        error "routing pitch $pitch must be below the node size $node and at least half of [+ $node $space]"
    }
    set columns [expr {int(floor(($width - 2 * $origin) / $pitch + 1e-6)) + 1}]
    set rows [expr {int(floor(($height - 2 * $origin) / $pitch + 1e-6)) + 1}]
    if {$columns < 1 || $rows < 1} {
        error "outline $width x $height holds no routing track"
    }

    # new grid
    set half [/ $node 2.0]
    foreach name {pitch origin columns rows half space} {
        set router::$name [set $name]
    }
    set router::reach [snap [+ $half $space]]
    foreach name {zone owner guard} {
        array unset router::$name
        array set router::$name {}
    }
    foreach name {shapes fixed terminals routed reserved} {
        set router::$name {}
    }
}

# grid_pitch, grid_origin, grid_half: routing pitch, first track and half the node size
proc kaklet::grid_pitch {} {
    return [router_value pitch]
}

proc kaklet::grid_origin {} {
    return [router_value origin]
}

proc kaklet::grid_half {} {
    return [router_value half]
}

proc kaklet::router_value {name} {
    set value [set router::$name]
    if {$value eq "" || $value == 0} {
        error "the router has no grid, call router_reset first"
    }
    return $value
}

# grid_at INDEX, grid_of VALUE: track position and nearest track index on the router grid
proc kaklet::grid_at {index} {
    return [track_at $index [grid_pitch] [grid_origin]]
}

proc kaklet::grid_of {value} {
    return [track_of $value [grid_pitch] [grid_origin]]
}

# grid_ceil VALUE, grid_floor VALUE: nearest track at or above, at or below VALUE
proc kaklet::grid_ceil {value} {
    return [grid_at [expr {int(ceil(($value - [grid_origin]) / [grid_pitch] - 1e-6))}]]
}

proc kaklet::grid_floor {value} {
    return [grid_at [expr {int(floor(($value - [grid_origin]) / [grid_pitch] + 1e-6))}]]
}

# SHAPE STORE

# shape LAYER x0 y0 x1 y1: keep a rectangle for paint_store
proc kaklet::shape {layer x0 y0 x1 y1} {
    lappend router::shapes [list $layer [snap [min $x0 $x1]] [snap [min $y0 $y1]] \
        [snap [max $x0 $x1]] [snap [max $y0 $y1]]]
}

# metal LAYER NET x0 y0 x1 y1: keep a rectangle that the router treats as NET
proc kaklet::metal {layer net x0 y0 x1 y1} {
    shape $layer $x0 $y0 $x1 $y1
    fixed_metal $layer $net $x0 $y0 $x1 $y1
}

# fixed_metal LAYER NET x0 y0 x1 y1: metal of NET drawn elsewhere, for the router only
proc kaklet::fixed_metal {layer net x0 y0 x1 y1} {
    if {[lsearch -exact $router::layers $layer] < 0} {
        error "fixed metal of $net is on $layer, not on a routing layer ([join $router::layers {, }])"
    }
    lappend router::fixed [list $layer $net [snap [min $x0 $x1]] [snap [min $y0 $y1]] \
        [snap [max $x0 $x1]] [snap [max $y0 $y1]]]
}

# paint_store: paint the kept shapes in the paint order
proc kaklet::paint_store {} {
    variable order
    foreach shape $router::shapes {
        if {[lindex $shape 0] ni $order} {
            error "no paint order for layer [lindex $shape 0]"
        }
    }
    foreach layer $order {
        foreach shape $router::shapes {
            lassign $shape name x0 y0 x1 y1
            if {$name eq $layer} {
                paint_box $layer $x0 $y0 $x1 $y1
            }
        }
    }
}

# ZONES AND NODES

proc kaklet::claim_zone {key net} {
    upvar #0 kaklet::router::zone zone
    if {![info exists zone($key)]} {
        set zone($key) $net
    } elseif {$zone($key) ne $net} {
        set zone($key) #
    }
}

proc kaklet::free_for {key net} {
    upvar #0 kaklet::router::zone zone
    return [expr {![info exists zone($key)] || $zone($key) eq $net}]
}

proc kaklet::claim_node {key net} {
    upvar #0 kaklet::router::owner owner
    set owner($key) $net
    lassign [split $key ,] plane i j
    for {set di -1} {$di <= 1} {incr di} {
        for {set dj -1} {$dj <= 1} {incr dj} {
            claim_zone $plane,[expr {$i + $di}],[expr {$j + $dj}] $net
        }
    }
}

proc kaklet::node_key {plane x y} {
    return $plane,[grid_of $x],[grid_of $y]
}

# A square joins drawn metal only where they share at least a metal width of
# edge. A node nearer than the metal space without joining is closed to every net.
proc kaklet::mark_fixed {layer net x0 y0 x1 y1} {
    upvar #0 kaklet::router::owner owner kaklet::router::zone zone
    namespace upvar router columns columns rows rows half half space space reach reach layers layers
    set plane [lsearch -exact $layers $layer]
    if {$plane < 0} {
        error "fixed metal of $net is on $layer, not on a routing layer"
    }
    set join [max [rule m1_width] [rule m2_width]]
    set i0 [expr {max(0, [grid_of [expr {$x0 - $reach}]] - 1)}]
    set i1 [expr {min($columns - 1, [grid_of [expr {$x1 + $reach}]] + 1)}]
    set j0 [expr {max(0, [grid_of [expr {$y0 - $reach}]] - 1)}]
    set j1 [expr {min($rows - 1, [grid_of [expr {$y1 + $reach}]] + 1)}]
    set nodes {}
    for {set i $i0} {$i <= $i1} {incr i} {
        set x [grid_at $i]
        set dx [expr {max($x0 - $x - $half, $x - $half - $x1)}]
        for {set j $j0} {$j <= $j1} {incr j} {
            set y [grid_at $j]
            set dy [expr {max($y0 - $y - $half, $y - $half - $y1)}]
            set key $plane,$i,$j
            if {($dx <= 1e-6 && $dy <= -$join + 1e-6) || ($dx <= -$join + 1e-6 && $dy <= 1e-6)} {
                if {[info exists owner($key)] && $owner($key) ne $net} {
                    set zone($key) #
                    continue
                }
                claim_zone $key $net
                set owner($key) $net
                lappend nodes $key
            } elseif {max($dx, $dy) < $space - 1e-6} {
                set zone($key) #
            }
        }
    }
    return $nodes
}

proc kaklet::check_fixed {} {
    set fixed $router::fixed
    set space $router::space
    set count [llength $fixed]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $fixed $a] layer net ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $fixed $b] other othernet bx0 by0 bx1 by1
            if {$other ne $layer || $othernet eq $net} continue
            if {[separation [list $ax0 $ay0 $ax1 $ay1] [list $bx0 $by0 $bx1 $by1]] < $space - 1e-6} {
                error "$layer of $net and $othernet closer than $space um near [format %.2f,%.2f $ax0 $ay0]"
            }
        }
    }
}

# TERMINALS

proc kaklet::add_terminal {net kind nodes} {
    dict lappend router::terminals $net [list $kind $nodes]
}

# one access node per pin
proc kaklet::reserve_pins {pins} {
    upvar #0 kaklet::router::owner owner kaklet::router::guard guard
    set sorted [lsort -command {apply {{a b} {
        expr {[llength [dict get $a nodes]] - [llength [dict get $b nodes]]}}}} $pins]
    set taken {}
    foreach pin $sorted {
        set net [dict get $pin net]
        set best ""
        set bestscore -1

        # score the candidates
        foreach node [dict get $pin nodes] {
            lassign $node x y
            set key [node_key 0 $x $y]
            if {![free_for $key $net] || [info exists owner($key)]} continue
            lassign [split $key ,] - i j
            set score 99
            foreach other $taken {
                lassign $other othernet oi oj
                if {$othernet eq $net} continue
                set score [expr {min($score, max(abs($oi - $i), abs($oj - $j)))}]
            }
            if {$score > $bestscore} {
                set best $key
                set bestscore $score
            }
        }
        if {$best eq "" || $bestscore < 2} {
            error "no access node for a pin of $net at [lindex [dict get $pin nodes] 0]"
        }

        # claim it
        lassign [split $best ,] - i j
        lappend taken [list $net $i $j]
        claim_node $best $net
        for {set di -1} {$di <= 1} {incr di} {
            for {set dj -1} {$dj <= 1} {incr dj} {
                set guard(1,[expr {$i + $di}],[expr {$j + $dj}]) $net
            }
        }
        lappend router::reserved [list $net $best]
        add_terminal $net li [list $best]
    }
}

# route_setup PINS: fixed metal and pins {net nodes} as terminals, pins of a net with one pin and no metal left out
proc kaklet::route_setup {pins} {
    check_fixed

    # drawn metal
    set fixednets {}
    foreach shape $router::fixed {
        dict lappend fixednets [lindex $shape 1] {*}[mark_fixed {*}$shape]
    }
    dict for {net nodes} $fixednets {
        add_terminal $net metal [lsort -unique $nodes]
    }

    # pins that need a wire
    set counts {}
    foreach pin $pins {
        dict incr counts [dict get $pin net]
    }
    set routable {}
    foreach pin $pins {
        set net [dict get $pin net]
        if {[dict get $counts $net] + [dict exists $fixednets $net] >= 2} {
            lappend routable $pin
        }
    }
    reserve_pins $routable
}

# route_order GROUPS: nets with two or more terminals, those of each group in GROUPS first and in group order, the rest by the span of their terminals
proc kaklet::route_order {groups} {
    set order {}
    dict for {net list} $router::terminals {
        if {[llength $list] < 2} continue
        set i0 1e9; set i1 -1e9; set j0 1e9; set j1 -1e9
        foreach terminal $list {
            foreach key [lindex $terminal 1] {
                lassign [split $key ,] - i j
                set i0 [expr {min($i0, $i)}]; set i1 [expr {max($i1, $i)}]
                set j0 [expr {min($j0, $j)}]; set j1 [expr {max($j1, $j)}]
            }
        }
        set span [expr {($i1 - $i0) + ($j1 - $j0)}]
        set index 0
        foreach group $groups {
            if {$net in $group} {
                set span [expr {$index - [llength $groups]}]
                break
            }
            incr index
        }
        lappend order [list $net $span]
    }
    set nets {}
    foreach item [lsort -integer -index 1 $order] {
        lappend nets [lindex $item 0]
    }
    return $nets
}

# ROUTING

proc kaklet::rebuild {} {
    foreach name {zone owner} {
        array unset router::$name
        array set router::$name {}
    }
    foreach shape $router::fixed {
        mark_fixed {*}$shape
    }
    foreach item $router::reserved {
        claim_node [lindex $item 1] [lindex $item 0]
    }
    dict for {net items} $router::routed {
        foreach item $items {
            foreach key [lindex $item 1] {
                claim_node $key $net
            }
        }
    }
}

# Metal 1 runs cheaper across, metal 2 up and down.
proc kaklet::step_cost {plane di dj} {
    if {$plane == 0} {
        return [expr {$di != 0 ? 2 : 4}]
    }
    return [expr {$dj != 0 ? 2 : 4}]
}

proc kaklet::heuristic {key boxes} {
    lassign [split $key ,] plane i j
    set best 1000000
    foreach box $boxes {
        lassign $box i0 j0 i1 j1
        set di [expr {$i < $i0 ? $i0 - $i : ($i > $i1 ? $i - $i1 : 0)}]
        set dj [expr {$j < $j0 ? $j0 - $j : ($j > $j1 ? $j - $j1 : 0)}]
        set best [expr {min($best, 2 * ($di + $dj))}]
    }
    return $best
}

# A* over metal 1 and 2
proc kaklet::search {net sources targets boxes limit} {
    upvar #0 kaklet::router::guard guard
    set columns $router::columns
    set rows $router::rows
    array set cost {}
    array set parent {}
    array set goal {}
    foreach key $targets {
        set goal($key) 1
    }
    set buckets [dict create]
    foreach key $sources {
        if {[info exists cost($key)] || ![free_for $key $net]} continue
        set cost($key) 0
        set parent($key) ""
        dict lappend buckets [heuristic $key $boxes] $key
    }

    # cheapest first
    set expanded 0
    while {[dict size $buckets] > 0} {
        set f [tcl::mathfunc::min {*}[dict keys $buckets]]
        set queue [dict get $buckets $f]
        set key [lindex $queue end]
        if {[llength $queue] == 1} {
            dict unset buckets $f
        } else {
            dict set buckets $f [lrange $queue 0 end-1]
        }
        lassign [split $key ,] plane i j
        set g $cost($key)
        if {$g + [heuristic $key $boxes] < $f} continue
        if {[info exists goal($key)]} {
            set path {}
            while {$key ne ""} {
                lappend path $key
                set key $parent($key)
            }
            return $path
        }
        if {[incr expanded] > $limit} break

        # neighbours and via
        foreach move [list [list $plane [expr {$i + 1}] $j 1 0] [list $plane [expr {$i - 1}] $j 1 0] \
                [list $plane $i [expr {$j + 1}] 0 1] [list $plane $i [expr {$j - 1}] 0 1] \
                [list [expr {1 - $plane}] $i $j 0 0]] {
            lassign $move p ni nj di dj
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            set next $p,$ni,$nj
            if {![free_for $next $net]} continue
            if {$p == $plane} {
                set step [step_cost $plane $di $dj]
            } else {
                set step 6
            }
            if {[info exists guard($next)] && $guard($next) ne $net} {
                incr step 6
            }
            set total [expr {$g + $step}]
            if {[info exists cost($next)] && $cost($next) <= $total} continue
            set cost($next) $total
            set parent($next) $key
            dict lappend buckets [expr {$total + [heuristic $next $boxes]}] $next
        }
    }
    return {}
}

# Two squares of one net that meet only at their corners leave a neck that is
# too narrow, so one of the two nodes beside both is filled in.
proc kaklet::fill_corners {net path} {
    upvar #0 kaklet::router::owner owner
    set added {}
    foreach key $path {
        lassign [split $key ,] plane i j
        foreach {di dj} {1 1 1 -1 -1 1 -1 -1} {
            set corner $plane,[expr {$i + $di}],[expr {$j + $dj}]
            if {![info exists owner($corner)] || $owner($corner) ne $net} continue
            set a $plane,[expr {$i + $di}],$j
            set b $plane,$i,[expr {$j + $dj}]
            if {([info exists owner($a)] && $owner($a) eq $net) || ([info exists owner($b)] && $owner($b) eq $net)} continue
            foreach candidate [list $a $b] {
                if {[free_for $candidate $net]} {
                    set owner($candidate) $net
                    lappend added $candidate
                    break
                }
            }
        }
    }
    return $added
}

proc kaklet::route_net {net limit} {
    set pending [dict get $router::terminals $net]
    set first [lindex $pending 0]
    set pending [lrange $pending 1 end]
    set nodes [lindex $first 1]
    set contacts {}
    if {[lindex $first 0] eq "li"} {
        lappend contacts {*}$nodes
    }

    set failures 0
    while {[llength $pending] > 0} {
        # nearest pending terminal
        set targets {}
        set boxes {}
        foreach terminal $pending {
            set i0 1000000; set j0 1000000; set i1 -1; set j1 -1
            foreach key [lindex $terminal 1] {
                lappend targets $key
                lassign [split $key ,] - i j
                set i0 [expr {min($i0, $i)}]; set i1 [expr {max($i1, $i)}]
                set j0 [expr {min($j0, $j)}]; set j1 [expr {max($j1, $j)}]
            }
            lappend boxes [list $i0 $j0 $i1 $j1]
        }
        set path [search $net $nodes $targets $boxes $limit]
        if {[llength $path] == 0} {
            set failures 1
            break
        }

        # join it to the tree
        set reached [lindex $path 0]
        set remaining {}
        foreach terminal $pending {
            if {$reached in [lindex $terminal 1]} {
                if {[lindex $terminal 0] eq "li"} {
                    lappend contacts $reached
                } else {
                    lappend nodes {*}[lindex $terminal 1]
                }
            } else {
                lappend remaining $terminal
            }
        }
        set pending $remaining
        foreach key $path {
            claim_node $key $net
            lappend nodes $key
        }
        dict lappend router::routed $net [list path $path]
        foreach key [fill_corners $net $path] {
            claim_node $key $net
            lappend nodes $key
            dict lappend router::routed $net [list path [list $key]]
        }
    }
    foreach key $contacts {
        dict lappend router::routed $net [list contact $key]
    }
    return [list $failures $pending]
}

# route_all ORDER ?LIMIT?: route each net once; returns {net {x,y ...}} for every net left with terminals apart
proc kaklet::route_all {order {limit 40000}} {
    set failed {}
    foreach net $order {
        lassign [route_net $net $limit] failures pending
        if {!$failures} continue
        set where {}
        foreach terminal $pending {
            lassign [split [lindex $terminal 1 0] ,] plane i j
            lappend where [format %.2f,%.2f [grid_at $i] [grid_at $j]]
        }
        lappend failed [list $net $where]
    }
    return $failed
}

# route_passes NETS PASSES ?LIMIT?: route from scratch up to PASSES times, the nets that failed going first
proc kaklet::route_passes {nets passes {limit 40000}} {
    set order $nets
    set failed {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set router::routed {}
        rebuild
        set failed [route_all $order $limit]
        puts "kaklet: routing pass $pass, [llength $failed] nets unrouted"
        if {[llength $failed] == 0} break

        set first {}
        foreach item $failed {
            lappend first [lindex $item 0]
        }
        set rest {}
        foreach net $order {
            if {$net ni $first} {
                lappend rest $net
            }
        }
        set order [concat $first $rest]
    }
    return $failed
}

# paint_routes: keep the routed squares, with a via where a path changes plane and an mcon under each pin contact
proc kaklet::paint_routes {} {
    set layers $router::layers
    set half $router::half
    set cut [/ [rule mcon] 2.0]
    set via [/ [rule via1] 2.0]
    dict for {net items} $router::routed {
        foreach item $items {
            lassign $item kind value
            if {$kind eq "contact"} {
                lassign [split $value ,] - i j
                set x [grid_at $i]
                set y [grid_at $j]
                shape viali [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
                shape [lindex $layers 0] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                continue
            }
            set previous ""
            foreach key $value {
                lassign [split $key ,] plane i j
                set x [grid_at $i]
                set y [grid_at $j]
                shape [lindex $layers $plane] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                if {$previous ne ""} {
                    lassign [split $previous ,] lastplane
                    if {$lastplane != $plane} {
                        shape via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
                    }
                }
                set previous $key
            }
        }
    }
}

# routed NET: items {path KEYS} and {contact KEY} routed for NET
proc kaklet::routed {net} {
    if {![dict exists $router::routed $net]} {
        return {}
    }
    return [dict get $router::routed $net]
}

# route_label NET: plain label on the first routed square of NET, so that the extracted netlist keeps the name
proc kaklet::route_label {net} {
    set half $router::half
    foreach item [routed $net] {
        lassign $item kind value
        if {$kind ne "path"} continue
        lassign [split [lindex $value 0] ,] plane i j
        set x [grid_at $i]
        set y [grid_at $j]
        set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        magic::label $net c [lindex $router::layers $plane]
        return
    }
    error "no routed metal of $net to label"
}

# ATTACHMENTS

# landing NET X Y DIRECTION: two metal 2 squares from the node at (X, Y) one pitch up (DIRECTION 1) or down (-1), with a via2 between them; returns the via's centre height
proc kaklet::landing {net x y direction} {
    set pitch [grid_pitch]
    set half [grid_half]
    set via [/ [rule via2] 2.0]
    set far [expr {$y + $direction * $pitch}]
    metal [lindex $router::layers 1] $net [expr {$x - $half}] [expr {min($y, $far) - $half}] \
        [expr {$x + $half}] [expr {max($y, $far) + $half}]
    set middle [expr {$y + $direction * $pitch / 2.0}]
    shape via2 [expr {$x - $via}] [expr {$middle - $via}] [expr {$x + $via}] [expr {$middle + $via}]
    return $middle
}

# rail_rects ptap|ntap Y X0 X1 ?-cut INSET? ?-metal {LEFT RIGHT}?: rectangles {LAYER x0 y0 x1 y1} of a contacted tap row centred on Y from X0 to X1, contacts INSET in from its ends, and its metal 1 rail one via1 pad high
proc kaklet::rail_rects {type y x0 x1 args} {
    set options [options $args [list -cut [rule licon_tap] -metal [list $x0 $x1]]]
    switch -- $type {
        ptap {lassign {psubdiff psc} tap contact}
        ntap {lassign {nsubdiff nsc} tap contact}
        default {error "rail tap type $type is not ptap or ntap"}
    }
    set inset [dict get $options -cut]
    lassign [dict get $options -metal] left right
    set across [/ [rule contacted_tap] 2.0]
    set cut [/ [rule licon] 2.0]
    set li [snap [+ $cut [rule li_licon]]]
    set half [/ [snap [+ [rule via1] [* 2 [rule m1_via1]]]] 2.0]
    return [list \
        [list $tap $x0 [expr {$y - $across}] $x1 [expr {$y + $across}]] \
        [list $contact [expr {$x0 + $inset}] [expr {$y - $cut}] [expr {$x1 - $inset}] [expr {$y + $cut}]] \
        [list li $x0 [expr {$y - $li}] $x1 [expr {$y + $li}]] \
        [list viali [expr {$x0 + $inset}] [expr {$y - $cut}] [expr {$x1 - $inset}] [expr {$y + $cut}]] \
        [list m1 $left [expr {$y - $half}] $right [expr {$y + $half}]]]
}

# tapped_rail NET ptap|ntap Y X0 X1 ?-cut INSET? ?-metal {LEFT RIGHT}?: a rail of rail_rects kept in the shape store, its metal known to the router as NET
proc kaklet::tapped_rail {net type y x0 x1 args} {
    foreach item [rail_rects $type $y $x0 $x1 {*}$args] {
        lassign $item layer
        if {$layer eq "m1"} {
            metal m1 $net {*}[lrange $item 1 end]
        } else {
            shape {*}$item
        }
    }
}
