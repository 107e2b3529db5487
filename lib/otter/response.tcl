namespace eval ::otter::response {
    variable single_limit 1e-6
    variable double_limit 1e-10
    variable tolerance 1e-4
    variable step_limit 60
    variable bisection_limit 100
}

proc ::otter::response::finite {x} {
    if {![string is double -strict $x] || [catch {expr {abs($x) < Inf}} ok]} {
        return 0
    }
    return $ok
}

# Use tanh, because exp(x) - 1 loses its digits near x = 0.
proc ::otter::response::expm1 {x} {
    set h [expr {tanh($x / 2.0)}]
    return [expr {2.0 * $h / (1.0 - $h)}]
}

# The step response is 1 + sum (g + c t) exp(p t) over the terms {p g c},
# with the slowest pole first. A double pole's second residue is the
# coefficient of 1/(s - p)^2.
proc ::otter::response::fit {m1 m2 m3} {
    variable single_limit
    foreach name {m1 m2 m3} {
        if {![finite [set $name]]} {
            error "moment $name \"[set $name]\" is not a finite number"
        }
        set $name [expr {double([set $name])}]
    }
    if {$m1 >= 0.0} {
        error "moment m1 = $m1 is not negative"
    }

    # Take the single pole where m2 = m1^2, as at a sink one resistor from the
    # root, because the Pade coefficients are 0/0 there.
    set spread [expr {$m1 * $m1 - $m2}]
    if {abs($spread) < $single_limit * $m1 * $m1} {
        set p [expr {1.0 / $m1}]
        return [dict create kind single poles [list $p] residues [list [expr {-$p}]] \
            m1 $m1 terms [list [list $p -1.0 0.0]]]
    }

    set b1 [expr {($m3 - $m1 * $m2) / $spread}]
    set b2 [expr {($m2 * $m2 - $m1 * $m3) / $spread}]
    set a1 [expr {$m1 + $b1}]
    set poles [poles $b1 $b2]
    if {[llength $poles]} {
        return [model pade $a1 $poles $m1]
    }

    set b1 [expr {-$m1}]
    set b2 $spread
    set poles [poles $b1 $b2]
    if {![llength $poles]} {
        error "moments $m1 $m2 $m3: neither the Pade fit nor the fallback has two real negative poles\
            (fallback 1 + [format %.6g $b1] s + [format %.6g $b2] s^2)"
    }
    return [model fallback 0.0 $poles $m1]
}

# negative real roots, or none
proc ::otter::response::poles {b1 b2} {
    variable double_limit
    if {![finite $b1] || ![finite $b2] || $b1 <= 0.0 || $b2 <= 0.0} {
        return {}
    }
    set discriminant [expr {$b1 * $b1 - 4.0 * $b2}]
    if {abs($discriminant) <= $double_limit * $b1 * $b1} {
        set p [expr {-2.0 / $b1}]
        return [list $p $p]
    }
    if {$discriminant < 0.0} {
        return {}
    }
    set q [expr {-($b1 + sqrt($discriminant)) / 2.0}]
    set slow [expr {1.0 / $q}]
    set fast [expr {$q / $b2}]
    if {![finite $slow] || ![finite $fast] || $slow >= 0.0 || $fast >= 0.0} {
        return {}
    }
    return [list $slow $fast]
}

# H(s) = (1 + a1 s) / (b2 (s - p1) (s - p2)) with b2 p1 p2 = 1
proc ::otter::response::model {kind a1 poles m1} {
    lassign $poles p1 p2
    if {$p1 == $p2} {
        set p $p1
        set residues [list [expr {$a1 * $p * $p}] [expr {(1.0 + $a1 * $p) * $p * $p}]]
        set terms [list [list $p -1.0 [expr {$a1 * $p * $p + $p}]]]
    } else {
        set residues {}
        set terms {}
        foreach p [list $p1 $p2] other [list $p2 $p1] {
            set k [expr {(1.0 + $a1 * $p) * $p * $other / ($p - $other)}]
            lappend residues $k
            lappend terms [list $p [expr {$k / $p}] 0.0]
        }
    }
    return [dict create kind $kind poles $poles residues $residues m1 $m1 terms $terms]
}

# The saturated ramp response is the mean of the step response over the
# last tr.
proc ::otter::response::ramp {model tr t} {
    foreach name {tr t} {
        if {![finite [set $name]]} {
            error "$name \"[set $name]\" is not a finite number"
        }
    }
    if {$tr < 0.0} {
        error "ramp time $tr is negative"
    }
    if {$t <= 0.0} {
        return 0.0
    }

    # step
    if {$tr == 0.0} {
        set sum 1.0
        foreach term [dict get $model terms] {
            lassign $term p g c
            set sum [expr {$sum + ($g + $c * $t) * exp($p * $t)}]
        }
        return $sum
    }

    # on the ramp
    if {$t < $tr} {
        set sum $t
        foreach term [dict get $model terms] {
            lassign $term p g c
            set sum [expr {$sum + ($g / $p - $c / ($p * $p)) * [expm1 [expr {$p * $t}]]
                           + $c * $t * exp($p * $t) / $p}]
        }
        return [expr {$sum / $tr}]
    }

    # after the ramp
    # Take a short ramp's difference of exponentials through expm1 to keep
    # its digits.
    set sum 1.0
    foreach term [dict get $model terms] {
        lassign $term p g c
        set x [expr {-$p * $tr}]
        if {$x < 0.5} {
            set slope [expr {-exp($p * $t) * [expm1 $x] / $tr}]
        } else {
            set slope [expr {(exp($p * $t) - exp($p * ($t - $tr))) / $tr}]
        }
        set sum [expr {$sum + ($g / $p + $c * $t / $p - $c / ($p * $p)) * $slope
                       + $c * exp($p * ($t - $tr)) / $p}]
    }
    return $sum
}

# The step response has at most one extremum, so each level is crossed once
# and bisection finds the first crossing.
proc ::otter::response::crossing {model tr level} {
    variable tolerance
    variable step_limit
    variable bisection_limit
    if {![finite $level] || $level <= 0.0 || $level >= 1.0} {
        error "level \"$level\" is not between 0 and 1"
    }

    # bracket
    set low 0.0
    set high [expr {$tr + abs([dict get $model m1])}]
    set steps 0
    while {[ramp $model $tr $high] < $level} {
        if {[incr steps] > $step_limit} {
            error "response does not reach $level by [format %.4g $high] s"
        }
        set low $high
        set high [expr {2.0 * $high}]
    }

    # bisection
    for {set i 0} {$i < $bisection_limit} {incr i} {
        if {$high - $low <= $tolerance * $low} {
            return [expr {($low + $high) / 2.0}]
        }
        set middle [expr {($low + $high) / 2.0}]
        if {[ramp $model $tr $middle] >= $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    error "crossing of $level not found within $bisection_limit bisections"
}

# delay and slew of a ramp
proc ::otter::response::delay_slew {model tr {low 0.2} {high 0.8}} {
    foreach name {low high} {
        set value [set $name]
        if {![finite $value] || $value <= 0.0 || $value >= 1.0} {
            error "slew threshold $name \"$value\" is not between 0 and 1"
        }
    }
    if {$low >= $high} {
        error "slew threshold low $low is not below high $high"
    }
    set delay [expr {[crossing $model $tr 0.5] - $tr / 2.0}]
    set slew [expr {[crossing $model $tr $high] - [crossing $model $tr $low]}]
    return [dict create delay $delay slew $slew]
}

