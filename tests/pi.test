package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set nets [::otter::path tests cases nets]
set names [lmap file [lsort [glob -directory $nets *.net]] {file rootname [file tail $file]}]
set corner tt_025C_1v80

proc tree {name edge} {
    set cells [::otter::wire::case_cells [::otter::wire::read_case [file join $::nets $name.net]]]
    set net [lindex [dict get [::otter::spef::read [file join $::nets $name.spef]] nets] 0]
    return [::otter::tree::build $net -edge $edge -cells $cells -corner $::corner]
}

proc relative {a b} {
    return [expr {abs($a - $b) / max(abs($a), abs($b))}]
}

# C1 + C2 against the wire's SPEF total plus the pins, summed apart from
# the tree

foreach name $names {
    foreach edge {rise fall} {
        test pi-total-$name-$edge "$name, $edge: C1 + C2 is the wire plus the sink pins" -body {
            set tree [tree $name $edge]
            set pi [::otter::pi::of_tree $tree]
            set total [dict get [lindex [dict get [::otter::spef::read [file join $nets $name.spef]] nets] 0] total_cap]
            dict for {pin sink} [dict get $tree sinks] {
                set total [expr {$total + [dict get $sink cap]}]
            }
            set error [relative [expr {[dict get $pi c1] + [dict get $pi c2]}] $total]
            expr {$error < 1e-9 ? "" : "C1 + C2 off the total by $error"}
        } -result {}
    }
}

# the pi model's own admittance moments against the tree's

foreach name $names {
    foreach edge {rise fall} {
        test pi-moments-$name-$edge "$name, $edge: y1 to y3 of (C1, R, C2) equal the tree's" -body {
            set tree [tree $name $edge]
            set tree_y [::otter::moments::admittance $tree [::otter::moments::compute $tree]]
            set pi_y [::otter::pi::admittance [::otter::pi::of_tree $tree]]
            set faults {}
            foreach a $tree_y b $pi_y n {1 2 3} {
                if {[relative $a $b] > 1e-9} {
                    lappend faults "y$n [format %.9g $b] against the tree's [format %.9g $a]"
                }
            }
            set faults
        } -result {}
    }
}

# worked by hand: C1 = 10 fF, R = 1 kohm, C2 = 40 fF gives
# y1 = 50e-15, y2 = -1.6e-24, y3 = 6.4e-35
test pi-fit-hand "fit of moments worked by hand" -body {
    set pi [::otter::pi::fit 50e-15 -1.6e-24 6.4e-35]
    format "%.6g %.6g %.6g" [dict get $pi c1] [dict get $pi r] [dict get $pi c2]
} -result {1e-14 1000 4e-14}

test pi-fit-far-first "the far capacitance is C2, not C1: a small near and a large far part" -body {
    set pi [::otter::pi::fit {*}[::otter::pi::admittance {c1 2e-15 r 500.0 c2 80e-15}]]
    format "%.6g %.6g" [dict get $pi c1] [dict get $pi c2]
} -result {2e-15 8e-14}

test pi-fit-no-resistance "y2 of zero is an error for the net" -body {
    ::otter::pi::fit 50e-15 0.0 0.0 lumped
} -returnCodes error -match glob -result {lumped: admittance moment y2 is zero*}

test pi-fit-negative-c1 "moments that give a negative C1 are an error" -body {
    # C2 = y2^2 / y3 = 60 fF, more than y1
    ::otter::pi::fit 50e-15 -1.2e-24 2.4e-35 odd
} -returnCodes error -match glob -result {odd: the pi model has a negative C1*}

test pi-fit-negative-r "a positive y2 gives a negative R, an error" -body {
    ::otter::pi::fit 50e-15 1.6e-24 6.4e-35 odd
} -returnCodes error -match glob -result {odd: the pi model has a negative R*}

test pi-fit-garbled "a moment that is not a number is an error" -body {
    ::otter::pi::fit 50e-15 abc 6.4e-35 odd
} -returnCodes error -match glob -result {odd: admittance moment y2 "abc" is not a finite number}

cleanupTests
