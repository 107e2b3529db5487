package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set corner tt_025C_1v80
set models [::otter::stage::models $corner {clkinv_1 nand2_4}]
set header [dict get $models header]

proc near {a b limit} {
    return [expr {abs($a - $b) <= $limit * max(abs($a), abs($b))}]
}

# far node and segment charge, worked by hand

# One ramp from 0 to 1 in T = 100 ps into R C2 = 50 ps:
# v2(T) = 1 - (tau / T)(1 - exp(-T / tau)) = 1 - 0.5 (1 - exp(-2)) = 0.56766764
test driver-far-hand "far node at the end of one ramp" -body {
    format %.8f [lindex [::otter::driver::far {0 1} {0 100e-12} 50e-12] end]
} -result 0.56766764

test driver-far-held "far node after the ramp, held for one tau" -body {
    format %.8f [lindex [::otter::driver::far {0 1 1} {0 100e-12 150e-12} 50e-12] end]
} -result 0.84095381

test driver-far-no-resistance "tau of zero makes the far node follow the wave" -body {
    ::otter::driver::far {0 0.3 1} {0 1e-12 5e-12} 0.0
} -result {0 0.3 1}

# A wave straight from 0 at t = 0 to 1 at T = 100 ps into C1 = 10 fF,
# tau = 50 ps, C2 = 40 fF, with v2(t) = t/T - (tau/T)(1 - exp(-t/tau)):
# at 50 %, v2 = 0.5 - 0.5 (1 - exp(-1)) = 0.18393972 and Ceff = C1 + C2 v2 / 0.5
# = 24.715178 fF; over 50 to 60 %, dv2 = 0.1 - 0.5 (exp(-1) - exp(-1.2))
# = 0.06665739 and Ceff = C1 + C2 dv2 / 0.1 = 36.662954 fF.
test driver-charge-hand "charge-matched Ceff of the 50 % level and the 50 to 60 % segment" -body {
    set levels {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 1}
    set times [lmap v $levels {expr {$v * 100e-12}}]
    set far [::otter::driver::far $levels $times 50e-12]
    set ceffs [::otter::driver::charge_ceffs 10e-15 40e-15 $levels $far]
    format "%.6f %.6f" [expr {[lindex $ceffs 4] * 1e15}] [expr {[lindex $ceffs 5] * 1e15}]
} -result {24.715178 36.662954}

# Duration of a segment above 50 %, worked by hand on made-up crossing
# tables that are bilinear in slew and load, so that interpolation is exact
# off the grid; slews 10, 100 and 1000 ps, loads 1, 10 and 100 fF, and no
# two corners of a table alike. In ps and fF:
#   Ta = 0.2 slew + C and Tb = Ta + 100 (a duration that the load does not
#   change, as while the input still rises): at slew 50 ps, Ceff 10 fF and a
#   start at 30 ps, 10 ps after the lumped wave of 10 fF, the middle-time
#   rule C* + 30 - 500 / C* = 0 gives C* = (-30 + sqrt(2900)) / 2 =
#   11.925824 fF and D = 10 / C* 100 = 83.851648 ps;
#   Ta = 0.2 slew + 2 C and Tb = 0.2 slew + 5 C (a current that time does
#   not change): D = 3 Ceff whatever the start.
proc bilinear_table {slope load_a load_b} {
    set slews {10e-12 100e-12 1000e-12}
    set loads {1e-15 10e-15 100e-15}
    set values [lmap s $slews {
        lmap c $loads {expr {$slope * $s + $load_a * $c * 1e3 + $load_b}}
    }]
    return [dict create index_1 $slews index_2 $loads values $values]
}

test driver-duration-hand "a late start on a table whose duration the load does not change" -body {
    set before [bilinear_table 0.2 1.0 0.0]
    set after [bilinear_table 0.2 1.0 100e-12]
    format %.6f [expr {[::otter::driver::duration $before $after 50e-12 30e-12 10e-15 0.0] * 1e12}]
} -result 83.851648

test driver-duration-on-lumped "a start on the lumped wave of Ceff takes that wave's duration" -body {
    set before [bilinear_table 0.2 1.0 0.0]
    set after [bilinear_table 0.2 1.0 100e-12]
    format %.6f [expr {[::otter::driver::duration $before $after 50e-12 20e-12 10e-15 0.0] * 1e12}]
} -result 100.000000

test driver-duration-steady-current "a current that time does not change gives the duration at Ceff from any start" -body {
    set before [bilinear_table 0.2 2.0 0.0]
    set after [bilinear_table 0.2 5.0 0.0]
    lmap start {-500e-12 40e-12 130e-12 2000e-12} {
        format %.6f [expr {[::otter::driver::duration $before $after 550e-12 $start 30e-15 0.0] * 1e12}]
    }
} -result {90.000000 90.000000 90.000000 90.000000}

test driver-duration-clamped "a start past every lumped wave takes the nearer end of the loads" -body {
    set before [bilinear_table 0.2 1.0 0.0]
    set after [bilinear_table 0.2 1.0 100e-12]
    lmap start {-1000e-12 1000e-12} {
        format %.6f [expr {[::otter::driver::duration $before $after 50e-12 $start 10e-15 0.0] * 1e12}]
    }
} -result {1000.000000 10.000000}

test driver-duration-output-cap "a steady current that also charges its own 2 fF gives (Ceff + 2 fF) 3 ps/fF from any start" -body {
    set before [bilinear_table 0.2 2.0 0.0]
    set after [bilinear_table 0.2 5.0 6e-12]
    lmap start {-500e-12 40e-12 2000e-12} {
        format %.6f [expr {[::otter::driver::duration $before $after 550e-12 $start 30e-15 2e-15] * 1e12}]
    }
} -result {96.000000 96.000000 96.000000}

test driver-duration-not-rising "a segment whose end comes before its start fails" -body {
    set before [bilinear_table 0.2 1.0 100e-12]
    set after [bilinear_table 0.2 1.0 0.0]
    ::otter::driver::duration $before $after 50e-12 30e-12 10e-15 0.0
} -returnCodes error -match glob -result {the crossing tables' segment at load * does not rise with time}

test driver-duration-past-limit "a root that needs more steps than the limit fails" -body {
    set before [bilinear_table 0.2 1.0 0.0]
    set after [bilinear_table 0.2 1.0 100e-12]
    set saved $::otter::driver::limit
    set ::otter::driver::limit 1
    try {
        ::otter::driver::duration $before $after 50e-12 30e-12 10e-15 0.0
    } finally {
        set ::otter::driver::limit $saved
    }
} -returnCodes error -match glob -result {the segment's load was not found within 1 steps *}

# Crossing tables of a driver that is a steady current of 0.1 mA a swing
# with 2 fF of its own: level L is crossed at 0.2 slew + L (C + 2 fF) / I.
proc steady_crossings {{own 2e-15} {current 1e-4}} {
    set slews {10e-12 100e-12 1000e-12}
    set loads {1e-15 10e-15 30e-15 100e-15}
    set crossings {}
    foreach level $::otter::driver::levels {
        dict set crossings $level [dict create index_1 $slews index_2 $loads values [lmap s $slews {
            lmap c $loads {expr {0.2 * $s + $level / 100.0 * ($c + $own) / $current}}
        }]]
    }
    return $crossings
}

test driver-output-caps-hand "each band of a steady current gives its own 2 fF" -body {
    lsort -unique [lmap {level cap} [::otter::driver::output_caps [steady_crossings]] {format %.6f [expr {$cap * 1e15}]}]
} -result 2.000000

test driver-output-caps-flat "a band whose duration the load does not change fails" -body {
    set crossings [steady_crossings]
    dict set crossings 30 [dict get $crossings 20]
    dict set crossings 30 values [lmap row [dict get $crossings 20 values] {lmap value $row {expr {$value + 5e-12}}}]
    ::otter::driver::output_caps $crossings
} -returnCodes error -result {the crossing tables' 20 to 30 % band does not lengthen with load at slew 1e-11 s}

test driver-output-caps-negative "a band that would need a negative own capacitance fails" -body {
    ::otter::driver::output_caps [steady_crossings -0.5e-15]
} -returnCodes error -match glob -result {the crossing tables' 10 to 20 % band gives an output capacitance of -5e-16 F}

# On the trajectory of a grid load the current is that load's own, its
# output capacitance included: 10 fF crosses 30 to 40 % in 1.2 ns.
test driver-pin-current-trajectory "the current on a lumped load's own wave is that load's" -body {
    set crossings [steady_crossings]
    set bands [::otter::driver::bands $crossings 100e-12 [::otter::driver::output_caps $crossings]]
    set t [expr {0.2 * 100e-12 + 0.35 * 12e-15 / 1e-4}]
    lassign [::otter::driver::pin_current $bands 0.35 $t] current cap pace
    format "%.6g %.6g %.6g" $current $cap $pace
} -result {0.0001 2e-15 1.2e-10}

# Off the grid in both axes and in the last interval of each: tables whose
# current grows with the load, I(C) = 0.1 mA (1 + C / 100 fF), at 300 ps
# (between 100 and 1000 ps). Over 30 to 40 % the 30 fF wave runs from
# 133.846 to 158.462 ps and the 100 fF wave from 213.0 to 264.0 ps; at 35 %
# and 192.327 ps, halfway between their middles, the state lies on the wave
# of 65 fF, whose span is 37.808 ps, so the current is
# (65 + 2) fF 0.1 / 37.808 ps = 0.177213 mA.
proc growing_crossings {} {
    set slews {10e-12 100e-12 1000e-12}
    set loads {1e-15 10e-15 30e-15 100e-15}
    set crossings {}
    foreach level $::otter::driver::levels {
        dict set crossings $level [dict create index_1 $slews index_2 $loads values [lmap s $slews {
            lmap c $loads {expr {0.2 * $s + $level / 100.0 * ($c + 2e-15) / (1e-4 * (1.0 + $c / 100e-15))}}
        }]]
    }
    return $crossings
}

test driver-pin-current-between "a state between two lumped waves takes the current of the wave through it" -body {
    set caps [dict create]
    foreach level [lrange $::otter::driver::levels 0 end-1] {
        dict set caps $level 2e-15
    }
    set bands [::otter::driver::bands [growing_crossings] 300e-12 $caps]
    lassign [::otter::driver::pin_current $bands 0.35 192.32692307692305e-12] current cap pace
    format "%.6g %.6g" $current [expr {$pace * 1e12}]
} -result {0.000177213 378.077}

# A steady current I into C_a = C1 + 2 fF and R C2 has a closed form: the
# charge-weighted mean rises at I / (C_a + C2), the gap between the nodes
# relaxes to I tau / C_a with tau = R C_a C2 / (C_a + C2).
proc steady_pin {t0 f0 g0 c1 r c2 t} {
    set ca [expr {$c1 + 2e-15}]
    set total [expr {$ca + $c2}]
    set tau [expr {$r * $ca * $c2 / $total}]
    set gap [expr {1e-4 * $tau / $ca + ($f0 - $g0 - 1e-4 * $tau / $ca) * exp(-($t - $t0) / $tau)}]
    return [expr {($ca * $f0 + $c2 * $g0) / $total + 1e-4 * ($t - $t0) / $total + $c2 / $total * $gap}]
}

test driver-integrate-hand "a steady current into a pi model: each level at its closed-form time" -body {
    set crossings [steady_crossings]
    set bands [::otter::driver::bands $crossings 100e-12 [::otter::driver::output_caps $crossings]]
    lassign {5e-15 2000.0 40e-15 50e-12 0.1 0.02} c1 r c2 t0 f0 g0
    set found [::otter::driver::integrate $bands $t0 $f0 $g0 $c1 $r $c2]
    set faults {}
    dict for {level t} $found {
        set low $t0
        set high [expr {$t0 + 1e-9}]
        while {$high - $low > 1e-20} {
            set middle [expr {($low + $high) / 2.0}]
            if {[steady_pin $t0 $f0 $g0 $c1 $r $c2 $middle] < $level / 100.0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        if {abs($t - $low) > 1e-4 * ($low - $t0)} {
            lappend faults "$level %: [format %.6g $t] s against [format %.6g $low] s"
        }
    }
    list [dict keys $found] $faults
} -result {{20 30 40 50} {}}

test driver-integrate-step-limit "a pin that needs more steps than the limit fails" -body {
    set crossings [steady_crossings]
    set bands [::otter::driver::bands $crossings 100e-12 [::otter::driver::output_caps $crossings]]
    set saved $::otter::driver::step_limit
    set ::otter::driver::step_limit 10
    try {
        ::otter::driver::integrate $bands 50e-12 0.1 0.02 5e-15 2000.0 40e-15
    } finally {
        set ::otter::driver::step_limit $saved
    }
} -returnCodes error -result {the pin does not reach 20 % within 10 steps}

# A wave over 0.01 ohm is the lumped wave of C1 + C2 within 0.05 %,
# however the capacitance is split, and over no resistance it is that wave
# exactly. Over 1 ohm the first level's charge match alone moved the 10 %
# crossing by up to 0.13 % (nand2_4, falling, 23 ps).
test driver-near-lumped "a pi model of 0.01 ohm gives the lumped wave" -body {
    set arc [::otter::stage::ring_arc $models nand2_4 fall]
    set faults {}
    foreach slew {23.1e-12 400e-12} {
        foreach split {0.1 0.5} {
            set total 60e-15
            set near [::otter::driver::wave [dict get $arc crossings] $slew [expr {$split * $total}] 0.01 [expr {(1 - $split) * $total}]]
            set lumped [::otter::driver::wave [dict get $arc crossings] $slew $total 0.0 0.0]
            foreach a [dict get $near times] b [dict get $lumped times] {
                if {abs($a - $b) > 5e-4 * abs($b)} {
                    lappend faults "slew $slew split $split: [format %.6g $a] against [format %.6g $b]"
                }
            }
        }
    }
    set faults
} -result {}

# The reported Ceff inverts the delay table, 0.2 slew + 1 ps/fF: 30 ps at
# 50 ps is 20 fF, and 155 ps at 500 ps (the last interval of both axes) is
# 55 fF.
test driver-delay-ceff-hand "the load at which the delay table gives the wave's delay" -body {
    set table [bilinear_table 0.2 1.0 0.0]
    lmap {slew delay} {50e-12 30e-12 500e-12 155e-12} {
        format %.6f [expr {[::otter::driver::delay_ceff $table $slew $delay] * 1e15}]
    }
} -result {20.000000 55.000000}

test driver-delay-ceff-outside "a delay just outside the table at either end fails" -body {
    set table [bilinear_table 0.2 1.0 0.0]
    lmap delay {10.99e-12 110.01e-12} {
        catch {::otter::driver::delay_ceff $table 50e-12 $delay} message
        set message
    }
} -result {{delay 1.099e-11 s lies outside the table's 1.1e-11 to 1.1e-10 s at slew 5e-11 s}\
    {delay 1.1e-10 s lies outside the table's 1.1e-11 to 1.1e-10 s at slew 5e-11 s}}

test driver-wave-crossing-between "the wave's own crossing between two levels, off its breakpoints" -body {
    set wave [dict create levels {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 1} \
        times {0 10 25 40 50 70 80 100 120 150 170 200}]
    format "%.6f %.6f" [::otter::driver::wave_crossing $wave 0.45] [::otter::driver::wave_crossing $wave 0.97]
} -result {60.000000 182.000000}

# A net of zero resistance: the wave must give back the Liberty's delay and
# slew at every grid point of both ring arcs, on both edges, whether the
# load sits at the driver or behind R = 0.

foreach cell {clkinv_1 nand2_4} {
    foreach edge {rise fall} {
        test driver-zero-resistance-$cell-$edge "$cell, $edge: R = 0 gives the Liberty's figures at grid points" -body {
            set arc [::otter::stage::ring_arc $models $cell $edge]
            set delay [dict get $arc delay]
            set transition [dict get $arc transition]
            lassign [::otter::liberty::levels $header $edge] input output lower upper
            set derate [dict get $header slew_derate_from_library]
            set faults {}
            set count 0
            foreach slew [dict get $delay index_1] row [dict get $delay values] slew_row [dict get $transition values] {
                foreach load [dict get $delay index_2] table_delay $row table_slew $slew_row {
                    foreach split {1.0 0.25} {
                        set wave [::otter::driver::wave [dict get $arc crossings] $slew \
                            [expr {$load * $split}] 0.0 [expr {$load * (1 - $split)}]]
                        set gate [::otter::driver::wave_crossing $wave $output]
                        set wave_slew [expr {([::otter::driver::wave_crossing $wave $upper]
                                              - [::otter::driver::wave_crossing $wave $lower]) / $derate}]
                        if {![near $gate $table_delay 1e-9] || ![near $wave_slew $table_slew 1e-9]
                                || [dict get $wave iterations] != 1} {
                            lappend faults [format "slew %.4g load %.4g: delay %.6g against %.6g, slew %.6g against %.6g, %d iterations" \
                                $slew $load $gate $table_delay $wave_slew $table_slew [dict get $wave iterations]]
                        }
                        incr count
                    }
                }
            }
            list [expr {$count > 300}] [lrange $faults 0 4]
        } -result {1 {}}
    }
}

# Convergence over a scan of pi models: the slowest must settle within the
# limit, and the same model with the limit one below its count must fail.

set scan {}
foreach cell {clkinv_1 nand2_4} {
    foreach edge {rise fall} {
        set arc [::otter::stage::ring_arc $models $cell $edge]
        set slews [dict get $arc delay index_1]
        foreach slew [list [lindex $slews 0] [lindex $slews [expr {[llength $slews] / 2}]] [lindex $slews end]] {
            foreach c1 {1e-15 10e-15} {
                foreach r {10.0 100.0 300.0 1000.0 3000.0 10000.0} {
                    foreach c2 {1e-15 5e-15 20e-15 60e-15 150e-15} {
                        lappend scan [list $cell $edge $slew $c1 $r $c2]
                    }
                }
            }
        }
    }
}

# The waves of the scan are kept for the bounds below.
set scan_waves {}

test driver-scan-limit "the slowest pi model of the scan settles within the limit" -body {
    set slowest {0 {}}
    foreach point $scan {
        lassign $point cell edge slew c1 r c2
        set arc [::otter::stage::ring_arc $models $cell $edge]
        set wave [::otter::driver::wave [dict get $arc crossings] $slew $c1 $r $c2]
        lappend ::scan_waves $wave
        if {[dict get $wave iterations] > [lindex $slowest 0]} {
            set slowest [list [dict get $wave iterations] $point]
        }
    }
    set ::slowest $slowest
    puts "driver scan: [llength $scan] pi models, slowest [lindex $slowest 1] took [lindex $slowest 0] iterations"
    expr {[lindex $slowest 0] <= $::otter::driver::limit}
} -result 1

test driver-past-limit "the slowest model with the limit one below its count fails" -body {
    lassign $::slowest count point
    lassign $point cell edge slew c1 r c2
    set arc [::otter::stage::ring_arc $models $cell $edge]
    set saved $::otter::driver::limit
    set ::otter::driver::limit [expr {$count - 1}]
    try {
        ::otter::driver::wave [dict get $arc crossings] $slew $c1 $r $c2
    } finally {
        set ::otter::driver::limit $saved
    }
} -returnCodes error -match glob -result {the Ceff vector did not settle within *}

test driver-at-limit "the slowest model with the limit at its count settles" -body {
    lassign $::slowest count point
    lassign $point cell edge slew c1 r c2
    set arc [::otter::stage::ring_arc $models $cell $edge]
    set saved $::otter::driver::limit
    set ::otter::driver::limit $count
    try {
        dict get [::otter::driver::wave [dict get $arc crossings] $slew $c1 $r $c2] iterations
    } finally {
        set ::otter::driver::limit $saved
    }
} -result [expr {[info exists ::slowest] ? [lindex $::slowest 0] : "no scan"}]

# C1 <= Ceff <= C1 + C2 on every scanned model, for the reported Ceff and
# the one that matches the charge up to 50 %; the late segments may pass
# C1 + C2, the 50 % level may not

test driver-scan-bounds "both 50 % Ceffs lie between C1 and C1 + C2 on every scanned model" -body {
    if {[llength $::scan_waves] != [llength $scan]} {
        error "the scan kept [llength $::scan_waves] waves of [llength $scan]"
    }
    set faults {}
    set lowest Inf
    set highest 0.0
    foreach point $scan wave $::scan_waves {
        lassign $point cell edge slew c1 r c2
        set arc [::otter::stage::ring_arc $models $cell $edge]
        set reported [::otter::driver::delay_ceff [dict get $arc delay] $slew [::otter::driver::wave_crossing $wave 0.5]]
        set lowest [expr {min($lowest, $reported / $c1)}]
        set highest [expr {max($highest, $reported / ($c1 + $c2))}]
        foreach ceff [list $reported [::otter::driver::ceff $wave 50]] kind {reported charge} {
            if {$ceff < $c1 * (1 - 1e-12) || $ceff > ($c1 + $c2) * (1 + 1e-12)} {
                lappend faults "$point: $kind Ceff $ceff"
            }
        }
    }
    puts [format "driver scan: reported Ceff at least %.4f C1 and at most %.6f (C1 + C2)" $lowest $highest]
    lrange $faults 0 4
} -result {}

# garbled inputs

test driver-missing-level "crossing tables without a level fail" -body {
    set arc [::otter::stage::ring_arc $models clkinv_1 rise]
    ::otter::driver::wave [dict remove [dict get $arc crossings] 80] 100e-12 5e-15 100.0 5e-15
} -returnCodes error -result {the crossing tables have no 80 % level}

test driver-negative-element "a negative pi element fails" -body {
    set arc [::otter::stage::ring_arc $models clkinv_1 rise]
    ::otter::driver::wave [dict get $arc crossings] 100e-12 5e-15 -100.0 5e-15
} -returnCodes error -result {r "-100.0" is not a number of zero or more}

test driver-out-of-order "crossing tables whose 30 % comes before 20 % fail" -body {
    set arc [::otter::stage::ring_arc $models clkinv_1 rise]
    set crossings [dict get $arc crossings]
    set swapped [dict replace $crossings 20 [dict get $crossings 30] 30 [dict get $crossings 20]]
    ::otter::driver::wave $swapped 100e-12 5e-15 100.0 5e-15
} -returnCodes error -match glob -result {the crossing tables' 20 to 30 % band does not lengthen with load at slew *}

test driver-out-of-order-late "crossing tables whose 80 % comes before 70 % fail" -body {
    set arc [::otter::stage::ring_arc $models clkinv_1 rise]
    set crossings [dict get $arc crossings]
    set table [dict get $crossings 70]
    dict set table values [lmap row [dict get $table values] {lmap value $row {expr {$value + 1e-9}}}]
    ::otter::driver::wave [dict replace $crossings 80 $table] 100e-12 5e-15 100.0 5e-15
} -returnCodes error -match glob -result {*70 to 80 % band does not lengthen with load*}

test driver-no-arc "a driver cell without crossing tables at the corner fails" -body {
    ::otter::stage::ring_arc $models buf_8 rise
} -returnCodes error -match glob -result {*: 0 crossing tables of sky130_fd_sc_hd__buf_8 from A, output rise, with no side inputs}

cleanupTests
