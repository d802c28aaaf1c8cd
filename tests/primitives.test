package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set draw [file join $root tests cases primitives draw.tcl]
set work [file join $root build tests primitives cells]

# CASES
# Every primitive is placed at (1, 2), so an offset error shows in its bbox.
set cases {
    nfet {device 1 2 -type nfet_01v8_lvt -w 1 -l 0.15}
    pfet {device 1 2 -type pfet_01v8_lvt -w 1 -l 0.35}
    nvt {device 1 2 -type nfet_03v3_nvt -w 1 -l 0.5}
    nfet_split {device 1 2 -type nfet_01v8_lvt -w 2 -l 0.15 -nf 2}
    ring {guard_ring 1 2 7 8}
    inverter {inverter 1 2 -wn 0.6 -ln 0.15 -wp 1 -lp 0.5}
    tgate {tgate 1 2 -wn 0.6 -ln 0.15 -wp 1 -lp 0.35}
    pair_n {cc_pair 1 2 -type nfet_01v8_lvt -w 2 -l 0.5 -fingers 2}
    pair_p {cc_pair 1 2 -type pfet_01v8_lvt -w 4 -l 1 -fingers 4}
    mirror {mirror 1 2 -type nfet_01v8_lvt -w 4 -l 1 -fingers 4 -dummies 1}
    narrow {device 1 2 -type nfet_01v8_lvt -w 0.41 -l 0.15}
    small_ring {guard_ring 1 2 3 3}
}

# A lone primitive has none of the taps that the cell placing it draws, so
# LU.2 (p-tap within 15 um of n-diffusion) is accepted for untapped nfets, and
# LU.3 (n-tap within 15 um of p-diffusion) and nwell.4 (metal-connected n-tap
# in every n-well) for untapped pfets. The tiles and the ring accept nothing.
set untapped_n {LU.2}
set untapped_p {LU.3 nwell.4}

# EXPECTED
# Devices are {model W L gate {drain source}} after merging parallel fingers,
# dummies {model W L gate net} with source and drain on one net. Nets carry the
# names of the pins labelled on them before extraction.
set expected [dict create \
    nfet [dict create keys {bbox pins} pins {d g s} rules $untapped_n \
        devices {{nfet_01v8_lvt 1 0.15 g {d s}}} dummies {}] \
    pfet [dict create keys {bbox pins} pins {d g nwell s} rules $untapped_p \
        devices {{pfet_01v8_lvt 1 0.35 g {d s}}} dummies {}] \
    nvt [dict create keys {bbox pins} pins {d g s} rules $untapped_n \
        devices {{nfet_03v3_nvt 1 0.5 g {d s}}} dummies {}] \
    nfet_split [dict create keys {bbox pins} pins {d g s} rules $untapped_n \
        devices {{nfet_01v8_lvt 2 0.15 g {d s}}} dummies {}] \
    ring [dict create keys {bbox inner pins sides well} pins {vdd} rules {} \
        devices {} dummies {}] \
    inverter [dict create keys {bbox pins} pins {in out vdd vss} rules {} \
        devices {{nfet_01v8_lvt 0.6 0.15 in {out vss}} {pfet_01v8_lvt 1 0.5 in {out vdd}}} dummies {}] \
    tgate [dict create keys {bbox pins} pins {a b gn gp vdd vss} rules {} \
        devices {{nfet_01v8_lvt 0.6 0.15 gn {a b}} {pfet_01v8_lvt 1 0.35 gp {a b}}} dummies {}] \
    pair_n [dict create keys {bbox pins} pins {da db ga gb sa sb} rules $untapped_n \
        devices {{nfet_01v8_lvt 2 0.5 ga {da sa}} {nfet_01v8_lvt 2 0.5 gb {db sa}}} \
        dummies {{nfet_01v8_lvt 1 0.5 da da} {nfet_01v8_lvt 1 0.5 da da}}] \
    pair_p [dict create keys {bbox pins} pins {da db ga gb nwell sa sb} rules $untapped_p \
        devices {{pfet_01v8_lvt 4 1 ga {da sa}} {pfet_01v8_lvt 4 1 gb {db sa}}} \
        dummies {{pfet_01v8_lvt 1 1 da da} {pfet_01v8_lvt 1 1 da da}}] \
    mirror [dict create keys {bbox pins} pins {d g s} rules $untapped_n \
        devices {{nfet_01v8_lvt 4 1 g {d s}}} \
        dummies {{nfet_01v8_lvt 1 1 s s} {nfet_01v8_lvt 1 1 s s}}] \
]

# MAGIC RUN
# Every cell is drawn, extracted and checked by one Magic run, made at the first request.
set drawn {}
set failure {}

proc entry {cell} {
    global drawn failure work draw cases env
    if {$failure ne ""} {
        error $failure
    }
    if {$drawn eq ""} {
        try {
            file delete -force $work
            file mkdir $work
            set magic [list magic -dnull -noconsole \
                -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
            exec env CASES=$cases OUT=$work {*}$magic $draw < /dev/null > [file join $work draw.log] 2>@1
            set file [open [file join $work results.tcl]]
            set drawn [read $file]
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
    if {![dict exists $drawn $cell]} {
        error "draw.tcl gave no result for $cell"
    }
    return [dict get $drawn $cell]
}

proc drawn_result {cell} {
    set entry [entry $cell]
    if {[dict get $entry code]} {
        error "$cell raised: [dict get $entry result]"
    }
    return [dict get $entry result]
}

# CHECKS
proc inside {outer inner} {
    lassign $outer x0 y0 x1 y1
    lassign $inner a0 b0 a1 b1
    expr {$a0 >= $x0 - 1e-6 && $b0 >= $y0 - 1e-6 && $a1 <= $x1 + 1e-6 && $b1 <= $y1 + 1e-6}
}

proc same_box {first second} {
    if {[llength $first] != 4 || [llength $second] != 4} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-6} {
            return 0
        }
    }
    return 1
}

# Pins outside the bbox, or whose layer does not reach every edge of the pin box.
proc misplaced_pins {cell} {
    set result [drawn_result $cell]
    set extents [dict get [entry $cell] pins]
    set bad {}
    dict for {name pin} [dict get $result pins] {
        set box [lrange $pin 1 end]
        if {![inside [dict get $result bbox] $box] || ![same_box $box [dict get $extents $name]]} {
            lappend bad $name
        }
    }
    return $bad
}

proc unaccepted_rules {cell accepted} {
    set entry [entry $cell]
    if {![dict exists $entry drc]} {
        error "no DRC result for $cell"
    }
    if {[dict get $entry drc style] ne "drc(full)"} {
        return "DRC style [dict get $entry drc style]"
    }
    set total [dict get $entry drc total]
    set why [dict get $entry drc why]
    if {$total > 0 && ![llength $why]} {
        return "drc count total is $total with no error listed"
    }
    set bad {}
    foreach {rule boxes} $why {
        if {![regexp {\(([^()]+)\)$} $rule - tag] || $tag ni $accepted} {
            lappend bad $rule
        }
    }
    return $bad
}

# EXTRACTION
proc spice_devices {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set devices {}
    foreach line [split $text \n] {
        if {![string match {X*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words - drain gate source bulk model
        set parameters {m 1}
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set parameters $key $value
        }
        regsub {^sky130_fd_pr__} $model {} model
        lappend devices [dict create model $model gate $gate drain $drain source $source \
            w [expr {[dict get $parameters w] * [dict get $parameters m]}] l [dict get $parameters l]]
    }
    return $devices
}

proc size {value} {
    format %g [expr {round($value * 1000) / 1000.0}]
}

proc extracted {cell} {
    drawn_result $cell
    set merged {}
    set dummies {}
    foreach device [spice_devices [dict get [entry $cell] spice]] {
        dict with device {}
        if {$drain eq $source} {
            lappend dummies [list $model [size $w] [size $l] $gate $drain]
            continue
        }
        set key [list $model [size $l] $gate [lsort [list $drain $source]]]
        if {[dict exists $merged $key]} {
            set w [expr {[dict get $merged $key] + $w}]
        }
        dict set merged $key $w
    }
    set devices {}
    dict for {key width} $merged {
        lassign $key model length gate nets
        lappend devices [list $model [size $width] $length $gate $nets]
    }
    return [dict create devices [lsort $devices] dummies [lsort $dummies]]
}

# TESTS
set number 0
dict for {cell expect} $expected {
    incr number
    test primitives-1.$number "$cell returns bbox and its documented pins on their layers" -body {
        set result [drawn_result $cell]
        list [lsort [dict keys $result]] [lsort [dict keys [dict get $result pins]]] [misplaced_pins $cell]
    } -result [list [dict get $expect keys] [dict get $expect pins] {}]

    test primitives-2.$number "$cell bbox encloses every painted shape" -body {
        set bbox [dict get [drawn_result $cell] bbox]
        set paint [dict get [entry $cell] paint]
        if {![inside $bbox $paint]} {
            return "paint $paint outside bbox $bbox"
        }
        return 1
    } -result 1

    set rules [dict get $expect rules]
    set title [expr {[llength $rules] ? "other than [join $rules {, }]" : "at all"}]
    test primitives-3.$number "$cell has no full DRC error $title" -body {
        unaccepted_rules $cell [dict get $expect rules]
    } -result {}

    test primitives-4.$number "$cell extracts to the expected devices" -body {
        extracted $cell
    } -result [dict filter $expect key devices dummies]
}

# REFUSED SIZES
test primitives-5.1 {an nfet_01v8_lvt below 0.42 um wide is refused and draws nothing} -body {
    set entry [entry narrow]
    list [dict get $entry code] [dict get $entry result] [dict get $entry layers]
} -result {1 {nfet_01v8_lvt finger width 0.41 is below 0.42} {}}

test primitives-5.2 {a guard ring box without room inside is refused and draws nothing} -body {
    set entry [entry small_ring]
    list [dict get $entry code] [dict get $entry result] [dict get $entry layers]
} -result {1 {guard ring box 1 2 3 3 leaves no interior} {}}

cleanupTests
