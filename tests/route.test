package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set paint [file join $root tests cases route paint.tcl]
set work [file join $root build tests route]
set magic [list magic -dnull -noconsole \
    -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
lappend auto_path [file join $root layout kaklet]
package require kaklet

file delete -force $work
file mkdir $work

# HELPERS

# A 3.6 x 1.76 um outline holds 13 x 5 nodes on the 0.23 um pitch from 0.42 um.
proc fresh {} {
    kaklet::router_reset 3.6 1.76 0.42
}

proc node {i j} {
    list [kaklet::grid_at $i] [kaklet::grid_at $j]
}

proc pin {net args} {
    set nodes {}
    foreach {i j} $args {
        lappend nodes [node $i $j]
    }
    dict create net $net nodes $nodes owner test
}

proc to {key} {
    lassign [split $key ,] - i j
    list [list $i $j $i $j]
}

proc wall {net column rows} {
    foreach plane {0 1} {
        foreach row $rows {
            kaklet::claim_zone $plane,$column,$row $net
        }
    }
}

# Nets a and b each join the left and the right end of the grid and must pass
# one gap, open on metal 1 only, in a wall of net w down the middle.
proc corridor {} {
    fresh
    lassign [node 6 0] x
    kaklet::fixed_metal m1 w [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.58
    kaklet::fixed_metal m1 w [expr {$x - 0.16}] 1.18 [expr {$x + 0.16}] 1.76
    kaklet::fixed_metal m2 w [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 1.76
    kaklet::route_setup [list [pin a 1 0] [pin a 11 0] [pin b 1 4] [pin b 11 4]]
}

proc failed_nets {failed} {
    lmap item $failed {lindex $item 0}
}

# GRID

test route-1.1 {the default pitch keeps via1 pads one metal space apart two tracks away} -body {
    fresh
    list [kaklet::grid_pitch] [kaklet::grid_origin] [kaklet::grid_half] $kaklet::router::columns $kaklet::router::rows
} -result {0.23 0.42 0.16 13 5}

test route-1.2 {a pitch 5 nm too short for the metal space two tracks away fails} -body {
    kaklet::router_reset 3.6 1.76 0.42 -pitch 0.225
} -returnCodes error -result {routing pitch 0.225 must be below the node size 0.32 and at least half of 0.46}

test route-1.3 {a pitch as long as a node fails, 5 nm shorter is accepted} -body {
    list [catch {kaklet::router_reset 3.6 1.76 0.42 -pitch 0.32}] \
        [catch {kaklet::router_reset 3.6 1.76 0.42 -pitch 0.315}] [kaklet::grid_pitch]
} -result {1 0 0.315}

test route-1.4 {grid positions follow the origin held by the router} -body {
    kaklet::router_reset 3.6 1.76 0.5
    list [kaklet::grid_at 2] [kaklet::grid_of 0.97] [kaklet::grid_ceil 1.0] [kaklet::grid_floor 1.0] \
        [kaklet::grid_ceil 0.96] [kaklet::grid_floor 0.96]
} -result {0.96 2 1.19 0.96 0.96 0.96}

test route-1.5 {the grid cannot be used before a reset} -body {
    set child [interp create]
    try {
        $child eval [list lappend auto_path [file join $root layout kaklet]]
        $child eval {package require kaklet; kaklet::grid_at 1}
    } finally {
        interp delete $child
    }
} -returnCodes error -result {the router has no grid, call router_reset first}

test route-1.6 {an outline too small for one track fails} -body {
    kaklet::router_reset 0.5 0.5 0.42
} -returnCodes error -result {outline 0.5 x 0.5 holds no routing track}

# SEARCH

test route-2.1 {search on an empty grid finds the straight path, target first} -body {
    fresh
    kaklet::search n {0,1,1} {0,5,1} [to 0,5,1] 40000
} -result {0,5,1 0,4,1 0,3,1 0,2,1 0,1,1}

test route-2.2 {a blocked zone on both planes forces a detour around its end} -body {
    fresh
    wall # 3 {0 1 2 3}
    kaklet::search n {0,1,1} {0,5,1} [to 0,5,1] 40000
} -result {0,5,1 0,5,2 0,5,3 0,5,4 0,4,4 0,3,4 0,2,4 0,2,3 0,2,2 0,2,1 0,1,1}

test route-2.3 {a wall across the grid leaves no path} -body {
    fresh
    wall # 3 {0 1 2 3 4}
    kaklet::search n {0,1,1} {0,5,1} [to 0,5,1] 40000
} -result {}

test route-2.4 {a zone held by the net itself does not block it, another net's does} -body {
    fresh
    wall n 3 {0 1 2 3 4}
    list [llength [kaklet::search n {0,1,1} {0,5,1} [to 0,5,1] 40000]] \
        [llength [kaklet::search m {0,1,1} {0,5,1} [to 0,5,1] 40000]]
} -result {5 0}

test route-2.5 {the search stops one expansion short of the straight path} -body {
    fresh
    list [llength [kaklet::search n {0,1,1} {0,5,1} [to 0,5,1] 3]] \
        [llength [kaklet::search n {0,1,1} {0,5,1} [to 0,5,1] 4]]
} -result {0 5}

test route-2.6 {the heuristic takes the nearest target box, in either order} -body {
    list [kaklet::heuristic 0,0,0 {{5 5 6 6} {1 0 1 0}}] [kaklet::heuristic 0,0,0 {{1 0 1 0} {5 5 6 6}}]
} -result {2 2}

test route-2.7 {metal 1 runs cheaper across and metal 2 up and down} -body {
    list [kaklet::step_cost 0 1 0] [kaklet::step_cost 0 0 1] [kaklet::step_cost 1 1 0] [kaklet::step_cost 1 0 1]
} -result {2 4 4 2}

# FIXED METAL

test route-3.1 {a bar joins nodes sharing a metal width of edge and closes those that only overlap it less} -body {
    fresh
    set nodes [kaklet::mark_fixed m1 a 0.72 0.26 1.04 0.58]
    list $nodes [kaklet::free_for 0,1,1 a] [kaklet::free_for 0,3,1 b] [kaklet::free_for 0,2,1 b] \
        [kaklet::free_for 0,4,0 b] [kaklet::free_for 1,3,1 b]
} -result {{0,1,0 0,2,0 0,2,1 0,3,0} 0 0 0 1 1}

test route-3.2 {a node 5 nm closer than the metal space to other-net metal is closed} -body {
    fresh
    kaklet::mark_fixed m1 a 0.72 0.26 1.045 0.58
    kaklet::free_for 0,4,0 b
} -result 0

test route-3.3 {a node already owned by another net is closed, not joined} -body {
    fresh
    kaklet::claim_node 0,2,0 b
    list [kaklet::mark_fixed m1 a 0.72 0.26 1.04 0.58] [kaklet::free_for 0,2,0 a] [kaklet::free_for 0,2,0 b]
} -result {{0,1,0 0,2,1 0,3,0} 0 0}

test route-3.4 {fixed metal of two nets exactly one space apart passes the check} -body {
    fresh
    kaklet::fixed_metal m1 a 0 0 0.32 0.32
    kaklet::fixed_metal m1 b 0.46 0 0.78 0.32
    kaklet::fixed_metal m1 a -0.08 0 0 0.32
    kaklet::check_fixed
} -result {}

test route-3.5 {fixed metal of two nets 5 nm closer than the space fails, in either order} -body {
    set messages {}
    foreach order {{a b} {b a}} {
        fresh
        foreach net $order {
            if {$net eq "a"} {
                kaklet::fixed_metal m1 a 0 0 0.32 0.32
            } else {
                kaklet::fixed_metal m1 b 0.455 0 0.78 0.32
            }
        }
        catch kaklet::check_fixed message
        lappend messages $message
    }
    set messages
} -result {{m1 of a and b closer than 0.14 um near 0.00,0.00} {m1 of b and a closer than 0.14 um near 0.46,0.00}}

test route-3.6 {fixed metal off the routing layers fails} -body {
    fresh
    kaklet::fixed_metal m3 a 0 0 1 1
} -returnCodes error -result {fixed metal of a is on m3, not on a routing layer (m1, m2)}

# CORNERS

test route-4.1 {fill_corners fills a side node where two squares meet only at a corner} -body {
    fresh
    kaklet::claim_node 0,1,1 n
    kaklet::claim_node 0,2,2 n
    kaklet::fill_corners n {0,2,2}
} -result {0,1,2}

test route-4.2 {fill_corners takes the other side node when the first is blocked} -body {
    fresh
    kaklet::claim_node 0,1,1 n
    kaklet::claim_node 0,2,2 n
    kaklet::claim_zone 0,1,2 #
    kaklet::fill_corners n {0,2,2}
} -result {0,2,1}

test route-4.3 {fill_corners adds nothing where the squares already share a side node} -body {
    fresh
    foreach key {0,1,1 0,1,2 0,2,2} {
        kaklet::claim_node $key n
    }
    kaklet::fill_corners n {0,2,2}
} -result {}

# PINS

test route-5.1 {reserve_pins fails when a pin has no free access node} -body {
    fresh
    kaklet::claim_zone 0,3,2 #
    kaklet::reserve_pins [list [pin a 3 2]]
} -returnCodes error -result {no access node for a pin of a at 1.11 0.88}

test route-5.2 {reserve_pins takes the access node farthest from other nets, in either order} -body {
    set chosen {}
    foreach candidates {{3 2 8 2} {8 2 3 2}} {
        fresh
        kaklet::reserve_pins [list [pin b 1 2] [pin a {*}$candidates]]
        lappend chosen $kaklet::router::reserved
    }
    set chosen
} -result {{{b 0,1,2} {a 0,8,2}} {{b 0,1,2} {a 0,8,2}}}

test route-5.3 {reserve_pins fails when the only access node is next to another net's} -body {
    fresh
    kaklet::reserve_pins [list [pin b 1 2] [pin a 2 2]]
} -returnCodes error -result {no access node for a pin of a at 0.88 0.88}

test route-5.4 {route_setup leaves out a net with one pin and no metal} -body {
    fresh
    kaklet::route_setup [list [pin a 1 2] [pin b 5 2] [pin b 9 2]]
    list $kaklet::router::reserved [dict keys $kaklet::router::terminals]
} -result {{{b 0,5,2} {b 0,9,2}} b}

# ORDER AND PASSES

test route-6.1 {route_order puts the groups first and the rest by span, whichever net came first} -body {
    set orders {}
    foreach first {wide narrow} {
        fresh
        foreach net [list $first [expr {$first eq "wide" ? "narrow" : "wide"}]] {
            if {$net eq "wide"} {
                kaklet::add_terminal wide li {0,0,0}
                kaklet::add_terminal wide li {0,9,4}
            } else {
                kaklet::add_terminal narrow li {0,1,1}
                kaklet::add_terminal narrow li {0,2,1}
            }
        }
        kaklet::add_terminal lone li {0,5,3}
        kaklet::add_terminal vdd li {0,0,4}
        kaklet::add_terminal vdd li {0,12,0}
        lappend orders [kaklet::route_order {{vdd}}]
    }
    set orders
} -result {{vdd narrow wide} {vdd narrow wide}}

test route-7.1 {in the corridor the net routed second fails} -body {
    corridor
    failed_nets [kaklet::route_passes {a b} 1]
} -output "kaklet: routing pass 1, 1 nets unrouted\n" -result b

test route-7.2 {route_passes routes the failed net first in the next pass} -body {
    corridor
    set failed [kaklet::route_passes {a b} 2]
    list [failed_nets $failed] [llength [lsearch -all -index 0 [kaklet::routed b] path]]
} -output "kaklet: routing pass 1, 1 nets unrouted\nkaklet: routing pass 2, 1 nets unrouted\n" -result {a 1}

# SHAPES

test route-8.1 {paint_routes keeps a via where a path changes plane and an mcon under a pin contact} -body {
    fresh
    set kaklet::router::routed {n {{path {0,1,1 0,2,1 1,2,1 1,2,2}} {contact 0,1,1}}}
    kaklet::paint_routes
    set kaklet::router::shapes
} -result {{m1 0.49 0.49 0.81 0.81} {m1 0.72 0.49 1.04 0.81} {m2 0.72 0.49 1.04 0.81} {via1 0.75 0.52 1.01 0.78} {m2 0.72 0.72 1.04 1.04} {viali 0.565 0.565 0.735 0.735} {m1 0.49 0.49 0.81 0.81}}

test route-8.2 {landing keeps two metal 2 squares as fixed metal and a via2 half a pitch from the node} -body {
    fresh
    list [kaklet::landing r 1.11 0.88 1] [kaklet::landing s 2.03 0.88 -1] $kaklet::router::fixed $kaklet::router::shapes
} -result {0.995 0.765 {{m2 r 0.95 0.72 1.27 1.27} {m2 s 1.87 0.49 2.19 1.04}} {{m2 0.95 0.72 1.27 1.27} {via2 0.97 0.855 1.25 1.135} {m2 1.87 0.49 2.19 1.04} {via2 1.89 0.625 2.17 0.905}}}

test route-8.3 {tapped_rail keeps a contacted tap row and a fixed metal 1 rail one node high} -body {
    fresh
    kaklet::tapped_rail vss ptap 0.42 1.0 2.6 -metal {0.8 2.8}
    list $kaklet::router::shapes $kaklet::router::fixed
} -result {{{psubdiff 1.0 0.215 2.6 0.625} {psc 1.12 0.335 2.48 0.505} {li 1.0 0.255 2.6 0.585} {viali 1.12 0.335 2.48 0.505} {m1 0.8 0.26 2.8 0.58}} {{m1 vss 0.8 0.26 2.8 0.58}}}

test route-8.4 {tapped_rail refuses a tap type other than ptap or ntap} -body {
    fresh
    kaklet::tapped_rail vss nokit 0.42 1.0 2.6
} -returnCodes error -result {rail tap type nokit is not ptap or ntap}

# PAINTING IN MAGIC

set painted {}
proc painted {} {
    global painted
    if {$painted eq ""} {
        set out [file join $::work paint.out]
        set here [pwd]
        cd $::work
        try {
            exec env OUT=$out {*}$::magic $::paint < /dev/null >& [file join $::work paint.log]
        } finally {
            cd $here
        }
        set channel [open $out]
        set painted [read $channel]
        close $channel
    }
    return $painted
}

test route-9.1 {the painted route has the mcon at the pin, via1 where it turns up and metal 2 above} -body {
    dict filter [painted] key contact turn upper
} -result {contact viali turn via1 upper metal2}

test route-9.2 {a layer outside the paint order stops paint_store before anything is painted} -body {
    dict get [painted] unordered
} -result {1 {no paint order for layer nolayer} {}}

cleanupTests
