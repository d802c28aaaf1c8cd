source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval decoder {
    variable budget 2e-9              ;# decoder share of row select to DataHit
    variable agreement 1.4            ;# predicted against simulated, either way
    variable compared tt              ;# corner of that comparison
    variable fanouts {2 2.25 2.5 2.75 3 3.25 3.5 3.75 4 4.5 5 5.5 6}
    variable pin 30e-15               ;# input capacitance of one address pin
    variable minimum 0.42             ;# narrowest device drawn
    # Widths are rounded up to 40 nm, so that the layout can fold any of them
    # into up to eight equal fingers on the 5 nm grid.
    variable grid 0.04
    variable nlength 0.15
    variable plength 0.35
    variable diffusion 0.29
    # Wire estimate per um: metal 3 over metal 2 (86 aF/um2 on 0.4 um), both
    # fringes (41 aF/um each) and a neighbour at minimum space on either side
    # (74 aF/um each), from the extraction rules of the kit's Magic file.
    variable wire 0.26e-15
    variable cells 4                  ;# readout cells on one row line
    variable rows 16
    variable transition 100e-12       ;# address transition, 0 to 100 %
}

# MEASUREMENT DECK
# Per um of width at the drawn lengths: the two currents of the effective
# drive (Vgs = vdd with Vds = vdd/2, and Vgs = vdd/2 with Vds = vdd), the
# gate charge in the two states of an inverter, and the drain junction and
# overlap. The row loads are the cell's own read-enable devices, whose
# drains don't move with the row line. ngspice reports the intrinsic gate
# charge without the overlaps, and a pfet's with the sign of an nfet's, so
# the overlaps are added and the pfet's difference is taken the other way.

proc decoder::device {name drain gate source bulk type} {
    variable nlength
    variable plength
    variable diffusion
    set length [expr {$type eq "n" ? $nlength : $plength}]
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8_lvt"}]
    return [format "%s %s %s %s %s %s W=1 L=%s nf=1 ad=%.4f as=%.4f pd=%.4f ps=%.4f" \
        $name $drain $gate $source $bulk $model $length $diffusion $diffusion \
        [expr {2 * (1 + $diffusion)}] [expr {2 * (1 + $diffusion)}]]
}

proc decoder::inner {name model} {
    return "@m.$name.m$model"
}

proc decoder::measure_deck {point library loads} {
    set lines [list [sizing::header "Row decoder device figures" $point $library]]
    lappend lines "vhalf half 0 {vdd/2}"

    lappend lines "* DRIVE"
    lappend lines "vn_high dn_high 0 {vdd/2}" [device xn_high dn_high vdd vss vss n]
    lappend lines "vn_low dn_low 0 {vdd}" [device xn_low dn_low half vss vss n]
    lappend lines "vp_high dp_high 0 {vdd/2}" [device xp_high dp_high vss vdd vdd p]
    lappend lines "vp_low dp_low 0 0" [device xp_low dp_low half vdd vdd p]
    lappend lines "vs_high ds_high 0 {vdd/2}" [device xs_high_top ds_high vdd ms_high vss n] \
        [device xs_high_bottom ms_high vdd vss vss n]
    lappend lines "vs_low ds_low 0 {vdd}" [device xs_low_top ds_low half ms_low vss n] \
        [device xs_low_bottom ms_low vdd vss vss n]

    lappend lines "* CAPACITANCE"
    lappend lines [device xn_on vss vdd vss vss n] [device xn_off vdd vss vss vss n]
    lappend lines [device xp_on vdd vss vdd vdd p] [device xp_off vss vdd vdd vdd p]

    set lets [list "let n_high = -i(vn_high)" "let n_low = -i(vn_low)" \
        "let p_high = i(vp_high)" "let p_low = i(vp_low)" \
        "let stack_high = -i(vs_high)" "let stack_low = -i(vs_low)"]
    set nfet [inner xn_on sky130_fd_pr__nfet_01v8_lvt]
    set nfet_off [inner xn_off sky130_fd_pr__nfet_01v8_lvt]
    set pfet [inner xp_on sky130_fd_pr__pfet_01v8_lvt]
    set pfet_off [inner xp_off sky130_fd_pr__pfet_01v8_lvt]
    lappend lets "let n_gate = (${nfet}\[qg\] - ${nfet_off}\[qg\])/vdd + ${nfet}\[cgso\] + 2*${nfet}\[cgdo\]" \
        "let p_gate = (${pfet}\[qg\] - ${pfet_off}\[qg\])/vdd + ${pfet}\[cgso\] + 2*${pfet}\[cgdo\]" \
        "let n_drain = ${nfet_off}\[capbd\] + 2*${nfet_off}\[cgdo\]" \
        "let p_drain = ${pfet_off}\[capbd\] + 2*${pfet_off}\[cgdo\]"
    set names {n_high n_low p_high p_low stack_high stack_low n_gate p_gate n_drain p_drain}

    lappend lines "* ROW LOADS"
    foreach line {row_sel row_sel_b} {
        set index 0
        set parts {}
        foreach load [dict get $loads $line] {
            set model [dict get $load model]
            set rail [expr {[string match *nfet* $model] ? "vss" : "vdd"}]
            set other [expr {$rail eq "vss" ? "vdd" : "vss"}]
            lappend lines [sizing::instance $load x${line}_high$index $rail vdd $rail $rail]
            lappend lines [sizing::instance $load x${line}_low$index $rail vss $rail $rail]
            set high [inner x${line}_high$index $model]
            set low [inner x${line}_low$index $model]
            if {$rail eq "vdd"} {
                lassign [list $low $high] high low
            }
            lappend parts "($high\[qg\] - $low\[qg\])/vdd + $high\[cgso\] + $high\[cgdo\]"
            incr index
        }
        lappend lets "let ${line}_gate = [join $parts { + }]"
        lappend names ${line}_gate
    }

    lappend lines ".control" "op" {*}$lets
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines ".endc"
    return [list [join $lines \n] $names]
}

# DELAY MODEL
# Each stage takes C * vdd / (2 * I) with the effective current
# I = (I(Vgs = vdd, Vds = vdd/2) + I(Vgs = vdd/2, Vds = vdd)) / 2, which
# carries most of the input slope. C is the load plus the stage's own drains.

proc decoder::figures {values vdd} {
    set f [dict create vdd $vdd]
    dict set f n [expr {([dict get $values n_high] + [dict get $values n_low]) / 2}]
    dict set f p [expr {([dict get $values p_high] + [dict get $values p_low]) / 2}]
    dict set f stack [expr {([dict get $values stack_high] + [dict get $values stack_low]) / 2}]
    foreach key {n_gate p_gate n_drain p_drain row_sel_gate row_sel_b_gate} {
        dict set f $key [dict get $values $key]
    }
    dict for {key value} $f {
        if {$value <= 0} {
            error "device figure $key is [sizing::number $value]"
        }
    }
    return $f
}

proc decoder::input_cap {gate f} {
    return [expr {[dict get $gate wn] * [dict get $f n_gate] + [dict get $gate wp] * [dict get $f p_gate]}]
}

proc decoder::own_cap {gate f} {
    set pfets [expr {[dict get $gate kind] eq "nand" ? 2 : 1}]
    return [expr {[dict get $gate wn] * [dict get $f n_drain] + $pfets * [dict get $gate wp] * [dict get $f p_drain]}]
}

proc decoder::drive {gate f edge} {
    if {$edge eq "rise"} {
        return [expr {[dict get $gate wp] * [dict get $f p]}]
    }
    set current [expr {[dict get $gate kind] eq "nand" ? [dict get $f stack] : [dict get $f n]}]
    return [expr {[dict get $gate wn] * $current}]
}

# Loads of every stage output, from the sizes and the fixed line loads.
proc decoder::loads {sizes f lines} {
    set cin {}
    foreach stage {drive_s row_nand predecode_inv predecode_nand address_true address_comp} {
        dict set cin $stage [input_cap [dict get $sizes $stage] $f]
    }
    return [dict create \
        drive_s [dict get $lines row_sel] \
        row_nand [expr {[dict get $lines row_sel_b] + [dict get $cin drive_s]}] \
        predecode_inv [expr {4 * [dict get $cin row_nand] + [dict get $lines predecoded]}] \
        predecode_nand [dict get $cin predecode_inv] \
        address_true [expr {2 * [dict get $cin predecode_nand]}] \
        address_comp [expr {2 * [dict get $cin predecode_nand] + [dict get $cin address_true]}]]
}

proc decoder::pin_load {sizes f} {
    return [input_cap [dict get $sizes address_comp] $f]
}

proc decoder::line_loads {f layout} {
    variable wire
    variable cells
    variable rows
    lassign $layout width height
    set row [expr {$cells * $width * $wire}]
    return [dict create \
        row_sel [expr {$cells * [dict get $f row_sel_gate] + $row}] \
        row_sel_b [expr {$cells * [dict get $f row_sel_b_gate] + $row}] \
        predecoded [expr {$rows * $height * $wire}]]
}

# The eight paths from one address bit to a row line: the new row selected
# and the old one released, for a rising and a falling bit. Each step names
# the stage and the edge at its output.
proc decoder::paths {} {
    return {
        rise_select_selb {address_comp fall address_true rise predecode_nand fall predecode_inv rise row_nand fall}
        rise_select_sel {address_comp fall address_true rise predecode_nand fall predecode_inv rise row_nand fall drive_s rise}
        rise_release_selb {address_comp fall predecode_nand rise predecode_inv fall row_nand rise}
        rise_release_sel {address_comp fall predecode_nand rise predecode_inv fall row_nand rise drive_s fall}
        fall_select_selb {address_comp rise predecode_nand fall predecode_inv rise row_nand fall}
        fall_select_sel {address_comp rise predecode_nand fall predecode_inv rise row_nand fall drive_s rise}
        fall_release_selb {address_comp rise address_true fall predecode_nand rise predecode_inv fall row_nand rise}
        fall_release_sel {address_comp rise address_true fall predecode_nand rise predecode_inv fall row_nand rise drive_s fall}
    }
}

# Delay of every stage for both edges at its output.
proc decoder::stage_delays {sizes f lines} {
    set loads [loads $sizes $f $lines]
    set vdd [dict get $f vdd]
    set delays {}
    dict for {stage gate} $sizes {
        set capacitance [expr {[dict get $loads $stage] + [own_cap $gate $f]}]
        foreach edge {rise fall} {
            dict set delays $stage $edge [expr {$capacitance * $vdd / (2 * [drive $gate $f $edge])}]
        }
    }
    return $delays
}

proc decoder::predict {sizes f lines} {
    set stages [stage_delays $sizes $f $lines]
    set delays {}
    dict for {path steps} [paths] {
        set total 0.0
        foreach {stage edge} $steps {
            set total [expr {$total + [dict get $stages $stage $edge]}]
        }
        dict set delays $path $total
    }
    return $delays
}

proc decoder::worst {delays} {
    set worst ""
    dict for {path delay} $delays {
        if {$worst eq "" || $delay > [dict get $delays $worst]} {
            set worst $path
        }
    }
    return $worst
}

# SIZING
# Backwards from the row lines, each stage gets the input capacitance of its
# load over the fan-out. Pfets are wider than nfets by the square root of
# their drive ratio, and the stacked nfets of a NAND2 by the stack's loss.

proc decoder::round_up {value} {
    variable grid
    return [format %.2f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

proc decoder::gate {kind unit ratio stack} {
    variable minimum
    set wn [expr {$kind eq "nand" ? $unit / $stack : $unit}]
    set wp [expr {$unit * $ratio}]
    set scale [expr {max(1.0, $minimum / $wn, $minimum / $wp)}]
    return [dict create kind $kind wn [round_up [expr {$wn * $scale}]] wp [round_up [expr {$wp * $scale}]]]
}

proc decoder::size {f lines fanout} {
    set ratio [expr {sqrt([dict get $f n] / [dict get $f p])}]
    set stack [expr {[dict get $f stack] / [dict get $f n]}]
    set unit_inv [expr {[dict get $f n_gate] + $ratio * [dict get $f p_gate]}]
    set unit_nand [expr {[dict get $f n_gate] / $stack + $ratio * [dict get $f p_gate]}]

    set sizes {}
    set plan {
        drive_s inv {row_sel}
        row_nand nand {row_sel_b drive_s}
        predecode_inv inv {row_nand row_nand row_nand row_nand predecoded}
        predecode_nand nand {predecode_inv}
        address_true inv {predecode_nand predecode_nand}
        address_comp inv {predecode_nand predecode_nand address_true}
    }
    foreach {stage kind load} $plan {
        set capacitance 0.0
        foreach part $load {
            if {[dict exists $sizes $part]} {
                set capacitance [expr {$capacitance + [input_cap [dict get $sizes $part] $f]}]
            } else {
                set capacitance [expr {$capacitance + [dict get $lines $part]}]
            }
        }
        set unit [expr {$capacitance / $fanout / ($kind eq "nand" ? $unit_nand : $unit_inv)}]
        dict set sizes $stage [gate $kind $unit $ratio $stack]
    }
    return $sizes
}

proc decoder::width {sizes} {
    set total 0.0
    dict for {stage gate} $sizes {
        set count [dict get {drive_s 16 row_nand 16 predecode_inv 8 predecode_nand 8
            address_true 4 address_comp 4} $stage]
        set devices [expr {[dict get $gate kind] eq "nand" ? 2 : 1}]
        set total [expr {$total + $count * $devices * ([dict get $gate wn] + [dict get $gate wp])}]
    }
    return $total
}

# Sizes for every fan-out at the corner where the decoder is slowest. The
# fastest whose address input stays within the pin load wins, and of equal
# ones the smaller.
proc decoder::choose {corners lines fanouts} {
    variable budget
    variable pin
    set best {}
    foreach fanout $fanouts {
        set worst_delay 0.0
        set worst_corner ""
        dict for {corner f} $corners {
            set sizes [size $f [dict get $lines $corner] $fanout]
            set delays [predict $sizes $f [dict get $lines $corner]]
            set delay [dict get $delays [worst $delays]]
            if {$delay > $worst_delay} {
                set worst_delay $delay
                set worst_corner $corner
            }
        }
        set sizes [size [dict get $corners $worst_corner] [dict get $lines $worst_corner] $fanout]
        set delays {}
        set slowest 0.0
        set slowest_at ""
        dict for {corner f} $corners {
            dict set delays $corner [predict $sizes $f [dict get $lines $corner]]
            set delay [dict get $delays $corner [worst [dict get $delays $corner]]]
            if {$delay > $slowest} {
                set slowest $delay
                set slowest_at $corner
            }
        }
        set load [pin_load $sizes [dict get $corners $worst_corner]]
        if {$load > $pin} continue
        set entry [dict create fanout $fanout sizes $sizes delays $delays delay $slowest \
            corner $slowest_at width [width $sizes] pin $load]
        if {![dict size $best] || $slowest < [dict get $best delay] * (1 - 1e-9)
                || (abs($slowest - [dict get $best delay]) <= [dict get $best delay] * 1e-9
                    && [dict get $entry width] < [dict get $best width])} {
            set best $entry
        }
    }
    if {![dict size $best]} {
        error "no fan-out keeps an address input within [sizing::number [expr {$pin * 1e15}]] fF"
    }
    if {[dict get $best delay] > $budget} {
        error "no fan-out gives a decoder within [sizing::number [expr {$budget * 1e9}]] ns, the fastest is [sizing::number [expr {[dict get $best delay] * 1e9}]] ns at [dict get $best corner]"
    }
    return $best
}

# SECOND SIMULATION
# The sized decoder as a transistor netlist: address buffers, two 2-to-4
# predecoders, 16 row NAND2 and the row drivers, with the cells' read-enable
# devices and the wire estimate on every line.

proc decoder::gate_cards {name kind sizes inputs output} {
    variable nlength
    variable plength
    variable diffusion
    set wn [dict get $sizes wn]
    set wp [dict get $sizes wp]
    set n "sky130_fd_pr__nfet_01v8_lvt W=$wn L=$nlength nf=1 [areas $wn]"
    set p "sky130_fd_pr__pfet_01v8_lvt W=$wp L=$plength nf=1 [areas $wp]"
    if {$kind eq "inv"} {
        set in [lindex $inputs 0]
        return [list "x${name}_n $output $in vss vss $n" "x${name}_p $output $in vdd vdd $p"]
    }
    lassign $inputs top bottom
    return [list "x${name}_nt $output $top ${name}_m vss $n" "x${name}_nb ${name}_m $bottom vss vss $n" \
        "x${name}_pt $output $top vdd vdd $p" "x${name}_pb $output $bottom vdd vdd $p"]
}

proc decoder::areas {width} {
    variable diffusion
    return [format "ad=%.4f as=%.4f pd=%.4f ps=%.4f" [expr {$width * $diffusion}] [expr {$width * $diffusion}] \
        [expr {2 * ($width + $diffusion)}] [expr {2 * ($width + $diffusion)}]]
}

proc decoder::transient_deck {point library sizes loads layout} {
    variable wire
    variable cells
    variable rows
    variable transition
    lassign $layout width height
    set lines [list [sizing::header "Row decoder transient" $point $library]]

    lappend lines "* ADDRESS: bit 0 rises at 2 ns and falls at 8 ns, the others stay low"
    lappend lines "va0 a0 0 pwl(0 0 2n 0 [expr {2 + $transition * 1e9}]n {vdd} 8n {vdd} [expr {8 + $transition * 1e9}]n 0)"
    foreach bit {1 2 3} {
        lappend lines "va$bit a$bit 0 0"
    }

    lappend lines "* ADDRESS BUFFERS"
    foreach bit {0 1 2 3} {
        lappend lines {*}[gate_cards comp$bit inv [dict get $sizes address_comp] a$bit a${bit}_b]
        lappend lines {*}[gate_cards true$bit inv [dict get $sizes address_true] a${bit}_b a${bit}_t]
    }

    lappend lines "* PREDECODERS"
    set predecoded_wire [expr {$rows * $height * $wire}]
    foreach {group high low} {a 1 0 b 3 2} {
        for {set k 0} {$k < 4} {incr k} {
            set upper [expr {$k & 2 ? "a${high}_t" : "a${high}_b"}]
            set lower [expr {$k & 1 ? "a${low}_t" : "a${low}_b"}]
            lappend lines {*}[gate_cards pn$group$k nand [dict get $sizes predecode_nand] [list $lower $upper] p${group}${k}_b]
            lappend lines {*}[gate_cards pi$group$k inv [dict get $sizes predecode_inv] p${group}${k}_b p$group$k]
            lappend lines [format "cp%s%d p%s%d 0 %.4gf" $group $k $group $k [expr {$predecoded_wire * 1e15}]]
        }
    }

    lappend lines "* ROWS"
    set row_wire [expr {$cells * $width * $wire}]
    for {set row 0} {$row < $rows} {incr row} {
        set a [expr {$row % 4}]
        set b [expr {$row / 4}]
        lappend lines {*}[gate_cards rn$row nand [dict get $sizes row_nand] [list pa$a pb$b] rsb$row]
        lappend lines {*}[gate_cards ds$row inv [dict get $sizes drive_s] rsb$row rs$row]
        foreach {line node} [list row_sel rs$row row_sel_b rsb$row] {
            set index 0
            foreach load [dict get $loads $line] {
                for {set cell 0} {$cell < $cells} {incr cell} {
                    set rail [expr {[string match *nfet* [dict get $load model]] ? "vss" : "vdd"}]
                    lappend lines [sizing::instance $load x${node}_c${cell}_$index $rail $node $rail $rail]
                }
                incr index
            }
            lappend lines [format "c%s %s 0 %.4gf" $node $node [expr {$row_wire * 1e15}]]
        }
    }

    set half {vdd/2}
    set names {}
    lappend lines ".control" "tran 10p 14n"
    lappend lines "meas tran t_rise when v(a0)=\{$half\} rise=1" "meas tran t_fall when v(a0)=\{$half\} fall=1"
    foreach {name node direction from} {
        rise_select_sel rs1 rise t_rise
        rise_select_selb rsb1 fall t_rise
        rise_release_sel rs0 fall t_rise
        rise_release_selb rsb0 rise t_rise
        fall_select_sel rs0 rise t_fall
        fall_select_selb rsb0 fall t_fall
        fall_release_sel rs1 fall t_fall
        fall_release_selb rsb1 rise t_fall
    } {
        lappend lines "meas tran at_$name when v($node)=\{$half\} $direction=1 from=\$&$from"
        lappend lines "let $name = at_$name - $from"
        lappend names $name
    }

    # each stage on the way to row 1 selected and released
    foreach {from nodes} {
        t_rise {address_comp fall a0_b address_true rise a0_t predecode_nand fall pa1_b
            predecode_inv rise pa1 row_nand fall rsb1 drive_s rise rs1}
        t_fall {address_comp rise a0_b address_true fall a0_t predecode_nand rise pa1_b
            predecode_inv fall pa1 row_nand rise rsb1 drive_s fall rs1}
    } {
        set previous $from
        foreach {stage edge node} $nodes {
            set name ${stage}_$edge
            lappend lines "meas tran at_$name when v($node)=\{$half\} $edge=1 from=\$&$from"
            lappend lines "let $name = at_$name - $previous"
            lappend names $name
            set previous at_$name
        }
    }
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines ".endc"
    return [list [join $lines \n] $names]
}

proc decoder::compare {predicted simulated} {
    variable agreement
    set ratios {}
    dict for {path delay} $predicted {
        set ratio [expr {[dict get $simulated $path] / $delay}]
        if {$ratio > $agreement || $ratio < 1.0 / $agreement} {
            error "path $path: simulated [sizing::number [expr {[dict get $simulated $path] * 1e12}]] ps against [sizing::number [expr {$delay * 1e12}]] ps predicted, outside a factor of $agreement"
        }
        dict set ratios $path $ratio
    }
    return $ratios
}

proc decoder::check_budget {simulated} {
    variable budget
    dict for {corner values} $simulated {
        set path [worst [dict filter $values key *_sel *_selb]]
        if {[dict get $values $path] > $budget} {
            error "the sized decoder takes [format %.4f [expr {[dict get $values $path] * 1e9}]] ns on $path at $corner in the transient, over [sizing::number [expr {$budget * 1e9}]] ns"
        }
    }
}

# Each stage's rising and falling delays must match the transient better
# than they would with the edges swapped, which paths alone can't show,
# because every path alternates its edges.
proc decoder::compare_edges {stages simulated} {
    set fit 0.0
    set swapped 0.0
    set count 0
    dict for {stage delays} $stages {
        foreach edge {rise fall} other {fall rise} {
            set measured [dict get $simulated ${stage}_$edge]
            set fit [expr {$fit + abs(log($measured / [dict get $delays $edge]))}]
            set swapped [expr {$swapped + abs(log($measured / [dict get $delays $other]))}]
            incr count
        }
    }
    set fit [expr {$fit / $count}]
    set swapped [expr {$swapped / $count}]
    if {$fit >= $swapped} {
        error "stage delays fit the transient no better than with rise and fall swapped ([format %.3f $fit] against [format %.3f $swapped])"
    }
    return [dict create fit $fit swapped $swapped]
}

# REPORT

proc decoder::report {choice corners lines simulated ratios edges compared layout} {
    variable pin
    variable budget
    variable wire
    variable agreement
    set sizes [dict get $choice sizes]
    set rows {}
    foreach stage {address_comp address_true predecode_nand predecode_inv row_nand drive_s} {
        set gate [dict get $sizes $stage]
        lappend rows [list $stage [dict get $gate kind] [dict get $gate wn] [dict get $gate wp]]
    }
    set size_table [sizing::table {stage gate "Wn (um)" "Wp (um)"} $rows]

    set rows {}
    dict for {corner delays} [dict get $choice delays] {
        set worst [worst $delays]
        set sim [dict filter [dict get $simulated $corner] key *_sel *_selb]
        set slowest [worst $sim]
        lappend rows [list $corner [format %.3f [expr {[dict get $delays $worst] * 1e9}]] $worst \
            [format %.3f [expr {[dict get $sim $slowest] * 1e9}]] $slowest \
            [format %.2f [expr {[dict get $sim $slowest] / [dict get $delays $worst]}]]]
    }
    set corner_table [sizing::table {corner "predicted (ns)" "worst path" "simulated (ns)" "worst path" ratio} $rows]

    set rows {}
    set predicted [dict get $choice delays $compared]
    dict for {path delay} $predicted {
        lappend rows [list $path [format %.0f [expr {$delay * 1e12}]] \
            [format %.0f [expr {[dict get $simulated $compared $path] * 1e12}]] \
            [format %.2f [dict get $ratios $path]]]
    }
    set path_table [sizing::table {path "predicted (ps)" "simulated (ps)" ratio} $rows]

    set f [dict get $corners [dict get $choice corner]]
    set line [dict get $lines [dict get $choice corner]]
    lassign $layout width height
    return [string map [list @FANOUT@ [dict get $choice fanout] @CORNER@ [dict get $choice corner] \
        @DELAY@ [format %.3f [expr {[dict get $choice delay] * 1e9}]] \
        @BUDGET@ [sizing::number [expr {$budget * 1e9}]] @AGREEMENT@ $agreement @COMPARED@ $compared \
        @WIDTH@ [sizing::number $width] @HEIGHT@ [sizing::number $height] \
        @WIRE@ [sizing::number [expr {$wire * 1e15}]] \
        @ROWSEL@ [sizing::number [expr {[dict get $line row_sel] * 1e15}]] \
        @ROWSELB@ [sizing::number [expr {[dict get $line row_sel_b] * 1e15}]] \
        @PREDECODED@ [sizing::number [expr {[dict get $line predecoded] * 1e15}]] \
        @NDRIVE@ [sizing::number [expr {[dict get $f n] * 1e6}]] \
        @PDRIVE@ [sizing::number [expr {[dict get $f p] * 1e6}]] \
        @STACK@ [sizing::number [expr {[dict get $f stack] * 1e6}]] \
        @NGATE@ [sizing::number [expr {[dict get $f n_gate] * 1e15}]] \
        @PGATE@ [sizing::number [expr {[dict get $f p_gate] * 1e15}]] \
        @PINLIMIT@ [sizing::number [expr {$pin * 1e15}]] @PIN@ [sizing::number [expr {[dict get $choice pin] * 1e15}]] \
        @FIT@ [format %.2f [expr {exp([dict get $edges fit])}]] \
        @SWAPPED@ [format %.2f [expr {exp([dict get $edges swapped])}]] \
        @SIZES@ $size_table @CORNERS@ $corner_table @PATHS@ $path_table] {
Row decoder
-----------

Each address bit passes two inverters, which give its complement and its buffered true value, so the pin sees one inverter. Each pair of bits is predecoded by four NAND2 and inverters. Every row has a NAND2 of one line from each predecoder, which drives ``row_sel_b``, and an inverter from ``row_sel_b`` onto ``row_sel``. Nfets are drawn at L = 0.15 um and pfets at L = 0.35 um.

The row lines carry four ``readout_cell`` read-enable gates and a wire across four cells of @WIDTH@ um; the predecoded lines carry four row NAND2 inputs and a wire along 16 rows of @HEIGHT@ um. The wire is estimated at @WIRE@ fF/um until the column is extracted. At @CORNER@ that is @ROWSEL@ fF on ``row_sel``, @ROWSELB@ fF on ``row_sel_b`` and @PREDECODED@ fF of wire on a predecoded line.

Each stage is sized back from its load at a fixed fan-out. The stage delay is C x ``vdd`` / (2 I), with the effective current I the mean of the currents at Vgs = ``vdd``, Vds = ``vdd``/2 and at Vgs = ``vdd``/2, Vds = ``vdd``, and C the load and the stage's own drains. At @CORNER@, per um of width, the nfet gives @NDRIVE@ uA, the pfet @PDRIVE@ uA and a stack of two nfets @STACK@ uA; the gate charge between the two states of an inverter, over ``vdd``, is @NGATE@ fF for the nfet and @PGATE@ fF for the pfet. Of the fan-outs tried, @FANOUT@ gives the fastest decoder whose address pin loads at most @PINLIMIT@ fF (@PIN@ fF), @DELAY@ ns predicted at @CORNER@ against a share of @BUDGET@ ns.

@SIZES@

The sized decoder was also simulated as a transistor netlist at every locked corner, with bit 0 rising and falling, the new row selected and the old one released. The table gives the worst path of each and the ratio of simulated to predicted delay. Every simulated delay must stay within the share.

@CORNERS@

The hand model runs slow at every corner, most where the devices have the least overdrive (ss_cold, fs_cold), because its effective current counts each device at Vgs = ``vdd``/2, which lies below threshold there. It is checked path by path at @COMPARED@, the typical corner, and each path must agree within a factor of @AGREEMENT@ either way, which a factor of 2 in the model would break:

@PATHS@

Paths alternate their edges, so a model with rising and falling drive swapped would still agree on them. Each stage's own delay is therefore measured too, on the way to row 1 being selected and released: the model's stage delays differ from the transient by a mean factor of @FIT@, against @SWAPPED@ with the edges swapped, and the script fails unless the model as written fits better.
}]
}

# MAIN

# The devices of one cell whose gates hang on each row line.
proc decoder::row_loads {netlist} {
    set loads {}
    foreach line {row_sel row_sel_b} {
        set found [sizing::transistors $netlist readout_cell \
            [list expr "\[dict get \$device gate\] eq \"$line\""]]
        if {![llength $found]} {
            error "no gate on $line in readout_cell"
        }
        dict set loads $line $found
    }
    return $loads
}

proc decoder::run {options} {
    variable fanouts
    variable compared
    set points [sizing::read_corners [dict get $options -corners]]
    lassign [sizing::prepare $options $points] points library

    set loads [row_loads [dict get $options -netlist]]
    set layout [sizing::mag_size [dict get $options -layout]]

    set decks {}
    foreach point $points {
        lassign [measure_deck $point $library $loads] text names
        dict set decks [dict get $point name] $text
    }
    set measured [sizing::simulate [file join [dict get $options -work] measure] $decks $names [dict get $options -jobs]]
    set corners {}
    set lines {}
    foreach point $points {
        set name [dict get $point name]
        dict set corners $name [figures [dict get $measured $name] [dict get $point vdd]]
        dict set lines $name [line_loads [dict get $corners $name] $layout]
    }

    set choice [choose $corners $lines $fanouts]

    set decks {}
    foreach point $points {
        lassign [transient_deck $point $library [dict get $choice sizes] $loads $layout] text names
        dict set decks [dict get $point name] $text
    }
    set simulated [sizing::simulate [file join [dict get $options -work] transient] $decks $names [dict get $options -jobs]]

    if {![dict exists $simulated $compared]} {
        error "corner $compared, where prediction and simulation are compared, was not run"
    }
    set ratios [compare [dict get $choice delays $compared] [dict get $simulated $compared]]
    set edges [compare_edges [stage_delays [dict get $choice sizes] [dict get $corners $compared] \
        [dict get $lines $compared]] [dict get $simulated $compared]]
    check_budget $simulated
    return [dict create choice $choice corners $corners lines $lines simulated $simulated \
        ratios $ratios edges $edges compared $compared layout $layout]
}

proc decoder::main {argv} {
    set options [sizing::options [dict merge [sizing::defaults decoder] \
        [dict create -layout [file join $sizing::root build mag readout_cell.mag]]] $argv]
    set result [run $options]
    dict with result {
        set entries {}
        dict for {stage gate} [dict get $choice sizes] {
            lappend entries "$stage {wn [dict get $gate wn] wp [dict get $gate wp]}"
        }
        set delay [format %.3f [expr {[dict get $choice delay] * 1e9}]]
        sizing::write $options decoder "set ::sizes::decoder {\n    [join $entries "\n    "]\n}\nset ::sizes::decoder_predicted_ns $delay" \
            [report $choice $corners $lines $simulated $ratios $edges $compared $layout]
    }
    puts "decoder: fan-out [dict get $choice fanout], [format %.3f [expr {[dict get $choice delay] * 1e9}]] ns predicted at [dict get $choice corner]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {decoder::main $argv} message]} {
        puts stderr "decoder: $message"
        exit 1
    }
}
