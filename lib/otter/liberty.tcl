namespace eval ::otter::liberty {
    variable header_keys {
        nom_voltage nom_temperature nom_process time_unit capacitive_load_unit
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_derate_from_library
    }
    variable unit_scale {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1 ff 1e-15 pf 1e-12 nf 1e-9 uf 1e-6}
}

# tokens

proc ::otter::liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set tokens {}
    set pattern {"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+}
    foreach {token} [regexp -all -inline -indices $pattern $text] {
        lassign $token first last
        lappend tokens [string range $text $first $last]
    }
    return $tokens
}

proc ::otter::liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc ::otter::liberty::parse {text {source text}} {
    variable toks [tokens $text]
    variable at 0
    variable where $source
    set group [parse_statement]
    if {$at < [llength $toks]} {
        error "$where: text after the library group at token \"[lindex $toks $at]\""
    }
    return $group
}

proc ::otter::liberty::next {} {
    variable toks
    variable at
    variable where
    if {$at >= [llength $toks]} {
        error "$where: file ends inside a group"
    }
    set token [lindex $toks $at]
    incr at
    return $token
}

proc ::otter::liberty::expect {want} {
    variable where
    set token [next]
    if {$token ne $want} {
        error "$where: expected \"$want\", found \"$token\""
    }
}

proc ::otter::liberty::parse_args {} {
    set values {}
    set token [next]
    while {$token ne ")"} {
        if {$token ne ","} {
            lappend values [unquote $token]
        }
        set token [next]
    }
    return $values
}

# simple, complex or group
proc ::otter::liberty::parse_statement {} {
    variable toks
    variable at
    variable where
    set name [next]
    set token [next]

    if {$token eq ":"} {
        set value {}
        set token [next]
        while {$token ne ";" && $token ne "\}"} {
            lappend value [unquote $token]
            set token [next]
        }
        if {$token eq "\}"} {
            incr at -1
        }
        return [list attribute $name [join $value { }]]
    }

    if {$token ne "("} {
        error "$where: expected \":\" or \"(\" after \"$name\", found \"$token\""
    }
    set args [parse_args]

    if {$at < [llength $toks] && [lindex $toks $at] eq "\{"} {
        incr at
        set group [dict create type $name args $args attributes {} groups {}]
        while {[lindex $toks $at] ne "\}"} {
            if {$at >= [llength $toks]} {
                error "$where: file ends inside group $name"
            }
            set statement [parse_statement]
            switch -- [lindex $statement 0] {
                attribute { dict set group attributes [lindex $statement 1] [lindex $statement 2] }
                complex {
                    set name [lindex $statement 1]
                    set list {}
                    if {[dict exists $group complex $name]} {
                        set list [dict get $group complex $name]
                    }
                    lappend list [lindex $statement 2]
                    dict set group complex $name $list
                }
                group     { dict lappend group groups [lindex $statement 1] }
            }
        }
        incr at
        return [list group $group]
    }

    if {$at < [llength $toks] && [lindex $toks $at] eq ";"} {
        incr at
    }
    return [list complex $name $args]
}

proc ::otter::liberty::parse_file {file} {
    set text [read_text $file]
    set statement [parse $text $file]
    if {[lindex $statement 0] ne "group"} {
        error "$file: no library group"
    }
    return [lindex $statement 1]
}

proc ::otter::liberty::read_text {file} {
    if {![file readable $file]} {
        error "$file: no such Liberty file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::otter::liberty::subgroups {group type {name *}} {
    set found {}
    if {![dict exists $group groups]} {
        return {}
    }
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && [string match $name [lindex [dict get $child args] 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc ::otter::liberty::attribute {group name {default {}}} {
    if {[dict exists $group attributes $name]} {
        return [dict get $group attributes $name]
    }
    return $default
}

proc ::otter::liberty::complex {group name} {
    if {[dict exists $group complex $name]} {
        return [dict get $group complex $name]
    }
    return {}
}

# header of a kit Liberty

proc ::otter::liberty::unit_value {text file key} {
    variable unit_scale
    if {![regexp -nocase {^\s*([0-9.eE+-]+)\s*([a-z]+)\s*$} $text -> number unit]
        || ![string is double -strict $number]
        || ![dict exists $unit_scale [string tolower $unit]]} {
        error "$file: $key \"$text\" is not a number with a known unit"
    }
    return [expr {$number * [dict get $unit_scale [string tolower $unit]]}]
}

# Parse only the text ahead of the first cell group, so that a library of
# several megabytes is not tokenised whole.
proc ::otter::liberty::header_file {file} {
    variable header_keys
    set text [read_text $file]
    set end [string first "cell (" $text]
    if {$end < 0} {
        set end [string first "cell(" $text]
    }
    if {$end < 0} {
        error "$file: no cell group, so no header could be delimited"
    }
    set statement [parse "[string range $text 0 [expr {$end - 1}]]\}" $file]
    set library [lindex $statement 1]

    set header [dict create file $file name [lindex [dict get $library args] 0]]
    foreach key $header_keys {
        if {$key eq "capacitive_load_unit"} {
            set value [complex $library $key]
            if {[llength $value] != 1 || [llength [lindex $value 0]] != 2} {
                error "$file: header has no capacitive_load_unit"
            }
            lassign [lindex $value 0] number unit
            if {![string is double -strict $number]} {
                error "$file: capacitive_load_unit \"$number $unit\" is not a number with a known unit"
            }
            dict set header capacitive_load_unit [list $number $unit]
            dict set header cap_unit [expr {$number * [unit_value "1$unit" $file $key]}]
            continue
        }

        if {![dict exists $library attributes $key]} {
            error "$file: header has no $key"
        }
        set value [dict get $library attributes $key]
        if {$key eq "time_unit"} {
            dict set header time_unit $value
            dict set header time_scale [unit_value $value $file $key]
            continue
        }
        if {![string is double -strict $value]} {
            error "$file: $key \"$value\" is not a number"
        }
        dict set header $key $value
    }

    foreach key {voltage_unit current_unit pulling_resistance_unit leakage_power_unit default_operating_conditions} {
        dict set header $key [attribute $library $key]
    }

    set conditions [subgroups $library operating_conditions]
    if {[llength $conditions] == 1} {
        set group [lindex $conditions 0]
        dict set header operating_conditions [dict create name [lindex [dict get $group args] 0] \
            process [attribute $group process] voltage [attribute $group voltage] \
            temperature [attribute $group temperature]]
    }
    return $header
}

# Two headers agree when all but their file and library names do.
proc ::otter::liberty::same_header {a b} {
    return [expr {[dict remove $a file name] eq [dict remove $b file name]}]
}

proc ::otter::liberty::common_header {files} {
    if {![llength $files]} {
        error "no Liberty file given"
    }
    set first [lindex $files 0]
    set header [header_file $first]
    foreach file [lrange $files 1 end] {
        if {![same_header [header_file $file] $header]} {
            error "$file: its header differs from that of $first"
        }
    }
    return $header
}

proc ::otter::liberty::header {corner} {
    return [header_file [::otter::kit::liberty_file $corner]]
}

# A falling edge reads its thresholds from the top, because a linear network
# falls as it rises.
proc ::otter::liberty::levels {header edge} {
    set input [expr {[dict get $header input_threshold_pct_$edge] / 100.0}]
    set output [expr {[dict get $header output_threshold_pct_$edge] / 100.0}]
    set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    if {$edge eq "fall"} {
        lassign [list [expr {1 - $input}] [expr {1 - $output}] [expr {1 - $upper}] [expr {1 - $lower}]] \
            input output lower upper
    }
    return [list $input $output $lower $upper]
}

proc ::otter::liberty::header_main {arguments} {
    lassign [::otter::options header $arguments {}] options corners
    if {[llength $corners] != 1} {
        ::otter::usage_error header "give one corner"
    }
    ::otter::kit::corner [lindex $corners 0]
    set header [header [lindex $corners 0]]
    dict for {key value} $header {
        puts [format "%-32s %s" $key $value]
    }
}

# cell group by brace matching
proc ::otter::liberty::cell_group {file cell} {
    set text [read_text $file]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        set start [string first "cell(\"$cell\")" $text]
    }
    if {$start < 0} {
        error "$file: no cell $cell"
    }

    set open [string first "\{" $text $start]
    set depth 0
    set length [string length $text]
    for {set i $open} {$i < $length} {incr i} {
        set c [string index $text $i]
        if {$c eq "\{"} {
            incr depth
        } elseif {$c eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                break
            }
        }
    }
    if {$depth != 0} {
        error "$file: cell $cell is not closed"
    }
    set statement [parse [string range $text $start $i] "$file, cell $cell"]
    return [lindex $statement 1]
}

# pins, functions and axes
proc ::otter::liberty::kit_cell {corner cell} {
    set file [::otter::kit::liberty_file $corner]
    set header [header_file $file]
    set group [cell_group $file [::otter::kit::full_name $cell]]
    set inputs {}
    set outputs {}
    set index1 {}
    set index2 {}

    foreach pin [subgroups $group pin] {
        set name [lindex [dict get $pin args] 0]
        switch -- [attribute $pin direction] {
            input {
                lappend inputs $name
            }
            output {
                set function [attribute $pin function]
                if {$function eq ""} {
                    error "$file: output $name of $cell has no function"
                }
                lappend outputs $name $function
                foreach timing [subgroups $pin timing] {
                    foreach table [subgroups $timing cell_rise] {
                        set index1 [split [lindex [complex $table index_1] 0 0] ,]
                        set index2 [split [lindex [complex $table index_2] 0 0] ,]
                    }
                }
            }
        }
    }

    if {$index1 eq "" || $index2 eq ""} {
        error "$file: cell $cell has no cell_rise table to take index ranges from"
    }

    set time [dict get $header time_scale]
    set cap [dict get $header cap_unit]
    set slews {}
    foreach x $index1 {
        lappend slews [expr {[string trim $x] * $time}]
    }
    set loads {}
    foreach x $index2 {
        lappend loads [expr {[string trim $x] * $cap}]
    }
    return [dict create inputs [lsort $inputs] outputs $outputs slews $slews loads $loads]
}

# writers

proc ::otter::liberty::list_text {values format} {
    return [join [lmap value $values {format $format $value}] {, }]
}

proc ::otter::liberty::scaled {values scale} {
    return [lmap value $values {expr {$value / $scale}}]
}

proc ::otter::liberty::template_name {cell arc} {
    set name "[::otter::kit::short_name [dict get $cell name]]_[dict get $arc related]_[dict get $arc pin]"
    if {[dict get $arc when] ne ""} {
        append name _[string map {! n & _} [dict get $arc when]]
    }
    return otter_$name
}

proc ::otter::liberty::table_text {indent type template arc table time cap} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$type (\"$template\") \{"]
    lappend lines "$pad    index_1 (\"[list_text [scaled [dict get $arc slews] $time] %.7g]\");"
    lappend lines "$pad    index_2 (\"[list_text [scaled [dict get $arc loads] $cap] %.7g]\");"
    set rows {}
    foreach row $table {
        lappend rows "\"[list_text [scaled $row $time] %.5f]\""
    }
    lappend lines "$pad    values ([join $rows ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc ::otter::liberty::write_library {file name corner header cells} {
    set time [dict get $header time_scale]
    set cap [dict get $header cap_unit]
    set conditions [dict get $header operating_conditions]
    set vdd [dict get $header nom_voltage]

    # header
    set out {}
    lappend out "/* $name: generated by otter char (lib/otter/char.tcl) from this project's ngspice runs"
    lappend out "   on Magic extractions of the kit's layouts, header values from the kit's Liberty of"
    lappend out "   corner $corner, areas from the kit's LEF. Do not edit. */"
    lappend out "library (\"$name\") \{"
    lappend out "    technology (cmos);"
    lappend out "    delay_model : table_lookup;"
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        lappend out "    $key : \"[dict get $header $key]\";"
    }
    lassign [dict get $header capacitive_load_unit] number unit
    lappend out "    capacitive_load_unit ([format %g $number], $unit);"
    foreach key {nom_process nom_temperature nom_voltage
                 input_threshold_pct_rise input_threshold_pct_fall
                 output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                 slew_derate_from_library} {
        lappend out "    $key : [format %g [dict get $header $key]];"
    }
    lappend out "    default_operating_conditions : \"[dict get $conditions name]\";"
    lappend out "    operating_conditions (\"[dict get $conditions name]\") \{"
    foreach key {process voltage temperature} {
        lappend out "        $key : [format %g [dict get $conditions $key]];"
    }
    lappend out "    \}"
    foreach {pg value} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        lappend out "    voltage_map (\"$pg\", [format %g $value]);"
    }

    # templates
    foreach cell $cells {
        foreach arc [dict get $cell arcs] {
            lappend out "    lu_table_template (\"[template_name $cell $arc]\") \{"
            lappend out "        variable_1 : input_net_transition;"
            lappend out "        variable_2 : total_output_net_capacitance;"
            lappend out "        index_1 (\"[list_text [scaled [dict get $arc slews] $time] %.7g]\");"
            lappend out "        index_2 (\"[list_text [scaled [dict get $arc loads] $cap] %.7g]\");"
            lappend out "    \}"
        }
    }

    # cells
    foreach cell $cells {
        lappend out "    cell (\"[dict get $cell name]\") \{"
        lappend out "        area : [format %.4f [dict get $cell area]];"
        foreach {pg type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
            lappend out "        pg_pin (\"$pg\") \{"
            lappend out "            pg_type : \"$type\";"
            lappend out "            voltage_name : \"$pg\";"
            lappend out "        \}"
        }

        foreach input [dict get $cell inputs] {
            lassign [dict get $cell caps [list $corner [dict get $cell name] $input]] rise fall
            lappend out "        pin (\"$input\") \{"
            lappend out "            direction : input;"
            lappend out "            capacitance : [format %.6f [expr {0.5 * ($rise + $fall) / $cap}]];"
            lappend out "            rise_capacitance : [format %.6f [expr {$rise / $cap}]];"
            lappend out "            fall_capacitance : [format %.6f [expr {$fall / $cap}]];"
            lappend out "            related_power_pin : \"VPWR\";"
            lappend out "            related_ground_pin : \"VGND\";"
            lappend out "        \}"
        }

        foreach {pin function} [dict get $cell outputs] {
            set largest 0.0
            foreach arc [dict get $cell arcs] {
                if {[dict get $arc pin] eq $pin} {
                    set largest [expr {max($largest, [lindex [dict get $arc loads] end])}]
                }
            }

            lappend out "        pin (\"$pin\") \{"
            lappend out "            direction : output;"
            lappend out "            function : \"$function\";"
            lappend out "            related_power_pin : \"VPWR\";"
            lappend out "            related_ground_pin : \"VGND\";"
            lappend out "            max_capacitance : [format %.7g [expr {$largest / $cap}]];"

            foreach arc [dict get $cell arcs] {
                if {[dict get $arc pin] ne $pin} {
                    continue
                }
                set template [template_name $cell $arc]
                lappend out "            timing () \{"
                lappend out "                related_pin : \"[dict get $arc related]\";"
                lappend out "                timing_sense : [dict get $arc sense];"
                lappend out "                timing_type : combinational;"
                if {[dict get $arc when] ne ""} {
                    lappend out "                when : \"[dict get $arc when]\";"
                    lappend out "                sdf_cond : \"[dict get $arc when]\";"
                }
                foreach {type edge which} {cell_rise rise delay rise_transition rise slew cell_fall fall delay fall_transition fall slew} {
                    lappend out [table_text 16 $type $template $arc [dict get $arc $edge $which] $time $cap]
                }
                lappend out "            \}"
            }
            lappend out "        \}"
        }
        lappend out "    \}"
    }
    lappend out "\}"
    write_text $file [join $out \n]\n
}

proc ::otter::liberty::write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc ::otter::liberty::write_wave {file corner header cells} {
    set time [dict get $header time_scale]
    set cap [dict get $header cap_unit]
    set out {}
    lappend out "# [file tail $file]: output crossing times of every arc and receiver capacitance of every"
    lappend out "# input, generated by otter char (lib/otter/char.tcl) in the same ngspice runs as the"
    lappend out "# Liberty beside it. Do not edit."
    lappend out "corner $corner"
    lappend out "time_unit [dict get $header time_unit]"
    lappend out "capacitive_load_unit {[dict get $header capacitive_load_unit]}"

    foreach cell $cells {
        # arcs
        foreach arc [dict get $cell arcs] {
            foreach edge {rise fall} {
                lappend out "arc \{"
                lappend out "    cell [dict get $cell name] related_pin [dict get $arc related] pin [dict get $arc pin]"
                lappend out "    when {[dict get $arc when]} edge $edge state {[dict get $arc $edge state]}"
                lappend out "    index_1 {[list_text [scaled [dict get $arc slews] $time] %.7g]}"
                lappend out "    index_2 {[list_text [scaled [dict get $arc loads] $cap] %.7g]}"
                lappend out "    crossings \{"
                dict for {level rows} [dict get $arc $edge crossings] {
                    lappend out "        $level \{"
                    foreach row $rows {
                        lappend out "            {$row}"
                    }
                    lappend out "        \}"
                }
                lappend out "    \}"
                lappend out "\}"
            }
        }

        # receivers
        foreach input [dict get $cell inputs] {
            lassign [dict get $cell caps [list $corner [dict get $cell name] $input]] - - \
                slews rise_before rise_after fall_before fall_after
            lappend out "receiver \{"
            lappend out "    cell [dict get $cell name] pin $input"
            lappend out "    index_1 {[list_text [scaled $slews $time] %.7g]}"
            foreach name {rise_before rise_after fall_before fall_after} {
                lappend out "    $name {[join [lmap value [set $name] {format %.6f [expr {$value / $cap}]}] {, }]}"
            }
            lappend out "\}"
        }
    }
    write_text $file [join $out \n]\n
}

proc ::otter::liberty::scaled_numbers {values scale file} {
    set scaled {}
    foreach value $values {
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "$file: \"$value\" is not a number"
        }
        lappend scaled [expr {$value * $scale}]
    }
    return $scaled
}

# crossing tables in SI units
proc ::otter::liberty::read_wave {file} {
    variable unit_scale
    set text [read_text $file]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {llength $body} count] || $count % 2} {
        error "$file: not a list of keys and values"
    }

    set time {}
    set cap {}
    set arcs {}

    foreach {key value} $body {
        switch -- $key {
            corner {}
            time_unit { set time [unit_value $value $file time_unit] }
            capacitive_load_unit {
                lassign $value number unit
                set cap [expr {$number * [unit_value "1$unit" $file capacitive_load_unit]}]
            }
            arc {
                if {$time eq "" || $cap eq ""} {
                    error "$file: an arc comes before the unit lines"
                }
                foreach field {cell related_pin pin when edge state index_1 index_2 crossings} {
                    if {![dict exists $value $field]} {
                        error "$file: an arc has no $field"
                    }
                }

                set slews [scaled_numbers [split [dict get $value index_1] ,] $time $file]
                set loads [scaled_numbers [split [dict get $value index_2] ,] $cap $file]
                set crossings {}
                dict for {level rows} [dict get $value crossings] {
                    set scaled_rows [lmap row $rows {scaled_numbers $row $time $file}]
                    set name [arc_name $value "$level % [dict get $value edge] crossing"]
                    dict set crossings $level [::otter::table::make $slews $loads $scaled_rows $name]
                }
                dict set value crossings $crossings
                dict set value index_1 $slews
                dict set value index_2 $loads
                lappend arcs $value
            }
            receiver {}
            default { error "$file: unknown key \"$key\"" }
        }
    }

    if {$time eq ""} {
        error "$file: no time_unit"
    }
    return $arcs
}

# receiver capacitances in SI units
proc ::otter::liberty::read_receivers {file} {
    set text [read_text $file]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {llength $body} count] || $count % 2} {
        error "$file: not a list of keys and values"
    }

    set cap ""
    set time ""
    set receivers {}

    foreach {key value} $body {
        switch -- $key {
            time_unit { set time [unit_value $value $file time_unit] }
            capacitive_load_unit {
                lassign $value number unit
                set cap [expr {$number * [unit_value "1$unit" $file capacitive_load_unit]}]
            }
            receiver {
                if {$cap eq "" || $time eq ""} {
                    error "$file: a receiver comes before the unit lines"
                }
                if {[catch {dict size $value}]} {
                    error "$file: a receiver is not a list of keys and values"
                }
                foreach field {cell pin index_1 rise_before rise_after fall_before fall_after} {
                    if {![dict exists $value $field]} {
                        error "$file: a receiver has no $field"
                    }
                }

                set name "receiver [dict get $value cell] [dict get $value pin]"
                set slews [scaled_numbers [split [dict get $value index_1] ,] $time $file]
                ::otter::table::check_axis "$name index_1" $slews
                set caps [dict create slews $slews]
                foreach field {rise_before rise_after fall_before fall_after} {
                    set values [scaled_numbers [split [dict get $value $field] ,] $cap $file]
                    if {[llength $values] != [llength $slews]} {
                        error "$file: $name $field has [llength $values] values for [llength $slews] slews"
                    }
                    foreach number $values {
                        if {$number <= 0} {
                            error "$file: $name $field holds [format %.4g $number] F, not a positive capacitance"
                        }
                    }
                    dict set caps $field $values
                }
                dict set receivers [dict get $value cell] [dict get $value pin] $caps
            }
        }
    }
    return $receivers
}

proc ::otter::liberty::arc_name {arc table} {
    set name "$table of [::otter::kit::short_name [dict get $arc cell]] [dict get $arc related_pin] to [dict get $arc pin]"
    if {[dict get $arc when] ne ""} {
        append name " when [dict get $arc when]"
    }
    return $name
}

# timing tables in SI units
proc ::otter::liberty::read_tables {file} {
    set library [parse_file $file]
    set header [header_file $file]
    set time [dict get $header time_scale]
    set cap [dict get $header cap_unit]
    set arcs {}
    foreach cell [subgroups $library cell] {
        foreach pin [subgroups $cell pin] {
            foreach timing [subgroups $pin timing] {
                set arc [dict create cell [lindex [dict get $cell args] 0] pin [lindex [dict get $pin args] 0] \
                    related_pin [attribute $timing related_pin] when [attribute $timing when]]
                foreach type {cell_rise cell_fall rise_transition fall_transition} {
                    set group [lindex [subgroups $timing $type] 0]
                    if {$group eq ""} {
                        error "$file: an arc of [dict get $arc cell] has no $type"
                    }
                    set slews [scaled_numbers [split [lindex [complex $group index_1] 0 0] ,] $time $file]
                    set loads [scaled_numbers [split [lindex [complex $group index_2] 0 0] ,] $cap $file]
                    set rows [lmap row [lindex [complex $group values] 0] {scaled_numbers [split $row ,] $time $file}]
                    dict set arc $type [::otter::table::make $slews $loads $rows [arc_name $arc $type]]
                }
                lappend arcs $arc
            }
        }
    }
    return $arcs
}
