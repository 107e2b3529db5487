# Stand-in for bin/otter stage in tests/stagebench.test. It predicts
# nothing: for every SPEF it reads the sinks of the case file beside it and
# prints the stand-in ngspice's figures of the first net of a deck with
# known errors. Delay 1 ps late (3 ps at the last slew's falling edge of
# shielded_b x2:A), sink slew 1.5 ps slow, textbook delay 2.5 ps late and
# textbook slew 3 ps fast, Ceff 10.4 fF on line cases and 10 fF on the
# others against a reference of 10 fF. STAGEBENCH_OTTER spoils the output:
# status, missing_column, missing_row, garbled, unknown_net, repeated_row.

set mode good
if {[info exists env(STAGEBENCH_OTTER)]} {
    set mode $env(STAGEBENCH_OTTER)
}
if {$mode eq "status"} {
    puts stderr "otter stage: stand-in told to fail"
    exit 3
}
set spefs [lassign $argv command]
if {$command ne "stage"} {
    puts stderr "stand-in otter: $command is not stage"
    exit 2
}
set options {}
while {[string index [lindex $spefs 0] 0] eq "-"} {
    set spefs [lassign $spefs option value]
    dict set options $option $value
}
foreach option {-corner -driver -slew} {
    if {![dict exists $options $option]} {
        puts stderr "stand-in otter: no $option"
        exit 2
    }
}
set slews [lmap text [split [dict get $options -slew] ,] {
    if {![regexp {^([0-9.]+)ps$} $text -> value]} {
        puts stderr "stand-in otter: slew $text is not in ps"
        exit 2
    }
    set value
}]

set columns {net driver input_slew/ps edge sink c1/fF r/ohm c2/fF ceff/fF iterations gate/ps
    driver_slew/ps delay/ps slew/ps textbook_delay/ps textbook_slew/ps}
if {$mode eq "missing_column"} {
    set columns [lrange $columns 0 end-1]
}
puts "# stand-in otter stage at [dict get $options -corner]"
puts [join $columns " "]
set skipped 0
foreach spef $spefs {
    set net [file rootname [file tail $spef]]
    set channel [open [file rootname $spef].net r]
    set text [read $channel]
    close $channel
    set class [lindex [regexp -inline -line {^class (\w+)$} $text] 1]
    set sinks [lmap {- instance pin} [regexp -all -inline -line {^sink (\w+) \w+ (\w+) } $text] {string cat $instance:$pin}]
    set ceff [expr {$class eq "line" ? 10.4 : 10.0}]
    foreach slew $slews {
        foreach edge {rise fall} {
            set j 0
            foreach sink $sinks {
                set delay [expr {40.0 + 10 * $j}]
                set late [expr {$net eq "shielded_b" && $sink eq "x2:A" && $edge eq "fall" && $slew == [lindex $slews end] ? 3.0 : 1.0}]
                set row [list $net [dict get $options -driver] $slew $edge $sink 2.0 500.0 8.0 $ceff 3 20.0 30.0 \
                    [expr {$delay + $late}] 61.5 [expr {$delay + 2.5}] 57.0]
                if {$mode eq "missing_column"} {
                    set row [lrange $row 0 end-1]
                }
                if {$mode eq "garbled" && $j == 0} {
                    lset row 12 4l.0
                }
                if {$mode eq "unknown_net"} {
                    lset row 0 $net.x
                }
                if {$mode eq "missing_row" && !$skipped} {
                    set skipped 1
                } else {
                    puts [join $row " "]
                }
                if {$mode eq "repeated_row"} {
                    puts [join $row " "]
                }
                incr j
            }
        }
    }
}
puts "# most iterations of the Ceff vector 3"
