package require sha256

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] sample.tcl]

namespace eval ::verify::stage {
    namespace path ::verify

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # judging bounds
    variable bound_pct 5.0
    variable bound_abs 2e-12
    variable ceff_pct 5.0
    variable ceff_abs 0.5e-15

    # kit header attributes
    variable header_keys {
        nom_voltage nom_temperature
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }

    # cells in their ring state
    variable cells {
        sky130_fd_sc_hd__clkinv_1 {input A output Y state {} inverting 1}
        sky130_fd_sc_hd__nand2_4  {input A output Y state {B 1} inverting 1}
    }

    # The middle slew is the midpoint nearest 150 ps. Round the slews to
    # 0.1 ps, so that the prediction gets exactly the slew that ngspice
    # simulates.
    variable slew_middle 150e-12
    variable slew_grain 0.1e-12

    # Take the sweep's range from all the net cases, so that the sweep decks
    # depend neither on the method's figures nor on the class benched. Against
    # 33 loads between these at tt_025C_1v80, the interpolated load was at
    # most 0.46 fF off (at 205 fF) and used at most 0.11 of the Ceff bound.
    variable sweep_count 12
    variable sweep_low 0.5e-15
    variable pin_allowance 15e-15
    variable sweep_margin 1.25

    # stimulus and settling
    variable start 100e-12
    variable hold_fixed 2e-9
    variable hold_ramps 2.0
    variable hold_ohms 60e3
    variable settle_share 0.005

    # On the 20 um lines and tree_uneven at tt, a 5 ps step cap moved no
    # crossing by more than 0.18 ps against 0.5 ps at the two slower slews and
    # 0.15 ps against 0.047 ps at the fastest, where 2 ps moved none by more
    # than 0.03 ps. The load does not raise the step as in the wave bench,
    # because every stage of a deck shares one transient.
    variable steps 20
    variable step_max 5e-12

    variable jobs 2
    variable print_width 12
    variable classes {line tree shielded}

    variable receiver_loads {}
    variable hashes {}
    variable version_text ""
    variable pool
}

# numbers

proc ::verify::stage::number {x} {
    return [format %.6e $x]
}

proc ::verify::stage::spice_value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $text -> mantissa suffix]} {
        error "\"$text\" is not a SPICE value"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# error over bound

proc ::verify::stage::ratio {simulated predicted} {
    variable bound_pct
    variable bound_abs
    foreach value [list $simulated $predicted] {
        if {![real $value]} {
            error "time \"$value\" is not a number"
        }
    }
    return [expr {abs($predicted - $simulated) / max($bound_pct / 100.0 * abs($simulated), $bound_abs)}]
}

proc ::verify::stage::ceff_ratio {reference predicted} {
    variable ceff_pct
    variable ceff_abs
    foreach value [list $reference $predicted] {
        if {![real $value]} {
            error "capacitance \"$value\" is not a number"
        }
    }
    return [expr {abs($predicted - $reference) / max($ceff_pct / 100.0 * abs($reference), $ceff_abs)}]
}

# greatest value, first of ties
proc ::verify::stage::worst {entries key} {
    if {[llength $entries] == 0} {
        error "no point was judged"
    }
    set found {}
    foreach entry $entries {
        set value [dict get $entry $key]
        if {![real $value]} {
            error "$key \"$value\" is not a number"
        }
        if {$found eq "" || $value > [dict get $found $key]} {
            set found $entry
        }
    }
    return $found
}

# Liberty files

proc ::verify::stage::header_text {text} {
    if {[regexp -indices {\n\s*cell\s*\(} $text at]} {
        return [string range $text 0 [lindex $at 0]]
    }
    return $text
}

proc ::verify::stage::attribute {file text key} {
    set found [regexp -all -inline -line "^\\s*$key\\s*:\\s*(\[^;\]*);" [header_text $text]]
    if {[llength $found] == 0} {
        error "$file: no $key in the library header"
    }
    if {[llength $found] > 2} {
        error "$file: $key is set [expr {[llength $found] / 2}] times in the library header"
    }
    return [string trim [lindex $found 1] " \t\""]
}

proc ::verify::stage::liberty_header {file text} {
    variable header_keys
    set header {}
    foreach key $header_keys {
        set value [attribute $file $text $key]
        if {![real $value]} {
            error "$file: $key \"$value\" is not a number"
        }
        dict set header $key $value
    }
    foreach edge {rise fall} {
        set lower [dict get $header slew_lower_threshold_pct_$edge]
        set upper [dict get $header slew_upper_threshold_pct_$edge]
        foreach kind {input output} {
            set level [dict get $header ${kind}_threshold_pct_$edge]
            if {!(0 < $level && $level < 100)} {
                error "$file: ${kind}_threshold_pct_$edge $level is not between 0 and 100"
            }
        }
        if {!(0 <= $lower && $lower < $upper && $upper <= 100)} {
            error "$file: slew thresholds of the $edge edge out of order: $lower to $upper %"
        }
    }
    if {[dict get $header slew_derate_from_library] <= 0} {
        error "$file: slew_derate_from_library [dict get $header slew_derate_from_library] is not positive"
    }
    return $header
}

proc ::verify::stage::time_scale {file text} {
    set value [string tolower [attribute $file $text time_unit]]
    if {![regexp {^([0-9.]+)\s*(fs|ps|ns|us|s)$} $value -> count unit] || ![real $count] || $count <= 0} {
        error "$file: time_unit \"$value\" is not understood"
    }
    return [expr {$count * [dict get {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 s 1.0} $unit]}]
}

# Load each receiver's output with the centre load of its kit grid, because
# an open output switches so fast that the Miller charge through the
# receiver moved clkinv_1's sink slew on a 20 um line from 79.5 to 95.8 ps.
proc ::verify::stage::cap_scale {file text} {
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(ff|pf)"?\s*\)} [string tolower [header_text $text]] -> count unit]
            || ![real $count]} {
        error "$file: capacitive_load_unit is not understood"
    }
    return [expr {$count * ($unit eq "pf" ? 1e-12 : 1e-15)}]
}

proc ::verify::stage::centre_loads {file text names} {
    set scale [cap_scale $file $text]
    set loads {}
    foreach name $names {
        set at [string first "cell (\"$name\")" $text]
        if {$at < 0} {
            error "$file: no cell $name"
        }
        if {![regexp {index_2\s*\(\s*"([^"]*)"} [group_body $text $at "cell $name"] -> axis]} {
            error "$file: cell $name has no index_2"
        }
        set values [lmap value [split $axis ,] {string trim $value}]
        foreach value $values {
            if {![real $value]} {
                error "$file: index_2 of $name holds \"$value\""
            }
        }
        dict set loads $name [expr {[lindex $values [expr {[llength $values] / 2}]] * $scale}]
    }
    return $loads
}

proc ::verify::stage::named_group {file text kind name what} {
    set quoted [regsub -all {\W} $name {\\&}]
    if {![regexp -indices "\\m$kind\\s*\\(\\s*\"?$quoted\"?\\s*\\)\\s*\\\{" $text at]} {
        error "$file: no $what"
    }
    return [group_body $text [lindex $at 0] "$file: $what"]
}

# groups of a kind at any depth
proc ::verify::stage::groups_of {text kind what} {
    set bodies {}
    set i 0
    while {[regexp -indices -start $i "\\m$kind\\s*\\(\[^)\]*\\)\\s*\\\{" $text at]} {
        set body [group_body $text [lindex $at 0] $what]
        lappend bodies $body
        set i [expr {[lindex $at 1] + [string length $body] + 1}]
    }
    return $bodies
}

proc ::verify::stage::pin_value {file text cell pin key} {
    set body [named_group $file $text cell $cell "cell $cell"]
    set body [named_group $file $body pin $pin "pin $pin of $cell"]
    set found [regexp -all -inline -line "^\\s*$key\\s*:\\s*(\[^;\]*);" $body]
    if {[llength $found] != 2} {
        error "$file: pin $pin of $cell has [expr {[llength $found] / 2}] $key lines, not one"
    }
    set value [string trim [lindex $found 1] " \t\""]
    if {![real $value] || $value <= 0} {
        error "$file: $key of $cell $pin \"$value\" is not a positive number"
    }
    return [expr {$value * [cap_scale $file $text]}]
}

# A driver is judged on a net whose wire and receiver pins stay within its
# output's max_capacitance, because its tables end there.
proc ::verify::stage::load_limit {file text cell} {
    variable cells
    return [pin_value $file $text $cell [dict get $cells $cell output] max_capacitance]
}

# wire and the kit's pin capacitance of every sink
proc ::verify::stage::net_load {kit kit_text case} {
    set load [dict get $case wire]
    foreach sink [dict get $case sinks] {
        set load [expr {$load + [pin_value $kit $kit_text [dict get $sink cell] [dict get $sink pin] capacitance]}]
    }
    return $load
}

# Take the ring input's timing group whose when is the ring's side state, or
# the one without a when where none matches.
proc ::verify::stage::arc_slews {file text cell} {
    variable cells
    set input [dict get $cells $cell input]
    set output [dict get $cells $cell output]
    set state [dict get $cells $cell state]
    set scale [time_scale $file $text]
    set body [named_group $file $text cell $cell "cell $cell"]
    set body [named_group $file $body pin $output "pin $output of $cell"]

    set plain {}
    set matched {}
    foreach timing [groups_of $body timing "$file: a timing group of $cell $output"] {
        if {![regexp {(?:^|\n)\s*related_pin\s*:\s*"?([^";]*)"?\s*;} $timing -> related] || $related ne $input} {
            continue
        }
        if {[regexp {(?:^|\n)\s*when\s*:\s*"([^"]*)"\s*;} $timing -> when]} {
            if {[when_state $when] eq [lsort -stride 2 $state]} {
                lappend matched $timing
            }
        } else {
            lappend plain $timing
        }
    }
    set chosen [expr {[llength $matched] ? $matched : $plain}]
    if {[llength $chosen] != 1} {
        error "$file: $cell has [llength $chosen] arcs from $input to $output for [state_label $state], not one"
    }

    set values {}
    foreach {- list} [regexp -all -inline {index_1\s*\(\s*"([^"]*)"\s*\)} [lindex $chosen 0]] {
        foreach word [split [string map {, " "} $list]] {
            if {$word eq ""} {
                continue
            }
            if {![real $word] || $word <= 0} {
                error "$file: $cell $input to $output: index_1 entry \"$word\" is not a positive number"
            }
            lappend values [expr {$word * $scale}]
        }
    }

    set axis {}
    foreach value [lsort -real -unique $values] {
        if {![llength $axis] || $value > [lindex $axis end] * (1.0 + 1e-9)} {
            lappend axis $value
        }
    }
    if {[llength $axis] < 4} {
        error "$file: $cell $input to $output has [llength $axis] input slews, not at least 4"
    }
    return $axis
}

# midpoints of three intervals
proc ::verify::stage::slews {axis} {
    variable slew_middle
    variable slew_grain
    set count [expr {[llength $axis] - 1}]
    if {$count < 3} {
        error "an axis of [llength $axis] slews has fewer than three intervals"
    }
    set middles [lmap a [lrange $axis 0 end-1] b [lrange $axis 1 end] {expr {sqrt($a * $b)}}]
    set nearest 1
    for {set i 1} {$i < $count - 1} {incr i} {
        if {abs(log([lindex $middles $i] / $slew_middle)) < abs(log([lindex $middles $nearest] / $slew_middle))} {
            set nearest $i
        }
    }
    set chosen {}
    foreach i [lsort -integer -unique [list 1 $nearest [expr {$count - 1}]]] {
        set slew [expr {round([lindex $middles $i] / $slew_grain) * $slew_grain}]
        foreach index $axis {
            if {abs($slew - $index) <= 1e-6 * $index} {
                error "input slew [format %.1f [expr {$slew * 1e12}]] ps lies on the index [format %.4g $index] s"
            }
        }
        lappend chosen $slew
    }
    return $chosen
}

# net cases

proc ::verify::stage::read_case {folder name} {
    variable classes
    # case file
    set file [file join $folder $name.net]
    set class ""
    set driver ""
    set sinks {}

    foreach line [split [read_text $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {lindex $line 0} keyword]} {
            error "$file: \"$line\" is not a list"
        }

        switch -- $keyword {
            class {
                if {[llength $line] != 2 || [lindex $line 1] ni $classes} {
                    error "$file: \"$line\" does not name one of the classes [join $classes {, }]"
                }
                set class [lindex $line 1]
            }
            driver - sink {
                lassign $line - instance cell pin
                if {[llength $line] < 4 || ![regexp {^\w+$} $instance] || ![regexp {^\w+$} $cell] || ![regexp {^\w+$} $pin]} {
                    error "$file: \"$line\" does not name an instance, a cell and a pin"
                }
                set entry [dict create instance $instance cell [full_name $cell] pin $pin \
                    port ${instance}_$pin label $instance:$pin]
                if {$keyword eq "driver"} {
                    if {$driver ne ""} {
                        error "$file: a second driver"
                    }
                    set driver $entry
                } else {
                    lappend sinks $entry
                }
            }
            path - via {}
            default {
                error "$file: unknown keyword \"$keyword\""
            }
        }
    }

    foreach {what value} [list class $class driver $driver] {
        if {$value eq ""} {
            error "$file: no $what line"
        }
    }
    if {![llength $sinks]} {
        error "$file: no sink"
    }

    # subcircuit file
    set spice [file join $folder $name.spice]
    set text [regsub -all {\n\+} [read_text $spice] " "]
    set ports ""
    set wire 0.0

    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> found list]} {
            if {$found ne $name || $ports ne ""} {
                error "$spice: subcircuit $found, not one subcircuit $name"
            }
            set ports [regexp -all -inline {\S+} $list]
        } elseif {[regexp -nocase {^\s*c\S*\s+\S+\s+\S+\s+(\S+)\s*$} $line -> value]} {
            set wire [expr {$wire + [spice_value $value]}]
        } elseif {[regexp -nocase {^\s*c} $line]} {
            error "$spice: capacitor line \"$line\" is not NAME NODE NODE VALUE"
        }
    }

    if {$ports eq ""} {
        error "$spice: no subcircuit $name"
    }
    set wanted [list [dict get $driver port] {*}[lmap sink $sinks {dict get $sink port}]]
    if {[lsort $ports] ne [lsort $wanted]} {
        error "$spice: ports [join $ports { }], not the pins [join $wanted { }] of $file"
    }
    if {$wire <= 0} {
        error "$spice: no wire capacitance"
    }
    return [dict create name $name class $class driver $driver sinks $sinks ports $ports wire $wire \
        spice [file normalize $spice] spef [file normalize [file join $folder $name.spef]]]
}

proc ::verify::stage::read_cases {folder} {
    set names [lsort [lmap file [glob -nocomplain -directory $folder *.net] {file rootname [file tail $file]}]]
    if {![llength $names]} {
        error "$folder: no net case"
    }
    return [lmap name $names {read_case $folder $name}]
}

proc ::verify::stage::sweep_loads {cases} {
    variable sweep_count
    variable sweep_low
    variable pin_allowance
    variable sweep_margin
    set heaviest 0.0
    foreach case $cases {
        set heaviest [expr {max($heaviest, [dict get $case wire] + $pin_allowance * [llength [dict get $case sinks]])}]
    }
    set top [expr {$sweep_margin * $heaviest}]
    set loads {}
    for {set i 0} {$i < $sweep_count} {incr i} {
        lappend loads [expr {$sweep_low * pow($top / $sweep_low, double($i) / ($sweep_count - 1))}]
    }
    return $loads
}

# netlist

# Include the cell files, not the sign-off netlist, whose comment names the
# bench, so that the shielded bench runs the stage bench's decks.
proc ::verify::stage::cell_files {netlist} {
    set files {}
    foreach line [split [read_text $netlist] \n] {
        if {[string trim $line] eq "" || [regexp {^\s*\*} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*\.inc\w*\s+("[^"]*"|\S+)\s*$} $line -> name]} {
            error "$netlist: \"$line\" is not an .include line"
        }
        lappend files [file normalize [file join [file dirname $netlist] [string trim $name \"]]]
    }
    if {![llength $files]} {
        error "$netlist: no .include line"
    }
    return $files
}

# Include only the cells that a deck instantiates, so that a change to one
# cell leaves the cache keys of the other decks as they were.
proc ::verify::stage::used_files {files stages} {
    set used {}
    foreach line $stages {
        if {[regexp {^x\S+\s.*\s(\S+)$} $line -> name]} {
            dict set used $name 1
        }
    }
    set kept {}
    foreach file $files {
        foreach name [dict keys $used] {
            if {[regexp -nocase -line "^\\s*\\.subckt\\s+[string map {. \\.} $name]\\s" [read_text $file]]} {
                lappend kept $file
                break
            }
        }
    }
    if {![llength $kept]} {
        error "no cell file defines a subcircuit of the deck"
    }
    return $kept
}

proc ::verify::stage::cell_nodes {cell ports in out} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "$cell has no ring state in the bench"
    }
    return [port_nodes $cell $ports [dict get $cells $cell input] [dict get $cells $cell output] \
        [dict get $cells $cell state] $in $out]
}

# decks

# Run ten steps past t4, because ngspice can end a hair before its stop time.
proc ::verify::stage::timing {header slew load} {
    variable start
    variable hold_fixed
    variable hold_ramps
    variable hold_ohms
    variable steps
    variable step_max
    set tr [ramp $header rise $slew]
    set tf [ramp $header fall $slew]
    set hold [expr {$hold_fixed + $hold_ramps * max($tr, $tf) + $hold_ohms * $load}]
    set t0 $start
    set t1 [expr {$t0 + $tr}]
    set t2 [expr {$t1 + $hold}]
    set t3 [expr {$t2 + $tf}]
    set t4 [expr {$t3 + $hold}]
    set step [expr {min(max($tr, $tf) / $steps, $step_max)}]
    return [dict create t0 $t0 t1 $t1 t2 $t2 t3 $t3 t4 $t4 stop [expr {$t4 + 10.0 * $step}] step $step]
}

proc ::verify::stage::level {vdd header key edge} {
    return [format %.6g [expr {$vdd * [dict get $header ${key}_pct_$edge] / 100.0}]]
}

# output edges per input edge
proc ::verify::stage::output_edges {driver} {
    variable cells
    return [expr {[dict get $cells $driver inverting] ? {fall rise} : {rise fall}}]
}

# nodes: p pin, s sink, l lumped load, o receiver output
proc ::verify::stage::deck {kind driver items slews header corner vdd spice_header cell_files} {
    variable receiver_loads
    variable root
    variable cells
    variable pin_allowance
    variable print_width
    set ports [subckt_ports $cell_files $driver]
    set stages {}
    set wires {}
    set pins {}
    set sinks {}
    set senses {}
    set load 0.0

    # stages
    set k 0
    foreach item $items {
        if {$kind eq "sweep"} {
            lappend stages "xd$k [join [cell_nodes $driver $ports in l$k] { }] $driver"
            lappend stages "c$k l$k 0 [number $item]"
            lappend pins l$k
            set load [expr {max($load, $item)}]
        } else {
            set receivers {}
            lappend wires ".include \"[dict get $item spice]\""
            lappend stages "* [dict get $item name]"
            lappend stages "xd$k [join [cell_nodes $driver $ports in p$k] { }] $driver"
            lappend stages "vs$k p$k w$k 0"
            set map [list [dict get $item driver port] w$k]
            set j 0
            foreach sink [dict get $item sinks] {
                lappend map [dict get $sink port] s${k}_$j
                set cell [dict get $sink cell]
                if {![dict exists $cells $cell] || [dict get $sink pin] ne [dict get $cells $cell input]} {
                    error "[dict get $item name]: sink [dict get $sink label] is not the ring input of $cell"
                }
                lappend receivers "xr${k}_$j [join [cell_nodes $cell [subckt_ports $cell_files $cell] s${k}_$j o${k}_$j] { }] $cell"
                lappend receivers "cr${k}_$j o${k}_$j 0 [number [dict get $receiver_loads $cell]]"
                lappend sinks s${k}_$j
                incr j
            }

            lappend stages "xw$k [join [lmap port [dict get $item ports] {dict get $map $port}] { }] [dict get $item name]"
            lappend stages {*}$receivers
            lappend pins p$k
            lappend senses $k
            set load [expr {max($load, [dict get $item wire] + $pin_allowance * $j)}]
        }
        incr k
    }

    # one transient a slew, and its measures
    lassign [output_edges $driver] first second
    set runs {}
    set names {}
    set s 0
    foreach slew $slews {
        set times [timing $header $slew $load]
        dict with times {}
        set t t$s
        set printed [list ${t}_i1 ${t}_i2]

        # stimulus and input crossings
        lappend runs "* slew [format %.1f [expr {$slew * 1e12}]] ps"
        lappend runs "alter @vin\[pwl\] = \[ 0 0 [number $t0] 0 [number $t1] $vdd [number $t2] $vdd [number $t3] 0 \]"
        lappend runs "tran [number $step] [number $stop] 0 [number $step]"
        lappend runs "meas tran ${t}_i1 when v(in)=[level $vdd $header input_threshold rise] rise=1 td=0"
        lappend runs "meas tran ${t}_i2 when v(in)=[level $vdd $header input_threshold fall] fall=1 td=[number $t2]"

        # driver pin, charge and sinks
        foreach edge [list $first $second] n {1 2} from [list $t0 $t2] {
            foreach node $pins {
                lappend runs "meas tran ${t}_${node}_m$n when v($node)=[level $vdd $header output_threshold $edge] $edge=1 td=[number $from]"
                lappend printed ${t}_${node}_m$n
            }
            foreach k $senses {
                lappend runs "meas tran ${t}_q${k}_$n integ i(vs$k) from=[number $from] to=\$&${t}_p${k}_m$n"
                lappend printed ${t}_q${k}_$n
            }
            foreach node $sinks {
                foreach name {m l u} key {output_threshold slew_lower_threshold slew_upper_threshold} {
                    lappend runs "meas tran ${t}_${node}_$name$n when v($node)=[level $vdd $header $key $edge] $edge=1 td=[number $from]"
                    lappend printed ${t}_${node}_$name$n
                }
            }
        }

        # settle checks
        foreach node [concat $pins $sinks] {
            foreach n {0 1 2} at [list $t0 $t2 $t4] {
                lappend runs "meas tran ${t}_${node}_v$n find v($node) at=[number $at]"
                lappend printed ${t}_${node}_v$n
            }
        }

        for {set i 0} {$i < [llength $printed]} {incr i $print_width} {
            lappend runs "print [join [lrange $printed $i [expr {$i + $print_width - 1}]] { }] >> figures.txt"
        }
        lappend names {*}$printed
        incr s
    }

    # deck text
    set saved [list in {*}$pins {*}$sinks {*}[lmap k $senses {string cat vs$k #branch}]]
    set save {}
    for {set i 0} {$i < [llength $saved]} {incr i 20} {
        lappend save "save [join [lrange $saved $i [expr {$i + 19}]] { }]"
    }
    set title [expr {$kind eq "sweep" ? "[short_name $driver] into [llength $items] lumped loads"
        : "[short_name $driver] driving [join [lmap item $items {dict get $item name}] {, }]"}]
    set template [read_text [file join $root verify stage.sp.tpl]]
    set text [string map [list @TITLE@ $title @CORNER@ $corner @HEADER@ $spice_header \
        @CELLS@ [join [lmap file [used_files $cell_files $stages] {string cat ".include \"$file\""}] \n] @WIRES@ [join $wires \n] \
        @VDD@ $vdd @STAGES@ [join $stages \n] @SAVE@ [join $save \n] @RUNS@ [join $runs \n]] $template]
    if {[regexp {@[A-Z]+@} $text left]} {
        error "deck template: $left is not filled"
    }
    return [dict create text $text names $names]
}

# cache key

proc ::verify::stage::version {} {
    variable version_text
    if {$version_text eq ""} {
        set version_text [ngspice_version]
    }
    return $version_text
}

# Hash a .lib line only where it names a file and a section, because one
# with a section alone opens that section.
proc ::verify::stage::hashed {text dir visiting} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.(inc\w*|lib)\s+)("[^"]*"|[^\s"]+)(.*)$} $line -> head command name tail]
                && ([string match -nocase inc* $command] || [regexp {^\s+\S} $tail])} {
            set path [file normalize [file join $dir [string trim $name \"]]]
            set line $head[file_hash $path $visiting]$tail
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc ::verify::stage::file_hash {path {visiting {}}} {
    variable hashes
    if {[dict exists $hashes $path]} {
        return [dict get $hashes $path]
    }
    if {![file isfile $path]} {
        error "included file $path is missing"
    }
    if {$path in $visiting} {
        error "included file $path includes itself"
    }
    set channel [open $path rb]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set hash [sha2::sha256 -hex [hashed $text [file dirname $path] [linsert $visiting end $path]]]
    dict set hashes $path $hash
    return $hash
}

proc ::verify::stage::deck_key {text} {
    return [sha2::sha256 -hex [encoding convertto utf-8 "[version]\n[hashed $text [pwd] {}]"]]
}

# ngspice runs

proc ::verify::stage::figures {text names} {
    lassign [parse_figures $text $names] figures problems
    if {[llength $problems]} {
        error [summary $problems]
    }
    return $figures
}

# cached or run, jobs at a time
proc ::verify::stage::simulate {decks dir cache} {
    variable pool
    variable jobs
    array unset pool
    array set pool [list queue {} active 0 results {} failures {} hits 0 runs 0 decks $decks]
    set runs [file join $dir runs]
    file delete -force $runs
    file mkdir $runs $cache

    set i 0
    foreach deck $decks {
        set entry [file join $cache [deck_key [dict get $deck text]]]
        lset pool(decks) $i [dict merge $deck [dict create entry $entry \
            folder [file join $runs [format %02d $i]-[dict get $deck name]]]]
        if {[file isfile $entry] && ![catch {figures [read_text $entry] [dict get $deck names]} found]} {
            dict set pool(results) $i $found
            incr pool(hits)
        } else {
            lappend pool(queue) $i
        }
        incr i
    }

    # run the queue
    while {[llength $pool(queue)] || $pool(active)} {
        while {[llength $pool(queue)] && $pool(active) < $jobs} {
            set pool(queue) [lassign $pool(queue) i]
            start $i
        }
        if {$pool(active)} {
            vwait ::verify::stage::pool(active)
        }
    }
    if {[llength $pool(failures)]} {
        error [join $pool(failures) \n]
    }
    return [lmap i [lsort -integer [dict keys $pool(results)]] {dict get $pool(results) $i}]
}

proc ::verify::stage::start {i} {
    variable pool
    set deck [lindex $pool(decks) $i]
    set folder [dict get $deck folder]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [dict get $deck text]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list ngspice -n -b deck.sp </dev/null 2>@1] r]
    } on error {message} {
        lappend pool(failures) "[dict get $deck name]: ngspice does not run: $message (run folder $folder)"
        return
    } finally {
        cd $here
    }
    incr pool(runs)
    incr pool(active)
    set pool(log,$i) ""
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::verify::stage::collect $pipe $i]
}

proc ::verify::stage::collect {pipe i} {
    variable pool
    append pool(log,$i) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    set deck [lindex $pool(decks) $i]
    set folder [dict get $deck folder]
    set problems {}
    fconfigure $pipe -blocking 1
    try {
        close $pipe
    } trap CHILDSTATUS {message options} {
        lappend problems "ngspice exit status [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        lappend problems "ngspice: $message"
    }

    try {
        set channel [open [file join $folder ngspice.log] w]
        puts -nonewline $channel $pool(log,$i)
        close $channel
        lappend problems {*}[log_problems $pool(log,$i)]
        set text ""
        if {[file isfile [file join $folder figures.txt]]} {
            set text [read_text [file join $folder figures.txt]]
        }
        if {[catch {figures $text [dict get $deck names]} found]} {
            lappend problems $found
        }

        if {[llength $problems]} {
            lappend pool(failures) "[dict get $deck name]: [summary $problems] (run folder $folder)"
        } else {
            set entry [dict get $deck entry]
            set channel [open $entry.[pid] w]
            dict for {name value} $found {
                puts $channel "$name = $value"
            }
            close $channel
            file rename -force $entry.[pid] $entry
            dict set pool(results) $i $found
        }
    } on error {message} {
        lappend pool(failures) "[dict get $deck name]: $message (run folder $folder)"
    }

    unset pool(log,$i)
    incr pool(active) -1
}

# figures of the runs

proc ::verify::stage::settled {figures name rail vdd what} {
    variable settle_share
    set v [dict get $figures $name]
    if {abs($v - $rail) > $settle_share * $vdd} {
        error "$what not settled: [format %.4f $v] V against [format %.4f $rail] V"
    }
}

proc ::verify::stage::check_settled {figures t node driver vdd what} {
    variable cells
    set high [dict get $cells $driver inverting]
    foreach n {0 1 2} value [list $high [expr {!$high}] $high] when {
            "before the first input edge" "before the second input edge" "at the end"} {
        settled $figures ${t}_${node}_v$n [expr {$value ? $vdd : 0.0}] $vdd "$what $when"
    }
}

# driver-pin delays by slew and edge
proc ::verify::stage::sweep_result {figures driver loads slews vdd} {
    set result {}
    lassign [output_edges $driver] first second
    foreach s [lsearch -all $slews *] {
        set t t$s
        foreach k [lsearch -all $loads *] {
            check_settled $figures $t l$k $driver $vdd \
                "[short_name $driver] into [format %.3f [expr {[lindex $loads $k] * 1e15}]] fF at slew [format %.1f [expr {[lindex $slews $s] * 1e12}]] ps:"
            foreach edge [list $first $second] n {1 2} {
                set delays [expr {[dict exists $result $s $edge] ? [dict get $result $s $edge] : {}}]
                dict set result $s $edge [linsert $delays end [expr {[dict get $figures ${t}_l${k}_m$n] - [dict get $figures ${t}_i$n]}]]
            }
        }
    }
    return $result
}

# results by net, slew and edge
proc ::verify::stage::net_result {figures driver cases slews header vdd} {
    set result {}
    set derate [dict get $header slew_derate_from_library]
    lassign [output_edges $driver] first second
    foreach s [lsearch -all $slews *] {
        set t t$s
        set k 0
        foreach case $cases {
            set at "[short_name $driver] driving [dict get $case name] at slew [format %.1f [expr {[lindex $slews $s] * 1e12}]] ps:"
            check_settled $figures $t p$k $driver $vdd "$at driver pin"
            foreach edge [list $first $second] n {1 2} {
                set in [dict get $figures ${t}_i$n]
                set entry [dict create pin [expr {[dict get $figures ${t}_p${k}_m$n] - $in}] \
                    charge [expr {abs([dict get $figures ${t}_q${k}_$n])}] sinks {}]
                set j 0
                foreach sink [dict get $case sinks] {
                    set node s${k}_$j
                    if {$n == 1} {
                        check_settled $figures $t $node $driver $vdd "$at sink [dict get $sink label]"
                    }
                    set lower [dict get $figures ${t}_${node}_l$n]
                    set upper [dict get $figures ${t}_${node}_u$n]
                    dict set entry sinks [dict get $sink label] [dict create \
                        delay [expr {[dict get $figures ${t}_${node}_m$n] - $in}] \
                        slew [expr {abs($upper - $lower) / $derate}]]
                    incr j
                }
                dict set result [dict get $case name] $s $edge $entry
            }
            incr k
        }
    }
    return $result
}

# monotone cubic, Fritsch and Carlson slopes
proc ::verify::stage::reference_ceff {loads delays delay} {
    set n [llength $loads]
    if {$n < 3 || [llength $delays] != $n} {
        error "a sweep of [llength $loads] loads and [llength $delays] delays"
    }
    foreach a [lrange $delays 0 end-1] b [lrange $delays 1 end] c [lrange $loads 0 end-1] d [lrange $loads 1 end] {
        if {![real $a] || ![real $b] || $b <= $a || $d <= $c} {
            error "the sweep's delays do not rise with its loads: [join [lmap x $delays {format %.4g $x}] {, }] s"
        }
    }
    if {![real $delay] || $delay < [lindex $delays 0] || $delay > [lindex $delays end]} {
        error "driver-pin delay [format %.4g $delay] s lies outside the sweep's\
            [format %.4g [lindex $delays 0]] to [format %.4g [lindex $delays end]] s"
    }

    # secant slopes
    set h {}
    set slopes {}
    for {set i 0} {$i < $n - 1} {incr i} {
        lappend h [expr {[lindex $delays $i+1] - [lindex $delays $i]}]
        lappend slopes [expr {([lindex $loads $i+1] - [lindex $loads $i]) / [lindex $h end]}]
    }

    # tangents
    set tangents {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i == 0 || $i == $n - 1} {
            set m [end_tangent $h $slopes [expr {$i == 0 ? 0 : $n - 2}] [expr {$i == 0 ? 1 : -1}]]
        } else {
            set h0 [lindex $h $i-1]
            set h1 [lindex $h $i]
            set w1 [expr {2.0 * $h1 + $h0}]
            set w2 [expr {$h1 + 2.0 * $h0}]
            set m [expr {($w1 + $w2) / ($w1 / [lindex $slopes $i-1] + $w2 / [lindex $slopes $i])}]
        }
        lappend tangents $m
    }

    # interpolate
    set i 0
    while {$i < $n - 2 && $delay > [lindex $delays $i+1]} {
        incr i
    }
    set width [lindex $h $i]
    set u [expr {($delay - [lindex $delays $i]) / $width}]
    set y0 [lindex $loads $i]
    set y1 [lindex $loads $i+1]
    set m0 [expr {[lindex $tangents $i] * $width}]
    set m1 [expr {[lindex $tangents $i+1] * $width}]
    return [expr {(2.0 * $u**3 - 3.0 * $u**2 + 1.0) * $y0 + ($u**3 - 2.0 * $u**2 + $u) * $m0
        + (-2.0 * $u**3 + 3.0 * $u**2) * $y1 + ($u**3 - $u**2) * $m1}]
}

# three-point end slope
proc ::verify::stage::end_tangent {h slopes i step} {
    set h0 [lindex $h $i]
    set h1 [lindex $h $i+$step]
    set d0 [lindex $slopes $i]
    set d1 [lindex $slopes $i+$step]
    set m [expr {((2.0 * $h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
    if {$m * $d0 <= 0} {
        return 0.0
    }
    if {$d0 * $d1 <= 0 && abs($m) > 3.0 * abs($d0)} {
        return [expr {3.0 * $d0}]
    }
    return $m
}

# predictions

proc ::verify::stage::unit_scale {unit} {
    set scales {fs 1e-15 ps 1e-12 ns 1e-9 s 1.0 ff 1e-15 pf 1e-12 f 1.0 ohm 1.0 kohm 1e3}
    set key [string tolower $unit]
    if {![dict exists $scales $key]} {
        error "unit \"$unit\" is not understood"
    }
    return [dict get $scales $key]
}

# slew names the sink slew
proc ::verify::stage::columns {words} {
    set columns {}
    set seen {}
    foreach word $words {
        if {![regexp {^([a-z_0-9]+)(?:/(\w+))?$} $word -> name unit]} {
            error "column \"$word\" is not NAME or NAME/UNIT"
        }
        dict incr seen $name
        if {[dict get $seen $name] > 1} {
            error "column $name appears [dict get $seen $name] times"
        }
        if {$name eq "slew"} {
            set name sink_slew
        }
        set scale ""
        if {$unit ne ""} {
            set scale [unit_scale $unit]
        }
        lappend columns [list $name $scale]
    }
    set names [lmap column $columns {lindex $column 0}]
    foreach name {net driver input_slew edge sink ceff gate delay sink_slew textbook_delay textbook_slew} {
        if {$name ni $names} {
            error "no column [string map {sink_slew slew} $name]"
        }
    }
    foreach name {input_slew ceff gate delay sink_slew textbook_delay textbook_slew} {
        if {[lindex $columns [lsearch $names $name] 1] eq ""} {
            error "column [string map {sink_slew slew} $name] has no unit"
        }
    }
    return $columns
}

# rows by net, slew, edge and sink
proc ::verify::stage::predictions {text driver cases slews} {
    set short [short_name $driver]
    set named {}
    foreach case $cases {
        dict set named [dict get $case name] $case
    }

    set columns {}
    set rows {}
    set n 0
    # rows of otter stage
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq "" || [regexp {^\s*#} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {![llength $columns]} {
            if {[catch {columns $words} columns]} {
                error "otter stage header: $columns"
            }
            continue
        }

        if {[llength $words] != [llength $columns]} {
            error "otter stage line $n has [llength $words] fields, not [llength $columns]: $line"
        }
        set row {}
        foreach word $words column $columns {
            lassign $column name scale
            if {$name in {net driver edge sink fit range}} {
                dict set row $name $word
            } elseif {![real $word]} {
                error "otter stage line $n: $name \"$word\" is not a number"
            } else {
                dict set row $name [expr {$scale eq "" ? $word : $word * $scale}]
            }
        }

        if {[dict get $row driver] ne $short} {
            error "otter stage line $n: driver [dict get $row driver], not $short"
        }
        if {![dict exists $named [dict get $row net]]} {
            error "otter stage line $n: net [dict get $row net] was not asked for"
        }
        set case [dict get $named [dict get $row net]]
        if {[dict get $row edge] ni {rise fall}} {
            error "otter stage line $n: edge \"[dict get $row edge]\" is not rise or fall"
        }
        if {[dict get $row sink] ni [lmap sink [dict get $case sinks] {dict get $sink label}]} {
            error "otter stage line $n: net [dict get $row net] has no sink [dict get $row sink]"
        }

        set s ""
        foreach slew $slews i [lsearch -all $slews *] {
            if {abs([dict get $row input_slew] - $slew) <= max(1e-4 * $slew, 1e-14)} {
                set s $i
            }
        }
        if {$s eq ""} {
            error "otter stage line $n: input slew [format %.4g [dict get $row input_slew]] s was not asked for"
        }

        set key [list [dict get $row net] $s [dict get $row edge] [dict get $row sink]]
        if {[dict exists $rows {*}$key]} {
            error "otter stage line $n repeats [join $key { }]"
        }
        dict set rows {*}$key $row
    }
    if {![llength $columns]} {
        error "otter stage printed no header"
    }

    # every row once, one Ceff a net
    set missing {}
    foreach case $cases {
        foreach s [lsearch -all $slews *] {
            foreach edge {rise fall} {
                set ceff ""
                foreach sink [dict get $case sinks] {
                    set key [list [dict get $case name] $s $edge [dict get $sink label]]
                    if {![dict exists $rows {*}$key]} {
                        lappend missing "[dict get $case name] [format %.1f [expr {[lindex $slews $s] * 1e12}]] ps $edge [dict get $sink label]"
                        continue
                    }
                    set value [dict get $rows {*}$key ceff]
                    if {$ceff eq ""} {
                        set ceff $value
                    } elseif {abs($value - $ceff) > 1e-6 * abs($ceff)} {
                        error "otter stage: [lrange $key 0 2] has Ceff [format %.4g $ceff] and [format %.4g $value] F on its sinks"
                    }
                }
            }
        }
    }
    if {[llength $missing]} {
        error "otter stage has no row for [summary $missing]"
    }
    return $rows
}

proc ::verify::stage::predict {program corner driver slews cases dir} {
    set short [short_name $driver]
    set out [file join $dir otter-$short.txt]
    set err [file join $dir otter-$short.err]
    set command [list $program stage -corner $corner -driver $short \
        -slew [join [lmap slew $slews {format %.1fps [expr {$slew * 1e12}]}] ,] {*}[lmap case $cases {dict get $case spef}]]
    if {[catch {exec {*}$command >$out 2>$err} message options]} {
        set stderr [expr {[file isfile $err] ? [string trim [read_text $err]] : ""}]
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit status [lindex $code 2]" : $message}]
        error "otter stage for $short: $status: $stderr"
    }
    if {[catch {predictions [read_text $out] $driver $cases $slews} rows]} {
        error "$rows (output in $out)"
    }
    return $rows
}

# judging

proc ::verify::stage::ps {seconds {digits 2}} {
    return [format %.${digits}f [expr {$seconds * 1e12}]]
}

proc ::verify::stage::ff {farads} {
    return [format %.3f [expr {$farads * 1e15}]]
}

proc ::verify::stage::judge {points cases slews loads sweeps simulated predicted vdd} {
    set named {}
    foreach case $cases {
        dict set named [dict get $case name] $case
    }
    set judged {}
    set ceffs {}
    foreach chosen $points {
        dict with chosen {}
        set short [short_name $driver]
        set case [dict get $named $net]
        set value [lindex [dict get $slews $driver] $slew]
        set where [dict create driver $short net $net class [dict get $case class] slew $value index $slew edge $edge]
        set sim [dict get $simulated $driver $net $slew $edge]
        set rows [dict get $predicted $driver $net $slew $edge]
        set first [lindex [dict values $rows] 0]
        set method [dict get $first ceff]
        if {[catch {reference_ceff $loads [dict get $sweeps $driver $slew $edge] [dict get $sim pin]} reference]} {
            error "$short driving $net at [ps $value 1] ps, $edge: $reference"
        }

        # Ceff once a net
        set ceff [dict merge $where [dict create reference $reference method $method \
            charge [expr {[dict get $sim charge] / (0.5 * $vdd)}] ratio [ceff_ratio $reference $method] \
            pin [dict get $sim pin] gate [dict get $first gate]]]
        lappend ceffs $ceff

        # delay and slew at each sink
        foreach sink [dict get $case sinks] {
            set label [dict get $sink label]
            set delay [dict get $sim sinks $label delay]
            set sink_slew [dict get $sim sinks $label slew]
            set row [dict get $rows $label]
            set point [dict merge $where [dict create sink $label \
                delay $delay method_delay [dict get $row delay] textbook_delay [dict get $row textbook_delay] \
                sink_slew $sink_slew method_slew [dict get $row sink_slew] textbook_slew [dict get $row textbook_slew] \
                delay_ratio [ratio $delay [dict get $row delay]] slew_ratio [ratio $sink_slew [dict get $row sink_slew]] \
                textbook_delay_ratio [ratio $delay [dict get $row textbook_delay]] \
                textbook_slew_ratio [ratio $sink_slew [dict get $row textbook_slew]] \
                reference $reference method_ceff $method charge [dict get $ceff charge]]]
            dict set point ratio [expr {max([dict get $point delay_ratio], [dict get $point slew_ratio])}]
            lappend judged $point
        }
    }
    return [list $judged $ceffs]
}

proc ::verify::stage::where {entry} {
    set text "[dict get $entry driver] [dict get $entry net]"
    if {[dict exists $entry sink]} {
        append text " [dict get $entry sink]"
    }
    return "$text [dict get $entry edge] [ps [dict get $entry slew] 1] ps"
}

proc ::verify::stage::worst_line {entries key} {
    set entry [worst $entries $key]
    return "[format %.3f [dict get $entry $key]] ([where $entry])"
}

# worst points as comment lines
proc ::verify::stage::report {points ceffs drivers cases} {
    variable classes
    set lines {}
    foreach driver $drivers {
        foreach case $cases {
            set match [list driver [short_name $driver] net [dict get $case name]]
            set mine [lmap entry $points {expr {[dict_match $entry $match] ? $entry : [continue]}}]
            set own [lmap entry $ceffs {expr {[dict_match $entry $match] ? $entry : [continue]}}]
            if {![llength $own]} {
                continue
            }
            set p [worst $mine ratio]
            set c [worst $own ratio]
            lappend lines [format "# %s %s (%s): worst point %s %s %s ps: delay ngspice %s, method %s, textbook %s ps, ratio %.3f;\
                slew ngspice %s, method %s, textbook %s ps, ratio %.3f; Ceff reference %s, method %s, charge %s fF;\
                worst Ceff ratio %.3f (%s %s ps: reference %s, method %s, charge %s fF; driver-pin delay ngspice %s, method %s ps)" \
                [dict get $p driver] [dict get $p net] [dict get $p class] [dict get $p sink] [dict get $p edge] [ps [dict get $p slew] 1] \
                [ps [dict get $p delay]] [ps [dict get $p method_delay]] [ps [dict get $p textbook_delay]] [dict get $p delay_ratio] \
                [ps [dict get $p sink_slew]] [ps [dict get $p method_slew]] [ps [dict get $p textbook_slew]] [dict get $p slew_ratio] \
                [ff [dict get $p reference]] [ff [dict get $p method_ceff]] [ff [dict get $p charge]] \
                [dict get $c ratio] [dict get $c edge] [ps [dict get $c slew] 1] \
                [ff [dict get $c reference]] [ff [dict get $c method]] [ff [dict get $c charge]] \
                [ps [dict get $c pin]] [ps [dict get $c gate]]]
        }
    }

    foreach class $classes {
        set mine [lmap entry $points {expr {[dict get $entry class] eq $class ? $entry : [continue]}}]
        set own [lmap entry $ceffs {expr {[dict get $entry class] eq $class ? $entry : [continue]}}]
        if {![llength $mine]} {
            continue
        }
        lappend lines "# class $class, method: delay [worst_line $mine delay_ratio], slew [worst_line $mine slew_ratio],\
            Ceff [worst_line $own ratio]"
        lappend lines "# class $class, textbook two-step: delay [worst_line $mine textbook_delay_ratio],\
            slew [worst_line $mine textbook_slew_ratio]"
    }
    return $lines
}

proc ::verify::stage::dict_match {entry pairs} {
    foreach {key value} $pairs {
        if {[dict get $entry $key] ne $value} {
            return 0
        }
    }
    return 1
}

# points

# Every driver on every net of the class within its max_capacitance, and a
# shielded case with the driver that it names alone, at each off-grid slew
# and both edges. Pairs beyond the limit are returned apart.
proc ::verify::stage::candidates {drivers cases class slews limits loads} {
    set points {}
    set beyond {}
    foreach driver $drivers {
        foreach case $cases {
            if {$class eq "shielded" && [dict get $case driver cell] ne $driver} {
                continue
            }
            set net [dict get $case name]
            if {[dict get $loads $net] > [dict get $limits $driver]} {
                lappend beyond [list $driver $net [dict get $loads $net] [dict get $limits $driver]]
                continue
            }
            foreach s [lsearch -all [dict get $slews $driver] *] {
                foreach edge {rise fall} {
                    lappend points [dict create driver $driver net $net slew $s edge $edge]
                }
            }
        }
    }
    return [list $points $beyond]
}

proc ::verify::stage::check_line {project nets point} {
    variable cells
    dict with point {}
    ::verify::sample::check_corner $project $corner
    if {![regexp {^\w+$} $driver] || ![dict exists $cells [full_name $driver]]} {
        error "unknown driver \"$driver\""
    }
    if {$net ni $nets} {
        error "unknown net \"$net\""
    }
    if {$slew ni {0 1 2}} {
        error "slew index \"$slew\" is not 0, 1 or 2"
    }
    if {$edge ni {rise fall}} {
        error "edge \"$edge\" is not rise or fall"
    }
}

# the listed points at the corner, each a point of the full run
proc ::verify::stage::listed {file bench project corner cases candidates} {
    set nets [lmap case $cases {dict get $case name}]
    lassign [::verify::sample::at_corner [list ci $file [::verify::sample::read_list $file $bench \
        [list ::verify::stage::check_line $project $nets]]] $corner] - - points
    set known {}
    foreach point $candidates {
        dict set known [dict values $point] 1
    }
    return [lmap point $points {
        set chosen [dict create driver [full_name [dict get $point driver]] net [dict get $point net] \
            slew [dict get $point slew] edge [dict get $point edge]]
        if {![dict exists $known [dict values $chosen]]} {
            error "$file:[dict get $point line]: [dict get $point driver] on [dict get $point net] at slew index\
                [dict get $point slew] is not a point of the full run at $corner"
        }
        set chosen
    }]
}

# the worst line of the bench, over delay, slew and Ceff
proc ::verify::stage::worst_words {corner points ceffs} {
    set entry [worst [concat $points $ceffs] ratio]
    return [list $corner [dict get $entry driver] [dict get $entry net] [dict get $entry index] [dict get $entry edge]]
}

# whole bench at one corner

proc ::verify::stage::run {settings} {
    variable cells
    variable pool
    variable jobs
    foreach key {corner vdd temp header_file netlist dir class nets otter kit project cache sample list} {
        if {![dict exists $settings $key]} {
            error "bench setting $key is missing"
        }
    }
    dict with settings {}
    foreach {name value} [list SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp] {
        if {![real $value]} {
            error "$name \"$value\" is not a number"
        }
    }
    if {$sample ni {ci full}} {
        error "sample \"$sample\" is not ci or full"
    }

    set kit_text [read_text $kit]
    set header [liberty_header $kit $kit_text]
    foreach {key value} [list nom_voltage $vdd nom_temperature $temp] {
        set found [dict get $header $key]
        if {abs($found - $value) > 1e-9 * max(1.0, abs($value))} {
            error "$kit: $key $found does not match the corner's $value"
        }
    }

    variable receiver_loads [centre_loads $kit $kit_text [dict keys $cells]]
    set all [read_cases $nets]
    set cases $all
    if {$class ne ""} {
        set cases [lmap case $all {expr {[dict get $case class] eq $class ? $case : [continue]}}]
        if {![llength $cases]} {
            error "$nets: no net case of class $class"
        }
    }
    set loads [sweep_loads $all]
    set files [cell_files $netlist]
    set drivers [dict keys $cells]

    # driver tables and limits, net loads
    set libraries {}
    set slews {}
    set limits {}
    foreach driver $drivers {
        set liberty [table_file $project $corner $driver lib]
        set text [read_text $liberty]
        dict set libraries $driver $liberty
        dict set slews $driver [slews [arc_slews $liberty $text $driver]]
        dict set limits $driver [load_limit $liberty $text $driver]
    }
    set net_loads {}
    foreach case $cases {
        dict set net_loads [dict get $case name] [net_load $kit $kit_text $case]
    }

    # points
    lassign [candidates $drivers $cases $class $slews $limits $net_loads] every beyond
    set bench [expr {$class eq "" ? "stage" : $class}]
    set points [expr {$sample eq "full" ? $every : [listed $list $bench $project $corner $cases $every]}]
    set used {}
    set driven {}
    foreach point $points {
        dict with point {}
        dict set used $driver $slew $net 1
        dict set driven $driver $net 1
    }

    set predicted {}
    foreach driver [dict keys $used] {
        set mine [lmap case $cases {expr {[dict exists $driven $driver [dict get $case name]] ? $case : [continue]}}]
        dict set predicted $driver [predict $otter $corner $driver [dict get $slews $driver] $mine $dir]
    }

    # One deck a driver, slew and group of nets holds the nets judged at
    # that slew, and the shielded cases have decks of their own, so that the
    # stage and shielded benches share their decks where their points meet.
    set decks {}
    foreach driver [dict keys $used] {
        set axis [dict get $slews $driver]
        foreach s [lsort -integer [dict keys [dict get $used $driver]]] {
            set here [dict get $used $driver $s]
            set chosen [lmap case $cases {expr {[dict exists $here [dict get $case name]] ? $case : [continue]}}]
            set shielded [lmap case $chosen {expr {[dict get $case class] eq "shielded" ? $case : [continue]}}]
            set others [lmap case $chosen {expr {[dict get $case class] ne "shielded" ? $case : [continue]}}]
            foreach {name items} [list nets $others shielded $shielded] {
                if {[llength $items]} {
                    lappend decks [dict merge [deck nets $driver $items [list [lindex $axis $s]] $header $corner $vdd $header_file $files] \
                        [dict create name [short_name $driver]-$name-s$s kind nets driver $driver items $items slew $s]]
                }
            }
        }
        lappend decks [dict merge [deck sweep $driver $loads $axis $header $corner $vdd $header_file $files] \
            [dict create name [short_name $driver]-sweep kind sweep driver $driver items $loads]]
    }
    set results [simulate $decks $dir $cache]

    set simulated {}
    set sweeps {}
    foreach deck $decks figures $results {
        set driver [dict get $deck driver]
        set axis [dict get $slews $driver]
        if {[dict get $deck kind] eq "sweep"} {
            dict set sweeps $driver [sweep_result $figures $driver $loads $axis $vdd]
        } else {
            set s [dict get $deck slew]
            dict for {net entry} [net_result $figures $driver [dict get $deck items] [list [lindex $axis $s]] $header $vdd] {
                dict set simulated $driver $net $s [dict get $entry 0]
            }
        }
    }
    lassign [judge $points $cases $slews $loads $sweeps $simulated $predicted $vdd] judged ceffs

    # report
    set counts [lmap name $::verify::stage::classes {
        set count [llength [lsearch -all -index 1 [lmap case $cases {list x [dict get $case class]}] $name]]
        expr {$count ? "$name $count" : [continue]}
    }]
    set out [list "# $bench bench at $corner: [llength $cases] net cases\
        ([join $counts {, }]) from $nets, drivers [join [lmap driver [dict keys $used] {short_name $driver}] { and }]"]
    if {$sample eq "full"} {
        lappend out "# sample full: every point, [llength $points] lines of driver, net, slew and edge"
    } else {
        lappend out "# sample ci: [llength $points] lines of $list at $corner, of [llength $every] in the full run"
    }
    foreach item $beyond {
        lassign $item driver net load limit
        lappend out "# [short_name $driver] does not drive $net: [ff $load] fF of wire and kit pin capacitance\
            against its max_capacitance of [ff $limit] fF"
    }
    foreach driver $drivers {
        set i -1
        lappend out "# [short_name $driver] input slews [join [lmap slew [dict get $slews $driver] {
            string cat [incr i] ": " [ps $slew 1]}] {, }] ps:\
            geometric midpoints of the second, a middle and the last interval of the arc's input slews in\
            [dict get $libraries $driver]"
    }
    lappend out "# ngspice decks [llength $decks]: [expr {$pool(runs)}] run, at most $jobs at a time, and $pool(hits) from the cache $cache"
    lappend out "# Ceff reference: one sweep a driver, slew and edge of [llength $loads] lumped loads from\
        [ff [lindex $loads 0]] to [ff [lindex $loads end]] fF, the load of equal driver-pin 50 % delay by monotone cubic interpolation"
    lappend out "# Ceff is judged once per net, slew and edge, not per sink; delay and slew at every sink, edge and slew.\
        The charge Ceff, Q / (0.5 vdd) into the net up to the driver pin's 50 % crossing, is printed beside it and gates nothing."
    lappend out {*}[report $judged $ceffs $drivers $cases]
    lappend out "# worst point for the CI list: [worst_words $corner $judged $ceffs]"
    lappend out "delay_bound_ratio = [format %.4f [dict get [worst $judged delay_ratio] delay_ratio]]"
    lappend out "slew_bound_ratio = [format %.4f [dict get [worst $judged slew_ratio] slew_ratio]]"
    lappend out "ceff_bound_ratio = [format %.4f [dict get [worst $ceffs ratio] ratio]]"
    lappend out "points = [llength $judged]"
    return $out
}

proc ::verify::stage::main {arguments} {
    global env
    variable root
    set usage "usage: tclsh verify/stage.tcl ?-class shielded? -sample ci|full"
    if {[catch {::verify::sample::option $arguments} parsed]} {
        error "$parsed; $usage"
    }
    lassign $parsed sample rest
    set class ""
    if {[llength $rest]} {
        if {$rest ne {-class shielded}} {
            error $usage
        }
        set class shielded
    }
    signoff_env {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
    set corner $env(SIGNOFF_CORNER)
    set dir [file normalize $env(SIGNOFF_DIR)]
    file mkdir $dir
    set begin [clock milliseconds]
    set out [run [dict create corner $corner vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP) \
        header_file [file normalize $env(SIGNOFF_HEADER)] netlist [file normalize $env(SIGNOFF_NETLIST)] \
        dir $dir class $class nets [file join $root tests cases nets] otter [file join $root bin otter] \
        kit [kit_liberty $corner] project $root cache [file join $root build verify-cache stage] \
        sample $sample list [::verify::sample::list_file [expr {$class eq "" ? "stage" : $class}] $root]]]
    puts [join [linsert $out end-4 [format "# %.1f s" [expr {([clock milliseconds] - $begin) / 1000.0}]]] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::verify::stage::main $::argv} message]} {
        puts stderr "stage: $message"
        exit 1
    }
}
