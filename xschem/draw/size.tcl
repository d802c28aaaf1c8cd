# Prints the entry TABLE.KEY... of a size table, sourced as Tcl.
lassign $argv path reference
if {![file isfile $path]} {
    error "size table not found"
}
namespace eval ::sizes {}
if {[catch {source $path} message]} {
    error "cannot be read: $message"
}

set keys [split $reference .]
set owner [lindex $keys 0]
if {![info exists ::sizes::$owner]} {
    error "has no ::sizes::$owner"
}
set value [set ::sizes::$owner]
foreach key [lrange $keys 1 end] {
    if {[catch {llength $value} count] || $count % 2} {
        error "$owner is not a dictionary"
    }
    if {[dict size $value] * 2 != $count} {
        error "$owner gives a key twice"
    }
    if {![dict exists $value $key]} {
        error "$owner has no key $key"
    }
    set value [dict get $value $key]
    append owner .$key
}
puts $value
