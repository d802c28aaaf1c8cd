package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases netlist]
namespace eval kaklet {}
source [file join $root layout kaklet netlist.tcl]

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

test netlist-continued {a continued line keeps its parameters, and a subcircuit instance is not a device} -body {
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

cleanupTests
