package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

# unequal corners in every cell, results worked by hand
set grid [::otter::table::make {1 2 4} {10 20 50} {{1 3 9} {2 5 14} {6 11 30}}]

test table-grid "a grid point gives its own value" -body {
    ::otter::table::lookup $grid 2 20
} -result 5.0

test table-first-cell "off the grid in both axes, first interval" -body {
    ::otter::table::lookup $grid 1.5 15
} -result 2.75

test table-last-interval "off the grid in both axes, last interval, unequal weights" -body {
    format %.9f [::otter::table::lookup $grid 3.5 26]
} -result 12.800000000

test table-last-centre "centre of the last cell" -body {
    ::otter::table::lookup $grid 3 35
} -result 15.0

test table-outside-above "beyond both last entries extrapolates from the last interval" -body {
    format %.9f [::otter::table::lookup $grid 5 60]
} -result 46.000000000

test table-outside-below "below the first slew extrapolates from the first interval" -body {
    ::otter::table::lookup $grid 0.5 10
} -result 0.5

# Limits of a lookup: the end interval's width past either end of each axis,
# 0 to 60 ps in slew and 0 to 8 fF in load on this table.
set si [::otter::table::make {10e-12 20e-12 40e-12} {1e-15 2e-15 5e-15} \
    {{1e-12 3e-12 9e-12} {2e-12 5e-12 14e-12} {6e-12 11e-12 30e-12}} "cell_rise of t A to Y"]

test table-facts-inside "a point inside has no facts" -body {
    ::otter::table::outside $si 40e-12 1e-15
} -result {}

test table-facts-slew "just inside each slew limit: one fact each, naming table, axis, value and range" -body {
    list [::otter::table::outside $si 59.9e-12 2e-15] [::otter::table::outside $si 0.1e-12 2e-15]
} -result {{{cell_rise of t A to Y, index_1 (input slew) 59.9 ps outside 10 to 40 ps}} {{cell_rise of t A to Y, index_1 (input slew) 0.1 ps outside 10 to 40 ps}}}

test table-facts-load "just inside each load limit, and both axes at once" -body {
    list [::otter::table::outside $si 20e-12 7.99e-15] [::otter::table::outside $si 20e-12 0.01e-15] \
        [::otter::table::outside $si 50e-12 6e-15]
} -result {{{cell_rise of t A to Y, index_2 (load) 7.99 fF outside 1 to 5 fF}} {{cell_rise of t A to Y, index_2 (load) 0.01 fF outside 1 to 5 fF}} {{cell_rise of t A to Y, index_1 (input slew) 50 ps outside 10 to 40 ps} {cell_rise of t A to Y, index_2 (load) 6 fF outside 1 to 5 fF}}}

test table-beyond "just past each limit on both axes, a lookup fails with the same facts" -body {
    lmap point {{60.1e-12 2e-15} {-0.1e-12 2e-15} {20e-12 8.01e-15} {20e-12 -0.01e-15}} {
        catch {::otter::table::lookup $si {*}$point} message
        set message
    }
} -result {{cell_rise of t A to Y, index_1 (input slew) 60.1 ps outside 10 to 40 ps by more than the width of its end interval} {cell_rise of t A to Y, index_1 (input slew) -0.1 ps outside 10 to 40 ps by more than the width of its end interval} {cell_rise of t A to Y, index_2 (load) 8.01 fF outside 1 to 5 fF by more than the width of its end interval} {cell_rise of t A to Y, index_2 (load) -0.01 fF outside 1 to 5 fF by more than the width of its end interval}}

test table-extrapolated-value "a lookup outside the load axis extrapolates the last interval" -body {
    format %.6g [::otter::table::lookup $si 30e-12 6e-15]
} -result 2.66667e-11

test table-linear "one axis: off the grid, in the last interval, outside with its fact, beyond fails" -body {
    set axis {10e-12 20e-12 40e-12}
    set values {1e-15 3e-15 4e-15}
    list [lmap x {15e-12 35e-12} {format %.6g [lindex [::otter::table::linear r $axis $values $x] 0]}] \
        [lmap x {50e-12 7.5e-12} {
            lassign [::otter::table::linear r $axis $values $x] value facts
            list [format %.6g $value] $facts
        }] \
        [list [catch {::otter::table::linear r $axis $values 61e-12} message] $message]
} -result {{2e-15 3.75e-15} {{4.5e-15 {{r, index_1 (input slew) 50 ps outside 10 to 40 ps}}} {5e-16 {{r, index_1 (input slew) 7.5 ps outside 10 to 40 ps}}}} {1 {r, index_1 (input slew) 61 ps outside 10 to 40 ps by more than the width of its end interval}}}

test table-bad-axis "an axis that does not increase fails" -body {
    ::otter::table::make {1 1} {10 20} {{1 2} {3 4}}
} -returnCodes error -result {index_1 is not increasing at 1}

test table-short-row "a row of the wrong length fails" -body {
    ::otter::table::make {1 2} {10 20} {{1 2} {3}}
} -returnCodes error -match glob -result {table row has 1 values*}

test table-garbled "a value that is not a number fails" -body {
    ::otter::table::make {1 2} {10 20} {{1 2} {3 x4}}
} -returnCodes error -result {table value "x4" is not a number}

cleanupTests
