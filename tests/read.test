package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases read]
set work [file join $root build tests read]
set bench [file join $root benches read.sch]
set netlists [file join $root build netlist]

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

# Lines of the bench's control block, with xschem's escaped braces undone.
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

proc ngspice {folder deck} {
    set here [pwd]
    cd $folder
    try {
        catch {exec ngspice -b $deck 2>@1} output
    } finally {
        cd $here
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel
    return $output
}

proc pwl {points} {
    return [join [lmap {time level} $points { list ${time}n $level }]]
}

proc figure {output name folder} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        error "no $name in $folder"
    }
    return $value
}

# Runs the bench's whole control block on drawn row_sel and data_b, each a
# list of time (ns) and level pairs, at 1.0 V. Returns the named figure.
proc drawn {name figure row data {source ""}} {
    global bench work
    if {$source eq ""} {
        set source $bench
    }
    set control [join [control_lines $source] \n]
    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "* read bench measures on drawn waveforms
.param vdd=1.0
.option num_threads=1
vvdd vdd 0 1.0
vrow row_sel 0 pwl([pwl $row])
vdata data_b 0 pwl([pwl $data])
$control
.end"
    close $channel
    set output [ngspice $folder [file join $folder deck.sp]]
    return [format %.2f [figure $output $figure $folder]]
}

# The bench selects the cell at 80 ns, the row before it again at 140 ns and
# the cell again at 200 ns. A well-behaved drawn line is high from 0 to 79 ns
# and low before the first select, then rises, holds, falls and stays low.
set row {0 0 80 0 80.1 1 140 1 140.1 0 200 0 200.1 1 240 1}

proc line {args} {
    set points {0 0 80.2 0 80.9 1}
    lappend points {*}$args
    return $points
}

# RISE AND FALL

test read-rise {data_b crosses half vdd 0.5 ns after row_sel} -body {
    drawn rise data_b_rise_ns $row [line 200.2 1 200.5 0 240 0]
} -result 0.50

test read-fall {data_b falls 0.3 ns after row_sel} -body {
    drawn fall data_b_fall_ns $row [line 139 1 145 1 200.2 1 200.5 0 240 0]
} -result 0.30

test read-no-rise {data_b never rises after the cell is selected} -body {
    drawn norise data_b_rise_ns $row {0 0 240 0}
} -returnCodes error -match glob -result {no data_b_rise_ns in *}

test read-no-fall {data_b stays high after the second select} -body {
    drawn nofall data_b_fall_ns $row [line 240 1]
} -returnCodes error -match glob -result {no data_b_fall_ns in *}

# LEVELS
# The high level is the lowest point from 120 ns to 139 ns, the low level the
# highest from 220 ns to the end.

proc levels {high_dips low_bumps} {
    set points [line]
    foreach {time level} $high_dips {
        lappend points [expr {$time - 0.5}] 1 $time $level [expr {$time + 0.5}] 1
    }
    lappend points 199.9 1 200.55 0
    foreach {time level} $low_bumps {
        lappend points [expr {$time - 0.5}] 0 $time $level [expr {$time + 0.5}] 0
    }
    lappend points 240 0
    return $points
}

test read-high-above-limit {a dip of 100.5 mV while a clear cell is read} -body {
    drawn highlimit data_b_high_drop_mv $row [levels {130 0.8995} {}]
} -result 100.50

test read-high-deeper-first {the deeper of two dips comes first} -body {
    drawn highfirst data_b_high_drop_mv $row [levels {125 0.94 132 0.97} {}]
} -result 60.00

test read-high-deeper-last {the deeper of two dips comes last} -body {
    drawn highlast data_b_high_drop_mv $row [levels {125 0.97 132 0.94} {}]
} -result 60.00

test read-high-before-window {a dip before the other cells fire is not counted} -body {
    drawn highearly data_b_high_drop_mv $row [levels {110 0.5 130 0.98} {}]
} -result 20.00

test read-low-above-limit {a bump of 100.5 mV while a hit is read} -body {
    drawn lowlimit data_b_low_mv $row [levels {} {230 0.1005}]
} -result 100.50

test read-low-higher-first {the higher of two bumps comes first} -body {
    drawn lowfirst data_b_low_mv $row [levels {} {225 0.07 235 0.04}]
} -result 70.00

test read-low-higher-last {the higher of two bumps comes last} -body {
    drawn lowlast data_b_low_mv $row [levels {} {225 0.04 235 0.07}]
} -result 70.00

test read-low-before-window {a bump right after the select is not counted} -body {
    drawn lowearly data_b_low_mv $row [levels {} {210 0.3 230 0.02}]
} -result 20.00

# MISSING INPUT

test read-no-control {a schematic without a control block} -body {
    control_lines [file join $root benches spad_model.sch]
} -returnCodes error -match glob -result {*spad_model.sch has no control block}

test read-no-level-measure {a bench that lost its low level measure} -body {
    drawn nolevel data_b_low_mv $row [levels {} {230 0.02}] [file join $cases no_low_level.sch]
} -returnCodes error -match glob -result {no data_b_low_mv in *}

# PLAIN RUN
# The netlisted bench runs in ngspice alone on its own models and supply, one
# selected cell and 15 others on data_b.

exec make -C $root [file join build netlist read.spice] >@ stdout

set plain [file join $work plain]
file mkdir $plain
set plain_output [ngspice $plain [file join $netlists read.spice]]

test read-plain-figures {every figure is printed} -body {
    lmap name {data_b_rise_ns data_b_fall_ns data_b_high_drop_mv data_b_low_mv} {
        expr {[figure $plain_output $name $plain] ne ""}
    }
} -result {1 1 1 1}

test read-plain-no-error {ngspice reports no error} -body {
    regexp -nocase -line {^.*error.*$} $plain_output
} -result 0

cleanupTests
