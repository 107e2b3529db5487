namespace eval ::otter::spef {
    variable header_keys {SPEF DESIGN DATE VENDOR PROGRAM VERSION DESIGN_FLOW DIVIDER DELIMITER BUS_DELIMITER}

    # unit scales to SI
    variable unit_lines {
        T_UNIT {time {PS 1e-12 NS 1e-9 US 1e-6}}
        C_UNIT {cap {FF 1e-15 PF 1e-12}}
        R_UNIT {res {OHM 1.0 KOHM 1e3}}
        L_UNIT {ind {HENRY 1.0 MH 1e-3 UH 1e-6}}
    }
    variable sections {*CONN *CAP *RES}
}

proc ::otter::spef::fail {file line message} {
    return -code error "$file:$line: $message"
}

proc ::otter::spef::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc ::otter::spef::number {file line text what} {
    if {![is_number $text]} {
        fail $file $line "$what \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# half a unit in the last digit
proc ::otter::spef::half_unit {text} {
    regexp {^[-+]?([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $text -> whole fraction exponent
    if {$exponent eq ""} {
        set exponent 0
    }
    return [expr {0.5 * pow(10.0, $exponent - [string length $fraction])}]
}

proc ::otter::spef::resolve {file line map name} {
    if {![regexp {^\*([0-9]+)(.*)$} $name -> index rest]} {
        return $name
    }
    if {![dict exists $map $index]} {
        fail $file $line "name-map reference *$index is not defined"
    }
    return [dict get $map $index]$rest
}

# non-blank lines as {line tokens}
proc ::otter::spef::entries {text} {
    set entries {}
    set number 0
    foreach line [split [regsub {\n$} $text {}] \n] {
        incr number
        regsub {(^|\s)//.*$} [string trimright $line \r] {} line
        set tokens [regexp -all -inline {"[^"]*"|[^\s"]+|"} $line]
        if {[llength $tokens]} {
            lappend entries [list $number $tokens]
        }
    }
    return [list $entries $number]
}

proc ::otter::spef::header_value {file line key tokens} {
    set values [lrange $tokens 1 end]
    set quoted [expr {[llength $values] > 0}]
    foreach value $values {
        if {![regexp {^"[^"]*"$} $value]} {
            set quoted 0
        }
    }

    switch -- $key {
        DESIGN_FLOW {
            if {!$quoted} {
                fail $file $line "*$key takes one or more quoted strings"
            }
            return [lmap value $values {string range $value 1 end-1}]
        }
        DIVIDER - DELIMITER {
            if {[llength $values] != 1 || [lindex $values 0] ni {. / : |}} {
                fail $file $line "*$key takes one of . / : |"
            }
            return [lindex $values 0]
        }
        BUS_DELIMITER {
            set good [expr {[llength $values] in {1 2}}]
            foreach value $values {
                if {$value ni {\[ \{ ( < : . \] \} ) >}} {
                    set good 0
                }
            }
            if {!$good} {
                fail $file $line "*$key takes one or two bus delimiter characters"
            }
            return $values
        }
        default {
            if {!$quoted || [llength $values] != 1} {
                fail $file $line "*$key takes one quoted string"
            }
            return [string range [lindex $values 0] 1 end-1]
        }
    }
}

proc ::otter::spef::unit_scale {file line key tokens} {
    variable unit_lines
    set scales [lindex [dict get $unit_lines $key] 1]
    lassign $tokens -> multiplier unit
    if {[llength $tokens] != 3 || $multiplier ni {1 10 100} || ![dict exists $scales $unit]} {
        fail $file $line "unknown unit \"[join [lrange $tokens 1 end]]\" in *$key: the multiplier must be 1, 10 or 100 and the unit one of [join [dict keys $scales] {, }]"
    }
    return [expr {$multiplier * [dict get $scales $unit]}]
}

proc ::otter::spef::check_node {file line net pins delimiter node} {
    set prefix $net$delimiter
    if {[dict exists $pins $node]
        || ([string first $prefix $node] == 0 && [string length $node] > [string length $prefix])} {
        return
    }
    fail $file $line "node $node is neither a *CONN pin nor an internal node $prefix<n> of net $net"
}

proc ::otter::spef::read {file} {
    variable header_keys
    variable unit_lines
    variable sections
    if {![file isfile $file] || ![file readable $file]} {
        error "$file: no such SPEF file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    lassign [entries $text] entries last
    set last [expr {max($last, 1)}]
    set count [llength $entries]
    set at 0

    # header and unit lines in their order
    set spef [dict create file $file]
    set units {}
    set previous ""
    foreach key [concat $header_keys [dict keys $unit_lines]] {
        if {$at >= $count} {
            fail $file $last "the file ends inside the header, before *$key"
        }
        lassign [lindex $entries $at] line tokens
        if {[lindex $tokens 0] ne "*$key"} {
            set after [expr {$previous eq "" ? "" : " after *$previous"}]
            fail $file $line "expected *$key$after, found [lindex $tokens 0]"
        }
        if {[dict exists $unit_lines $key]} {
            dict set units [lindex [dict get $unit_lines $key] 0] [unit_scale $file $line $key $tokens]
        } else {
            dict set spef [string tolower $key] [header_value $file $line $key $tokens]
        }
        set previous $key
        incr at
    }
    dict set spef units $units
    set cap_scale [dict get $units cap]
    set res_scale [dict get $units res]

    # name map
    set map {}
    if {$at < $count && [lindex $entries $at 1 0] eq "*NAME_MAP"} {
        lassign [lindex $entries $at] line tokens
        if {[llength $tokens] != 1} {
            fail $file $line "*NAME_MAP stands alone on its line"
        }
        incr at
        while {$at < $count && [regexp {^\*([0-9]+)$} [lindex $entries $at 1 0] -> index]} {
            lassign [lindex $entries $at] line tokens
            if {[llength $tokens] != 2} {
                fail $file $line "a name-map entry has 2 fields (*index name), found [llength $tokens]"
            }
            if {[dict exists $map $index]} {
                fail $file $line "name-map index *$index is defined twice"
            }
            dict set map $index [lindex $tokens 1]
            incr at
        }
    }

    # nets
    set nets {}
    while {$at < $count} {
        # *D_NET line
        lassign [lindex $entries $at] start tokens
        if {[lindex $tokens 0] ne "*D_NET"} {
            fail $file $start "expected *D_NET, found [lindex $tokens 0]"
        }
        if {[llength $tokens] != 3} {
            fail $file $start "*D_NET has 3 fields (*D_NET net total), found [llength $tokens]"
        }
        set name [resolve $file $start $map [lindex $tokens 1]]
        set total [number $file $start [lindex $tokens 2] "total capacitance"]
        if {$total < 0} {
            fail $file $start "total capacitance [lindex $tokens 2] of net $name is negative"
        }

        set net [dict create name $name line $start file $file delimiter [dict get $spef delimiter] \
            total_cap [expr {$total * $cap_scale}] total_half [expr {[half_unit [lindex $tokens 2]] * $cap_scale}] \
            conns {} caps {} resistors {}]
        set pins {}
        set cap_ids {}
        set res_ids {}
        set pairs {}
        set section ""
        set ended 0
        incr at

        # entries to *END
        while {!$ended} {
            if {$at >= $count} {
                fail $file $last "the file ends inside net $name (*D_NET at line $start) with no *END"
            }
            lassign [lindex $entries $at] line tokens
            incr at
            set key [lindex $tokens 0]

            # *CONN entries
            if {$section eq "*CONN" && $key in {*I *P}} {
                if {[llength $tokens] < 3 || [llength $tokens] % 2 == 0} {
                    fail $file $line "a *CONN entry has 3 fields (*I|*P pin direction) and attribute pairs, found [llength $tokens]"
                }

                set pin [resolve $file $line $map [lindex $tokens 1]]
                set direction [lindex $tokens 2]
                if {$direction ni {I O B}} {
                    fail $file $line "direction \"$direction\" of pin $pin is none of I, O, B"
                }
                if {[dict exists $pins $pin]} {
                    fail $file $line "pin $pin is listed twice in *CONN of net $name"
                }

                set delimiter [dict get $spef delimiter]
                if {$key eq "*I" && [string last $delimiter $pin] <= 0} {
                    fail $file $line "instance pin $pin is not of the form instance${delimiter}pin"
                }

                # Refuse a *L pin load, because the pin capacitance comes from
                # the Liberty and would be counted twice.
                set cell ""
                foreach {attribute value} [lrange $tokens 3 end] {
                    if {$attribute ne "*D"} {
                        fail $file $line "connection attribute $attribute of pin $pin is not read (only *D is)"
                    }
                    set cell [resolve $file $line $map $value]
                }
                dict set pins $pin $line
                dict lappend net conns [dict create pin $pin direction $direction \
                    kind [string index $key 1] cell $cell line $line]
                continue
            }

            # keywords and section entries
            switch -regexp -- $key {
                {^\*(CONN|CAP|RES)$} {
                    if {[llength $tokens] != 1} {
                        fail $file $line "$key stands alone on its line"
                    }
                    if {[lsearch -exact $sections $key] <= [lsearch -exact $sections $section]} {
                        fail $file $line "$key after $section in net $name: the sections come once each, in the order [join $sections {, }]"
                    }
                    set section $key
                }
                {^\*INDUC$} {
                    fail $file $line "net $name has inductors (*INDUC), which are not supported"
                }
                {^\*END$} {
                    if {[llength $tokens] != 1} {
                        fail $file $line "*END stands alone on its line"
                    }
                    set ended 1
                }
                {^\*D_NET$} {
                    fail $file $line "*D_NET before the *END of net $name (*D_NET at line $start)"
                }
                {^\*[A-Za-z_]+$} {
                    fail $file $line "unknown keyword $key in net $name"
                }

                default {
                    switch -- $section {
                        *CAP {
                            if {[llength $tokens] == 4 && ![is_number [lindex $tokens 2]]} {
                                fail $file $line "coupling capacitor between [lindex $tokens 1] and [lindex $tokens 2] is not supported"
                            }
                            if {[llength $tokens] != 3} {
                                fail $file $line "a *CAP entry has 3 fields (id node value), found [llength $tokens]"
                            }

                            lassign $tokens id node value
                            if {![regexp {^[0-9]+$} $id]} {
                                fail $file $line "capacitor id \"$id\" is not a whole number"
                            }
                            if {[dict exists $cap_ids $id]} {
                                fail $file $line "capacitor $id is listed twice (first at line [dict get $cap_ids $id])"
                            }

                            set node [resolve $file $line $map $node]
                            check_node $file $line $name $pins [dict get $spef delimiter] $node

                            set farad [number $file $line $value "capacitance"]
                            if {$farad < 0} {
                                fail $file $line "capacitance $value on $node is negative"
                            }
                            dict set cap_ids $id $line
                            dict lappend net caps [dict create node $node value [expr {$farad * $cap_scale}] \
                                half [expr {[half_unit $value] * $cap_scale}] line $line]
                        }
                        *RES {
                            if {[llength $tokens] != 4} {
                                fail $file $line "a *RES entry has 4 fields (id node node value), found [llength $tokens]"
                            }

                            lassign $tokens id a b value
                            if {![regexp {^[0-9]+$} $id]} {
                                fail $file $line "resistor id \"$id\" is not a whole number"
                            }
                            if {[dict exists $res_ids $id]} {
                                fail $file $line "resistor $id is listed twice (first at line [dict get $res_ids $id])"
                            }

                            set a [resolve $file $line $map $a]
                            set b [resolve $file $line $map $b]
                            check_node $file $line $name $pins [dict get $spef delimiter] $a
                            check_node $file $line $name $pins [dict get $spef delimiter] $b
                            set pair [lsort [list $a $b]]
                            if {[dict exists $pairs $pair]} {
                                fail $file $line "a second resistor between $a and $b (the first at line [dict get $pairs $pair])"
                            }

                            set ohm [number $file $line $value "resistance"]
                            if {$ohm <= 0} {
                                fail $file $line "resistance $value between $a and $b is not positive"
                            }

                            dict set res_ids $id $line
                            dict set pairs $pair $line
                            dict lappend net resistors [dict create id $id a $a b $b value [expr {$ohm * $res_scale}] line $line]
                        }
                        *CONN {
                            fail $file $line "\"$key\" is not a *CONN entry (*I or *P) of net $name"
                        }
                        default {
                            fail $file $line "\"$key\" stands ahead of the first section of net $name"
                        }
                    }
                }
            }
        }
        lappend nets $net
    }

    if {![llength $nets]} {
        fail $file $last "the file has no *D_NET"
    }
    dict set spef nets $nets
    return $spef
}
