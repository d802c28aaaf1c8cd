package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root study monoflop]
set cases [file join $root tests cases monoflop]
set work [file join $root build tests monoflop_study]

# Python reports a folder without tests as "Ran 0 tests" and OK, so the run
# must reach the number of study tests known when this file was last changed.
set expected 118

file delete -force $work
file mkdir $work

# HELPERS

source [file join $root tests units.tcl]

# STUDY

# The study itself runs outside CI; its measurement code and the hand check
# against the recorded reference run are tested here.
test monoflop-study-units {every study test runs and passes} -body {
    lindex [units $study $expected] 0
} -result ok

test monoflop-study-units-one-more {one test more than ran fails} -body {
    set count [lindex [units $study $expected] 1]
    lindex [units $study [expr {$count + 1}]] 0
} -match glob -result {* tests ran, expected at least *}

# CASES

test monoflop-study-units-empty {a copy of the study without its test files fails} -setup {
    set folder [file join $work empty]
    file mkdir $folder
    foreach path [glob -directory $study -types f *] {
        if {![string match test_* [file tail $path]]} {
            file copy $path $folder
        }
    }
} -body {
    units $folder $expected
} -result [list "0 tests ran, expected at least $expected" 0]

test monoflop-study-units-skipped {a skipped test fails the run} -body {
    units [file join $cases skipped] 2
} -result {{OK (skipped=1) after 2 tests} 2}

test monoflop-study-units-error {a test that raises fails the run} -body {
    units [file join $cases error] 2
} -result {{FAILED (errors=1) after 2 tests} 2}

test monoflop-study-units-printing {a test that prints passes, with stdout buffered or not} -setup {
    set saved [array get env PYTHONUNBUFFERED]
} -body {
    set env(PYTHONUNBUFFERED) 1
    set unbuffered [units [file join $cases printing] 2]
    unset env(PYTHONUNBUFFERED)
    list $unbuffered [units [file join $cases printing] 2]
} -cleanup {
    unset -nocomplain env(PYTHONUNBUFFERED)
    array set env $saved
} -result {{ok 2} {ok 2}}

test monoflop-study-units-no-folder {a missing folder fails} -body {
    lindex [units [file join $work nokit] 1] 0
} -result {no test count in the output}

cleanupTests
