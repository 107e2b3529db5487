namespace eval ::otter::table {
    variable extrapolated 0
}

# table from increasing axes, one row per index_1 entry
proc ::otter::table::make {index1 index2 values} {
    check_axis index_1 $index1
    check_axis index_2 $index2
    if {[llength $values] != [llength $index1]} {
        error "table has [llength $values] rows for [llength $index1] index_1 entries"
    }
    foreach row $values {
        if {[llength $row] != [llength $index2]} {
            error "table row has [llength $row] values for [llength $index2] index_2 entries"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "table value \"$value\" is not a number"
            }
        }
    }
    return [dict create index_1 $index1 index_2 $index2 values $values]
}

proc ::otter::table::check_axis {name axis} {
    if {[llength $axis] < 2} {
        error "$name needs at least two entries, has [llength $axis]"
    }
    set last {}
    foreach x $axis {
        if {![string is double -strict $x]} {
            error "$name entry \"$x\" is not a number"
        }
        if {$last ne {} && $x <= $last} {
            error "$name is not increasing at $x"
        }
        set last $x
    }
}

# A point outside the axis takes its first or last interval, so that it
# extrapolates linearly.
proc ::otter::table::interval {axis x} {
    set n [llength $axis]
    set i 0
    while {$i < $n - 2 && $x > [lindex $axis [expr {$i + 1}]]} {
        incr i
    }
    return $i
}

proc ::otter::table::outside {axis x} {
    return [expr {$x < [lindex $axis 0] || $x > [lindex $axis end]}]
}

proc ::otter::table::lookup {table x1 x2} {
    variable extrapolated
    set axis1 [dict get $table index_1]
    set axis2 [dict get $table index_2]
    set values [dict get $table values]

    if {[outside $axis1 $x1] || [outside $axis2 $x2]} {
        incr extrapolated
    }
    set i [interval $axis1 $x1]
    set j [interval $axis2 $x2]
    set a0 [lindex $axis1 $i]
    set a1 [lindex $axis1 $i+1]
    set b0 [lindex $axis2 $j]
    set b1 [lindex $axis2 $j+1]
    set u [expr {($x1 - $a0) / double($a1 - $a0)}]
    set v [expr {($x2 - $b0) / double($b1 - $b0)}]

    set f00 [lindex $values $i $j]
    set f01 [lindex $values $i $j+1]
    set f10 [lindex $values $i+1 $j]
    set f11 [lindex $values $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01
                  + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

proc ::otter::table::extrapolated {} {
    variable extrapolated
    return $extrapolated
}

proc ::otter::table::reset_count {} {
    variable extrapolated
    set extrapolated 0
}
