package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root checks pixel_flags.tcl]
set limits [file join $root tests cases pixel_flags limits.toml]
set fixture [file join $root tests fixtures pixel_tt_figures.txt]
set flags {second_event_ignored reset_clears_hit}
file mkdir [file join $root build tests pixel_flags]
configure -tmpdir [file join $root build tests pixel_flags]

# RUN FOLDERS
# Each run folder starts from the figures of a real pixel run, with the
# flag lines replaced as a case asks.
proc runs {name changes} {
    global fixture flags
    set folder [makeDirectory $name]
    set file [open $fixture]
    set base [read $file]
    close $file
    foreach run {slow fast slow_sample_1} {
        set text $base
        if {[dict exists $changes $run]} {
            foreach {pattern replacement} [dict get $changes $run] {
                regsub -line -all $pattern $text $replacement text
            }
        }
        file mkdir [file join $folder $run]
        set out [open [file join $folder $run run.log] w]
        puts -nonewline $out $text
        close $out
    }
    return $folder
}

proc verdict {folder {limits ""}} {
    global check flags
    if {$limits eq ""} { set limits $::limits }
    set status [catch {exec tclsh $check $folder $limits {*}$flags} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] {child process exited abnormally}]
    return [list $status [lindex $lines end]]
}

# CASES
test flags-pass {every run prints both flags as 1} -body {
    verdict [runs pass {}]
} -match glob -result {0 {PIXEL FLAGS PASS: * at 2 corners and 1 samples}}

test flags-first-corner {a zero at the first corner} -body {
    verdict [runs first {slow {{^second_event_ignored = .*$} {second_event_ignored = 0.0000000000e+00}}}]
} -match glob -result {1 {*second_event_ignored = 0.0000000000e+00 in */slow/run.log}}

test flags-last-corner {a zero at the last corner} -body {
    verdict [runs last {fast {{^reset_clears_hit = .*$} {reset_clears_hit = 0.0000000000e+00}}}]
} -match glob -result {1 {*reset_clears_hit = 0.0000000000e+00 in */fast/run.log}}

test flags-sample {a zero in a mismatch sample} -body {
    verdict [runs sample {slow_sample_1 {{^second_event_ignored = .*$} {second_event_ignored = 0}}}]
} -match glob -result {1 {*slow_sample_1/run.log}}

test flags-just-below {a value just below 1 is not a pass} -body {
    verdict [runs below {fast {{^second_event_ignored = .*$} {second_event_ignored = 9.9990000000e-01}}}]
} -match glob -result {1 {*second_event_ignored = 9.9990000000e-01*}}

test flags-missing-line {a flag that was never printed} -body {
    verdict [runs missing {slow {{^reset_clears_hit = .*\n} {}}}]
} -match glob -result {1 {*reset_clears_hit is missing*}}

test flags-garbled {a flag that is not a number} -body {
    verdict [runs garbled {fast {{^reset_clears_hit = .*$} {reset_clears_hit = 1x}}}]
} -match glob -result {1 {*not a number*}}

test flags-unparsed {a flag line with no value} -body {
    verdict [runs unparsed {fast {{^reset_clears_hit = .*$} {reset_clears_hit =}}}]
} -match glob -result {1 {*unparsed line*}}

test flags-twice {a flag printed twice} -body {
    verdict [runs twice {slow {{^(second_event_ignored = .*)$} "\\1\n\\1"}}]
} -match glob -result {1 {*printed twice*}}

test flags-missing-corner {a corner without a run} -body {
    set folder [runs nocorner {}]
    file delete -force [file join $folder fast]
    verdict $folder
} -match glob -result {1 {*fast/run.log cannot be read}}

test flags-missing-folder {no run folder at all} -body {
    verdict [file join [temporaryDirectory] nowhere]
} -match glob -result {1 {*does not exist}}

test flags-no-corners {limits without corners} -body {
    set empty [makeFile {kind = "analog"} empty.toml]
    verdict [runs nolimits {}] $empty
} -match glob -result {1 {*no corner in*}}

test flags-locked-corners {the locked limits name seven corners} -body {
    verdict [runs locked {}] [file join $root signoff readout_column.limits.toml]
} -match glob -result {1 {*/tt/run.log cannot be read}}

cleanupTests
