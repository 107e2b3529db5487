package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set cases [file join [file dirname [file normalize [info script]]] cases wave]

proc same_table {a b} {
    foreach row_a [dict get $a values] row_b [dict get $b values] {
        foreach x $row_a y $row_b {
            if {abs($x - $y) > 1e-18} {
                return "$x against $y"
            }
        }
    }
    return same
}

proc difference {a b} {
    set rows {}
    foreach row_a [dict get $a values] row_b [dict get $b values] {
        lappend rows [lmap x $row_a y $row_b {expr {$x - $y}}]
    }
    return [dict replace $a values $rows]
}

foreach {corner cell} {tt_025C_1v80 clkinv_1 tt_025C_1v80 nand2_4 ss_100C_1v60 clkinv_1 ss_100C_1v60 nand2_4} {
    set files [::otter::kit::cell_files $corner $cell]
    set lib [dict get $files lib]
    set wave [dict get $files wave]

    test wave-$corner-$cell-arcs "every arc of the $corner Liberty of $cell has a rise and a fall wave, and no wave is spare" -body {
        set liberty [lmap arc [::otter::liberty::read_tables $lib] {
            list [dict get $arc cell] [dict get $arc related_pin] [dict get $arc pin] [dict get $arc when]}]
        set waves [lsort -unique [lmap arc [::otter::liberty::read_wave $wave] {
            list [dict get $arc cell] [dict get $arc related_pin] [dict get $arc pin] [dict get $arc when]}]]
        set count [llength [::otter::liberty::read_wave $wave]]
        list [expr {[lsort $liberty] eq $waves}] [expr {$count == 2 * [llength $liberty]}] [expr {$count > 0}]
    } -result {1 1 1}

    test wave-$corner-$cell-tables "$cell: 50% crossings equal the delay tables and 20 to 80% the slew tables at $corner" -body {
        set header [::otter::liberty::header_file $lib]
        set waves [::otter::liberty::read_wave $wave]
        set found {}
        foreach arc [::otter::liberty::read_tables $lib] {
            foreach edge {rise fall} {
                set match [lsearch -inline -not -exact [lmap w $waves {
                    expr {[dict get $w cell] eq [dict get $arc cell] && [dict get $w related_pin] eq [dict get $arc related_pin]
                          && [dict get $w when] eq [dict get $arc when] && [dict get $w edge] eq $edge ? $w : ""}}] ""]
                lassign [::otter::char::edge_levels $header $edge] delay lower upper
                set crossings [dict get $match crossings]
                lappend found [same_table [dict get $crossings $delay] [dict get $arc cell_$edge]]
                lappend found [same_table [difference [dict get $crossings $upper] [dict get $crossings $lower]] \
                    [dict get $arc ${edge}_transition]]
            }
        }
        lsort -unique $found
    } -result same
}

test wave-no-unit "a wave file without its time unit fails" -body {
    ::otter::liberty::read_wave [file join $cases no_unit.wave]
} -returnCodes error -match glob -result {*no_unit.wave: an arc comes before the unit lines}

test wave-garbled "a crossing that is not a number fails" -body {
    ::otter::liberty::read_wave [file join $cases garbled_value.wave]
} -returnCodes error -match glob -result {*not a number*}

test wave-missing-edge "an arc without its edge fails" -body {
    ::otter::liberty::read_wave [file join $cases missing_edge.wave]
} -returnCodes error -match glob -result {*missing_edge.wave: an arc has no edge}

test wave-truncated "a truncated file fails" -body {
    ::otter::liberty::read_wave [file join $cases truncated.wave]
} -returnCodes error -match glob -result {*truncated.wave: not a list*}

test wave-missing-file "a missing file fails" -body {
    ::otter::liberty::read_wave [file join $cases nokit.wave]
} -returnCodes error -match glob -result {*nokit.wave: no such*}

cleanupTests
