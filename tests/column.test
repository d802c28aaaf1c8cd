package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests column]
set column_bench [file join $root benches column.sch]
set idle_bench [file join $root benches idle.sch]

file delete -force $work
file mkdir $work

# HELPERS

proc read_file {path} {
    if {[catch {open $path} channel]} {
        error "$path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Lines of a bench's control block, with xschem's escaped braces undone.
proc control_lines {path} {
    set lines {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        if {[regexp {name=control .*value="(.*)$} $line -> first]} {
            set inside 1
            set line $first
        } elseif {$inside && $line eq "\"\}"} {
            return [lmap line $lines { string map {\\\{ \{ \\\} \}} $line }]
        }
        if {$inside} {
            lappend lines $line
        }
    }
    error "$path has no control block"
}

# The bench's stimulus times in ns, from its .param lines.
proc times {lines} {
    set values {}
    foreach line $lines {
        if {![regexp {^\.param (\w+) = \{?([^\}]*)\}?$} $line -> name value]} {
            continue
        }
        set value [regsub -all {([0-9.]+)n\M} $value {\1}]
        set value [regsub -all {([0-9.]+)u\M} $value {(\1*1000)}]
        set names [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $values]]
        foreach known $names {
            set value [regsub -all "\\m$known\\M" $value [dict get $values $known]]
        }
        if {[catch {expr $value} result]} {
            error "cannot read .param $name = $value"
        }
        dict set values $name $result
    }
    return $values
}

# ngspice writes the kit models' warnings into its working folder, so each
# run works in its own.
proc run_deck {folder text} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    try {
        catch {exec ngspice -b deck.sp 2>@1} output
    } finally {
        cd $here
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel
    return $output
}

# Every value printed under NAME, in order. An ngspice error fails, unless it
# comes from a measure that the bench lets fail.
proc figures {output name folder {may_fail {}}} {
    set values {}
    foreach {- value} [regexp -all -line -inline "^$name = (\\S+)\$" $output] {
        if {![string is double -strict $value]} {
            error "$name = $value in $folder is not a number"
        }
        lappend values [format %.2f $value]
    }
    if {![llength $values]} {
        error "no $name in $folder"
    }
    foreach line [regexp -all -nocase -line -inline {^.*error.*$} $output] {
        if {![regexp {^Error: measure\s+(\w+)\s} $line -> measure] || $measure ni $may_fail} {
            error "ngspice error in $folder: $line"
        }
    }
    return $values
}

# A piecewise-linear source from time (ns) and level pairs.
proc pwl {points} {
    return "pwl([join [lmap {time level} $points { list ${time}n $level }]])"
}

# A step of 0.1 ns from one level to another at a time (ns).
proc step {time from to} {
    return [list $time $from [expr {$time + 0.1}] $to]
}

# COLUMN BENCH ON DRAWN WAVEFORMS
# The bench's control block runs on sources that stand in for the column, so
# that each figure is known beforehand. A 0.1 ns step crosses vdd/2 0.05 ns
# after it starts, and 0.1 vdd on a fall 0.09 ns after it starts.

proc column_figures {name args} {
    global column_bench work
    set options [dict merge {
        bench "" bus_fall 1.46 bus_low 0 data_rise 3 data_fall 2 late_cell -1 hitor_flash 1.2
        hitor_cleared 0 skip ""
    } $args]
    set path [expr {[dict get $options bench] eq "" ? $column_bench : [dict get $options bench]}]
    set lines [control_lines $path]
    set t [times $lines]
    foreach key {t_flash t_reset2 t_one t_select t_release t_stop} {
        set $key [dict get $t $key]
    }

    set sources {}
    lappend sources "vvdd vdd 0 1.2"
    lappend sources "vflash event_flash 0 [pwl [list 0 0 {*}[step $t_flash 0 1] {*}[step [expr {$t_flash + 1}] 1 0]]]"
    lappend sources "vone event_one 0 0"
    lappend sources "vaddress row_addr\[0\] 0 [pwl [list 0 1.2 {*}[step $t_select 1.2 0] {*}[step $t_release 0 1.2]]]"
    set rise [expr {$t_select + [dict get $options data_rise]}]
    set fall [expr {$t_release + [dict get $options data_fall]}]
    lappend sources "vdata data_hit 0 [pwl [list 0 0 {*}[step $rise 0 1.2] {*}[step $fall 1.2 0]]]"
    set flash [dict get $options hitor_flash]
    set cleared [dict get $options hitor_cleared]
    lappend sources "vhitor hit_or 0 [pwl [list 0 0 {*}[step [expr {$t_flash + 1}] 0 $flash] \
        {*}[step [expr {$t_reset2 + 1}] $flash $cleared]]]"
    for {set index 0} {$index < 64} {incr index} {
        set rearm [expr {$index == [dict get $options late_cell] ? $t_stop + 10 : $t_flash + 40 + 0.25 * $index - 0.04}]
        lappend sources "vanode$index spad\[$index\] 0 [pwl [list 0 0 {*}[step [expr {$t_flash + 0.5}] 0 1.2] \
            {*}[step $rearm 1.2 0]]]"
    }
    set hit "vhit hit vss [pwl [list 0 0 {*}[step [expr {$t_one + 1}] 0 1.2]]]"
    set bus "vbus hitor_0 vss [pwl [list 0 1.2 {*}[step [expr {$t_one + 1 + [dict get $options bus_fall]}] 1.2 \
        [dict get $options bus_low]]]]"
    foreach skipped [dict get $options skip] {
        set $skipped "* $skipped left out"
    }

    set folder [file join $work column $name]
    set output [run_deck $folder "* column bench measures on drawn waveforms
.param vdd=1.2
.option num_threads=1
.subckt cell vss
$hit
.ends
.subckt column vss
x0 vss cell
$bus
.ends
xdut 0 column
[join $sources \n]
[join $lines \n]
.end"]
    return [lmap name {hitor_fall_ns row_to_datahit_ns all_hit_dead_time_ns hitor_low_after_reset} {
        figures $output $name $folder t_rearm
    }]
}

set dead_times {}
for {set index 0} {$index < 64} {incr index} {
    lappend dead_times [format %.2f [expr {40 + 0.25 * $index}]]
}

test column-figures {drawn waveforms give the figures they were drawn with} -body {
    column_figures plain
} -result [list 1.50 3.00 $dead_times 1.00]

test column-row-worse-rise {row to DataHit takes the slower rising edge} -body {
    lindex [column_figures rise_slower data_rise 3.5 data_fall 2] 1
} -result 3.50

test column-row-worse-fall {row to DataHit takes the slower falling edge} -body {
    lindex [column_figures fall_slower data_rise 2 data_fall 3.5] 1
} -result 3.50

test column-late-cell {a cell that has not re-armed by the second reset is printed past the limit} -body {
    set t [times [control_lines $column_bench]]
    set values [lindex [column_figures late late_cell 17] 2]
    list [llength $values] [expr {[lindex $values 17] == [format %.2f [expr {[dict get $t t_reset2] - [dict get $t t_flash] - 0.05}]]}] \
        [expr {[lindex $values 17] > 67.5}] [lindex $values 16] [lindex $values 18]
} -result {64 1 1 44.00 44.50}

test column-bus-limit {a bus that falls just below 0.1 vdd gives the figure} -body {
    lindex [column_figures bus_low bus_low 0.11] 0
} -result 1.51

test column-bus-short {a bus that stops just above 0.1 vdd fails} -body {
    column_figures bus_short bus_low 0.13
} -returnCodes error -match glob -result {no hitor_fall_ns in *}

test column-hitor-cleared-limit {hit_or after the reset just below and just above vdd/2} -body {
    list [lindex [column_figures cleared_low hitor_cleared 0.59] 3] [lindex [column_figures cleared_high hitor_cleared 0.61] 3]
} -result {1.00 0.00}

test column-hitor-flash-limit {hit_or under the flash just above and just below vdd/2} -body {
    list [lindex [column_figures flash_high hitor_flash 0.61] 3] [lindex [column_figures flash_low hitor_flash 0.59] 3]
} -result {1.00 0.00}

test column-missing-hit {a run without the latched hit of cell 0 fails} -body {
    column_figures no_hit skip hit
} -returnCodes error -match glob -result {no hitor_fall_ns in *}

test column-missing-bus {a run without the Hit-OR bus fails} -body {
    column_figures no_bus skip bus
} -returnCodes error -match glob -result {no hitor_fall_ns in *}

test column-no-control {a schematic without a control block} -body {
    column_figures no_control bench [file join $root benches spad_model.sch]
} -returnCodes error -match glob -result {*spad_model.sch has no control block}

# STIMULUS OF THE NETLISTED BENCHES
# The sources and parameters of each bench run without the column, so that a
# parameter the sources lack fails here and not after minutes of set-up.

proc stimulus {bench measures} {
    global root work
    set netlist [file join $root build netlist $bench.spice]
    set lines {}
    set inside 0
    foreach line [split [read_file $netlist] \n] {
        if {[string match "**.subckt $bench" $line]} {
            set inside 1
        } elseif {[string match "**.ends" $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\.control} $line]} {
            set inside 2
        } elseif {$inside == 2 && [regexp {^\.endc} $line]} {
            set inside 1
        } elseif {$inside == 1 && [regexp {^([VIC]|\.param |\.csparam |\+)} $line]} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "$netlist has no sources"
    }
    set folder [file join $work stimulus $bench]
    set output [run_deck $folder "* sources of the $bench bench
[join $lines \n]
.control
tran 0.1n \$&t_stop
$measures
.endc
.end"]
    if {[regexp -nocase -line {^.*error.*$} $output line]} {
        error "ngspice error in $folder: $line"
    }
    return $output
}

exec make -C $root [file join build netlist column.spice] [file join build netlist idle.spice] >@ stdout

test column-stimulus-resets {the column bench runs its sources and resets every cell for 10 ns, then for 60 ns after the flash} -body {
    set output [stimulus column {
meas tran first_rise when v(reset)=0.6 rise=1
meas tran first_fall when v(reset)=0.6 fall=1
meas tran second_rise when v(reset)=0.6 rise=2
meas tran second_fall when v(reset)=0.6 fall=2
let first_reset_ns = (first_fall - first_rise)*1e9
let second_reset_ns = (second_fall - second_rise)*1e9
print first_reset_ns
print second_reset_ns
    }]
    list [figures $output first_reset_ns column] [figures $output second_reset_ns column]
} -result {10.00 60.00}

test column-stimulus-events {the flash fires every anode's model once and cell 0 a second time} -body {
    set output [stimulus column {
meas tran flash when v(event_flash)=0.5 rise=1
meas tran first when v(event_one)=0.5 rise=1
meas tran second when v(event_one)=0.5 rise=2
let together = abs(flash - first) lt 1p
let one_ns = (second - flash)*1e9
print together
print one_ns
    }]
    list [figures $output together column] [expr {[figures $output one_ns column] > 100}]
} -result {1.00 1}

test idle-stimulus-reset {the idle bench runs its sources and resets every cell once, for 60 ns} -body {
    set output [stimulus idle {
meas tran rise when v(reset)=0.6 rise=1
meas tran fall when v(reset)=0.6 fall=1
let reset_ns = (fall - rise)*1e9
print reset_ns
meas tran last max v(reset) from=200n to=\$&t_stop
print last
    }]
    list [figures $output reset_ns idle] [figures $output last idle]
} -result {60.00 0.00}

# IDLE BENCH ON DRAWN WAVEFORMS

proc idle_figures {name args} {
    global idle_bench work
    set options [dict merge {hit_or {} buses {1.1 1.05 1.15 1.0} skip -1} $args]
    set lines [control_lines $idle_bench]
    set t [times $lines]
    set t_idle [dict get $t t_idle]
    set t_stop [dict get $t t_stop]

    set hit_or [list 0 0]
    foreach {time level} [dict get $options hit_or] {
        lappend hit_or {*}[step $time [lindex $hit_or end] $level]
    }
    lappend hit_or $t_stop [lindex $hit_or end]
    set buses {}
    foreach bus {0 1 2 3} dip [dict get $options buses] {
        if {$bus == [dict get $options skip]} {
            continue
        }
        set middle [expr {$t_idle + 1000 * ($bus + 1)}]
        lappend buses "vbus$bus hitor_$bus vss [pwl [list 0 1.2 {*}[step $middle 1.2 $dip] \
            {*}[step [expr {$middle + 200}] $dip 1.2]]]"
    }

    set folder [file join $work idle $name]
    set output [run_deck $folder "* idle bench measures on drawn waveforms
.param vdd=1.2
.option num_threads=1
.subckt column vss
[join $buses \n]
.ends
xdut 0 column
vvdd vdd 0 1.2
vhitor hit_or 0 [pwl $hit_or]
[join $lines \n]
.end"]
    return [list [figures $output false_hitor $folder] [figures $output hitor_min_v $folder]]
}

test idle-quiet {no rise and the lowest of four buses} -body {
    idle_figures quiet
} -result {0.00 1.00}

test idle-lowest-first {the lowest bus first} -body {
    idle_figures lowest_first buses {0.9 1.05 1.15 1.1}
} -result {0.00 0.90}

test idle-one-rise {one rise of hit_or} -body {
    idle_figures one_rise hit_or {5000 1.2}
} -result {1.00 1.00}

test idle-two-rises {hit_or rises twice} -body {
    idle_figures two_rises hit_or {3000 1.2 4000 0 6000 1.2}
} -result {2.00 1.00}

test idle-rise-limit {a rise just above vdd/2 counts and one just below does not} -body {
    list [lindex [idle_figures above hit_or {5000 0.61}] 0] [lindex [idle_figures below hit_or {5000 0.59}] 0]
} -result {1.00 0.00}

test idle-rise-in-reset {a rise before the reset is over is not counted} -body {
    idle_figures in_reset hit_or {2 1.2 8 0}
} -result {0.00 1.00}

test idle-high-after-reset {hit_or still high when the reset is over counts as a rise} -body {
    idle_figures high_after_reset hit_or {2 1.2 100 0}
} -result {1.00 1.00}

test idle-missing-bus {a run without one bus fails} -body {
    idle_figures no_bus skip 2
} -returnCodes error -match glob -result {ngspice error in *: Error: measure  bus_2 *}

cleanupTests
