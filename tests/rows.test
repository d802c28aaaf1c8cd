package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rows]
set draw [file join $cases draw.tcl]
set work [file join $root build tests rows]
lappend auto_path [file join $root layout kaklet]
package require kaklet
source [file join $root tests cases netlist lvs.tcl]

# HELPERS
proc case {name {extension spice}} {
    return [file join $::cases $name.$extension]
}

proc devices {cell} {
    kaklet::read_devices [case $cell] $cell
}

# place CELL FLOORPLAN WIDTH HEIGHT ?option value ...?: place_rows on a router grid from 0.23 um, as the drawn cells use it
proc place {cell floorplan width height args} {
    kaklet::router_reset $width $height 0.23
    kaklet::place_rows $cell [devices $cell] $floorplan [list $width $height] {*}$args
}

proc microns {values} {
    lmap value $values {format %g [expr {round($value * 1000) / 1000.0}]}
}

proc islands {layout} {
    lmap row [dict get $layout rows] {
        list [dict get $row lower islands] [dict get $row upper islands]
    }
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

set inverter {{n {XMn} p {XMp}}}
set nand2 {{n {XMna XMnb} p {XMpa XMpb}}}
set nor2 {{n {XMna XMnb} p {XMpa XMpb}}}
set tgate {{n {XMn} p {XMp}}}
set select {{n {XMni XMnb XMna} p {XMpi XMpa XMpb}} {p {XMpt {XMpo 2}} n {XMnt {XMno 2}}}}

# SERIES DEVICES
test rows-series-nand {the NAND2's series nfets and its parallel pfets each form one island} -body {
    islands [place nand2 $nand2 2.99 4.83]
} -result {{1 1}}

test rows-series-nor {the NOR2's series pfets and its parallel nfets each form one island} -body {
    islands [place nor2 $nor2 2.99 5.52]
} -result {{1 1}}

test rows-series-order {the series nfets share their inner node whichever of them comes first} -body {
    islands [place nand2 {{n {XMnb XMna} p {XMpa XMpb}}} 2.99 4.83]
} -result {{1 1}}

test rows-select-islands {the two-pair cell shares diffusion in its first pair and splits the gate from the inverter in its second} -body {
    islands [place select $select 5.52 10.12]
} -result {{1 1} {2 2}}

# HEIGHT
# The NAND2 rows end at 4.625 um, or at 4.81 um with the p row below, and its
# longest row, the p row, ends at 1.985 um.
test rows-height-exact {rows that fill the outline's height exactly are placed} -body {
    microns [dict get [place nand2 $nand2 2.99 4.625] toprail]
} -result 4.625

test rows-height-short {an outline 5 nm short of the rows' height fails} -body {
    refusal {place nand2 $nand2 2.99 4.62}
} -result {nand2: the rows need 4.625 um of height, the outline is 4.620 um high}

test rows-stretch {the last rail moves up to the top edge, the first stays on the bottom edge} -body {
    set layout [place nand2 $nand2 2.99 4.83]
    microns [list [dict get [lindex [dict get $layout rows] 0] bottom] [dict get [lindex [dict get $layout rows] end] top] \
        [dict get $layout toprail]]
} -result {0 4.83 4.83}

test rows-no-stretch {without stretching the last rail stays where the rows end} -body {
    microns [dict get [place nand2 $nand2 2.99 4.83 -stretch 0] toprail]
} -result 4.625

test rows-top-vdd {a vdd rail on top keeps the space given for vdd} -body {
    refusal {place nand2 $nand2 2.99 4.83 -top {vss 0.5 vdd 0.21}}
} -result {nand2: the rows need 4.835 um of height, the outline is 4.830 um high}

test rows-top-vss {a vss rail on top keeps the space given for vss} -body {
    refusal {place nand2 {{p {XMpa XMpb} n {XMna XMnb}}} 2.99 4.83 -top {vss 0.025 vdd 0.5}}
} -result {nand2: the rows need 4.835 um of height, the outline is 4.830 um high}

test rows-top-net {a space for a net that has no rail fails} -body {
    refusal {place nand2 $nand2 2.99 4.83 -top {vdd 0.1 gnd 0.2}}
} -result {nand2: -top gives a space for gnd, the rails are vdd and vss}

test rows-bottom {the rows start from a first rail placed higher} -body {
    set layout [place nand2 $nand2 2.99 5.0 -bottom 0.23]
    microns [list [dict get [lindex [dict get $layout rows] 0] bottom] [dict get [lindex [dict get $layout rows] 0] loweredge]]
} -result {0.23 1.565}

test rows-clearance {a larger first-row clearance moves the first row up by whole tracks} -body {
    set near [place nand2 $nand2 2.99 5.0]
    set far [place nand2 $nand2 2.99 5.0 -clearance 0.51]
    microns [list [dict get [lindex [dict get $near rows] 0] loweredge] [dict get [lindex [dict get $far rows] 0] loweredge]]
} -result {1.335 1.565}

# WIDTH
test rows-width-exact {rows that end the right margin short of the right edge are placed} -body {
    dict get [place nand2 $nand2 2.165 4.83] width
} -result 2.165

test rows-width-short {an outline 5 nm short of the longest row and its margin fails} -body {
    refusal {place nand2 $nand2 2.16 4.83}
} -result {nand2: the rows need 2.165 um of width, the outline is 2.160 um wide}

test rows-width-order {the longest row sets the width whether it is the lower or the upper row} -body {
    list [refusal {place nand2 $nand2 2.16 4.83}] [refusal {place nand2 {{p {XMpa XMpb} n {XMna XMnb}}} 2.16 4.83}]
} -result [lrepeat 2 {nand2: the rows need 2.165 um of width, the outline is 2.160 um wide}]

test rows-width-margin {the right margin is an option} -body {
    refusal {place nand2 $nand2 2.99 4.83 -right 1.01}
} -result {nand2: the rows need 2.995 um of width, the outline is 2.990 um wide}

# The second p row of the two-pair cell holds two islands, which end at
# 3.365 um when packed.
test rows-spread {islands are spread out in whole tracks up to the spread limit, and never packed tighter} -body {
    lmap options {{} {-spread 1.5} {-spread 3.0}} {
        microns [dict get [lindex [dict get [place select $select 5.52 10.12 {*}$options] rows] 1] lower right]
    }
} -result {5.205 3.825 3.365}

# FLOORPLAN REFUSALS
test rows-unplaced {a netlist device with no place in the floorplan fails} -body {
    refusal {kaklet::check_floorplan nand2 [devices nand2] {{n {XMna} p {XMpa XMpb}}}}
} -result {nand2: XMnb of the netlist has no place in the floorplan}

test rows-twice {a device named twice in the floorplan fails} -body {
    refusal {kaklet::check_floorplan nand2 [devices nand2] {{n {XMna XMnb} p {XMpa XMpb XMna}}}}
} -result {nand2: XMna is named twice in the floorplan}

test rows-others {a device named among the others is placed} -body {
    refusal {kaklet::check_floorplan nand2 [devices nand2] {{n {XMna XMnb} p {XMpa}}} XMpb}
} -result {no error}

test rows-unknown {a floorplan device that the netlist lacks fails} -body {
    refusal {kaklet::check_floorplan nand2 [devices nand2] {{n {XMna XMnb XMnc} p {XMpa XMpb}}}}
} -result {nand2: device XMnc missing from the netlist}

test rows-folded {a device the netlist gives with nf=2 fails} -body {
    set devices [devices nand2]
    dict set devices XMnb nf 2
    refusal {kaklet::check_floorplan nand2 $devices $nand2}
} -result {nand2: XMnb has nf=2 m=1, the floorplan expects one device}

test rows-multiplied {a device the netlist gives with m=2 fails} -body {
    set devices [devices nand2]
    dict set devices XMpa m 2
    refusal {kaklet::check_floorplan nand2 $devices $nand2}
} -result {nand2: XMpa has nf=1 m=2, the floorplan expects one device}

test rows-no-rows {an empty floorplan fails} -body {
    refusal {place nand2 {} 2.99 4.83}
} -result {nand2: the floorplan has no rows}

test rows-garbled-pair {a pair of three fields fails} -body {
    refusal {place nand2 {{n {XMna XMnb} p}} 2.99 4.83}
} -result {nand2: pair 1 of the floorplan is not {KIND ENTRIES KIND ENTRIES}}

test rows-kind {a row kind other than n or p fails} -body {
    refusal {place nand2 {{n {XMna XMnb} q {XMpa XMpb}}} 2.99 4.83}
} -result {nand2: pair 1 has a row of kind q, not n or p}

test rows-same-kind {a pair of two n rows fails} -body {
    refusal {place nand2 {{n {XMna} n {XMnb}}} 2.99 4.83}
} -result {nand2: pair 1 has two n rows, a pair is one n and one p row}

test rows-rail-shared {a pair that starts with another kind than the row below it fails} -body {
    refusal {place select {{n {XMni XMnb XMna} p {XMpi XMpa XMpb}} {n {XMnt {XMno 2}} p {XMpt {XMpo 2}}}} 5.52 10.12}
} -result {select: pair 2 starts with a n row on the rail of the p row below it}

test rows-model {a pfet in the n row fails} -body {
    refusal {place nand2 {{n {XMna XMpb} p {XMpa XMnb}}} 2.99 4.83}
} -result {nand2: XMpb is pfet_01v8_lvt, it cannot go in the n row of pair 1}

test rows-empty-row {an empty row fails} -body {
    refusal {place inverter {{n {XMn} p {}}} 2.3 3.91}
} -result {inverter: pair 1 has an empty p row}

test rows-garbled-entry {an entry of three words that is not a pair fails} -body {
    refusal {place nand2 {{n {XMna {XMnb 1 2}} p {XMpa XMpb}}} 2.99 4.83}
} -result {nand2: the floorplan entry {XMnb 1 2} is neither NAME, {NAME COUNT} nor {pair A B}}

test rows-short-pair {a matched pair of one device fails} -body {
    refusal {place nand2 {{n {{pair XMna} XMnb} p {XMpa XMpb}}} 2.99 4.83}
} -result {nand2: the floorplan entry {pair XMna} names a pair of 1 devices}

test rows-outer {a first row whose rail would lie on the cell's own rail fails} -body {
    refusal {place nand2 $nand2 2.99 4.83 -outer vdd -bottom 0.42}
} -result {nand2: the first row puts a vss rail on the cell's own vdd rail at 0.420 um}

test rows-option {an unknown option fails} -body {
    refusal {place nand2 $nand2 2.99 4.83 -ring 1}
} -result {unknown option -ring, expected one of -start -right -spread -bottom -clearance -top -stretch -outer -vdd -vss}

test rows-rail-option {an unknown rail end fails} -body {
    refusal {place nand2 $nand2 2.99 4.83 -vss {taps 1.0}}
} -result {unknown option taps, expected one of tap metal cut}

# MAGIC RUN
# Every test cell is drawn from its netlist and edges file with the default
# options and a router grid from 0.23 um, routed, extracted and checked in
# full DRC. The refusal cases must stop in the planner or the edges reader.
# The cell clearance_drc is the NAND2 with its first row placed 0.1 um from
# the rail's centre line, where the tap leaves less than the diffusion space,
# so its DRC must report errors.
proc drawn_case {subckt floorplan {edges {}} {options {}}} {
    if {$edges eq ""} {
        set edges [case $subckt edges]
    }
    dict create subckt $subckt netlist [case $subckt] edgesfile $edges floorplan $floorplan \
        origin 0.23 options $options
}

set drawn_cases [dict create \
    inverter [drawn_case inverter $inverter] \
    nand2 [drawn_case nand2 $nand2] \
    nor2 [drawn_case nor2 $nor2] \
    tgate [drawn_case tgate $tgate] \
    select [drawn_case select $select] \
    clearance_drc [drawn_case nand2 $nand2 {} {-clearance 0.1}] \
    refuse_unplaced [drawn_case nand2 {{n {XMna} p {XMpa XMpb}}}] \
    refuse_twice [drawn_case nand2 {{n {XMna XMnb} p {XMpa XMpb XMnb}}}] \
    refuse_outline [drawn_case nand2 $nand2 [case nand2_short edges]] \
    refuse_edges [drawn_case nand2 $nand2 [case missing edges]]]

set results {}
set failure {}

proc entry {cell} {
    global results failure work draw drawn_cases env
    if {$failure ne ""} {
        error $failure
    }
    if {$results eq ""} {
        try {
            file delete -force $work
            file mkdir $work
            set magic [list magic -dnull -noconsole \
                -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
            exec env CASES=$drawn_cases OUT=$work {*}$magic $draw < /dev/null > [file join $work draw.log] 2>@1
            set file [open [file join $work results.tcl]]
            set results [read $file]
            close $file
        } on error message {
            set failure "Magic run failed: $message"
            set log [file join $work draw.log]
            if {[file readable $log]} {
                set file [open $log]
                append failure \n [join [lrange [split [string trimright [read $file]] \n] end-4 end] \n]
                close $file
            }
            error $failure
        }
    }
    if {![dict exists $results $cell]} {
        error "draw.tcl gave no result for $cell"
    }
    return [dict get $results $cell]
}

proc drawn {cell} {
    set entry [entry $cell]
    if {[dict get $entry code]} {
        error "$cell raised: [dict get $entry result]"
    }
    return $entry
}

proc drc_total {cell} {
    set entry [drawn $cell]
    if {![dict exists $entry drc]} {
        error "no DRC result for $cell"
    }
    if {[dict get $entry drc style] ne "drc(full)"} {
        error "DRC style [dict get $entry drc style]"
    }
    return [dict get $entry drc total]
}

# cell_lvs CELL ?SCHEMATIC?: netgen on the extracted CELL against its case netlist or SCHEMATIC, in a folder of its own
proc cell_lvs {cell {schematic {}}} {
    set entry [drawn $cell]
    set subckt [dict get $::drawn_cases $cell subckt]
    if {$schematic eq ""} {
        set schematic [case $subckt]
    }
    set folder [file join $::work lvs [file rootname [file tail $schematic]]]
    file mkdir $folder
    set copy [file join $folder $subckt.spice]
    file copy -force [dict get $entry spice] $copy
    lvs $copy $schematic $subckt $folder
}

proc refused {cell} {
    set entry [entry $cell]
    if {![dict get $entry code]} {
        return "drawn without error"
    }
    return [dict get $entry result]
}

# DRAWN CELLS
foreach cell {inverter nand2 nor2 tgate select} {
    test rows-drawn-drc-$cell "$cell drawn by the planner has no full DRC error" -body {
        drc_total $cell
    } -result 0

    test rows-drawn-lvs-$cell "$cell drawn by the planner matches its netlist" -body {
        cell_lvs $cell
    } -result {0 {Circuits match uniquely.}}
}

test rows-drawn-rails {the inverter's first rail lies on the bottom edge and its last on the top edge} -body {
    lmap rail [dict get [drawn inverter] result rails] {list [lindex $rail 0] {*}[microns [lrange $rail 1 end]]}
} -result {{vss 0} {vdd 3.91}}

test rows-drawn-select-rails {the two-pair cell has a rail below, between and above its pairs} -body {
    lmap rail [dict get [drawn select] result rails] {list [lindex $rail 0] {*}[microns [lrange $rail 1 end]]}
} -result {{vss 0} {vdd 4.625} {vss 10.12}}

test rows-drawn-drc-live {a first row placed into the rail's tap breaks the diffusion to tap spacing} -body {
    set rules [dict keys [dict get [drawn clearance_drc] drc why]]
    list [expr {[drc_total clearance_drc] > 0}] [llength [lsearch -all -glob $rules {*(diff/tap.3)}]]
} -result {1 1}

test rows-drawn-lvs-live {the drawn NAND2 fails LVS against a netlist with the width of XMnb changed} -body {
    set schematic [file join $work nand2_wide.spice]
    set source [open [case nand2]]
    set text [read $source]
    close $source
    set line "XMnb inner b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84"
    if {[string first $line $text] < 0} {
        error "no XMnb line in the NAND2 netlist"
    }
    set file [open $schematic w]
    puts $file [string map [list $line [string map {W=0.84 W=1.26} $line]] $text]
    close $file
    cell_lvs nand2 $schematic
} -match glob -result {0 {Circuits match uniquely. Property errors were found.*}}

# DRAWN REFUSALS
test rows-refuse-unplaced {the drawing stops on a netlist device with no place in the floorplan} -body {
    refused refuse_unplaced
} -result {nand2: XMnb of the netlist has no place in the floorplan}

test rows-refuse-twice {the drawing stops on a device named twice} -body {
    refused refuse_twice
} -result {nand2: XMnb is named twice in the floorplan}

test rows-refuse-outline {the drawing stops on an outline 5 nm too low for the rows} -body {
    refused refuse_outline
} -result {nand2: the rows need 4.625 um of height, the outline is 4.620 um high}

test rows-refuse-edges {the drawing stops on a missing edges file} -body {
    refused refuse_edges
} -match glob -result {cannot read edges file */tests/cases/rows/missing.edges: *}

cleanupTests
