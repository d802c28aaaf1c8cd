# PROBE TOP
# The enclosure check looks for instances below a top cell, so a single
# cell is checked inside a one-instance wrapper.
set cell $::env(CELL)
set layout build/gds/$cell.gds
set probe ${cell}_probe

if {[catch {
    gds flatten no
    gds flatglob none
    gds read $layout
    if {$cell ni [cellname list allcells]} {
        error "cell $cell is not in $layout"
    }
    cellname create $probe
    load $probe
    box 0 0 0 0
    getcell $cell
    gds write build/gds/$probe.gds
} message]} {
    puts stderr "probe_top: $message"
    exit 1
}
exit 0
