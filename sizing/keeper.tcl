source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval keeper {
    variable widths {0.42 0.6 0.84 1.2 1.68 2.4}
    variable lengths {0.35 0.5 1 2 4 8}
    variable cells 16                 ;# pull-downs on one bus
    variable stated 15                ;# pull-downs the specification sums
    variable margin 10                ;# hold current over the leakage of all 16
    variable fight 0.2                ;# keeper over one pull-down while they fight
    variable droop 0.1                ;# bus drop at which the hold current is taken
    variable agreement 0.05           ;# 15-device sum against the bus simulation
}

# CANDIDATES

proc keeper::candidates {} {
    variable widths
    variable lengths
    set candidates {}
    set index 0
    foreach length $lengths {
        foreach width $widths {
            lappend candidates k$index [dict create w $width l $length]
            incr index
        }
    }
    return $candidates
}

proc keeper::pfet {name drain width length} {
    set diffusion 0.29
    return [format "%s %s vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=%s L=%s nf=1 ad=%.4f as=%.4f pd=%.4f ps=%.4f" \
        $name $drain $width $length [expr {$width * $diffusion}] [expr {$width * $diffusion}] \
        [expr {2 * ($width + $diffusion)}] [expr {2 * ($width + $diffusion)}]]
}

# DECK
# One operating point per corner holds every device: the drawn pull-down off
# with the bus at vdd and on against a bus at vdd/2, 15 of them on one bus,
# and each keeper candidate at a drooped bus and at vdd/2.

proc keeper::deck {point library pulldown candidates} {
    variable stated
    variable droop
    set lines [list [sizing::header "Hit-OR keeper sizing" $point $library]]

    # The default gmin of 1 pS leaks 1 pA at 1 V, as much as a cold pull-down.
    lappend lines ".option gmin=1e-15"

    lappend lines "* PULL-DOWN"
    lappend lines "vbus_off bus_off 0 {vdd}"
    lappend lines [sizing::instance $pulldown xpd_off bus_off vss vss vss]
    lappend lines "vbus_on bus_on 0 {vdd/2}"
    lappend lines [sizing::instance $pulldown xpd_on bus_on vdd vss vss]
    lappend lines "vbus_15 bus_15 0 {vdd}"
    for {set index 0} {$index < $stated} {incr index} {
        lappend lines [sizing::instance $pulldown xpd_bus$index bus_15 vss vss vss]
    }

    lappend lines "* KEEPER CANDIDATES"
    set names {pd_off pd_on bus_15}
    set lets [list "let pd_off = -i(vbus_off)" "let pd_on = -i(vbus_on)" "let bus_15 = -i(vbus_15)"]
    foreach {name size} $candidates {
        dict with size {
            lappend lines "vh_$name h_$name 0 {(1 - $droop)*vdd}"
            lappend lines [pfet x${name}_hold h_$name $w $l]
            lappend lines "vf_$name f_$name 0 {vdd/2}"
            lappend lines [pfet x${name}_fight f_$name $w $l]
        }
        lappend lets "let ${name}_hold = i(vh_$name)" "let ${name}_fight = i(vf_$name)"
        lappend names ${name}_hold ${name}_fight
    }

    lappend lines ".control" "op" {*}$lets
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines ".endc"
    return [list [join $lines \n] $names]
}

# MEASURE

proc keeper::measure {points library pulldown candidates work jobs} {
    set decks {}
    foreach point $points {
        lassign [deck $point $library $pulldown $candidates] text names
        dict set decks [dict get $point name] $text
    }
    return [sizing::simulate $work $decks $names $jobs]
}

# DECIDE
# Every figure below is judged at every point measured, so the leakiest and
# the strongest-keeper corners come out of the numbers and not out of the
# corner names (in this kit sf has the fast nfet).

proc keeper::check_currents {measured} {
    dict for {point values} $measured {
        dict for {name value} $values {
            if {$value <= 0} {
                error "corner $point: $name is [sizing::number $value], a current of the wrong sign"
            }
        }
    }
}

proc keeper::leakiest {measured} {
    set worst ""
    dict for {point values} $measured {
        if {$worst eq "" || [dict get $values pd_off] > [dict get $measured $worst pd_off]} {
            set worst $point
        }
    }
    return $worst
}

proc keeper::judge {measured candidates} {
    variable cells
    variable margin
    variable fight
    set judged {}
    foreach {name size} $candidates {
        set low Inf
        set high -Inf
        dict for {point values} $measured {
            set hold [expr {[dict get $values ${name}_hold] / ($cells * [dict get $values pd_off])}]
            set ratio [expr {[dict get $values ${name}_fight] / [dict get $values pd_on]}]
            if {$hold < $low} {
                set low $hold
                set holding $point
            }
            if {$ratio > $high} {
                set high $ratio
                set fighting $point
            }
        }
        set meets [expr {$low >= $margin && $high <= $fight}]
        set score [expr {min($low / $margin, $fight / $high)}]
        dict set judged $name [dict merge $size [dict create margin $low margin_at $holding \
            ratio $high ratio_at $fighting meets $meets score $score]]
    }
    return $judged
}

# The keeper whose smaller factor of room, hold margin over its bound or
# fight bound over the ratio, is largest; of equal ones, the smaller gate.
proc keeper::choose {judged} {
    variable margin
    variable fight
    set best ""
    dict for {name result} $judged {
        if {![dict get $result meets]} continue
        if {$best eq ""} {
            set best $name
            continue
        }
        set score [dict get $result score]
        set leader [dict get $judged $best score]
        set area [expr {[dict get $result w] * [dict get $result l]}]
        set leading [expr {[dict get $judged $best w] * [dict get $judged $best l]}]
        if {$score > $leader * (1 + 1e-9) || (abs($score - $leader) <= $leader * 1e-9 && $area < $leading)} {
            set best $name
        }
    }
    if {$best eq ""} {
        error "no keeper size meets both bounds (hold margin at least $margin, fight ratio at most $fight)"
    }
    return $best
}

proc keeper::check_sum {measured point} {
    variable stated
    variable agreement
    set single [dict get $measured $point pd_off]
    set bus [dict get $measured $point bus_15]
    set sum [expr {$stated * $single}]
    set difference [expr {($bus - $sum) / $sum}]
    if {abs($difference) > $agreement} {
        error "corner $point: 15 pull-downs on one bus leak [sizing::number $bus] A against [sizing::number $sum] A summed, [format %.1f [expr {100 * $difference}]] %"
    }
    return $difference
}

# REPORT

proc keeper::report {points measured judged chosen pulldown leakiest difference} {
    variable cells
    variable stated
    variable margin
    variable fight
    variable droop
    set result [dict get $judged $chosen]
    set w [dict get $result w]
    set l [dict get $result l]

    set rows {}
    foreach point $points {
        set name [dict get $point name]
        set values [dict get $measured $name]
        set off [dict get $values pd_off]
        lappend rows [list $name [dict get $point process] [dict get $point vdd] [dict get $point temp] \
            [sizing::number [expr {$off * 1e9}]] \
            [sizing::number [expr {$stated * $off * 1e9}]] \
            [sizing::number [expr {$cells * $off * 1e9}]] \
            [sizing::number [expr {[dict get $values ${chosen}_hold] * 1e9}]] \
            [sizing::number [expr {[dict get $values ${chosen}_hold] / ($cells * $off)}]] \
            [sizing::number [expr {[dict get $values pd_on] * 1e6}]] \
            [sizing::number [expr {[dict get $values ${chosen}_fight] * 1e6}]] \
            [sizing::number [expr {[dict get $values ${chosen}_fight] / [dict get $values pd_on]}]]]
    }
    set table [sizing::table {corner process vdd temp "off (nA)" "15 off (nA)" "16 off (nA)" \
        "hold (nA)" margin "on (uA)" "fight (uA)" ratio} $rows]

    set candidates {}
    dict for {name entry} $judged {
        lappend candidates [list [dict get $entry w] [dict get $entry l] \
            [sizing::number [dict get $entry margin]] [dict get $entry margin_at] \
            [sizing::number [dict get $entry ratio]] [dict get $entry ratio_at] \
            [expr {[dict get $entry meets] ? "yes" : "no"}]]
    }
    set survey [sizing::table {"W (um)" "L (um)" "least margin" at "largest ratio" at meets} $candidates]

    set percent [string map {-0.00 0.00} [format %.2f [expr {100 * $difference}]]]
    set bus [dict get $measured $leakiest bus_15]
    return [string map [list @W@ $w @L@ $l @PD@ [dict get $pulldown name] \
        @PW@ [dict get $pulldown w] @PL@ [dict get $pulldown l] \
        @MARGIN@ $margin @FIGHT@ $fight @CELLS@ $cells @DROOP@ [expr {round((1 - $droop) * 100)}] \
        @LEAKIEST@ $leakiest @HOLDAT@ [dict get $result margin_at] @FIGHTAT@ [dict get $result ratio_at] \
        @LEAST@ [sizing::number [dict get $result margin]] @LARGEST@ [sizing::number [dict get $result ratio]] \
        @HOLDROOM@ [sizing::number [expr {[dict get $result margin] / $margin}]] \
        @FIGHTROOM@ [sizing::number [expr {$fight / [dict get $result ratio]}]] \
        @BUS@ [sizing::number [expr {$bus * 1e9}] 4] \
        @SUM@ [sizing::number [expr {$stated * [dict get $measured $leakiest pd_off] * 1e9}] 4] \
        @PERCENT@ $percent @TABLE@ $table @SURVEY@ $survey] {
Hit-OR keeper
-------------

The keeper is a ``pfet_01v8_lvt`` of W = @W@ um and L = @L@ um. The pull-down is @PD@ of ``readout_cell`` (``nfet_01v8_lvt``, W = @PW@ um, L = @PL@ um), taken from the cell's netlist with its drawn parameters.

Two bounds are held at every corner below, the locked corners and the crossing grid:

* hold: the keeper's current with the bus at @DROOP@ % of ``vdd`` is at least @MARGIN@ times the off current (Vgs = 0, Vds = ``vdd``) of all @CELLS@ pull-downs of a bus;
* fight: the keeper's current with the bus at ``vdd``/2 is at most @FIGHT@ of one pull-down's on current at the same bus voltage.

Of the sizes that meet both, the one whose smaller factor of room is largest is chosen, where the factors are the least hold margin over its bound and the fight bound over the largest fight ratio. The hold margin is least at @HOLDAT@ (@LEAST@, @HOLDROOM@ times its bound) and the fight ratio largest at @FIGHTAT@ (@LARGEST@, @FIGHTROOM@ times below its bound). The leakiest corner by measurement is @LEAKIEST@.

@TABLE@

At @LEAKIEST@, 15 pull-downs on one bus in the same operating point leak @BUS@ nA against @SUM@ nA for 15 times one device (@PERCENT@ %).

Sizes tried:

@SURVEY@
}]
}

# MAIN

proc keeper::pulldown {netlist} {
    set found [sizing::transistors $netlist readout_cell \
        {expr {"hitor" in [list [dict get $device drain] [dict get $device source]]}}]
    if {[llength $found] != 1} {
        error "expected one device on hitor in readout_cell, found [llength $found]"
    }
    return [lindex $found 0]
}

proc keeper::run {options} {
    set points [sizing::grid [sizing::read_corners [dict get $options -corners]]]
    lassign [sizing::prepare $options $points] points library

    set pulldown [pulldown [dict get $options -netlist]]
    set candidates [candidates]
    set measured [measure $points $library $pulldown $candidates [dict get $options -work] [dict get $options -jobs]]
    check_currents $measured
    set differences [dict map {point values} $measured { check_sum $measured $point }]
    set leakiest [leakiest $measured]
    set difference [dict get $differences $leakiest]
    set judged [judge $measured $candidates]
    set chosen [choose $judged]
    return [dict create points $points measured $measured judged $judged chosen $chosen \
        pulldown $pulldown leakiest $leakiest difference $difference]
}

proc keeper::main {argv} {
    set options [sizing::options [sizing::defaults keeper] $argv]
    set result [run $options]
    dict with result {
        set size [dict get $judged $chosen]
        sizing::write $options keeper "set ::sizes::keeper {w [dict get $size w] l [dict get $size l]}" \
            [report $points $measured $judged $chosen $pulldown $leakiest $difference]
    }
    puts "keeper: W = [dict get $size w] um, L = [dict get $size l] um, hold margin [sizing::number [dict get $size margin]] at [dict get $size margin_at], fight ratio [sizing::number [dict get $size ratio]] at [dict get $size ratio_at]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {keeper::main $argv} message]} {
        puts stderr "keeper: $message"
        exit 1
    }
}
