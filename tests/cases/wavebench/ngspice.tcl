# Stand-in for ngspice in tests/wavebench.test. It simulates nothing: it
# reads the input ramps of the deck's pwl source and answers each measure
# as if every cell inverted, with the output's L % level crossing L ps after
# the midpoint of the input ramp and the output at a rail elsewhere.
# WAVEBENCH_FAKE spoils one figure: p0_o1_30 (missing, garbled, nan,
# failed), p0_s1 (unsettled) or the exit status (status).

source [file join [file dirname [file dirname [file normalize [info script]]]] standin.tcl]
lassign [standin_deck tests/wavebench.test WAVEBENCH_FAKE] mode deck
set vdd [standin_vdd $deck]

set values {}
set out {}
foreach line [split $deck \n] {
    if {[regexp {^alter @vin\[pwl\] = \[ (.*) \]$} $line -> numbers]} {
        set pwl $numbers
        set edges [ramp_edges $pwl]
    } elseif {[regexp {^meas tran (\S+) when v\(in\)=(\S+) (rise|fall)=1 td=(\S+)$} $line -> name v direction td]} {
        dict set values $name [ramp_crossing $pwl $v $direction $td]
    } elseif {[regexp {^meas tran (\S+) when v\(out\)=(\S+) (rise|fall)=1 td=(\S+)$} $line -> name v direction td]} {
        set level [output_level $v $direction $vdd]
        dict set values $name [edge_time $edges $direction $td [expr {$level * 1e-12}]]
    } elseif {[regexp {^meas tran (\S+) find v\(out\) at=(\S+)$} $line -> name at]} {
        dict set values $name [rail_at $edges $at $vdd]
    } elseif {[regexp {^print (.*) >> figures\.txt$} $line -> names]} {
        set lines {}
        set failed 0
        foreach name $names {
            set value [dict get $values $name]
            if {$value eq ""} {
                puts "Error: measure  $name  when(WHEN) : out of interval"
                puts " meas tran $name failed!"
                set failed 1
                continue
            }
            set value [format %.10e $value]
            if {$name eq "p0_o1_30"} {
                switch -- $mode {
                    missing { continue }
                    garbled { set value 1.2.3e-11 }
                    nan { set value nan }
                    failed {
                        puts "Error: measure  $name  when(WHEN) : out of interval"
                        puts " meas tran $name when v(out)=1.26 fall=1 failed!"
                        set failed 1
                    }
                }
            }
            if {$name eq "p0_s1" && $mode eq "unsettled"} {
                set value [format %.10e [expr {$value + 0.01 * $vdd}]]
            }
            lappend lines "$name = $value"
        }
        if {!$failed} {
            lappend out {*}$lines
        }
    }
}
standin_finish $out $mode
