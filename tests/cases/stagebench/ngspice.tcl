# Stand-in for ngspice in tests/stagebench.test. It simulates nothing: it
# reads the input ramps of each transient and answers each measure as if
# every driver inverted. Times after the midpoint of the input edge: a
# lumped load l<k> of C fF crosses 50 % at 10 + C ps, a driver pin p<k> at
# 20 + 5 k ps, a sink s<k>_<j> at 40 + 5 k + 10 j ps, and a sink's level
# L % of its swing (L - 50) ps later. The charge into a net is 12 fF times
# half the supply, and every node sits at its rail outside the edges.
# STAGEBENCH_FAKE spoils t0_s0_0_m1 (missing, garbled, nan, text, failed),
# t0_p0_v1 (unsettled), the sweep's order (unsorted) or the exit status
# (status).

source [file join [file dirname [file dirname [file normalize [info script]]]] standin.tcl]
lassign [standin_deck tests/stagebench.test STAGEBENCH_FAKE] mode deck
set vdd [standin_vdd $deck]
set loads {}
foreach {- k value} [regexp -all -inline -line {^c(\d+) l\d+ 0 (\S+)$} $deck] {
    dict set loads $k [expr {$value * 1e15}]
}

proc offset {node} {
    global loads mode
    if {[regexp {^l(\d+)$} $node -> k]} {
        set delay [expr {10.0 + [dict get $loads $k]}]
        if {$mode eq "unsorted" && $k == 1} {
            set delay 5.0
        }
        return $delay
    }
    if {[regexp {^p(\d+)$} $node -> k]} {
        return [expr {20.0 + 5 * $k}]
    }
    if {[regexp {^s(\d+)_(\d+)$} $node -> k j]} {
        return [expr {40.0 + 5 * $k + 10 * $j}]
    }
    refuse "node $node is not a load, pin or sink"
}

set values {}
set out {}
foreach line [split $deck \n] {
    if {[regexp {^alter @vin\[pwl\] = \[ (.*) \]$} $line -> numbers]} {
        set pwl $numbers
        set edges [ramp_edges $pwl]
    } elseif {[regexp {^meas tran (\S+) when v\(in\)=(\S+) (rise|fall)=1 td=(\S+)$} $line -> name v direction td]} {
        dict set values $name [ramp_crossing $pwl $v $direction $td]
    } elseif {[regexp {^meas tran (\S+) when v\((\w+)\)=(\S+) (rise|fall)=1 td=(\S+)$} $line -> name node v direction td]} {
        set level [output_level $v $direction $vdd]
        dict set values $name [edge_time $edges $direction $td [expr {([offset $node] + $level - 50.0) * 1e-12}]]
    } elseif {[regexp {^meas tran (\S+) integ i\(vs\d+\) from=(\S+) to=\$&(\S+)$} $line -> name from to]} {
        set t [dict get $values $to]
        set sign [expr {$t > [lindex $edges 2] ? 1.0 : -1.0}]
        dict set values $name [expr {$sign * 12e-15 * 0.5 * $vdd}]
    } elseif {[regexp {^meas tran (\S+) find v\(\w+\) at=(\S+)$} $line -> name at]} {
        dict set values $name [rail_at $edges $at $vdd]
    } elseif {[regexp {^meas } $line]} {
        refuse "measure not understood: $line"
    } elseif {[regexp {^print (.*) >> figures\.txt$} $line -> names]} {
        set lines {}
        foreach name $names {
            set value [dict get $values $name]
            if {$value eq ""} {
                puts "Error: measure  $name  when(WHEN) : out of interval"
                puts " meas tran $name failed!"
                continue
            }
            set value [format %.10e $value]
            if {$name eq "t0_s0_0_m1"} {
                switch -- $mode {
                    missing { continue }
                    garbled { set value 1.2.3e-11 }
                    nan { set value nan }
                    text { set value early }
                    failed {
                        puts "Error: measure  $name  when(WHEN) : out of interval"
                        puts " meas tran $name when v(s0_0)=0.9 fall=1 failed!"
                    }
                }
            }
            if {$name eq "t0_p0_v1" && $mode eq "unsettled"} {
                set value [format %.10e [expr {$value + 0.01 * $vdd}]]
            }
            lappend lines "$name = $value"
        }
        lappend out {*}$lines
    }
}
standin_finish $out $mode
