package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
set work [file join $root build tests sizing]
set lock [file join $root signoff readout_column.limits.toml]
set netlist [file join $root build netlist readout_cell.spice]
set layout [file join $root build mag readout_cell.mag]
set tclsh [info nameofexecutable]

source [file join $root sizing keeper.tcl]
source [file join $root sizing decoder.tcl]
source [file join $cases keeper_sets.tcl]
source [file join $root sizing sizes.tcl]

file delete -force $work
file mkdir $work

# HELPERS

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a sizing script as a command and returns its exit status, its last
# line and whether it left a table or a report behind.
proc run_script {name args} {
    global root work tclsh
    set folder [file join $work cli [incr ::run_count]]
    file mkdir $folder
    set table [file join $folder sizes.tcl]
    set report [file join $folder sizing.rst]
    set command [list $tclsh [file join $root sizing $name.tcl] -table $table -report $report \
        -work [file join $folder runs] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    set output [string map [list "child process exited abnormally" ""] $output]
    set left [expr {[file exists $table] || [file exists $report]}]
    return [list $status [lindex [split [string trim $output] \n] end] $left]
}
set run_count 0

# A folder holding one program, so PATH can lack ngspice.
proc bare_path {} {
    global work
    set folder [file join $work bare]
    file mkdir $folder
    return $folder
}

# CORNERS

test corners-lock {the locked corners are read in order} -body {
    lmap corner [sizing::read_corners $lock] { dict get $corner name }
} -result {tt ss_cold ss_hot fs_cold sf_hot_low ff_hot ff_hot_low}

test corners-values {a corner keeps its process, supply and temperature} -body {
    set corner [lindex [sizing::read_corners $lock] 5]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
} -result {ff 1.4 125}

test corners-grid {the grid adds the crossing points not locked} -body {
    set points [sizing::grid [sizing::read_corners $lock]]
    set names [lmap point $points { dict get $point name }]
    list [llength $points] [llength [lsort -unique $names]] [lsearch -inline $names sf_1v4_125c] \
        [lsearch -inline $names sf_1v0_125c] [lsearch -inline $names tt_1v0_m40c]
} -result {21 21 sf_1v4_125c {} tt_1v0_m40c}

test corners-nokit {a process that the model library lacks fails} -body {
    sizing::check_processes [sizing::read_corners [file join $cases corners_nokit.toml]] \
        [sizing::model_library]
} -returnCodes error -match glob -result {corner nokit_hot: process nokit is not a section of *}

test corners-unknown {an unknown corner name fails} -body {
    sizing::pick [sizing::read_corners $lock] {tt nokit}
} -returnCodes error -result {unknown corner nokit}

test corners-garbled {an unreadable corner line fails} -body {
    sizing::read_corners [file join $cases corners_garbled.toml]
} -returnCodes error -match glob -result {*:4: cannot read value of vdd in 'vdd = 1,2'}

test corners-short {a corner without a supply fails} -body {
    sizing::read_corners [file join $cases corners_short.toml]
} -returnCodes error -match glob -result {*: a corner has no vdd}

test corners-none {a file without corners fails} -body {
    sizing::read_corners [file join $cases corners_none.toml]
} -returnCodes error -match glob -result {no \[\[corner\]\] table in *}

test corners-missing {a missing corner file fails} -body {
    sizing::read_corners [file join $cases nothing.toml]
} -returnCodes error -match glob -result {corner file * not found}

# PRINTED VALUES

test values-clean {printed values are read as numbers} -body {
    sizing::read_values [read_file [file join $cases clean_op.txt]] {pd_off pd_on bus_15}
} -result {pd_off 2.73892e-12 pd_on 0.0001823601 bus_15 4.10838e-11}

test values-garbled {a garbled operating-point line fails} -body {
    sizing::read_values [read_file [file join $cases garbled_op.txt]] {pd_off pd_on bus_15}
} -returnCodes error -result {cannot read value of pd_on in line 'pd_on = 1.8236O1e-04'}

test values-nan {a value that is not a finite number fails} -body {
    sizing::read_values "pd_off = nan\npd_on = 1e-4\n" {pd_off pd_on}
} -returnCodes error -result {cannot read value of pd_off in line 'pd_off = nan'}

test values-infinite {an infinite value fails} -body {
    sizing::read_values "pd_off = 1e-9\npd_on = -inf\n" {pd_off pd_on}
} -returnCodes error -result {cannot read value of pd_on in line 'pd_on = -inf'}

test values-missing {a value that was not printed fails} -body {
    sizing::read_values [read_file [file join $cases clean_op.txt]] {pd_off pd_on k0_hold}
} -returnCodes error -result {value k0_hold not printed}

test values-twice {a value printed twice fails} -body {
    sizing::read_values [read_file [file join $cases twice_op.txt]] {pd_off pd_on bus_15}
} -returnCodes error -result {value pd_off printed twice}

test log-empty {an empty log is a failed run} -body {
    sizing::log_problem "  \n"
} -result {empty log}

test log-measure {a failed measurement is a failed run} -body {
    sizing::log_problem "tran done\n meas tran t when v(a)=0.5 rise=1 failed!\n"
} -result {log says 'meas tran t when v(a)=0.5 rise=1 failed!'}

test log-error {an ngspice error line is a failed run} -body {
    sizing::log_problem "Error: unknown subckt: x1 a b nothere\n"
} -result {log says 'Error: unknown subckt: x1 a b nothere'}

# NGSPICE RUNS

test ngspice-fails {a deck that ngspice rejects fails the run} -body {
    sizing::run_decks [file join $work failing] \
        [dict create broken "* broken deck\nx1 a b nothere\n.control\nop\n.endc"] 1
} -returnCodes error -match glob -result {ngspice runs failed in *broken: *}

test ngspice-jobs {no parallel runs at all is refused before anything runs} -body {
    sizing::run_decks [file join $work nothing] [dict create one "* one\n.control\nop\n.endc"] 0
} -returnCodes error -result {the number of parallel runs must be a whole number of at least 1, not '0'}

test ngspice-missing-keeper {without ngspice the keeper script fails and writes nothing} -body {
    set saved $env(PATH)
    set env(PATH) [bare_path]
    try {
        run_script keeper -only tt
    } finally {
        set env(PATH) $saved
    }
} -result {1 {keeper: ngspice not found on PATH} 0}

test ngspice-missing-decoder {without ngspice the decoder script fails and writes nothing} -body {
    set saved $env(PATH)
    set env(PATH) [bare_path]
    try {
        run_script decoder -only tt
    } finally {
        set env(PATH) $saved
    }
} -result {1 {decoder: ngspice not found on PATH} 0}

test cli-nokit-keeper {a corner file with the process nokit fails the keeper script} -body {
    run_script keeper -corners [file join $cases corners_nokit.toml]
} -match glob -result {1 {keeper: corner nokit_hot: process nokit is not a section of *} 0}

test cli-nokit-decoder {the corner name nokit fails the decoder script} -body {
    run_script decoder -only nokit
} -result {1 {decoder: unknown corner nokit} 0}

test cli-option {an unknown option fails} -body {
    run_script keeper -corner tt
} -match glob -result {1 {keeper: unknown option -corner, known are *} 0}

# NETLIST AND LAYOUT

test card-pulldown {the drawn pull-down is read from the cell netlist} -body {
    set devices [sizing::transistors $netlist readout_cell {expr {[dict get $device drain] eq "hitor"}}]
    lmap device $devices { list [dict get $device gate] [dict get $device model] [dict get $device w] [dict get $device l] }
} -result {{hit sky130_fd_pr__nfet_01v8_lvt 1 0.15}}

test card-two {two devices on hitor fail the keeper script before any run} -body {
    run_script keeper -only tt -netlist [file join $cases two_hitor.spice]
} -result {1 {keeper: expected one device on hitor in readout_cell, found 2} 0}

test card-width {a card without a width fails} -body {
    sizing::transistors [file join $cases no_width.spice] readout_cell {expr 1}
} -returnCodes error -match glob -result {XMor1: no number for W in *}

test card-netlist {a missing netlist fails} -body {
    sizing::cards [file join $cases nothing.spice] readout_cell
} -returnCodes error -match glob -result {netlist * not found, build it with make first}

test mag-size {the layout size is the extent of its rectangles} -body {
    sizing::mag_size [file join $cases cell.mag]
} -result {25.0 20.0}

test mag-empty {a layout without rectangles fails} -body {
    sizing::mag_size [file join $cases empty.mag]
} -returnCodes error -match glob -result {*empty.mag: no rectangles}

test mag-missing {a missing layout fails} -body {
    sizing::mag_size [file join $cases nothing.mag]
} -returnCodes error -match glob -result {layout * not found, build it with make first}

# SHARED OUTPUT

test merge-order {sections stand in one order whichever script wrote last} -body {
    set first [file join $work merge_first.txt]
    set second [file join $work merge_second.txt]
    foreach {path names} [list $first {keeper decoder} $second {decoder keeper}] {
        file delete $path
        foreach name $names {
            sizing::write_all [list $path [sizing::merge $path "# head" "# section" $name "set $name 1" {keeper decoder}]]
        }
    }
    list [expr {[read_file $first] eq [read_file $second]}] [read_file $first]
} -result {1 {# head

# section keeper
set keeper 1

# section decoder
set decoder 1
}}

test merge-replace {a script replaces only its own section} -body {
    set path [file join $work merge_replace.txt]
    file delete $path
    sizing::write_all [list $path [sizing::merge $path "# head" "# section" keeper "set keeper 1" {keeper decoder}]]
    sizing::write_all [list $path [sizing::merge $path "# head" "# section" decoder "set decoder 1" {keeper decoder}]]
    sizing::write_all [list $path [sizing::merge $path "# head" "# section" keeper "set keeper 2" {keeper decoder}]]
    read_file $path
} -result {# head

# section keeper
set keeper 2

# section decoder
set decoder 1
}

# KEEPER DECISION

proc one_keeper {measured} {
    return [dict get [keeper::judge $measured {k0 {w 1 l 2}}] k0 meets]
}

test keeper-hold-below {a hold margin just under 10 fails} -body {
    one_keeper [dict get $bounds hold_below]
} -result 0

test keeper-hold-above {a hold margin just over 10 passes} -body {
    one_keeper [dict get $bounds hold_above]
} -result 1

test keeper-fight-above {a fight ratio just over 0.2 fails} -body {
    one_keeper [dict get $bounds fight_above]
} -result 0

test keeper-fight-below {a fight ratio just under 0.2 passes} -body {
    one_keeper [dict get $bounds fight_below]
} -result 1

test keeper-none {no size meeting both bounds fails} -body {
    keeper::choose [keeper::judge [dict get $bounds hold_below] {k0 {w 1 l 2}}]
} -returnCodes error -result {no keeper size meets both bounds (hold margin at least 10, fight ratio at most 0.2)}

test keeper-leak-sf {the leakiest corner comes from the numbers, sf leaking most} -body {
    set measured [dict get $leakage sf_worst]
    set judged [keeper::judge $measured {k0 {w 1 l 2}}]
    list [keeper::leakiest $measured] [dict get $judged k0 margin_at]
} -result {sf_hot_low sf_hot_low}

test keeper-leak-ff {the leakiest corner comes from the numbers, ff leaking most} -body {
    set measured [dict get $leakage ff_worst]
    set judged [keeper::judge $measured {k0 {w 1 l 2}}]
    list [keeper::leakiest $measured] [dict get $judged k0 margin_at]
} -result {ff_hot ff_hot}

test keeper-balance {the keeper with room against both bounds is chosen} -body {
    keeper::choose [keeper::judge $balance {k0 {w 1 l 2} k1 {w 1 l 2}}]
} -result k1

test keeper-tie-first {of equal keepers the smaller gate wins, smaller listed first} -body {
    set measured [dict create hot {pd_off 1e-9 pd_on 1e-4 k0_hold 1e-6 k0_fight 1e-5 k1_hold 1e-6 k1_fight 1e-5}]
    keeper::choose [keeper::judge $measured {k0 {w 0.5 l 2} k1 {w 1 l 2}}]
} -result k0

test keeper-tie-second {of equal keepers the smaller gate wins, smaller listed second} -body {
    set measured [dict create hot {pd_off 1e-9 pd_on 1e-4 k0_hold 1e-6 k0_fight 1e-5 k1_hold 1e-6 k1_fight 1e-5}]
    keeper::choose [keeper::judge $measured {k0 {w 1 l 2} k1 {w 0.5 l 2}}]
} -result k1

test keeper-sign {a current of the wrong sign fails} -body {
    keeper::check_currents [dict create hot {pd_off 1e-9 pd_on -1e-4}]
} -returnCodes error -result {corner hot: pd_on is -0.0001, a current of the wrong sign}

test keeper-sum-high {a bus 5.01 % above the 15-device sum fails} -body {
    keeper::check_sum [dict create hot [dict create pd_off 1e-9 bus_15 [expr {15e-9 * 1.0501}]]] hot
} -returnCodes error -result {corner hot: 15 pull-downs on one bus leak 1.58e-08 A against 1.5e-08 A summed, 5.0 %}

test keeper-sum-low {a bus 5.01 % below the 15-device sum fails} -body {
    keeper::check_sum [dict create hot [dict create pd_off 1e-9 bus_15 [expr {15e-9 * 0.9499}]]] hot
} -returnCodes error -result {corner hot: 15 pull-downs on one bus leak 1.42e-08 A against 1.5e-08 A summed, -5.0 %}

test keeper-sum-inside {a bus 4.99 % off the 15-device sum passes} -body {
    list [format %.4f [keeper::check_sum [dict create hot [dict create pd_off 1e-9 bus_15 [expr {15e-9 * 1.0499}]]] hot]] \
        [format %.4f [keeper::check_sum [dict create hot [dict create pd_off 1e-9 bus_15 [expr {15e-9 * 0.9501}]]] hot]]
} -result {0.0499 -0.0499}

# PRECHARGE DECISION

# Pull-down leakage at two points, in A: 16 of them leak 16 nA at hot and
# 8 nA at low, so the off bound sits at 4 nA and 2 nA.
set pulldowns {hot {pd_off 1e-9} low {pd_off 0.5e-9} cold {pd_off 1e-15}}
set stacks {p0 {w 4 l 4}}

proc one_stack {off_hot off_low charge} {
    set measured [dict create \
        hot [dict create p0_off $off_hot p0_charge 5e-9] \
        low [dict create p0_off $off_low p0_charge 6e-9] \
        cold [dict create p0_off 1e-15 p0_charge $charge]]
    return [dict get [precharge::judge $measured $::pulldowns {hot low} $::stacks] p0]
}

test precharge-share-over {an off current 0.1 % over a quarter of the pull-downs' fails the bound} -body {
    dict get [one_stack 1e-9 2.002e-9 8e-9] holds
} -result 0

test precharge-share-under {an off current 0.1 % under a quarter of the pull-downs' holds the bound} -body {
    dict get [one_stack 3.996e-9 1.998e-9 8e-9] holds
} -result 1

test precharge-share-worst-first {the larger share is taken, listed first} -body {
    set result [one_stack 3.68e-9 1e-9 8e-9]
    list [format %.3f [dict get $result share]] [dict get $result share_at]
} -result {0.230 hot}

test precharge-share-worst-second {the larger share is taken, listed second} -body {
    set result [one_stack 1e-9 1.84e-9 8e-9]
    list [format %.3f [dict get $result share]] [dict get $result share_at]
} -result {0.230 low}

test precharge-pulse-over {a charge 0.1 % over the pulse is outside it} -body {
    dict get [one_stack 1e-9 1e-9 10.01e-9] within
} -result 0

test precharge-pulse-under {a charge 0.1 % under the pulse is inside it} -body {
    dict get [one_stack 1e-9 1e-9 9.99e-9] within
} -result 1

test precharge-slowest {the slowest corner comes from the numbers} -body {
    set slow [one_stack 1e-9 1e-9 8e-9]
    set fast [one_stack 1e-9 1e-9 4e-9]
    list [dict get $slow charge_at] [dict get $fast charge_at]
} -result {cold low}

proc two_stacks {first second} {
    set measured {}
    foreach point {hot low cold} {
        dict set measured $point [dict create p0_off 1e-9 p0_charge [lindex $first 0] \
            p1_off 1e-9 p1_charge [lindex $second 0]]
    }
    return [precharge::choose [precharge::judge $measured $::pulldowns {hot low} \
        [list p0 [lindex $first 1] p1 [lindex $second 1]]]]
}

test precharge-fastest-first {the fastest stack that holds the bound is chosen, listed first} -body {
    two_stacks {20e-9 {w 4 l 4}} {30e-9 {w 2 l 4}}
} -result p0

test precharge-fastest-second {the fastest stack that holds the bound is chosen, listed second} -body {
    two_stacks {30e-9 {w 2 l 4}} {20e-9 {w 4 l 4}}
} -result p1

test precharge-near-first {a smaller gate 4.9 % slower than the fastest is chosen, listed first} -body {
    two_stacks {20.98e-9 {w 4 l 4}} {20e-9 {w 8 l 6}}
} -result p0

test precharge-near-second {a smaller gate 4.9 % slower than the fastest is chosen, listed second} -body {
    two_stacks {20e-9 {w 8 l 6}} {20.98e-9 {w 4 l 4}}
} -result p1

test precharge-far {a smaller gate 5.1 % slower than the fastest is passed over} -body {
    list [two_stacks {21.02e-9 {w 4 l 4}} {20e-9 {w 8 l 6}}] [two_stacks {20e-9 {w 8 l 6}} {21.02e-9 {w 4 l 4}}]
} -result {p1 p0}

test precharge-tie-first {of equal gates the faster wins, faster listed first} -body {
    two_stacks {20e-9 {w 4 l 4}} {20.5e-9 {w 8 l 2}}
} -result p0

test precharge-tie-second {of equal gates the faster wins, faster listed second} -body {
    two_stacks {20.5e-9 {w 8 l 2}} {20e-9 {w 4 l 4}}
} -result p1

test precharge-leaky-fast {a faster stack over the off bound is passed over} -body {
    set measured {}
    foreach point {hot low cold} {
        dict set measured $point {p0_off 2.1e-9 p0_charge 5e-9 p1_off 1e-9 p1_charge 40e-9}
    }
    precharge::choose [precharge::judge $measured $pulldowns {hot low} {p0 {w 8 l 1} p1 {w 4 l 4}}]
} -result p1

test precharge-none {no stack within the off bound fails} -body {
    precharge::choose [dict create p0 [one_stack 1e-9 2.1e-9 8e-9]]
} -returnCodes error -result {no precharge stack keeps its off current within 0.25 of the 16 pull-downs' at ff, 125 C}

test precharge-sign {an off current of the wrong sign fails} -body {
    one_stack 1e-9 -1e-9 8e-9
} -returnCodes error -result {corner low: p0_off is -1e-09, a current of the wrong sign}

test precharge-time {a charge time that is not positive fails} -body {
    one_stack 1e-9 1e-9 0
} -returnCodes error -result {corner cold: p0_charge is 0, not a positive time}

test precharge-unrun {a bounded corner that was not run fails} -body {
    precharge::judge [dict create hot {p0_off 1e-9 p0_charge 5e-9}] $pulldowns {hot low} $stacks
} -returnCodes error -result {corner low, where the precharge off current is bounded, was not run}

test precharge-bounded {the bound applies at ff, 125 C, read from the corners' parameters} -body {
    precharge::bounded [sizing::grid [sizing::read_corners $lock]]
} -result {ff_hot ff_hot_low}

test precharge-bounded-none {corners without ff at 125 C fail} -body {
    precharge::bounded [sizing::pick [sizing::read_corners $lock] {tt ss_cold}]
} -returnCodes error -result {no point at ff, 125 C, where the precharge off current is bounded}

test precharge-multiplied {the pull-down card carries the count as its multiplier} -body {
    set card [sizing::instance [precharge::multiplied [keeper::pulldown $netlist] 16] xpd bus vss vss vss]
    list [regexp -all {(^|\s)m=16(\s|$)} $card] [regexp -all {(^|\s)m=} $card]
} -result {1 1}

test precharge-multiplied-none {a card without a multiplier fails} -body {
    precharge::multiplied {name XMor1 parameters {W=1 L=0.15}} 16
} -returnCodes error -result {XMor1: expected one m= in 'W=1 L=0.15'}

# DECODER DECISION

# Device figures of one corner, in A per um and F per um.
proc corner_figures {scale} {
    return [dict create vdd 1.0 n [expr {1e-4 * $scale}] p [expr {2.5e-5 * $scale}] \
        stack [expr {5e-5 * $scale}] n_gate 6e-16 p_gate 1.8e-15 n_drain 7e-16 p_drain 7e-16 \
        row_sel_gate 5e-16 row_sel_b_gate 1.5e-15]
}

proc corner_lines {f} {
    return [decoder::line_loads $f {25.0 20.0}]
}

test decoder-worst-first {the worst path is found when it is listed first} -body {
    decoder::worst {a 2e-9 b 1e-9}
} -result a

test decoder-worst-second {the worst path is found when it is listed second} -body {
    decoder::worst {a 1e-9 b 2e-9}
} -result b

test decoder-slow-first {sizes follow the slower corner, listed first} -body {
    set corners [dict create slow [corner_figures 0.8] fast [corner_figures 1.0]]
    set lines [dict create slow [corner_lines [corner_figures 0.8]] fast [corner_lines [corner_figures 1.0]]]
    dict get [decoder::choose $corners $lines {3}] corner
} -result slow

test decoder-slow-second {sizes follow the slower corner, listed second} -body {
    set corners [dict create fast [corner_figures 1.0] slow [corner_figures 0.8]]
    set lines [dict create fast [corner_lines [corner_figures 1.0]] slow [corner_lines [corner_figures 0.8]]]
    dict get [decoder::choose $corners $lines {3}] corner
} -result slow

test decoder-budget {a decoder slower than its share fails} -body {
    set f [corner_figures 0.02]
    decoder::choose [dict create slow $f] [dict create slow [corner_lines $f]] {3}
} -returnCodes error -match glob -result {no fan-out gives a decoder within 2 ns, the fastest is * ns at slow}

test decoder-pin {a decoder whose address pin is loaded too much fails} -body {
    set f [corner_figures 1.0]
    decoder::choose [dict create slow $f] [dict create slow [corner_lines $f]] {1.2}
} -returnCodes error -result {no fan-out keeps an address input within 30 fF}

# The delay scales with one over the currents and the sizes do not, so a
# corner can be put just past the share.
proc at_share {factor} {
    set f [corner_figures 1.0]
    set lines [dict create slow [corner_lines $f]]
    set delay [dict get [decoder::choose [dict create slow $f] $lines {3}] delay]
    set scale [expr {$delay / (2e-9 * $factor)}]
    set f [corner_figures $scale]
    return [decoder::choose [dict create slow $f] [dict create slow [corner_lines $f]] {3}]
}

test decoder-share-over {a decoder predicted 0.1 % over its share fails} -body {
    at_share 1.001
} -returnCodes error -result {no fan-out gives a decoder within 2 ns, the fastest is 2 ns at slow}

test decoder-share-under {a decoder predicted 0.1 % under its share passes} -body {
    format %.4f [expr {[dict get [at_share 0.999] delay] * 1e9}]
} -result 1.9980

proc at_pin {factor} {
    set f [corner_figures 1.0]
    set lines [dict create slow [corner_lines $f]]
    set load [dict get [decoder::choose [dict create slow $f] $lines {3}] pin]
    set saved $decoder::pin
    set decoder::pin [expr {$load * $factor}]
    try {
        return [dict get [decoder::choose [dict create slow $f] $lines {3}] fanout]
    } finally {
        set decoder::pin $saved
    }
}

test decoder-pin-over {an address pin 0.1 % over its limit fails} -body {
    at_pin 0.999
} -returnCodes error -match glob -result {no fan-out keeps an address input within * fF}

test decoder-pin-under {an address pin 0.1 % under its limit passes} -body {
    at_pin 1.001
} -result 3

test decoder-fanout-order {the fastest fan-out wins in either order of the list} -body {
    set f [corner_figures 1.0]
    set corners [dict create slow $f]
    set lines [dict create slow [corner_lines $f]]
    list [dict get [decoder::choose $corners $lines {3 4}] fanout] [dict get [decoder::choose $corners $lines {4 3}] fanout]
} -result {3 3}

test decoder-transient-over {a transient 0.1 % over the share fails} -body {
    decoder::check_budget {tt {a_sel 1e-9 a_selb 1.2e-9 address_comp_rise 3e-9} slow {a_sel 2.002e-9 a_selb 1e-9}}
} -returnCodes error -result {the sized decoder takes 2.0020 ns on a_sel at slow in the transient, over 2 ns}

test decoder-transient-under {a transient 0.1 % under the share passes, stage delays aside} -body {
    decoder::check_budget {tt {a_sel 1e-9 a_selb 1.998e-9 address_comp_rise 3e-9}}
} -result {}

test decoder-figure {a device figure that is not positive fails} -body {
    decoder::figures {n_high 1e-5 n_low 1e-6 p_high 1e-5 p_low 1e-6 stack_high 1e-5 stack_low 1e-6
        n_gate 6e-16 p_gate 0 n_drain 7e-16 p_drain 7e-16 row_sel_gate 5e-16 row_sel_b_gate 1.5e-15} 1.0
} -returnCodes error -result {device figure p_gate is 0}

# Hand calculation of one path: the release of row_sel_b after a falling
# bit, four stages, each C * vdd / (2 I) with the loads written out.
test decoder-hand {the predicted delay of one path equals a hand calculation} -body {
    set f [corner_figures 1.0]
    set lines [corner_lines $f]
    set sizes {
        address_comp {kind inv wn 2 wp 4} address_true {kind inv wn 1 wp 2}
        predecode_nand {kind nand wn 2 wp 2} predecode_inv {kind inv wn 4 wp 8}
        row_nand {kind nand wn 2 wp 2} drive_s {kind inv wn 1 wp 2}
    }
    # input capacitance: 0.6 fF per um of nfet and 1.8 fF per um of pfet
    set inv1 [expr {1 * 0.6e-15 + 2 * 1.8e-15}]
    set inv4 [expr {4 * 0.6e-15 + 8 * 1.8e-15}]
    set nand2 [expr {2 * 0.6e-15 + 2 * 1.8e-15}]
    # address_comp rises with 4 um of pfet into two NAND2, address_true and its drains
    set t1 [expr {(2 * $nand2 + $inv1 + (2 + 4) * 7e-16) * 1.0 / (2 * 4 * 2.5e-5)}]
    # address_true falls with 1 um of nfet into two NAND2
    set t2 [expr {(2 * $nand2 + (1 + 2) * 7e-16) / (2 * 1 * 1e-4)}]
    # predecode_nand rises with one 2 um pfet into the predecoder inverter, two pfet drains
    set t3 [expr {($inv4 + (2 + 2 * 2) * 7e-16) / (2 * 2 * 2.5e-5)}]
    # predecode_inv falls with 4 um of nfet into four row NAND2 and 320 um of wire
    set t4 [expr {(4 * $nand2 + 320 * 0.26e-15 + (4 + 8) * 7e-16) / (2 * 4 * 1e-4)}]
    # row_nand rises with one 2 um pfet into row_sel_b and the row_sel inverter
    set t5 [expr {(4 * 1.5e-15 + 100 * 0.26e-15 + $inv1 + (2 + 2 * 2) * 7e-16) / (2 * 2 * 2.5e-5)}]
    set hand [expr {$t1 + $t2 + $t3 + $t4 + $t5}]
    set model [dict get [decoder::predict $sizes $f $lines] fall_release_selb]
    format %.4f [expr {$model / $hand}]
} -result 1.0000

test decoder-agree-high {a simulation 1.401 times the prediction fails} -body {
    decoder::compare {a 1e-9 b 1e-9} {a 1e-9 b 1.401e-9}
} -returnCodes error -result {path b: simulated 1.4e+03 ps against 1e+03 ps predicted, outside a factor of 1.4}

test decoder-agree-low {a simulation 1.401 times faster than the prediction fails} -body {
    decoder::compare {a 1.401e-9 b 1e-9} {a 1e-9 b 1e-9}
} -returnCodes error -result {path a: simulated 1e+03 ps against 1.4e+03 ps predicted, outside a factor of 1.4}

test decoder-agree-inside {ratios just inside 1.4 either way pass} -body {
    dict map {path ratio} [decoder::compare {a 1e-9 b 1.399e-9} {a 1.399e-9 b 1e-9}] { format %.3f $ratio }
} -result {a 1.399 b 0.715}

test decoder-edges-right {stage delays that fit as predicted pass} -body {
    dict map {key value} [decoder::compare_edges {inv {rise 2e-10 fall 1e-10}} {inv_rise 1.8e-10 inv_fall 1.2e-10}] {
        format %.3f $value
    }
} -result {fit 0.144 swapped 0.549}

test decoder-edges-swapped {stage delays that fit better swapped fail} -body {
    decoder::compare_edges {inv {rise 1e-10 fall 2e-10}} {inv_rise 1.8e-10 inv_fall 1.2e-10}
} -returnCodes error -result {stage delays fit the transient no better than with rise and fall swapped (0.549 against 0.144)}

# SECOND SIMULATIONS
# At tt, the currents and capacitances that the scripts take from operating
# points are measured again from transients: the keeper charging 1 pF across
# the hold point (its own channel adds some fF), the pull-down discharging 1 pF across vdd/2, and
# the charge into an inverter's input over a full swing.

set tt [sizing::pick [sizing::read_corners $lock] tt]
set library [sizing::model_library]
set pulldown [keeper::pulldown $netlist]
set keeper_size [dict create w [dict get $::sizes::keeper w] l [dict get $::sizes::keeper l]]
lassign [keeper::deck [lindex $tt 0] $library $pulldown [list k0 $keeper_size]] keeper_deck keeper_names
lassign [decoder::measure_deck [lindex $tt 0] $library [decoder::row_loads $netlist]] decoder_deck decoder_names

set header [sizing::header "second simulation" [lindex $tt 0] $library]
set charge [join [list $header \
    "cload h 0 1p" \
    [keeper::pfet xkeep h [dict get $keeper_size w] [dict get $keeper_size l]] \
    ".ic v(h)={0.85*vdd}" \
    ".control" "tran 1n 4u uic" \
    "meas tran t_low when v(h)={0.88*vdd} rise=1" \
    "meas tran t_high when v(h)={0.92*vdd} rise=1" \
    "meas tran supply find v(vdd) at=1n" \
    "let hold_current = 1e-12 * 0.04 * supply / (t_high - t_low)" \
    "print hold_current" ".endc"] \n]
set discharge [join [list $header \
    "cload bus 0 1p" \
    [sizing::instance $pulldown xpd bus vdd vss vss] \
    ".ic v(bus)={vdd}" \
    ".control" "tran 1p 6n uic" \
    "meas tran t_high when v(bus)={0.55*vdd} fall=1" \
    "meas tran t_low when v(bus)={0.45*vdd} fall=1" \
    "meas tran supply find v(vdd) at=1n" \
    "let on_current = 1e-12 * 0.1 * supply / (t_low - t_high)" \
    "print on_current" ".endc"] \n]
set gate [join [list $header \
    "vin in 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)" \
    [decoder::device xn out in vss vss n] [decoder::device xp out in vdd vdd p] \
    "cout out 0 2f" \
    ".control" "tran 1p 5n" \
    "meas tran q_rise integ i(vin) from=0.5n to=2.5n" \
    "meas tran q_fall integ i(vin) from=2.5n to=4.5n" \
    "meas tran supply find v(vdd) at=0.5n" \
    "let gate_charge = (q_fall - q_rise) / (2 * supply)" \
    "print gate_charge" ".endc"] \n]

set second_failed [catch {
    sizing::run_decks [file join $work second] [dict create keeper $keeper_deck decoder $decoder_deck \
        charge $charge discharge $discharge gate $gate] 5
} second]

proc second {deck names} {
    if {$::second_failed} {
        error "second simulations failed: $::second"
    }
    return [sizing::read_values [dict get $::second $deck] $names]
}

test second-hold {the keeper's hold current agrees with a charging transient within 5 %} -body {
    set op [dict get [second keeper $keeper_names] k0_hold]
    set transient [dict get [second charge hold_current] hold_current]
    set ratio [expr {$transient / $op}]
    list [expr {abs($ratio - 1) < 0.05}] [format %.3f $ratio]
} -match glob -result {1 *}

test second-on {the pull-down's on current agrees with a discharging transient within 5 %} -body {
    set op [dict get [second keeper $keeper_names] pd_on]
    set transient [dict get [second discharge on_current] on_current]
    set ratio [expr {$transient / $op}]
    list [expr {abs($ratio - 1) < 0.05}] [format %.3f $ratio]
} -match glob -result {1 *}

test second-gate {the gate capacitance agrees with the charge of a full swing within 10 %} -body {
    set values [second decoder $decoder_names]
    set op [expr {[dict get $values n_gate] + [dict get $values p_gate]}]
    set transient [dict get [second gate gate_charge] gate_charge]
    set ratio [expr {$transient / $op}]
    list [expr {abs($ratio - 1) < 0.1}] [format %.3f $ratio]
} -match glob -result {1 *}

# PLANTED MODEL BUGS
# Each patch, whose first line says it is a deliberate test bug, goes into a
# copy of the scripts; the copy sizes and simulates the decoder at tt, and
# the comparison with the transient must refuse it. The three run at once.

set planted {}
foreach name {swapped_edge double_load half_load} {
    set copy [file join $work planted $name]
    file delete -force $copy
    file mkdir $copy/sizing
    foreach script {lib.tcl keeper.tcl decoder.tcl} {
        file copy [file join $root sizing $script] $copy/sizing
    }
    if {[catch {exec patch -s -d $copy -p1 -i [file join $cases $name.patch]} message]} {
        dict set planted $name [list error "patch failed: $message"]
        continue
    }
    set command [list $tclsh $copy/sizing/decoder.tcl -only tt -corners $lock -netlist $netlist \
        -layout $layout -table $copy/sizes.tcl -report $copy/sizing.rst -work $copy/runs]
    dict set planted $name [list pipe [open |[list {*}$command 2>@1] r]]
}

proc planted {name} {
    lassign [dict get $::planted $name] kind value
    if {$kind eq "error"} {
        return $value
    }
    set output [read $value]
    set status [catch {close $value}]
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test planted-swapped-edge {a model that swaps rising and falling drive is refused} -body {
    planted swapped_edge
} -match regexp -result {^1 \{decoder: (path \w+: simulated .* outside a factor of 1.4|stage delays fit the transient no better than with rise and fall swapped .*)\}$}

test planted-double-load {a model that doubles every load is refused} -body {
    planted double_load
} -match glob -result {1 {decoder: path *: simulated * ps against * ps predicted, outside a factor of 1.4}}

test planted-half-load {a model that halves every load is refused} -body {
    planted half_load
} -match glob -result {1 {decoder: path *: simulated * ps against * ps predicted, outside a factor of 1.4}}

cleanupTests
