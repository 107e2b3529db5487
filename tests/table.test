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

test table-outside-above "beyond both last entries extrapolates from the last interval, counted" -body {
    ::otter::table::reset_count
    set value [format %.9f [::otter::table::lookup $grid 5 60]]
    list $value [::otter::table::extrapolated]
} -result {46.000000000 1}

test table-outside-below "below the first slew extrapolates from the first interval" -body {
    ::otter::table::reset_count
    list [::otter::table::lookup $grid 0.5 10] [::otter::table::extrapolated]
} -result {0.5 1}

test table-inside-uncounted "a point inside is not counted" -body {
    ::otter::table::reset_count
    ::otter::table::lookup $grid 4 50
    ::otter::table::extrapolated
} -result 0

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
