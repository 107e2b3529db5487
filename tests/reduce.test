package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set cases [file join [file dirname [file normalize [info script]]] cases reduce]
set cli [file join [file dirname [file normalize [info script]]] cases cli]
set nets [::otter::path tests cases nets]

# exit status, stdout and stderr of bin/otter
proc otter_run {args} {
    set status 0
    set err [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] otter-reduce-[pid].err]
    try {
        set out [exec [::otter::path bin otter] {*}$args 2>$err]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        set out ""
    }
    set channel [open $err r]
    set text [string trimright [read $channel] \n]
    close $channel
    file delete $err
    return [list $status $out $text]
}
set corner tt_025C_1v80

proc liberty_value {cell pin attribute} {
    set channel [open [dict get [::otter::kit::cell_files $::corner $cell] lib] r]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"[::otter::kit::full_name $cell]\")" $text]
    set start [string first "pin (\"$pin\")" $text $start]
    regexp -start $start "$attribute : (\[0-9.\]+);" $text -> value
    return [expr {$value * 1e-12}]
}

test reduce-time "a time with its unit" -body {
    lmap text {100ps 0.2ns 0s} {format %.6g [::otter::time_value $text]}
} -result {1e-10 2e-10 0}

test reduce-time-no-unit "a time without a unit fails" -body {
    ::otter::time_value 100
} -returnCodes error -match glob -result {"100" is not a time with a unit of *}

test reduce-time-garbled "a garbled time fails" -body {
    ::otter::time_value 1x0ps
} -returnCodes error -match glob -result {"1x0ps" is not a time*}

# thresholds chosen unequal so that a swap of edge or side shows
test reduce-levels "rising levels as given, falling levels read from the top" -body {
    set header {input_threshold_pct_rise 40 output_threshold_pct_rise 60
        slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 70
        input_threshold_pct_fall 45 output_threshold_pct_fall 55
        slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_fall 90}
    list [::otter::liberty::levels $header rise] \
        [lmap x [::otter::liberty::levels $header fall] {format %.2f $x}]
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
        set step [::otter::reduce::reduce_net $net $cells $corner $edge 0.0]
        set ramp [::otter::reduce::reduce_net $net $cells $corner $edge 100e-12]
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

test reduce-command "otter reduce prints a row for each sink and edge" -body {
    set out [exec [::otter::path bin otter] reduce [::otter::path tests cases nets shielded_tree.spef] \
        -corner $corner -ramp 100ps]
    set rows [lsearch -all -inline -regexp [split $out \n] {^shielded_tree\s+(rise|fall)\s+x[0-9]:A }]
    list [llength $rows] [lmap row $rows {lindex $row end}]
} -result {4 {single pade single pade}}

# Each row's pin capacitance is the tree's own for that edge, and its Elmore
# delay is printed to nine digits. nand2_4 A differs by edge (9.149 fF
# rising, 8.802 fF falling at tt), so a swapped edge shows.
test reduce-command-pin-cap "otter reduce prints each sink's pin capacitance of its own edge and a nine-digit Elmore delay" -body {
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

test reduce-command-no-corner "otter reduce without a corner fails" -body {
    exec [::otter::path bin otter] reduce [::otter::path tests cases nets shielded_tree.spef] -ramp 100ps
} -returnCodes error -match glob -result {*-corner is missing*}

test reduce-command-unknown-corner "otter reduce at an unknown corner fails" -body {
    exec [::otter::path bin otter] reduce [::otter::path tests cases nets shielded_tree.spef] \
        -corner nokit_corner -ramp 100ps
} -returnCodes error -match glob -result {*unknown corner "nokit_corner"*}

# -slew is the Liberty's slew at the kit's thresholds: at tt_025C_1v80 they
# are 20 and 80 % with a derate of 1, so 60 ps is a ramp of 100 ps
test reduce-command-slew "-slew 60ps gives the rows of -ramp 100ps on both edges" -body {
    set spef [file join $nets tree_mixed.spef]
    set by_slew [lsearch -all -inline -not -regexp [split [exec [::otter::path bin otter] reduce $spef -corner $corner -slew 60ps] \n] {^#}]
    set by_ramp [lsearch -all -inline -not -regexp [split [exec [::otter::path bin otter] reduce $spef -corner $corner -ramp 100ps] \n] {^#}]
    list [llength $by_slew] [expr {$by_slew eq $by_ramp}]
} -result {9 1}

test reduce-command-slew-or-ramp "neither or both of -slew and -ramp is a usage error" -body {
    set spef [file join $nets tree_mixed.spef]
    list [otter_run reduce $spef -corner $corner] [otter_run reduce $spef -corner $corner -slew 60ps -ramp 100ps]
} -match glob -result {{2 {} {otter reduce: give -slew or -ramp, one of them*}} {2 {} {otter reduce: give -slew or -ramp, one of them*}}}

test reduce-command-missing-spef "a missing SPEF is named, and nothing is printed before the error" -body {
    otter_run reduce [file join $nets missing.spef] -corner $corner -slew 60ps
} -result [list 1 "" "otter reduce: [file join $nets missing.spef]: no such SPEF file"]

# one reading of a case for otter wire and otter reduce
test reduce-command-bad-pin "a case whose sink names a pin the cell lacks is refused, as otter wire refuses it" -body {
    set case [file join $cli bad_pin.net]
    list [otter_run reduce [file join $nets m1_line_20.spef] -corner $corner -slew 60ps -case $case] \
        [list [catch {::otter::wire::read_case $case} message] $message]
} -result [list [list 1 "" "otter reduce: [file join $cli bad_pin.net]:4: sky130_fd_sc_hd__clkinv_1 has no pin Q"] \
    [list 1 "[file join $cli bad_pin.net]:4: sky130_fd_sc_hd__clkinv_1 has no pin Q"]]

test reduce-command-columns "columns stay aligned, notes and the closing line are # lines" -body {
    set lines [split [exec [::otter::path bin otter] reduce [file join $nets shielded_tree.spef] -corner $corner -slew 60ps] \n]
    set rows [lsearch -all -inline -not -regexp $lines {^#}]
    set starts [lsort -unique [lmap row [lrange $rows 1 end] {lindex [regexp -all -inline -indices {\S+} $row] 3 1}]]
    list [llength $rows] [llength [lsearch -all -regexp $lines {^#}]] [llength $starts] \
        [regexp {^# corner tt_025C_1v80, ramp 0 to 100 % rise 100 ps, fall 100 ps, m0 = 1 at every sink, fallback fit on 0 of 4 rows$} [lindex $lines end]]
} -result {5 3 1 1}

test reduce-command-fallback "the fallback fit is counted by row and marked in its row" -body {
    set lines [split [exec [::otter::path bin otter] reduce [file join $nets tree_fork.spef] -corner $corner -slew 60ps] \n]
    list [lmap row [lsearch -all -inline -regexp $lines {^tree_fork}] {list [lindex $row 1] [lindex $row 2] [lindex $row end]}] \
        [regexp {fallback fit on 2 of 4 rows$} [lindex $lines end]]
} -result {{{rise x1:A fallback} {rise x2:A pade} {fall x1:A fallback} {fall x2:A pade}} 1}

cleanupTests
