package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-session-[pid]]
file delete -force $scratch
file mkdir $scratch
set corner tt_025C_1v80

# The lines that a characterisation deck carries for speed alone. A deck
# without them is the deck as it was before they were added, and must print
# the same figures at every point.
set speed_lines {{destroy all}}

proc plain_deck {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[string trim $line] ni $::speed_lines} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# Two points a deck, so that the second runs after the first one's plot is
# gone: the first slew and load of the kit's grid, and its last slew at the
# centre load.
proc session_points {job} {
    set slews [dict get $job kit_slews]
    set loads [dict get $job kit_loads]
    return [list [list [lindex $slews 0] [lindex $loads 0]] \
        [list [lindex $slews end] [lindex $loads [expr {[llength $loads] / 2}]]]]
}

# every figure of each point, with the crossings rounded as the Liberty
# prints them
proc printed {job figures count} {
    set header [dict get $job header]
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        set result [::otter::char::point_result $job $figures $k]
        foreach edge {rise fall} {
            dict for {level t} [dict get $result $edge crossings] {
                lappend out "p$k $edge $level %" [::otter::char::rounded $header $t]
            }
        }
        foreach name {cap_rise cap_fall cap_rise_before cap_rise_after cap_fall_before cap_fall_after} {
            lappend out "p$k $name" [format %.7g [dict get $result $name]]
        }
    }
    return $out
}

set decks {}
set expects {}
set jobs {}
foreach cell {clkinv_1 nand2_4} {
    if {![file isfile [::otter::kit::extracted $cell]]} {
        ::otter::extract::cell $cell
    }
    foreach job [lindex [::otter::char::jobs $cell $corner] 0] {
        set state [lindex [dict get $job states] 0]
        lassign [::otter::char::deck $job $state [session_points $job]] text names
        lappend decks $text [plain_deck $text]
        lappend expects $names $names
        lappend jobs $job
    }
}

test session-speed-lines "each deck carries its speed lines, and the plain deck none" -body {
    set found {}
    foreach {text plain} $decks {
        lappend found [llength [regexp -all -line -inline {^destroy all$} $text]] \
            [llength [regexp -all -line -inline {^destroy all$} $plain]]
    }
    set found
} -result {2 0 2 0 2 0}

set results [::otter::spice::batch $decks -expect $expects -cache [file join $scratch cache] -label session]

foreach job $jobs {fast plain} $results {
    set name "[::otter::kit::short_name [dict get $job cell]] [dict get $job related] to [dict get $job pin]"
    test session-same-[string map {" " -} $name] "$name at $corner: both points print the same figures with and without the speed lines" -body {
        set a [printed $job $fast 2]
        set b [printed $job $plain 2]
        set differ {}
        foreach {label x} $a {- y} $b {
            if {$x ne $y} {
                lappend differ "$label: $x against $y"
            }
        }
        list [expr {[llength $a] / 2}] $differ
    } -result {52 {}}
}

file delete -force $scratch
cleanupTests
