source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing decoder.tcl]

namespace eval share {
    variable pins {20e-15 30e-15 40e-15}
}

# The sizing script stops on a decoder over its share. Here the share is the
# question, so it is lifted and every decoder is reported with its delays.
set decoder::budget 1.0

# Slowest row line path of the transient at one corner
proc share::slowest {values} {
    set path [decoder::worst [dict filter $values key *_sel *_selb]]
    return [list $path [dict get $values $path]]
}

proc share::main {argv} {
    variable pins
    set options [sizing::options [dict merge [sizing::defaults decoder_share] \
        [dict create -layout [file join $sizing::root build mag readout_cell.mag] -pins $pins]] $argv]
    set pins [dict get $options -pins]
    dict unset options -pins
    if {![llength $pins]} {
        error "no address pin limit given"
    }
    foreach pin $pins {
        if {![string is double -strict $pin] || $pin <= 0} {
            error "pin limit '$pin' is not a positive number"
        }
    }
    puts [format "%-10s %8s %8s %10s %12s %12s %-18s" \
        "pin limit" fan-out "pin (fF)" "width (um)" "predicted" "ss_cold" "worst corner"]
    foreach pin $pins {
        set decoder::pin $pin
        set work [dict get $options -work]
        dict set options -work [file join $work [format %g [expr {$pin * 1e15}]]]
        set result [decoder::run $options]
        dict set options -work $work
        set choice [dict get $result choice]
        set simulated [dict get $result simulated]
        set worst ""
        set worst_delay 0.0
        dict for {corner values} $simulated {
            lassign [slowest $values] path delay
            if {$delay > $worst_delay} {
                set worst $corner
                set worst_delay $delay
            }
        }
        lassign [slowest [dict get $simulated ss_cold]] path delay
        puts [format "%-10s %8s %8.1f %10.1f %12.3f %12.3f %-18s" \
            [format %g [expr {$pin * 1e15}]] [dict get $choice fanout] [expr {[dict get $choice pin] * 1e15}] \
            [dict get $choice width] [expr {[dict get $choice delay] * 1e9}] [expr {$delay * 1e9}] \
            "$worst [format %.3f [expr {$worst_delay * 1e9}]]"]
        flush stdout
    }
}

if {[catch {share::main $argv} message]} {
    puts stderr "decoder share: $message"
    exit 1
}
