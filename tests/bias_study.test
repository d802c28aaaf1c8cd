package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root study bias]
set work [file join $root build tests bias_study]

# Python reports a folder without tests as "Ran 0 tests" and OK, so the run
# must reach the number of study tests known when this file was last changed.
set expected 39

file delete -force $work
file mkdir $work

# HELPERS

# Runs unittest discovery on folder. Returns the verdict (ok, or why the run
# does not count as a pass) and the number of tests that ran.
proc units {folder minimum} {
    set status [catch {exec python3 -B -m unittest discover -s $folder 2>@1} output]
    set lines [split [string trim [string map {"child process exited abnormally" ""} $output]] \n]
    if {![regexp {^Ran (\d+) tests? in } [lsearch -inline -regexp $lines {^Ran \d+ tests? in }] -> count]} {
        return [list "no test count in the output" 0]
    }
    set ran [lsearch -regexp $lines {^Ran \d+ tests? in }]
    set verdict [lsearch -inline -regexp [lrange $lines $ran+1 end] {^(OK|FAILED)}]
    if {$status || $verdict ne "OK"} {
        return [list "$verdict after $count tests" $count]
    }
    if {$count < $minimum} {
        return [list "$count tests ran, expected at least $minimum" $count]
    }
    return [list ok $count]
}

# STUDY

# The bias study runs ngspice outside CI; its deck writer and measure
# reader are tested here without a simulator.
test bias-study-units {every bias study test runs and passes} -body {
    lindex [units $study $expected] 0
} -result ok

test bias-study-units-one-more {one test more than ran fails} -body {
    set count [lindex [units $study $expected] 1]
    lindex [units $study [expr {$count + 1}]] 0
} -match glob -result {* tests ran, expected at least *}

test bias-study-units-broken {a copy of the study whose measure reader is broken fails} -setup {
    set folder [file join $work broken]
    file mkdir $folder
    foreach path [glob -directory $study -types f *.py] {
        file copy -force $path $folder
    }
    set channel [open [file join $folder measure.py] a]
    puts $channel "\n# Deliberate test bug: every figure reads as zero, missing or not."
    puts $channel "def read(text, name):\n    return 0.0"
    close $channel
} -body {
    lindex [units $folder 1] 0
} -match glob -result {FAILED* after * tests}

test bias-study-units-no-folder {a missing folder fails} -body {
    lindex [units [file join $work nokit] 1] 0
} -result {no test count in the output}

cleanupTests
