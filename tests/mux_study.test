package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root study mux]

# Python reports a folder without tests as "Ran 0 tests" and OK, so the run
# must reach the number of study tests known when this file was last changed.
set expected 28

source [file join $root tests units.tcl]

# The study runs outside CI. Its reading of the limits, the sizing report,
# the cell netlist and ngspice's output, and its choice of sizes, are
# tested here.
test mux-study-units {every study test runs and passes} -body {
    lindex [units $study $expected] 0
} -result ok

test mux-study-units-one-more {one test more than ran fails} -body {
    set count [lindex [units $study $expected] 1]
    lindex [units $study [expr {$count + 1}]] 0
} -match glob -result {* tests ran, expected at least *}

cleanupTests
