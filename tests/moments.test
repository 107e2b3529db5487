package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

proc near {value reference tolerance} {
    return [expr {abs($value - $reference) <= $tolerance * abs($reference)}]
}

# root -100- a -200- b, and a -300- c, with 0.5, 1, 2 and 3 fF on root, a, b
# and c; ohm fF is 1e-15 s
set hand [::otter::tree::make root {{a root 100} {b a 200} {c a 300}} \
    {root 0.5e-15 a 1e-15 b 2e-15 c 3e-15}]

# 50 unequal sections with a 10-section branch off the 20th
proc ladder_tree {} {
    set branches {}
    set caps [dict create root 2e-15]
    set up root
    for {set i 1} {$i <= 50} {incr i} {
        lappend branches [list n$i $up [expr {50 + 10 * $i}]]
        dict set caps n$i [expr {(1 + 0.02 * $i) * 1e-15}]
        set up n$i
    }
    set up n20
    for {set i 1} {$i <= 10} {incr i} {
        lappend branches [list s$i $up 200]
        dict set caps s$i [expr {(2 + 0.1 * $i) * 1e-15}]
        set up s$i
    }
    dict set caps s10 20e-15
    return [::otter::tree::make root $branches $caps]
}
set ladder [ladder_tree]

# hand tree
# R_ik = 100 for every pair but R_bb = 300 and R_cc = 400
#   m1(a) = -100 (1 + 2 + 3)             = -600
#   m1(b) = -(100 x 1 + 300 x 2 + 100 x 3) = -1000
#   m1(c) = -(100 x 1 + 100 x 2 + 400 x 3) = -1500      (1e-15 s)
#   m2(a) = 100 (600 + 2 x 1000 + 3 x 1500)               = 710000
#   m2(b) = 100 x 600 + 300 x 2 x 1000 + 100 x 3 x 1500   = 1110000
#   m2(c) = 100 x 600 + 100 x 2 x 1000 + 400 x 3 x 1500   = 2060000   (1e-30 s^2)
#   m3(a) = -100 (710000 + 2 x 1110000 + 3 x 2060000)                 = -911e6
#   m3(b) = -(100 x 710000 + 300 x 2 x 1110000 + 100 x 3 x 2060000)   = -1355e6
#   m3(c) = -(100 x 710000 + 100 x 2 x 1110000 + 400 x 3 x 2060000)   = -2765e6   (1e-45 s^3)
set expected {
    root {0 0 0}
    a {-6e-13 7.1e-25 -9.11e-37}
    b {-1e-12 1.11e-24 -1.355e-36}
    c {-1.5e-12 2.06e-24 -2.765e-36}
}

test moments-hand-1 "m1 to m3 of the hand tree" -body {
    set moments [::otter::moments::compute $hand]
    set wrong {}
    dict for {node list} $expected {
        foreach value [dict get $moments $node] reference $list q {1 2 3} {
            if {$reference == 0.0 ? $value != 0.0 : ![near $value $reference 1e-12]} {
                lappend wrong "m$q\($node) = $value, not $reference"
            }
        }
    }
    list [lsort [dict keys $moments]] $wrong
} -result {{a b c root} {}}

test moments-hand-2 "Elmore delays of the hand tree" -body {
    lmap node {root a b c} {format %.6g [::otter::moments::elmore $hand $node]}
} -result {0 6e-13 1e-12 1.5e-12}

# with R_kk in place of R_bk, b would give 100 x 1 + 300 x 2 + 400 x 3 = 1900
test moments-hand-3 "Elmore delay at b takes the common resistance, not the path resistance to each k" -body {
    set delay [::otter::moments::elmore $hand b]
    list [near $delay 1000e-15 1e-12] [near $delay 1900e-15 0.1]
} -result {1 0}

# y1 = 0.5 + 1 + 2 + 3 = 6.5 fF
# y2 = 1 x -600 + 2 x -1000 + 3 x -1500 = -7100 (1e-30 F s)
# y3 = 1 x 710000 + 2 x 1110000 + 3 x 2060000 = 9110000 (1e-45 F s^2)
test moments-hand-4 "admittance moments of the hand tree" -body {
    lassign [::otter::moments::admittance $hand [::otter::moments::compute $hand]] y1 y2 y3
    list [near $y1 6.5e-15 1e-12] [near $y2 -7100e-30 1e-12] [near $y3 9110000e-45 1e-12]
} -result {1 1 1}

test moments-order-1 "order 1 gives m1 alone, order 4 gives four moments" -body {
    list [dict get [::otter::moments::compute $hand 1] b] \
        [llength [dict get [::otter::moments::compute $hand 4] b]]
} -result {-1e-12 4}

# m4(b) = -(100 x 1 x -911e6 + 300 x 2 x -1355e6 + 100 x 3 x -2765e6) = 1733.6e9 (1e-60 s^4)
test moments-order-2 "m4 of the hand tree" -body {
    near [lindex [dict get [::otter::moments::compute $hand 4] b] 3] 1.7336e-48 1e-12
} -result 1

test moments-order-3 "an order that is not a positive integer fails" -body {
    list [catch {::otter::moments::compute $hand 0} a] $a [catch {::otter::moments::compute $hand 2.5} b] $b
} -result {1 {moment order "0" is not a positive integer} 1 {moment order "2.5" is not a positive integer}}

# larger tree
test moments-ladder-1 "Elmore delay equals -m1 to 1e-9 at every node of the ladder" -body {
    set moments [::otter::moments::compute $ladder]
    set wrong {}
    foreach node [dict get $ladder order] {
        set m1 [lindex [dict get $moments $node] 0]
        set delay [::otter::moments::elmore $ladder $node]
        if {$node eq "root" ? ($m1 != 0.0 || $delay != 0.0) : ![near $delay [expr {-$m1}] 1e-9]} {
            lappend wrong "$node: Elmore $delay, m1 $m1"
        }
    }
    list [llength [dict get $ladder order]] $wrong
} -result {61 {}}

test moments-ladder-2 "m1 < 0 < m2 and m3 < 0 at every node but the root, which has zeros" -body {
    set moments [::otter::moments::compute $ladder]
    set wrong {}
    dict for {node list} $moments {
        lassign $list m1 m2 m3
        if {$node eq "root" ? ($m1 != 0.0 || $m2 != 0.0 || $m3 != 0.0) : !($m1 < 0.0 && $m2 > 0.0 && $m3 < 0.0)} {
            lappend wrong "$node: $list"
        }
    }
    set wrong
} -result {}

test moments-ladder-3 "y1 > 0 > y2 and y3 > 0, y1 the total capacitance" -body {
    lassign [::otter::moments::admittance $ladder [::otter::moments::compute $ladder]] y1 y2 y3
    list [expr {$y1 > 0.0 && $y2 < 0.0 && $y3 > 0.0}] [near $y1 [::otter::tree::total_cap $ladder] 1e-12]
} -result {1 1}

# A side branch beyond the node loads it through its root only, so a sink
# on the branch changes the far node's delay by R_ik C_k with R_ik the
# common part.
test moments-ladder-4 "1 fF more at the branch end moves n50 by its common resistance only" -body {
    set before [::otter::moments::elmore $ladder n50]
    set c [dict get $ladder c s10]
    dict set ladder c s10 [expr {$c + 1e-15}]
    set after [::otter::moments::elmore $ladder n50]
    dict set ladder c s10 $c
    # path resistance to n20 is sum 50 + 10 i for i = 1 to 20
    near [expr {$after - $before}] [expr {(50 * 20 + 10 * 210) * 1e-15}] 1e-6
} -result 1

# bad input
test moments-bad-1 "Elmore delay of a node not in the tree fails" -body {
    ::otter::moments::elmore $hand d
} -returnCodes error -result {node d is not in the tree}

test moments-bad-2 "admittance with a node missing from the moments fails" -body {
    set moments [::otter::moments::compute $hand]
    dict unset moments c
    ::otter::moments::admittance $hand $moments
} -returnCodes error -result {no moments for node c}

test moments-bad-3 "admittance from first moments alone fails" -body {
    ::otter::moments::admittance $hand [::otter::moments::compute $hand 1]
} -returnCodes error -result {node root has 1 moments, the admittance needs m1 and m2}

cleanupTests
