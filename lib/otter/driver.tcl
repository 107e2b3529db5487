namespace eval ::otter::driver {
    # wave levels in percent of the swing
    variable levels {10 20 30 40 50 60 70 80 90 95}
    variable first_level 10
    variable charge_level 50

    # secant solve of the Ceff vector
    variable tolerance 1e-4
    variable limit 100

    # pin integration: a step moves the pin by at most this share of the
    # swing, and lasts at most the time in which the lumped wave of the
    # driver's state moves that far
    variable step_share 0.002
    variable step_limit 100000
}

# Crossings up to the first level from the lumped wave at its Ceff, up to
# the charge level as given, then one segment a level.
proc ::otter::driver::times {crossings slew ceffs lower caps} {
    variable levels
    variable charge_level
    variable first_level
    foreach level $levels {
        if {![dict exists $crossings $level]} {
            error "the crossing tables have no $level % level"
        }
    }
    lassign $lower start early
    set times {}
    set previous {}
    foreach level $levels ceff $ceffs {
        set table [dict get $crossings $level]
        if {$level <= $first_level} {
            set t [::otter::table::lookup $table $slew $ceff]
        } elseif {$level <= $charge_level} {
            set t [dict get $early $level]
        } else {
            set t [expr {[lindex $times end] + [duration [dict get $crossings $previous] $table $slew \
                [lindex $times end] $ceff [dict get $caps $previous]]}]
        }
        if {[llength $times] && $t <= [lindex $times end]} {
            error "the $level % crossing ([format %.4g $t] s) is not after the $previous % crossing\
                ([format %.4g [lindex $times end]] s) at slew [format %.4g $slew] s, Ceff [format %.4g $ceff] F"
        }
        lappend times $t
        set previous $level
    }

    set fractions [lmap level $levels {expr {$level / 100.0}}]
    lassign [lrange $fractions end-1 end] g1 g2
    lassign [lrange $times end-1 end] u1 u2
    set end [expr {$u2 + ($u2 - $u1) * (1.0 - $g2) / ($g2 - $g1)}]
    return [list [list 0.0 {*}$fractions 1.0] [list $start {*}$times $end]]
}

# Duration of a segment above the charge level: the lumped wave whose
# segment is centred where the pin's is has the driver in the pin's state,
# so the pin's segment takes that duration scaled by the capacitance that
# the driver charges, its own output capacitance included.
proc ::otter::driver::duration {before after slew start ceff cap} {
    variable limit
    set loads [dict get $after index_2]
    set first [lindex $loads 0]
    set last [lindex $loads end]

    # bracket from ceff
    set trial [expr {min(max($ceff, $first), $last)}]
    set g [middle_offset $before $after $slew $start $ceff $cap $trial]
    set span [scaled_span $before $after $slew $ceff $cap $trial]
    if {abs($g) <= 1e-12 * $span} {
        return $span
    }
    if {$g < 0.0} {
        lassign [list $trial $g $last] low g_low high
        set g_high [middle_offset $before $after $slew $start $ceff $cap $high]
        if {$g_high <= 0.0} {
            return [scaled_span $before $after $slew $ceff $cap $high]
        }
    } else {
        lassign [list $trial $g $first] high g_high low
        set g_low [middle_offset $before $after $slew $start $ceff $cap $low]
        if {$g_low >= 0.0} {
            return [scaled_span $before $after $slew $ceff $cap $low]
        }
    }

    # illinois regula falsi
    set side 0
    for {set step 0} {$step < $limit} {incr step} {
        set load [expr {$low - $g_low * ($high - $low) / ($g_high - $g_low)}]
        set g [middle_offset $before $after $slew $start $ceff $cap $load]
        set span [scaled_span $before $after $slew $ceff $cap $load]
        if {abs($g) <= 1e-9 * $span} {
            return $span
        }
        if {$g < 0.0} {
            set low $load
            set g_low $g
            if {$side < 0} {
                set g_high [expr {$g_high / 2.0}]
            }
            set side -1
        } else {
            set high $load
            set g_high $g
            if {$side > 0} {
                set g_low [expr {$g_low / 2.0}]
            }
            set side 1
        }
    }
    error "the segment's load was not found within $limit steps\
        (start [format %.4g $start] s, Ceff [format %.4g $ceff] F, slew [format %.4g $slew] s)"
}

proc ::otter::driver::scaled_span {before after slew ceff cap load} {
    set span [expr {[::otter::table::lookup $after $slew $load] - [::otter::table::lookup $before $slew $load]}]
    if {$span <= 0.0} {
        error "the crossing tables' segment at load [format %.4g $load] F and slew [format %.4g $slew] s\
            does not rise with time"
    }
    return [expr {($ceff + $cap) / ($load + $cap) * $span}]
}

# offset of the middle times
proc ::otter::driver::middle_offset {before after slew start ceff cap load} {
    set ta [::otter::table::lookup $before $slew $load]
    set tb [::otter::table::lookup $after $slew $load]
    return [expr {($ta + $tb) / 2.0 - $start - [scaled_span $before $after $slew $ceff $cap $load] / 2.0}]
}

# far node from rest
proc ::otter::driver::far {values times tau} {
    set far [list [lindex $values 0]]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set v0 [lindex $values $k-1]
        set v1 [lindex $values $k]
        if {$tau == 0.0} {
            lappend far $v1
            continue
        }
        set h [expr {[lindex $times $k] - [lindex $times $k-1]}]
        set slope [expr {($v1 - $v0) / $h}]
        set decay [expr {-[::otter::response::expm1 [expr {-$h / $tau}]]}]
        set before [lindex $far end]
        lappend far [expr {$before + ($v0 - $before) * $decay + $slope * ($h - $tau * $decay)}]
    }
    return $far
}

proc ::otter::driver::charge_ceffs {c1 c2 values far {c1_late {}} {c2_late {}} {far_late {}}} {
    variable levels
    variable charge_level
    if {$c1_late eq ""} {
        lassign [list $c1 $c2 $far] c1_late c2_late far_late
    }
    set ceffs {}
    set k 1
    foreach level $levels {
        set v [lindex $values $k]
        if {$level <= $charge_level} {
            lappend ceffs [expr {$c1 + $c2 * [lindex $far $k] / $v}]
        } else {
            set dv [expr {$v - [lindex $values $k-1]}]
            set dv2 [expr {[lindex $far_late $k] - [lindex $far_late $k-1]}]
            lappend ceffs [expr {$c1_late + $c2_late * $dv2 / $dv}]
        }
        incr k
    }
    return $ceffs
}

proc ::otter::driver::wave {crossings slew c1 r c2 {late {}}} {
    variable levels
    variable tolerance
    variable limit
    variable charge_level
    if {$late eq ""} {
        set late [dict create c1 $c1 r $r c2 $c2]
    }
    foreach name {c1 r c2} {
        if {![dict exists $late $name]} {
            error "the later pi model has no $name"
        }
        set ${name}_late [dict get $late $name]
    }

    foreach name {slew c1 r c2 c1_late r_late c2_late} {
        set value [set $name]
        if {![::otter::response::finite $value] || $value < 0.0} {
            error "$name \"$value\" is not a number of zero or more"
        }
    }
    foreach level $levels {
        if {![dict exists $crossings $level]} {
            error "the crossing tables have no $level % level"
        }
    }

    set total [expr {$c1 + $c2}]
    if {$total <= 0.0 || $c1_late + $c2_late <= 0.0} {
        error "the pi model holds no capacitance"
    }
    set tau [expr {double($r) * $c2}]
    set tau_late [expr {double($r_late) * $c2_late}]
    set caps [output_caps $crossings]

    # up to the charge level, solved once
    lassign [early_wave $crossings $slew $c1 $r $c2 $caps] lower first_ceff early_iterations

    # secant solve of the later levels from c1 + c2
    set x [lmap level $levels {expr {$level <= $charge_level ? $first_ceff : $c1_late + $c2_late}}]
    set previous_x {}
    set previous_f {}
    set previous_worst Inf
    set iterations 0
    while 1 {
        if {[incr iterations] > $limit} {
            error "the Ceff vector did not settle within $limit iterations\
                (C1 [format %.4g $c1] F, R [format %.4g $r] ohm, C2 [format %.4g $c2] F,\
                slew [format %.4g $slew] s)"
        }

        # evaluate the wave
        lassign [times $crossings $slew $x $lower $caps] values times
        set far [far $values $times $tau]
        set far_late [expr {$tau_late == $tau ? $far : [far $values $times $tau_late]}]
        set matched [charge_ceffs $c1 $c2 $values $far $c1_late $c2_late $far_late]
        set matched [lmap level $levels xi $x gi $matched {expr {$level <= $charge_level ? $xi : $gi}}]
        set f [lmap xi $x gi $matched {expr {$gi - $xi}}]

        set worst 0.0
        foreach xi $x fi $f {
            set worst [expr {max($worst, abs($fi) / $xi)}]
        }
        if {$worst <= $tolerance} {
            break
        }

        # Take the plain step where the secant step would put the wave out of
        # order, and after a step on which the worst mismatch grew.
        set next $matched
        if {[llength $previous_f] && $worst <= $previous_worst} {
            set secant [lmap xi $x fi $f xo $previous_x fo $previous_f gi $matched {
                expr {$fi != $fo && $xi != $xo ? $xi - $fi * ($xi - $xo) / ($fi - $fo) : $gi}
            }]
            if {[in_order $crossings $slew $secant $lower $caps]} {
                set next $secant
            }
        }
        set previous_x $x
        set previous_f $f
        set previous_worst $worst
        set x $next
    }

    # charge-matched Ceffs of the early levels, as the wave gives them
    set ceffs [lmap level $levels xi $x gi [charge_ceffs $c1 $c2 $values $far $c1_late $c2_late $far_late] {
        expr {$level <= $charge_level ? $gi : $xi}
    }]
    return [dict create levels $values times $times far $far far_late $far_late ceffs $ceffs \
        iterations [expr {max($iterations, $early_iterations)}] output_caps $caps]
}

# ceffs that give a wave
proc ::otter::driver::in_order {crossings slew ceffs lower caps} {
    foreach ceff $ceffs {
        if {![::otter::response::finite $ceff] || $ceff <= 0.0} {
            return 0
        }
    }
    return [expr {![catch {times $crossings $slew $ceffs $lower $caps}]}]
}

# The driver's own output capacitance over each band of levels, from the
# fastest input: once the input has settled the driver is a current of its
# output voltage alone, so two lumped loads C_a and C_b that take the band
# in d_a and d_b give (C_a + C_o) / d_a = (C_b + C_o) / d_b. The median
# over neighbouring loads is taken.
proc ::otter::driver::output_caps {crossings} {
    variable levels
    set caps {}
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        set before [dict get $crossings $low]
        set after [dict get $crossings $high]
        set slew [lindex [dict get $before index_1] 0]
        set loads [dict get $before index_2]
        set found {}
        for {set j 1} {$j < [llength $loads] - 1} {incr j} {
            set ca [lindex $loads $j]
            set cb [lindex $loads $j+1]
            set da [expr {[::otter::table::lookup $after $slew $ca] - [::otter::table::lookup $before $slew $ca]}]
            set db [expr {[::otter::table::lookup $after $slew $cb] - [::otter::table::lookup $before $slew $cb]}]
            if {$da > 0.0 && $db > $da * (1.0 + 1e-6)} {
                lappend found [expr {($cb / $db - $ca / $da) / (1.0 / $da - 1.0 / $db)}]
            }
        }
        if {![llength $found]} {
            error "the crossing tables' $low to $high % band does not lengthen with load at slew [format %.4g $slew] s"
        }
        set found [lsort -real $found]
        set cap [lindex $found [expr {[llength $found] / 2}]]
        if {!($cap >= 0.0) || ![::otter::response::finite $cap]} {
            error "the crossing tables' $low to $high % band gives an output capacitance of [format %.4g $cap] F"
        }
        dict set caps $low $cap
    }
    return $caps
}

# Up to the first level the wave is the lumped one at the Ceff that matches
# the charge up to that level. From there to the charge level the driver is
# a current of its pin voltage and time into the pi model and its own
# output capacitance. Returns the wave's start and those crossings, the
# first level's Ceff and the iterations of its match.
proc ::otter::driver::early_wave {crossings slew c1 r c2 caps} {
    variable first_level
    variable tolerance
    variable limit
    set total [expr {$c1 + $c2}]
    set tau [expr {double($r) * $c2}]
    set f1 [expr {$first_level / 100.0}]
    set first [dict get $crossings $first_level]
    set second [dict get $crossings [lindex $::otter::driver::levels 1]]
    set f2 [expr {[lindex $::otter::driver::levels 1] / 100.0}]

    # first level
    set ceff $total
    set iterations 0
    while 1 {
        if {[incr iterations] > $limit} {
            error "the $first_level % Ceff did not settle within $limit iterations\
                (C1 [format %.4g $c1] F, R [format %.4g $r] ohm, C2 [format %.4g $c2] F, slew [format %.4g $slew] s)"
        }
        set t1 [::otter::table::lookup $first $slew $ceff]
        set t2 [::otter::table::lookup $second $slew $ceff]
        if {$t2 <= $t1} {
            error "the [lindex $::otter::driver::levels 1] % crossing ([format %.4g $t2] s) is not after the\
                $first_level % crossing ([format %.4g $t1] s) at slew [format %.4g $slew] s, Ceff [format %.4g $ceff] F"
        }
        set start [expr {$t1 - ($t2 - $t1) * $f1 / ($f2 - $f1)}]
        set far [lindex [far [list 0.0 $f1] [list $start $t1] $tau] end]
        set next [expr {$c1 + $c2 * $far / $f1}]
        if {abs($next - $ceff) <= $tolerance * $ceff} {
            set ceff $next
            break
        }
        set ceff $next
    }
    set t1 [::otter::table::lookup $first $slew $ceff]
    set t2 [::otter::table::lookup $second $slew $ceff]
    set start [expr {$t1 - ($t2 - $t1) * $f1 / ($f2 - $f1)}]
    set far [lindex [far [list 0.0 $f1] [list $start $t1] $tau] end]

    # A pi model without resistance or far capacitance is a lumped load,
    # whose own lumped wave solves the pin's equation.
    if {$tau == 0.0} {
        set early {}
        foreach level [early_levels] {
            dict set early $level [::otter::table::lookup [dict get $crossings $level] $slew $total]
        }
    } else {
        set early [integrate [bands $crossings $slew $caps] $t1 $f1 $far $c1 $r $c2]
    }
    return [list [list $start $early] $ceff $iterations]
}

proc ::otter::driver::early_levels {} {
    variable levels
    variable first_level
    variable charge_level
    return [lmap level $levels {expr {$level > $first_level && $level <= $charge_level ? $level : [continue]}}]
}

# each band of levels: its bounds, the loads, their crossings at the slew
# and the output capacitance
proc ::otter::driver::bands {crossings slew caps} {
    variable levels
    set bands {}
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        set loads [dict get [dict get $crossings $low] index_2]
        lappend bands [list [expr {$low / 100.0}] [expr {$high / 100.0}] $loads \
            [lmap load $loads {::otter::table::lookup [dict get $crossings $low] $slew $load}] \
            [lmap load $loads {::otter::table::lookup [dict get $crossings $high] $slew $load}] \
            [dict get $caps $low]]
    }
    return $bands
}

# The current at pin level f and time t is that of the lumped load whose
# wave passes through f at t, its own output capacitance included, so that
# every lumped load's wave solves the pin's equation. Returns the current
# in swings a second times farads, and the output capacitance.
proc ::otter::driver::pin_current {bands f t} {
    set band [lindex $bands 0]
    foreach candidate $bands {
        set band $candidate
        if {$f < [lindex $candidate 1]} {
            break
        }
    }
    lassign $band low high loads starts ends cap
    set u [expr {($f - $low) / ($high - $low)}]
    set times [lmap a $starts b $ends {expr {$a + $u * ($b - $a)}}]
    set n [llength $loads]
    if {$t <= [lindex $times 0]} {
        lassign {0 0.0} j w
    } elseif {$t >= [lindex $times end]} {
        lassign [list [expr {$n - 2}] 1.0] j w
    } else {
        set j 0
        while {$t > [lindex $times $j+1]} {
            incr j
        }
        set w [expr {($t - [lindex $times $j]) / ([lindex $times $j+1] - [lindex $times $j])}]
    }
    set load [expr {[lindex $loads $j] + $w * ([lindex $loads $j+1] - [lindex $loads $j])}]
    set span_a [expr {[lindex $ends $j] - [lindex $starts $j]}]
    set span_b [expr {[lindex $ends $j+1] - [lindex $starts $j+1]}]
    set span [expr {$span_a + $w * ($span_b - $span_a)}]
    if {$span <= 0.0} {
        error "the crossing tables' [expr {round($low * 100)}] to [expr {round($high * 100)}] % band does not rise with time"
    }
    return [list [expr {($load + $cap) * ($high - $low) / $span}] $cap [expr {$span / ($high - $low)}]]
}

# The pin and the far node of the pi model from the first level, each step
# exact for the current at its middle: the charge-weighted mean voltage
# rises at i / C and the difference between the nodes relaxes with
# R C_a C2 / (C_a + C2), where C_a is C1 and the output capacitance.
proc ::otter::driver::integrate {bands t f f2 c1 r c2} {
    variable step_share
    variable step_limit
    set wanted [early_levels]
    set result {}
    set steps 0
    set rate ""
    while {[llength $wanted]} {
        if {[incr steps] > $step_limit} {
            error "the pin does not reach [lindex $wanted 0] % within $step_limit steps"
        }
        lassign [pin_current $bands $f $t] i cap pace
        if {!($i > 0.0)} {
            error "the driver's current at [format %.4g $f] of the swing is [format %.4g $i]"
        }
        if {$rate eq ""} {
            set rate [expr {$i / ($c1 + $cap)}]
        }
        set h [expr {$step_share * min(1.0 / $rate, $pace)}]

        # The current jumps where a band ends, so a step that would pass the
        # end is cut to reach it.
        set edge [band_end $bands $f]
        set start [list $i $cap]
        foreach pass {1 2 3} {
            lassign [step $f $f2 $h $i $cap $c1 $r $c2] fn f2n
            if {$pass == 1} {
                lassign [pin_current $bands [expr {($f + $fn) / 2.0}] [expr {$t + $h / 2.0}]] i cap
            } elseif {$pass == 2 && $fn > $edge && $f < $edge} {
                set h [expr {$h * ($edge - $f) / ($fn - $f)}]
                lassign $start i cap
                lassign [step $f $f2 $h $i $cap $c1 $r $c2] fn f2n
                lassign [pin_current $bands [expr {($f + $fn) / 2.0}] [expr {$t + $h / 2.0}]] i cap
            } else {
                break
            }
        }
        while {[llength $wanted] && $fn >= [lindex $wanted 0] / 100.0} {
            set level [lindex $wanted 0]
            dict set result $level [expr {$t + ($level / 100.0 - $f) / ($fn - $f) * $h}]
            set wanted [lrange $wanted 1 end]
        }
        if {$fn != $f} {
            set rate [expr {abs($fn - $f) / $h}]
        }
        set t [expr {$t + $h}]
        set f $fn
        set f2 $f2n
    }
    return $result
}

# one step at a constant current, exact for the pi model
proc ::otter::driver::step {f f2 h i cap c1 r c2} {
    set ca [expr {$c1 + $cap}]
    set total [expr {$ca + $c2}]
    set tau [expr {$r * $ca * $c2 / $total}]
    set settled [expr {$i * $tau / $ca}]
    set mean [expr {($ca * $f + $c2 * $f2) / $total + $i * $h / $total}]
    set gap [expr {$settled + ($f - $f2 - $settled) * exp(-$h / $tau)}]
    return [list [expr {$mean + $c2 / $total * $gap}] [expr {$mean - $ca / $total * $gap}]]
}

# the next band end above f, an end that f has all but reached passed
proc ::otter::driver::band_end {bands f} {
    foreach band $bands {
        if {$f < [lindex $band 1] - 1e-9} {
            return [lindex $band 1]
        }
    }
    return [lindex $bands end 1]
}

# The reported Ceff: the lumped load at which the Liberty's delay is the
# wave's own delay crossing.
proc ::otter::driver::delay_ceff {table slew delay} {
    set loads [dict get $table index_2]
    set low [lindex $loads 0]
    set high [lindex $loads end]
    set at_low [::otter::table::lookup $table $slew $low]
    set at_high [::otter::table::lookup $table $slew $high]
    if {!($at_low <= $delay && $delay <= $at_high)} {
        error "delay [format %.4g $delay] s lies outside the table's [format %.4g $at_low] to\
            [format %.4g $at_high] s at slew [format %.4g $slew] s"
    }
    for {set i 0} {$i < 200 && $high - $low > 1e-9 * $high} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[::otter::table::lookup $table $slew $middle] < $delay} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc ::otter::driver::ceff {wave level} {
    variable levels
    set k [lsearch -exact $levels $level]
    if {$k < 0} {
        error "$level % is not a level of the wave"
    }
    return [lindex [dict get $wave ceffs] $k]
}

proc ::otter::driver::wave_crossing {wave level} {
    set values [dict get $wave levels]
    set times [dict get $wave times]
    if {$level <= 0.0 || $level >= 1.0} {
        error "level \"$level\" is not between 0 and 1"
    }
    for {set k 1} {$k < [llength $values]} {incr k} {
        set v1 [lindex $values $k]
        if {$level <= $v1} {
            set v0 [lindex $values $k-1]
            set t0 [lindex $times $k-1]
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ([lindex $times $k] - $t0)}]
        }
    }
}

# one saturated ramp a segment
proc ::otter::driver::response {model wave t} {
    set values [dict get $wave levels]
    set times [dict get $wave times]
    set sum 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t0 [lindex $times $k-1]
        set dv [expr {[lindex $values $k] - [lindex $values $k-1]}]
        set sum [expr {$sum + $dv * [::otter::response::ramp $model [expr {[lindex $times $k] - $t0}] [expr {$t - $t0}]]}]
    }
    return $sum
}

# step to a bracket, then bisect
proc ::otter::driver::crossing {model wave level} {
    if {![::otter::response::finite $level] || $level <= 0.0 || $level >= 1.0} {
        error "level \"$level\" is not between 0 and 1"
    }
    set times [dict get $wave times]
    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start + abs([dict get $model m1])}]
    set step [expr {$span / 64.0}]
    set low $start
    set high [expr {$start + $step}]
    set steps 0
    while {[response $model $wave $high] < $level} {
        if {[incr steps] > 4096} {
            error "the sink's response does not reach $level by [format %.4g $high] s"
        }
        set low $high
        set high [expr {$high + $step}]
        set step [expr {$steps > 128 ? 2.0 * $step : $step}]
    }

    set tolerance [expr {1e-7 * $span}]
    for {set i 0} {$i < 100} {incr i} {
        if {$high - $low <= $tolerance} {
            return [expr {($low + $high) / 2.0}]
        }
        set middle [expr {($low + $high) / 2.0}]
        if {[response $model $wave $middle] >= $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    error "crossing of $level not found within 100 bisections"
}
