namespace eval kaklet {
    # width and space rules of the layers an edges file may name
    variable edge_layers {
        nwell {nwell_width nwell_space}
        li {li_width li_space}
        m1 {m1_width m1_space}
        m2 {m2_width m2_space}
        m3 {m3_width m3_space}
        m4 {m4_width m4_space}
    }
}

# read_edges FILE: outline, edge-to-edge tracks, bands and pins of a cell edges file; returns a dict with outline {W H}, lists vertical, horizontal and band of {net layer low high}, and pin of {net layer box}
proc kaklet::read_edges {file} {
    variable edge_layers
    if {[catch {open $file r} channel]} {
        error "cannot read edges file $file: $channel"
    }
    set text [read $channel]
    close $channel

    # RECORDS
    set outlines {}
    set records {}
    set pins {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$file line $number"
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {![llength $words]} continue
        set keyword [lindex $words 0]
        switch -- $keyword {
            outline {
                if {[llength $words] != 3} {
                    error "$where: outline takes WIDTH HEIGHT, found [expr {[llength $words] - 1}] fields"
                }
                lassign [edge_numbers $where [lrange $words 1 2]] width height
                if {$width <= 0 || $height <= 0} {
                    error "$where: outline $width x $height is empty"
                }
                lappend outlines [list $number $width $height]
            }
            vertical - horizontal - band {
                lassign [edge_fields $where $words {NET LAYER LOW HIGH}] net layer
                lassign [edge_numbers $where [lrange $words 3 4]] low high
                if {$low >= $high} {
                    error "$where: $keyword $net low edge $low is not below high edge $high"
                }
                lappend records [list $keyword $number $net $layer $low $high]
            }
            pin {
                lassign [edge_fields $where $words {NET LAYER X0 Y0 X1 Y1}] net layer
                set box [edge_numbers $where [lrange $words 3 6]]
                lassign $box x0 y0 x1 y1
                if {$x0 >= $x1 || $y0 >= $y1} {
                    error "$where: pin $net box $box is not given lower-left corner first"
                }
                lappend pins [list $number $net $layer $box]
            }
            default {
                error "$where: unknown keyword $keyword"
            }
        }
    }

    # OUTLINE
    if {[llength $outlines] == 0} {
        error "$file: no outline"
    }
    if {[llength $outlines] > 1} {
        error "$file: more than one outline, on lines [join [lmap item $outlines {lindex $item 0}] {, }]"
    }
    lassign [lindex $outlines 0] - width height

    # TRACKS AND BANDS ALONE
    foreach record $records {
        lassign $record keyword number net layer low high
        set where "$file line $number"
        lassign [dict get $edge_layers $layer] widthrule
        if {$high - $low < [rule $widthrule] - 1e-9} {
            error "$where: $keyword $net is [format %g [expr {$high - $low}]] wide, below the $layer minimum [rule $widthrule]"
        }
        switch -- $keyword {
            vertical {set limit $width}
            horizontal {set limit $height}
            band {set limit [expr {min($width, $height) / 2.0}]}
        }
        if {$low < -1e-9 || $high > $limit + 1e-9} {
            if {$keyword eq "band"} {
                error "$where: band $net from $low to $high does not fit inside the $width x $height outline"
            }
            error "$where: $keyword $net from $low to $high lies outside the $width x $height outline"
        }
    }

    # PAIRS ON ONE LAYER
    set count [llength $records]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $records $a] kinda linea neta layer lowa higha
        set space [rule [lindex [dict get $edge_layers $layer] 1]]
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $records $b] kindb lineb netb layerb lowb highb
            if {$layerb ne $layer} continue
            set pair "$file lines $linea and $lineb"
            if {$kinda eq $kindb} {
                set gap [expr {max($lowb - $higha, $lowa - $highb)}]
                if {$gap < -1e-9} {
                    error "$pair: $layer $kinda $neta and $netb overlap"
                }
                if {$gap < $space - 1e-9} {
                    error "$pair: $layer $kinda $neta and $netb are [format %g $gap] apart, below the $layer space $space"
                }
            } elseif {$neta ne $netb} {
                error "$pair: $layer $kinda $neta crosses $kindb $netb"
            }
        }
    }

    # PINS
    foreach pin $pins {
        lassign $pin number net layer box
        lassign $box x0 y0 x1 y1
        set where "$file line $number"
        lassign [dict get $edge_layers $layer] widthrule space
        set space [rule $space]
        if {min($x1 - $x0, $y1 - $y0) < [rule $widthrule] - 1e-9} {
            error "$where: pin $net is narrower than the $layer minimum [rule $widthrule]"
        }
        if {$x0 < -1e-9 || $y0 < -1e-9 || $x1 > $width + 1e-9 || $y1 > $height + 1e-9} {
            error "$where: pin $net box $box lies outside the $width x $height outline"
        }
        foreach record $records {
            lassign $record kind other othernet otherlayer low high
            if {$otherlayer ne $layer || $othernet eq $net} continue
            foreach shape [edge_shapes $kind $low $high $width $height] {
                if {[separation $box $shape] < $space - 1e-9} {
                    error "$file lines $number and $other: $layer pin $net is within $space of $kind $othernet"
                }
            }
        }
        foreach item $pins {
            lassign $item other othernet otherlayer otherbox
            if {$other <= $number || $otherlayer ne $layer || $othernet eq $net} continue
            if {[separation $box $otherbox] < $space - 1e-9} {
                error "$file lines $number and $other: $layer pins $net and $othernet are within $space"
            }
        }
    }

    # RESULT
    set result [dict create outline [list $width $height] vertical {} horizontal {} band {} pin {}]
    foreach record $records {
        lassign $record keyword - net layer low high
        dict lappend result $keyword [dict create net $net layer $layer low $low high $high]
    }
    foreach pin $pins {
        lassign $pin - net layer box
        dict lappend result pin [dict create net $net layer $layer box $box]
    }
    return $result
}

# edge_shapes KIND LOW HIGH WIDTH HEIGHT: rectangles of a track or band in a WIDTH x HEIGHT outline
proc kaklet::edge_shapes {kind low high width height} {
    switch -- $kind {
        vertical {return [list [list $low 0 $high $height]]}
        horizontal {return [list [list 0 $low $width $high]]}
        band {
            set right [- $width $low]
            set top [- $height $low]
            return [list [list $low $low $right $high] [list $low [- $height $high] $right $top] \
                [list $low $low $high $top] [list [- $width $high] $low $right $top]]
        }
    }
    error "no shapes for $kind"
}

# edge_fields WHERE WORDS FIELDS: net and layer of a record after its field count, net name and layer are checked
proc kaklet::edge_fields {where words fields} {
    variable edge_layers
    lassign $words keyword net layer
    if {[llength $words] != [llength $fields] + 1} {
        error "$where: $keyword takes [join $fields], found [expr {[llength $words] - 1}] fields"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "$where: $net is not a net name"
    }
    if {![dict exists $edge_layers $layer]} {
        error "$where: layer $layer is not one of [join [dict keys $edge_layers] {, }]"
    }
    return [list $net $layer]
}

# edge_numbers WHERE WORDS: the words as doubles, each a finite decimal number on the manufacturing grid
proc kaklet::edge_numbers {where words} {
    variable grid
    set step [expr {round($grid * 1000)}]
    set numbers {}
    foreach word $words {
        if {![regexp {^([-+]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?)([0-9]+))?$} $word - \
                sign whole fraction exponentsign exponent] || "$whole$fraction" eq ""} {
            error "$where: $word is not a number"
        }

        # The word is DIGITS x 10^SHIFT nm. The grid test works on these
        # decimal digits, because 0.005 has no exact binary value.
        set digits [string trimleft $whole$fraction 0]
        set shift [expr {3 - [string length $fraction]}]
        set exponent [string trimleft $exponent 0]
        if {$exponent ne ""} {
            set shift [expr {$exponentsign eq "-" ? $shift - $exponent : $shift + $exponent}]
        }
        if {$digits eq ""} {
            lappend numbers 0.0
            continue
        }
        set value [expr {double("$sign${digits}e[expr {$shift - 3}]")}]
        if {abs($value) == Inf} {
            error "$where: $word is not a finite number"
        }
        while {[string index $digits end] eq "0"} {
            set digits [string range $digits 0 end-1]
            set shift [expr {$shift + 1}]
        }
        if {$shift < 0 || ($digits * 10 ** $shift) % $step != 0} {
            error "$where: $word is off the $grid um manufacturing grid"
        }
        lappend numbers $value
    }
    return $numbers
}

# edge_pin EDGES NET: box of the one pin of NET
proc kaklet::edge_pin {edges net} {
    set found [lmap pin [dict get $edges pin] {
        if {[dict get $pin net] ne $net} continue
        dict get $pin box
    }]
    if {[llength $found] == 0} {
        error "no pin of $net in the edges"
    }
    if {[llength $found] > 1} {
        error "$net has [llength $found] pins in the edges"
    }
    return [lindex $found 0]
}

# edge_track EDGES vertical|horizontal NET: {low high} of the one track of NET in that direction
proc kaklet::edge_track {edges direction net} {
    if {$direction ni {vertical horizontal}} {
        error "track direction $direction is not vertical or horizontal"
    }
    set found {}
    foreach track [dict get $edges $direction] {
        if {[dict get $track net] eq $net} {
            lappend found [list [dict get $track low] [dict get $track high]]
        }
    }
    if {[llength $found] == 0} {
        error "no $direction track of $net in the edges"
    }
    if {[llength $found] > 1} {
        error "$net has [llength $found] $direction tracks in the edges"
    }
    return [lindex $found 0]
}
