namespace eval ::otter::driver {
    # crossing levels of the wave, in percent of the swing; up to the
    # charge level each crossing takes its own absolute table time, above it
    # each segment takes a duration from the tables (see duration)
    variable levels {10 20 30 40 50 60 70 80 90 95}
    variable charge_level 50

    # secant solve of the Ceff vector
    variable tolerance 1e-4
    variable limit 100
}

# The driver pin's wave as seen in the output's own direction, rising from
# 0 to 1. A wave dict holds
#   levels      0, each table level as a fraction, 1
#   times       the crossing time of each level, from the input's threshold
#               crossing, in s
#   far         the pi model's far node at each of those times
#   far_late    the same for the pi model of the segments above 50 %
#   ceffs       the Ceff of each table level in F: for levels up to 50 %
#               from the charge since the start of the swing, above it
#               from the charge over the segment that ends there
#   iterations  wave evaluations that the solve took

# table times of the wave for a vector of Ceffs, extended linearly to 0 and
# 1 through the first and last pair of table levels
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

# Duration of a segment above the charge level, from its start time and
# its Ceff. The lumped waves of the tables cross the segment's two levels at
# Ta(C) and Tb(C); their mean current over the segment, C dv / (Tb - Ta),
# stands at the segment's middle time (Ta + Tb) / 2. The segment takes the
# load C* whose middle time is its own, start + D / 2, with
# D = Ceff / C* (Tb(C*) - Ta(C*)): the charge Ceff dv at that current. At a
# start on the lumped wave of Ceff itself C* is Ceff, and where the current
# does not change with time (input ramp ended) D is the table's duration at
# Ceff; while the input still rises, a segment that starts later than the
# lumped wave of Ceff takes the stronger current of a later time.
# Outside the tables' loads C* is the nearer end. Regula falsi (Illinois)
# from Ceff to 1e-9 of the duration; more than the limit of steps is an
# error.
proc ::otter::driver::duration {before after slew start ceff} {
    variable limit
    set loads [dict get $after index_2]
    set first [lindex $loads 0]
    set last [lindex $loads end]

    # the bracket starts from Ceff itself, where a start on its lumped wave
    # ends the search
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

# table duration of a segment at a load, scaled to the charge of Ceff
proc ::otter::driver::scaled_span {before after slew ceff load} {
    set span [expr {[::otter::table::lookup $after $slew $load] - [::otter::table::lookup $before $slew $load]}]
    if {$span <= 0.0} {
        error "the crossing tables' segment at load [format %.4g $load] F and slew [format %.4g $slew] s\
            does not rise with time"
    }
    return [expr {$ceff / $load * $span}]
}

# the lumped wave's middle time of a segment at a load, less the middle
# time of a segment from start at the same current
proc ::otter::driver::middle_offset {before after slew start ceff load} {
    set ta [::otter::table::lookup $before $slew $load]
    set tb [::otter::table::lookup $after $slew $load]
    return [expr {($ta + $tb) / 2.0 - $start - [scaled_span $before $after $slew $ceff $load] / 2.0}]
}

# Far node of a pi model (R, C2) under a piecewise-linear wave from rest:
# tau dv2/dt = v - v2, solved exactly on each linear piece. tau = 0 makes
# the far node follow the wave.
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

# Ceffs that match the pi model's charge on a wave: up to the charge level
# the charge from the start of the swing, C1 + C2 v2 / v, and above it the
# charge over each segment, C1 + C2 dv2 / dv.
#
# The segments above the charge level may see a second pi model (C1', C2')
# with its own far node, where the receivers hold another capacitance in
# the later part of their swing.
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

# The wave of a driver arc edge into a pi model at one input slew.
# crossings is a dict level -> table (slew, load) of crossing times. A
# second pi model, a dict of c1, r and c2, may be given for the segments
# above the charge level (the receivers' capacitance after their threshold
# crossing). The
# Ceff vector starts at C1 + C2 and is solved by a secant update on each
# entry until the charge on the wave of every entry matches it to the
# tolerance; more than the limit of wave evaluations is an error.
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

        # The plain step keeps the Ceffs up to 50 % rising with the level,
        # which a secant step can break; it is taken wherever the secant
        # step would give a wave out of order or the worst mismatch grew.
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

# a Ceff vector that gives a wave: positive, rising up to the charge level,
# and crossings in order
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

# Ceff at a table level of a wave
proc ::otter::driver::ceff {wave level} {
    variable levels
    set k [lsearch -exact $levels $level]
    if {$k < 0} {
        error "$level % is not a level of the wave"
    }
    return [lindex [dict get $wave ceffs] $k]
}

# time at which the wave itself reaches a level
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

# Response of a two-pole sink model to the wave: one saturated ramp a
# segment, each of the segment's height, from its start for its duration.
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

# First time the sink's response to the wave reaches a level: stepped
# forward from the start of the wave to a bracket, then bisected.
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
