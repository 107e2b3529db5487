package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-response-[pid]]
file delete -force $scratch
file mkdir $scratch
set cache [file join $scratch cache]
set env(OTTER_JOBS) 1

proc near {value reference tolerance} {
    return [expr {abs($value - $reference) <= $tolerance * abs($reference)}]
}

proc sink_model {tree node} {
    lassign [dict get [::otter::moments::compute $tree] $node] m1 m2 m3
    return [::otter::response::fit $m1 $m2 $m3]
}

# Exact second-order circuit: root -R1- n1 (C1) -R2- n2 (C2) has the
# denominator 1 + b1 s + b2 s^2 with b1 = R1 C1 + R1 C2 + R2 C2 and
# b2 = R1 R2 C1 C2; n1 has the zero 1 + R2 C2 s and n2 none.
set r1 1000.0
set c1 10e-15
set r2 3000.0
set c2 5e-15
set two [::otter::tree::make root [list [list n1 root $r1] [list n2 n1 $r2]] [list n1 $c1 n2 $c2]]

proc exact {zero} {
    global r1 c1 r2 c2
    set b1 [expr {$r1 * $c1 + $r1 * $c2 + $r2 * $c2}]
    set b2 [expr {$r1 * $r2 * $c1 * $c2}]
    set root [expr {sqrt($b1 * $b1 - 4.0 * $b2)}]
    set pa [expr {(-$b1 + $root) / (2.0 * $b2)}]
    set pb [expr {(-$b1 - $root) / (2.0 * $b2)}]
    set ka [expr {(1.0 + $zero * $pa) / ($b2 * ($pa - $pb))}]
    set kb [expr {(1.0 + $zero * $pb) / ($b2 * ($pb - $pa))}]
    return [list $pa $ka $pb $kb]
}

proc exact_step {circuit t} {
    if {$t <= 0.0} {
        return 0.0
    }
    set sum 1.0
    foreach {p k} $circuit {
        set sum [expr {$sum + $k / $p * exp($p * $t)}]
    }
    return $sum
}

# mean of the step response over the last tr by Simpson's rule
proc exact_ramp {circuit tr t} {
    if {$tr == 0.0} {
        return [exact_step $circuit $t]
    }
    set from [expr {max(0.0, $t - $tr)}]
    if {$t <= $from} {
        return 0.0
    }
    set n 400
    set h [expr {($t - $from) / $n}]
    set sum [expr {[exact_step $circuit $from] + [exact_step $circuit $t]}]
    for {set i 1} {$i < $n} {incr i} {
        set sum [expr {$sum + (2 + 2 * ($i % 2)) * [exact_step $circuit [expr {$from + $i * $h}]]}]
    }
    return [expr {$sum * $h / 3.0 / $tr}]
}

proc exact_crossing {circuit tr level} {
    set low 0.0
    set high 1e-9
    if {[exact_ramp $circuit $tr $high] < $level} {
        error "exact response does not reach $level by $high s"
    }
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[exact_ramp $circuit $tr $middle] >= $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

proc exact_delay_slew {circuit tr} {
    list [expr {[exact_crossing $circuit $tr 0.5] - $tr / 2.0}] \
        [expr {[exact_crossing $circuit $tr 0.8] - [exact_crossing $circuit $tr 0.2]}]
}

proc compare {model circuit tr} {
    set figures [::otter::response::delay_slew $model $tr]
    lassign [exact_delay_slew $circuit $tr] delay slew
    list [near [dict get $figures delay] $delay 1e-4] [near [dict get $figures slew] $slew 1e-4]
}

# single RC
set rc [::otter::tree::make root {{n root 2000}} {n 10e-15}]

test response-rc-1 "a single RC takes the single pole, 50% delay ln(2) RC, 20 to 80% ln(4) RC" -body {
    set model [sink_model $rc n]
    set figures [::otter::response::delay_slew $model 0]
    list [dict get $model kind] [near [dict get $figures delay] [expr {log(2) * 2e-11}] 1e-4] \
        [near [dict get $figures slew] [expr {log(4) * 2e-11}] 1e-4]
} -result {single 1 1}

test response-rc-2 "thresholds of 10 and 90% give ln(9) RC" -body {
    near [dict get [::otter::response::delay_slew [sink_model $rc n] 0 0.1 0.9] slew] [expr {log(9) * 2e-11}] 1e-4
} -result 1

# single pole, tau = 1, ramp of 2 tau:
#   on the ramp at t = 1, (t - 1 + exp(-t)) / 2 = exp(-1) / 2 = 0.18393972
#   after it at t = 3, 1 - exp(-3) (exp(2) - 1) / 2 = 0.84095381
test response-rc-3 "ramp response of a single pole on and after the ramp" -body {
    set model [::otter::response::fit -1 1 -1]
    list [dict get $model kind] [format %.8f [::otter::response::ramp $model 2 1]] \
        [format %.8f [::otter::response::ramp $model 2 3]] [::otter::response::ramp $model 2 0]
} -result {single 0.18393972 0.84095381 0.0}

# two sections against the exact circuit
test response-ladder-1 "the Pade fit of the far node recovers the exact poles" -body {
    set model [sink_model $two n2]
    lassign [exact 0.0] pa ka pb kb
    lassign [dict get $model poles] slow fast
    lassign [dict get $model residues] kslow kfast
    list [dict get $model kind] [near $slow $pa 1e-9] [near $fast $pb 1e-9] [near $kslow $ka 1e-9] [near $kfast $kb 1e-9]
} -result {pade 1 1 1 1}

test response-ladder-2 "far node, step: delay and slew equal the exact ones to 1e-4" -body {
    compare [sink_model $two n2] [exact 0.0] 0.0
} -result {1 1}

test response-ladder-3 "near node, step: delay and slew with its zero equal the exact ones to 1e-4" -body {
    set model [sink_model $two n1]
    concat [dict get $model kind] [compare $model [exact [expr {$r2 * $c2}]] 0.0]
} -result {pade 1 1}

test response-ladder-4 "far node, 30 ps ramp: equal to the exact mean of the step response" -body {
    compare [sink_model $two n2] [exact 0.0] 30e-12
} -result {1 1}

test response-ladder-5 "near node, 30 ps ramp: equal to the exact mean of the step response" -body {
    compare [sink_model $two n1] [exact [expr {$r2 * $c2}]] 30e-12
} -result {1 1}

# Over a ramp 50 times the Elmore delay the lag settles at -m1; the
# bisection's 1e-4 of a crossing near 26 Elmore delays leaves 0.13% at most.
test response-long-ramp "a long ramp gives the Elmore delay at the far and the near node within 0.5%" -body {
    set moments [::otter::moments::compute $two]
    lmap node {n2 n1} {
        set m1 [lindex [dict get $moments $node] 0]
        set delay [dict get [::otter::response::delay_slew [sink_model $two $node] [expr {-50 * $m1}]] delay]
        near $delay [expr {-$m1}] 0.005
    }
} -result {1 1}

# step as the limit of a ramp
test response-step-1 "a step equals a ramp of 1e-30 of the time constant" -body {
    set model [sink_model $two n1]
    lmap t {1e-12 1e-11 1e-10} {
        near [::otter::response::ramp $model 0 $t] [::otter::response::ramp $model 1e-41 $t] 1e-12
    }
} -result {1 1 1}

test response-step-2 "the step crossing of a single pole at 50% is ln(2) tau" -body {
    near [::otter::response::crossing [::otter::response::fit -3e-12 9e-24 -27e-36] 0 0.5] [expr {log(2) * 3e-12}] 1e-4
} -result 1

# Pade poles that coincide: m1 = -1.75, m2 = 2.5, m3 = -3.25 give b1 = 2,
# b2 = 1, a1 = 0.25, so H = (1 + s/4) / (1 + s)^2
#   = 0.25 / (1 + s) + 0.75 / (1 + s)^2
# with step response 1 - (1 + 3t/4) exp(-t)
proc double_step {t} {
    expr {$t <= 0.0 ? 0.0 : 1.0 - (1.0 + 0.75 * $t) * exp(-$t)}
}
proc double_ramp {tr t} {
    set from [expr {max(0.0, $t - $tr)}]
    set n 400
    set h [expr {($t - $from) / $n}]
    set sum [expr {[double_step $from] + [double_step $t]}]
    for {set i 1} {$i < $n} {incr i} {
        set sum [expr {$sum + (2 + 2 * ($i % 2)) * [double_step [expr {$from + $i * $h}]]}]
    }
    return [expr {$sum * $h / 3.0 / $tr}]
}

test response-double-1 "coinciding poles are kept as a double pole" -body {
    set model [::otter::response::fit -1.75 2.5 -3.25]
    list [dict get $model kind] [dict get $model poles] [dict get $model residues]
} -result {pade {-1.0 -1.0} {0.25 0.75}}

test response-double-2 "double pole: step, on the ramp and after it, against its own step response" -body {
    set model [::otter::response::fit -1.75 2.5 -3.25]
    set results {}
    foreach t {0.5 1.0 3.0} {
        lappend results [near [::otter::response::ramp $model 0 $t] [double_step $t] 1e-12] \
            [near [::otter::response::ramp $model 2 $t] [double_ramp 2.0 $t] 1e-9]
    }
    set results
} -result {1 1 1 1 1 1}

# b1 = 2 and a1 = 0.5 with b2 = 1 - e give b1^2 - 4 b2 = 4 e, so e within
# 1e-10 keeps the double pole, e past it splits the poles and -e past it
# makes them complex
proc pade_moments {b2} {
    set b1 2.0
    set m1 [expr {0.5 - $b1}]
    set m2 [expr {-$b1 * $m1 - $b2}]
    set m3 [expr {-$b1 * $m2 - $b2 * $m1}]
    list $m1 $m2 $m3
}

test response-double-3 "a discriminant just inside 1e-10 of b1^2 keeps a double pole, just past it two poles" -body {
    set inside [::otter::response::fit {*}[pade_moments [expr {1.0 - 0.99e-10}]]]
    set past [::otter::response::fit {*}[pade_moments [expr {1.0 - 1.01e-10}]]]
    lassign [dict get $past poles] slow fast
    list [dict get $inside kind] [llength [dict get $inside terms]] [dict get $past kind] [llength [dict get $past terms]] \
        [expr {$slow > $fast}] [near [::otter::response::crossing $inside 1 0.5] [::otter::response::crossing $past 1 0.5] 1e-4]
} -result {pade 1 pade 2 1 1}

test response-double-4 "a negative discriminant just past 1e-10 of b1^2 takes the fallback" -body {
    dict get [::otter::response::fit {*}[pade_moments [expr {1.0 + 1.01e-10}]]] kind
} -result fallback

# After the ramp, a pole with -p tr below 0.5 takes expm1 and one above
# takes the plain difference; single pole, tau = 1, closed form
# 1 - exp(-t) (exp(tr) - 1) / tr
test response-ramp-switch "after the ramp, just either side of -p tr = 0.5, against the closed form" -body {
    set model [::otter::response::fit -1 1 -1]
    lmap tr {0.499999 0.500001} {
        near [::otter::response::ramp $model $tr 2.0] [expr {1.0 - exp(-2.0) * (exp($tr) - 1.0) / $tr}] 1e-12
    }
} -result {1 1}

test response-bisection-limit "a crossing that needs more bisections than the limit fails" -body {
    set kept $::otter::response::bisection_limit
    set ::otter::response::bisection_limit 5
    catch {::otter::response::crossing [::otter::response::fit -1 1 -1] 0 0.5} message
    set ::otter::response::bisection_limit $kept
    set message
} -result {crossing of 0.5 not found within 5 bisections}

test response-ramp-bad-1 "a negative ramp time fails" -body {
    ::otter::response::ramp [::otter::response::fit -1 1 -1] -1e-12 1
} -returnCodes error -result {ramp time -1e-12 is negative}

test response-ramp-bad-2 "a garbled time fails" -body {
    ::otter::response::ramp [::otter::response::fit -1 1 -1] 1 1x
} -returnCodes error -result {t "1x" is not a finite number}

test response-ramp-bad-3 "a ramp time that is not a number fails" -body {
    ::otter::response::ramp [::otter::response::fit -1 1 -1] NaN 1
} -returnCodes error -result {tr "NaN" is not a finite number}

# single-pole rule
proc shielded_tree {} {
    set branches {{s1 root 50}}
    set caps [dict create s1 1e-15]
    set up root
    for {set i 1} {$i <= 200} {incr i} {
        lappend branches [list b$i $up 10]
        dict set caps b$i 1e-15
        set up b$i
    }
    dict set caps b200 50e-15
    return [::otter::tree::make root $branches $caps]
}
set shielded [shielded_tree]
set shielded_moments [::otter::moments::compute $shielded]

test response-single-1 "a sink one resistor from the root has m2 = m1^2 to rounding" -body {
    lassign [dict get $shielded_moments s1] m1 m2
    near $m2 [expr {$m1 * $m1}] 1e-12
} -result 1

test response-single-2 "that sink takes the single pole with finite delay and slew" -body {
    lassign [dict get $shielded_moments s1] m1 m2 m3
    set model [::otter::response::fit $m1 $m2 $m3]
    set figures [::otter::response::delay_slew $model 20e-12]
    list [dict get $model kind] \
        [near [dict get [::otter::response::delay_slew $model 0] delay] [expr {log(2) * 50e-15}] 1e-4] \
        [expr {[dict get $figures delay] > 0 && [dict get $figures slew] > 0 && [dict get $figures delay] < Inf}]
} -result {single 1 1}

test response-single-3 "the first node of the long branch gives a finite stable fit" -body {
    lassign [dict get $shielded_moments b1] m1 m2 m3
    set model [::otter::response::fit $m1 $m2 $m3]
    set figures [::otter::response::delay_slew $model 20e-12]
    set stable [expr {[llength [lmap p [dict get $model poles] {expr {$p < 0.0 && $p > -Inf ? $p : [continue]}}]] == 2}]
    list [expr {[dict get $model kind] ne "single"}] $stable \
        [expr {[dict get $figures delay] > 0 && [dict get $figures delay] < Inf}] \
        [expr {[dict get $figures slew] > 0 && [dict get $figures slew] < Inf}]
} -result {1 1 1 1}

# H = 1 / ((1 + s) (1 + e s)) has m1^2 - m2 = e against m1^2 = (1 + e)^2, so
# e = 0.99e-6 falls just inside the limit and e = 1.01e-6 just past it
proc product_moments {e} {
    list [expr {-(1.0 + $e)}] [expr {1.0 + $e + $e * $e}] [expr {-(1.0 + $e + $e * $e + $e * $e * $e)}]
}

test response-single-4 "just inside the 1e-6 limit takes the single pole" -body {
    dict get [::otter::response::fit {*}[product_moments 0.99e-6]] kind
} -result single

test response-single-5 "just past the 1e-6 limit takes the Pade fit, which finds both poles" -body {
    set model [::otter::response::fit {*}[product_moments 1.01e-6]]
    lassign [dict get $model poles] slow fast
    list [dict get $model kind] [near $slow -1.0 1e-6] [near $fast [expr {-1.0 / 1.01e-6}] 1e-3]
} -result {pade 1 1}

# fallback
# m1 = -1, m2 = 0.8 give the fallback 1 + s + 0.2 s^2 with poles
# (-1 +- sqrt(0.2)) / 0.4 = -1.381966 and -3.618034
#   m3 = -0.4: Pade b1 = 2, b2 = 1.2, complex poles
#   m3 = -0.7: Pade b1 = 0.5, b2 = -0.3, one positive pole
test response-fallback-1 "complex Pade poles take the fallback" -body {
    set model [::otter::response::fit -1 0.8 -0.4]
    list [dict get $model kind] [lmap p [dict get $model poles] {format %.6f $p}]
} -result {fallback {-1.381966 -3.618034}}

test response-fallback-2 "a positive Pade pole takes the fallback" -body {
    dict get [::otter::response::fit -1 0.8 -0.7] kind
} -result fallback

test response-fallback-3 "the fallback's step crossing matches its own poles and residues" -body {
    set model [::otter::response::fit -1 0.8 -0.4]
    # residues of 1 / (0.2 (s - pa) (s - pb))
    set pa [expr {(-1 + sqrt(0.2)) / 0.4}]
    set pb [expr {(-1 - sqrt(0.2)) / 0.4}]
    set circuit [list $pa [expr {1.0 / (0.2 * ($pa - $pb))}] $pb [expr {1.0 / (0.2 * ($pb - $pa))}]]
    set low 0.0
    set high 10.0
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[exact_step $circuit $middle] >= 0.5} {set high $middle} else {set low $middle}
    }
    near [::otter::response::crossing $model 0 0.5] $high 1e-4
} -result 1

test response-fallback-4 "a Pade fit and a single pole are no fallback" -body {
    list [dict get [::otter::response::fit -1 1 -1] kind] [dict get [sink_model $two n2] kind]
} -result {single pade}

# m1 = -1, m2 = 1.5, m3 = -1: Pade b1 = -1, b2 = -2.5; fallback b2 = -0.5
test response-fallback-5 "an unstable fallback fails" -body {
    list [catch {::otter::response::fit -1 1.5 -1} message] $message
} -result {1 {moments -1.0 1.5 -1.0: neither the Pade fit nor the fallback has two real negative poles (fallback 1 + 1 s + -0.5 s^2)}}

# m1 = -1, m2 = 0.5, m3 = -0.4: Pade b2 = -0.3; fallback 1 + s + 0.5 s^2 has complex poles
test response-fallback-6 "a fallback with complex poles fails" -body {
    ::otter::response::fit -1 0.5 -0.4
} -returnCodes error -match glob -result {*neither the Pade fit nor the fallback*(fallback 1 + 1 s + 0.5 s^2)}

# garbled input
test response-bad-1 "a moment that is not a number fails" -body {
    ::otter::response::fit -1 0.8x -0.4
} -returnCodes error -result {moment m2 "0.8x" is not a finite number}

test response-bad-2 "an infinite or undefined moment fails" -body {
    list [catch {::otter::response::fit -Inf 1 -1} a] $a [catch {::otter::response::fit -1 1 NaN} b] $b
} -result {1 {moment m1 "-Inf" is not a finite number} 1 {moment m3 "NaN" is not a finite number}}

test response-bad-3 "m1 of zero or more fails" -body {
    list [catch {::otter::response::fit 0 1 -1} a] $a [catch {::otter::response::fit 1e-12 1e-24 -1e-36} b] $b
} -result {1 {moment m1 = 0.0 is not negative} 1 {moment m1 = 1e-12 is not negative}}

test response-bad-4 "a level outside 0 to 1 or garbled fails" -body {
    set model [::otter::response::fit -1 1 -1]
    lmap level {0 1 1.2 half} {catch {::otter::response::crossing $model 0 $level}}
} -result {1 1 1 1}

test response-bad-5 "a response that never reaches the level fails to bracket" -body {
    ::otter::response::crossing {kind single poles -1e-30 residues 1e-30 m1 -1.0 terms {{-1e-30 -1.0 0.0}}} 0 0.5
} -returnCodes error -match glob -result {response does not reach 0.5 by *}

test response-bad-6 "slew thresholds out of order or garbled fail" -body {
    set model [::otter::response::fit -1 1 -1]
    list [catch {::otter::response::delay_slew $model 0 0.8 0.2} a] $a \
        [catch {::otter::response::delay_slew $model 0 0.2 0.2} b] $b \
        [catch {::otter::response::delay_slew $model 0 0.2 x} c] $c
} -result {1 {slew threshold low 0.8 is not below high 0.2} 1 {slew threshold low 0.2 is not below high 0.2} 1 {slew threshold high "x" is not between 0 and 1}}

# second simulation in ngspice: three unequal sections and a 100 ps ramp
set sections {r1 1000 c1 10e-15 r2 2000 c2 20e-15 r3 1500 c3 15e-15}
set ramp_time 100e-12
set ramp_start 50e-12

proc ladder_deck {} {
    global sections ramp_time ramp_start
    dict with sections {}
    set elmore [expr {$r1 * ($c1 + $c2 + $c3) + $r2 * ($c2 + $c3) + $r3 * $c3}]
    ::otter::spice::template ramp_rc [dict create \
        START [format %.6g $ramp_start] END [format %.6g [expr {$ramp_start + $ramp_time}]] \
        R1 $r1 C1 $c1 R2 $r2 C2 $c2 R3 $r3 C3 $c3 \
        STEP [format %.6g [expr {$elmore / 1000.0}]] \
        STOP [format %.6g [expr {$ramp_start + $ramp_time + 15.0 * $elmore}]] LOW 0.2 HIGH 0.8] tests/decks
}

proc ladder_model {} {
    global sections
    dict with sections {}
    set tree [::otter::tree::make root [list [list n1 root $r1] [list n2 n1 $r2] [list n3 n2 $r3]] \
        [list n1 $c1 n2 $c2 n3 $c3]]
    sink_model $tree n3
}

proc agrees {delay reference bound} {
    return [expr {abs($delay - $reference) <= $bound * abs($reference)}]
}

set simulated {}
test response-spice-1 "the ngspice ramp deck runs and gives delay and slew" -body {
    set simulated [::otter::spice::run [ladder_deck] -expect {tpd slew} -cache $cache]
    expr {[dict get $simulated tpd] > 0 && [dict get $simulated slew] > 0}
} -result 1

test response-spice-2 "far-node 50% delay of the fitted model within 1% of ngspice" -body {
    set delay [dict get [::otter::response::delay_slew [ladder_model] $ramp_time] delay]
    list [agrees $delay [dict get $simulated tpd] 0.01] [format "model %.4g s, ngspice %.4g s" $delay [dict get $simulated tpd]]
} -match glob -result {1 *}

test response-spice-3 "far-node 20 to 80% slew of the fitted model within 5% of ngspice" -body {
    set slew [dict get [::otter::response::delay_slew [ladder_model] $ramp_time] slew]
    list [agrees $slew [dict get $simulated slew] 0.05] [format "model %.4g s, ngspice %.4g s" $slew [dict get $simulated slew]]
} -match glob -result {1 *}

test response-spice-4 "the 1% check fails a doubled delay and a delay taken from the ramp's start" -body {
    set model [ladder_model]
    set delay [dict get [::otter::response::delay_slew $model $ramp_time] delay]
    set from_start [::otter::response::crossing $model $ramp_time 0.5]
    list [agrees [expr {2.0 * $delay}] [dict get $simulated tpd] 0.01] [agrees $from_start [dict get $simulated tpd] 0.01]
} -result {0 0}

file delete -force $scratch
cleanupTests
