namespace eval ::otter::tree {}

# order lists every node with each parent before its children. The root has
# an empty parent and r 0.
proc ::otter::tree::make {root branches caps} {
    set parent [dict create $root ""]
    set r [dict create $root 0.0]
    set children [dict create $root {}]
    foreach branch $branches {
        if {[llength $branch] != 3} {
            error "branch \"$branch\" is not {node parent ohm}"
        }
        lassign $branch node up ohm
        if {![string is double -strict $ohm] || $ohm <= 0} {
            error "resistance $ohm from $up to $node is not positive"
        }
        if {$node eq $root} {
            error "the root $root has a parent"
        }
        if {[dict exists $parent $node]} {
            error "node $node has two parents"
        }
        dict set parent $node $up
        dict set r $node [expr {double($ohm)}]
        dict set children $node {}
    }

    dict for {node up} $parent {
        if {$node eq $root} {
            continue
        }
        if {![dict exists $parent $up]} {
            error "node $up is named as a parent but has no branch to the root"
        }
        dict lappend children $up $node
    }

    # breadth first from the root
    set order [list $root]
    for {set i 0} {$i < [llength $order]} {incr i} {
        lappend order {*}[dict get $children [lindex $order $i]]
    }
    if {[llength $order] != [dict size $parent]} {
        set lost [lsort [lmap node [dict keys $parent] {expr {$node in $order ? [continue] : $node}}]]
        error "nodes [join $lost {, }] are not connected to the root $root"
    }

    # node capacitance
    set c {}
    foreach node $order {
        dict set c $node 0.0
    }
    dict for {node farad} $caps {
        if {![dict exists $c $node]} {
            error "capacitance on $node, which is not in the tree"
        }
        if {![string is double -strict $farad] || $farad < 0} {
            error "capacitance $farad on $node is not a number of zero or more"
        }
        dict set c $node [expr {double($farad)}]
    }
    return [dict create root $root order $order parent $parent children $children r $r c $c]
}

proc ::otter::tree::path_resistance {tree node} {
    set sum 0.0
    while {$node ne [dict get $tree root]} {
        set sum [expr {$sum + [dict get $tree r $node]}]
        set node [dict get $tree parent $node]
    }
    return $sum
}

proc ::otter::tree::total_cap {tree} {
    set sum 0.0
    foreach farad [dict values [dict get $tree c]] {
        set sum [expr {$sum + $farad}]
    }
    return $sum
}

proc ::otter::tree::pin_cap {liberty cell pin edge} {
    set library [::otter::liberty::parse_file $liberty]
    set unit [dict get [::otter::liberty::header_file $liberty] cap_unit]
    return [library_pin_cap $liberty $library $unit $cell $pin $edge]
}

proc ::otter::tree::library_pin_cap {file library unit cell pin edge} {
    if {$edge ni {rise fall}} {
        error "edge \"$edge\" is neither rise nor fall"
    }
    set name [::otter::kit::full_name $cell]
    set cells [::otter::liberty::subgroups $library cell $name]
    if {[llength $cells] != 1} {
        error "$file: [llength $cells] cell groups named $name"
    }
    set pins [::otter::liberty::subgroups [lindex $cells 0] pin $pin]
    if {[llength $pins] != 1} {
        error "$file: $name has [llength $pins] pin groups named $pin"
    }
    set attribute ${edge}_capacitance
    set value [::otter::liberty::attribute [lindex $pins 0] $attribute]
    if {$value eq ""} {
        error "$file: $name pin $pin has no $attribute"
    }
    if {![::otter::spef::is_number $value] || $value <= 0} {
        error "$file: $name pin $pin $attribute \"$value\" is not a positive number"
    }
    return [expr {$value * $unit}]
}

# the one file of a list that holds a cell
proc ::otter::tree::cell_library {libraries cell} {
    set holding {}
    dict for {file entry} $libraries {
        if {[llength [::otter::liberty::subgroups [dict get $entry library] cell $cell]]} {
            lappend holding $file
        }
    }
    if {[llength $holding] == 1} {
        return [lindex $holding 0]
    }

    # a lone file names its missing cell in the pin lookup
    if {[dict size $libraries] == 1} {
        return [lindex [dict keys $libraries] 0]
    }
    if {[llength $holding] == 0} {
        error "no cell group named $cell in [join [dict keys $libraries] {, }]"
    }
    error "[llength $holding] files hold cell $cell: [join $holding {, }]"
}

proc ::otter::tree::build {net args} {
    if {[llength $args] % 2} {
        error "usage: build NET -edge EDGE (-pins PINCAPS | -cells CELLS (-corner CORNER | -liberty FILES))"
    }
    set options {}
    foreach {option value} $args {
        if {$option ni {-edge -pins -cells -corner -liberty}} {
            error "unknown option $option: expected -edge, -pins, -cells, -corner or -liberty"
        }
        dict set options $option $value
    }
    if {![dict exists $options -edge] || [dict get $options -edge] ni {rise fall}} {
        error "-edge must be rise or fall"
    }
    set edge [dict get $options -edge]
    set by_pins [dict exists $options -pins]
    set sources [expr {[dict exists $options -cells] + [dict exists $options -corner] + [dict exists $options -liberty]}]
    if {$by_pins ? $sources != 0 : $sources != 2 || ![dict exists $options -cells]} {
        error "give either -pins, or -cells with one of -corner and -liberty"
    }

    set file [dict get $net file]
    set name [dict get $net name]
    set start [dict get $net line]

    # wire capacitance against the total
    # Allow half a unit in the last printed digit of the total and of each
    # entry, because writers round them, and 1e-12 of the total for the sum's
    # own rounding in doubles.
    set wire {}
    set sum 0.0
    set limit [dict get $net total_half]
    foreach cap [dict get $net caps] {
        set node [dict get $cap node]
        set before [expr {[dict exists $wire $node] ? [dict get $wire $node] : 0.0}]
        dict set wire $node [expr {$before + [dict get $cap value]}]
        set sum [expr {$sum + [dict get $cap value]}]
        set limit [expr {$limit + [dict get $cap half]}]
    }
    set total [dict get $net total_cap]
    set limit [expr {$limit + 1e-12 * abs($total)}]
    if {abs($sum - $total) > $limit} {
        ::otter::spef::fail $file $start [format "the *CAP entries of net %s sum to %.9g F, %.3g F from the *D_NET total %.9g F (limit %.3g F)" \
            $name $sum [expr {$sum - $total}] $total $limit]
    }

    # driver and sinks
    set root ""
    set sinks {}
    foreach conn [dict get $net conns] {
        set pin [dict get $conn pin]
        set line [dict get $conn line]
        if {[dict get $conn kind] ne "I"} {
            ::otter::spef::fail $file $line "port $pin: the tree is built on instance pins (*I) alone"
        }
        switch -- [dict get $conn direction] {
            O {
                if {$root ne ""} {
                    ::otter::spef::fail $file $line "net $name has a second driver $pin (the first is $root)"
                }
                set root $pin
            }
            I {
                dict set sinks $pin [dict create node $pin cell [dict get $conn cell] line $line]
            }
            default {
                ::otter::spef::fail $file $line "pin $pin is bidirectional, so net $name has no single driver"
            }
        }
    }
    if {$root eq ""} {
        ::otter::spef::fail $file $start "net $name has no driver (a *CONN pin of direction O)"
    }

    # sink pin capacitance
    if {$by_pins} {
        set pin_caps [dict get $options -pins]
        dict for {pin farad} $pin_caps {
            if {![dict exists $sinks $pin]} {
                error "pin capacitance given for $pin, which is not a sink of net $name"
            }
            if {![::otter::spef::is_number $farad] || $farad < 0} {
                error "pin capacitance \"$farad\" of $pin is not a number of zero or more"
            }
        }

        dict for {pin sink} $sinks {
            if {![dict exists $pin_caps $pin]} {
                ::otter::spef::fail $file [dict get $sink line] "no pin capacitance given for sink $pin"
            }
            dict set sinks $pin cap [expr {double([dict get $pin_caps $pin])}]
        }
    } else {
        set cells [dict get $options -cells]
        set delimiter [dict get $net delimiter]
        if {[dict exists $options -liberty]} {
            set files [dict get $options -liberty]
        } else {
            set files [::otter::kit::liberty_files [dict get $options -corner] [dict values $cells]]
        }
        set libraries {}
        foreach liberty $files {
            dict set libraries $liberty [dict create library [::otter::liberty::parse_file $liberty] \
                unit [dict get [::otter::liberty::header_file $liberty] cap_unit]]
        }

        dict for {pin sink} $sinks {
            set line [dict get $sink line]
            set cut [string last $delimiter $pin]
            set instance [string range $pin 0 [expr {$cut - 1}]]
            if {![dict exists $cells $instance]} {
                ::otter::spef::fail $file $line "no cell given for instance $instance of sink $pin"
            }
            set cell [::otter::kit::full_name [dict get $cells $instance]]
            set named [dict get $sink cell]
            if {$named ne "" && [::otter::kit::full_name $named] ne $cell} {
                ::otter::spef::fail $file $line "sink $pin is a $named in the SPEF but a $cell in the net case"
            }
            set liberty [cell_library $libraries $cell]
            dict set sinks $pin cell $cell
            dict set sinks $pin cap [library_pin_cap $liberty [dict get $libraries $liberty library] \
                [dict get $libraries $liberty unit] $cell [string range $pin [expr {$cut + 1}] end] $edge]
        }
    }

    # first line naming each node
    set mention {}
    foreach cap [dict get $net caps] {
        if {![dict exists $mention [dict get $cap node]]} {
            dict set mention [dict get $cap node] [dict get $cap line]
        }
    }
    set adjacent {}
    foreach resistor [dict get $net resistors] {
        foreach end {a b} {
            set node [dict get $resistor $end]
            if {![dict exists $mention $node]} {
                dict set mention $node [dict get $resistor line]
            }
            dict lappend adjacent $node $resistor
        }
    }
    dict for {pin sink} $sinks {
        if {![dict exists $mention $pin]} {
            dict set mention $pin [dict get $sink line]
        }
    }

    # breadth first from the driver
    set reached [dict create $root ""]
    set used {}
    set branches {}
    set queue [list $root]
    for {set i 0} {$i < [llength $queue]} {incr i} {
        set node [lindex $queue $i]
        if {![dict exists $adjacent $node]} {
            continue
        }
        foreach resistor [dict get $adjacent $node] {
            set id [dict get $resistor id]
            if {[dict exists $used $id]} {
                continue
            }
            dict set used $id 1
            set other [expr {[dict get $resistor a] eq $node ? [dict get $resistor b] : [dict get $resistor a]}]
            if {[dict exists $reached $other]} {
                ::otter::spef::fail $file [dict get $resistor line] \
                    "resistor $id between [dict get $resistor a] and [dict get $resistor b] closes a loop"
            }
            dict set reached $other $node
            lappend branches [list $other $node [dict get $resistor value]]
            lappend queue $other
        }
    }

    # nodes not reached
    set lost {}
    dict for {node line} $mention {
        if {![dict exists $reached $node]} {
            lappend lost [list $line $node]
        }
    }
    if {[llength $lost]} {
        lassign [lindex [lsort -integer -index 0 $lost] 0] line node
        ::otter::spef::fail $file $line "node $node is not connected to the driver $root"
    }

    # node capacitance: wire plus pin at each sink
    set caps {}
    set wire_cap {}
    foreach node $queue {
        set farad [expr {[dict exists $wire $node] ? [dict get $wire $node] : 0.0}]
        dict set wire_cap $node $farad
        if {[dict exists $sinks $node]} {
            set farad [expr {$farad + [dict get $sinks $node cap]}]
        }
        dict set caps $node $farad
    }

    # tree with sinks and wire
    set tree [make $root $branches $caps]
    dict for {pin sink} $sinks {
        dict set sinks $pin [dict remove $sink line]
    }
    return [dict merge $tree [dict create net $name file $file edge $edge sinks $sinks wire_cap $wire_cap]]
}
