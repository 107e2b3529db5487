namespace eval ::otter::reduce {
    variable columns {
        net edge sink m1/s m2/s2 m3/s3 elmore/ps pin/fF delay/ps slew/ps fit
    }
}

# tr is the driver ramp from 0 to 100 %
proc ::otter::reduce::reduce_net {net cells corner edge tr} {
    set liberty [::otter::kit::liberty_files $corner [dict values $cells]]
    set header [::otter::liberty::common_header $liberty]
    lassign [::otter::liberty::levels $header $edge] input output lower upper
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

proc ::otter::reduce::ramp_of_slew {header edge slew} {
    lassign [::otter::liberty::levels $header $edge] input output lower upper
    return [expr {$slew * [dict get $header slew_derate_from_library] / ($upper - $lower)}]
}

# columns padded, numbers to the right
proc ::otter::reduce::aligned {lines} {
    set widths {}
    foreach line $lines {
        set k 0
        foreach word $line {
            set width [string length $word]
            if {$k >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $k]} {
                lset widths $k $width
            }
            incr k
        }
    }
    set text {}
    foreach line $lines {
        set words {}
        foreach word $line width $widths {
            if {$word eq ""} {
                continue
            }
            lappend words [format [expr {[string is double -strict $word] ? "%*s" : "%-*s"}] $width $word]
        }
        lappend text [string trimright [join $words "  "]]
    }
    return $text
}

proc ::otter::reduce::main {arguments} {
    variable columns
    lassign [::otter::options reduce $arguments \
        {-corner value -slew value -ramp value -edge value -case value} {-edge {rise fall}}] options operands
    if {[llength $operands] != 1} {
        ::otter::usage_error reduce "give one SPEF file"
    }
    set spef [lindex $operands 0]
    ::otter::require reduce $options -corner
    if {[dict exists $options -slew] == [dict exists $options -ramp]} {
        ::otter::usage_error reduce "give -slew or -ramp, one of them"
    }
    foreach edge [dict get $options -edge] {
        if {$edge ni {rise fall}} {
            ::otter::usage_error reduce "-edge must be rise or fall, not \"$edge\""
        }
    }
    set corner [dict get $options -corner]
    ::otter::kit::corner $corner
    if {![file isfile $spef]} {
        error "$spef: no such SPEF file"
    }
    set case [expr {[dict exists $options -case] ? [dict get $options -case] : "[file rootname $spef].net"}]
    set cells [::otter::wire::case_cells [::otter::wire::read_case $case]]
    set header [::otter::liberty::common_header [::otter::kit::liberty_files $corner [dict values $cells]]]
    foreach option {-slew -ramp} {
        if {[dict exists $options $option]} {
            set time [::otter::time_value [dict get $options $option]]
            if {$time < 0} {
                error "$option [dict get $options $option] is negative"
            }
            set given [list $option $time]
        }
    }
    set nets [dict get [::otter::spef::read $spef] nets]

    # The Elmore delay and the pin capacitance are printed to nine digits
    # because the step bench reads them back as its reference.
    set lines [list $columns]
    set notes {}
    set fallbacks 0
    set ramps {}
    foreach net $nets {
        foreach edge [dict get $options -edge] {
            lassign $given option time
            set tr [expr {$option eq "-ramp" ? $time : [ramp_of_slew $header $edge $time]}]
            dict set ramps $edge $tr
            set result [reduce_net $net $cells $corner $edge $tr]
            set tree [dict get $result tree]
            foreach row [dict get $result rows] {
                set pin [dict get $row pin]
                if {[dict get $row kind] eq "fallback"} {
                    incr fallbacks
                }
                lappend lines [list [dict get $net name] $edge $pin \
                    [format %.4e [dict get $row m1]] [format %.4e [dict get $row m2]] [format %.4e [dict get $row m3]] \
                    [format %.9g [expr {[dict get $row elmore] * 1e12}]] \
                    [format %.9g [expr {[dict get $tree sinks $pin cap] * 1e15}]] \
                    [format %.3f [expr {[dict get $row delay] * 1e12}]] \
                    [format %.3f [expr {[dict get $row slew] * 1e12}]] [dict get $row kind]]
            }
            lappend notes [format "# %s %s: total %.4f fF (wire %.4f fF), y1 %.4e F, y2 %.4e F s, y3 %.4e F s2" \
                [dict get $net name] $edge [expr {[::otter::tree::total_cap $tree] * 1e15}] \
                [expr {[dict get $net total_cap] * 1e15}] {*}[dict get $result admittance]]
        }
    }
    puts [join [aligned $lines] \n]
    puts [join $notes \n]
    set ramp_text [join [lmap {edge tr} $ramps {format "%s %.4g ps" $edge [expr {$tr * 1e12}]}] ", "]
    puts "# corner $corner, ramp 0 to 100 % $ramp_text, m0 = 1 at every sink,\
        fallback fit on $fallbacks of [expr {[llength $lines] - 1}] rows"
}
