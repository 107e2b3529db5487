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

# command lines

proc ::otter::usage {{command ""}} {
    set lines {
        extract {otter extract ?-diffusion models|layout? ?-dir FOLDER? ?-tech FILE? CELL ...}
        char    {otter char ?-cells CELLS? ?-corners CORNERS? ?-out FOLDER? ?--all?}
        wire    {otter wire ?-out FOLDER? -all | NAME ...}
        reduce  {otter reduce SPEF -corner CORNER -slew TIME|-ramp TIME ?-edge rise|fall? ?-case NET?}
        stage   {otter stage SPEF ... -corner CORNER -slew TIME[,TIME...] ?-driver CELL? ?-edge rise|fall?}
        header  {otter header CORNER}
    }
    if {$command ne ""} {
        return "usage: [dict get $lines $command]"
    }
    return "usage: [join [dict values $lines] "\n       "]"
}

proc ::otter::usage_error {command message} {
    return -code error -errorcode {OTTER USAGE} "$message\n[usage $command]"
}

# A value option that ends the line, or is followed by another option, has
# lost its value and fails, because taking the next word as the value once
# emptied the written library.
proc ::otter::options {command arguments spec {defaults {}}} {
    set options $defaults
    set operands {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "--"} {
            lappend operands {*}$arguments
            break
        }
        if {![dict exists $spec $word]} {
            if {[regexp {^--?[A-Za-z]} $word]} {
                usage_error $command "unknown option \"$word\""
            }
            lappend operands $word
            continue
        }
        if {[dict get $spec $word] eq "flag"} {
            dict set options $word 1
            continue
        }
        if {![llength $arguments] || [dict exists $spec [lindex $arguments 0]]} {
            usage_error $command "$word needs a value"
        }
        set arguments [lassign $arguments value]
        if {[string trim $value] eq ""} {
            usage_error $command "$word is given an empty value"
        }
        dict set options $word $value
    }
    return [list $options $operands]
}

proc ::otter::require {command options names} {
    foreach name $names {
        if {![dict exists $options $name]} {
            usage_error $command "$name is missing"
        }
    }
}

proc ::otter::time_value {text} {
    set units {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 s 1}
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-z]+)$} $text -> number unit]
            || ![string is double -strict $number] || ![dict exists $units $unit]} {
        error "\"$text\" is not a time with a unit of [join [dict keys $units] {, }]"
    }
    return [expr {$number * [dict get $units $unit]}]
}

foreach part {kit table liberty spice extract char spef tree moments response pi driver wire reduce stage} {
    set file [file join $::otter::libdir $part.tcl]
    if {[file exists $file]} {
        source $file
    }
}
unset part file

package provide otter $::otter::version
