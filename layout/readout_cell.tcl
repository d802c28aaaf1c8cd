namespace eval readout_cell {
    variable grid 0.23
    variable origin 0.42
    variable shapes {}
    variable fixed {}
    variable devices {}
}

# UNITS AND PAINT

proc readout_cell::microns {value} {
    return [format %.3fum $value]
}

proc readout_cell::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc readout_cell::row_of {value} {
    variable grid
    variable origin
    return [expr {int(round(($value - $origin) / $grid))}]
}

proc readout_cell::at_row {index} {
    variable grid
    variable origin
    return [snap [expr {$origin + $index * $grid}]]
}

proc readout_cell::grid_ceil {value} {
    variable grid
    variable origin
    return [at_row [expr {int(ceil(($value - $origin) / $grid - 1e-6))}]]
}

proc readout_cell::grid_floor {value} {
    variable grid
    variable origin
    return [at_row [expr {int(floor(($value - $origin) / $grid + 1e-6))}]]
}

proc readout_cell::add {layer x0 y0 x1 y1} {
    variable shapes
    set left [snap [expr {min($x0, $x1)}]]
    set right [snap [expr {max($x0, $x1)}]]
    set bottom [snap [expr {min($y0, $y1)}]]
    set top [snap [expr {max($y0, $y1)}]]
    lappend shapes [list $layer $left $bottom $right $top]
}

proc readout_cell::metal {layer net x0 y0 x1 y1} {
    variable fixed
    add $layer $x0 $y0 $x1 $y1
    lappend fixed [list $layer $net [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]]
}

# Gate types go on after poly, which would otherwise turn the gate area back
# into a standard-threshold device.
proc readout_cell::paint_all {} {
    variable shapes
    set order {nwell psd nsd ndiff pdiff mvndiff poly nfetlvt pfetlvt nnfet
        psc nsc ndc pdc mvndc pc li mcon m1 via1 m2 via2 m3 mimcap via3 mimcc m4}
    foreach layer $order {
        foreach shape $shapes {
            if {[lindex $shape 0] ne $layer} continue
            lassign $shape - x0 y0 x1 y1
            box values [microns $x0] [microns $y0] [microns $x1] [microns $y1]
            paint $layer
        }
    }
}

# NETLIST

proc readout_cell::read_netlist {path} {
    variable devices
    if {![file readable $path]} {
        error "readout_cell: netlist $path not found, build it with make first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^(X\S+)\s+(.*)$} $line - name rest]} continue
        set nodes {}
        set model ""
        set parameters {}
        foreach token [regexp -all -inline {\S+} $rest] {
            if {$model eq ""} {
                if {[string match sky130_fd_pr__* $token]} {
                    set model [string range $token 14 end]
                } else {
                    lappend nodes [string tolower $token]
                }
            } elseif {[regexp {^(\w+)=(.*)$} $token - key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        if {$model eq ""} continue
        dict set devices $name [dict create nodes $nodes model $model \
            w [dict get $parameters w] l [dict get $parameters l]]
    }
    return $devices
}

proc readout_cell::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "readout_cell: device $name missing from the netlist"
    }
    return [dict get $devices $name]
}

# RING AND RAILS

proc readout_cell::ring {width height} {
    variable fixed
    set ring [kaklet::guard_ring 0 0 $width $height -width 0.84]
    dict for {side rect} [dict get $ring sides] {
        lappend fixed [list m1 vdd {*}$rect]
    }
    return $ring
}

# tapped supply rail
proc readout_cell::rail {net y width} {
    if {$net eq "vdd"} {
        set x0 0.215
        set tap nsd
        set contact nsc
        set inset 0.58
        set metalleft 0.26
    } else {
        set x0 1.0
        set tap psd
        set contact psc
        set inset 0.12
        set metalleft 0.8
    }
    set x1 [expr {$width - $x0}]
    add $tap $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    add $contact [expr {$x0 + $inset}] [expr {$y - 0.085}] [expr {$x1 - $inset}] [expr {$y + 0.085}]
    add li $x0 [expr {$y - 0.165}] $x1 [expr {$y + 0.165}]
    add mcon [expr {$x0 + $inset}] [expr {$y - 0.085}] [expr {$x1 - $inset}] [expr {$y + 0.085}]
    metal m1 $net $metalleft [expr {$y - 0.16}] [expr {$width - $metalleft}] [expr {$y + 0.16}]
}

# FLOORPLAN

proc readout_cell::expand {entries} {
    set fingers {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "pair"} {
            lassign $entry - first second
            lappend fingers {*}[kaklet::abba_pair $first [device $first] $second [device $second]]
        } else {
            lassign $entry name count
            lappend fingers {*}[kaklet::fold $name [device $name] {*}$count]
        }
    }
    return $fingers
}

proc readout_cell::report_side {label plan} {
    puts [format "readout_cell: %-3s %5.2f .. %5.2f um, %d islands, widest %.2f um, %d contact levels" \
        $label [dict get $plan left] [dict get $plan right] [dict get $plan islands] \
        [dict get $plan width] [dict get $plan levels]]
}

proc readout_cell::place {floorplan width height} {
    variable grid
    variable origin
    set tracks [list -pitch $grid -origin $origin]

    # widest row
    set xstart [at_row 4]
    set needed 0.0
    foreach pair $floorplan {
        foreach {kind entries} $pair {
            set plan [kaklet::plan_stack $kind [expand $entries] $xstart {*}$tracks]
            set needed [expr {max($needed, [dict get $plan right])}]
        }
    }
    set width [snap [expr {max($width, $needed + 1.18)}]]

    # Islands are spread out to 5 um short of the right edge. A row that
    # needs more runs on under the metal 2 column tracks.
    set limit [expr {$width - 5.0}]
    set plans {}
    set index 0
    foreach pair $floorplan {
        lassign $pair lowerkind lowerentries upperkind upperentries
        set lower [kaklet::plan_stack $lowerkind [expand $lowerentries] $xstart {*}$tracks -limit $limit]
        set upper [kaklet::plan_stack $upperkind [expand $upperentries] $xstart {*}$tracks -limit $limit]
        incr index
        report_side "${lowerkind}$index" $lower
        report_side "${upperkind}$index" $upper
        lappend plans [list $lower $upper]
    }

    # row heights
    # The ring's tap reaches 0.035 um further in than a rail's tap, so the
    # first row keeps its diffusion 0.51 um from the ring's centre line.
    set rail [at_row 0]
    set clearance 0.51
    set rows {}
    foreach pair $plans {
        lassign $pair lower upper
        set level [grid_ceil [expr {$rail + $clearance + [dict get $lower width] + [dict get $lower head]}]]
        set clearance 0.475
        set loweredge [snap [expr {$level - [dict get $lower head]}]]
        set lowertop [snap [expr {$level + 0.69 * ([dict get $lower levels] - 1)}]]
        set uppertop [snap [expr {$lowertop + 0.69}]]
        set upperlevel [snap [expr {$uppertop + 0.69 * ([dict get $upper levels] - 1)}]]
        set upperedge [snap [expr {$upperlevel + [dict get $upper head]}]]
        set top [snap [expr {$upperedge + [dict get $upper width] + 0.475}]]
        lappend rows [dict create lower $lower upper $upper bottom $rail top $top \
            loweredge $loweredge upperedge $upperedge boundary [snap [expr {$lowertop + 0.345}]]]
        set rail $top
    }
    set topnet [expr {[dict get [lindex $plans end 1] kind] eq "n" ? "vss" : "vdd"}]
    if {$topnet eq "vss"} {
        set needed [expr {$rail + 0.205 + 0.13 + 0.84}]
    } else {
        set needed [expr {$rail + 0.42}]
    }
    set height [snap [expr {max($height, $needed)}]]
    return [dict create rows $rows width $width height $height topnet $topnet toprail $rail]
}

proc readout_cell::draw_rows {layout} {
    variable rails
    set rails {}
    set width [dict get $layout width]
    set height [dict get $layout height]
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
        if {!$first || $lowernet ne "vdd"} {
            rail $lowernet $bottom $width
            lappend rails [list $lowernet $bottom]
        }
        set first 0
        set boundary [dict get $row boundary]
        if {$lowernet eq "vdd"} {
            add nwell 0 [expr {max(0.0, $bottom - 0.6)}] $width $boundary
        } else {
            add nwell 0 $boundary $width [expr {min($height, $top + 0.6)}]
        }

        # devices
        lappend pins {*}[kaklet::draw_stack $lower [dict get $row loweredge] 1 $bottom $lowernet]
        lappend pins {*}[kaklet::draw_stack $upper [dict get $row upperedge] -1 $top $uppernet]
    }

    set toprail [dict get $layout toprail]
    if {[dict get $layout topnet] eq "vss" || $toprail < $height - 0.42 - 1e-6} {
        rail [dict get $layout topnet] $toprail $width
        lappend rails [list [dict get $layout topnet] $toprail]
    }
    return $pins
}

# ROUTER

# Every routed node is a 0.32 um square of metal on the 0.23 um grid, so two
# squares either overlap or stand at least 0.14 um apart. A node is free for a
# net when no metal of another net lies within 0.14 um of its square, and zone
# holds that net, or # where no net may go.

proc readout_cell::router_reset {width height} {
    variable columns
    variable rows
    variable zone
    variable owner
    variable guard
    variable terminals
    variable routed
    variable reserved
    set columns [expr {int(floor(($width - 0.84) / 0.23 + 1e-6)) + 1}]
    set rows [expr {int(floor(($height - 0.84) / 0.23 + 1e-6)) + 1}]
    array unset zone
    array unset owner
    array unset guard
    array set zone {}
    array set owner {}
    array set guard {}
    set terminals {}
    set routed {}
    set reserved {}
}

proc readout_cell::claim_zone {key net} {
    variable zone
    if {![info exists zone($key)]} {
        set zone($key) $net
    } elseif {$zone($key) ne $net} {
        set zone($key) #
    }
}

proc readout_cell::free_for {key net} {
    variable zone
    return [expr {![info exists zone($key)] || $zone($key) eq $net}]
}

proc readout_cell::claim_node {key net} {
    variable owner
    set owner($key) $net
    lassign [split $key ,] plane i j
    for {set di -1} {$di <= 1} {incr di} {
        for {set dj -1} {$dj <= 1} {incr dj} {
            claim_zone $plane,[expr {$i + $di}],[expr {$j + $dj}] $net
        }
    }
}

proc readout_cell::node_key {plane x y} {
    return $plane,[row_of $x],[row_of $y]
}

# A square joins drawn metal only where they share at least 0.14 um of edge.
# A node nearer than 0.14 um without joining is closed to every net.
proc readout_cell::mark_fixed {layer net x0 y0 x1 y1} {
    variable columns
    variable rows
    variable owner
    variable zone
    set plane [expr {$layer eq "m1" ? 0 : 1}]
    set reach 0.30
    set i0 [expr {max(0, [row_of [expr {$x0 - $reach}]] - 1)}]
    set i1 [expr {min($columns - 1, [row_of [expr {$x1 + $reach}]] + 1)}]
    set j0 [expr {max(0, [row_of [expr {$y0 - $reach}]] - 1)}]
    set j1 [expr {min($rows - 1, [row_of [expr {$y1 + $reach}]] + 1)}]
    set nodes {}
    for {set i $i0} {$i <= $i1} {incr i} {
        set x [at_row $i]
        set dx [expr {max($x0 - $x - 0.16, $x - 0.16 - $x1)}]
        for {set j $j0} {$j <= $j1} {incr j} {
            set y [at_row $j]
            set dy [expr {max($y0 - $y - 0.16, $y - 0.16 - $y1)}]
            set key $plane,$i,$j
            if {($dx <= 1e-6 && $dy <= -0.14 + 1e-6) || ($dx <= -0.14 + 1e-6 && $dy <= 1e-6)} {
                if {[info exists owner($key)] && $owner($key) ne $net} {
                    set zone($key) #
                    continue
                }
                claim_zone $key $net
                set owner($key) $net
                lappend nodes $key
            } elseif {max($dx, $dy) < 0.14 - 1e-6} {
                set zone($key) #
            }
        }
    }
    return $nodes
}

proc readout_cell::check_fixed {} {
    variable fixed
    set count [llength $fixed]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $fixed $a] layer net ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $fixed $b] other othernet bx0 by0 bx1 by1
            if {$other ne $layer || $othernet eq $net} continue
            if {[kaklet::separation [list $ax0 $ay0 $ax1 $ay1] [list $bx0 $by0 $bx1 $by1]] < 0.14 - 1e-6} {
                error "readout_cell: $layer of $net and $othernet closer than 0.14 um near [format %.2f,%.2f $ax0 $ay0]"
            }
        }
    }
}

proc readout_cell::add_terminal {net kind nodes} {
    variable terminals
    dict lappend terminals $net [list $kind $nodes]
}

# one access node per pin
proc readout_cell::reserve_pins {pins} {
    variable owner
    variable guard
    variable reserved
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
            error "readout_cell: no access node for a pin of $net at [lindex [dict get $pin nodes] 0]"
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
        lappend reserved [list $net $best]
        add_terminal $net li [list $best]
    }
}

proc readout_cell::rebuild {} {
    variable zone
    variable owner
    variable fixed
    variable reserved
    variable routed
    array unset zone
    array unset owner
    array set zone {}
    array set owner {}
    foreach shape $fixed {
        mark_fixed {*}$shape
    }
    foreach item $reserved {
        claim_node [lindex $item 1] [lindex $item 0]
    }
    dict for {net items} $routed {
        foreach item $items {
            foreach key [lindex $item 1] {
                claim_node $key $net
            }
        }
    }
}

proc readout_cell::step_cost {plane di dj} {
    if {$plane == 0} {
        return [expr {$di != 0 ? 2 : 4}]
    }
    return [expr {$dj != 0 ? 2 : 4}]
}

proc readout_cell::heuristic {key boxes} {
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
proc readout_cell::search {net sources targets boxes limit} {
    variable columns
    variable rows
    variable guard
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
proc readout_cell::fill_corners {net path} {
    variable owner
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

proc readout_cell::route_net {net limit} {
    variable terminals
    variable routed
    set pending [dict get $terminals $net]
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
        dict lappend routed $net [list path $path]
        foreach key [fill_corners $net $path] {
            claim_node $key $net
            lappend nodes $key
            dict lappend routed $net [list path [list $key]]
        }
    }
    foreach key $contacts {
        dict lappend routed $net [list contact $key]
    }
    return [list $failures $pending]
}

proc readout_cell::route_all {order} {
    set failed {}
    foreach net $order {
        lassign [route_net $net 40000] failures pending
        if {!$failures} continue
        set where {}
        foreach terminal $pending {
            lassign [split [lindex $terminal 1 0] ,] plane i j
            lappend where [format %.2f,%.2f [at_row $i] [at_row $j]]
        }
        lappend failed [list $net $where]
    }
    return $failed
}

# failed nets go first
proc readout_cell::route_passes {nets passes} {
    variable routed
    set order $nets
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set routed {}
        rebuild
        set failed [route_all $order]
        puts "readout_cell: routing pass $pass, [llength $failed] nets unrouted"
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

proc readout_cell::paint_routes {} {
    variable routed
    dict for {net items} $routed {
        foreach item $items {
            lassign $item kind value
            if {$kind eq "contact"} {
                lassign [split $value ,] - i j
                set x [at_row $i]
                set y [at_row $j]
                add mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
                add m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                continue
            }
            set previous ""
            foreach key $value {
                lassign [split $key ,] plane i j
                set x [at_row $i]
                set y [at_row $j]
                add [lindex {m1 m2} $plane] [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                if {$previous ne ""} {
                    lassign [split $previous ,] lastplane
                    if {$lastplane != $plane} {
                        add via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                    }
                }
                set previous $key
            }
        }
    }
}

# COLUMN AND ROW TRACKS

proc readout_cell::column_tracks {height rails} {
    variable columns
    set spec {vss 2 vdd 2 hitor 1 data_b 1 reset 1 vbias_dead 1 vref_dead 1}
    set column [expr {$columns - 3}]
    set tracks {}
    foreach {net span} $spec {
        set x0 [expr {[at_row [expr {$column - $span + 1}]] - 0.16}]
        set x1 [expr {[at_row $column] + 0.16}]
        metal m2 $net $x0 0 $x1 $height
        dict set tracks $net [list $x0 $x1]
        # vias to own rails
        foreach rail $rails {
            lassign $rail railnet y
            if {$railnet ne $net} continue
            add via1 [expr {$x0 + 0.03}] [expr {$y - 0.13}] [expr {$x1 - 0.03}] [expr {$y + 0.13}]
        }
        set column [expr {$column - $span - 2}]
    }
    return $tracks
}

# via2 landing
proc readout_cell::landing {net x y direction} {
    set far [expr {$y + $direction * 0.23}]
    metal m2 $net [expr {$x - 0.16}] [expr {min($y, $far) - 0.16}] [expr {$x + 0.16}] [expr {max($y, $far) + 0.16}]
    set middle [expr {$y + $direction * 0.115}]
    add via2 [expr {$x - 0.14}] [expr {$middle - 0.14}] [expr {$x + 0.14}] [expr {$middle + 0.14}]
    return $middle
}

proc readout_cell::row_track {y width} {
    add m3 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}

# TIMING CAPACITOR

# The bottom plate reaches over the vss track and drops onto it through via2.
# The top plate leaves on metal 4 for a via stack at least 1.34 um from capm.
proc readout_cell::capacitor {name right top vsstrack rampnode} {
    set record [device $name]
    set w [dict get $record w]
    set l [dict get $record l]
    lassign $vsstrack tx0 tx1
    set x1 $right
    set x0 [expr {$x1 - $w}]
    set y1 $top
    set y0 [expr {$y1 - $l}]

    # plates
    add m3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {max($x1 + 0.2, $tx1)}] [expr {$y1 + 0.2}]
    add mimcap $x0 $y0 $x1 $y1
    add mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    add m4 [expr {$x0 + 0.195}] [expr {$y0 + 0.195}] [expr {$x1 - 0.195}] [expr {$y1 - 0.195}]
    set center [expr {($tx0 + $tx1) / 2.0}]
    for {set y [expr {$y0 + 0.3}]} {$y + 0.14 < $y1 - 0.3} {set y [expr {$y + 0.6}]} {
        add via2 [expr {$center - 0.14}] [expr {$y - 0.14}] [expr {$center + 0.14}] [expr {$y + 0.14}]
    }

    # top plate connection
    lassign $rampnode rx ry direction
    set middle [landing ramp $rx $ry $direction]
    add m3 [expr {$rx - 0.3}] [expr {$middle - 0.3}] [expr {$rx + 0.3}] [expr {$middle + 0.3}]
    add via3 [expr {$rx - 0.16}] [expr {$middle - 0.16}] [expr {$rx + 0.16}] [expr {$middle + 0.16}]
    add m4 [expr {$rx - 0.3}] [expr {$middle - 0.3}] [expr {$x0 + 1.0}] [expr {$middle + 0.3}]
    if {$middle < $y0 + 0.5 || $middle > $y1 - 0.5} {
        set ym [expr {min(max($middle, $y0 + 0.5), $y1 - 0.5)}]
        add m4 [expr {$x0 + 0.195}] [expr {min($middle, $ym) - 0.3}] [expr {$x0 + 1.0}] [expr {max($middle, $ym) + 0.3}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# CELL

proc readout_cell::find_pins {pins owner} {
    set nodes {}
    foreach pin $pins {
        if {[dict get $pin owner] eq $owner} {
            lappend nodes [lindex [dict get $pin nodes] 0]
        }
    }
    if {[llength $nodes] == 0} {
        error "readout_cell: no gate contact found for $owner"
    }
    return $nodes
}

proc readout_cell::port_label {net layer rect index} {
    lassign $rect x0 y0 x1 y1
    box values [microns $x0] [microns $y0] [microns $x1] [microns $y1]
    label $net c $layer
    port make $index
    if {$net eq "vdd"} {
        port use power
    } elseif {$net eq "vss"} {
        port use ground
    }
}

# A plain label names an internal net for probing in the extracted netlist
# without making it a port.
proc readout_cell::probe_label {net} {
    variable routed
    if {[dict exists $routed $net]} {
        foreach item [dict get $routed $net] {
            lassign $item kind value
            if {$kind ne "path"} continue
            lassign [split [lindex $value 0] ,] plane i j
            set x [at_row $i]
            set y [at_row $j]
            box values [microns [expr {$x - 0.16}]] [microns [expr {$y - 0.16}]] \
                [microns [expr {$x + 0.16}]] [microns [expr {$y + 0.16}]]
            label $net c [lindex {m1 m2} $plane]
            return
        }
    }
    error "readout_cell: no routed metal of $net to label"
}

proc readout_cell::generate {netlist} {
    variable shapes
    variable fixed
    variable rails
    variable terminals
    set shapes {}
    set fixed {}
    read_netlist $netlist

    # FLOORPLAN
    # An entry {NAME N} folds that device into N fingers. The folds keep the
    # p rows of the first two pairs low enough for the 20 um outline.
    set floorplan {
        {p {XMr1 XMr2 XMh1 XMh2 XMh5 XMh6 XMb1 XMb2 XMb5 XMb6 XMb7 {XMa1 2} {XMa2 2}}
         n {XMr4 XMr3 XMor1 XMh3 XMh4 XMh8 XMh7 XMb3 XMb4 XMb10 XMb9 XMb8 XMa3 XMa4}}
        {n {XMrea XMcn XMhd XMrn XMln XMdn1 XMdn2 XMs6 XMs5 XMs4 XMc9 XMc11}
         p {XMcp {XMinh 4} {XMdp1 2} XMdp2 XMlp XMrp XMs1 XMs2 XMs3 XMc8 XMc10}}
        {p {XMo1 XMo3 XMo5 XMo6 XMc7 XMc3 XMc4 XMt1 XMt2}
         n {XMo2 XMo4 XMo7 XMo8 XMc5 XMc6 {pair XMc1 XMc2} XMt3 XMt4}}
    }
    set layout [place $floorplan 25.0 20.0]
    set width [dict get $layout width]
    set height [dict get $layout height]
    puts "readout_cell: outline $width x $height um"

    router_reset $width $height
    ring $width $height
    set pins [draw_rows $layout]
    lappend rails [list vdd 0.42] [list vdd [expr {$height - 0.42}]]
    set tracks [column_tracks $height $rails]

    # ROW SELECT
    lassign [lindex [find_pins $pins XMr3] 0] selectx selecty
    lassign [lindex [find_pins $pins XMr2] 0] inversex inversey
    set down [expr {$selecty < $inversey ? -1 : 1}]
    set selecttrack [landing row_sel $selectx $selecty $down]
    set inversetrack [landing row_sel_b $inversex $inversey [expr {-$down}]]
    row_track $selecttrack $width
    row_track $inversetrack $width

    # TIMING NODE
    lassign [dict get $tracks vss] vssx0
    set capright [expr {$vssx0 - 0.1}]
    set capleft [expr {$capright - [dict get [device XCcap] w]}]
    # rightmost ramp gate contact
    set limit [expr {$capleft - 1.64}]
    set rampnode {}
    foreach node [find_pins $pins XMc1] {
        if {$rampnode eq "" || [lindex $node 0] > [lindex $rampnode 0]} {
            set rampnode $node
        }
    }
    if {[lindex $rampnode 0] > $limit} {
        lset rampnode 0 [grid_floor $limit]
    }
    lassign [capacitor XCcap $capright [expr {$height - 0.7}] [dict get $tracks vss] \
        [list {*}$rampnode 1]] - capbottom
    foreach y [list $selecttrack $inversetrack] {
        if {$y + 0.2 > $capbottom - 1.34} {
            error "readout_cell: the row select track at y = $y is within 1.34 um of the MiM"
        }
    }

    # SPAD PAD
    set strip {}
    foreach pin $pins {
        if {[dict get $pin net] eq "spad" && [llength [dict get $pin nodes]] > [llength $strip]} {
            set strip [dict get $pin nodes]
        }
    }
    set padx [lindex $strip 0 0]
    set pady [lindex $strip [expr {[llength $strip] / 2}] 1]
    set padrect [list [expr {$padx - 0.16}] [expr {$pady - 0.62}] [expr {$padx + 0.16}] [expr {$pady + 0.62}]]
    metal m2 spad {*}$padrect

    # ROUTING
    check_fixed
    # drawn metal as terminals
    set fixednets {}
    foreach shape $fixed {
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

    # routing order
    set order {}
    dict for {net list} $terminals {
        if {[llength $list] < 2} continue
        set i0 1e9; set i1 -1e9; set j0 1e9; set j1 -1e9
        foreach terminal $list {
            foreach key [lindex $terminal 1] {
                lassign [split $key ,] - i j
                set i0 [expr {min($i0, $i)}]; set i1 [expr {max($i1, $i)}]
                set j0 [expr {min($j0, $j)}]; set j1 [expr {max($j1, $j)}]
            }
        }
        if {$net in {vdd vss}} {
            set span -2
        } elseif {$net in {ramp tail cmp_d cmpo}} {
            set span -1
        } else {
            set span [expr {($i1 - $i0) + ($j1 - $j0)}]
        }
        lappend order [list $net $span]
    }
    set nets {}
    foreach item [lsort -integer -index 1 $order] {
        lappend nets [lindex $item 0]
    }
    set failed [route_passes $nets 12]
    if {[llength $failed]} {
        puts "readout_cell: unrouted: [join $failed {, }]"
    }
    paint_routes
    paint_all

    # PROBE LABELS
    foreach net {hit set_b busy ramp} {
        probe_label $net
    }

    # PORTS
    set index 0
    foreach net {spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss} {
        incr index
        if {$net eq "spad"} {
            port_label $net m2 $padrect $index
        } elseif {$net in {row_sel row_sel_b}} {
            set y [expr {$net eq "row_sel" ? $selecttrack : $inversetrack}]
            port_label $net m3 [list 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]] $index
        } else {
            lassign [dict get $tracks $net] x0 x1
            port_label $net m2 [list $x0 0 $x1 0.6] $index
        }
    }
    return $failed
}

# MAIN

set readout_cell::failed [readout_cell::generate \
    [file join [file dirname [file dirname [file normalize [info script]]]] build netlist readout_cell.spice]]
if {[llength $readout_cell::failed]} {
    error "readout_cell: [llength $readout_cell::failed] nets left unrouted"
}
