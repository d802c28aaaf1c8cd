package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases spad]
set work [file join $root build tests spad]
set schematic [file join $root benches spad_model.sch]
set bench [file join $root benches pixel.sch]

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

# Cards of the one spad_model subcircuit, with continuation lines joined,
# comments and blank lines dropped and runs of blanks made single.
proc model_cards {path} {
    set cards {}
    set inside 0
    set found 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        set words [split [string tolower $line]]
        if {[lrange $words 0 1] eq {.subckt spad_model}} {
            if {$found} {
                error "$path defines spad_model twice"
            }
            set inside 1
            set found 1
        } elseif {!$inside} {
            continue
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path: continuation without a card"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    if {!$found} {
        error "$path has no subcircuit spad_model"
    }
    if {$inside} {
        error "$path: spad_model has no .ends"
    }
    return [lmap card $cards { regsub -all {\s+} [string trim $card] " " }]
}

proc compare {study reference} {
    set ours [model_cards $study]
    set theirs [model_cards $reference]
    set count [expr {max([llength $ours], [llength $theirs])}]
    for {set index 0} {$index < $count} {incr index} {
        set left [lindex $ours $index]
        set right [lindex $theirs $index]
        if {$left ne $right} {
            if {$left eq ""} { set left "(nothing)" }
            if {$right eq ""} { set right "(nothing)" }
            error "card [expr {$index + 1}] differs: $left in $study, $right in $reference"
        }
    }
    return same
}

# Netlists a schematic as a subcircuit, as the build does, into its own folder.
proc netlist {source name} {
    global root work
    set folder [file join $work $name]
    file mkdir $folder
    set output [file join $folder spad_model.spice]
    file delete $output
    set command [list xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
        --tcl "set top_is_subckt 1" -o $folder -N spad_model.spice $source]
    set status [catch {exec {*}$command 2>@1} message]
    if {$status || ![file exists $output] || [file size $output] == 0} {
        error "xschem made no netlist of $source: $message"
    }
    return $output
}

# The SPAD model file that the monoflop study's deck includes.
proc study_model {} {
    set script {
from pathlib import Path
import run
deck = run.deck("differential", run.REFERENCE, 6.2)
for line in deck.splitlines():
    if line.lower().startswith(".include") and "spad" in Path(line.split(None, 1)[1]).name.lower():
        print(line.split(None, 1)[1])
}
    set paths [split [string trim [exec python3 -c $script]] \n]
    if {[llength $paths] != 1 || [lindex $paths 0] eq ""} {
        error "the study deck includes [llength $paths] SPAD models"
    }
    return [lindex $paths 0]
}

proc in_study {body} {
    global root
    set here [pwd]
    cd [file join $root study monoflop]
    try {
        return [uplevel 1 $body]
    } finally {
        cd $here
    }
}

# Copy of the schematic with a planted bug, netlisted.
proc planted {name} {
    global root cases work
    set copy [file join $work $name source]
    file mkdir [file join $copy benches]
    file copy -force [file join $root benches spad_model.sch] [file join $copy benches]
    exec patch -s -d $copy -p1 -i [file join $cases $name.patch]
    return [netlist [file join $copy benches spad_model.sch] $name]
}

set reference [netlist $schematic schematic]

# STUDY AND BENCH

test spad-study-model {the study includes the netlisted schematic} -body {
    compare [in_study study_model] $reference
} -result same

test spad-pixel-bench {the pixel bench carries the same model} -body {
    compare [file join $root build netlist pixel.spice] $reference
} -result same

test spad-study-built {the study reads the build's netlist} -body {
    file normalize [in_study study_model]
} -result [file join $root build netlist spad_model.spice]

# COMPARISON

test spad-rewrapped {line breaks, spacing and comments do not count} -body {
    compare [file join $cases rewrapped.spice] $reference
} -result same

test spad-changed-value {a latching current that differs} -body {
    compare [file join $cases latch_10u.spice] $reference
} -returnCodes error -match glob -result {card 4 differs: *- 10u)/2u)*- 20u)/2u)*}

test spad-card-missing {the study model lacks a card} -body {
    compare [file join $cases no_state_cap.spice] $reference
} -returnCodes error -match glob -result {card 5 differs: .param cj=150f vov=1.0 rav=2000 in *, Cst st vss 10f m=1 in *}

test spad-card-extra {the study model has a card more} -body {
    compare [file join $cases extra_card.spice] $reference
} -returnCodes error -match glob -result {card 7 differs: Rleak anode vss 1G in *, (nothing) in *}

test spad-planted-schematic {a schematic changed after the study's netlist was made} -body {
    compare $reference [planted junction_160f]
} -returnCodes error -match glob -result {card 6 differs: .param cj=150f vov=1.0 rav=2000 in *, .param cj=160f vov=1.0 rav=2000 in *}

# INPUTS

test spad-missing-study-file {the study model is missing} -body {
    compare [file join $work nowhere spad_model.spice] $reference
} -returnCodes error -match glob -result {*nowhere/spad_model.spice cannot be read}

test spad-missing-schematic {the schematic is missing} -body {
    netlist [file join $work nowhere spad_model.sch] missing
} -returnCodes error -match glob -result {xschem made no netlist of *nowhere/spad_model.sch*}

test spad-other-subckt {a file without the SPAD model} -body {
    compare [file join $cases other_name.spice] $reference
} -returnCodes error -match glob -result {*other_name.spice has no subcircuit spad_model}

test spad-twice {two definitions} -body {
    compare [file join $cases twice.spice] $reference
} -returnCodes error -match glob -result {*twice.spice defines spad_model twice}

test spad-no-ends {a model cut off before .ends} -body {
    compare [file join $cases no_ends.spice] $reference
} -returnCodes error -match glob -result {*no_ends.spice: spad_model has no .ends}

# ANODE HOLD
# The bench's own measure lines run on drawn waveforms: an avalanche at 100 ns
# that leaves the anode at 0.96 V, a hand-over dip to 0.93 V at 103 ns, the
# hold level from 108 ns, busy falling at 130 ns and the re-arm after it, with
# a re-arm pulse from 130.5 to 132.5 ns.

proc bench_lines {} {
    global bench
    set lines {}
    set measured {}
    set inside 0
    set done 0
    foreach line [split [read_file $bench] \n] {
        if {[regexp {^meas tran (t_event|t_anode_low|t_pulse|t_unblank|vdd_level) } $line -> name]
                || [regexp {^let (t_rearm) = } $line -> name]} {
            lappend lines $line
            lappend measured $name
        } elseif {$line eq "* anode held up by the inhibition pfet"} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[string match "let anode_drop_mv = *" $line]} {
                set inside 0
                set done 1
            }
        }
    }
    if {!$done || [lsort $measured] ne {t_anode_low t_event t_pulse t_rearm t_unblank vdd_level}} {
        error "$bench: anode hold measure not found"
    }
    return [string map {\\\{ \{ \\\} \}} [join $lines \n]]
}

# The stimulus times of the bench's control block, which its windows read.
proc bench_parameters {} {
    global bench
    set lines {}
    set inside 0
    foreach line [split [read_file $bench] \n] {
        if {[string match {*name=control *} $line]} {
            set inside 1
        } elseif {$line eq "\"\}"} {
            set inside 0
        } elseif {$inside && [regexp {^\.(param|csparam) } $line]} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "$bench: no stimulus times in the control block"
    }
    return [string map {\\\{ \{ \\\} \}} [join $lines \n]]
}

proc anode_drop {name hold {dips {}} {busy_falls 1} {rearmed 1}} {
    global work
    set points [list 0 0 100n 0 101n 0.96 102n 0.97 103n 0.93 108n $hold]
    foreach {time level} $dips {
        lappend points [expr {$time - 0.5}]n $hold ${time}n $level [expr {$time + 0.5}]n $hold
    }
    lappend points 130.2n $hold 130.6n 1.01
    lappend points {*}[expr {$rearmed ? {131.5n 0 200n 0} : {200n 1.01}}]
    set busy [expr {$busy_falls ? {0 0 101.5n 0 102n 1 129.9n 1 130.1n 0} : {0 0 101.5n 0 102n 1}}]
    set folder [file join $work anode $name]
    file mkdir $folder

    # {vdd/2} in the control lines reads the node vdd, so the deck has one.
    set deck [open [file join $folder deck.sp] w]
    puts $deck "* anode hold measure on drawn waveforms
.param vdd=1.0
.option num_threads=1
[bench_parameters]
.subckt cell vss
vbusy busy vss pwl($busy)
vrearm rearm vss pwl(0 0 130.4n 0 130.6n 1 132.4n 1 132.6n 0)
.ends
xdut 0 cell
vbias vdd 0 1.0
vcell vdd_cell 0 1.0
vevent event 0 pwl(0 0 100n 0 100.1n 1 101n 1 101.1n 0)
vspad spad 0 pwl($points)
.control
tran 0.05n 200n
[bench_lines]
print anode_drop_mv
.endc
.end"
    close $deck
    catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output
    if {![regexp -line {^anode_drop_mv = (\S+)$} $output -> value]} {
        error "no anode_drop_mv in $folder"
    }
    return [format %.2f $value]
}

test anode-above-limit {a hold 20.5 mV below vdd} -body {
    anode_drop above 0.9795
} -result 20.50

test anode-below-limit {a hold 19.5 mV below vdd} -body {
    anode_drop below 0.9805
} -result 19.50

test anode-deeper-first {the deeper of two dips comes first} -body {
    anode_drop first 0.995 {118 0.975 126 0.978}
} -result 25.00

test anode-deeper-last {the deeper of two dips comes last} -body {
    anode_drop last 0.995 {118 0.978 126 0.975}
} -result 25.00

test anode-before-window {a dip before halfway through the dead time is not counted} -body {
    anode_drop early 0.995 {112 0.95}
} -result 5.00

test anode-busy-stuck {busy never falls} -body {
    anode_drop stuck 0.995 {} 0
} -returnCodes error -match glob -result {no anode_drop_mv in *}

test anode-not-rearmed {the anode is never re-armed} -body {
    anode_drop unarmed 0.995 {} 1 0
} -returnCodes error -match glob -result {no anode_drop_mv in *}

test anode-no-measure {a bench without the anode measure} -setup {
    set saved $bench
    set bench [file join $cases rewrapped.spice]
} -body {
    bench_lines
} -cleanup {
    set bench $saved
} -returnCodes error -match glob -result {*rewrapped.spice: anode hold measure not found}

test anode-no-times {a bench without stimulus times} -setup {
    set saved $bench
    set bench [file join $cases rewrapped.spice]
} -body {
    bench_parameters
} -cleanup {
    set bench $saved
} -returnCodes error -match glob -result {*rewrapped.spice: no stimulus times in the control block}

cleanupTests
