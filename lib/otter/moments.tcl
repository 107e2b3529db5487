namespace eval ::otter::moments {}

# moments by path tracing
proc ::otter::moments::compute {tree {order 3}} {
    if {![string is integer -strict $order] || $order < 1} {
        error "moment order \"$order\" is not a positive integer"
    }
    set nodes [dict get $tree order]
    set root [dict get $tree root]
    set upward [lreverse $nodes]
    set previous [dict create]
    set moments [dict create]
    foreach node $nodes {
        dict set previous $node 1.0
        dict set moments $node {}
    }

    for {set q 1} {$q <= $order} {incr q} {
        # charge below each resistor
        set below [dict create]
        foreach node $nodes {
            dict set below $node 0.0
        }
        foreach node $upward {
            set sum [expr {[dict get $below $node]
                           + [dict get $tree c $node] * [dict get $previous $node]}]
            dict set below $node $sum
            if {$node ne $root} {
                set up [dict get $tree parent $node]
                dict set below $up [expr {[dict get $below $up] + $sum}]
            }
        }

        # drop along each path
        set current [dict create $root 0.0]
        foreach node [lrange $nodes 1 end] {
            dict set current $node [expr {[dict get $current [dict get $tree parent $node]]
                                          - [dict get $tree r $node] * [dict get $below $node]}]
        }
        dict for {node value} $current {
            dict lappend moments $node $value
        }
        set previous $current
    }
    return $moments
}

# Sum R_ik C_k directly instead of taking -m1, so that the Elmore delay
# checks the moments.
proc ::otter::moments::elmore {tree node} {
    if {![dict exists $tree parent $node]} {
        error "node $node is not in the tree"
    }

    # resistance along the path
    set path {}
    for {set k $node} {$k ne ""} {set k [dict get $tree parent $k]} {
        lappend path $k
    }
    set above [dict create]
    set sum 0.0
    foreach k [lreverse $path] {
        set sum [expr {$sum + [dict get $tree r $k]}]
        dict set above $k $sum
    }

    # resistance to the common ancestor
    set delay 0.0
    foreach k [dict get $tree order] {
        set lca $k
        while {![dict exists $above $lca]} {
            set lca [dict get $tree parent $lca]
        }
        set common [dict get $above $lca]
        set delay [expr {$delay + $common * [dict get $tree c $k]}]
    }
    return $delay
}

proc ::otter::moments::admittance {tree moments} {
    set y1 0.0
    set y2 0.0
    set y3 0.0
    foreach node [dict get $tree order] {
        if {![dict exists $moments $node]} {
            error "no moments for node $node"
        }
        set list [dict get $moments $node]
        if {[llength $list] < 2} {
            error "node $node has [llength $list] moments, the admittance needs m1 and m2"
        }
        lassign $list m1 m2
        set c [dict get $tree c $node]
        set y1 [expr {$y1 + $c}]
        set y2 [expr {$y2 + $c * $m1}]
        set y3 [expr {$y3 + $c * $m2}]
    }
    return [list $y1 $y2 $y3]
}
