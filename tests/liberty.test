package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set cases [file join [file dirname [file normalize [info script]]] cases liberty]

test header-good "every key of a small header, in SI units where it has one" -body {
    set header [::otter::liberty::header_file [file join $cases good_header.lib]]
    list [dict get $header time_scale] [dict get $header cap_unit] [dict get $header nom_voltage] \
        [dict get $header slew_lower_threshold_pct_fall] [dict get $header slew_upper_threshold_pct_rise] \
        [dict get $header slew_derate_from_library]
} -result {1e-12 1e-15 1.8 30.0 80.0 1.0}

test header-missing-key "a missing key is an error naming the file" -body {
    ::otter::liberty::header_file [file join $cases missing_nom_voltage.lib]
} -returnCodes error -match glob -result {*missing_nom_voltage.lib: header has no nom_voltage}

test header-missing-cap-unit "a missing capacitive_load_unit is an error naming the file" -body {
    ::otter::liberty::header_file [file join $cases missing_cap_unit.lib]
} -returnCodes error -match glob -result {*missing_cap_unit.lib: header has no capacitive_load_unit}

test header-garbled-number "a garbled number is an error naming the file" -body {
    ::otter::liberty::header_file [file join $cases garbled_derate.lib]
} -returnCodes error -match glob -result {*garbled_derate.lib: slew_derate_from_library "1.0x" is not a number}

test header-garbled-unit "an unknown time unit is an error naming the file" -body {
    ::otter::liberty::header_file [file join $cases garbled_time_unit.lib]
} -returnCodes error -match glob -result {*garbled_time_unit.lib: time_unit "1parsec" is not a number with a known unit}

test header-truncated "a file without a cell group is an error naming the file" -body {
    ::otter::liberty::header_file [file join $cases truncated.lib]
} -returnCodes error -match glob -result {*truncated.lib: no cell group*}

test header-unshipped-corner "a corner the kit does not ship is an error naming the file" -body {
    ::otter::liberty::header nokit_025C_1v80
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nokit_025C_1v80.lib: no such Liberty file}

foreach corner [::otter::kit::corner_names] {
    test header-kit-$corner "the kit's header of $corner gives its operating point" -body {
        set header [::otter::liberty::header $corner]
        set conditions [::otter::kit::corner $corner]
        list [expr {[dict get $header nom_voltage] == [dict get $conditions vdd]}] \
            [expr {[dict get $header nom_temperature] == [dict get $conditions temp]}] \
            [dict get $header time_scale] [dict get $header cap_unit]
    } -result {1 1 1e-9 1e-12}
}

foreach {corner cell} {tt_025C_1v80 clkinv_1 tt_025C_1v80 nand2_4 ss_100C_1v60 clkinv_1 ss_100C_1v60 nand2_4} {
    test header-written-$corner-$cell "every header value of $cell's $corner Liberty equals the kit's" -body {
        set kit [::otter::liberty::header $corner]
        set own [::otter::liberty::header_file [dict get [::otter::kit::cell_files $corner $cell] lib]]
        set differ {}
        foreach key [concat $::otter::liberty::header_keys {time_scale cap_unit}] {
            if {$key eq "capacitive_load_unit" || $key eq "time_unit"} {
                continue
            }
            if {[dict get $kit $key] != [dict get $own $key]} {
                lappend differ $key
            }
        }
        foreach key {process voltage temperature} {
            if {[dict get $kit operating_conditions $key] != [dict get $own operating_conditions $key]} {
                lappend differ $key
            }
        }
        set differ
    } -result {}

    test library-own-$corner-$cell "$cell's $corner Liberty is a library of its own that holds that cell alone" -body {
        set file [dict get [::otter::kit::cell_files $corner $cell] lib]
        set library [::otter::liberty::parse_file $file]
        list [dict get $library args] [lmap group [::otter::liberty::subgroups $library cell] {lindex [dict get $group args] 0}]
    } -result [list otter_hd__${cell}__$corner sky130_fd_sc_hd__$cell]
}

test header-common "the files of one stage share a header but for their names" -body {
    set files [lmap cell {clkinv_1 nand2_4} {dict get [::otter::kit::cell_files tt_025C_1v80 $cell] lib}]
    list [dict get [::otter::liberty::common_header $files] nom_voltage] \
        [dict get [::otter::liberty::common_header [lreverse $files]] nom_voltage]
} -result {1.8 1.8}

test header-common-differs "files of two corners do not share a header, in either order" -body {
    set files [lmap corner {tt_025C_1v80 ss_100C_1v60} {dict get [::otter::kit::cell_files $corner clkinv_1] lib}]
    list [catch {::otter::liberty::common_header $files} a] [string match {*/ss_100C_1v60/*: its header differs from that of */tt_025C_1v80/*} $a] \
        [catch {::otter::liberty::common_header [lreverse $files]} b] [string match {*/tt_025C_1v80/*: its header differs from that of */ss_100C_1v60/*} $b]
} -result {1 1 1 1}

test header-common-none "no file gives no header" -body {
    ::otter::liberty::common_header {}
} -returnCodes error -result {no Liberty file given}

test function-nand "a Liberty function evaluates as the kit writes it" -body {
    set code [::otter::char::function_expr {(!A) | (!B)}]
    lmap state {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {::otter::char::evaluate $code $state}
} -result {1 1 1 0}

test function-postfix "postfix not, implicit and, xor" -body {
    set code [::otter::char::function_expr {(A B)' ^ C}]
    lmap state {{A 1 B 1 C 0} {A 1 B 1 C 1} {A 0 B 1 C 0}} {::otter::char::evaluate $code $state}
} -result {0 1 1}

test function-garbled "a character that is no operator fails" -body {
    ::otter::char::function_expr {A % B}
} -returnCodes error -match glob -result {*not Liberty operators}

test arcs-nand2 "nand2 has two negative unate arcs, each with one side state" -body {
    set arcs [::otter::char::arcs {inputs {A B} outputs {Y {(!A) | (!B)}}}]
    lmap arc $arcs {list [dict get $arc related] [dict get $arc sense] [dict get $arc states]}
} -result {{A negative_unate {{B 1}}} {B negative_unate {{A 1}}}}

test arcs-a21oi "a21oi's A1 arc has one side state, A2 high and B1 low" -body {
    set arcs [::otter::char::arcs {inputs {A1 A2 B1} outputs {Y {(!A1&!B1) | (!A2&!B1)}}}]
    set arc [lindex $arcs 0]
    list [dict get $arc related] [dict get $arc sense] [llength [dict get $arc states]] [dict get $arc states]
} -result {A1 negative_unate 1 {{A2 1 B1 0}}}

# A1 switches the output when A2 is high and neither B1&B2 nor C1&C2 holds:
# three states of each pair, so nine
test arcs-a222oi "a222oi's A1 arc lists all nine sensitising side states" -body {
    set arcs [::otter::char::arcs {inputs {A1 A2 B1 B2 C1 C2} outputs {Y {!((A1&A2) | (B1&B2) | (C1&C2))}}}]
    set arc [lindex $arcs 0]
    list [dict get $arc related] [dict get $arc sense] [llength [dict get $arc states]] [dict get $arc states]
} -result {A1 negative_unate 9 {{A2 1 B1 0 B2 0 C1 0 C2 0} {A2 1 B1 1 B2 0 C1 0 C2 0} {A2 1 B1 0 B2 1 C1 0 C2 0}\
    {A2 1 B1 0 B2 0 C1 1 C2 0} {A2 1 B1 1 B2 0 C1 1 C2 0} {A2 1 B1 0 B2 1 C1 1 C2 0}\
    {A2 1 B1 0 B2 0 C1 0 C2 1} {A2 1 B1 1 B2 0 C1 0 C2 1} {A2 1 B1 0 B2 1 C1 0 C2 1}}}

test arcs-xnor "an xnor arc is non-unate, which is not built yet" -body {
    ::otter::char::arcs {inputs {A B} outputs {Y {!(A^B)}}}
} -returnCodes error -match glob -result {*non-unate*}

# The README's table ranges, row by row, against the PDK's own index range of
# each cell and corner and, at the written corner, against every table and
# receiver record of the committed library.
proc readme_ranges {} {
    set channel [open [::otter::path README.md] r]
    set text [read $channel]
    close $channel
    set start [string first "\n## Table ranges\n" $text]
    if {$start < 0} {
        error "README.md has no section Table ranges"
    }
    set rows {}
    foreach line [split [string range $text $start [string first "\n## " $text [expr {$start + 1}]]] \n] {
        if {[regexp {^\| (\S+) \| (\S+) \| (\S+) to (\S+) \| (\S+) to (\S+) \|$} $line -> corner cell s0 s1 l0 l1]} {
            lappend rows [list $corner $cell [expr {$s0 * 1e-12}] [expr {$s1 * 1e-12}] [expr {$l0 * 1e-15}] [expr {$l1 * 1e-15}]]
        }
    }
    return $rows
}

proc near_all {values expected} {
    foreach value $values {
        if {abs($value / $expected - 1) > 1e-6} {
            return 0
        }
    }
    return 1
}

test readme-ranges "the README states each table's range as the PDK's index range and the committed tables hold it" -body {
    set faults {}
    set rows [readme_ranges]
    foreach row $rows {
        lassign $row corner cell s0 s1 l0 l1
        set files [::otter::kit::cell_files $corner $cell]
        set tables [::otter::liberty::read_tables [dict get $files lib]]
        set receivers [::otter::liberty::read_receivers [dict get $files wave]]
        set kit [::otter::liberty::kit_cell $corner $cell]
        foreach {name value expected} [list "first slew" $s0 [lindex [dict get $kit slews] 0] \
                "last slew" $s1 [lindex [dict get $kit slews] end] \
                "first load" $l0 [lindex [dict get $kit loads] 0] "last load" $l1 [lindex [dict get $kit loads] end]] {
            if {![near_all $value $expected]} {
                lappend faults "$corner $cell $name $value against the PDK's $expected"
            }
        }
        foreach arc $tables {
            if {[dict get $arc cell] ne [::otter::kit::full_name $cell]} {
                continue
            }
            foreach type {cell_rise cell_fall rise_transition fall_transition} {
                set table [dict get $arc $type]
                if {![near_all [lindex [dict get $table index_1] 0] $s0] || ![near_all [lindex [dict get $table index_1] end] $s1]
                        || ![near_all [lindex [dict get $table index_2] 0] $l0] || ![near_all [lindex [dict get $table index_2] end] $l1]} {
                    lappend faults "[dict get $table name] spans another range"
                }
            }
        }
        dict for {pin record} [dict get $receivers [::otter::kit::full_name $cell]] {
            if {![near_all [lindex [dict get $record slews] 0] $s0] || ![near_all [lindex [dict get $record slews] end] $s1]} {
                lappend faults "receiver $cell $pin spans another range of slews"
            }
        }
    }
    list [lsort [lmap row $rows {lrange $row 0 1}]] $faults
} -result {{{ss_100C_1v60 clkinv_1} {ss_100C_1v60 nand2_4} {tt_025C_1v80 clkinv_1} {tt_025C_1v80 nand2_4}} {}}

cleanupTests
