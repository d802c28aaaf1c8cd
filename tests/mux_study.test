package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root study mux]

# Python reports a folder without tests as "Ran 0 tests" and OK, so the run
# must reach the number of study tests known when this file was last changed.
set expected 31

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

# DECODER SHARE
# The what-if refuses its limits before any run starts. Returns the exit
# status and the first line of the output.
proc share {args} {
    global study
    set status [catch {exec tclsh [file join $study decoder_share.tcl] {*}$args 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

test mux-study-share-no-pins {an empty list of pin limits fails} -body {
    share -pins {}
} -result {1 {decoder share: no address pin limit given}}

test mux-study-share-garbled {a garbled pin limit fails} -body {
    share -pins {20e-15 3O.e-15}
} -result {1 {decoder share: pin limit '3O.e-15' is not a positive number}}

test mux-study-share-zero {a pin limit of zero fails} -body {
    share -pins {20e-15 0}
} -result {1 {decoder share: pin limit '0' is not a positive number}}

test mux-study-share-option {an unknown option fails} -body {
    share -pin 20e-15
} -match glob -result {1 {decoder share: unknown option -pin, known are *}}

cleanupTests
