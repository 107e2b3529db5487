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
    format %.6f [expr {[::otter::driver::duration $before $after 50e-12 30e-12 10e-15] * 1e12}]
} -result 83.851648

test driver-duration-on-lumped "a start on the lumped wave of Ceff takes that wave's duration" -body {
    set before [bilinear_table 0.2 1.0 0.0]
    set after [bilinear_table 0.2 1.0 100e-12]
    format %.6f [expr {[::otter::driver::duration $before $after 50e-12 20e-12 10e-15] * 1e12}]
} -result 100.000000

test driver-duration-steady-current "a current that time does not change gives the duration at Ceff from any start" -body {
    set before [bilinear_table 0.2 2.0 0.0]
    set after [bilinear_table 0.2 5.0 0.0]
    lmap start {-500e-12 40e-12 130e-12 2000e-12} {
        format %.6f [expr {[::otter::driver::duration $before $after 550e-12 $start 30e-15] * 1e12}]
    }
} -result {90.000000 90.000000 90.000000 90.000000}

test driver-duration-clamped "a start past every lumped wave takes the nearer end of the loads" -body {
    set before [bilinear_table 0.2 1.0 0.0]
    set after [bilinear_table 0.2 1.0 100e-12]
    lmap start {-1000e-12 1000e-12} {
        format %.6f [expr {[::otter::driver::duration $before $after 50e-12 $start 10e-15] * 1e12}]
    }
} -result {1000.000000 10.000000}

test driver-duration-not-rising "a segment whose end comes before its start fails" -body {
    set before [bilinear_table 0.2 1.0 100e-12]
    set after [bilinear_table 0.2 1.0 0.0]
    ::otter::driver::duration $before $after 50e-12 30e-12 10e-15
} -returnCodes error -match glob -result {the crossing tables' segment at load * does not rise with time}

test driver-duration-past-limit "a root that needs more steps than the limit fails" -body {
    set before [bilinear_table 0.2 1.0 0.0]
    set after [bilinear_table 0.2 1.0 100e-12]
    set saved $::otter::driver::limit
    set ::otter::driver::limit 1
    try {
        ::otter::driver::duration $before $after 50e-12 30e-12 10e-15
    } finally {
        set ::otter::driver::limit $saved
    }
} -returnCodes error -match glob -result {the segment's load was not found within 1 steps *}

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

test driver-scan-limit "the slowest pi model of the scan settles within the limit" -body {
    set slowest {0 {}}
    foreach point $scan {
        lassign $point cell edge slew c1 r c2
        set arc [::otter::stage::ring_arc $models $cell $edge]
        set wave [::otter::driver::wave [dict get $arc crossings] $slew $c1 $r $c2]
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
} -result [lindex $::slowest 0]

# C1 <= Ceff <= C1 + C2 on every scanned model; the late segments may pass
# C1 + C2, the 50 % level may not

test driver-scan-bounds "the 50 % Ceff lies between C1 and C1 + C2 on every scanned model" -body {
    set faults {}
    foreach point $scan {
        lassign $point cell edge slew c1 r c2
        set arc [::otter::stage::ring_arc $models $cell $edge]
        set ceff [::otter::driver::ceff [::otter::driver::wave [dict get $arc crossings] $slew $c1 $r $c2] 50]
        if {$ceff < $c1 * (1 - 1e-12) || $ceff > ($c1 + $c2) * (1 + 1e-12)} {
            lappend faults "$point: Ceff $ceff"
        }
    }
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
} -returnCodes error -match glob -result {the 30 % crossing * is not after the 20 % crossing *}

test driver-no-arc "a driver cell without crossing tables at the corner fails" -body {
    ::otter::stage::ring_arc $models buf_8 rise
} -returnCodes error -match glob -result {*: 0 crossing tables of sky130_fd_sc_hd__buf_8 from A, output rise, with no side inputs}

cleanupTests
