package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-char-[pid]]
file delete -force $scratch
file mkdir $scratch
set cache [file join $scratch cache]
set cases [file join [file dirname [file normalize [info script]]] cases char]
set env(OTTER_JOBS) 2
set ::otter::char::memo {}

set ::otter::char::cache $cache

# test cell, as testinv.sp writes it
set vdd 1.8
set rdrive 10e3
set cin 2e-15
set cm 0.5e-15
set cint 1e-15
set switch 0.4

# The input thresholds differ from 50% and from the slew thresholds, so that
# a fixed or borrowed threshold moves every delay by a tenth of the ramp.
set header [dict create time_scale 1e-9 \
    slew_lower_threshold_pct_rise 30.0 slew_lower_threshold_pct_fall 30.0 \
    slew_upper_threshold_pct_rise 70.0 slew_upper_threshold_pct_fall 70.0 \
    slew_derate_from_library 0.5 \
    input_threshold_pct_rise 40.0 input_threshold_pct_fall 60.0 \
    output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0]

proc cell_job {cell lines slews loads} {
    set setup [dict create lines $lines subckt $cell ports {A Y VGND VPWR} temp 25 vdd $::vdd]
    return [dict create cell $cell corner hand related A pin Y sense negative_unate function !A \
        states {{}} state_rise {} state_fall {} when {} header $::header setup $setup \
        slews $slews loads $loads kit_slews $slews kit_loads $loads]
}

set include ".include \"[file join $cases testinv.sp]\""
set slews {40e-12 160e-12}
set loads {2e-15 6e-15}
set job [cell_job testinv $include $slews $loads]

# hand model of one output edge, times from the start of the input ramp
proc hand_edge {slew load edge {drive ""}} {
    global vdd rdrive cm cint switch header
    if {$drive eq ""} {
        set drive $rdrive
    }
    # full ramp: 30 to 70% is 0.4 of it, and the slew is that over the derate 0.5
    set ramp [expr {$slew * 0.5 / 0.4}]
    # the source steps when the input passes 40% of vdd, rising for a falling output
    set step [expr {$edge eq "fall" ? $switch * $ramp : (1.0 - $switch) * $ramp}]
    # the input passes its own threshold, 40% rising or 60% falling
    set threshold [expr {$edge eq "fall" ? [dict get $header input_threshold_pct_rise] / 100.0 * $ramp
        : (1.0 - [dict get $header input_threshold_pct_fall] / 100.0) * $ramp}]
    # the output sees R and every capacitor on it, the Miller one to a driven input
    set tau [expr {$drive * ($cint + $cm + $load)}]
    # the Miller current cm vdd / ramp through R holds the output back by this
    set offset [expr {$drive * $cm * $vdd / $ramp}]
    return [dict create ramp $ramp step $step threshold $threshold tau $tau offset $offset]
}

# Travel of the output from its starting rail at time t: towards -offset
# until the step, towards vdd - offset until the ramp ends, then towards vdd.
proc hand_travel {edge t} {
    global vdd
    dict with edge {}
    set travel [expr {-$offset * (1.0 - exp(-min($t, $step) / $tau))}]
    if {$t <= $step} {
        return $travel
    }
    set travel [expr {$vdd - $offset + ($travel - $vdd + $offset) * exp(-(min($t, $ramp) - $step) / $tau)}]
    if {$t <= $ramp} {
        return $travel
    }
    return [expr {$vdd + ($travel - $vdd) * exp(-($t - $ramp) / $tau)}]
}

# crossing of a level, in percent of the swing, after the input threshold
proc hand_crossing {edge level} {
    global vdd
    dict with edge {}
    set target [expr {$vdd * $level / 100.0}]
    set at_step [hand_travel $edge $step]
    set at_end [hand_travel $edge $ramp]
    if {$target < $at_end} {
        # the second exponential, inverted
        set t [expr {$step + $tau * log(($vdd - $offset - $at_step) / ($vdd - $offset - $target))}]
    } else {
        # the third exponential, inverted
        set t [expr {$ramp + $tau * log(($vdd - $at_end) / ($vdd - $target))}]
    }
    return [expr {$t - $threshold}]
}

# delay at the 50% output threshold
proc hand_delay {edge} {
    return [hand_crossing $edge 50]
}

# 30 to 70% of the swing over the derate 0.5
proc hand_slew {edge} {
    return [expr {([hand_crossing $edge 70] - [hand_crossing $edge 30]) / 0.5}]
}

# cin takes vdd and cm takes vdd plus the output's travel by the ramp's end
proc hand_cap {edge} {
    global vdd cin cm
    return [expr {$cin + $cm * (1.0 + [hand_travel $edge [dict get $edge ramp]] / $vdd)}]
}

# The deck's step is a fiftieth of the ramp (4 ps at the 160 ps slew) and the source
# steps between two time points, so a time may be off by a small fixed part
# of a step as well as by a share.
set time_share 0.003
set time_floor 0.2e-12
set charge_share 0.003

proc agree {simulated hand share {floor 0.0}} {
    set ok [expr {abs($simulated - $hand) <= max($share * abs($hand), $floor)}]
    return [list $ok [format "simulated %.5g, hand %.5g" $simulated $hand]]
}

proc point_name {slew load} {
    return [format %gps-%gfF [expr {$slew * 1e12}] [expr {$load * 1e15}]]
}

# thresholds and ramp
test char-levels "both edges measure delay at 50% and slew from 30 to 70% of their own travel" -body {
    list [::otter::char::edge_levels $header rise] [::otter::char::edge_levels $header fall]
} -result {{50 30 70} {50 30 70}}

test char-levels-garbled "an output threshold that is no crossing level fails" -body {
    ::otter::char::edge_levels [dict replace $header output_threshold_pct_rise 45.0] rise
} -returnCodes error -result {threshold 45.0% of the swing is not one of the crossing levels 10 20 30 40 50 60 70 80 90 95}

test char-ramp "a slew of 30 to 70% derated by 0.5 is 1.25 times the full ramp" -body {
    list [format %.6g [::otter::char::ramp $header rise 40e-12]] [format %.6g [::otter::char::ramp $header fall 160e-12]]
} -result {5e-11 2e-10}

# midpoints of an uneven grid: sqrt(10 x 40) = 20, sqrt(40 x 250) = 100,
# (1 + 3) / 2 = 2 and (3 + 11) / 2 = 7
test char-midpoints "midpoints are geometric in slew and arithmetic in load" -body {
    set grid [dict create slews {10e-12 40e-12 250e-12} loads {1e-15 3e-15 11e-15}]
    lmap point [::otter::char::midpoints $grid] {
        lassign $point axis a b slew load
        if {$axis eq "slew"} {
            format "slew %g-%g ps: %.6g ps at %g fF" [expr {$a * 1e12}] [expr {$b * 1e12}] [expr {$slew * 1e12}] [expr {$load * 1e15}]
        } else {
            format "load %g-%g fF: %.6g fF at %g ps" [expr {$a * 1e15}] [expr {$b * 1e15}] [expr {$load * 1e15}] [expr {$slew * 1e12}]
        }
    }
} -result {{slew 10-40 ps: 20 ps at 1 fF} {slew 10-40 ps: 20 ps at 3 fF} {slew 10-40 ps: 20 ps at 11 fF}\
    {slew 40-250 ps: 100 ps at 1 fF} {slew 40-250 ps: 100 ps at 3 fF} {slew 40-250 ps: 100 ps at 11 fF}\
    {load 1-3 fF: 2 fF at 10 ps} {load 1-3 fF: 2 fF at 40 ps} {load 1-3 fF: 2 fF at 250 ps}\
    {load 3-11 fF: 7 fF at 10 ps} {load 3-11 fF: 7 fF at 40 ps} {load 3-11 fF: 7 fF at 250 ps}}

# the test cell through the characteriser's own decks
test char-simulate "the four grid points run in one deck" -body {
    set requests {}
    foreach slew $slews {
        foreach load $loads {
            lappend requests [list $job {} $slew $load]
        }
    }
    ::otter::char::simulate $requests
} -result 1

foreach slew $slews {
    foreach load $loads {
        set name [point_name $slew $load]
        foreach edge {fall rise} {
            test char-delay-$edge-$name "$edge delay at $name agrees with the RC hand value" -body {
                set crossings [dict get [::otter::char::result $job {} $slew $load] $edge crossings]
                lassign [::otter::char::edge_figures $header $edge $crossings] delay transition
                agree $delay [hand_delay [hand_edge $slew $load $edge]] $time_share $time_floor
            } -match glob -result {1 *}

            test char-slew-$edge-$name "$edge slew at $name agrees with the RC hand value" -body {
                set crossings [dict get [::otter::char::result $job {} $slew $load] $edge crossings]
                lassign [::otter::char::edge_figures $header $edge $crossings] delay transition
                agree $transition [hand_slew [hand_edge $slew $load $edge]] $time_share $time_floor
            } -match glob -result {1 *}

            test char-crossings-$edge-$name "every $edge crossing level at $name agrees with the RC hand value" -body {
                set crossings [dict get [::otter::char::result $job {} $slew $load] $edge crossings]
                set hand [hand_edge $slew $load $edge]
                set off {}
                foreach level $::otter::char::levels {
                    lassign [agree [dict get $crossings $level] [hand_crossing $hand $level] $time_share $time_floor] ok text
                    if {!$ok} {
                        lappend off "$level%: $text"
                    }
                }
                set off
            } -result {}
        }

        # the input rise drives the output fall
        foreach input {rise fall} edge {fall rise} {
            test char-cap-$input-$name "cap_$input at $name agrees with cin and the Miller charge" -body {
                set cap [dict get [::otter::char::result $job {} $slew $load] cap_$input]
                agree $cap [hand_cap [hand_edge $slew $load $edge]] $charge_share
            } -match glob -result {1 *}
        }
    }
}

test char-pin-caps "pin capacitance is the charge at the centre of the kit's grid, 160 ps and 6 fF" -body {
    set caps [::otter::char::pin_caps [list $job]]
    lassign [dict get $caps {hand testinv A}] rise fall
    list [dict keys $caps] \
        [agree $rise [hand_cap [hand_edge 160e-12 6e-15 fall]] $charge_share] \
        [agree $fall [hand_cap [hand_edge 160e-12 6e-15 rise]] $charge_share]
} -match glob -result {{{hand testinv A}} {1 *} {1 *}}

# Receiver capacitance before and after the input's threshold crossing:
# cin takes its share of vdd, and cm that share plus the output's travel by
# the crossing; the rest of the charge falls after it. The crossing is at
# 40 % of the ramp on both edges (40 % rising, 60 % falling).
proc hand_receiver {edge} {
    global vdd cin cm
    set share 0.4
    set before [expr {$cin + $cm * (1.0 + [hand_travel $edge [dict get $edge threshold]] / ($share * $vdd))}]
    set after [expr {([hand_cap $edge] - $share * $before) / (1.0 - $share)}]
    return [list $before $after]
}

test char-receiver-caps "receiver capacitance before and after the threshold crossing at both slews, 6 fF" -body {
    set caps [::otter::char::pin_caps [list $job]]
    lassign [dict get $caps {hand testinv A}] - - axis rise_before rise_after fall_before fall_after
    set result {}
    foreach slew $axis k {0 1} {
        lassign [hand_receiver [hand_edge $slew 6e-15 fall]] hand_rise_before hand_rise_after
        lassign [hand_receiver [hand_edge $slew 6e-15 rise]] hand_fall_before hand_fall_after
        lappend result [agree [lindex $rise_before $k] $hand_rise_before $charge_share] \
            [agree [lindex $rise_after $k] $hand_rise_after $charge_share] \
            [agree [lindex $fall_before $k] $hand_fall_before $charge_share] \
            [agree [lindex $fall_after $k] $hand_fall_after $charge_share]
    }
    puts "receiver capacitance at [join $axis {, }] s: [join [lmap entry $result {lindex $entry 1}] {; }]"
    list $axis $result
} -match glob -result {{40e-12 160e-12} {{1 *} {1 *} {1 *} {1 *} {1 *} {1 *} {1 *} {1 *}}}

# Settling. The output must be within 0.5% of vdd of its rail when the next
# input edge starts (first edge) and at 0.99 of the hold (second edge). The
# drive resistance is set by hand so that the worse edge ends at a given
# multiple of that limit; the first edge's residue at the start of the
# second, a further e^-5 smaller, is left out.
proc hand_residues {slew load drive} {
    global vdd
    set job [cell_job testinv $::include [list $slew] [list $load]]
    set residues {}
    foreach edge {fall rise} share {1.0 0.99} {
        set hand [hand_edge $slew $load $edge $drive]
        set ramp [dict get $hand ramp]
        set hold [::otter::char::hold $job {} $slew $load $ramp]
        lappend residues $edge [expr {$vdd - [hand_travel $hand [expr {$ramp + $share * $hold}]]}]
    }
    return $residues
}

proc drive_for {slew load multiple} {
    set limit [expr {0.005 * $::vdd}]
    set low 1e3
    set high 1e8
    for {set k 0} {$k < 60} {incr k} {
        set drive [expr {sqrt($low * $high)}]
        set worst [tcl::mathfunc::max {*}[dict values [hand_residues $slew $load $drive]]]
        if {$worst > $multiple * $limit} {
            set high $drive
        } else {
            set low $drive
        }
    }
    return [format %.6g $drive]
}

proc slow_job {cell slew load drive} {
    set lines "$::include\n.subckt $cell A Y VGND VPWR\nxcell A Y VGND VPWR testinv rdrive=$drive\n.ends"
    return [cell_job $cell $lines [list $slew] [list $load]]
}

set settle_past [drive_for 40e-12 2e-15 1.25]
set settle_inside [drive_for 40e-12 2e-15 0.8]
set residues [hand_residues 40e-12 2e-15 $settle_past]
set past_edge [expr {[dict get $residues fall] > 0.005 * $vdd ? "fall" : "rise"}]

test char-settle-past "an output 1.25 times the settling limit short of its rail fails" -body {
    ::otter::char::simulate [list [list [slow_job testinv_past 40e-12 2e-15 $settle_past] {} 40e-12 2e-15]]
} -returnCodes error -match glob -result "*testinv_past hand A to Y*output $past_edge edge did not settle*"

test char-settle-inside "an output 0.8 times the settling limit short of its rail passes" -body {
    ::otter::char::simulate [list [list [slow_job testinv_inside 40e-12 2e-15 $settle_inside] {} 40e-12 2e-15]]
} -result 1

# the rising output alone past the limit: a long ramp leaves it less time
set settle_rise [drive_for 160e-12 2e-15 1.03]
set rise_residues [hand_residues 160e-12 2e-15 $settle_rise]
puts [format "settle rise only: drive %s ohm, residues rise %.3f and fall %.3f of the limit" $settle_rise [expr {[dict get $rise_residues rise] / (0.005 * $vdd)}] [expr {[dict get $rise_residues fall] / (0.005 * $vdd)}]]

test char-settle-rise-only "a rising output just past the settling limit fails while the falling output settles" -body {
    set limit [expr {0.005 * $vdd}]
    list [expr {[dict get $rise_residues rise] > $limit}] [expr {[dict get $rise_residues fall] < $limit}] \
        [catch {::otter::char::simulate [list [list [slow_job testinv_rise 160e-12 2e-15 $settle_rise] {} 160e-12 2e-15]]} message] \
        [string match "*output rise edge did not settle*" $message]
} -result {1 1 1 1}

set ::otter::char::cache ""
file delete -force $scratch
cleanupTests
