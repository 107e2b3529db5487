package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

# made-up arc, its crossings put straight into the memo
set header {time_scale 1e-9 slew_derate_from_library 1.0
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80}

proc fake_job {slews loads states} {
    return [dict create cell case corner tt related A pin Y sense negative_unate \
        header $::header slews $slews loads $loads states $states \
        state_rise [lindex $states 0] state_fall [lindex $states 0] when {}]
}

# delay and 20 to 80% slew, both in seconds, into crossings at every level
proc fake_point {delay slew} {
    set crossings {}
    foreach level {10 20 30 40 50 60 70 80 90 95} {
        dict set crossings $level [expr {$delay + ($level - 50) / 60.0 * $slew}]
    }
    return [dict create rise [dict create crossings $crossings] fall [dict create crossings $crossings]]
}

proc fill_memo {job state delay_code} {
    set points {}
    foreach slew [dict get $job slews] {
        foreach load [dict get $job loads] {
            lappend points [list $slew $load]
        }
    }
    foreach point [::otter::char::midpoints $job] {
        lassign $point axis a b slew load
        lappend points [list $slew $load]
    }
    foreach point $points {
        lassign $point s c
        set delay [expr $delay_code]
        dict set ::otter::char::memo [::otter::char::key $job $state $s $c] [fake_point $delay [expr {2.0 * $delay}]]
    }
}

test grid-miss-limit-percent "a miss just past a third of 5% counts, one just inside does not" -body {
    list [::otter::char::misses 100e-12 101.67e-12] [::otter::char::misses 100e-12 101.66e-12] \
        [::otter::char::misses 100e-12 98.33e-12] [::otter::char::misses 100e-12 98.34e-12]
} -result {1 0 1 0}

test grid-miss-limit-absolute "below 40 ps the bound is 2 ps, so the limit is 0.667 ps" -body {
    list [::otter::char::misses 10e-12 10.67e-12] [::otter::char::misses 10e-12 10.66e-12]
} -result {1 0}

test grid-linear-no-split "a delay linear in slew and load splits nothing" -setup {
    set ::otter::char::memo {}
} -body {
    set job [fake_job {1e-11 1e-10 1e-9} {1e-15 1e-14 1e-13} {{}}]
    fill_memo $job {} {1e-11 + 0.3 * $s + 2e3 * $c}
    lrange [::otter::char::splits $job] 0 1
} -result {{} {}}

test grid-slew-kink "a kink inside the last slew interval splits that interval alone" -setup {
    set ::otter::char::memo {}
} -body {
    set job [fake_job {1e-11 1e-10 1e-9} {1e-15 1e-14} {{}}]
    fill_memo $job {} {1e-11 + 2e3 * $c + ($s > 2e-10 ? 0.5 * ($s - 2e-10) : 0.0)}
    lrange [::otter::char::splits $job] 0 1
} -result {{{1e-10 1e-9}} {}}

test grid-load-curve "a curve in load splits the load intervals that miss" -setup {
    set ::otter::char::memo {}
} -body {
    set job [fake_job {1e-11 1e-10} {1e-15 1e-13 2e-13} {{}}]
    fill_memo $job {} {1e-11 + 1e18 * $c * $c}
    lrange [::otter::char::splits $job] 0 1
} -result {{} {{1e-15 1e-13} {1e-13 2e-13}}}

test grid-level-only "a miss at the 10% level alone splits its interval, delay and slew being linear" -setup {
    set ::otter::char::memo {}
} -body {
    set job [fake_job {1e-11 1e-10 1e-9} {1e-15 1e-14} {{}}]
    fill_memo $job {} {1e-11 + 0.3 * $s + 2e3 * $c}
    set point [::otter::char::key $job {} [expr {sqrt(1e-10 * 1e-9)}] 1e-15]
    set result [dict get $::otter::char::memo $point]
    foreach edge {rise fall} {
        dict set result $edge crossings 10 [expr {[dict get $result $edge crossings 10] + 20e-12}]
    }
    dict set ::otter::char::memo $point $result
    lrange [::otter::char::splits $job] 0 1
} -result {{{1e-10 1e-9}} {}}

test grid-max-step "the time step is a fiftieth of the ramp or load scale, capped at 5 ps unless the output edge is slower" -body {
    set job [fake_job {1e-11 1e-9} {1e-15 1e-13} {{}}]
    set screen [list [::otter::char::max_step $job {} 1e-9 1e-15 2e-9] [::otter::char::max_step $job {} 1e-11 1e-15 1e-10]]
    dict set job span {} [::otter::table::make {1e-11 1e-9} {1e-15 1e-13} {{40e-12 1e-9} {300e-12 2e-9}}]
    set later [list [::otter::char::max_step $job {} 1e-11 1e-15 2e-9] [::otter::char::max_step $job {} 1e-9 1e-15 2e-9] \
        [::otter::char::max_step $job {} 1e-9 1e-13 2e-9] [::otter::char::max_step $job {} 1e-9 1e-15 0.2e-9]]
    lmap step [concat $screen $later] {format %.3g $step}
} -result {5e-12 2e-12 5e-12 6e-12 4e-11 4e-12}

test grid-screen-tables "settle takes the later 95% crossing and span the shorter 10 to 95% edge, whichever edge holds it" -setup {
    set ::otter::char::memo {}
} -body {
    set job [fake_job {1e-11 1e-9} {1e-15 1e-13} {{}}]
    foreach slew {1e-11 1e-9} first {rise fall} {
        foreach load {1e-15 1e-13} {
            set second [expr {$first eq "rise" ? "fall" : "rise"}]
            set point [dict create $first [dict create crossings {10 10e-12 95 100e-12}] \
                $second [dict create crossings {10 40e-12 95 90e-12}]]
            dict set ::otter::char::memo [::otter::char::key $job {} $slew $load] $point
        }
    }
    list [dict get [::otter::char::screen_table $job {} settle] values] [dict get [::otter::char::screen_table $job {} span] values]
} -result {{{1e-10 1e-10} {1e-10 1e-10}} {{5e-11 5e-11} {5e-11 5e-11}}}

test grid-split-axis "splitting is geometric in slew and arithmetic in load" -body {
    list [::otter::char::split_axis {1 100} {{1 100}} geometric] [::otter::char::split_axis {1 100} {{1 100}} arithmetic]
} -result {{1 10.0 100} {1 50.5 100}}

foreach {name order expected} {slow-second {{B 0} {B 1}} {B 1} slow-first {{B 1} {B 0}} {B 1}} {
    test grid-side-state-$name "the slowest side state is chosen whichever comes first" -setup {
        set ::otter::char::memo {}
    } -body {
        set job [fake_job {1e-11 1e-10 1e-9} {1e-15 1e-14 1e-13} $order]
        fill_memo $job {B 0} {1e-11 + 0.3 * $s + 2e3 * $c}
        fill_memo $job {B 1} {2e-11 + 0.3 * $s + 2e3 * $c}
        set screened [lindex [::otter::char::screen [list $job]] 0]
        list [dict get $screened state_rise] [dict get $screened state_fall]
    } -result [list $expected $expected]
}

test grid-ring-when "a ring state that differs from the slowest gets its own arc with when" -body {
    set job [fake_job {1e-11 1e-10} {1e-15 1e-14} {{B 0 C 1} {B 1 C 0}}]
    dict set job state_rise {B 0 C 1}
    dict set job state_fall {B 1 C 0}
    set extra [::otter::char::ring_jobs [list $job] {ring A side {C 0 B 1}}]
    lmap arc $extra {list [dict get $arc when] [dict get $arc state_rise] [dict get $arc state_fall]}
} -result {{B&!C {C 0 B 1} {C 0 B 1}}}

test grid-ring-same "a ring state equal to the slowest adds no arc, whatever its key order" -body {
    set job [fake_job {1e-11 1e-10} {1e-15 1e-14} {{B 1 C 0} {B 0 C 1}}]
    dict set job state_rise {B 1 C 0}
    dict set job state_fall {B 1 C 0}
    ::otter::char::ring_jobs [list $job] {ring A side {C 0 B 1}}
} -result {}

test grid-ring-not-sensitising "a ring state under which the input does not reach the output fails" -body {
    set job [fake_job {1e-11 1e-10} {1e-15 1e-14} {{B 1 C 0}}]
    ::otter::char::ring_jobs [list $job] {ring A side {C 1 B 1}}
} -returnCodes error -match glob -result {*does not sensitise A}

test grid-worst-order "the worst midpoint share is the greater, in either axis" -setup {
    set ::otter::char::memo {}
} -body {
    set job [fake_job {1e-11 1e-10} {1e-15 1e-13 1.99e-13} {{}}]
    fill_memo $job {} {1e-11 + ($c > 1e-13 ? 1e18 * ($c - 1e-13) * ($c - 1e-13) : 0.0)}
    set first [lindex [::otter::char::splits $job] 2]
    set ::otter::char::memo {}
    fill_memo $job {} {1e-11 + ($c < 1e-13 ? 1e18 * ($c - 1e-13) * ($c - 1e-13) : 0.0)}
    set second [lindex [::otter::char::splits $job] 2]
    expr {$first > 1.0 && abs($first - $second) < 1e-6 * $first}
} -result 1

cleanupTests
