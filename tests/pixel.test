package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pixel]
set work [file join $root build tests pixel]
set bench [file join $root benches pixel.sch]
set netlists [file join $root build netlist]

# Largest ratio either way between the bench's set pulse and the cell run on
# its own. The two agree within 2 % at tt, and every factor of 2 falls outside.
set bound 1.2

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

# The stimulus parameters and the set pulse measure of the bench.
proc set_pulse_lines {path} {
    set parameters {}
    set measure {}
    set inside 0
    foreach line [control_lines $path] {
        if {[regexp {^\.(param|csparam) } $line]} {
            lappend parameters $line
        } elseif {$line eq "* set pulse of the edge detector"} {
            set inside 1
        } elseif {$inside} {
            lappend measure $line
            if {[string match "let set_pulse_ns = *" $line]} {
                return [list [join $parameters \n] [join $measure \n]]
            }
        }
    }
    error "$path: set pulse measure not found"
}

# ngspice writes the kit models' warnings into its working folder, so each
# run works in its own.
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

proc run_deck {folder text} {
    file mkdir $folder
    set deck [open [file join $folder deck.sp] w]
    puts $deck $text
    close $deck
    return [ngspice $folder [file join $folder deck.sp]]
}

proc figure {output name folder} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        error "no $name in $folder"
    }
    return $value
}

# Runs the bench's set pulse measure on a drawn set_b, a list of time (ns)
# and level pairs. Returns the pulse in ns.
proc drawn_pulse {name points {source ""}} {
    global bench work
    if {$source eq ""} {
        set source $bench
    }
    lassign [set_pulse_lines $source] parameters measure
    set pwl [join [lmap {time level} $points { list ${time}n $level }]]
    set folder [file join $work drawn $name]

    # {vdd/2} in the control lines reads the node vdd, so the deck has one.
    set output [run_deck $folder "* set pulse measure on a drawn set_b
.param vdd=1.2
.option num_threads=1
$parameters
.subckt cell vss
vset set_b vss pwl($pwl)
.ends
xdut 0 cell
vbias vdd 0 1.2
.control
tran 0.01n 200n
$measure
print set_pulse_ns
.endc
.end"]
    return [format %.2f [figure $output set_pulse_ns $folder]]
}

# One low pulse of set_b, from the start of its fall to the start of its rise.
proc low {fall rise} {
    return [list $fall 1.2 [expr {$fall + 0.1}] 0 $rise 0 [expr {$rise + 0.1}] 1.2]
}

proc agree {bench second bound} {
    foreach value [list $bench $second] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "cannot compare $bench with $second"
        }
    }
    set ratio [expr {$bench / $second}]
    if {$ratio > $bound || $ratio < 1.0 / $bound} {
        error [format "bench %.3f ns and cell alone %.3f ns differ by more than %g times" $bench $second $bound]
    }
    return ok
}

# SET PULSE MEASURE

test pixel-set-pulse-drawn {a drawn pulse of 1.5 ns} -body {
    drawn_pulse plain [list 0 1.2 {*}[low 101 102.5] 200 1.2]
} -result 1.50

test pixel-set-pulse-short {a drawn pulse of 0.3 ns} -body {
    drawn_pulse short [list 0 1.2 {*}[low 101 101.3] 200 1.2]
} -result 0.30

test pixel-set-pulse-early-dip {a dip before the first event is not counted} -body {
    drawn_pulse early [list 0 1.2 {*}[low 50 53] {*}[low 101 102.5] 200 1.2]
} -result 1.50

test pixel-set-pulse-second-event {a later pulse is not counted} -body {
    drawn_pulse second [list 0 1.2 {*}[low 101 102.5] {*}[low 150 154] 200 1.2]
} -result 1.50

test pixel-set-pulse-stuck {set_b never rises again} -body {
    drawn_pulse stuck [list 0 1.2 101 1.2 101.1 0 200 0]
} -returnCodes error -match glob -result {no set_pulse_ns in *}

test pixel-set-pulse-none {set_b never falls} -body {
    drawn_pulse none [list 0 1.2 200 1.2]
} -returnCodes error -match glob -result {no set_pulse_ns in *}

test pixel-set-pulse-no-measure {a bench without the set pulse measure} -body {
    drawn_pulse missing [list 0 1.2 200 1.2] [file join $cases no_set_pulse.sch]
} -returnCodes error -match glob -result {*no_set_pulse.sch: set pulse measure not found}

test pixel-set-pulse-no-control {a schematic without a control block} -body {
    drawn_pulse missing [list 0 1.2 200 1.2] [file join $root benches spad_model.sch]
} -returnCodes error -match glob -result {*spad_model.sch has no control block}

# DEAD TIME END
# The bench's measure lines run on drawn waveforms: an event at 100 ns, the
# anode falling through vdd/10 and a re-arm pulse at the end of the dead time,
# and a re-arm pulse after the first reset at 30 ns.

# Named lines of pass A, with xschem's escaped braces undone.
proc pass_lines {path pattern names} {
    set lines {}
    set found {}
    foreach line [control_lines $path] {
        if {$line eq "* PASS B: SECOND EVENT HALFWAY THROUGH THE DEAD TIME"} {
            break
        }
        if {[regexp "^(?:meas tran|let) ($pattern) " $line -> name]} {
            lappend lines $line
            lappend found $name
        }
    }
    set missing [lmap name $names { if {$name in $found} continue; set name }]
    if {[llength $missing]} {
        error "$path: pass A lacks [join $missing {, }]"
    }
    if {[llength $found] != [llength $names]} {
        error "$path: pass A measures one of [join $names {, }] twice"
    }
    return [join $lines \n]
}

# anode: list of time (ns) and level pairs; pulse: start and end (ns) of the
# re-arm pulse at the end of the dead time, or {} for none.
proc drawn_dead_time {name anode pulse {source ""}} {
    global bench work
    if {$source eq ""} {
        set source $bench
    }
    lassign [set_pulse_lines $source] parameters
    set measure [pass_lines $source {t_event|t_anode_low|t_pulse|t_unblank|t_rearm|dead_time_ns} \
        {t_event t_anode_low t_pulse t_unblank t_rearm dead_time_ns}]
    set rearm {0 0 30 0 30.1 1.2 34 1.2 34.1 0}
    if {[llength $pulse]} {
        lassign $pulse start end
        lappend rearm $start 0 [expr {$start + 0.1}] 1.2 $end 1.2 [expr {$end + 0.1}] 0
    }
    lappend rearm 200 0
    set folder [file join $work dead $name]
    set output [run_deck $folder "* dead time measure on drawn waveforms
.param vdd=1.2
.option num_threads=1
$parameters
.subckt cell vss
vrearm rearm vss pwl([join [lmap {time level} $rearm { list ${time}n $level }]])
.ends
xdut 0 cell
vbias vdd 0 1.2
vevent event 0 pwl(0 0 100n 0 100.1n 1 101n 1 101.1n 0)
vspad spad 0 pwl([join [lmap {time level} $anode { list ${time}n $level }]])
.control
tran 0.01n 200n
$measure
print dead_time_ns
.endc
.end"]
    return [format %.2f [figure $output dead_time_ns $folder]]
}

# An anode that rises with the event and falls from 1.2 V to 0 in the
# nanosecond before fall, through vdd/10 at fall - 0.1 ns.
proc anode {fall} {
    return [list 0 0 100 0 101 1.2 [expr {$fall - 1}] 1.2 $fall 0 200 0]
}

test pixel-dead-pulse-last {the re-arm pulse ends after the anode is low} -body {
    drawn_dead_time pulse_last [anode 140] {138 143}
} -result 43.00

test pixel-dead-anode-last {the anode falls after the re-arm pulse ends} -body {
    drawn_dead_time anode_last [anode 145] {138 141}
} -result 44.85

test pixel-dead-no-pulse {no re-arm pulse after the event} -body {
    drawn_dead_time no_pulse [anode 140] {}
} -returnCodes error -match glob -result {no dead_time_ns in *}

test pixel-dead-anode-high {the anode never falls} -body {
    drawn_dead_time anode_high {0 0 100 0 101 1.2 200 1.2} {138 143}
} -returnCodes error -match glob -result {no dead_time_ns in *}

test pixel-dead-no-measure {a bench whose pass A lacks the re-arm pulse} -body {
    drawn_dead_time missing [anode 140] {138 143} [file join $cases no_rearm_pulse.sch]
} -returnCodes error -match glob -result {*no_rearm_pulse.sch: pass A lacks t_pulse, t_unblank}

# LATE EVENT
# The bench's pass D lines run on a drawn set_b, with pass A's delay from
# set_b to the hit given as 0.4 ns. The first event at 100 ns sets the cell,
# and the late one comes at 150 ns.

proc late_lines {path} {
    set lines {}
    set inside 0
    foreach line [control_lines $path] {
        if {$line eq "* PASS D: EVENT 0.5 NS AFTER THE END OF THE DEAD TIME"} {
            set inside 1
        } elseif {$inside && [regexp {^(meas tran|let) } $line]} {
            lappend lines $line
            if {[string match "let late_event_to_hit_ns = *" $line]} {
                return [join $lines \n]
            }
        }
    }
    error "$path: late event measure not found"
}

proc drawn_late {name set_b {source ""}} {
    global bench work
    if {$source eq ""} {
        set source $bench
    }
    lassign [set_pulse_lines $source] parameters
    set measure [late_lines $source]
    set events {0 0 100 0 100.1 1 101 1 101.1 0 150 0 150.1 1 151 1 151.1 0 200 0}
    set folder [file join $work late $name]
    set output [run_deck $folder "* late event measure on drawn waveforms
.param vdd=1.2
.option num_threads=1
$parameters
.subckt cell vss
vset set_b vss pwl([join [lmap {time level} $set_b { list ${time}n $level }]])
.ends
xdut 0 cell
vbias vdd 0 1.2
vevent event 0 pwl([join [lmap {time level} $events { list ${time}n $level }]])
.control
set set_to_hit = 0.4
tran 0.01n 200n
$measure
print late_event_to_hit_ns
.endc
.end"]
    return [format %.2f [figure $output late_event_to_hit_ns $folder]]
}

test pixel-late-plain {set_b falls 2 ns after the late event} -body {
    drawn_late plain [list 0 1.2 {*}[low 101.5 103] {*}[low 152.0 154] 200 1.2]
} -result 2.40

test pixel-late-past-limit {set_b falls 3.65 ns after the late event} -body {
    drawn_late past [list 0 1.2 {*}[low 101.5 103] {*}[low 153.65 156] 200 1.2]
} -result 4.05

test pixel-late-never {set_b does not fall after the late event} -body {
    drawn_late never [list 0 1.2 {*}[low 101.5 103] 200 1.2]
} -returnCodes error -match glob -result {no late_event_to_hit_ns in *}

test pixel-late-no-measure {a bench without pass D} -body {
    late_lines [file join $cases no_set_pulse.sch]
} -returnCodes error -match glob -result {*no_set_pulse.sch: late event measure not found}

# PLAIN RUN
# The netlisted bench runs in ngspice alone on its own models and supply.

exec make -C $root [file join build netlist pixel.spice] [file join build netlist readout_cell.spice] \
    [file join build netlist bias_mirror.spice] >@ stdout

set plain [file join $work plain]
file mkdir $plain
set plain_output [ngspice $plain [file join $netlists pixel.spice]]

test pixel-plain-figures {every figure is printed} -body {
    lmap name {event_to_hit_ns dead_time_ns idle_current_ua reset_clears_hit event_in_reset_ignored
        anode_drop_mv set_pulse_ns second_event_ignored afterpulse_dead_time_ns late_event_to_hit_ns} {
        expr {[figure $plain_output $name $plain] ne ""}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test pixel-plain-supply {the run is at the block's 1.2 V} -body {
    regexp -line {^vdd_level\s+=\s+(\S+)} $plain_output -> level
    format %.3f $level
} -result 1.200

test pixel-plain-no-error {ngspice reports no error} -body {
    regexp -nocase -line {^.*error.*$} $plain_output
} -result 0

# SECOND SIMULATION
# The cell alone, after an ideal avalanche of 1 V behind 2 kOhm, with the set
# pulse taken as the time set_b spends below vdd/2.

proc second_pulse {name cell} {
    global work netlists
    set folder [file join $work second $name]
    set output [run_deck $folder "* readout_cell alone, set pulse after an ideal avalanche
.lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $cell
.include [file join $netlists bias_mirror.spice]
.param vdd=1.2
.option num_threads=1
xcell spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd 0 readout_cell
xbias ibias_dead vbias_dead vref_dead vdd 0 bias_mirror
ibias ibias_dead 0 1u
vvdd vdd 0 {vdd}
vhitor hitor 0 {vdd}
vdata data_b 0 {vdd}
vrow row_sel 0 0
vrowb row_sel_b 0 {vdd}
vreset reset 0 pwl(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0)
vavalanche source 0 pwl(0 0 30n 0 30.01n 1 33n 1 33.01n 0)
ravalanche source spad 2k
cjunction spad 0 150f
.control
tran 0.01n 40n
let low = v(xcell.set_b) lt v(vdd)/2
meas tran set_low integ low from=20n to=40n
let second_pulse_ns = set_low*1e9
print second_pulse_ns
.endc
.end"]
    return [figure $output second_pulse_ns $folder]
}

test pixel-second-simulation {the bench's set pulse agrees with the cell alone at tt} -body {
    agree [figure $plain_output set_pulse_ns $plain] [second_pulse cell [file join $netlists readout_cell.spice]] $bound
} -result ok

test pixel-second-missing-cell {the cell alone without its netlist} -body {
    second_pulse missing [file join $work nowhere readout_cell.spice]
} -returnCodes error -match glob -result {no second_pulse_ns in *}

test pixel-agree-long {a bench pulse just past the bound} -body {
    agree 1.21 1.0 $bound
} -returnCodes error -result {bench 1.210 ns and cell alone 1.000 ns differ by more than 1.2 times}

test pixel-agree-short {a cell pulse just past the bound} -body {
    agree 1.0 1.21 $bound
} -returnCodes error -result {bench 1.000 ns and cell alone 1.210 ns differ by more than 1.2 times}

test pixel-agree-inside {both orders just inside the bound} -body {
    list [agree 1.19 1.0 $bound] [agree 1.0 1.19 $bound]
} -result {ok ok}

test pixel-agree-garbled {a value that is not a number} -body {
    agree 1.4x 1.0 $bound
} -returnCodes error -result {cannot compare 1.4x with 1.0}

test pixel-agree-zero {a zero pulse} -body {
    agree 0 1.0 $bound
} -returnCodes error -result {cannot compare 0 with 1.0}

cleanupTests
