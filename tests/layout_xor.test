package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root checks layout_xor.py]
set work [file join $root build tests xor]
set python $env(PYTHON_EXE)

file delete -force $work
file mkdir $work
exec $python [file join $root tests cases xor make.py] $work

# xor FIRST SECOND ?CELL?: exit code and last line of the check
proc xor {first second {cell top}} {
    set paths [lmap name [list $first $second] {file join $::work $name.gds}]
    set code [catch {exec $::python $::check {*}$paths $cell 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "layout_xor.py did not finish: $status"
        }
        set code [lindex $status 2]
    }
    set lines [lmap line [split [string trim $output] \n] {
        if {$line eq "child process exited abnormally"} continue
        set line
    }]
    return [list $code [lindex $lines end]]
}

# SAME LAYOUT
test xor-1.1 {a layout against itself is empty} -body {
    xor plain plain
} -result {0 {XOR EMPTY over 2 layers}}

test xor-1.2 {the same shapes placed through a subcell are empty} -body {
    xor plain nested
} -result {0 {XOR EMPTY over 2 layers}}

test xor-1.3 {the same area split into other rectangles is empty} -body {
    xor split plain
} -result {0 {XOR EMPTY over 2 layers}}

# DIFFERENCES
test xor-2.1 {a shape moved by one 5 nm grid step differs} -body {
    xor plain moved
} -result {1 {XOR DIFF on 1 of 2 layers}}

test xor-2.2 {a shape on a layer the first layout lacks differs} -body {
    xor plain extra
} -result {1 {XOR DIFF on 1 of 3 layers}}

test xor-2.3 {a shape on a layer the second layout lacks differs} -body {
    xor extra plain
} -result {1 {XOR DIFF on 1 of 3 layers}}

test xor-2.4 {a renamed label differs} -body {
    xor plain renamed
} -result {1 {XOR DIFF on 1 of 2 layers}}

test xor-2.5 {a label moved by 0.1 um differs} -body {
    xor shifted plain
} -result {1 {XOR DIFF on 1 of 2 layers}}

test xor-2.6 {a label drawn twice differs from one drawn once, in both orders} -body {
    list [xor plain twice] [xor twice plain]
} -result {{1 {XOR DIFF on 1 of 2 layers}} {1 {XOR DIFF on 1 of 2 layers}}}

# INPUTS THAT MUST FAIL
test xor-3.1 {a missing file fails} -body {
    xor plain nofile
} -match glob -result {2 {XOR ERROR: cannot read *nofile.gds*}}

test xor-3.2 {a garbled file fails} -body {
    xor garbled plain
} -match glob -result {2 {XOR ERROR: cannot read *garbled.gds*}}

test xor-3.3 {a cell missing from the layouts fails} -body {
    xor plain plain readout_cell
} -match glob -result {2 {XOR ERROR: cell readout_cell is not in *plain.gds}}

test xor-3.4 {an empty cell compares nothing and fails} -body {
    xor empty empty
} -result {2 {XOR ERROR: cell top is empty in both layouts}}

test xor-3.5 {layouts in different database units fail} -body {
    xor plain coarse
} -result {2 {XOR ERROR: database units differ: 0.001 and 0.005}}

test xor-3.6 {a wrong argument count fails} -body {
    set code [catch {exec $python $check [file join $work plain.gds] 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {usage: layout_xor.py FIRST.gds SECOND.gds CELL}}

cleanupTests
