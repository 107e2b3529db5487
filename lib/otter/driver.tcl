namespace eval ::otter::driver {
    # wave levels in percent of the swing
    variable levels {10 20 30 40 50 60 70 80 90 95}
    variable charge_level 50

    # secant solve of the Ceff vector
    variable tolerance 1e-4
    variable limit 100
}

proc ::otter::driver::times {crossings slew ceffs} {
    variable levels
    variable charge_level
    set times {}
    set previous {}
    foreach level $levels ceff $ceffs {
        if {![dict exists $crossings $level]} {
            error "the crossing tables have no $level % level"
        }
        set table [dict get $crossings $level]
        if {$level <= $charge_level} {
            set t [::otter::table::lookup $table $slew $ceff]
        } else {
            set t [expr {[lindex $times end]
                         + [duration [dict get $crossings $previous] $table $slew [lindex $times end] $ceff]}]
        }
        if {[llength $times] && $t <= [lindex $times end]} {
            error "the $level % crossing ([format %.4g $t] s) is not after the $previous % crossing\
                ([format %.4g [lindex $times end]] s) at slew [format %.4g $slew] s, Ceff [format %.4g $ceff] F"
        }
        lappend times $t
        set previous $level
    }

    set fractions [lmap level $levels {expr {$level / 100.0}}]
    lassign $fractions f1 f2
    lassign [lrange $fractions end-1 end] g1 g2
    lassign $times t1 t2
    lassign [lrange $times end-1 end] u1 u2
    set start [expr {$t1 - ($t2 - $t1) * $f1 / ($f2 - $f1)}]
    set end [expr {$u2 + ($u2 - $u1) * (1.0 - $g2) / ($g2 - $g1)}]
    return [list [list 0.0 {*}$fractions 1.0] [list $start {*}$times $end]]
}

# segment duration above 50 %
proc ::otter::driver::duration {before after slew start ceff} {
    variable limit
    set loads [dict get $after index_2]
    set first [lindex $loads 0]
    set last [lindex $loads end]

    # bracket from ceff
    set trial [expr {min(max($ceff, $first), $last)}]
    set g [middle_offset $before $after $slew $start $ceff $trial]
    set span [scaled_span $before $after $slew $ceff $trial]
    if {abs($g) <= 1e-12 * $span} {
        return $span
    }
    if {$g < 0.0} {
        lassign [list $trial $g $last] low g_low high
        set g_high [middle_offset $before $after $slew $start $ceff $high]
        if {$g_high <= 0.0} {
            return [scaled_span $before $after $slew $ceff $high]
        }
    } else {
        lassign [list $trial $g $first] high g_high low
        set g_low [middle_offset $before $after $slew $start $ceff $low]
        if {$g_low >= 0.0} {
            return [scaled_span $before $after $slew $ceff $low]
        }
    }

    # illinois regula falsi
    set side 0
    for {set step 0} {$step < $limit} {incr step} {
        set load [expr {$low - $g_low * ($high - $low) / ($g_high - $g_low)}]
        set g [middle_offset $before $after $slew $start $ceff $load]
        set span [scaled_span $before $after $slew $ceff $load]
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

proc ::otter::driver::scaled_span {before after slew ceff load} {
    set span [expr {[::otter::table::lookup $after $slew $load] - [::otter::table::lookup $before $slew $load]}]
    if {$span <= 0.0} {
        error "the crossing tables' segment at load [format %.4g $load] F and slew [format %.4g $slew] s\
            does not rise with time"
    }
    return [expr {$ceff / $load * $span}]
}

# offset of the middle times
proc ::otter::driver::middle_offset {before after slew start ceff load} {
    set ta [::otter::table::lookup $before $slew $load]
    set tb [::otter::table::lookup $after $slew $load]
    return [expr {($ta + $tb) / 2.0 - $start - [scaled_span $before $after $slew $ceff $load] / 2.0}]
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

    set total [expr {$c1 + $c2}]
    if {$total <= 0.0 || $c1_late + $c2_late <= 0.0} {
        error "the pi model holds no capacitance"
    }
    set tau [expr {double($r) * $c2}]
    set tau_late [expr {double($r_late) * $c2_late}]

    # secant solve from c1 + c2
    variable charge_level
    set x [lmap level $levels {expr {$level <= $charge_level ? $total : $c1_late + $c2_late}}]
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
        lassign [times $crossings $slew $x] values times
        set far [far $values $times $tau]
        set far_late [expr {$tau_late == $tau ? $far : [far $values $times $tau_late]}]
        set matched [charge_ceffs $c1 $c2 $values $far $c1_late $c2_late $far_late]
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
            if {[in_order $crossings $slew $secant]} {
                set next $secant
            }
        }
        set previous_x $x
        set previous_f $f
        set previous_worst $worst
        set x $next
    }
    return [dict create levels $values times $times far $far far_late $far_late ceffs $x iterations $iterations]
}

# ceffs that give a wave
proc ::otter::driver::in_order {crossings slew ceffs} {
    variable levels
    variable charge_level
    set last 0.0
    foreach level $levels ceff $ceffs {
        if {![::otter::response::finite $ceff] || $ceff <= 0.0} {
            return 0
        }
        if {$level <= $charge_level} {
            if {$ceff < $last} {
                return 0
            }
            set last $ceff
        }
    }
    return [expr {![catch {times $crossings $slew $ceffs}]}]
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
