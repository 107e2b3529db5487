namespace eval ::otter::report {
    variable time_units {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 s 1}
}

proc ::otter::report::time_value {text} {
    variable time_units
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-z]+)$} $text -> number unit]
            || ![string is double -strict $number] || ![dict exists $time_units $unit]} {
        error "\"$text\" is not a time with a unit of [join [dict keys $time_units] {, }]"
    }
    return [expr {$number * [dict get $time_units $unit]}]
}

# Delay and slew levels of a sink edge, as fractions of a rising response:
# a linear network falls as it rises, so a falling edge reads its
# thresholds from the top.
proc ::otter::report::levels {header edge} {
    set input [expr {[dict get $header input_threshold_pct_$edge] / 100.0}]
    set output [expr {[dict get $header output_threshold_pct_$edge] / 100.0}]
    set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    if {$edge eq "fall"} {
        lassign [list [expr {1 - $input}] [expr {1 - $output}] [expr {1 - $upper}] [expr {1 - $lower}]] \
            input output lower upper
    }
    return [list $input $output $lower $upper]
}

# Per sink of a net at one corner, edge and driver ramp (0 to 100 % in tr):
# moments, Elmore delay, the two-pole delay from the ramp's input threshold
# to the sink's output threshold, the sink slew at the kit's thresholds and
# the fit taken.
proc ::otter::report::reduce_net {net cells corner edge tr} {
    set liberty [::otter::kit::library $corner]
    set header [::otter::liberty::header_file $liberty]
    lassign [levels $header $edge] input output lower upper
    set derate [dict get $header slew_derate_from_library]

    set tree [::otter::tree::build $net -edge $edge -cells $cells -liberty $liberty]
    set moments [::otter::moments::compute $tree]
    set rows {}
    dict for {pin sink} [dict get $tree sinks] {
        set node [dict get $sink node]
        lassign [dict get $moments $node] m1 m2 m3
        set model [::otter::response::fit $m1 $m2 $m3]
        set delay [expr {[::otter::response::crossing $model $tr $output] - $input * $tr}]
        set slew [expr {([::otter::response::crossing $model $tr $upper]
                         - [::otter::response::crossing $model $tr $lower]) / $derate}]
        lappend rows [dict create pin $pin m1 $m1 m2 $m2 m3 $m3 \
            elmore [::otter::moments::elmore $tree $node] delay $delay slew $slew kind [dict get $model kind]]
    }
    return [dict create tree $tree rows $rows admittance [::otter::moments::admittance $tree $moments]]
}

proc ::otter::report::reduce_main {arguments} {
    set usage "usage: otter reduce SPEF -corner CORNER -ramp TIME ?-edge rise|fall? ?-case NET?"
    set arguments [lassign $arguments spef]
    if {$spef eq "" || [string index $spef 0] eq "-" || [llength $arguments] % 2} {
        error $usage
    }
    set options [dict create -edge {rise fall} -case [file rootname $spef].net]
    foreach {option value} $arguments {
        if {$option ni {-corner -ramp -edge -case}} {
            error "unknown option \"$option\"\n$usage"
        }
        dict set options $option $value
    }
    foreach option {-corner -ramp} {
        if {![dict exists $options $option]} {
            error "$option is missing\n$usage"
        }
    }
    set tr [time_value [dict get $options -ramp]]
    if {$tr < 0} {
        error "ramp time [dict get $options -ramp] is negative"
    }
    foreach edge [dict get $options -edge] {
        if {$edge ni {rise fall}} {
            error "-edge must be rise or fall, not \"$edge\""
        }
    }
    set corner [dict get $options -corner]
    set cells [::otter::wire::case_cells [::otter::wire::read_case [dict get $options -case]]]

    ::otter::response::reset_count
    # The Elmore delay and the pin capacitance are printed to nine digits
    # because the step bench reads them back as its reference.
    puts [format "%-12s %-4s %-10s %11s %11s %11s %15s %15s %9s %9s %s" \
        net edge sink m1/s m2/s2 m3/s3 elmore/ps pin/fF delay/ps slew/ps fit]
    foreach net [dict get [::otter::spef::read $spef] nets] {
        foreach edge [dict get $options -edge] {
            set result [reduce_net $net $cells $corner $edge $tr]
            set tree [dict get $result tree]
            foreach row [dict get $result rows] {
                set pin [dict get $row pin]
                puts [format "%-12s %-4s %-10s %11.4e %11.4e %11.4e %15.9g %15.9g %9.3f %9.3f %s" \
                    [dict get $net name] $edge $pin \
                    [dict get $row m1] [dict get $row m2] [dict get $row m3] \
                    [expr {[dict get $row elmore] * 1e12}] \
                    [expr {[dict get $tree sinks $pin cap] * 1e15}] [expr {[dict get $row delay] * 1e12}] \
                    [expr {[dict get $row slew] * 1e12}] [dict get $row kind]]
            }
            puts [format "%-12s %-4s total %.4f fF (wire %.4f fF), y1 %.4e F, y2 %.4e F s, y3 %.4e F s2" \
                [dict get $net name] $edge [expr {[::otter::tree::total_cap $tree] * 1e15}] \
                [expr {[dict get $net total_cap] * 1e15}] {*}[dict get $result admittance]]
        }
    }
    puts "corner $corner, ramp [format %.4g [expr {$tr * 1e12}]] ps, m0 = 1 at every sink,\
        [::otter::response::fallbacks] sinks on the fallback fit"
}
