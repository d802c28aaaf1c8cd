package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set draw [file join $root tests cases stack draw.tcl]
set work [file join $root build tests stack]
lappend auto_path [file join $root layout kaklet]
package require kaklet

# HELPERS
proc device {w l {model nfet_01v8_lvt} {nodes {d g s b}}} {
    dict create nodes $nodes model $model w $w l $l
}

proc finger {name gate drain source {w 1.0} {l 0.15} {model nfet_01v8_lvt}} {
    dict create name $name gate $gate nets [list $drain $source] w $w l $l model $model
}

proc microns {values} {
    lmap value $values {format %g [expr {round($value * 1000) / 1000.0}]}
}

proc on_track {value {pitch 0.23} {origin 0.42}} {
    set track [kaklet::track_at [kaklet::track_of $value $pitch $origin] $pitch $origin]
    expr {abs($track - $value) < 1e-6}
}

proc widths {fingers} {
    list [llength $fingers] {*}[lsort -unique [microns [lmap finger $fingers {dict get $finger w}]]]
}

proc sides {fingers} {
    lmap finger $fingers {
        list [dict get $finger name] [dict get $finger left] [dict get $finger right] [dict get $finger split]
    }
}

proc column_x {plan} {
    microns [lmap column [dict get $plan columns] {dict get $column x}]
}

proc gate_x {plan} {
    microns [lmap finger [dict get $plan gates] {dict get $finger x}]
}

# plan_stack on the readout cell tracks, 0.23 um apart from 0.42 um
proc plan {kind fingers xstart args} {
    kaklet::plan_stack $kind $fingers $xstart -pitch 0.23 -origin 0.42 {*}$args
}

proc heads {plan} {
    lmap finger [dict get $plan gates] {
        list {*}[microns [list [dict get $finger node]]] [dict get $finger level]
    }
}

# Three short gates from x = 1.34, which is on the track grid.
set chain [list [finger a ga vss x] [finger b gb x y] [finger c gc y z]]
set islands [list [finger a ga vss x] [finger b gb y z] [finger c gc q r]]

# TRACKS
test stack-track-at {track_at counts pitches from the origin on either side} -body {
    microns [list [kaklet::track_at 3 0.23 0.42] [kaklet::track_at -2 0.23 0.42] [kaklet::track_at 0 0.23 0.42]]
} -result {1.11 -0.04 0.42}

test stack-track-at-grid {track_at returns a value on the 0.005 grid} -body {
    expr {[kaklet::track_at 3 0.23 0.42] == 1.11}
} -result 1

test stack-track-of-nearest {track_of picks the nearer track on either side of the midpoint} -body {
    list [kaklet::track_of 0.53 0.23 0.42] [kaklet::track_of 0.54 0.23 0.42] \
        [kaklet::track_of 0.30 0.23 0.42] [kaklet::track_of 0.31 0.23 0.42]
} -result {0 1 -1 0}

test stack-track-round-trip {track_of inverts track_at} -body {
    set bad {}
    for {set index -3} {$index <= 12} {incr index} {
        if {[kaklet::track_of [kaklet::track_at $index 0.23 0.42] 0.23 0.42] != $index} {
            lappend bad $index
        }
    }
    set bad
} -result {}

test stack-track-of-garbled {a non-numeric value fails} -body {
    kaklet::track_of 0.5um 0.23 0.42
} -returnCodes error -match glob -result *

# SEPARATION
test stack-separation-x {boxes side by side are apart by their gap in either order} -body {
    microns [list [kaklet::separation {0 0 1 1} {1.5 0.2 2 0.8}] [kaklet::separation {1.5 0.2 2 0.8} {0 0 1 1}]]
} -result {0.5 0.5}

test stack-separation-y {boxes one above the other are apart by their gap in either order} -body {
    microns [list [kaklet::separation {0 0 1 1} {0.2 1.3 0.8 2}] [kaklet::separation {0.2 1.3 0.8 2} {0 0 1 1}]]
} -result {0.3 0.3}

test stack-separation-diagonal {diagonal boxes are apart by the larger gap in either order} -body {
    microns [list [kaklet::separation {0 0 1 1} {1.3 1.4 2 2}] [kaklet::separation {1.3 1.4 2 2} {0 0 1 1}]]
} -result {0.4 0.4}

test stack-separation-overlap {overlapping boxes give minus the smaller overlap in either order} -body {
    microns [list [kaklet::separation {0 0 1 1} {0.8 0.9 2 2}] [kaklet::separation {0.8 0.9 2 2} {0 0 1 1}]]
} -result {-0.1 -0.1}

test stack-separation-touching {abutting boxes are 0 apart} -body {
    microns [list [kaklet::separation {0 0 1 1} {1 0 2 1}]]
} -result 0

test stack-separation-garbled {a box of three numbers fails} -body {
    kaklet::separation {0 0 1} {1 1 2 2}
} -returnCodes error -match glob -result *

# FOLDING
test stack-fold-fits {a device of 2 um stays one finger} -body {
    widths [kaklet::fold m [device 2.0 0.15]]
} -result {1 2}

test stack-fold-past {a device 0.01 um past 2 um folds in two} -body {
    widths [kaklet::fold m [device 2.01 0.15]]
} -result {2 1.005}

test stack-fold-default {5 um does not split in three on the grid, so it folds in four} -body {
    widths [kaklet::fold m [device 5.0 0.15]]
} -result {4 1.25}

test stack-fold-integer {a width written as an integer folds as the same width written with a point} -body {
    list [widths [kaklet::fold m [device 5 0.15]]] [widths [kaklet::fold m [device 3 1]]]
} -result {{4 1.25} {2 1.5}}

test stack-fold-count {a given count is kept} -body {
    widths [kaklet::fold m [device 3.0 0.15] 3]
} -result {3 1}

test stack-fold-fields {every finger keeps the name, gate, drain and source, length and model} -body {
    set finger [lindex [kaklet::fold m [device 1.0 0.35 pfet_01v8_lvt {dn gn sn bn}]] 0]
    lmap key {name gate nets l model} {dict get $finger $key}
} -result {m gn {dn sn} 0.35 pfet_01v8_lvt}

test stack-fold-count-off-grid {a given count that does not split the width on the grid fails} -body {
    kaklet::fold m [device 1.005 0.15] 2
} -returnCodes error -match glob -result *

test stack-fold-default-off-grid {a width that splits only into sub-minimum fingers fails} -body {
    kaklet::fold m [device 2.005 0.15]
} -returnCodes error -match glob -result *

test stack-fold-no-width {a device without a width fails} -body {
    kaklet::fold m [dict create nodes {d g s b} model nfet_01v8_lvt l 0.15]
} -returnCodes error -match glob -result *

test stack-fold-garbled {a device with a non-numeric width fails} -body {
    kaklet::fold m [device 1u 0.15]
} -returnCodes error -match glob -result *

test stack-dummy-finger {a dummy takes the template size and has every terminal on its net} -body {
    set dummy [kaklet::dummy_finger d [lindex [kaklet::fold m [device 1.5 0.5]] 0]]
    lmap key {name gate nets w l model} {dict get $dummy $key}
} -result {dummy d {d d} 1.5 0.5 nfet_01v8_lvt}

# MATCHED PAIR
set pair [kaklet::abba_pair a [device 2.0 0.5 nfet_01v8_lvt {da ga sa b}] \
    b [device 2.0 0.5 nfet_01v8_lvt {db gb sa b}]]

test stack-abba-order {the pair is dummy A B B A dummy} -body {
    lmap finger $pair {dict get $finger name}
} -result {dummy a b b a dummy}

test stack-abba-halves {every finger is half of the device width} -body {
    widths $pair
} -result {6 1}

test stack-abba-nets {each device keeps its nets and the dummies sit on A's drain} -body {
    lmap finger $pair {list [dict get $finger gate] [dict get $finger nets]}
} -result {{da {da da}} {ga {da sa}} {gb {db sa}} {gb {db sa}} {ga {da sa}} {da {da da}}}

foreach {key first second} {w 2.0 2.5 l 0.5 1.0 model nfet_01v8_lvt nfet_03v3_nvt} {
    foreach {left right} [list $first $second $second $first] {
        set a [device 2.0 0.5]
        set b [device 2.0 0.5]
        dict set a $key $left
        dict set b $key $right
        test stack-abba-differ-$key-$left {devices that differ in one size or model fail} -body {
            kaklet::abba_pair a $a b $b
        } -returnCodes error -result "abba_pair a and b differ in $key"
    }
}

test stack-abba-same-size {equal widths written differently are one size} -body {
    widths [kaklet::abba_pair a [device 2 0.5] b [device 2.0 0.5]]
} -result {6 1}

test stack-abba-off-grid {a device width whose half is off the grid fails} -body {
    kaklet::abba_pair a [device 1.005 0.5] b [device 1.005 0.5]
} -returnCodes error -match glob -result *

# ORIENTATION
test stack-orient-shared {a finger whose left net is its neighbour's right net shares its diffusion} -body {
    sides [kaklet::stack_orient [list [finger a ga vss x] [finger b gb x y]]]
} -result {{a vss x 0} {b x y 0}}

test stack-orient-flip {a finger is turned to share the net its neighbour leaves} -body {
    sides [kaklet::stack_orient [list [finger a ga vss x] [finger b gb y x]]]
} -result {{a vss x 0} {b x y 0}}

test stack-orient-first {the first finger is turned to face its shared net to the next} -body {
    sides [kaklet::stack_orient [list [finger a ga x vss] [finger b gb x y]]]
} -result {{a vss x 0} {b x y 0}}

test stack-orient-split {fingers without a common net are split} -body {
    sides [kaklet::stack_orient [list [finger a ga vss x] [finger b gb y z]]]
} -result {{a vss x 0} {b y z 1}}

test stack-orient-split-flip {a split finger is turned to face its shared net to the next} -body {
    sides [kaklet::stack_orient [list [finger a ga vss x] [finger b gb y z] [finger c gc q y]]]
} -result {{a vss x 0} {b z y 1} {c y q 0}}

test stack-orient-single {a single finger is neither turned nor split} -body {
    sides [kaklet::stack_orient [list [finger a ga x y]]]
} -result {{a x y 0}}

test stack-orient-garbled {a finger without nets fails} -body {
    kaklet::stack_orient [list [dict create name a w 1.0 l 0.15]]
} -returnCodes error -match glob -result *

# COLUMNS AND PLAN
test stack-plan-shared {fingers sharing diffusion form one island with a column between gates} -body {
    set plan [plan n $chain 1.34]
    list [dict get $plan islands] [column_x $plan] [gate_x $plan]
} -result {1 {1.34 1.8 2.26 2.72} {1.57 2.03 2.49}}

test stack-plan-islands {split fingers are islands 0.69 um apart} -body {
    set plan [plan n $islands 1.34]
    list [dict get $plan islands] [column_x $plan]
} -result {3 {1.34 1.8 2.49 2.95 3.64 4.1}}

test stack-plan-model {a change of model starts an island even on a shared net} -body {
    set plan [plan n [list [finger a ga vss x 1.0 0.5] \
        [finger b gb x y 1.0 0.5 nfet_03v3_nvt]] 1.34]
    list [dict get $plan islands] [column_x $plan]
} -result {2 {1.34 2.26 2.95 3.87}}

test stack-plan-pitch {gates and columns stay on the track grid for every length} -body {
    set bad {}
    foreach length {0.15 0.25 0.35 0.5 1.0} {
        set fingers [list [finger a ga vss x 1.0 $length] [finger b gb x y 1.0 $length] \
            [finger c gc q r 1.0 $length]]
        set plan [plan n $fingers 1.34]
        foreach x [column_x $plan] {
            if {![on_track $x]} {
                lappend bad "column $x for L=$length"
            }
        }
        foreach x [gate_x $plan] {
            if {![on_track $x] && ![on_track [expr {$x + 0.115}]]} {
                lappend bad "gate $x for L=$length"
            }
        }
    }
    set bad
} -result {}

test stack-plan-gate-step {a gate takes the fewest pitches that hold its length and 0.29 um} -body {
    lmap length {0.15 0.16 0.35 0.40 0.41 0.5} {
        set plan [plan n [list [finger a ga vss x 1.0 $length] [finger b gb x y 1.0 $length]] 1.34]
        microns [expr {[lindex [gate_x $plan] 1] - [lindex [gate_x $plan] 0]}]
    }
} -result {0.46 0.46 0.69 0.69 0.92 0.92}

test stack-plan-extent {the plan reaches 0.145 um past its outer columns} -body {
    set plan [plan n $islands 1.34]
    microns [list [dict get $plan left] [dict get $plan right]]
} -result {1.195 4.245}

test stack-plan-head {the contact head sits 0.275 um from n diffusion and 0.32 um from p diffusion} -body {
    set p [list [finger a ga vdd x 1.0 0.35 pfet_01v8_lvt]]
    list [dict get [plan n $chain 1.34] head] [dict get [plan p $p 1.34] head]
} -result {0.275 0.32}

test stack-plan-step {contact levels are three tracks apart} -body {
    dict get [plan n $chain 1.34] step
} -result 0.69

test stack-plan-widest {the plan width is the widest finger in either order} -body {
    set narrow [finger a ga vss x 0.6]
    set wide [finger b gb x y 1.0]
    list [dict get [plan n [list $narrow $wide] 1.34] width] \
        [dict get [plan n [list $wide $narrow] 1.34] width]
} -result {1.0 1.0}

# SPREAD GATES
# Contacts of every column beside each gate, as gate edge to contact edge.
proc contact_space {plan} {
    set columns [dict get $plan columns]
    set gates [dict get $plan gates]
    set least 9.0
    foreach column $columns {
        foreach side {left right} sign {-1 1} {
            set index [dict get $column $side]
            if {$index < 0} continue
            set gate [lindex $gates $index]
            set space [expr {$sign * ([dict get $gate x] - [dict get $column x]) - [dict get $gate l] / 2.0 - 0.085}]
            set least [expr {min($least, $space)}]
        }
    }
    microns [list $least]
}

# gate edge to gate edge over each column shared by two gates
proc gate_gaps {plan} {
    set gates [dict get $plan gates]
    set gaps {}
    foreach column [dict get $plan columns] {
        set a [dict get $column left]
        set b [dict get $column right]
        if {$a < 0 || $b < 0} continue
        set a [lindex $gates $a]
        set b [lindex $gates $b]
        lappend gaps [expr {[dict get $b x] - [dict get $b l] / 2.0 - [dict get $a x] - [dict get $a l] / 2.0}]
    }
    microns $gaps
}

test stack-spread-wide-first {a narrower gate after a wider one moves 0.015 um away} -body {
    set plan [plan n [list [finger a ga vss x 1.0] [finger b gb x y 0.6]] 1.34]
    list [gate_x $plan] [gate_gaps $plan] [contact_space $plan]
} -result {{1.57 2.045} 0.325 0.055}

test stack-spread-narrow-first {a wider gate after a narrower one moves 0.015 um away} -body {
    set plan [plan n [list [finger a ga vss x 0.6] [finger b gb x y 1.0]] 1.34]
    list [gate_x $plan] [gate_gaps $plan] [contact_space $plan]
} -result {{1.57 2.045} 0.325 0.055}

test stack-spread-equal {gates of equal width stay on their tracks} -body {
    set plan [plan n [list [finger a ga vss x 0.6] [finger b gb x y 0.6]] 1.34]
    list [gate_x $plan] [gate_gaps $plan]
} -result {{1.57 2.03} 0.31}

test stack-spread-between {a narrow gate between two wide ones stays, and they move out} -body {
    set plan [plan n [list [finger a ga vss x 1.0] [finger b gb x y 0.6] [finger c gc y z 1.0]] 1.34]
    list [gate_x $plan] [gate_gaps $plan] [contact_space $plan]
} -result {{1.555 2.03 2.505} {0.325 0.325} 0.055}

test stack-spread-long {gates 0.35 um long already leave room and stay} -body {
    set plan [plan p [list [finger a ga vdd x 1.0 0.35 pfet_01v8_lvt] [finger b gb x y 0.6 0.35 pfet_01v8_lvt]] 1.34]
    list [gate_x $plan] [gate_gaps $plan]
} -result {{1.685 2.375} 0.34}

test stack-spread-chain {four unequal gates in a row leave the contacts no room} -body {
    plan n [list [finger a ga vss x 1.0] [finger b gb x y 0.6] [finger c gc y z 1.0] [finger d gd z q 0.6]] 1.34
} -returnCodes error -result {a and b: fingers of unequal width on one column need 0.325 um between their gates, and the contacts beside them leave no room}

test stack-spread-short {unequal gates 0.17 um long, 0.29 um apart, leave no room} -body {
    plan n [list [finger a ga vss x 1.0 0.17] [finger b gb x y 0.6 0.17]] 1.34
} -returnCodes error -result {a and b: fingers of unequal width on one column need 0.325 um between their gates, and the contacts beside them leave no room}

test stack-spread-head {a gate moved right keeps its contact on its own track} -body {
    set plan [plan n [list [finger a ga vss x 1.0] [finger b gb x y 0.6]] 1.34]
    heads $plan
} -result {{1.57 0} {2.03 1}}

test stack-spread-head-left {a gate moved left keeps its contact on its own track} -body {
    set plan [plan n [list [finger a ga vss x 1.0] [finger b gb x y 0.6] [finger c gc y z 1.0]] 1.34]
    heads $plan
} -result {{1.57 0} {2.03 1} {2.49 0}}

test stack-plan-options {pitch and origin are kept and the gate contacts go on their tracks} -body {
    set plan [kaklet::plan_stack n $chain 1.2 -pitch 0.2 -origin 0.1]
    set bad {}
    foreach finger [dict get $plan gates] {
        if {![on_track [dict get $finger node] 0.2 0.1]} {
            lappend bad [dict get $finger name]
        }
    }
    list [dict get $plan pitch] [dict get $plan origin] $bad
} -result {0.2 0.1 {}}

test stack-plan-kind {an unknown kind fails} -body {
    plan q $chain 1.34
} -returnCodes error -result {stack kind q is not n or p}

test stack-plan-option {an unknown option fails} -body {
    plan n $chain 1.34 -spacing 0.23
} -returnCodes error -result {unknown option -spacing, expected one of -pitch -origin -limit}

test stack-plan-odd-option {an option without a value fails} -body {
    kaklet::plan_stack n $chain 1.34 -limit
} -returnCodes error -result {odd option list: -limit}

test stack-plan-no-model {a finger without a model fails} -body {
    plan n [list [dict create name a gate g nets {a b} w 1.0 l 0.15]] 1.34
} -returnCodes error -match glob -result *

# SPREADING
# Two islands end at 3.095 and three at 4.245 without a limit.
test stack-limit-none {without a limit the islands keep their least spacing} -body {
    column_x [plan n [lrange $islands 0 1] 1.34]
} -result {1.34 1.8 2.49 2.95}

test stack-limit-exact {a limit exactly two pitches past the row spreads its gap by two pitches} -body {
    set plan [plan n [lrange $islands 0 1] 1.34 -limit 3.555]
    list [column_x $plan] [microns [dict get $plan right]]
} -result {{1.34 1.8 2.95 3.41} 3.555}

test stack-limit-short {a limit 0.005 um short of two pitches spreads the gap by one} -body {
    set plan [plan n [lrange $islands 0 1] 1.34 -limit 3.55]
    list [column_x $plan] [microns [dict get $plan right]]
} -result {{1.34 1.8 2.72 3.18} 3.325}

test stack-limit-even {the spacing added is the same for every gap} -body {
    column_x [plan n $islands 1.34 -limit 5.17]
} -result {1.34 1.8 2.95 3.41 4.56 5.02}

test stack-limit-below {a limit short of the least spacing leaves the row as it is} -body {
    column_x [plan n $islands 1.34 -limit 3.0]
} -result {1.34 1.8 2.49 2.95 3.64 4.1}

test stack-limit-one-island {a single island is not moved by a limit} -body {
    column_x [plan n $chain 1.34 -limit 10.0]
} -result {1.34 1.8 2.26 2.72}

# GATE CONTACTS
test stack-head-rects {a head is 0.27 by 0.33 um on its node and its neck runs from the diffusion to it} -body {
    lmap box [kaklet::head_rects {x 1.0 l 0.15 node 1.11} 1 0.275 0.69] {microns $box}
} -result {{0.975 0.8 1.245 1.13} {0.925 0 1.075 0.965}}

test stack-heads-stagger {neighbouring short gates alternate between two levels} -body {
    set plan [plan n $chain 1.34]
    list [heads $plan] [dict get $plan levels]
} -result {{{1.57 0} {2.03 1} {2.49 0}} 2}

test stack-heads-top-last {the level count follows the highest level when it comes last} -body {
    set plan [plan n [lrange $chain 0 1] 1.34]
    list [heads $plan] [dict get $plan levels]
} -result {{{1.57 0} {2.03 1}} 2}

test stack-heads-one-level {gates 0.69 um apart keep their heads on one level} -body {
    set fingers [list [finger a ga vss x 1.0 0.35] [finger b gb x y 1.0 0.35] [finger c gc y z 1.0 0.35]]
    set plan [plan n $fingers 1.34]
    list [heads $plan] [dict get $plan levels]
} -result {{{1.57 0} {2.26 0} {2.95 0}} 1}

test stack-heads-no-room {a gate whose poly runs into its neighbour's has no room} -body {
    set plan [dict create head 0.275 step 0.69 gates [list {name a x 1.0 l 0.15} {name b x 1.1 l 0.15}]]
    kaklet::stack_heads $plan 0.23 0.42
} -returnCodes error -result {no room for the gate contact of b}

# Heads at 1.11, 1.57 and 2.26 on levels 0, 1 and 0 meet every spacing that
# stack_heads checks, but the first free place for b (1.8 on level 0) blocks c.
# A listed miss: the first-free search blocks a placement that exists. It
# runs with `make misses`.
test stack-heads-off-grid {short gates off the track grid find the placement that exists} -constraints miss -body {
    dict get [plan n $chain 1.0] levels
} -result 2

test stack-heads-garbled {a gate without a position fails} -body {
    kaklet::stack_heads [dict create head 0.275 step 0.69 gates [list {name a l 0.15}]] 0.23 0.42
} -returnCodes error -match glob -result *

# TRACKS FOR PADS
set tracks {pitch 0.23 origin 0.42}

test stack-tracks-fit {a pad that just fits between the ends is kept} -body {
    kaklet::stack_tracks $tracks 0.795 0.965
} -result 0.88

test stack-tracks-low {a pad 0.005 um past the lower end is dropped} -body {
    kaklet::stack_tracks $tracks 0.8 0.965
} -result {}

test stack-tracks-high {a pad 0.005 um past the upper end is dropped} -body {
    kaklet::stack_tracks $tracks 0.795 0.96
} -result {}

test stack-tracks-span {every track between the ends is listed upwards} -body {
    microns [kaklet::stack_tracks $tracks 0.795 1.425]
} -result {0.88 1.11 1.34}

test stack-tracks-reversed {ends in the wrong order give no track} -body {
    kaklet::stack_tracks $tracks 1.425 0.795
} -result {}

test stack-tracks-no-pitch {a plan without a pitch fails} -body {
    kaklet::stack_tracks {origin 0.42} 0.795 0.965
} -returnCodes error -match glob -result *

# DRAWING
test stack-draw-unknown-model {a plan with a model that has no layers fails} -body {
    set plan [plan n [list [finger a ga vss x 1.0 0.15 nokit]] 1.34]
    kaklet::draw_stack $plan 1.985 1 0.42 vss
} -cleanup {
    set kaklet::recording 0
    set kaklet::shapes {}
} -returnCodes error -match glob -result *

# Each row is drawn by draw_stack alone, then a tapped rail of its supply is
# added at rail (as the readout cell does) so that the full DRC is clean.
# Gate heads on level 0 fall on a track at 2.26 (n) and 0.88 (p). Column x
# has the wider finger on its left, column y on its right. The tap of
# row_tight ends 0.08 um below the n diffusion, so its DRC must report errors.
set n_row [list [finger ma ga vss x 1.0 0.15] [finger mb gb x y 0.6 0.15] \
    [finger mc gc y vss 0.8 0.15] [finger md gd z q 0.5 0.25]]
set p_row [list [finger pa gp u vdd 1.0 0.35 pfet_01v8_lvt] [finger pb gq vdd w 0.84 0.35 pfet_01v8_lvt]]
set rows [dict create \
    row_n [dict create kind n fingers $n_row xstart 1.34 pitch 0.23 origin 0.42 \
        edge 1.985 direction 1 rail 0.42 railnet vss] \
    row_p [dict create kind p fingers $p_row xstart 1.34 pitch 0.23 origin 0.42 \
        edge 1.2 direction -1 rail 2.95 railnet vdd] \
    row_tight [dict create kind n fingers $n_row xstart 1.34 pitch 0.23 origin 0.42 \
        edge 1.985 direction 1 rail 0.7 railnet vss]]

set expected [dict create \
    row_n [dict create \
        nets {ga gb gc gd q x y z} \
        layers {locali ndiff ndiffc nmoslvt poly polycont} \
        devices {{nfet_01v8_lvt 0.5 0.25 gd {q z}} {nfet_01v8_lvt 0.6 0.15 gb {x y}}
            {nfet_01v8_lvt 0.8 0.15 gc {vss y}} {nfet_01v8_lvt 1 0.15 ga {vss x}}}] \
    row_p [dict create \
        nets {gp gq u w} \
        layers {locali pdiff pdiffc pmoslvt poly polycont} \
        devices {{pfet_01v8_lvt 0.84 0.35 gq {vdd w}} {pfet_01v8_lvt 1 0.35 gp {u vdd}}}]]

# MAGIC RUN
set drawn {}
set failure {}

proc entry {cell} {
    global drawn failure work draw rows env
    if {$failure ne ""} {
        error $failure
    }
    if {$drawn eq ""} {
        try {
            file delete -force $work
            file mkdir $work
            set magic [list magic -dnull -noconsole \
                -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
            exec env CASES=$rows OUT=$work {*}$magic $draw < /dev/null > [file join $work draw.log] 2>@1
            set file [open [file join $work results.tcl]]
            set drawn [read $file]
            close $file
        } on error message {
            set failure "Magic run failed: $message"
            set log [file join $work draw.log]
            if {[file readable $log]} {
                set file [open $log]
                append failure \n [join [lrange [split [string trimright [read $file]] \n] end-4 end] \n]
                close $file
            }
            error $failure
        }
    }
    if {![dict exists $drawn $cell]} {
        error "draw.tcl gave no result for $cell"
    }
    set entry [dict get $drawn $cell]
    if {[dict get $entry code]} {
        error "$cell raised: [dict get $entry result]"
    }
    return $entry
}

proc drc_total {cell} {
    set entry [entry $cell]
    if {![dict exists $entry drc]} {
        error "no DRC result for $cell"
    }
    if {[dict get $entry drc style] ne "drc(full)"} {
        error "DRC style [dict get $entry drc style]"
    }
    return [dict get $entry drc total]
}

proc spice_devices {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set devices {}
    foreach line [split $text \n] {
        if {![string match {X*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words - drain gate source bulk model
        set parameters {}
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set parameters $key $value
        }
        regsub {^sky130_fd_pr__} $model {} model
        lappend devices [list $model {*}[microns [list [dict get $parameters w] [dict get $parameters l]]] \
            $gate [lsort [list $drain $source]]]
    }
    return [lsort $devices]
}

# TESTS
dict for {cell expect} $expected {
    test stack-draw-pins-$cell "$cell has one pin per gate and per column off the rail" -body {
        lsort [lmap pin [dict get [entry $cell] result] {dict get $pin net}]
    } -result [dict get $expect nets]

    test stack-draw-layers-$cell "$cell paints diffusion, gates, contacts, poly and li" -body {
        dict get [entry $cell] layers
    } -result [dict get $expect layers]

    test stack-draw-tracks-$cell "$cell has every pin node on the track grid" -body {
        set bad {}
        foreach pin [dict get [entry $cell] result] {
            if {![llength [dict get $pin nodes]]} {
                lappend bad "[dict get $pin net] has no node"
            }
            foreach node [dict get $pin nodes] {
                lassign $node x y
                if {![on_track $x] || ![on_track $y]} {
                    lappend bad "[dict get $pin net] $x $y"
                }
            }
        }
        set bad
    } -result {}

    test stack-draw-li-$cell "$cell has li under the whole 0.17 um pad of every pin node" -body {
        set bad {}
        foreach node [dict get [entry $cell] nodes] {
            lassign $node x y points
            foreach point $points {
                set covered 0
                foreach type $point {
                    if {$type in {locali polycont ndiffc pdiffc}} {
                        set covered 1
                    }
                }
                if {!$covered} {
                    lappend bad [list $x $y $point]
                }
            }
        }
        set bad
    } -result {}

    test stack-draw-heads-$cell "$cell puts every gate pin on its planned head" -body {
        set entry [entry $cell]
        set row [dict get $rows $cell]
        set plan [dict get $entry plan]
        set bad {}
        foreach finger [dict get $plan gates] {
            set y [expr {[dict get $row edge] + [dict get $row direction] * \
                ([dict get $plan head] + 0.69 * [dict get $finger level])}]
            set planned [microns [list [dict get $finger node] $y]]
            set found 0
            foreach pin [dict get $entry result] {
                if {[dict get $pin owner] eq [dict get $finger name] && [dict get $pin net] eq [dict get $finger gate]
                        && [microns [lindex [dict get $pin nodes] 0]] eq $planned} {
                    incr found
                }
            }
            if {$found != 1} {
                lappend bad [dict get $finger name]
            }
        }
        set bad
    } -result {}

    test stack-draw-drc-$cell "$cell has no full DRC error" -body {
        drc_total $cell
    } -result 0

    test stack-draw-kit-rules-$cell "$cell has no poly.7 error in the kit's KLayout deck" -body {
        entry $cell
        set code [catch {exec python3 [file join $root checks kit_rules.py] [file join $work $cell.gds] $cell poly.7} output]
        list $code [lindex [split [string trim $output] \n] end]
    } -result [list 0 "0 kit rule errors in $cell"]

    test stack-draw-extract-$cell "$cell extracts to the planned devices" -body {
        spice_devices [dict get [entry $cell] spice]
    } -result [lsort [dict get $expect devices]]
}

test stack-draw-drc-live {a rail tap drawn into the row breaks the diffusion to tap spacing} -body {
    set rules [dict keys [dict get [entry row_tight] drc why]]
    list [expr {[drc_total row_tight] > 0}] [llength [lsearch -all -glob $rules {*(diff/tap.3)}]]
} -result {1 1}

cleanupTests
