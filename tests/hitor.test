package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests hitor]
lappend auto_path [file join $root layout kaklet]
package require kaklet
set netlist [file join $root build netlist hitor_keeper.spice]

source [file join $root study hitor hold.tcl]

file delete -force $work
file mkdir $work

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set hot {name ff_hot process ff vdd 1.4 temp 125}
set leaky {name sf_hot_low process sf vdd 1.0 temp 125}

proc values {sense_max sense_rise} {
    return [dict create bus_top 1.4 bus_at_fall 1.4 bus_min 1.39 bus_end 1.39 \
        sense_max $sense_max sense_rise $sense_rise]
}

# STUDY DECISION

test hold-held-under {sense just under vdd/2 with the keeper holds} -body {
    hold::judge $hot designed [values 0.699 -1]
} -result {}

test hold-held-over {sense just over vdd/2 with the keeper fails} -body {
    hold::judge $hot designed [values 0.701 0.5e-6]
} -result {{ff_hot: sense rises to 0.701 V with the keeper, at or over vdd/2}}

test hold-caught-inside {sense rising 9.99 us after reset without the keeper is caught} -body {
    hold::judge $hot removed [values 1.4 9.99e-6]
} -result {}

test hold-caught-late {sense rising 10.01 us after reset without the keeper is too late} -body {
    hold::judge $hot removed [values 1.4 10.01e-6]
} -result {{ff_hot: sense rises 10.010 us after reset without the keeper, later than 10 us}}

test hold-caught-never {sense that never rises without the keeper fails} -body {
    hold::judge $hot removed [values 0.2 -1]
} -result {{ff_hot: sense stays under vdd/2 for 10 us without the keeper}}

test hold-removed-unjudged {the removal is only judged where the plan asks it to be seen} -body {
    hold::judge $leaky removed [values 0.1 -1]
} -result {}

test hold-values-missing {a run that did not print sense_rise fails} -body {
    sizing::read_values "bus_top = 1\nbus_at_fall = 1\nbus_min = 1\nbus_end = 1\nsense_max = 0.1\n" $hold::names
} -returnCodes error -result {value sense_rise not printed}

test hold-values-garbled {a garbled sense value fails} -body {
    sizing::read_values "bus_top = 1\nbus_at_fall = 1\nbus_min = 1\nbus_end = 1\nsense_max = 0.l\nsense_rise = -1\n" $hold::names
} -returnCodes error -result {cannot read value of sense_max in line 'sense_max = 0.l'}

test hold-hit-missing {a hit run that did not print the sense delay fails} -body {
    sizing::read_values "bus_fall = 1.3e-09\n" $hold::hit_names
} -returnCodes error -result {value sense_delay not printed}

test hold-pulse {the reset pulse of the hold runs covers the precharge, in whole 10 ns} -body {
    lmap charge {3e-9 10e-9 47.02e-9 50e-9} { sizing::number [expr {[hold::pulse $charge] * 1e9}] }
} -result {10 10 50 50}

# NETLIST

test hold-remove {the keeper's gate moves to vdd and nothing else changes} -body {
    set cell [hold::subckt $netlist hitor_keeper]
    set removed [hold::remove_keeper $cell]
    set before [split $cell \n]
    set after [split $removed \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [lrange $old 0 4] [lrange $new 0 4]
        }
    }
    set changed
} -result {{XMkeeper hitor sense vdd vdd} {XMkeeper hitor vdd vdd vdd}}

test hold-remove-none {a cell without the keeper card fails} -body {
    hold::remove_keeper ".subckt hitor_keeper hitor reset sense vdd vss\nXMsense_p sense hitor vdd vdd p\n.ends"
} -returnCodes error -result {expected one keeper card XMkeeper with its gate on sense, found 0}

test hold-subckt-missing {a netlist without the cell fails} -body {
    hold::subckt [write_file [file join $work other.spice] ".subckt other a b\n.ends\n"] hitor_keeper
} -returnCodes error -match glob -result {subcircuit hitor_keeper not found in *other.spice}

test hold-netlist-missing {a missing netlist fails} -body {
    hold::subckt [file join $work nothing.spice] hitor_keeper
} -returnCodes error -match glob -result {netlist * not found, build it with make first}

# WEAK-KEEPER FAULT

proc netlist_cards {sheet folder} {
    exec xschem -n -s -q -x --rcfile [file join [file dirname $sheet] xschemrc] --tcl "set top_is_subckt 1" \
        -o $folder -N hitor_keeper.spice $sheet 2>@1
    return [split [hold::subckt [file join $folder hitor_keeper.spice] hitor_keeper] \n]
}

test hold-fault-patch {the weak-keeper patch ties only the keeper's gate to vdd in list and sheet} -body {
    set copy [file join $work fault]
    file mkdir $copy
    file copy [file join $root xschem] $copy
    exec patch -s -d $copy -p1 -i [file join $root tests faults weak_keeper.patch]
    set before [netlist_cards [file join $root xschem hitor_keeper.sch] [file join $work plain]]
    set after [netlist_cards [file join $copy xschem hitor_keeper.sch] [file join $work patched]]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new && ![string match {\*\*} $old]} {
            lappend changed [lrange $old 0 4] [lrange $new 0 4]
        }
    }
    set list [open [file join $copy xschem draw hitor_keeper.devices]]
    set keeper [lsearch -inline -regexp [split [read $list] \n] {^Mkeeper\s}]
    close $list
    list $changed [lrange $keeper 0 3]
} -result {{{XMkeeper hitor sense vdd vdd} {XMkeeper hitor vdd vdd vdd}} {Mkeeper pfet_01v8_lvt D=hitor G=vdd}}

# LAYOUT
# The built cell is extracted and checked in full DRC, alone and on top of
# the built readout cell, then compared with its netlist in netgen.

source [file join $root tests cases netlist lvs.tcl]
set magic [list magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

proc magic_run {script folder {tree {}}} {
    global env magic root
    if {$tree eq ""} {
        set tree $root
    }
    file delete -force $folder
    file mkdir $folder
    set env(OUT) $folder
    if {[catch {exec {*}$magic [file join $tree tests cases hitor $script] < /dev/null >& [file join $folder magic.log]} message]} {
        error "magic failed: [lindex [split [string trim [exec cat [file join $folder magic.log]]] \n] end]"
    }
    set channel [open [file join $folder results.tcl]]
    set results [read $channel]
    close $channel
    return $results
}

# DRC markers inside a box {x0 y0 x1 y1}, as {rule count} pairs
proc markers {results cell box} {
    lassign $box bx0 by0 bx1 by1
    set found {}
    foreach {rule boxes} [dict get $results $cell drc why] {
        set count 0
        foreach marker $boxes {
            lassign $marker x0 y0 x1 y1
            if {$x1 > $bx0 && $x0 < $bx1 && $y1 > $by0 && $y0 < $by1} {
                incr count
            }
        }
        if {$count} {
            lappend found $rule $count
        }
    }
    return $found
}

set alone_failed [catch {magic_run check.tcl [file join $work alone]} alone]
set abutted_failed [catch {magic_run abut.tcl [file join $work abutted]} abutted]

proc alone {} {
    if {$::alone_failed} {
        error $::alone
    }
    return $::alone
}

proc abutted {} {
    if {$::abutted_failed} {
        error $::abutted
    }
    return $::abutted
}

test hold-layout-drc {the drawn cell has no full DRC error} -body {
    set results [alone]
    list [dict get $results hitor_keeper drc style] [dict get $results hitor_keeper drc total]
} -result {drc(full) 0}

test hold-layout-lvs {the drawn cell matches its netlist} -body {
    lindex [lvs [dict get [alone] hitor_keeper spice] $netlist hitor_keeper [file join $work alone]] 1
} -result {Circuits match uniquely.}

test hold-layout-lvs-live {the drawn cell fails against a netlist with a wider keeper} -body {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set count [regsub -line {^(XMkeeper .*) W=0\.42 } $text {\1 W=0.84 } text]
    set changed [write_file [file join $work wider.spice] $text]
    list $count [lindex [lvs [dict get [alone] hitor_keeper spice] $changed hitor_keeper [file join $work alone]] 1]
} -match glob -result {1 {*Property errors were found*}}

# The readout cell's own full DRC markers lie outside this band, which runs
# from 1 um below the shared edge to above the keeper.
test hold-layout-abutted {the cell on top of a readout cell adds no DRC error at the shared edge or in itself} -body {
    set edges [kaklet::read_edges [file join $root layout readout_cell.edges]]
    set height [lindex [dict get $edges outline] 1]
    markers [abutted] keeper_on_column [list -2 [expr {$height - 1.0}] 27 [expr {$height + 12.0}]]
} -result {}

test hold-layout-tracks {the column tracks stand where the readout cell's do} -body {
    set cell [kaklet::read_edges [file join $root layout readout_cell.edges]]
    set keeper [kaklet::read_edges [file join $root layout hitor_keeper.edges]]
    list [expr {[dict get $cell vertical] eq [dict get $keeper vertical]}] \
        [lindex [dict get $cell outline] 0] [lindex [dict get $keeper outline] 0]
} -result {1 25.0 25.0}

test hold-layout-missing {a tree without the built cell fails the check} -body {
    set tree [file join $work empty]
    file delete -force $tree
    file mkdir [file join $tree tests cases hitor] [file join $tree layout]
    file copy [file join $root layout kaklet] [file join $tree layout]
    file copy -force [file join $root tests cases magic.tcl] [file join $tree tests cases]
    file copy -force [file join $root tests cases hitor check.tcl] [file join $tree tests cases hitor]
    magic_run check.tcl [file join $work empty_out] $tree
} -returnCodes error -match glob -result {magic failed: hitor_keeper_check: cannot read */empty/build/mag/hitor_keeper.mag}

test hold-markers {a marker is counted only inside the box, on its edge excluded} -body {
    set results {cell {drc {why {{rule a} {{0 0 1 1} {5 5 6 6}} {rule b} {{2 0 3 1}}}}}}
    list [markers $results cell {0.5 0.5 2.5 5.5}] [markers $results cell {1 1 2 2}]
} -result {{{rule a} 1 {rule b} 1} {}}

# LISTED MISS
# The precharge stack that keeps its off current within a quarter of the
# pull-downs' leakage at ff, 125 C is too slow for the 10 ns reset pulse at
# the cold corners. It runs with `make misses`.

test hold-precharge-pulse {the precharge charges the bus within the 10 ns reset pulse at every corner} -constraints miss -body {
    namespace eval ::sizes {}
    source [file join $root sizing sizes.tcl]
    expr {$::sizes::precharge_charge_ns <= 10}
} -result 1

cleanupTests
