package require Tcl 8.6

namespace eval ::otter {
    variable version 0.1
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

proc ::otter::root {} {
    variable root
    return $root
}

proc ::otter::path {args} {
    variable root
    return [file join $root {*}$args]
}

foreach part {kit table liberty spice extract char spef tree moments response pi driver wire report ceff} {
    set file [file join $::otter::libdir $part.tcl]
    if {[file exists $file]} {
        source $file
    }
}
unset part file

package provide otter $::otter::version
