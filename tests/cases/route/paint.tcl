source [file join [file dirname [file dirname [file normalize [info script]]]] magic.tcl]

# layers under a 10 nm square at (x, y)
proc layers_at {x y} {
    kaklet::set_box [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] [expr {$y + 0.005}]
    select clear
    select area
    set result [lsort [lindex [what -list] 0]]
    select clear
    return $result
}

proc run {} {
    global env
    package require kaklet
    drc off
    set results {}

    # One path over metal 1 and 2 from a pin contact, painted from the store.
    load routed
    kaklet::router_reset 3.6 1.76 0.42
    set kaklet::router::routed {n {{path {0,1,1 0,2,1 1,2,1 1,2,2}} {contact 0,1,1}}}
    kaklet::paint_routes
    kaklet::paint_store
    foreach {name i j} {contact 1 1 turn 2 1 upper 2 2} {
        dict set results $name [layers_at [kaklet::grid_at $i] [kaklet::grid_at $j]]
    }
    save routed

    # A layer outside the paint order stops the store before it paints.
    load unordered
    kaklet::router_reset 3.6 1.76 0.42
    kaklet::shape m1 0.5 0.5 1 1
    kaklet::shape nolayer 1 1 2 2
    dict set results unordered [list [catch kaklet::paint_store message] $message [layers_at 0.75 0.75]]

    write_results $env(OUT) $results
}

main paint.tcl
