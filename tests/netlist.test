package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases netlist]
set work [file join $root build tests netlist]
set magic [list magic -dnull -noconsole \
    -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
namespace eval kaklet {}
source [file join $root layout kaklet netlist.tcl]

file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name.spice]
}

# PORTS
test netlist-ports {ports stop at the first parameter} -body {
    list [kaklet::subckt_ports [case two] inv] [kaklet::subckt_ports [case two] pair]
} -result {{a y vdd vss} {in out vdd vss}}

test netlist-no-cell {a cell that is not in the file fails} -body {
    kaklet::subckt_ports [case two] nokit_cell
} -returnCodes error -match glob -result {no .subckt nokit_cell in *}

test netlist-missing {a missing file fails} -body {
    kaklet::subckt_ports [case missing] inv
} -returnCodes error -match glob -result {cannot read netlist *}

test netlist-no-ends {a cell without .ends fails} -body {
    kaklet::subckt_ports [case no_ends] inv
} -returnCodes error -match glob -result {*has no .ends}

# DEVICES
test netlist-devices {devices of one cell only, with their sizes} -body {
    kaklet::read_devices [case two] inv
} -result {XMn {nodes {y a vss vss} model nfet_01v8_lvt w 0.42 l 0.15 nf 1 m 1} XMp {nodes {y a vdd vdd} model pfet_01v8_lvt w 1 l 0.35 nf 1 m 1}}

test netlist-continued {a continued line keeps its parameters, quoted expressions among them} -body {
    kaklet::read_devices [case two] pair
} -result {XMa {nodes {out in vss vss} model nfet_01v8_lvt w 4 l 0.5 nf 2 m 3}}

test netlist-no-width {a device without W fails} -body {
    kaklet::read_devices [case no_width] inv
} -returnCodes error -match glob -result {*XMn has no W}

test netlist-garbled-width {a W that is not a number fails} -body {
    kaklet::read_devices [case garbled_width] inv
} -returnCodes error -match glob -result {*XMn has W=0.4x2, not a positive number}

test netlist-no-devices {a cell with no kit devices fails} -body {
    kaklet::read_devices [case empty_cell] top
} -returnCodes error -match glob -result {*has no kit devices}

# REFUSED LINES

proc refusal {name cell} {
    if {![catch {kaklet::read_devices [case $name] $cell} message]} {
        return "read without error"
    }
    return [string map [list [case $name] $name] $message]
}

test netlist-instance {a subcircuit instance beside a kit device fails} -body {
    refusal instance buffer
} -result {instance: x1 is an instance of inv, not a kit device: x1 a y vdd vss inv}

test netlist-instance-parameters {a subcircuit instance with a parameter, ahead of a kit device, fails} -body {
    refusal instance scaled
} -result {instance: x2 is an instance of inv, not a kit device: x2 a y vdd vss inv SCALE=2}

test netlist-instance-cell {the cell of the instance reads on its own} -body {
    dict keys [kaklet::read_devices [case instance] inv]
} -result {XMn XMp}

foreach {number cell line} {
    1 resistor {R1 y vdd 10k}
    2 capacitor {C1 y vss 1f}
    3 mosfet {M1 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1}
    4 source {Vprobe y a 0}
} {
    test netlist-element-$number "a bare element in .subckt $cell fails" -body {
        refusal elements $cell
    } -result "elements: [lindex $line 0] in .subckt $cell is not a kit device: $line"
}

test netlist-garbled-word {a word after the model that is not KEY=VALUE fails} -body {
    refusal garbled word
} -result {garbled: XMa has "fast" where a KEY=VALUE parameter belongs: XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1 fast}

test netlist-garbled-quote {an unclosed quote fails} -body {
    refusal garbled quote
} -match glob -result {garbled: XMa has "\*" where a KEY=VALUE parameter belongs: *}

test netlist-garbled-card {a control card inside the cell fails} -body {
    refusal garbled card
} -result {garbled: cannot read this line of .subckt card: .param wide=2}

test netlist-garbled-symbol {a line that starts with neither a letter nor a comment fails} -body {
    refusal garbled symbol
} -match glob -result {garbled: cannot read this line of .subckt symbol: =XMb y a *}

test netlist-garbled-bare {an instance name alone fails} -body {
    refusal garbled bare
} -result {garbled: XMb names no kit device: XMb}

test netlist-garbled-nodes {a kit device with one node fails} -body {
    refusal garbled nodes
} -result {garbled: XMa has 1 nodes: XMa y sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1}

test netlist-garbled-twice {a device name given twice fails} -body {
    refusal garbled twice
} -result {garbled: XMa is given twice}

# GENERATORS

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# edit PATH REPLACEMENTS: each OLD, found exactly once in the file, replaced by NEW
proc edit {path replacements} {
    set text [read_file $path]
    foreach {old new} $replacements {
        set count [regexp -all -- "***=$old" $text]
        if {$count != 1} {
            error "\"$old\" is in [file tail $path] $count times, not once"
        }
        set text [string map [list $old $new] $text]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Builds CELL in a copy of the layout folder and the built netlist, after the
# edits {FILE {OLD NEW ...} ...} to files of the copy and an optional patch;
# returns the exit status and the build's error line.
proc build_copy {name cell edits {patch {}}} {
    set tree [file join $::work $name]
    file delete -force $tree
    file mkdir [file join $tree build netlist]
    file copy [file join $::root layout] [file join $tree layout]
    file copy [file join $::root build netlist $cell.spice] [file join $tree build netlist]
    foreach {file replacements} $edits {
        edit [file join $tree $file] $replacements
    }
    if {$patch ne ""} {
        exec patch -s -d $tree -p1 -i $patch
    }
    set log [file join $tree build.log]
    set status [catch {exec env CELL=$cell {*}$::magic [file join $tree layout build.tcl] \
        < /dev/null >& $log}]
    set last {}
    foreach line [split [read_file $log] \n] {
        if {[string match "build: *" $line]} {
            set last $line
            break
        }
    }
    return [list $status $last]
}

set cell_netlist build/netlist/readout_cell.spice
set floorplan layout/readout_cell.tcl
set extra "XMextra spad vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1\n"

test netlist-floorplan-1 {readout_cell stops on a netlist device that the floorplan leaves out} -body {
    build_copy added_device readout_cell [list $cell_netlist [list "XMhd spad" "${extra}XMhd spad"]]
} -result {1 {build: readout_cell: XMextra of the netlist has no place in the floorplan}}

test netlist-floorplan-2 {readout_cell stops when a floorplan entry is removed} -body {
    build_copy removed_entry readout_cell [list $floorplan [list "XMc9 XMc11\}" "XMc9\}"]]
} -result {1 {build: readout_cell: XMc11 of the netlist has no place in the floorplan}}

test netlist-floorplan-3 {readout_cell stops when the floorplan names a device twice} -body {
    build_copy twice_entry readout_cell [list $floorplan [list "XMc9 XMc11\}" "XMc9 XMc11 XMc9\}"]]
} -result {1 {build: readout_cell: XMc9 is named twice in the floorplan}}

test netlist-floorplan-4 {readout_cell stops on a subcircuit instance in its netlist} -body {
    build_copy added_instance readout_cell [list $cell_netlist [list "XMhd spad" "x1 spad vss inv\nXMhd spad"]]
} -match glob -result {1 {build: *readout_cell.spice: x1 is an instance of inv, not a kit device: x1 spad vss inv}}

set mirror_netlist build/netlist/bias_mirror.spice
set pd "XMpd ibias_dead ibias_dead vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=8 "
set pm "XMpm vbias_dead ibias_dead vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=8 "
set nr "XMnr vbias_dead vbias_dead vss vss sky130_fd_pr__nfet_01v8_lvt L=6 W=2 "
set vt "XMvt vref_dead vref_dead vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 "
set vm "XMvm div_m div_m vref_dead vref_dead sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 "
set vb "XMvb vss vss div_m div_m sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 "
set db "XMdb vss vbias_dead vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=4 "
set dr "XMdr vss vref_dead vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=4 "

# the bias_mirror netlist with each device line start OLD changed to NEW
proc mirror_edits {args} {
    set replacements {}
    foreach {old new} $args {
        lappend replacements $old $new
    }
    return [list $::mirror_netlist $replacements]
}

# resized FROM TO LINE ...: each device line start and its copy with FROM changed to TO, for mirror_edits
proc resized {from to args} {
    set pairs {}
    foreach line $args {
        lappend pairs $line [string map [list $from $to] $line]
    }
    return $pairs
}

test netlist-mirror-1 {bias_mirror builds from its netlist as it stands} -body {
    build_copy mirror_unedited bias_mirror {}
} -result {0 {build: wrote bias_mirror with ports ibias_dead vbias_dead vref_dead vdd vss}}

# The last four sizes lie just past the limits of the routes, at 0.165 um where
# the li space is 0.17 um and at 0.455 um where two met2 tracks need 0.46 um.
foreach {number name edits message} [list \
    2 pair_first [mirror_edits $pd [string map {W=8 W=6} $pd]] \
        {the pair devices must match, XMpd is pfet_01v8_lvt W=6 L=8 and XMpm is pfet_01v8_lvt W=8 L=8} \
    3 pair_second [mirror_edits $pm [string map {L=8 L=7.995} $pm]] \
        {the pair devices must match, XMpd is pfet_01v8_lvt W=8 L=8 and XMpm is pfet_01v8_lvt W=8 L=7.995} \
    4 pair_model [mirror_edits {*}[resized _lvt "" $pd $pm]] \
        {the pair is pfet_01v8 W=8 L=8 in the netlist, the layout draws it as pfet_01v8_lvt} \
    5 divider_top [mirror_edits $vt [string map {L=8 L=7.99} $vt]] \
        {the divider devices must match, XMvt is pfet_01v8_lvt W=0.42 L=7.99 and XMvm is pfet_01v8_lvt W=0.42 L=8} \
    6 divider_bottom [mirror_edits $vb [string map {W=0.42 W=0.5} $vb]] \
        {the divider devices must match, XMvt is pfet_01v8_lvt W=0.42 L=8 and XMvb is pfet_01v8_lvt W=0.5 L=8} \
    7 decap_first [mirror_edits $db [string map {W=4 W=4.005} $db]] \
        {the decap devices must match, XMdb is nfet_01v8_lvt W=4.005 L=4 and XMdr is nfet_01v8_lvt W=4 L=4} \
    8 decap_second [mirror_edits $dr [string map {L=4 L=3} $dr]] \
        {the decap devices must match, XMdb is nfet_01v8_lvt W=4 L=4 and XMdr is nfet_01v8_lvt W=4 L=3} \
    9 extra_device [mirror_edits $dr "XMextra vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 m=1\n$dr"] \
        {XMextra of the netlist has no place in the layout} \
    10 missing_device [mirror_edits $nr "*$nr"] \
        {device XMnr missing from the netlist} \
    11 folded_device [mirror_edits "${dr}nf=1" "${dr}nf=2"] \
        {XMdr has nf=2 m=1, the layout folds each device itself} \
    12 mirror_wide [mirror_edits {*}[resized W=2 W=3.23 $nr]] \
        {Mdr's vref_dead bar crosses Mnr 0.165 um above its strips, less than the li space} \
    13 mirror_short [mirror_edits {*}[resized "L=6 W=2" "L=1.395 W=3" $nr]] \
        {Mdr's vref_dead bar ends 0.165 um short of Mnr's gate bar, less than the li space} \
    14 divider_reaching [mirror_edits {*}[resized L=6 L=0.5 $nr] {*}[resized L=8 L=10.365 $vt $vm $vb]] \
        {Mdr's vref_dead bar ends 0.165 um short of Mdb's gate bar, less than the li space} \
    15 pair_short [mirror_edits {*}[resized L=8 L=3.28 $pd $pm]] \
        {the vref_dead and vbias_dead met2 routes come closer than the met2 space} \
] {
    test netlist-mirror-$number "bias_mirror stops on netlist sizes it cannot place: $name" -body {
        build_copy mirror_$name bias_mirror $edits
    } -result [list 1 "build: bias_mirror: $message"]
}

# SIZED COPIES
source [file join $cases lvs.tcl]
set extract_drc [file join $cases extract_drc.tcl]

proc log_tail {path} {
    if {![file readable $path]} {
        return "no log"
    }
    return [join [lrange [split [string trimright [read_file $path]] \n] end-3 end] \n]
}

# check_copy NAME: full DRC and LVS of the built copy NAME against its own netlist
proc check_copy {name} {
    set tree [file join $::work $name]
    set log [file join $tree check.log]
    if {[catch {exec env TREE=$tree {*}$::magic $::extract_drc < /dev/null >& $log}]} {
        error "Magic check of $name failed: [log_tail $log]"
    }
    set entry [dict get [read_file [file join $tree check results.tcl]] bias_mirror]
    set drc [dict get $entry drc]
    if {[dict get $drc style] ne "drc(full)"} {
        error "DRC style [dict get $drc style]"
    }
    set total [dict get $drc total]
    set rules [dict keys [dict get $drc why]]
    if {$total > 0 && ![llength $rules]} {
        error "drc count total is $total with no error listed"
    }
    lassign [lvs [dict get $entry spice] [file join $tree $::mirror_netlist] bias_mirror [file join $tree check]] dummies verdict
    return [list drc $total rules $rules dummies $dummies lvs $verdict]
}

# sized NAME EDITS: builds the copy NAME and checks it
proc sized {name edits} {
    set built [build_copy $name bias_mirror $edits]
    if {[lindex $built 0]} {
        return $built
    }
    return [check_copy $name]
}

# Each copy keeps its four end dummies, which the LVS drops. The last two copies
# sit at the limits of the routes.
set sizes [list \
    1 divider_six [mirror_edits {*}[resized L=8 L=6 $vt $vm $vb]] \
    2 divider_ten [mirror_edits {*}[resized L=8 L=10 $vt $vm $vb]] \
    3 pair_six [mirror_edits {*}[resized "L=8 W=8" "L=6 W=6" $pd $pm]] \
    4 mirror_three [mirror_edits {*}[resized "L=6 W=2" "L=4 W=3" $nr]] \
    5 decap_three [mirror_edits {*}[resized "L=4 W=4" "L=3 W=3" $db $dr]] \
    6 pair_long_divider_wide [mirror_edits {*}[resized L=8 L=12 $pd $pm] {*}[resized W=0.42 W=1 $vt $vm $vb]] \
    7 mirror_tall_pair_short [mirror_edits {*}[resized "L=6 W=2" "L=1.4 W=3.22" $nr] {*}[resized L=8 L=3.285 $pd $pm]] \
    8 divider_long_mirror_short [mirror_edits {*}[resized L=6 L=0.5 $nr] {*}[resized L=8 L=10.36 $vt $vm $vb]] \
]
foreach {number name edits} $sizes {
    test netlist-mirror-size-$number "bias_mirror at other sizes is clean in full DRC and matches its netlist: $name" -body {
        sized mirror_$name $edits
    } -result {drc 0 rules {} dummies 4 lvs {Circuits match uniquely.}}
}

# CHECKS OF THE COPIES
test netlist-mirror-check-1 {a copy with a planted spacing error fails full DRC} -body {
    set built [build_copy mirror_close bias_mirror {} [file join $cases close_row.patch]]
    if {[lindex $built 0]} {
        return $built
    }
    set result [check_copy mirror_close]
    list [expr {[dict get $result drc] > 0}] [lsearch -all -inline -glob [dict get $result rules] *diff/tap.3*]
} -match glob -result {1 {{*(diff/tap.3)}}}

test netlist-mirror-check-2 {a copy fails LVS against the netlist of other sizes} -body {
    set tree [file join $work mirror_divider_six]
    if {![file readable [file join $tree check bias_mirror.spice]]} {
        sized mirror_divider_six [mirror_edits {*}[resized L=8 L=6 $vt $vm $vb]]
    }
    lvs [file join $tree check bias_mirror.spice] [file join $root $mirror_netlist] bias_mirror [file join $tree check]
} -match glob -result {4 {Circuits match uniquely. Property errors were found. *}}

test netlist-mirror-check-3 {a copy without a built layout fails its check} -body {
    file mkdir [file join $work mirror_unbuilt]
    check_copy mirror_unbuilt
} -returnCodes error -match glob -result {Magic check of mirror_unbuilt failed: *cannot read *bias_mirror.mag}

test netlist-mirror-check-4 {a netgen report without a final result fails} -body {
    netgen_verdict [file join $cases no_result.txt]
} -returnCodes error -match glob -result {netgen report *no_result.txt has no final result}

test netlist-mirror-check-5 {a missing extracted netlist fails the LVS} -body {
    file mkdir [file join $work mirror_unextracted]
    lvs [file join $work mirror_unextracted bias_mirror.spice] [file join $root $mirror_netlist] bias_mirror \
        [file join $work mirror_unextracted]
} -returnCodes error -match glob -result {cannot read *mirror_unextracted/bias_mirror.spice}

cleanupTests
