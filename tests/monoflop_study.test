package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The study itself runs outside CI; its parsing and summary code is tested here.
test monoflop-study-units {measurement code of the monoflop study} -body {
    set status [catch {exec python3 -m unittest discover -s [file join $root study monoflop] 2>@1} output]
    list $status [regexp {\nOK} $output]
} -result {0 1}

cleanupTests
