# Stand-in for ngspice in tests/cli.test. It simulates nothing: it answers
# each measure of a characterisation deck as if the cell inverted, with the
# output's L % level crossing L ps after the midpoint of the input ramp and
# the output at a rail elsewhere, and the input taking 2 fF. A deck of an
# arc from the pin in CLI_FAIL_PIN fails with exit status 1.

source [file join [file dirname [file dirname [file normalize [info script]]]] standin.tcl]
lassign [standin_deck tests/cli.test CLI_MODE] mode deck
if {![regexp -line {^vvpwr\s+vpwr\s+0\s+(\S+)$} $deck -> vdd]} {
    refuse "no supply in the deck"
}
if {[info exists env(CLI_FAIL_PIN)]
        && [regexp -line "^\\* otter char \\S+ \\S+ $env(CLI_FAIL_PIN) to " $deck]} {
    puts "Error: stand-in failure for the arcs from $env(CLI_FAIL_PIN)"
    exit 1
}

set cin 2e-15
set values {}
set out {}
foreach line [split $deck \n] {
    if {[regexp {^alter @vin\[pwl\] = \[ (.*) \]$} $line -> numbers]} {
        set pwl $numbers
        lassign $pwl - - t0 - t1 - t2 - t3 -
        set edges [ramp_edges $pwl]
    } elseif {[regexp {^meas tran (\S+) when v\(in_\w+\)=(\S+) (rise|fall)=1 td=(\S+)$} $line -> name v direction td]} {
        dict set values $name [ramp_crossing $pwl $v $direction $td]
    } elseif {[regexp {^meas tran (\S+) when v\(out_\w+\)=(\S+) (rise|fall)=1 td=(\S+)$} $line -> name v direction td]} {
        set level [output_level $v $direction $vdd]
        dict set values $name [edge_time $edges $direction $td [expr {$level * 1e-12}]]
    } elseif {[regexp {^meas tran (\S+) integ i\(vin\) from=(\S+) to=(\S+)$} $line -> name from to]} {
        if {$from < $t2} {
            dict set values $name [expr {-$cin * $vdd * ($to - $from) / ($t1 - $t0)}]
        } else {
            dict set values $name [expr {$cin * $vdd * ($to - $from) / ($t3 - $t2)}]
        }
    } elseif {[regexp {^meas tran (\S+) find v\(out_\w+\) at=(\S+)$} $line -> name at]} {
        dict set values $name [rail_at $edges $at $vdd]
    } elseif {[regexp {^print (.*) >> figures.txt$} $line -> names]} {
        foreach name $names {
            if {![dict exists $values $name] || [dict get $values $name] eq ""} {
                refuse "no value for $name"
            }
            lappend out "$name = [format %.10g [dict get $values $name]]"
        }
    }
}
standin_finish $out $mode
