package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root checks kit_rules.py]
set cases [file join $root tests cases kit_rules]
set work [file join $root build tests kit_rules]

file delete -force $work
file mkdir $work
exec env OUT=$work $env(PYTHON_EXE) [file join $cases draw.py]

# kit_rules LAYOUT TOP ?RULES?: exit code and last line of the check
proc kit_rules {layout top {rules poly.7} {environment {}}} {
    set code [catch {exec env {*}$environment python3 $::check $layout $top {*}$rules 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "kit_rules.py did not finish: $status"
        }
        set code [lindex $status 2]
    }
    set lines [lmap line [split [string trim $output] \n] {
        if {$line eq "child process exited abnormally"} continue
        set line
    }]
    return [list $code [lindex $lines end]]
}

proc drawn {name {rules poly.7}} {
    kit_rules [file join $::work $name.gds] $name $rules
}

# report NAME: what read_report makes of a written report
proc report {name} {
    set script {
import sys
sys.path.insert(0, sys.argv[1])
import kit_rules
try:
    print(kit_rules.read_report(sys.argv[2], "cell", ["poly.7"]))
except kit_rules.Failure as failure:
    print("failure:", failure)
}
    exec python3 -c $script [file join $::root checks] [file join $::cases report_$name.xml]
}

# DIFFUSION LENGTH
test kit-rules-poly7-limit {0.25 um of diffusion on both sides of a gate passes} -body {
    drawn extension_250
} -result {0 {0 kit rule errors in extension_250}}

test kit-rules-poly7-left {0.245 um on the left fails} -body {
    drawn extension_245_left
} -result {1 {1 kit rule errors in extension_245_left}}

test kit-rules-poly7-right {0.245 um on the right fails} -body {
    drawn extension_245_right
} -result {1 {1 kit rule errors in extension_245_right}}

test kit-rules-poly7-step {a wider diffusion stepping back 0.075 um from a narrower gate 0.31 um away fails} -body {
    drawn step_235
} -result {1 {1 kit rule errors in step_235}}

test kit-rules-poly7-step-clear {the same step with the gates 0.325 um apart passes} -body {
    drawn step_250
} -result {0 {0 kit rule errors in step_250}}

test kit-rules-placements {an error in a cell placed twice counts twice} -body {
    drawn placed_twice
} -result {1 {2 kit rule errors in placed_twice}}

test kit-rules-several {every listed rule is counted} -body {
    drawn extension_245_left {poly.7 poly.8}
} -result {1 {1 kit rule errors in extension_245_left}}

# INPUTS THAT CANNOT BE CHECKED
test kit-rules-no-layout {a missing layout fails} -body {
    kit_rules [file join $work missing.gds] missing
} -result {2 {kit rules not checked: no layout *missing.gds}} -match glob

test kit-rules-garbled-layout {a file that is no layout fails} -body {
    lindex [kit_rules [file join $cases draw.py] draw] 0
} -result 2

test kit-rules-wrong-top {a top cell other than the one named fails} -body {
    kit_rules [file join $work extension_250.gds] extension_245_left
} -result {2 {kit rules not checked: the report is of top cell extension_250, expected extension_245_left}}

test kit-rules-unknown-rule {a rule the deck does not have fails} -body {
    drawn extension_250 poly.77
} -result {2 {kit rules not checked: the deck has no rule poly.77}}

test kit-rules-no-rule {a call without a rule fails} -body {
    lindex [kit_rules [file join $work extension_250.gds] extension_250 {}] 0
} -result 2

test kit-rules-wrong-kit {a kit that is not installed fails} -body {
    kit_rules [file join $work extension_250.gds] extension_250 poly.7 PDK=nokit
} -result {2 {kit rules not checked: cannot read the kit's deck:*}} -match glob

test kit-rules-no-root {an unset PDK_ROOT fails} -body {
    kit_rules [file join $work extension_250.gds] extension_250 poly.7 {-u PDK_ROOT}
} -result {2 {kit rules not checked: PDK_ROOT is not set}}

# REPORTS
test kit-rules-report {a report's errors are read with their place} -body {
    report good
} -result {{'poly.7': [(1, 'cell', '(1.500, 2.500)')]}}

test kit-rules-report-multiplicity {a garbled multiplicity fails} -body {
    report bad_multiplicity
} -result {failure: an item of poly.7 with multiplicity x1}

test kit-rules-report-unknown {an item of a rule the report does not list fails} -body {
    report unknown_rule
} -result {failure: an item of unknown rule 'poly.9'}

test kit-rules-report-no-items {a report without its items section fails} -body {
    report no_items
} -result {failure: the report has no items section}

test kit-rules-report-cut {a report cut short fails} -body {
    report cut
} -result {failure: cannot read the report:*} -match glob

cleanupTests
