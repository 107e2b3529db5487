namespace eval ::otter::pi {}

# pi model from y1 to y3
proc ::otter::pi::fit {y1 y2 y3 {net net}} {
    foreach name {y1 y2 y3} {
        if {![::otter::response::finite [set $name]]} {
            error "$net: admittance moment $name \"[set $name]\" is not a finite number"
        }
    }
    if {$y2 == 0.0} {
        error "$net: admittance moment y2 is zero, so the net holds no resistance for a pi model"
    }
    if {$y3 == 0.0} {
        error "$net: admittance moment y3 is zero"
    }
    set c2 [expr {double($y2) * $y2 / $y3}]
    set c1 [expr {$y1 - $c2}]
    set r [expr {-double($y3) * $y3 / (double($y2) * $y2 * $y2)}]
    foreach {name value} [list C1 $c1 R $r C2 $c2] {
        if {$value < 0.0} {
            error "$net: the pi model has a negative $name ([format %.6g $value]) from\
                y1 [format %.6g $y1], y2 [format %.6g $y2], y3 [format %.6g $y3]"
        }
    }
    return [dict create c1 $c1 r $r c2 $c2]
}

proc ::otter::pi::admittance {pi} {
    dict with pi {}
    return [list [expr {$c1 + $c2}] [expr {-$r * $c2 * $c2}] [expr {$r * $r * $c2 * $c2 * $c2}]]
}

proc ::otter::pi::of_tree {tree {moments {}}} {
    if {$moments eq {}} {
        set moments [::otter::moments::compute $tree]
    }
    set name [expr {[dict exists $tree net] ? [dict get $tree net] : "net"}]
    return [fit {*}[::otter::moments::admittance $tree $moments] $name]
}
