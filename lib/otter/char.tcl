namespace eval ::otter::char {
    # crossing levels, percent of swing
    variable levels {10 20 30 40 50 60 70 80 90 95}

    # grid rule
    variable bound_pct 5.0
    variable bound_abs 2e-12
    variable miss_share [expr {1.0 / 3.0}]
    variable max_passes 8
    variable max_axis 24

    # Fix the deck size, so that decks and their cache keys do not depend on
    # the worker count.
    variable chunk 150

    # settling hold of each edge
    variable hold_fixed 5e-9
    variable hold_per_farad 1e5

    # Cap the time step at 5 ps, because the step control otherwise lets a
    # fast output edge under a slow input ramp drift by up to 12 ps at its 10
    # and 95 % crossings.
    variable step_cap 5e-12

    variable memo {}

    # ngspice cache, the build folder's when empty
    variable cache ""

    # progress lines to stderr
    variable progress 0
}

# Liberty function to Tcl expression

proc ::otter::char::function_expr {function} {
    variable tokens
    variable at
    set stripped [regsub -all {\s+} $function " "]
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]} $stripped]
    if {[regsub -all {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()\s]} $stripped {}] ne ""} {
        error "function \"$function\" holds characters that are not Liberty operators"
    }
    set at 0
    set code [parse_or]
    if {$at != [llength $tokens]} {
        error "function \"$function\": unexpected \"[lindex $tokens $at]\""
    }
    return $code
}

proc ::otter::char::peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at]
}

proc ::otter::char::parse_or {} {
    variable at
    set code [parse_xor]
    while {[peek] in {| +}} {
        incr at
        set code "($code || [parse_xor])"
    }
    return $code
}

proc ::otter::char::parse_xor {} {
    variable at
    set code [parse_and]
    while {[peek] eq "^"} {
        incr at
        set code "($code != [parse_and])"
    }
    return $code
}

proc ::otter::char::parse_and {} {
    variable at
    set code [parse_unary]
    while {1} {
        set token [peek]
        if {$token in {& *}} {
            incr at
        } elseif {$token eq "" || $token in {| + ^ ) '}} {
            break
        }
        set code "($code && [parse_unary])"
    }
    return $code
}

proc ::otter::char::parse_unary {} {
    variable at
    variable tokens
    set token [peek]
    if {$token eq "!"} {
        incr at
        return "(![parse_unary])"
    }
    if {$token eq "("} {
        incr at
        set code [parse_or]
        if {[peek] ne ")"} {
            error "function: missing \")\""
        }
        incr at
    } elseif {$token in {0 1}} {
        incr at
        set code $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        incr at
        set code "\[dict get \$state $token\]"
    } else {
        error "function: unexpected \"$token\""
    }
    while {[peek] eq "'"} {
        incr at
        set code "(!$code)"
    }
    return $code
}

proc ::otter::char::evaluate {code state} {
    return [expr $code ? 1 : 0]
}

# arcs from the function
proc ::otter::char::arcs {info} {
    set arcs {}
    set inputs [dict get $info inputs]
    foreach {pin function} [dict get $info outputs] {
        set code [function_expr $function]
        foreach related $inputs {
            set sides [lsearch -all -inline -exact -not $inputs $related]
            set states {}
            set senses {}
            for {set m 0} {$m < (1 << [llength $sides])} {incr m} {
                set state {}
                set k 0
                foreach side $sides {
                    dict set state $side [expr {($m >> $k) & 1}]
                    incr k
                }
                set f0 [evaluate $code [dict merge $state [list $related 0]]]
                set f1 [evaluate $code [dict merge $state [list $related 1]]]
                if {$f0 != $f1} {
                    lappend states $state
                    lappend senses [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}]
                }
            }
            if {[llength $states] == 0} {
                continue
            }
            set senses [lsort -unique $senses]
            if {[llength $senses] > 1} {
                error "arc $related to $pin is non-unate, which the characteriser does not build yet"
            }
            lappend arcs [dict create pin $pin related $related sense [lindex $senses 0] \
                function $function states $states]
        }
    }
    return $arcs
}

proc ::otter::char::when_string {state} {
    set terms {}
    foreach side [lsort [dict keys $state]] {
        lappend terms [expr {[dict get $state $side] ? $side : "!$side"}]
    }
    return [join $terms &]
}

proc ::otter::char::state_label {state} {
    if {[dict size $state] == 0} {
        return "no side inputs"
    }
    set terms {}
    foreach side [lsort [dict keys $state]] {
        lappend terms "$side=[dict get $state $side]"
    }
    return [join $terms " "]
}

# header thresholds as swing levels

proc ::otter::char::swing_level {percent} {
    variable levels
    foreach level $levels {
        if {abs($level - $percent) < 1e-6} {
            return $level
        }
    }
    error "threshold $percent% of the swing is not one of the crossing levels $levels"
}

proc ::otter::char::edge_levels {header edge} {
    if {$edge eq "rise"} {
        set delay [swing_level [dict get $header output_threshold_pct_rise]]
        set lower [swing_level [dict get $header slew_lower_threshold_pct_rise]]
        set upper [swing_level [dict get $header slew_upper_threshold_pct_rise]]
    } else {
        set delay [swing_level [expr {100.0 - [dict get $header output_threshold_pct_fall]}]]
        set lower [swing_level [expr {100.0 - [dict get $header slew_upper_threshold_pct_fall]}]]
        set upper [swing_level [expr {100.0 - [dict get $header slew_lower_threshold_pct_fall]}]]
    }
    return [list $delay $lower $upper]
}

# input ramp, 0 to 100 %
proc ::otter::char::ramp {header edge slew} {
    set span [expr {[dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]}]
    return [expr {$slew * [dict get $header slew_derate_from_library] * 100.0 / $span}]
}

proc ::otter::char::number {x} {
    return [format %.6e $x]
}

proc ::otter::char::key {job state slew load} {
    return [list [dict get $job cell] [dict get $job corner] [dict get $job related] \
        [dict get $job pin] $state [format %.9g $slew] [format %.9g $load]]
}

# output edge per input edge
proc ::otter::char::output_edges {sense} {
    if {$sense eq "negative_unate"} {
        return {fall rise}
    }
    return {rise fall}
}

# Hold later points twice their 95 % crossing from the screen, so that small
# points do not step through nanoseconds of flat wave.
proc ::otter::char::hold {job state slew load ramp} {
    variable hold_fixed
    variable hold_per_farad
    if {[dict exists $job settle $state]} {
        set t95 [::otter::table::lookup [dict get $job settle $state] $slew $load]
        return [expr {2.0 * $t95 + 0.5 * $ramp + 100e-12}]
    }
    return [expr {$hold_fixed + 3.0 * $ramp + $hold_per_farad * $load}]
}

# The settle table takes the later 95 % crossing of the two edges, and the
# span table the shorter 10 to 95 % edge.
proc ::otter::char::screen_table {job state which} {
    set slews [dict get $job slews]
    set loads [dict get $job loads]
    set rows {}
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        set row {}
        foreach load [list [lindex $loads 0] [lindex $loads end]] {
            set result [result $job $state $slew $load]
            set values {}
            foreach edge {rise fall} {
                set t10 [dict get $result $edge crossings 10]
                set t95 [dict get $result $edge crossings 95]
                lappend values [expr {$which eq "settle" ? $t95 : $t95 - $t10}]
            }
            lappend row [expr {$which eq "settle" ? max([lindex $values 0], [lindex $values 1])
                : min([lindex $values 0], [lindex $values 1])}]
        }
        lappend rows $row
    }
    return [::otter::table::make [list [lindex $slews 0] [lindex $slews end]] \
        [list [lindex $loads 0] [lindex $loads end]] $rows]
}

proc ::otter::char::max_step {job state slew load ramp} {
    variable step_cap
    set scale [expr {max($ramp, $load * 5e3)}]
    set cap $step_cap
    if {[dict exists $job span $state]} {
        set span [::otter::table::lookup [dict get $job span $state] $slew $load]
        set cap [expr {max($step_cap, $span / 50.0)}]
    }
    return [expr {min($cap, max(1e-12, $scale / 50.0))}]
}

# cell as the decks see it
proc ::otter::char::setup {cell corner} {
    set conditions [::otter::kit::corner $corner]
    set name [::otter::kit::full_name $cell]
    set lines ".lib \"[::otter::kit::models]\" [dict get $conditions section]\n.include \"[::otter::kit::extracted $cell]\""
    return [dict create lines $lines subckt $name \
        ports [::otter::extract::cdl_ports [::otter::kit::cdl_file] $name] \
        temp [dict get $conditions temp] vdd [dict get $conditions vdd]]
}

proc ::otter::char::ports {setup related pin state} {
    set nodes {}
    foreach port [dict get $setup ports] {
        switch -glob -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes 0 }
            default {
                if {$port eq $related} {
                    lappend nodes in_$port
                } elseif {$port eq $pin} {
                    lappend nodes out_$port
                } elseif {[dict exists $state $port]} {
                    lappend nodes [expr {[dict get $state $port] ? "vpwr" : "0"}]
                } else {
                    lappend nodes float_$port
                }
            }
        }
    }
    return $nodes
}

# deck of one side state
proc ::otter::char::deck {job state points} {
    variable levels
    set setup [dict get $job setup]
    set header [dict get $job header]
    set related [dict get $job related]
    set pin [dict get $job pin]
    set vdd [dict get $setup vdd]
    set input in_$related
    set output out_$pin
    lassign [output_edges [dict get $job sense]] first second

    set lines {}
    set names {}
    set k 0
    foreach point $points {
        lassign $point slew load
        set tr [ramp $header rise $slew]
        set tf [ramp $header fall $slew]
        set hold [hold $job $state $slew $load [expr {max($tr, $tf)}]]
        set t0 50e-12
        set t1 [expr {$t0 + $tr}]
        set t2 [expr {$t1 + $hold}]
        set t3 [expr {$t2 + $tf}]
        set tstop [expr {$t3 + $hold}]
        set tmax [max_step $job $state $slew $load [expr {max($tr, $tf)}]]
        set p p$k

        lappend lines "alter cl = [number $load]"
        lappend lines "alter @vin\[pwl\] = \[ 0 0 [number $t0] 0 [number $t1] $vdd [number $t2] $vdd [number $t3] 0 \]"
        lappend lines "tran [number $tmax] [number $tstop] 0 [number $tmax]"

        # input and output crossings
        set vin_rise [expr {$vdd * [dict get $header input_threshold_pct_rise] / 100.0}]
        set vin_fall [expr {$vdd * [dict get $header input_threshold_pct_fall] / 100.0}]
        lappend lines "meas tran ${p}_in1 when v($input)=[format %.6g $vin_rise] rise=1 td=0"
        lappend lines "meas tran ${p}_in2 when v($input)=[format %.6g $vin_fall] fall=1 td=[number $t2]"
        lappend names ${p}_in1 ${p}_in2
        foreach edge [list $first $second] n {1 2} start [list 0 $t2] {
            foreach level $levels {
                set fraction [expr {$level / 100.0}]
                set v [expr {$edge eq "rise" ? $vdd * $fraction : $vdd * (1.0 - $fraction)}]
                lappend lines "meas tran ${p}_o${n}_$level when v($output)=[format %.6g $v] $edge=1 td=[number $start]"
                lappend names ${p}_o${n}_$level
            }
        }

        # input charge over each ramp
        set t_rise [expr {$t0 + $tr * [dict get $header input_threshold_pct_rise] / 100.0}]
        set t_fall [expr {$t2 + $tf * (1.0 - [dict get $header input_threshold_pct_fall] / 100.0)}]
        lappend lines "meas tran ${p}_qr integ i(vin) from=[number $t0] to=[number $t1]"
        lappend lines "meas tran ${p}_qf integ i(vin) from=[number $t2] to=[number $t3]"
        lappend lines "meas tran ${p}_qr1 integ i(vin) from=[number $t0] to=[number $t_rise]"
        lappend lines "meas tran ${p}_qf1 integ i(vin) from=[number $t2] to=[number $t_fall]"
        lappend lines "meas tran ${p}_v1 find v($output) at=[number $t2]"
        lappend lines "meas tran ${p}_v2 find v($output) at=[number [expr {$t3 + 0.99 * $hold}]]"
        lappend names ${p}_qr ${p}_qf ${p}_qr1 ${p}_qf1 ${p}_v1 ${p}_v2
        lappend lines "print [join [lrange $names end-[expr {5 + 2 + 2 * [llength $levels]}] end] { }] >> figures.txt"

        # Drop the point's plot once its figures are out, because ngspice
        # keeps every plot of a session and each later command slows with
        # their count.
        lappend lines "destroy all"
        incr k
    }

    set subst [dict create \
        CELL [dict get $job cell] CORNER [dict get $job corner] RELATED $related PIN $pin \
        STATE [state_label $state] SETUP [dict get $setup lines] TEMP [dict get $setup temp] VDD $vdd \
        INPUT $input OUTPUT $output PORTS [join [ports $setup $related $pin $state] { }] \
        SUBCKT [dict get $setup subckt] POINTS [join $lines \n]]
    return [list [::otter::spice::template char_arc $subst] $names]
}

# figures of one point
proc ::otter::char::point_result {job figures k} {
    variable levels
    set vdd [dict get $job setup vdd]
    set p p$k
    set result {}

    # settle check
    lassign [output_edges [dict get $job sense]] first second
    foreach edge [list $first $second] n {1 2} {
        set v [dict get $figures ${p}_v$n]
        set target [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {abs($v - $target) > 0.005 * $vdd} {
            error "output $edge edge did not settle: [format %.4f $v] V against [format %.4f $target] V"
        }
    }

    foreach edge [list $first $second] n {1 2} {
        set t_in [dict get $figures ${p}_in$n]
        set crossings {}
        foreach level $levels {
            dict set crossings $level [expr {[dict get $figures ${p}_o${n}_$level] - $t_in}]
        }
        dict set result $edge crossings $crossings
    }

    # Negate the rising charge, because ngspice counts a source's current
    # into its positive node.
    dict set result cap_rise [expr {-[dict get $figures ${p}_qr] / $vdd}]
    dict set result cap_fall [expr {[dict get $figures ${p}_qf] / $vdd}]
    return [dict merge $result [receiver_caps $job $figures $p]]
}

# Receiver capacitance of each input edge before and after its threshold
# crossing: the charge over that part of the ramp over its share of the
# swing, as the CCS receiver model splits it. The Miller charge arrives after
# the crossing, but most of the pfets' gate charge arrives while the input is
# low, so on a rising input either part can be the larger.
proc ::otter::char::receiver_caps {job figures p} {
    set vdd [dict get $job setup vdd]
    set header [dict get $job header]
    set rise [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    set fall [expr {1.0 - [dict get $header input_threshold_pct_fall] / 100.0}]
    set qr [expr {-[dict get $figures ${p}_qr]}]
    set qr1 [expr {-[dict get $figures ${p}_qr1]}]
    set qf [dict get $figures ${p}_qf]
    set qf1 [dict get $figures ${p}_qf1]
    return [dict create \
        cap_rise_before [expr {$qr1 / ($rise * $vdd)}] cap_rise_after [expr {($qr - $qr1) / ((1.0 - $rise) * $vdd)}] \
        cap_fall_before [expr {$qf1 / ($fall * $vdd)}] cap_fall_after [expr {($qf - $qf1) / ((1.0 - $fall) * $vdd)}]]
}

# Round crossings to the Liberty's resolution before taking delay and slew,
# so that the Liberty and the wave tables agree exactly.
proc ::otter::char::rounded {header seconds} {
    set unit [dict get $header time_scale]
    return [format %.5f [expr {$seconds / $unit}]]
}

proc ::otter::char::edge_figures {header edge crossings} {
    lassign [edge_levels $header $edge] delay lower upper
    set derate [dict get $header slew_derate_from_library]
    set unit [dict get $header time_scale]
    set d [rounded $header [dict get $crossings $delay]]
    set lo [rounded $header [dict get $crossings $lower]]
    set hi [rounded $header [dict get $crossings $upper]]
    set s [expr {($hi - $lo) / $derate}]
    return [list [expr {$d * $unit}] [expr {$s * $unit}]]
}

# simulate missing points together
proc ::otter::char::simulate {requests} {
    variable memo
    variable chunk
    set groups [dict create]
    foreach request $requests {
        lassign $request job state slew load
        set key [key $job $state $slew $load]
        if {[dict exists $memo $key]} {
            continue
        }
        set group [list [dict get $job cell] [dict get $job corner] [dict get $job related] [dict get $job pin] $state]
        if {![dict exists $groups $group]} {
            dict set groups $group [dict create job $job state $state points {}]
        }
        set seen [dict get $groups $group points]
        if {[list $slew $load] ni $seen} {
            dict set groups $group points [linsert $seen end [list $slew $load]]
        }
    }

    set decks {}
    set expects {}
    set owners {}
    dict for {group entry} $groups {
        set points [lsort -real -index 1 [lsort -real -index 0 [dict get $entry points]]]
        for {set i 0} {$i < [llength $points]} {incr i $chunk} {
            set part [lrange $points $i [expr {$i + $chunk - 1}]]
            lassign [deck [dict get $entry job] [dict get $entry state] $part] text names
            lappend decks $text
            lappend expects $names
            lappend owners [list [dict get $entry job] [dict get $entry state] $part]
        }
    }

    if {[llength $decks] == 0} {
        return 0
    }

    # run the decks
    variable cache
    set folder [expr {$cache eq "" ? [::otter::path build cache] : $cache}]
    variable progress
    if {[catch {::otter::spice::batch $decks -expect $expects -cache $folder -label char -progress $progress} \
            results options]} {
        fail_points $owners $results $options
    }

    foreach owner $owners figures $results {
        lassign $owner job state part
        set k 0
        foreach point $part {
            lassign $point slew load
            if {[catch {point_result $job $figures $k} result]} {
                error "[dict get $job cell] [dict get $job corner] [dict get $job related] to [dict get $job pin]\
                    ([state_label $state]) at slew [format %.4g $slew] s, load [format %.4g $load] F: $result"
            }
            dict set memo [key $job $state $slew $load] $result
            incr k
        }
    }
    return [llength $decks]
}

proc ::otter::char::fail_points {owners message options} {
    set code [dict get $options -errorcode]
    if {[lrange $code 0 2] ne {OTTER SPICE FAILED}} {
        return -options $options $message
    }
    set lines {}
    foreach failure [lindex $code 3] {
        lassign $failure index reason figures
        if {[string match "*is missing*" $reason]} {
            continue
        }
        lassign [lindex $owners $index] job state part
        foreach k [lsort -unique -integer [lmap name $figures {regsub {^p([0-9]+)_.*} $name {\1}}]] {
            if {![string is integer -strict $k]} {
                lappend lines "[job_name $job] ([state_label $state]): $reason"
                continue
            }
            lassign [lindex $part $k] slew load
            lappend lines "[job_name $job] ([state_label $state]) at slew [format %.4g $slew] s,\
                load [format %.4g $load] F: $reason"
        }
    }
    if {[llength $lines] == 0} {
        set lines [list $message]
    }
    set lines [lsort -unique $lines]
    error "[llength $lines] failed points or decks:\n[join [lrange $lines 0 19] \n][expr {[llength $lines] > 20 ? "\n..." : ""}]"
}

proc ::otter::char::result {job state slew load} {
    variable memo
    return [dict get $memo [key $job $state $slew $load]]
}

# delay, slew or a level's crossing
proc ::otter::char::figure {job edge which slew load} {
    set state [dict get $job state_$edge]
    set crossings [dict get [result $job $state $slew $load] $edge crossings]
    set header [dict get $job header]
    if {[string is integer -strict $which]} {
        return [expr {[rounded $header [dict get $crossings $which]] * [dict get $header time_scale]}]
    }
    lassign [edge_figures $header $edge $crossings] delay transition
    return [expr {$which eq "delay" ? $delay : $transition}]
}

proc ::otter::char::table {job edge which} {
    set rows {}
    foreach slew [dict get $job slews] {
        set row {}
        foreach load [dict get $job loads] {
            lappend row [figure $job $edge $which $slew $load]
        }
        lappend rows $row
    }
    return [::otter::table::make [dict get $job slews] [dict get $job loads] $rows]
}

# midpoints: geometric in slew, arithmetic in load
proc ::otter::char::midpoints {job} {
    set slews [dict get $job slews]
    set loads [dict get $job loads]
    set points {}
    foreach a [lrange $slews 0 end-1] b [lrange $slews 1 end] {
        set mid [expr {sqrt($a * $b)}]
        foreach load $loads {
            lappend points [list slew $a $b $mid $load]
        }
    }
    foreach a [lrange $loads 0 end-1] b [lrange $loads 1 end] {
        set mid [expr {0.5 * ($a + $b)}]
        foreach slew $slews {
            lappend points [list load $a $b $slew $mid]
        }
    }
    return $points
}

proc ::otter::char::requests {job} {
    set requests {}
    foreach state [lsort -unique [list [dict get $job state_rise] [dict get $job state_fall]]] {
        foreach slew [dict get $job slews] {
            foreach load [dict get $job loads] {
                lappend requests [list $job $state $slew $load]
            }
        }
        foreach point [midpoints $job] {
            lassign $point axis a b slew load
            lappend requests [list $job $state $slew $load]
        }
    }
    return $requests
}

proc ::otter::char::bound {simulated} {
    variable bound_pct
    variable bound_abs
    return [expr {max($bound_pct / 100.0 * abs($simulated), $bound_abs)}]
}

proc ::otter::char::misses {simulated interpolated} {
    variable miss_share
    return [expr {abs($interpolated - $simulated) > $miss_share * [bound $simulated]}]
}

# one pass of the grid rule
proc ::otter::char::splits {job} {
    variable levels
    set figures [concat delay slew $levels]
    set tables {}
    foreach edge {rise fall} {
        foreach which $figures {
            dict set tables $edge,$which [table $job $edge $which]
        }
    }
    set split_slews {}
    set split_loads {}
    set worst 0.0
    foreach point [midpoints $job] {
        lassign $point axis a b slew load
        foreach edge {rise fall} {
            foreach which $figures {
                set simulated [figure $job $edge $which $slew $load]
                set interpolated [::otter::table::lookup [dict get $tables $edge,$which] $slew $load]
                if {[misses $simulated $interpolated]} {
                    dict set split_${axis}s [list $a $b] 1
                }
                set share [expr {abs($interpolated - $simulated) / [bound $simulated]}]
                set worst [expr {max($worst, $share)}]
            }
        }
    }
    return [list [dict keys $split_slews] [dict keys $split_loads] $worst]
}

proc ::otter::char::split_axis {axis intervals rule} {
    foreach interval $intervals {
        lassign $interval a b
        lappend axis [expr {$rule eq "geometric" ? sqrt($a * $b) : 0.5 * ($a + $b)}]
    }
    return [lsort -real $axis]
}

proc ::otter::char::jobs {cell corner} {
    set header [::otter::liberty::header $corner]
    set info [::otter::liberty::kit_cell $corner $cell]
    set ring [::otter::kit::cell $cell]
    set jobs {}
    foreach arc [arcs $info] {
        set job [dict merge $arc [dict create cell [::otter::kit::full_name $cell] corner $corner \
            header $header setup [setup $cell $corner] slews [dict get $info slews] loads [dict get $info loads] \
            kit_slews [dict get $info slews] kit_loads [dict get $info loads] when {}]]
        dict set job state_rise [lindex [dict get $arc states] 0]
        dict set job state_fall [lindex [dict get $arc states] 0]
        lappend jobs $job
    }
    return [list $jobs $ring]
}

# slowest side state of each output edge
proc ::otter::char::screen {jobs} {
    set requests {}
    foreach job $jobs {
        foreach point [screen_points $job] {
            foreach state [dict get $job states] {
                lappend requests [list $job $state {*}$point]
            }
        }
    }
    simulate $requests

    set screened {}
    foreach job $jobs {
        foreach state [dict get $job states] {
            dict set job settle $state [screen_table $job $state settle]
            dict set job span $state [screen_table $job $state span]
        }

        foreach edge {rise fall} {
            set best {}
            set slowest -1.0
            foreach state [dict get $job states] {
                set sum 0.0
                foreach point [screen_points $job] {
                    set crossings [dict get [result $job $state {*}$point] $edge crossings]
                    set sum [expr {$sum + [lindex [edge_figures [dict get $job header] $edge $crossings] 0]}]
                }
                if {$sum > $slowest} {
                    set slowest $sum
                    set best $state
                }
            }
            dict set job state_$edge $best
        }
        lappend screened $job
    }
    return $screened
}

proc ::otter::char::screen_points {job} {
    set slews [dict get $job slews]
    set loads [dict get $job loads]
    set i [expr {[llength $slews] / 2}]
    set j [expr {[llength $loads] / 2}]
    return [list [list [lindex $slews 0] [lindex $loads 0]] [list [lindex $slews 0] [lindex $loads end]] \
        [list [lindex $slews end] [lindex $loads 0]] [list [lindex $slews end] [lindex $loads end]] \
        [list [lindex $slews $i] [lindex $loads $j]]]
}

proc ::otter::char::ring_jobs {jobs ring} {
    set extra {}
    foreach job $jobs {
        if {[dict get $job related] ne [dict get $ring ring]} {
            continue
        }
        set state [dict get $ring side]
        if {[lsort -stride 2 $state] eq [lsort -stride 2 [dict get $job state_rise]]
            && [lsort -stride 2 $state] eq [lsort -stride 2 [dict get $job state_fall]]} {
            continue
        }
        if {[lsearch -exact [lmap s [dict get $job states] {lsort -stride 2 $s}] [lsort -stride 2 $state]] < 0} {
            error "[dict get $job cell]: ring state [state_label $state] does not sensitise [dict get $job related]"
        }
        dict set job state_rise $state
        dict set job state_fall $state
        dict set job when [when_string $state]
        lappend extra $job
    }
    return $extra
}

# grid passes
proc ::otter::char::refine {jobs} {
    variable max_passes
    variable max_axis
    set done {}
    set pass 0
    while {[llength $jobs] > 0} {
        incr pass
        if {$pass > $max_passes} {
            set names [lmap job $jobs {job_name $job}]
            error "grid rule did not settle in $max_passes passes for [join $names {, }]"
        }

        set requests {}
        foreach job $jobs {
            lappend requests {*}[requests $job]
        }
        set decks [simulate $requests]
        puts stderr "char: pass $pass, [llength $jobs] arcs, $decks decks"

        set open {}
        foreach job $jobs {
            lassign [splits $job] slew_intervals load_intervals worst
            dict set job worst_midpoint $worst
            if {[llength $slew_intervals] == 0 && [llength $load_intervals] == 0} {
                dict set job passes $pass
                lappend done $job
                continue
            }
            dict set job slews [split_axis [dict get $job slews] $slew_intervals geometric]
            dict set job loads [split_axis [dict get $job loads] $load_intervals arithmetic]
            if {[llength [dict get $job slews]] > $max_axis || [llength [dict get $job loads]] > $max_axis} {
                error "grid rule needs more than $max_axis points on an axis for [job_name $job]"
            }
            lappend open $job
        }
        set jobs $open
    }
    return $done
}

proc ::otter::char::job_name {job} {
    set name "[dict get $job cell] [dict get $job corner] [dict get $job related] to [dict get $job pin]"
    if {[dict get $job when] ne ""} {
        append name " when [dict get $job when]"
    }
    return $name
}

# centre of the kit grid
proc ::otter::char::pin_point {job} {
    set slews [dict get $job kit_slews]
    set loads [dict get $job kit_loads]
    return [list [lindex $slews [expr {[llength $slews] / 2}]] [lindex $loads [expr {[llength $loads] / 2}]]]
}

# {corner cell pin} -> {rise fall slews rise_before rise_after fall_before fall_after}
proc ::otter::char::pin_caps {jobs} {
    set requests {}
    set owners {}
    foreach job $jobs {
        if {[dict get $job when] ne ""} {
            continue
        }
        set key [list [dict get $job corner] [dict get $job cell] [dict get $job related]]
        if {[dict exists $owners $key]} {
            continue
        }
        dict set owners $key $job
        lassign [pin_point $job] centre load
        foreach slew [lsort -real -unique [concat [dict get $job kit_slews] [list $centre]]] {
            lappend requests [list $job [dict get $job state_rise] $slew $load]
        }
    }
    simulate $requests

    set caps {}
    dict for {key job} $owners {
        set state [dict get $job state_rise]
        lassign [pin_point $job] centre load
        set result [result $job $state $centre $load]
        set entry [list [dict get $result cap_rise] [dict get $result cap_fall] [dict get $job kit_slews]]
        foreach name {cap_rise_before cap_rise_after cap_fall_before cap_fall_after} {
            lappend entry [lmap slew [dict get $job kit_slews] {dict get [result $job $state $slew $load] $name}]
        }
        dict set caps $key $entry
    }
    return $caps
}

proc ::otter::char::run {cells corners out} {
    set all {}
    set rings {}
    foreach corner $corners {
        foreach cell $cells {
            if {![file exists [::otter::kit::extracted $cell]]} {
                ::otter::extract::cell $cell
            }
            lassign [jobs $cell $corner] jobs ring
            lappend all {*}$jobs
            dict set rings [::otter::kit::full_name $cell] $ring
        }
    }

    set all [screen $all]
    set extra {}
    foreach job $all {
        lappend extra {*}[ring_jobs [list $job] [dict get $rings [dict get $job cell]]]
    }

    set done [refine [concat $all $extra]]
    set caps [pin_caps $done]

    foreach corner $corners {
        set header [::otter::liberty::header $corner]
        foreach cell $cells {
            set name [::otter::kit::full_name $cell]
            set arcs {}
            foreach job $done {
                if {[dict get $job cell] eq $name && [dict get $job corner] eq $corner} {
                    lappend arcs [arc_tables $job]
                }
            }
            set info [::otter::liberty::kit_cell $corner $cell]
            foreach input [dict get $info inputs] {
                if {![dict exists $caps [list $corner $name $input]]} {
                    error "$name: no arc from $input, so no pin capacitance"
                }
            }
            set data [dict create name $name area [::otter::kit::area $cell] \
                inputs [dict get $info inputs] outputs [dict get $info outputs] arcs $arcs \
                caps [dict filter $caps script {key value} {expr {[lrange $key 0 1] eq [list $corner $name]}}]]
            set folder [expr {$out ne "" ? [file join $out $corner]
                              : [::otter::path [::otter::kit::table_folder $corner $cell] $corner]}]
            write_cell $folder $corner $header $data
        }
    }
    return $done
}

proc ::otter::char::library_name {corner cell} {
    return otter_hd__[::otter::kit::short_name $cell]__$corner
}

# Write both files into a folder beside their own and move them in only when
# both are whole, so that a failed run leaves the old files as they were.
proc ::otter::char::write_cell {folder corner header data} {
    set name [dict get $data name]
    file mkdir $folder
    set work [file join $folder .otter-char-[pid]]
    set names [list $name.lib $name.wave]
    file delete -force $work
    file mkdir $work
    try {
        ::otter::liberty::write_library [file join $work $name.lib] [library_name $corner $name] \
            $corner $header [list $data]
        ::otter::liberty::write_wave [file join $work $name.wave] $corner $header [list $data]
        foreach file $names {
            file rename -force [file join $work $file] [file join $folder $file]
        }
    } finally {
        file delete -force $work
    }
}

proc ::otter::char::arc_tables {job} {
    set header [dict get $job header]
    set arc [dict create related [dict get $job related] pin [dict get $job pin] \
        sense [dict get $job sense] when [dict get $job when] \
        slews [dict get $job slews] loads [dict get $job loads] \
        passes [dict get $job passes] worst_midpoint [dict get $job worst_midpoint]]
    foreach edge {rise fall} {
        set state [dict get $job state_$edge]
        set delay {}
        set transition {}
        set crossings {}
        foreach slew [dict get $job slews] {
            set delay_row {}
            set slew_row {}
            set level_rows {}
            foreach load [dict get $job loads] {
                set times [dict get [result $job $state $slew $load] $edge crossings]
                lassign [edge_figures $header $edge $times] d s
                lappend delay_row $d
                lappend slew_row $s
                dict for {level t} $times {
                    dict lappend level_rows $level [rounded $header $t]
                }
            }
            lappend delay $delay_row
            lappend transition $slew_row
            dict for {level row} $level_rows {
                dict lappend crossings $level $row
            }
        }
        dict set arc $edge [dict create state $state delay $delay slew $transition crossings $crossings]
    }
    return $arc
}

proc ::otter::char::main {arguments} {
    lassign [::otter::options char $arguments {-cells value -corners value -out value --all flag} \
        [dict create -cells {clkinv_1 nand2_4} -corners [::otter::kit::corner_names] -out ""]] \
        options operands
    if {[llength $operands]} {
        ::otter::usage_error char "unexpected \"[lindex $operands 0]\""
    }

    set cells [dict get $options -cells]
    if {[dict exists $options --all]} {
        set cells [::otter::kit::cell_names]
    }
    set corners [dict get $options -corners]
    foreach {name list} [list cell $cells corner $corners] {
        if {[catch {llength $list}]} {
            ::otter::usage_error char "the $name list \"$list\" is not a list"
        }
    }
    foreach cell $cells {
        ::otter::kit::cell $cell
    }
    foreach corner $corners {
        ::otter::kit::corner $corner
    }

    variable progress 1
    set out [dict get $options -out]
    if {$out ne ""} {
        set out [file normalize $out]
    }
    set into [expr {$out eq "" ? "lib/ and tables/ by the left-out list" : $out}]
    puts stderr "char: [join $cells {, }] at [join $corners {, }] into $into, [::otter::spice::jobs] ngspice workers"
    set start [clock milliseconds]
    set done [run $cells $corners $out]
    foreach job $done {
        puts [format "%-60s %2d x %2d points, %d passes, worst midpoint %.2f of the bound" \
            [job_name $job] [llength [dict get $job slews]] [llength [dict get $job loads]] \
            [dict get $job passes] [dict get $job worst_midpoint]]
    }

    set stats [::otter::spice::stats]
    puts [format "ngspice: %d decks run, %d from the cache, %d failed; %.1f s" \
        [dict get $stats runs] [dict get $stats hits] [dict get $stats failures] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}
