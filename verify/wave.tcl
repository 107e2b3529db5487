source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] sample.tcl]

namespace eval ::verify::wave {
    namespace path ::verify

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # arc bound
    variable bound_pct 5.0
    variable bound_abs 2e-12

    # crossing levels, percent of swing
    variable levels {10 20 30 40 50 60 70 80 90 95}

    # kit header attributes
    variable header_keys {
        nom_voltage nom_temperature
        input_threshold_pct_rise input_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }

    # stimulus and settling
    variable start 100e-12
    variable hold_fixed 2e-9
    variable hold_ramps 2.0
    variable hold_ohms 60e3
    variable settle_share 0.005

    # Cap the step at 5 ps, because a hundredth of a 2 ns ramp alone (20 ps)
    # moved the 95 % crossing of a lightly loaded nand2_4 by 3.5 ps against a
    # run at 0.25 ps.
    variable steps 100
    variable step_ohms 2e3
    variable step_max 5e-12

    # intervals of the points, slew then load, in the order they are made
    variable pairs {{first last} {middle middle} {last first} {first first} {last last}}

    # records of each corner that a CI list names, read once
    variable known {}
}

# error over bound

proc ::verify::wave::bound {simulated} {
    variable bound_pct
    variable bound_abs
    return [expr {max($bound_pct / 100.0 * abs($simulated), $bound_abs)}]
}

proc ::verify::wave::ratio {simulated table} {
    foreach value [list $simulated $table] {
        if {![real $value]} {
            error "crossing time \"$value\" is not a number"
        }
    }
    return [expr {abs($table - $simulated) / [bound $simulated]}]
}

# greatest ratio, first of ties
proc ::verify::wave::worst {entries} {
    if {[llength $entries] == 0} {
        error "no crossing was judged"
    }
    set found {}
    foreach entry $entries {
        set ratio [dict get $entry ratio]
        if {![string is double -strict $ratio]} {
            error "ratio \"$ratio\" is not a number"
        }
        if {$found eq "" || $ratio > [dict get $found ratio]} {
            set found $entry
        }
    }
    return $found
}

proc ::verify::wave::number {x} {
    return [format %.6e $x]
}

# tables of the bench's cells

proc ::verify::wave::wave_files {root corner cells} {
    set files {}
    foreach cell $cells {
        dict set files $cell [table_file $root $corner $cell wave]
    }
    return $files
}

proc ::verify::wave::unit_scale {file key text} {
    set scales [dict get {
        time_unit {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0}
        capacitive_load_unit {ff 1e-15 pf 1e-12 nf 1e-9 uf 1e-6 f 1.0}
    } $key]
    set words [string tolower [join $text " "]]
    if {![regexp {^\s*([0-9.eE+-]+)\s*([a-z]+)\s*$} $words -> count unit]
            || ![real $count] || $count <= 0 || ![dict exists $scales $unit]} {
        error "$file: $key \"$text\" is not understood"
    }
    return [expr {$count * [dict get $scales $unit]}]
}

proc ::verify::wave::arc_name {record} {
    set name "[dict get $record cell] [dict get $record related_pin] to [dict get $record pin]"
    if {[dict get $record when] ne ""} {
        append name " when [dict get $record when]"
    }
    return $name
}

proc ::verify::wave::axis {file name key text scale} {
    set values {}
    foreach word [split [string map {, " "} $text]] {
        if {$word eq ""} {
            continue
        }
        if {![real $word]} {
            error "$file: $name $key: \"$word\" is not a number"
        }
        if {$word <= 0 || ([llength $values] && $word * $scale <= [lindex $values end])} {
            error "$file: $name $key does not rise from a positive value: $text"
        }
        lappend values [expr {$word * $scale}]
    }
    if {[llength $values] < 2} {
        error "$file: $name $key has [llength $values] entries, not at least 2"
    }
    return $values
}

proc ::verify::wave::rows {file name level text slews loads scale} {
    if {[catch {llength $text} count] || $count != [llength $slews]} {
        error "$file: $name level $level % does not have [llength $slews] rows"
    }
    set rows {}
    foreach row $text {
        if {[catch {llength $row} count] || $count != [llength $loads]} {
            error "$file: $name level $level % has a row that is not [llength $loads] values"
        }
        set values {}
        foreach value $row {
            if {![real $value]} {
                error "$file: $name level $level %: \"$value\" is not a number"
            }
            lappend values [expr {$value * $scale}]
        }
        lappend rows $values
    }
    return $rows
}

# one arc edge in SI units
proc ::verify::wave::record {file arc time cap} {
    variable levels
    set keys {cell related_pin pin when edge state index_1 index_2 crossings}
    if {[catch {dict size $arc}]} {
        error "$file: an arc is not a list of keys and values"
    }
    foreach key {cell related_pin pin edge} {
        if {![dict exists $arc $key]} {
            error "$file: an arc has no $key"
        }
    }
    set name "[dict get $arc cell] [dict get $arc related_pin] to [dict get $arc pin]"
    set edge [dict get $arc edge]
    if {$edge ni {rise fall}} {
        error "$file: $name has edge \"$edge\""
    }
    foreach key $keys {
        if {![dict exists $arc $key]} {
            error "$file: $name $edge has no $key"
        }
    }
    foreach key [dict keys $arc] {
        if {$key ni $keys} {
            error "$file: $name $edge has the unknown key \"$key\""
        }
    }

    set state [dict get $arc state]
    if {[catch {dict size $state}]} {
        error "$file: $name $edge: state \"$state\" is not a list of pins and values"
    }
    dict for {pin value} $state {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin] || $value ni {0 1}} {
            error "$file: $name $edge: state \"$state\" is not a list of pins and values 0 or 1"
        }
    }
    foreach pin [list [dict get $arc related_pin] [dict get $arc pin]] {
        if {[dict exists $state $pin]} {
            error "$file: $name $edge: state \"$state\" sets $pin"
        }
    }
    set when [dict get $arc when]
    if {$when ne "" && [catch {when_state $when} named]} {
        error "$file: $name $edge: $named"
    }
    if {$when ne "" && [lsort -stride 2 $named] ne [lsort -stride 2 $state]} {
        error "$file: $name $edge: when $when does not match state \"$state\""
    }

    set slews [axis $file "$name $edge" index_1 [dict get $arc index_1] $time]
    set loads [axis $file "$name $edge" index_2 [dict get $arc index_2] $cap]
    set tables [dict get $arc crossings]
    if {[catch {dict keys $tables} found]} {
        error "$file: $name $edge: crossings are not a list of levels and tables"
    }
    if {[lsort -integer $found] ne [lsort -integer $levels]} {
        error "$file: $name $edge has levels [join [lsort -integer $found] {, }], not [join $levels {, }]"
    }
    set crossings {}
    foreach level $levels {
        dict set crossings $level [rows $file "$name $edge" $level [dict get $tables $level] $slews $loads $time]
    }
    return [dict create cell [dict get $arc cell] related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
        when $when edge $edge state $state slews $slews loads $loads crossings $crossings]
}

proc ::verify::wave::records {file corner cell} {
    set text [read_text $file]
    set body [join [lmap line [split $text \n] {expr {[regexp {^\s*#} $line] ? [continue] : $line}}] \n]
    if {[catch {llength $body} count] || $count % 2} {
        error "$file: not a list of keys and values"
    }

    set heads {}
    set arcs {}
    foreach {key value} $body {
        switch -- $key {
            corner - time_unit - capacitive_load_unit {
                if {[dict exists $heads $key]} {
                    error "$file: a second $key line"
                }
                dict set heads $key $value
            }
            arc {
                lappend arcs $value
            }
            receiver {
                # receiver capacitance, not a crossing table
            }
            default {
                error "$file: unknown key \"$key\""
            }
        }
    }

    if {![dict exists $heads corner]} {
        error "$file: no corner line"
    }
    if {[dict get $heads corner] ne $corner} {
        error "$file: tables of corner [dict get $heads corner], not $corner"
    }
    foreach key {time_unit capacitive_load_unit} {
        if {![dict exists $heads $key]} {
            error "$file: no $key line"
        }
    }

    set time [unit_scale $file time_unit [dict get $heads time_unit]]
    set cap [unit_scale $file capacitive_load_unit [dict get $heads capacitive_load_unit]]
    if {[llength $arcs] == 0} {
        error "$file: no arc"
    }

    set records [lmap arc $arcs {record $file $arc $time $cap}]
    foreach record $records {
        if {[dict get $record cell] ne $cell} {
            error "$file: [arc_name $record] [dict get $record edge] is an arc of another cell than $cell"
        }
    }
    set edges {}
    foreach record $records {
        dict lappend edges [arc_name $record] [dict get $record edge]
    }
    dict for {arc found} $edges {
        if {[lsort $found] ne {fall rise}} {
            error "$file: $arc has the edges [join $found {, }], not one rise and one fall"
        }
    }
    return $records
}

# Pair the first, middle and last intervals of the axes so that both last
# intervals are reached, alone and together.
proc ::verify::wave::points {record} {
    return [lmap item [named_points $record] {lindex $item 1}]
}

# each point with the intervals that made it first
proc ::verify::wave::named_points {record} {
    variable pairs
    set slews [dict get $record slews]
    set loads [dict get $record loads]
    set points {}
    set named {}
    foreach pair $pairs {
        lassign $pair i j
        set point [list [middle geometric $slews $i] [middle arithmetic $loads $j]]
        if {[lsearch -exact $points $point] < 0} {
            lappend points $point
            lappend named [list $pair $point]
        }
    }
    return $named
}

# every point of a record, or those that a CI list chose
proc ::verify::wave::judged_points {record} {
    if {[dict exists $record chosen]} {
        return [dict get $record chosen]
    }
    return [named_points $record]
}

proc ::verify::wave::middle {rule axis which} {
    set count [expr {[llength $axis] - 1}]
    if {$count < 1} {
        error "an axis of [llength $axis] entries has no interval"
    }
    switch -- $which {
        first  { set i 0 }
        middle { set i [expr {($count - 1) / 2}] }
        last   { set i [expr {$count - 1}] }
    }
    set a [lindex $axis $i]
    set b [lindex $axis $i+1]
    return [expr {$rule eq "geometric" ? sqrt($a * $b) : 0.5 * ($a + $b)}]
}

# bilinear interpolation

proc ::verify::wave::interval {axis x name} {
    set n [llength $axis]
    if {$n < 2} {
        error "the $name axis has [llength $axis] entries"
    }
    if {![real $x] || $x < [lindex $axis 0] || $x > [lindex $axis end]} {
        error "$name $x lies outside the table's [lindex $axis 0] to [lindex $axis end]"
    }
    set i 0
    while {$i < $n - 2 && $x > [lindex $axis $i+1]} {
        incr i
    }
    set a [lindex $axis $i]
    set b [lindex $axis $i+1]
    return [list $i [expr {($x - $a) / double($b - $a)}]]
}

proc ::verify::wave::interpolate {slews loads rows slew load} {
    lassign [interval $slews $slew slew] i u
    lassign [interval $loads $load load] j v
    set z00 [lindex $rows $i $j]
    set z01 [lindex $rows $i $j+1]
    set z10 [lindex $rows $i+1 $j]
    set z11 [lindex $rows $i+1 $j+1]
    return [expr {(1.0 - $u) * (1.0 - $v) * $z00 + (1.0 - $u) * $v * $z01
        + $u * (1.0 - $v) * $z10 + $u * $v * $z11}]
}

# kit's Liberty

# header before the first cell group
proc ::verify::wave::liberty_header {file text} {
    variable header_keys
    if {[regexp -indices {\n\s*cell\s*\(} $text at]} {
        set text [string range $text 0 [lindex $at 0]]
    }
    set header {}
    foreach key $header_keys {
        set found [regexp -all -inline -line "^\\s*$key\\s*:\\s*(\[^;\]*);" $text]
        if {[llength $found] == 0} {
            error "$file: no $key in the library header"
        }
        if {[llength $found] > 2} {
            error "$file: $key is set [expr {[llength $found] / 2}] times in the library header"
        }
        set value [string trim [lindex $found 1] " \t\""]
        if {![real $value]} {
            error "$file: $key \"$value\" is not a number"
        }
        dict set header $key $value
    }

    foreach edge {rise fall} {
        set lower [dict get $header slew_lower_threshold_pct_$edge]
        set upper [dict get $header slew_upper_threshold_pct_$edge]
        set input [dict get $header input_threshold_pct_$edge]
        if {!(0 <= $lower && $lower < $upper && $upper <= 100 && 0 < $input && $input < 100)} {
            error "$file: thresholds of the $edge edge out of order: input $input %, slew $lower to $upper %"
        }
    }
    if {[dict get $header slew_derate_from_library] <= 0} {
        error "$file: slew_derate_from_library [dict get $header slew_derate_from_library] is not positive"
    }
    return $header
}

proc ::verify::wave::same {a b} {
    return [expr {[real $a] && [real $b] && abs($a - $b) <= 1e-9 * max(1.0, abs($b))}]
}

proc ::verify::wave::cell_function {file text cell pin} {
    set quoted [regsub -all {\W} $cell {\\&}]
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$quoted\"?\\s*\\)\\s*\\\{" $text at]} {
        error "$file: no cell $cell"
    }
    set body [group_body $text [lindex $at 0] "$file: cell $cell"]
    set quoted [regsub -all {\W} $pin {\\&}]
    if {![regexp -indices "\\mpin\\s*\\(\\s*\"?$quoted\"?\\s*\\)\\s*\\\{" $body at]} {
        error "$file: cell $cell has no pin $pin"
    }
    set body [group_body $body [lindex $at 0] "$file: pin $pin of $cell"]
    if {![regexp {(?:^|\n)\s*function\s*:\s*"([^"]*)"} $body -> function]} {
        error "$file: pin $pin of $cell has no function"
    }
    return $function
}

proc ::verify::wave::function_value {function values} {
    set code ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} {
                    error "function \"$function\" reads $token, which the arc leaves unset"
                }
                append code " [dict get $values $token] "
            }
            {^[01!()]$} { append code " $token " }
            {^[&*]$}    { append code " && " }
            {^[|+]$}    { append code " || " }
            {^\^$}      { append code " ^ " }
            default {
                error "function \"$function\" holds \"$token\", which the bench does not read"
            }
        }
    }
    if {[catch {expr $code} value]} {
        error "function \"$function\" is not understood"
    }
    return [expr {$value ? 1 : 0}]
}

proc ::verify::wave::arc_values {function related state} {
    set low [function_value $function [dict merge $state [list $related 0]]]
    set high [function_value $function [dict merge $state [list $related 1]]]
    if {$low == $high} {
        error "function \"$function\" stays $low whatever $related is with [state_label $state]"
    }
    return [list $low $high]
}

# decks

proc ::verify::wave::group_key {record} {
    return [list [dict get $record cell] [dict get $record related_pin] [dict get $record pin] \
        [lsort -stride 2 [dict get $record state]]]
}

proc ::verify::wave::point_key {point} {
    return [lmap x $point {format %.9g $x}]
}

# one deck a side state
proc ::verify::wave::groups {records liberty text netlist} {
    set groups {}
    foreach record $records {
        set key [group_key $record]
        if {![dict exists $groups $key]} {
            lassign $key cell related pin state
            set function [cell_function $liberty $text $cell $pin]
            set ports [subckt_ports [list $netlist] $cell]
            dict set groups $key [dict create cell $cell related $related pin $pin state $state \
                values [arc_values $function $related $state] nodes [port_nodes $cell $ports $related $pin $state in out] \
                points {}]
        }
        foreach item [judged_points $record] {
            set point [lindex $item 1]
            set points [dict get $groups $key points]
            if {[lsearch -exact $points $point] < 0} {
                dict set groups $key points [linsert $points end $point]
            }
        }
    }
    return $groups
}

proc ::verify::wave::hold {tr tf load} {
    variable hold_fixed
    variable hold_ramps
    variable hold_ohms
    return [expr {$hold_fixed + $hold_ramps * max($tr, $tf) + $hold_ohms * $load}]
}

# Run ten steps past t4, because ngspice can end a hair before its stop time
# and a measure at the stop time then fails.
proc ::verify::wave::timing {header slew load} {
    variable start
    variable steps
    variable step_ohms
    variable step_max
    set tr [ramp $header rise $slew]
    set tf [ramp $header fall $slew]
    set hold [hold $tr $tf $load]
    set t0 $start
    set t1 [expr {$t0 + $tr}]
    set t2 [expr {$t1 + $hold}]
    set t3 [expr {$t2 + $tf}]
    set t4 [expr {$t3 + $hold}]
    set step [expr {min(max($tr, $tf, $step_ohms * $load) / $steps, $step_max)}]
    set stop [expr {$t4 + 10.0 * $step}]
    return [dict create t0 $t0 t1 $t1 t2 $t2 t3 $t3 t4 $t4 stop $stop step $step]
}

# Liberty's input thresholds are shares of vdd on both edges, while the
# output levels are shares of the swing in the output's own direction.
proc ::verify::wave::threshold_voltage {vdd percent} {
    return [format %.6g [expr {$vdd * $percent / 100.0}]]
}

proc ::verify::wave::level_voltage {vdd level edge} {
    set fraction [expr {$level / 100.0}]
    return [format %.6g [expr {$edge eq "rise" ? $vdd * $fraction : $vdd * (1.0 - $fraction)}]]
}

# output edges per input edge
proc ::verify::wave::output_edges {group} {
    lassign [dict get $group values] low high
    return [expr {$high ? {rise fall} : {fall rise}}]
}

proc ::verify::wave::deck {group header corner vdd spice_header netlist} {
    variable levels
    lassign [output_edges $group] first second
    set lines {}
    set names {}
    set k 0
    foreach point [dict get $group points] {
        lassign $point slew load
        set times [timing $header $slew $load]
        dict with times {}
        set p p$k
        set printed [list ${p}_in1 ${p}_in2]

        # stimulus and input crossings
        lappend lines "* $p: slew [number $slew] s, load [number $load] F"
        lappend lines "alter cl = [number $load]"
        lappend lines "alter @vin\[pwl\] = \[ 0 0 [number $t0] 0 [number $t1] $vdd [number $t2] $vdd [number $t3] 0 \]"
        lappend lines "tran [number $step] [number $stop] 0 [number $step]"
        lappend lines "meas tran ${p}_in1 when v(in)=[threshold_voltage $vdd [dict get $header input_threshold_pct_rise]] rise=1 td=0"
        lappend lines "meas tran ${p}_in2 when v(in)=[threshold_voltage $vdd [dict get $header input_threshold_pct_fall]] fall=1 td=[number $t2]"

        # output crossings
        foreach edge [list $first $second] n {1 2} from [list $t0 $t2] {
            foreach level $levels {
                lappend lines "meas tran ${p}_o${n}_$level when v(out)=[level_voltage $vdd $level $edge] $edge=1 td=[number $from]"
                lappend printed ${p}_o${n}_$level
            }
        }

        # settle checks
        foreach n {0 1 2} at [list $t0 $t2 $t4] {
            lappend lines "meas tran ${p}_s$n find v(out) at=[number $at]"
            lappend printed ${p}_s$n
        }

        lappend lines "print [join $printed { }] >> figures.txt"
        lappend names {*}$printed
        incr k
    }

    variable root
    set template [read_text [file join $root verify wave.sp.tpl]]
    set text [string map [list @CELL@ [dict get $group cell] @RELATED@ [dict get $group related] \
        @PIN@ [dict get $group pin] @STATE@ [state_label [dict get $group state]] @CORNER@ $corner \
        @HEADER@ $spice_header @NETLIST@ $netlist @VDD@ $vdd @NODES@ [join [dict get $group nodes] " "] \
        @POINTS@ [join $lines \n]] $template]
    if {[regexp {@[A-Z]+@} $text left]} {
        error "deck template: $left is not filled"
    }
    return [list $text $names]
}

# ngspice runs

# settle checks, then crossings
proc ::verify::wave::point_result {group figures k vdd} {
    variable levels
    variable settle_share
    lassign [dict get $group values] low high
    set p p$k
    foreach n {0 1 2} value [list $low $high $low] when {
            "before the first input edge" "before the second input edge" "at the end"} {
        set v [dict get $figures ${p}_s$n]
        set rail [expr {$value ? $vdd : 0.0}]
        if {abs($v - $rail) > $settle_share * $vdd} {
            error "output not settled $when: [format %.4f $v] V against [format %.4f $rail] V"
        }
    }

    set result {}
    foreach edge [output_edges $group] n {1 2} {
        set t_in [dict get $figures ${p}_in$n]
        foreach level $levels {
            dict set result $edge $level [expr {[dict get $figures ${p}_o${n}_$level] - $t_in}]
        }
    }
    return $result
}

proc ::verify::wave::group_name {group} {
    return "[dict get $group cell] [dict get $group related] to [dict get $group pin] with [state_label [dict get $group state]]"
}

proc ::verify::wave::simulate {groups header corner vdd spice_header netlist dir} {
    set runs [file join $dir runs]
    file delete -force $runs
    set simulated {}
    set k 0
    dict for {key group} $groups {
        lassign [deck $group $header $corner $vdd $spice_header $netlist] text names
        set folder [file join $runs [format %02d $k]-[dict get $group cell]-[dict get $group related]-[dict get $group pin]]
        if {[catch {run_deck $folder $text $names} figures]} {
            error "[group_name $group]: $figures"
        }
        set i 0
        foreach point [dict get $group points] {
            if {[catch {point_result $group $figures $i $vdd} result]} {
                error "[group_name $group] at slew [format %.4g [lindex $point 0]] s,\
                    load [format %.4g [lindex $point 1]] F: $result (run folder $folder)"
            }
            dict set simulated $key [point_key $point] $result
            incr i
        }
        incr k
    }
    return $simulated
}

# worst, count, worst per record
proc ::verify::wave::judge {records simulated} {
    set lines {}
    set count 0
    foreach record $records {
        set entries {}
        set edge [dict get $record edge]
        set key [group_key $record]
        set label "[arc_name $record] $edge"
        foreach item [judged_points $record] {
            lassign $item pair point
            lassign $point slew load
            set at "slew [format %.4g $slew] s, load [format %.4g $load] F"
            if {![dict exists $simulated $key [point_key $point] $edge]} {
                error "$label: no simulation at $at"
            }
            set crossings [dict get $simulated $key [point_key $point] $edge]
            dict for {level rows} [dict get $record crossings] {
                if {![dict exists $crossings $level]} {
                    error "$label: no simulated $level % crossing at $at"
                }
                set t_sim [dict get $crossings $level]
                set t_table [interpolate [dict get $record slews] [dict get $record loads] $rows $slew $load]
                lappend entries [dict create level $level slew $slew load $load pair $pair \
                    simulated $t_sim table $t_table ratio [ratio $t_sim $t_table]]
                incr count
            }
        }
        lappend lines [dict merge [dict create arc [arc_name $record] state [dict get $record state] edge $edge \
            words [record_words $record]] [worst $entries]]
    }
    return [list [worst $lines] $count $lines]
}

proc ::verify::wave::line {entry} {
    return [format "# %s (%s) %s: worst level %d %%, slew %.2f ps, load %.2f fF, table %.2f ps, ngspice %.2f ps, ratio %.3f" \
        [dict get $entry arc] [state_label [dict get $entry state]] [dict get $entry edge] [dict get $entry level] \
        [expr {[dict get $entry slew] * 1e12}] [expr {[dict get $entry load] * 1e15}] \
        [expr {[dict get $entry table] * 1e12}] [expr {[dict get $entry simulated] * 1e12}] [dict get $entry ratio]]
}

# the CI list

# PIN=VALUE in pin order, joined by commas, or - for no side input
proc ::verify::wave::state_word {state} {
    if {[dict size $state] == 0} {
        return -
    }
    return [join [lmap {pin value} [lsort -stride 2 $state] {string cat $pin = $value}] ,]
}

# a record's fields in the CI list: cell, related pin, state and edge
proc ::verify::wave::record_words {record} {
    return [list [short_name [dict get $record cell]] [dict get $record related_pin] \
        [state_word [dict get $record state]] [dict get $record edge]]
}

# Indices of the records that a point of the CI list names, each field
# checked against the records of its corner, and its slew and load words
# against the pairs that points makes.
proc ::verify::wave::listed_records {records point} {
    variable pairs
    set indices {}
    for {set i 0} {$i < [llength $records]} {incr i} {
        lappend indices $i
    }
    set where "the tables at [dict get $point corner]"
    foreach field {cell related state edge} name {cell "related pin" state edge} k {0 1 2 3} {
        set word [dict get $point $field]
        set found [lmap i $indices {expr {[lindex [record_words [lindex $records $i]] $k] eq $word ? $i : [continue]}}]
        if {![llength $found]} {
            set known [lsort -unique [lmap i $indices {lindex [record_words [lindex $records $i]] $k}]]
            error "unknown $name \"$word\": $where hold [join $known {, }]"
        }
        set indices $found
        set where [expr {$k == 0 ? "the arcs of $word" : "$where $word"}]
    }
    foreach field {slew load} {
        set word [dict get $point $field]
        if {$word ni {first middle last}} {
            error "unknown $field \"$word\": not first, middle or last"
        }
    }
    set pair [list [dict get $point slew] [dict get $point load]]
    if {$pair ni $pairs} {
        error "slew and load \"[join $pair { }]\" are not a pair of the full run ([join [lmap p $pairs {join $p { }}] {, }])"
    }
    return $indices
}

# the check that read_list makes of each line; lookup gives a corner's records
proc ::verify::wave::check_point {lookup point} {
    set corner [dict get $point corner]
    if {[catch {{*}$lookup $corner} records]} {
        error "corner \"$corner\": $records"
    }
    listed_records $records $point
    return
}

# the records of the cells' tables at a corner, read once
proc ::verify::wave::corner_records {root cells corner} {
    variable known
    set key [list $root $cells $corner]
    if {![dict exists $known $key]} {
        set records {}
        dict for {cell file} [wave_files $root $corner $cells] {
            lappend records {*}[records $file $corner $cell]
        }
        dict set known $key $records
    }
    return [dict get $known $key]
}

# The records that the CI list's points name, each with the points chosen,
# in the order of the full run; a record that no point names is left out.
proc ::verify::wave::select {records file listed} {
    set chosen {}
    foreach point $listed {
        if {[catch {listed_records $records $point} indices]} {
            error "$file:[dict get $point line]: $indices"
        }
        foreach i $indices {
            set record [lindex $records $i]
            dict lappend chosen $i [point_key [list [middle geometric [dict get $record slews] [dict get $point slew]] \
                [middle arithmetic [dict get $record loads] [dict get $point load]]]]
        }
    }
    set kept {}
    set i 0
    foreach record $records {
        if {[dict exists $chosen $i]} {
            set keys [dict get $chosen $i]
            dict set record chosen [lmap item [named_points $record] {
                expr {[point_key [lindex $item 1]] in $keys ? $item : [continue]}
            }]
            lappend kept $record
        }
        incr i
    }
    return $kept
}

# Every record for full, or for {ci FILE POINTS} those that the points of
# the list at the corner name, with the comment that says which.
proc ::verify::wave::sampled {records corner sample} {
    set sample [::verify::sample::at_corner $sample $corner]
    if {$sample eq "full"} {
        return [list $records "# sample full: every point"]
    }
    lassign $sample - file listed
    return [list [select $records $file $listed] "# sample ci: [llength $listed] points of $file at $corner"]
}

# whole bench at one corner, on the crossing tables of each cell: every
# point (full) or the CI list's ({ci FILE POINTS})
proc ::verify::wave::run {corner liberty tables netlist spice_header dir vdd temp {sample full}} {
    set text [read_text $liberty]
    set header [liberty_header $liberty $text]
    foreach {key value} [list nom_voltage $vdd nom_temperature $temp] {
        if {![same [dict get $header $key] $value]} {
            error "$liberty: $key [dict get $header $key] does not match the corner's $value"
        }
    }
    if {![dict size $tables]} {
        error "no cell's crossing tables to judge"
    }
    set records {}
    dict for {cell wave} $tables {
        lappend records {*}[records $wave $corner $cell]
    }
    lassign [sampled $records $corner $sample] records note
    set groups [groups $records $liberty $text $netlist]
    set simulated [simulate $groups $header $corner $vdd $spice_header $netlist $dir]
    lassign [judge $records $simulated] worst count lines

    set out [list "# wave bench at $corner: [join [dict values $tables] {, }] against $liberty,\
        arc edges [llength $records], ngspice decks [dict size $groups] run one after another" $note]
    foreach entry $lines {
        lappend out [line $entry]
    }
    set point [dict create corner $corner]
    foreach field {cell related state edge} word [dict get $worst words] {
        dict set point $field $word
    }
    lassign [dict get $worst pair] slew load
    lappend out "# worst point for the CI list: [join [::verify::sample::words wave [dict merge $point [dict create slew $slew load $load]]] { }]"
    lappend out "crossing_bound_ratio = [format %.4f [dict get $worst ratio]]"
    lappend out "points = $count"
    return $out
}

proc ::verify::wave::main {arguments} {
    global env
    variable root
    lassign [::verify::sample::option $arguments] sample rest
    if {[llength $rest]} {
        error "unknown argument \"[lindex $rest 0]\"; usage: tclsh verify/wave.tcl -sample ci|full"
    }
    signoff_env {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
    set corner $env(SIGNOFF_CORNER)
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set dir [file normalize $env(SIGNOFF_DIR)]
    file mkdir $dir
    set start [clock milliseconds]
    set cells [subckt_names [list $netlist]]
    set tables [wave_files $root $corner $cells]
    if {$sample eq "ci"} {
        set file [::verify::sample::list_file wave $root]
        set listed [::verify::sample::read_list $file wave \
            [list ::verify::wave::check_point [list ::verify::wave::corner_records $root $cells]]]
        set sample [list ci [relative $root $file] $listed]
    }
    set out [run $corner [kit_liberty $corner] $tables $netlist \
        [file normalize $env(SIGNOFF_HEADER)] $dir $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) $sample]
    puts [join [linsert $out end-2 [format "# %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::verify::wave::main $::argv} message]} {
        puts stderr "wave: $message"
        exit 1
    }
}
