package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set cases [file join [file dirname [file normalize [info script]]] cases report]
set corner tt_025C_1v80

proc liberty_value {cell pin attribute} {
    set channel [open [::otter::kit::library $::corner] r]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"[::otter::kit::full_name $cell]\")" $text]
    set start [string first "pin (\"$pin\")" $text $start]
    regexp -start $start "$attribute : (\[0-9.\]+);" $text -> value
    return [expr {$value * 1e-12}]
}

test report-time "a time with its unit" -body {
    lmap text {100ps 0.2ns 0s} {format %.6g [::otter::report::time_value $text]}
} -result {1e-10 2e-10 0}

test report-time-no-unit "a time without a unit fails" -body {
    ::otter::report::time_value 100
} -returnCodes error -match glob -result {"100" is not a time with a unit of *}

test report-time-garbled "a garbled time fails" -body {
    ::otter::report::time_value 1x0ps
} -returnCodes error -match glob -result {"1x0ps" is not a time*}

# thresholds chosen unequal so that a swap of edge or side shows
test report-levels "rising levels as given, falling levels read from the top" -body {
    set header {input_threshold_pct_rise 40 output_threshold_pct_rise 60
        slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 70
        input_threshold_pct_fall 45 output_threshold_pct_fall 55
        slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_fall 90}
    list [::otter::report::levels $header rise] \
        [lmap x [::otter::report::levels $header fall] {format %.2f $x}]
} -result {{0.4 0.6 0.1 0.7} {0.55 0.45 0.10 0.70}}

# One 1 kohm section with 2 fF of wire and the sink's pin at its end: a
# single pole with RC = 1 kohm (2 fF + C_pin), so Elmore RC, step delay
# ln 2 RC and 20 to 80 % slew ln 4 RC. A 100 ps ramp, long beside RC, is
# crossed at 50 % on the ramp, where (t - RC (1 - exp(-t / RC))) / 100 ps
# = 0.5, so t = 50 ps + RC (1 - exp(-t / RC)) and the delay from the ramp's
# 50 % is RC (1 - exp(-(50 ps + RC) / RC)) to a part in 1e8.
foreach edge {rise fall} {
    test report-single-rc-$edge "single RC, $edge: Elmore, step delay and slew by hand" -body {
        set net [lindex [dict get [::otter::spef::read [file join $cases single_rc.spef]] nets] 0]
        set cells [::otter::wire::case_cells [::otter::wire::read_case [file join $cases single_rc.net]]]
        set rc [expr {1e3 * (2e-15 + [liberty_value clkinv_1 A ${edge}_capacitance])}]
        set step [::otter::report::reduce_net $net $cells $corner $edge 0.0]
        set ramp [::otter::report::reduce_net $net $cells $corner $edge 100e-12]
        set row [lindex [dict get $step rows] 0]
        set tr 100e-12
        set ramp_delay [expr {$rc * (1 - exp(-($tr / 2 + $rc) / $rc))}]
        set faults {}
        # the crossings are found to 1e-4 of their time, which on the ramp is
        # ten times the delay
        foreach {figure value hand bound} [list elmore [dict get $row elmore] $rc 1e-9 \
                delay [dict get $row delay] [expr {log(2) * $rc}] 2e-4 \
                slew [dict get $row slew] [expr {log(4) * $rc}] 2e-4 \
                ramp_delay [dict get [lindex [dict get $ramp rows] 0] delay] $ramp_delay 1e-3] {
            if {abs($value / $hand - 1) > $bound} {
                lappend faults "$figure $value against $hand by hand"
            }
        }
        list [dict get $row kind] $faults
    } -result {single {}}
}

test report-command "otter reduce prints a row for each sink and edge" -body {
    set out [exec [::otter::path bin otter] reduce [::otter::path tests cases nets shielded_tree.spef] \
        -corner $corner -ramp 100ps]
    set rows [lsearch -all -inline -regexp [split $out \n] {^shielded_tree\s+(rise|fall)\s+x[0-9]:A }]
    list [llength $rows] [lmap row $rows {lindex $row end}]
} -result {4 {single pade single pade}}

# Each row's pin capacitance is the tree's own for that edge, and its Elmore
# delay is printed to nine digits. nand2_4 A differs by edge (9.149 fF
# rising, 8.802 fF falling at tt), so a swapped edge shows.
test report-command-pin-cap "otter reduce prints each sink's pin capacitance of its own edge and a nine-digit Elmore delay" -body {
    set spef [::otter::path tests cases nets tree_mixed.spef]
    set out [exec [::otter::path bin otter] reduce $spef -corner $corner -ramp 0ps]
    set net [lindex [dict get [::otter::spef::read $spef] nets] 0]
    set cells [::otter::wire::case_cells [::otter::wire::read_case [::otter::path tests cases nets tree_mixed.net]]]
    set faults {}
    set caps {}
    foreach edge {rise fall} {
        set tree [::otter::tree::build $net -edge $edge -cells $cells -corner $corner]
        set row [lsearch -inline -regexp [split $out \n] "^tree_mixed\\s+$edge\\s+x2:A\\s"]
        lassign [lrange $row 6 7] elmore pin
        set cap [dict get $tree sinks x2:A cap]
        set tree_elmore [::otter::moments::elmore $tree [dict get $tree sinks x2:A node]]
        lappend caps [format %.3f [expr {$cap * 1e15}]]
        if {abs($pin * 1e-15 / $cap - 1) > 1e-9} {
            lappend faults "$edge: pin $pin fF printed, $cap F in the tree"
        }
        if {abs($elmore * 1e-12 / $tree_elmore - 1) > 1e-8} {
            lappend faults "$edge: Elmore $elmore ps printed, $tree_elmore s in the tree"
        }
    }
    list $caps $faults
} -result {{9.149 8.802} {}}

test report-command-no-corner "otter reduce without a corner fails" -body {
    exec [::otter::path bin otter] reduce [::otter::path tests cases nets shielded_tree.spef] -ramp 100ps
} -returnCodes error -match glob -result {*-corner is missing*}

test report-command-unknown-corner "otter reduce at an unknown corner fails" -body {
    exec [::otter::path bin otter] reduce [::otter::path tests cases nets shielded_tree.spef] \
        -corner nokit_corner -ramp 100ps
} -returnCodes error -match glob -result {*unknown corner "nokit_corner"*}

cleanupTests
