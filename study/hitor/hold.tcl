source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing keeper.tcl]

namespace eval hold {
    variable corners {ss_cold ff_hot ff_hot_low sf_hot_low}
    variable held {ff_hot ff_hot_low sf_hot_low}       ;# the designed cell keeps sense low
    variable caught {ff_hot ff_hot_low}                ;# sense rises without the keeper
    variable short 10e-9                               ;# reset pulse asked of the precharge
    variable idle 10e-6                                ;# time after reset falls
    variable start 1e-9                                ;# reset rises
    variable edge 100e-12
    variable wire 60e-15                               ;# metal 2 along 16 rows of 20 um, estimated
    variable names {bus_top bus_at_fall bus_min bus_end sense_max sense_rise}
    variable settle 50e-9                              ;# reset falling to the hit
    variable load 10e-15                               ;# on sense: one OR input and 20 um of wire, estimated
    variable hit_names {bus_fall sense_delay}
}

# NETLIST

proc hold::subckt {path name} {
    set lines [sizing::read_lines $path "netlist $path not found, build it with make first"]
    set text {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lrange $words 0 1] eq [list .subckt $name]} {
            set inside 1
        }
        if {$inside} {
            lappend text $line
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return [join $text \n]
        }
    }
    error "subcircuit $name not found in $path"
}

# The keeper's gate moves to vdd and nothing else changes.
proc hold::remove_keeper {text} {
    set count [regsub -line {^(XMkeeper\s+\S+\s+)sense(\s)} $text {\1vdd\2} text]
    if {$count != 1} {
        error "expected one keeper card XMkeeper with its gate on sense, found $count"
    }
    return $text
}

# DECKS
# The bus starts empty, reset is high for the pulse, and the bus is then
# left to the keeper for the idle time.

proc hold::deck {point library cell pulldown pulse} {
    variable start
    variable edge
    variable idle
    variable wire
    set vdd [dict get $point vdd]
    set fall [expr {$start + $pulse + $edge / 2}]
    set stop [expr {$fall + $idle}]
    set half [expr {$vdd / 2}]
    set lines [list [sizing::header "Hit-OR keeper hold" $point $library] $cell]
    lappend lines "vreset reset 0 pulse(0 {vdd} $start $edge $edge $pulse 1)"
    lappend lines "xkeeper hitor reset sense vdd vss hitor_keeper"
    lappend lines [sizing::instance [precharge::multiplied $pulldown $keeper::cells] xpulldown hitor vss vss vss]
    lappend lines "cwire hitor 0 $wire"
    lappend lines ".ic v(hitor)=0"
    # ngspice prints each measure with its time, so the values are printed
    # again under their own names. Sense still high when reset falls counts
    # as a rise at once.
    lappend lines ".control" \
        "tran 100p [expr {$stop + 10e-9}] 0 5n" \
        "meas tran top max v(hitor) from=0 to=$fall" \
        "meas tran at_fall find v(hitor) at=$fall" \
        "meas tran lowest min v(hitor) from=$fall to=$stop" \
        "meas tran last find v(hitor) at=$stop" \
        "meas tran highest max v(sense) from=$fall to=$stop" \
        "meas tran sense_start find v(sense) at=$fall" \
        "let bus_top = top" "let bus_at_fall = at_fall" "let bus_min = lowest" \
        "let bus_end = last" "let sense_max = highest" \
        "if sense_start >= $half" \
        "let sense_rise = 0" \
        "else" \
        "if highest >= $half" \
        "meas tran cross when v(sense)=$half rise=1 from=$fall" \
        "let sense_rise = cross - $fall" \
        "else" \
        "let sense_rise = -1" \
        "end" \
        "end"
    foreach name $hold::names {
        lappend lines "print $name"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# One pull-down turns on after the precharge while the other 15 stay off,
# and sense carries the estimated load of the OR.
proc hold::hit_deck {point library cell pulldown pulse} {
    variable start
    variable edge
    variable wire
    variable settle
    variable load
    set vdd [dict get $point vdd]
    set fall [expr {$start + $pulse + $edge / 2}]
    set hit [expr {$fall + $settle}]
    set half [expr {$vdd / 2}]
    set lines [list [sizing::header "Hit-OR keeper hit" $point $library] $cell]
    lappend lines "vreset reset 0 pulse(0 {vdd} $start $edge $edge $pulse 1)"
    lappend lines "vhit hit 0 pulse(0 {vdd} $hit $edge $edge 1 2)"
    lappend lines "xkeeper hitor reset sense vdd vss hitor_keeper"
    lappend lines [sizing::instance [precharge::multiplied $pulldown [expr {$keeper::cells - 1}]] xidle hitor vss vss vss]
    lappend lines [sizing::instance [precharge::multiplied $pulldown 1] xfiring hitor hit vss vss]
    lappend lines "cwire hitor 0 $wire" "cload sense 0 $load"
    lappend lines ".ic v(hitor)=0"
    lappend lines ".control" \
        "tran 10p [expr {$hit + 20e-9}] 0 0.5n" \
        "meas tran hit_edge when v(hit)=$half rise=1" \
        "meas tran low when v(hitor)=[expr {0.1 * $vdd}] fall=1 from=$hit" \
        "meas tran high when v(sense)=$half rise=1 from=$hit" \
        "let bus_fall = low - hit_edge" "let sense_delay = high - hit_edge" \
        "print bus_fall" "print sense_delay" ".endc"
    return [join $lines \n]
}

proc hold::threshold_deck {point library cell} {
    set lines [list [sizing::header "Hit-OR sense switching point" $point $library] $cell]
    lappend lines "vbus hitor 0 0" "vreset reset 0 0" "xkeeper hitor reset sense vdd vss hitor_keeper"
    lappend lines ".control" "dc vbus 0 [dict get $point vdd] 1m" \
        "meas dc crossing when v(sense)=[expr {[dict get $point vdd] / 2}] fall=1" "let switch = crossing" \
        "print switch" ".endc"
    return [join $lines \n]
}

# DECISION
# Returns the problems of one corner, none when the cell behaves as asked.

proc hold::judge {point variant values} {
    variable held
    variable caught
    variable idle
    set half [expr {[dict get $point vdd] / 2}]
    set name [dict get $point name]
    set rise [dict get $values sense_rise]
    set problems {}
    if {$variant eq "designed" && $name in $held && [dict get $values sense_max] >= $half} {
        lappend problems "$name: sense rises to [format %.3f [dict get $values sense_max]] V with the keeper, at or over vdd/2"
    }
    if {$variant eq "removed" && $name in $caught} {
        if {$rise < 0} {
            lappend problems "$name: sense stays under vdd/2 for [sizing::number [expr {$idle * 1e6}]] us without the keeper"
        } elseif {$rise > $idle} {
            lappend problems "$name: sense rises [format %.3f [expr {$rise * 1e6}]] us after reset without the keeper, later than [sizing::number [expr {$idle * 1e6}]] us"
        }
    }
    return $problems
}

# RUN

proc hold::pulse {charge} {
    return [expr {max($hold::short, ceil($charge / 10e-9) * 10e-9)}]
}

proc hold::run {options} {
    variable corners
    variable short
    set library [sizing::model_library]
    set points [sizing::pick [sizing::read_corners [dict get $options -corners]] $corners]
    set locked [sizing::read_corners [dict get $options -corners]]
    set cell [subckt [dict get $options -keeper] hitor_keeper]
    set removed [remove_keeper $cell]
    set pulldown [keeper::pulldown [dict get $options -netlist]]
    namespace eval ::sizes {}
    source [dict get $options -sizes]
    set long [pulse [expr {$::sizes::precharge_charge_ns * 1e-9}]]

    set decks {}
    foreach point $points {
        set name [dict get $point name]
        dict set decks ${name}_designed [deck $point $library $cell $pulldown $long]
        dict set decks ${name}_removed [deck $point $library $removed $pulldown $long]
        dict set decks ${name}_short [deck $point $library $cell $pulldown $short]
    }
    foreach point $locked {
        dict set decks [dict get $point name]_switch [threshold_deck $point $library $cell]
        dict set decks [dict get $point name]_hit [hit_deck $point $library $cell $pulldown $long]
    }
    set logs [sizing::run_decks [dict get $options -work] $decks [dict get $options -jobs]]

    set results {}
    set problems {}
    foreach point $points {
        set name [dict get $point name]
        foreach variant {designed removed short} {
            if {[catch {sizing::read_values [dict get $logs ${name}_$variant] $hold::names} values]} {
                error "$name, $variant: $values"
            }
            dict set results $name $variant $values
            if {$variant ne "short"} {
                lappend problems {*}[judge $point $variant $values]
            }
        }
    }
    set switching {}
    set hits {}
    foreach point $locked {
        set name [dict get $point name]
        if {[catch {sizing::read_values [dict get $logs ${name}_switch] switch} values]} {
            error "$name, switching point: $values"
        }
        dict set switching $name [dict get $values switch]
        if {[catch {sizing::read_values [dict get $logs ${name}_hit] $hold::hit_names} values]} {
            error "$name, hit: $values"
        }
        dict set hits $name $values
    }
    return [dict create points $points locked $locked long $long results $results \
        switching $switching hits $hits problems $problems]
}

# REPORT

proc hold::report {result} {
    dict with result {}
    set rows {}
    foreach point $points {
        set name [dict get $point name]
        foreach variant {designed removed} {
            set values [dict get $results $name $variant]
            set rise [dict get $values sense_rise]
            lappend rows [list $name $variant \
                [format %.3f [dict get $values bus_at_fall]] [format %.3f [dict get $values bus_min]] \
                [format %.3f [dict get $values bus_end]] [format %.3f [dict get $values sense_max]] \
                [expr {$rise < 0 ? "none" : [format %.3f [expr {$rise * 1e6}]]}]]
        }
    }
    set text "Reset pulse [sizing::number [expr {$long * 1e9}]] ns, then [sizing::number [expr {$hold::idle * 1e6}]] us\n\n"
    append text [sizing::table {corner keeper "bus at fall (V)" "lowest bus (V)" "bus at end (V)" \
        "highest sense (V)" "sense rise (us)"} $rows]
    set rows {}
    foreach point $points {
        set name [dict get $point name]
        set values [dict get $results $name short]
        lappend rows [list $name [format %.3f [dict get $values bus_at_fall]] [format %.3f [dict get $values bus_end]] \
            [format %.3f [dict get $values sense_max]]]
    }
    append text "\n\nReset pulse [sizing::number [expr {$hold::short * 1e9}]] ns, then [sizing::number [expr {$hold::idle * 1e6}]] us\n\n"
    append text [sizing::table {corner "bus at fall (V)" "bus at end (V)" "highest sense (V)"} $rows]
    set rows {}
    foreach point $locked {
        set name [dict get $point name]
        set switch [dict get $switching $name]
        lappend rows [list $name [dict get $point vdd] [format %.3f $switch] [format %.2f [expr {$switch / [dict get $point vdd]}]]]
    }
    append text "\n\nSense switching point\n\n"
    append text [sizing::table {corner vdd "switch (V)" "over vdd"} $rows]
    set rows {}
    foreach point $locked {
        set name [dict get $point name]
        lappend rows [list $name [format %.3f [expr {[dict get $hits $name bus_fall] * 1e9}]] \
            [format %.3f [expr {[dict get $hits $name sense_delay] * 1e9}]]]
    }
    append text "\n\nOne hit, [sizing::number [expr {$hold::load * 1e15}]] fF on sense\n\n"
    append text [sizing::table {corner "hit to bus at 0.1 vdd (ns)" "hit to sense at vdd/2 (ns)"} $rows]
    return $text
}

proc hold::main {argv} {
    set root $sizing::root
    set options [sizing::options [dict create \
        -corners [file join $root signoff readout_column.limits.toml] \
        -netlist [file join $root build netlist readout_cell.spice] \
        -keeper [file join $root build netlist hitor_keeper.spice] \
        -sizes [file join $root sizing sizes.tcl] \
        -work [file join $root build study hitor] \
        -jobs 2] $argv]
    set result [run $options]
    puts [report $result]
    if {[llength [dict get $result problems]]} {
        error [join [dict get $result problems] \n]
    }
    puts "\nhold: the keeper holds at [join $hold::held {, }] and its removal is seen at [join $hold::caught {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hold::main $argv} message]} {
        puts stderr "hold: $message"
        exit 1
    }
}
