namespace eval ::otter::table {
    # axes of every table of the kit, as printed
    variable axes {
        index_1 {name {input slew} unit ps scale 1e12}
        index_2 {name load unit fF scale 1e15}
    }
}

# one row per index_1 entry
proc ::otter::table::make {index1 index2 values {name table}} {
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
    return [dict create name $name index_1 $index1 index_2 $index2 values $values]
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

proc ::otter::table::place {axis x} {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$x >= $first && $x <= $last} {
        return inside
    }
    set low [expr {$first - ([lindex $axis 1] - $first)}]
    set high [expr {$last + ($last - [lindex $axis end-1])}]
    return [expr {$x >= $low && $x <= $high ? "outside" : "beyond"}]
}

proc ::otter::table::fact {table index axis x} {
    variable axes
    set unit [dict get $axes $index unit]
    set scale [dict get $axes $index scale]
    set value [format %.4g [expr {$x * $scale}]]
    set range "[format %.4g [expr {[lindex $axis 0] * $scale}]] to [format %.4g [expr {[lindex $axis end] * $scale}]] $unit"
    return "$table, $index ([dict get $axes $index name]) $value $unit outside $range"
}

# A point past an end of an axis by more than the end interval's width is
# an error, because no bench proves a prediction there.
proc ::otter::table::axis_facts {name index axis x} {
    switch -- [place $axis $x] {
        outside { return [list [fact $name $index $axis $x]] }
        beyond { error "[fact $name $index $axis $x] by more than the width of its end interval" }
    }
    return {}
}

proc ::otter::table::outside {table x1 x2 {indices {index_1 index_2}}} {
    set facts {}
    foreach index {index_1 index_2} x [list $x1 $x2] {
        set axis [dict get $table $index]
        if {$index in $indices && [place $axis $x] ne "inside"} {
            lappend facts {*}[axis_facts [dict get $table name] $index $axis $x]
        }
    }
    return $facts
}

proc ::otter::table::lookup {table x1 x2} {
    set axis1 [dict get $table index_1]
    set axis2 [dict get $table index_2]
    set values [dict get $table values]
    outside $table $x1 $x2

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

# one axis of input slews
proc ::otter::table::linear {name axis values x} {
    set facts [axis_facts $name index_1 $axis $x]
    set i [interval $axis $x]
    set x0 [lindex $axis $i]
    set x1 [lindex $axis $i+1]
    set y0 [lindex $values $i]
    set y1 [lindex $values $i+1]
    return [list [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}] $facts]
}
