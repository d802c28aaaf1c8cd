package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests hitor]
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
