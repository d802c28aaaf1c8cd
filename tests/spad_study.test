package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root study spad]
set work [file join $root build tests spad_study]

# the number of study tests when this file was last changed
set expected 59

file delete -force $work
file mkdir $work

source [file join $root tests units.tcl]

# STUDY

# The sweep itself runs outside CI; its parsing, limits, edge search and deck
# editing are tested here.
test spad-study-units {every study test runs and passes} -body {
    lindex [units $study $expected] 0
} -result ok

test spad-study-units-one-more {one test more than ran fails} -body {
    set count [lindex [units $study $expected] 1]
    lindex [units $study [expr {$count + 1}]] 0
} -match glob -result {* tests ran, expected at least *}

test spad-study-units-broken {a copy of the study whose parser reads a figure it should not fails} -setup {
    set folder [file join $work broken]
    file mkdir $folder
    foreach path [glob -directory $study -types f *.py] {
        file copy $path $folder
    }
    set channel [open [file join $folder measure.py]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder measure.py] w]
    puts -nonewline $channel [string map {{raise MeasureError(f"{name} missing")} {values[name] = 0.0} } $text]
    close $channel
} -body {
    lindex [units $folder $expected] 0
} -match glob -result {FAILED (*) after * tests}

cleanupTests
