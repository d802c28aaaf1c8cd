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

proc keeper::pfet {name drain width length {gate vss} {source vdd}} {
    set diffusion 0.29
    return [format "%s %s %s %s vdd sky130_fd_pr__pfet_01v8_lvt W=%s L=%s nf=1 ad=%.4f as=%.4f pd=%.4f ps=%.4f" \
        $name $drain $gate $source $width $length [expr {$width * $diffusion}] [expr {$width * $diffusion}] \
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

# PRECHARGE
# A stack of two equal pfets from vdd to the bus, gated by reset_b. Its off
# current is bounded at ff, 125 C against the 16 pull-downs, so that the
# keeper alone carries the hold, and it charges a bus of 16 pull-down drains
# and the wire estimate within the reset pulse.

namespace eval precharge {
    variable widths {2 4 6 8}
    variable lengths {1 2 3 4 6}
    variable stack 2                  ;# pfets in series
    variable share 0.25               ;# off current over that of the 16 pull-downs
    variable pulse 10e-9              ;# reset pulse
    variable level 0.9                ;# bus level, over vdd, that ends the charge
    variable wire 60e-15              ;# metal 2 along 16 rows of 20 um, estimated
    variable equal 0.05               ;# charge times this close count as equally fast
    variable window 600e-9            ;# transient length, longer than the slowest charge
    variable step 0.5e-9              ;# largest time step
}

proc precharge::candidates {} {
    variable widths
    variable lengths
    set candidates {}
    set index 0
    foreach length $lengths {
        foreach width $widths {
            lappend candidates p$index [dict create w $width l $length]
            incr index
        }
    }
    return $candidates
}

proc precharge::stack {name top bottom gate width length} {
    variable stack
    set cards {}
    set source $top
    for {set index 1} {$index <= $stack} {incr index} {
        set drain [expr {$index == $stack ? $bottom : "${name}_$index"}]
        lappend cards [keeper::pfet x${name}_$index $drain $width $length $gate $source]
        set source $drain
    }
    return $cards
}

proc precharge::inner {name} {
    variable stack
    set nodes {}
    for {set index 1} {$index < $stack} {incr index} {
        lappend nodes ${name}_$index
    }
    return $nodes
}

# The pull-down card with its SPICE multiplier set to count.
proc precharge::multiplied {device count} {
    set parameters [dict get $device parameters]
    if {[regsub {(^|\s)m=\S+} $parameters "\\1m=$count" parameters] != 1} {
        error "[dict get $device name]: expected one m= in '[dict get $device parameters]'"
    }
    return [dict replace $device parameters $parameters]
}

# The off stacks see vdd across them with their gates at vdd. They stand in
# a deck of their own, because the buses of the charging stacks float in an
# operating point and spoil its accuracy at the fA currents of the cold
# corners.
proc precharge::off_deck {point library candidates} {
    set lines [list [sizing::header "Hit-OR precharge off current" $point $library]]
    lappend lines ".option gmin=1e-15"
    set lets {}
    foreach {name size} $candidates {
        dict with size {
            lappend lines {*}[stack $name vdd ${name}_drain vdd $w $l]
            lappend lines "v$name ${name}_drain 0 0"
        }
        lappend lets "let ${name}_off = i(v$name)"
    }
    lappend lines ".control" "op" {*}$lets
    foreach {name size} $candidates {
        lappend lines "print ${name}_off"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# The charging stacks start from an empty bus when their gate falls at 1 ns.
proc precharge::charge_deck {point library pulldown candidates} {
    variable level
    variable wire
    variable window
    variable step
    set lines [list [sizing::header "Hit-OR precharge charge time" $point $library]]
    lappend lines "vgate gate 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)"
    set empty {}
    set measures {}
    foreach {name size} $candidates {
        dict with size {
            lappend lines {*}[stack $name vdd ${name}_bus gate $w $l]
            lappend lines "c${name}_wire ${name}_bus 0 $wire"
            lappend lines [sizing::instance [multiplied $pulldown $keeper::cells] x${name}_pd ${name}_bus vss vss vss]
        }
        lappend empty ${name}_bus {*}[inner $name]
        lappend measures "meas tran ${name}_reach when v(${name}_bus)={$level*vdd} rise=1" \
            "let ${name}_charge = ${name}_reach - gate_fall"
    }
    lappend lines ".ic [join [lmap node $empty { string cat "v($node)=0" }]]"
    lappend lines ".control" "tran 50p [sizing::number $window] 0 [sizing::number $step] uic" \
        "meas tran gate_fall when v(gate)={vdd/2} fall=1" {*}$measures
    foreach {name size} $candidates {
        lappend lines "print ${name}_charge"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# Both decks of every point run together, and each point's values are
# merged into one set.
proc precharge::measure {points library pulldown candidates work jobs} {
    set decks {}
    foreach point $points {
        set name [dict get $point name]
        dict set decks ${name}_off [off_deck $point $library $candidates]
        dict set decks ${name}_charge [charge_deck $point $library $pulldown $candidates]
    }
    set logs [sizing::run_decks $work $decks $jobs]
    set measured {}
    foreach point $points {
        set name [dict get $point name]
        set values {}
        foreach kind {off charge} {
            set names [lmap {candidate size} $candidates { string cat ${candidate}_$kind }]
            if {[catch {sizing::read_values [dict get $logs ${name}_$kind] $names} read]} {
                error "corner $name: $read"
            }
            set values [dict merge $values $read]
        }
        dict set measured $name $values
    }
    return $measured
}

# The off bound applies at ff, 125 C, both supplies; the charge is judged
# at every point.
proc precharge::bounded {points} {
    set found {}
    foreach point $points {
        if {[dict get $point process] eq "ff" && abs([dict get $point temp] - 125) < 1e-9} {
            lappend found [dict get $point name]
        }
    }
    if {![llength $found]} {
        error "no point at ff, 125 C, where the precharge off current is bounded"
    }
    return $found
}

proc precharge::judge {measured leakage bounded candidates} {
    variable share
    variable pulse
    set judged {}
    foreach {name size} $candidates {
        set largest -Inf
        set slowest -Inf
        dict for {point values} $measured {
            set charge [dict get $values ${name}_charge]
            if {$charge <= 0} {
                error "corner $point: ${name}_charge is [sizing::number $charge], not a positive time"
            }
            if {[dict get $values ${name}_off] <= 0} {
                error "corner $point: ${name}_off is [sizing::number [dict get $values ${name}_off]], a current of the wrong sign"
            }
            if {$charge > $slowest} {
                set slowest $charge
                set slowest_at $point
            }
        }
        foreach point $bounded {
            if {![dict exists $measured $point]} {
                error "corner $point, where the precharge off current is bounded, was not run"
            }
            set ratio [expr {[dict get $measured $point ${name}_off] / ($keeper::cells * [dict get $leakage $point pd_off])}]
            if {$ratio > $largest} {
                set largest $ratio
                set largest_at $point
            }
        }
        dict set judged $name [dict merge $size [dict create share $largest share_at $largest_at \
            charge $slowest charge_at $slowest_at holds [expr {$largest <= $share}] \
            within [expr {$slowest <= $pulse}]]]
    }
    return $judged
}

# Of the stacks that hold the off bound, those within a few percent of the
# fastest count as equally fast, and the smallest gate among them is taken,
# because the inverted reset drives every gate of the stack.
proc precharge::choose {judged} {
    variable share
    variable equal
    set fastest Inf
    dict for {name result} $judged {
        if {[dict get $result holds]} {
            set fastest [expr {min($fastest, [dict get $result charge])}]
        }
    }
    if {$fastest == Inf} {
        error "no precharge stack keeps its off current within $share of the 16 pull-downs' at ff, 125 C"
    }
    set best ""
    dict for {name result} $judged {
        if {![dict get $result holds] || [dict get $result charge] > $fastest * (1 + $equal)} continue
        if {$best eq ""} {
            set best $name
            continue
        }
        set area [expr {[dict get $result w] * [dict get $result l]}]
        set leading [expr {[dict get $judged $best w] * [dict get $judged $best l]}]
        if {$area < $leading || ($area == $leading && [dict get $result charge] < [dict get $judged $best charge])} {
            set best $name
        }
    }
    return $best
}

proc precharge::report {points measured leakage judged chosen} {
    variable stack
    variable share
    variable equal
    variable pulse
    variable level
    variable wire
    set result [dict get $judged $chosen]

    set rows {}
    foreach point $points {
        set name [dict get $point name]
        set bus [expr {$keeper::cells * [dict get $leakage $name pd_off]}]
        set off [dict get $measured $name ${chosen}_off]
        lappend rows [list $name [dict get $point process] [dict get $point vdd] [dict get $point temp] \
            [sizing::number [expr {$bus * 1e9}]] [sizing::number [expr {$off * 1e9}]] \
            [sizing::number [expr {$off / $bus}]] \
            [format %.2f [expr {[dict get $measured $name ${chosen}_charge] * 1e9}]]]
    }
    set table [sizing::table {corner process vdd temp "16 off (nA)" "off (nA)" share "charge (ns)"} $rows]

    set candidates {}
    dict for {name entry} $judged {
        lappend candidates [list [dict get $entry w] [dict get $entry l] \
            [sizing::number [dict get $entry share]] [dict get $entry share_at] \
            [format %.2f [expr {[dict get $entry charge] * 1e9}]] [dict get $entry charge_at] \
            [expr {[dict get $entry holds] ? "yes" : "no"}] [expr {[dict get $entry within] ? "yes" : "no"}]]
    }
    set survey [sizing::table {"W (um)" "L (um)" "largest share" at "charge (ns)" at "off bound" "in pulse"} $candidates]

    set fast {}
    dict for {name entry} $judged {
        if {[dict get $entry within]} {
            lappend fast $name
        }
    }
    set pulse_ns [sizing::number [expr {$pulse * 1e9}]]
    set charge_ns [format %.2f [expr {[dict get $result charge] * 1e9}]]
    if {[dict get $result within]} {
        set outcome "It charges the bus within the $pulse_ns ns pulse at every corner, slowest at [dict get $result charge_at] ($charge_ns ns)."
    } else {
        set outcome "It misses the $pulse_ns ns pulse. At [dict get $result charge_at], its slowest corner, it takes $charge_ns ns, so the reset pulse must last at least that long until the stack or its bounds change. The bus model leaves out the tracks that the readout cells bring to the bus, so this is a least length, and Readout column, Testbenches, gives the bus of extracted cells."
    }
    if {[llength $fast]} {
        set others "Of the stacks tried, [llength $fast] charge within the pulse everywhere, and each of them leaks more than the bound allows."
    } else {
        set others "None of the stacks tried charges within the pulse at every corner."
    }
    return [string map [list @STACK@ $stack @W@ [dict get $result w] @L@ [dict get $result l] \
        @SHARE@ $share @EQUAL@ [sizing::number [expr {$equal * 100}]] @PULSE@ $pulse_ns @LEVEL@ [expr {round($level * 100)}] \
        @WIRE@ [sizing::number [expr {$wire * 1e15}]] @CELLS@ $keeper::cells \
        @LARGEST@ [sizing::number [dict get $result share]] @LARGESTAT@ [dict get $result share_at] \
        @OUTCOME@ $outcome @OTHERS@ $others @TABLE@ $table @SURVEY@ $survey] {
Hit-OR precharge
----------------

The precharge is a stack of @STACK@ ``pfet_01v8_lvt`` of W = @W@ um and L = @L@ um each, from ``vdd`` to the bus, gated by the inverted ``reset``. It is sized for the precharge alone, because the keeper above must carry the hold:

* off: with its gate at ``vdd`` and ``vdd`` across it, the stack leaks at most @SHARE@ of the off current of the @CELLS@ pull-downs of a bus at ff, 125 C, both supplies;
* charge: with its gate falling at 1 ns, the stack takes the bus from 0 to @LEVEL@ % of ``vdd`` within the @PULSE@ ns ``reset`` pulse. The bus carries the drains of @CELLS@ pull-downs, as drawn and off, and @WIRE@ fF of metal 2 estimated for 320 um of wire.

The charge is timed from the gate at ``vdd``/2 and judged at every corner below. Of the stacks that hold the off bound, those whose slowest charge is within @EQUAL@ % of the fastest count as equally fast, and the smallest gate among them is chosen, since the inverted ``reset`` drives the whole stack. Its share of the pull-downs' leakage is largest at @LARGESTAT@ (@LARGEST@). @OUTCOME@ @OTHERS@

@TABLE@

Stacks tried:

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

    set stacks [precharge::candidates]
    set charged [precharge::measure $points $library $pulldown $stacks \
        [file join [dict get $options -work] precharge] [dict get $options -jobs]]
    set stacked [precharge::judge $charged $measured [precharge::bounded $points] $stacks]
    set precharge [precharge::choose $stacked]
    return [dict create points $points measured $measured judged $judged chosen $chosen \
        pulldown $pulldown leakiest $leakiest difference $difference \
        charged $charged stacked $stacked precharge $precharge]
}

proc keeper::main {argv} {
    set options [sizing::options [sizing::defaults keeper] $argv]
    set result [run $options]
    dict with result {
        set size [dict get $judged $chosen]
        set stack [dict get $stacked $precharge]
        set charge [format %.2f [expr {[dict get $stack charge] * 1e9}]]
        sizing::write $options keeper [join [list \
            "set ::sizes::keeper {w [dict get $size w] l [dict get $size l]}" \
            "set ::sizes::precharge {w [dict get $stack w] l [dict get $stack l]}" \
            "set ::sizes::precharge_charge_ns $charge"] \n] \
            "[report $points $measured $judged $chosen $pulldown $leakiest $difference]\n[precharge::report $points $charged $measured $stacked $precharge]"
    }
    puts "keeper: W = [dict get $size w] um, L = [dict get $size l] um, hold margin [sizing::number [dict get $size margin]] at [dict get $size margin_at], fight ratio [sizing::number [dict get $size ratio]] at [dict get $size ratio_at]"
    puts "precharge: $precharge::stack in series of W = [dict get $stack w] um, L = [dict get $stack l] um, off share [sizing::number [dict get $stack share]] at [dict get $stack share_at], charge $charge ns at [dict get $stack charge_at]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {keeper::main $argv} message]} {
        puts stderr "keeper: $message"
        exit 1
    }
}
