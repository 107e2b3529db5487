package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set cases [file join [file dirname [file normalize [info script]]] cases spef]

proc case {name} {
    return [file join $::cases $name.spef]
}

proc only_net {name} {
    set nets [dict get [::otter::spef::read [case $name]] nets]
    if {[llength $nets] != 1} {
        error "[case $name] holds [llength $nets] nets"
    }
    return [lindex $nets 0]
}

# each value as %.6g, so that a wrong unit scale shows as a factor
proc values {entries args} {
    lmap entry $entries {
        lmap key $args {
            set value [dict get $entry $key]
            expr {[string is double -strict $value] ? [format %.6g $value] : $value}
        }
    }
}

# good files
test spef-good-header "header, divider, delimiter and unit scales of a file in ps, fF, kohm" -body {
    set spef [::otter::spef::read [case good]]
    list [dict get $spef design] [dict get $spef divider] [dict get $spef delimiter] \
        [dict map {key value} [dict get $spef units] {format %.6g $value}] [llength [dict get $spef nets]]
} -result {m1_line_100 / : {time 1e-12 cap 1e-15 res 1000 ind 1} 1}

test spef-good-net "net name and total from the name map, total in F" -body {
    set net [only_net good]
    list [dict get $net name] [dict get $net line] [format %.6g [dict get $net total_cap]]
} -result {m1_line_100 22 4.475e-16}

test spef-good-conns "pins through the name map, with direction, kind, cell and line" -body {
    values [dict get [only_net good] conns] pin direction kind cell line
} -result {{x0:Y O I sky130_fd_sc_hd__clkinv_1 25} {x1:A I I {} 26}}

test spef-good-caps "fF to F, internal node through the name map" -body {
    values [dict get [only_net good] caps] node value line
} -result {{x0:Y 1.23e-17 29} {m1_line_100:1 4.201e-16 30} {x1:A 1.51e-17 31}}

test spef-good-resistors "0.00446 kohm is 4.46 ohm; a trailing comment is dropped" -body {
    values [dict get [only_net good] resistors] id a b value line
} -result {{1 x0:Y m1_line_100:1 4.46 34} {2 m1_line_100:1 x1:A 4.46 35}}

test spef-plain-units "multipliers 10 and 100: 10 ns, 10 fF, 100 ohm, 1 uH" -body {
    dict map {key value} [dict get [::otter::spef::read [case plain]] units] {format %.6g $value}
} -result {time 1e-08 cap 1e-14 res 100 ind 1e-06}

test spef-plain-net "a file without a name map keeps its names; a zero capacitance is read" -body {
    set net [only_net plain]
    list [dict get $net name] [format %.6g [dict get $net total_cap]] \
        [values [dict get $net caps] node value] [values [dict get $net resistors] a b value]
} -result {plain_net 2e-14 {{x0:Y 0} {plain_net:1 5e-15} {plain_net:2 1.25e-14} {x1:A 2.5e-15}} {{x0:Y plain_net:1 250} {plain_net:2 plain_net:1 250} {plain_net:2 x1:A 50}}}

test spef-units "100 us, 1 pF, 10 kohm, 10 mH" -body {
    set spef [::otter::spef::read [case units]]
    set net [lindex [dict get $spef nets] 0]
    list [dict map {key value} [dict get $spef units] {format %.6g $value}] \
        [values [dict get $net caps] value] [values [dict get $net resistors] value]
} -result {{time 0.0001 cap 1e-12 res 10000 ind 0.01} 3e-15 200}

# files that must fail, each with its line
foreach {name line message} {
    no_l_unit          15 {expected \*L_UNIT after \*R_UNIT, found \*D_NET}
    unit_order         11 {expected \*T_UNIT after \*BUS_DELIMITER, found \*C_UNIT}
    header_order        2 {expected \*DESIGN after \*SPEF, found \*DATE}
    garbled_header      2 {\*DESIGN takes one quoted string}
    unit_mohm          13 {unknown unit "1 MOHM" in \*R_UNIT*}
    unit_multiplier    12 {unknown unit "3 FF" in \*C_UNIT*}
    coupling           24 {coupling capacitor between n:1 and other:1 is not supported}
    induc              30 {net n has inductors (\*INDUC)*}
    unknown_keyword    26 {unknown keyword \*FOO in net n}
    section_order      26 {\*CAP after \*RES in net n: the sections come once each, in the order \*CONN, \*CAP, \*RES}
    garbled_map        18 {a name-map entry has 2 fields (\*index name), found 3}
    garbled_id         28 {resistor id "r1" is not a whole number}
    garbled_divider     8 {\*DIVIDER takes one of . / : |}
    outside            18 {"1" stands ahead of the first section of net n}
    duplicate_res_id   29 {resistor 1 is listed twice (first at line 28)}
    duplicate_res_pair 30 {a second resistor between n:1 and x0:Y (the first at line 28)}
    duplicate_cap      25 {capacitor 2 is listed twice (first at line 24)}
    duplicate_pin      21 {pin x1:A is listed twice in \*CONN of net n}
    duplicate_map      18 {name-map index \*1 is defined twice}
    zero_res           29 {resistance 0 between n:1 and x1:A is not positive}
    negative_res       29 {resistance -0.00446 between n:1 and x1:A is not positive}
    negative_cap       24 {capacitance -0.0001 on n:1 is negative}
    negative_total     16 {total capacitance -0.4475 of net n is negative}
    undefined_map      27 {name-map reference \*7 is not defined}
    empty               1 {the file ends inside the header, before \*SPEF}
    truncated_header    9 {the file ends inside the header, before \*BUS_DELIMITER}
    no_end             29 {the file ends inside net n (\*D_NET at line 16) with no \*END}
    next_net           31 {\*D_NET before the \*END of net n (\*D_NET at line 16)}
    no_net             17 {the file has no \*D_NET}
    garbled_value      24 {capacitance "0.42o1" is not a number}
    garbled_fields     29 {a \*RES entry has 4 fields (id node node value), found 3}
    garbled_cap_fields 24 {a \*CAP entry has 3 fields (id node value), found 2}
    garbled_direction  20 {direction "X" of pin x1:A is none of I, O, B}
    unknown_node       25 {node x2:A is neither a \*CONN pin nor an internal node n:<n> of net n}
    conn_no_delimiter  20 {instance pin x1A is not of the form instance:pin}
    conn_load          20 {connection attribute \*L of pin x1:A is not read*}
} {
    test spef-fail-$name "$name.spef fails at line $line" -body {
        ::otter::spef::read [case $name]
    } -returnCodes error -match glob -result "*/$name.spef:$line: $message"
}

test spef-missing-file "a missing file fails and names it" -body {
    ::otter::spef::read [case nofile]
} -returnCodes error -match glob -result {*/nofile.spef: no such SPEF file}

cleanupTests
