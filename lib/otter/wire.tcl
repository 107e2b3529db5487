namespace eval ::otter::wire {
    variable classes {line tree shielded}

    # Magic's internal unit under the kit's magicrc (scalegrid 1 2)
    variable unit 0.005

    # drawn sizes in internal units
    variable width 28
    variable mcon 34
    variable mcon_pad 58
    variable via 52
    variable via_pad 64

    # breakpoint pitch, internal units
    variable pitch 2000

    variable layers {met1 metal1 met2 metal2}
    variable cells_seen {}
}

# case files

proc ::otter::wire::case_file {name} {
    return [::otter::path tests cases nets $name.net]
}

proc ::otter::wire::number {where text} {
    if {![string is double -strict $text]} {
        error "$where: \"$text\" is not a number"
    }
    return $text
}

# um to internal units
proc ::otter::wire::grid {where um} {
    variable unit
    set value [number $where $um]
    set units [expr {round($value / $unit)}]
    if {abs($units * $unit - $value) > 1e-9} {
        error "$where: $um um is not on the ${unit} um grid"
    }
    return $units
}

proc ::otter::wire::point {where text} {
    if {[catch {llength $text} count] || $count != 2} {
        error "$where: \"$text\" is not a point {X Y} or INSTANCE/PIN"
    }
    return [list [grid $where [lindex $text 0]] [grid $where [lindex $text 1]]]
}

proc ::otter::wire::read_case {file} {
    variable classes
    variable layers
    if {![file readable $file]} {
        error "$file: no such net case"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set case [dict create file $file name [file rootname [file tail $file]] class "" \
        driver "" sinks {} paths {} vias {}]
    set instances {}
    set number 0

    foreach line [split $text \n] {
        incr number
        set where $file:$number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$where: not a list of words"
        }

        set words [lassign $line keyword]
        switch -- $keyword {
            class {
                if {[llength $words] != 1 || [lindex $words 0] ni $classes} {
                    error "$where: class must be one of [join $classes {, }]"
                }
                if {[dict get $case class] ne ""} {
                    error "$where: second class line"
                }
                dict set case class [lindex $words 0]
            }
            driver - sink {
                if {[llength $words] ni {4 5} || ([llength $words] == 5 && [lindex $words 4] ne "flip")} {
                    error "$where: $keyword INSTANCE CELL PIN {X Y} ?flip?"
                }
                lassign $words instance cell pin at orientation
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $instance]} {
                    error "$where: instance name \"$instance\" is not a plain name"
                }
                if {$instance in $instances} {
                    error "$where: instance $instance is placed twice"
                }
                lappend instances $instance

                if {[catch {::otter::kit::cell $cell} message]} {
                    error "$where: $message"
                }
                set view [cell_view $cell]
                set want [expr {$keyword eq "driver" ? "output" : "input"}]
                set full [::otter::kit::full_name $cell]
                if {![dict exists $view pins $pin]} {
                    error "$where: $full has no pin $pin"
                }
                if {[dict get $view pins $pin direction] ne $want} {
                    error "$where: pin $pin of $full is an [dict get $view pins $pin direction], not an $want"
                }

                set entry [dict create instance $instance cell [::otter::kit::full_name $cell] pin $pin \
                    at [point $where $at] flip [expr {$orientation eq "flip"}] line $number]
                if {$keyword eq "driver"} {
                    if {[dict get $case driver] ne ""} {
                        error "$where: second driver"
                    }
                    dict set case driver $entry
                } else {
                    dict lappend case sinks $entry
                }
            }
            path {
                set points [lassign $words layer]
                if {![dict exists $layers $layer]} {
                    error "$where: layer must be one of [join [dict keys $layers] {, }]"
                }
                if {[llength $points] < 2} {
                    error "$where: a path needs two points or more"
                }
                dict lappend case paths [dict create layer $layer points $points line $number]
            }
            via {
                if {[llength $words] != 1} {
                    error "$where: via {X Y}"
                }
                dict lappend case vias [dict create at [point $where [lindex $words 0]] line $number]
            }
            default {
                error "$where: unknown keyword \"$keyword\""
            }
        }
    }

    foreach key {class driver} {
        if {[dict get $case $key] eq ""} {
            error "$file: no $key line"
        }
    }
    if {![llength [dict get $case sinks]]} {
        error "$file: no sink line"
    }
    if {![llength [dict get $case paths]]} {
        error "$file: no path line"
    }
    return $case
}

# instance to cell, driver first
proc ::otter::wire::case_cells {case} {
    set cells {}
    foreach entry [list [dict get $case driver] {*}[dict get $case sinks]] {
        dict set cells [dict get $entry instance] [dict get $entry cell]
    }
    return $cells
}

# outline and pin spots from the mag view
proc ::otter::wire::cell_view {cell} {
    variable cells_seen
    set full [::otter::kit::full_name $cell]
    if {[dict exists $cells_seen $full]} {
        return [dict get $cells_seen $full]
    }
    set file [::otter::kit::ref mag $full.mag]
    if {![file readable $file]} {
        error "$file: no mag view of $full"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$file: not drawn at magscale 1 2"
    }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x1 y1 x2 y2]} {
        error "$file: no FIXED_BBOX"
    }

    set spots {}
    set lines [split $text \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp {^flabel locali s (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ \d+ \d+ \d+ (\S+)$} $line -> a b c d pin]} {
            continue
        }
        if {[dict exists $spots $pin]} {
            continue
        }
        if {![regexp {^port \d+ \S+ signal (input|output)$} [lindex $lines $i+1] -> direction]} {
            error "$file: label $pin on locali is not followed by its port line"
        }
        dict set spots $pin [dict create rect [list $a $b $c $d] direction $direction]
    }
    set view [dict create file $file outline [list $x1 $y1 $x2 $y2] pins $spots]
    dict set cells_seen $full $view
    return $view
}

# placement that centres the pin spot
proc ::otter::wire::place {where entry} {
    set cell [dict get $entry cell]
    set pin [dict get $entry pin]
    set view [cell_view $cell]
    lassign [dict get $view pins $pin rect] a b c d
    lassign [dict get $entry at] x y
    set cx [expr {($a + $c) / 2}]
    set cy [expr {($b + $d) / 2}]
    if {($a + $c) % 2 || ($b + $d) % 2} {
        error "$where: the spot of $pin on $cell has no centre on the grid"
    }
    if {[dict get $entry flip]} {
        set origin [list [expr {$x + $cx}] [expr {$y - $cy}]]
        set orientation flip
    } else {
        set origin [list [expr {$x - $cx}] [expr {$y - $cy}]]
        set orientation ""
    }
    return [list $origin $orientation]
}

proc ::otter::wire::rect {x1 y1 x2 y2} {
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc ::otter::wire::square {x y size} {
    set half [expr {$size / 2}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x - $half + $size}] [expr {$y - $half + $size}]]
}

# drawing in internal units
proc ::otter::wire::layout {case} {
    variable width
    variable mcon
    variable mcon_pad
    variable via
    variable via_pad
    variable pitch
    variable layers
    set file [dict get $case file]

    # pins
    set pins {}
    set cells {}
    set index 0
    foreach {role want} {driver output sinks input} {
        set entries [dict get $case $role]
        if {$role eq "driver"} {
            set entries [list $entries]
        }
        foreach entry $entries {
            set where $file:[dict get $entry line]
            lassign [place $where $entry] origin orientation
            lappend cells [list [dict get $entry instance] [dict get $entry cell] {*}$origin $orientation]
            set name [dict get $entry instance]/[dict get $entry pin]
            dict set pins $name [dict create at [dict get $entry at] label [dict get $entry instance]:[dict get $entry pin] \
                instance [dict get $entry instance] cell [dict get $entry cell] pin [dict get $entry pin] \
                direction [expr {$want eq "output" ? "O" : "I"}] layers {}]
            incr index
        }
    }

    # cell outlines must not overlap
    set outlines {}
    foreach placement $cells {
        lassign $placement instance cell x y orientation
        lassign [dict get [cell_view $cell] outline] a b c d
        if {$orientation eq "flip"} {
            set box [list [expr {$x - $c}] [expr {$y + $b}] [expr {$x - $a}] [expr {$y + $d}]]
        } else {
            set box [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
        }
        foreach {other taken} $outlines {
            lassign $taken p q r s
            lassign $box e f g h
            if {$e < $r && $p < $g && $f < $s && $q < $h} {
                error "$file: cells $other and $instance overlap"
            }
        }
        lappend outlines $instance $box
    }

    # paths and segments
    set segments {}
    set vertices {}
    foreach path [dict get $case paths] {
        set where $file:[dict get $path line]
        set layer [dict get $path layer]
        set resolved {}
        foreach word [dict get $path points] {
            if {[dict exists $pins $word]} {
                dict set pins $word layers [list {*}[dict get $pins $word layers] $layer]
                lappend resolved [dict get $pins $word at]
            } elseif {[string first / $word] >= 0} {
                error "$where: $word is not the driver's or a sink's pin"
            } else {
                set at [point $where $word]
                lappend resolved $at
                dict lappend vertices $at $layer
            }
        }

        for {set i 1} {$i < [llength $resolved]} {incr i} {
            lassign [lindex $resolved $i-1] x1 y1
            lassign [lindex $resolved $i] x2 y2
            if {$x1 != $x2 && $y1 != $y2} {
                error "$where: segment from {[format_point $x1 $y1]} to {[format_point $x2 $y2]} is neither horizontal nor vertical"
            }
            if {$x1 == $x2 && $y1 == $y2} {
                error "$where: segment of zero length at {[format_point $x1 $y1]}"
            }
            lappend segments [list $layer $x1 $y1 $x2 $y2]
        }
    }

    dict for {name pin} $pins {
        if {![llength [dict get $pin layers]]} {
            error "$file: no path reaches pin $name"
        }
    }

    set paint {}
    set labels {}
    set mcons 0
    set vias 0

    # pin contacts
    dict for {name pin} $pins {
        lassign [dict get $pin at] x y
        lappend paint [list mcon {*}[square $x $y $mcon]] [list metal1 {*}[square $x $y $mcon_pad]]
        incr mcons
        if {"met2" in [dict get $pin layers]} {
            lappend paint [list via1 {*}[square $x $y $via]] [list metal1 {*}[square $x $y $via_pad]] \
                [list metal2 {*}[square $x $y $via_pad]]
            incr vias
        }
        lappend labels [list [dict get $pin label] mcon $x $y]
    }

    # vias between met1 and met2
    foreach entry [dict get $case vias] {
        set where $file:[dict get $entry line]
        set at [dict get $entry at]
        if {![dict exists $vertices $at] || "met1" ni [dict get $vertices $at] || "met2" ni [dict get $vertices $at]} {
            error "$where: via at {[format_point {*}$at]} is not a point of both a met1 and a met2 path"
        }
        lassign $at x y
        lappend paint [list via1 {*}[square $x $y $via]] [list metal1 {*}[square $x $y $via_pad]] \
            [list metal2 {*}[square $x $y $via_pad]]
        incr vias
    }

    # segments and breakpoint labels
    set pin_points [lmap pin [dict values $pins] {dict get $pin at}]
    set half [expr {$width / 2}]
    set seen {}
    set lengths {met1 0 met2 0}
    set count 0
    foreach segment $segments {
        lassign $segment layer x1 y1 x2 y2
        set magic [dict get $layers $layer]
        lassign [rect $x1 $y1 $x2 $y2] a b c d
        lappend paint [list $magic [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]]
        set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        dict incr lengths $layer $length
        set pieces [expr {($length + $pitch - 1) / $pitch}]
        for {set k 0} {$k <= $pieces} {incr k} {
            set x [expr {$x1 + round(double($x2 - $x1) * $k / $pieces)}]
            set y [expr {$y1 + round(double($y2 - $y1) * $k / $pieces)}]
            if {[list $x $y] in $pin_points || [dict exists $seen [list $magic $x $y]]} {
                continue
            }
            dict set seen [list $magic $x $y] 1
            lappend labels [list bp_$count $magic $x $y]
            incr count
        }
    }

    return [dict create name [dict get $case name] cells $cells paint $paint labels $labels \
        pins $pins segments $segments lengths $lengths mcons $mcons vias $vias]
}

proc ::otter::wire::format_point {x y} {
    variable unit
    return [format "%g %g" [expr {$x * $unit}] [expr {$y * $unit}]]
}

# Magic runs

proc ::otter::wire::magic {script settings log} {
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    set command [list env {*}$settings magic -dnull -noconsole -rcfile [::otter::extract::rcfile] \
        [::otter::path magic $script] < /dev/null >& $log]
    if {[catch {exec {*}$command}]} {
        error "Magic failed in $script ([::otter::extract::last_fault $log]), log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(draw|extract)_wire: [^\n]*} {[^\n]*\m[Ee]rror\M[^\n]*} {Couldn't [^\n]*} {No cell selected[^\n]*}} {
        if {[regexp $pattern $text found]} {
            error "Magic reported \"[string trim $found]\" in $script, log $log"
        }
    }
    if {![regexp {Magic ([0-9.]+) revision ([0-9]+)} $text -> release revision]} {
        error "no Magic version in $log"
    }
    return $release.$revision
}

proc ::otter::wire::draw_and_extract {layout work} {
    set name [dict get $layout name]
    file delete -force $work
    file mkdir $work
    set draw [file join $work $name.draw]
    set channel [open $draw w]
    puts $channel [dict filter $layout key name cells paint labels]
    close $channel
    set folder [::otter::path build layout]
    magic draw_wire.tcl [list OTTER_DRAW=$draw OTTER_LAYOUT=$folder] [file join $work draw.log]
    return [magic extract_wire.tcl [list OTTER_NET=$name OTTER_LAYOUT=$folder OTTER_WORK=$work] \
        [file join $work extract.log]]
}

# Magic's files

proc ::otter::wire::quoted {where word} {
    if {![regexp {^"(.*)"$} $word -> inner]} {
        error "$where: \"$word\" is not a quoted name"
    }
    return $inner
}

# lines as {FILE:LINE words}
proc ::otter::wire::records {file missing} {
    if {![file readable $file]} {
        error "$file: $missing"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set records {}
    set number 0
    foreach line $lines {
        incr number
        lappend records [list $file:$number [regexp -all -inline {\S+} $line]]
    }
    return $records
}

# rnode and resist lines
proc ::otter::wire::read_res_ext {file} {
    set nodes {}
    set resistors {}
    foreach record [records $file "no resistance network"] {
        lassign $record where words
        switch -- [lindex $words 0] {
            rnode {
                if {[llength $words] != 7} {
                    error "$where: rnode line has [llength $words] fields, not 7"
                }
                lassign $words - name - weight x y
                set name [quoted $where $name]
                foreach value [list $weight $x $y] {
                    number $where $value
                }
                if {[dict exists $nodes $name]} {
                    error "$where: node $name is named twice"
                }
                dict set nodes $name [list $weight $x $y]
            }
            resist {
                if {[llength $words] != 4} {
                    error "$where: resist line has [llength $words] fields, not 4"
                }
                lassign $words - a b ohm
                lappend resistors [list [quoted $where $a] [quoted $where $b] [number $where $ohm]]
            }
        }
    }
    return [list $nodes $resistors]
}

# capacitance of the wire alone
proc ::otter::wire::read_wire_cap {file} {
    set scale ""
    set nets {}
    foreach record [records $file "no extraction of the wire"] {
        lassign $record where words
        switch -- [lindex $words 0] {
            scale {
                set scale [number $where [lindex $words 2]]
            }
            node {
                if {$scale eq ""} {
                    error "$where: node before the scale line"
                }
                dict set nets [quoted $where [lindex $words 1]] \
                    [expr {[number $where [lindex $words 3]] * $scale * 1e-18}]
            }
            cap {
                error "$where: coupling capacitance inside the wire alone"
            }
        }
    }
    if {[dict size $nets] != 1} {
        error "$file: the wire alone is [dict size $nets] nets, not one"
    }
    return [lindex [dict values $nets] 0]
}

# wire part of the flat net
proc ::otter::wire::elements {layout nodes resistors total} {
    set labels {}
    set driver ""
    dict for {name pin} [dict get $layout pins] {
        dict set labels [dict get $pin label] $name
        if {[dict get $pin direction] eq "O"} {
            set driver [dict get $pin label]
        }
    }
    foreach label [dict keys $labels] {
        if {![dict exists $nodes $label]} {
            error "pin label $label of [dict get $labels $label] is not a node of the resistance network"
        }
    }

    set neighbours [neighbours $resistors]

    # the net, then its parts between the pins
    set net [walk $neighbours $driver]
    foreach label [dict keys $labels] {
        if {$label ni $net} {
            error "pin [dict get $labels $label] is not connected to the driver in the extracted net"
        }
    }

    set wire [dict keys $labels]
    set part {}
    foreach start $net {
        if {[dict exists $labels $start] || [dict exists $part $start]} {
            continue
        }
        set members [list $start]
        dict set part $start 1
        set touches {}
        for {set i 0} {$i < [llength $members]} {incr i} {
            foreach next [dict get $neighbours [lindex $members $i]] {
                if {[dict exists $labels $next]} {
                    dict set touches $next 1
                } elseif {![dict exists $part $next]} {
                    dict set part $next 1
                    lappend members $next
                }
            }
        }

        set terminals [lsearch -all -inline -regexp $members {\.t[0-9]+$}]
        set breakpoints [lsearch -all -inline -regexp $members {^bp_[0-9]+$}]
        if {![llength $terminals]} {
            lappend wire {*}$members
        } elseif {[llength $breakpoints]} {
            error "breakpoint [lindex $breakpoints 0] lies on the cell side of a pin, joined to [lindex $terminals 0]"
        } elseif {[dict size $touches] != 1} {
            error "the cells behind pins [join [lmap label [dict keys $touches] {dict get $labels $label}] {, }] join them past the wire"
        }
    }

    set kept {}
    foreach resistor $resistors {
        lassign $resistor a b ohm
        if {$a in $wire && $b in $wire} {
            if {$ohm <= 0} {
                error "resistor from $a to $b of $ohm ohm"
            }
            lappend kept $resistor
        }
    }

    # capacitance by weight
    set sum 0.0
    foreach node $wire {
        set sum [expr {$sum + [lindex [dict get $nodes $node] 0]}]
    }
    if {$sum <= 0} {
        error "the wire's nodes carry no capacitance weight in the resistance network"
    }
    set caps {}
    foreach node $wire {
        dict set caps $node [expr {$total * [lindex [dict get $nodes $node] 0] / $sum}]
    }
    return [dict create labels $labels driver $driver nodes $wire resistors $kept caps $caps]
}

proc ::otter::wire::neighbours {resistors} {
    set neighbours {}
    foreach resistor $resistors {
        lassign $resistor a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    return $neighbours
}

# breadth first, neighbours sorted
proc ::otter::wire::walk {neighbours start} {
    set order [list $start]
    set seen [dict create $start 1]
    for {set i 0} {$i < [llength $order]} {incr i} {
        set node [lindex $order $i]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach next [lsort -dictionary [dict get $neighbours $node]] {
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend order $next
            }
        }
    }
    return $order
}

# element list with the case's names
proc ::otter::wire::netlist {case layout elements} {
    set names {}
    set pins {}
    dict for {label pin} [dict get $elements labels] {
        set name [string map {/ :} $pin]
        dict set names $label $name
        lappend pins $name [dict get $layout pins $pin direction]
    }
    set order [walk [neighbours [dict get $elements resistors]] [dict get $elements driver]]
    set count 0
    foreach node $order {
        if {![dict exists $names $node]} {
            dict set names $node [incr count]
        }
    }
    if {[llength $order] != [llength [dict get $elements nodes]]} {
        error "the wire of [dict get $case name] falls apart into pieces"
    }
    set caps [lmap node $order {list [dict get $names $node] [dict get $elements caps $node]}]
    set resistors [lmap resistor [dict get $elements resistors] {
        lassign $resistor a b ohm
        list [dict get $names $a] [dict get $names $b] $ohm
    }]
    return [dict create name [dict get $case name] pins $pins cells [case_cells $case] caps $caps resistors $resistors]
}

proc ::otter::wire::write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $file.tmp $file
}

proc ::otter::wire::generator_lines {case version} {
    return [list "[file tail [dict get $case name]]: generated by otter wire (lib/otter/wire.tcl) from" \
        "a Magic $version extraction of tests/cases/nets/[dict get $case name].net with the kit's" \
        "cells flattened in. The wire alone: no pin capacitance. Do not edit."]
}

# SPEF in ps, fF and kohm
proc ::otter::wire::write_spef {file case netlist version date} {
    set name [dict get $netlist name]
    set out [lmap line [generator_lines $case $version] {string cat "// " $line}]
    lappend out "*SPEF \"IEEE 1481-1998\"" "*DESIGN \"$name\"" "*DATE \"$date\"" \
        "*VENDOR \"otter-ceff\"" "*PROGRAM \"otter wire\"" "*VERSION \"$::otter::version\"" \
        "*DESIGN_FLOW \"PIN_CAP NONE\"" "*DIVIDER /" "*DELIMITER :" "*BUS_DELIMITER \[ \]" \
        "*T_UNIT 1 PS" "*C_UNIT 1 FF" "*R_UNIT 1 KOHM" "*L_UNIT 1 HENRY" "" \
        "*NAME_MAP" "*1 $name" ""

    set caps {}
    set total 0.0
    foreach entry [dict get $netlist caps] {
        lassign $entry node farad
        set text [format %.6g [expr {$farad * 1e15}]]
        set total [expr {$total + $text}]
        lappend caps [list [node_name $node] $text]
    }
    lappend out "*D_NET *1 [format %.9g $total]" "" "*CONN"
    foreach {pin direction} [dict get $netlist pins] {
        set line "*I $pin $direction"
        if {$direction eq "O"} {
            append line " *D [dict get $netlist cells [lindex [split $pin :] 0]]"
        }
        lappend out $line
    }

    lappend out "" "*CAP"
    set index 0
    foreach entry $caps {
        lappend out "[incr index] [join $entry]"
    }
    lappend out "" "*RES"
    set index 0
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohm
        lappend out "[incr index] [node_name $a] [node_name $b] [format %.6g [expr {$ohm / 1e3}]]"
    }
    lappend out "*END" ""
    write_text $file [join $out \n]
}

proc ::otter::wire::node_name {node} {
    if {[string is integer -strict $node]} {
        return *1:$node
    }
    return $node
}

proc ::otter::wire::write_spice {file case netlist version} {
    set name [dict get $netlist name]
    set out [lmap line [generator_lines $case $version] {string cat "* " $line}]
    set ports [lmap {pin direction} [dict get $netlist pins] {spice_node $pin}]
    lappend out "* ports: [join [lmap {pin direction} [dict get $netlist pins] {string cat $pin " " $direction}] {, }]"
    lappend out ".subckt $name [join $ports]"
    set index 0
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohm
        lappend out "R[incr index] [spice_node $a] [spice_node $b] [format %.6g $ohm]"
    }
    set index 0
    foreach entry [dict get $netlist caps] {
        lassign $entry node farad
        lappend out "C[incr index] [spice_node $node] 0 [format %.6g [expr {$farad * 1e15}]]f"
    }
    lappend out ".ends $name" ""
    write_text $file [join $out \n]
}

proc ::otter::wire::spice_node {node} {
    if {[string is integer -strict $node]} {
        return n$node
    }
    return [string map {: _} $node]
}

# otter wire

proc ::otter::wire::extract {name {out ""}} {
    if {$out eq ""} {
        set out [::otter::path tests cases nets]
    }
    set case [read_case [case_file $name]]
    set layout [layout $case]
    set work [::otter::path build wire $name]
    set version [draw_and_extract $layout $work]
    lassign [read_res_ext [file join $work $name.res.ext]] nodes resistors
    set total [read_wire_cap [::otter::path build layout ${name}_wire.ext]]
    set elements [elements $layout $nodes $resistors $total]
    set netlist [netlist $case $layout $elements]
    set date [clock format [clock seconds] -format {%a %b %d %Y} -gmt 1]
    write_spef [file join $out $name.spef] $case $netlist $version $date
    write_spice [file join $out $name.spice] $case $netlist $version
    return [list [file join $out $name.spef] [file join $out $name.spice]]
}

proc ::otter::wire::main {arguments} {
    lassign [::otter::options wire $arguments {-out value -all flag}] options names
    set out ""
    if {[dict exists $options -out]} {
        set out [file normalize [dict get $options -out]]
    }
    if {[dict exists $options -all]} {
        lappend names {*}[lmap file [lsort [glob -nocomplain -directory [::otter::path tests cases nets] *.net]] {
            file rootname [file tail $file]
        }]
    }
    if {![llength $names]} {
        ::otter::usage_error wire "no net case given"
    }
    foreach name [lsort -unique $names] {
        set start [clock milliseconds]
        set files [extract $name $out]
        puts "$name: [join $files {, }] ([format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s)"
    }
}

# hand calculation from the Magic technology file

# ohm per square, ohm a cut, aF/um^2 and aF/um
proc ::otter::wire::tech_values {file} {
    if {![file readable $file]} {
        error "$file: no technology file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set wanted {
        sheet,metal1 {resist \(allm1\)/metal1}
        sheet,metal2 {resist \(allm2\)/metal2}
        contact,mcon {contact mcon}
        contact,via1 {contact m2c}
        area,metal1 {defaultareacap allm1 metal1}
        area,metal2 {defaultareacap allm2 metal2}
        area,locali {defaultareacap allli locali}
        perimeter,metal1 {defaultperimeter allm1 metal1}
        perimeter,metal2 {defaultperimeter allm2 metal2}
        perimeter,locali {defaultperimeter allli locali}
    }

    set values {}
    set section ""
    set styles 0
    set active 1
    set number 0

    # default style, variant ()
    foreach line $lines {
        incr number
        set text [regsub -all {\s+} [string trim $line] " "]
        if {$section eq ""} {
            if {$text eq "extract"} {
                set section extract
            }
            continue
        }
        if {$text eq "end"} {
            break
        }

        if {[regexp {^style\s} $text]} {
            incr styles
            if {$styles > 1} {
                break
            }
            set active 1
            continue
        }
        if {[regexp {^variants\s+(\S+)} $text -> list]} {
            set active [expr {$list eq "*" || "()" in [split $list ,]}]
            continue
        }
        if {!$active} {
            continue
        }

        foreach {key pattern} $wanted {
            if {[regexp "^$pattern\\s+(\\S+)(\\s+\\S+)?\$" $text -> value]} {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$file:$number: $key \"$value\" is not a positive number"
                }
                if {[dict exists $values $key]} {
                    error "$file:$number: a second $key value in the default style"
                }
                dict set values $key $value
            }
        }
    }

    if {$section eq ""} {
        error "$file: no extract section"
    }
    foreach key [dict keys $wanted] {
        if {![dict exists $values $key]} {
            error "$file: no $key value in the default extraction style"
        }
    }
    foreach key [dict keys $values] {
        if {[string match sheet,* $key] || [string match contact,* $key]} {
            dict set values $key [expr {[dict get $values $key] / 1000.0}]
        }
    }
    return $values
}

# union area and perimeter, internal units
proc ::otter::wire::union_figures {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    set covered {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set i2 [lsearch -exact -integer -sorted $xs $x2]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        set j2 [lsearch -exact -integer -sorted $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                dict set covered $i,$j 1
            }
        }
    }

    set area 0
    set perimeter 0
    foreach cell [dict keys $covered] {
        lassign [split $cell ,] i j
        set dx [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        set dy [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
        incr area [expr {$dx * $dy}]
        foreach {ni nj side} [list [expr {$i - 1}] $j $dy [expr {$i + 1}] $j $dy \
                $i [expr {$j - 1}] $dx $i [expr {$j + 1}] $dx] {
            if {![dict exists $covered $ni,$nj]} {
                incr perimeter $side
            }
        }
    }
    return [list $area $perimeter]
}

# Leave the mcon cuts at the pins out of the resistance, because the wire's
# pin nodes lie on their metal side.
proc ::otter::wire::hand_figures {layout tech} {
    variable unit
    variable width
    set resistance 0.0
    dict for {layer length} [dict get $layout lengths] {
        set magic [dict get {met1 metal1 met2 metal2} $layer]
        set resistance [expr {$resistance + double($length) / $width * [dict get $tech sheet,$magic]}]
    }
    set resistance [expr {$resistance + [dict get $layout vias] * [dict get $tech contact,via1]}]

    set shapes {metal1 {} metal2 {} locali {}}
    foreach shape [dict get $layout paint] {
        set layer [lindex $shape 0]
        if {$layer eq "mcon"} {
            set layer locali
        }
        if {[dict exists $shapes $layer]} {
            dict lappend shapes $layer [lrange $shape 1 end]
        }
    }
    set attofarads 0.0
    dict for {layer rects} $shapes {
        if {![llength $rects]} {
            continue
        }
        lassign [union_figures $rects] area perimeter
        set attofarads [expr {$attofarads + $area * $unit * $unit * [dict get $tech area,$layer]
                              + $perimeter * $unit * [dict get $tech perimeter,$layer]}]
    }
    return [dict create resistance $resistance capacitance [expr {$attofarads * 1e-18}]]
}
