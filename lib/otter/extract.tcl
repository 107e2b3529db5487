namespace eval ::otter::extract {
    variable model_prefix sky130_fd_pr__
    variable diffusion_choices {models layout}

    # scheduler state
    variable queue {}
    variable active {}
    variable outcomes {}
    variable wake 0

    # Search Magic's log, because Magic prints most faults and carries on.
    variable log_faults {
        {extract_cell: [^\n]*}
        {Missing [a-z]+ connection[^\n]*}
        {[^\n]*\m[Ee]rror\M[^\n]*}
        {Couldn't [^\n]*}
        {(Unknown|Ambiguous) option[^\n]*}
        {No cell selected[^\n]*}
    }
}

proc ::otter::extract::script {} {
    return [::otter::path magic extract_cell.tcl]
}

proc ::otter::extract::rcfile {} {
    return [::otter::kit::tech magic sky130A.magicrc]
}

proc ::otter::extract::netlist_path {cell folder} {
    set full [::otter::kit::full_name $cell]
    if {$folder eq ""} {
        return [::otter::kit::extracted $full]
    }
    return [file join $folder $full.spice]
}

proc ::otter::extract::work_folder {cell folder} {
    if {$folder eq ""} {
        set folder [::otter::path build extracted]
    }
    return [file join $folder work [::otter::kit::full_name $cell]]
}

# netlist reading

proc ::otter::extract::logical_lines {file} {
    if {![file readable $file]} {
        error "cannot read $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$file:$number: continuation line with nothing to continue"
            }
            lassign [lindex $lines end] first previous
            lset lines end [list $first "$previous [string range $line 1 end]"]
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

proc ::otter::extract::subckt {file cell} {
    set full [::otter::kit::full_name $cell]
    set found 0
    set inside 0
    set ports {}
    set body {}

    foreach entry [logical_lines $file] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$inside} {
            if {$keyword eq ".ends"} {
                set inside 0
            } elseif {$keyword eq ".subckt"} {
                error "$file:$number: .subckt inside $full"
            } else {
                lappend body $entry
            }
        } elseif {$keyword eq ".subckt" && [lindex $words 1] eq $full} {
            if {$found} {
                error "$file:$number: second subcircuit $full"
            }
            set found 1
            set inside 1
            set ports [lrange $words 2 end]
        }
    }

    if {!$found} {
        error "$file has no subcircuit $full"
    }
    if {$inside} {
        error "$file: subcircuit $full has no .ends"
    }
    if {![llength $ports]} {
        error "$file: subcircuit $full has no ports"
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$file: subcircuit $full names a port twice"
    }
    return [dict create ports $ports body $body]
}

proc ::otter::extract::cdl_ports {file cell} {
    return [dict get [subckt $file $cell] ports]
}

proc ::otter::extract::spice_ports {file cell} {
    return [dict get [subckt $file $cell] ports]
}

# one transistor line
proc ::otter::extract::transistor {where line} {
    variable model_prefix
    set words [regexp -all -inline {\S+} $line]
    set positional {}
    set parameters {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
                error "$where: garbled parameter \"$word\""
            }
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            error "$where: \"$word\" after the parameters"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != 6} {
        error "$where: a transistor has four terminals and a model, found \"$line\""
    }

    set model [lindex $positional 5]
    if {[string match $model_prefix* $model]} {
        set model [string range $model [string length $model_prefix] end]
    }
    if {![regexp {^[np]fet_} $model]} {
        error "$where: \"$model\" is not a transistor model"
    }

    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$where: transistor without $key="
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$where: $key=$value is not a positive number"
        }
        set $key [format %.6g $value]
    }

    set count 1
    foreach key {m mult} {
        if {[dict exists $parameters $key]} {
            set value [dict get $parameters $key]
            if {![string is digit -strict $value] || $value < 1} {
                error "$where: $key=$value is not a positive whole number"
            }
            set count [expr {$count * $value}]
        }
    }
    return [lrepeat $count [list $model $w $l]]
}

proc ::otter::extract::devices {file cell kind} {
    set body [dict get [subckt $file $cell] body]
    set devices {}
    foreach entry $body {
        lassign $entry number line
        set where "$file:$number"
        set first [string toupper [string index [string trimleft $line] 0]]
        switch -- $kind/$first {
            cdl/ - spice/ - cdl/* - spice/* {
                continue
            }
            cdl/M - spice/X {
                lappend devices {*}[transistor $where $line]
            }
            spice/R - spice/C {
                continue
            }
            default {
                error "$where: element \"[lindex [regexp -inline {\S+} $line] 0]\" is not a transistor"
            }
        }
    }
    if {![llength $devices]} {
        error "$file: subcircuit [::otter::kit::full_name $cell] has no transistors"
    }
    return $devices
}

proc ::otter::extract::cdl_devices {file cell} {
    return [devices $file $cell cdl]
}

proc ::otter::extract::spice_devices {file cell} {
    return [devices $file $cell spice]
}

proc ::otter::extract::device_differences {expected actual} {
    set counts {}
    foreach device $expected {
        dict incr counts $device 1
    }
    foreach device $actual {
        dict incr counts $device -1
    }
    set differences {}
    foreach device [lsort [dict keys $counts]] {
        set excess [dict get $counts $device]
        if {$excess > 0} {
            lappend differences "missing $excess x $device"
        } elseif {$excess < 0} {
            lappend differences "extra [expr {-$excess}] x $device"
        }
    }
    return $differences
}

# written netlist

proc ::otter::extract::header {version diffusion} {
    set lines [list "* generated by otter extract from the kit's GDS with Magic $version"]
    switch -- $diffusion {
        models {
            lappend lines "* resistance of poly, local interconnect and metal, capacitance of every layer" \
                "* source and drain series resistance is left to the device models (nrs, nrd)"
        }
        layout {
            lappend lines "* resistance of diffusion, poly, local interconnect and metal, capacitance of every layer" \
                "* the device models hold source and drain resistance as well, so this netlist is for comparison only"
        }
        default {
            error "diffusion must be one of models, layout, not \"$diffusion\""
        }
    }
    lappend lines "* lengths in microns, under the device models' .option scale=1.0u"
    return $lines
}

# renumber nodes, terminals first
proc ::otter::extract::renumber_nodes {raw elements capacitors} {
    set names {}
    set counts {}
    set split {}
    foreach line $elements {
        set words [regexp -all -inline {\S+} $line]
        set last [expr {[string match -nocase x* $line] ? 4 : 2}]
        lappend split [list $words $last]
        foreach node [lrange $words 1 $last] {
            if {![dict exists $names $node] && [regexp {^(.+)\.([tn])[0-9]+$} $node -> net kind]} {
                set family $net.$kind
                dict incr counts $family
                dict set names $node $family[expr {[dict get $counts $family] - 1}]
            }
        }
    }

    set renamed {}
    foreach entry $split {
        lassign $entry words last
        for {set i 1} {$i <= $last} {incr i} {
            set node [lindex $words $i]
            if {[dict exists $names $node]} {
                lset words $i [dict get $names $node]
            }
        }
        lappend renamed [join $words]
    }

    set joined {}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set nodes {}
        foreach node [list $a $b] {
            if {[dict exists $names $node]} {
                set node [dict get $names $node]
            } elseif {[regexp {^(.+)\.([tn])[0-9]+$} $node]} {
                error "$raw: node $node has a capacitor and nothing else"
            }
            lappend nodes $node
        }
        lappend joined [list {*}[lsort $nodes] $value]
    }
    return [list $renamed $joined]
}

proc ::otter::extract::write_netlist {raw cell cdl out header} {
    set full [::otter::kit::full_name $cell]
    set order [cdl_ports $cdl $full]
    set extracted [subckt $raw $full]
    set ports [dict get $extracted ports]

    set missing {}
    foreach port $order {
        if {$port ni $ports} {
            lappend missing $port
        }
    }
    if {[llength $missing]} {
        error "cell $full: the extracted netlist lacks port [join $missing {, }] of the kit's CDL"
    }
    set extra {}
    foreach port $ports {
        if {$port ni $order} {
            lappend extra $port
        }
    }
    if {[llength $extra]} {
        error "cell $full: the extracted netlist has port [join $extra {, }] that the kit's CDL lacks"
    }

    set elements {}
    set capacitors {}
    foreach entry [dict get $extracted body] {
        set line [lindex $entry 1]
        switch -- [string toupper [string index $line 0]] {
            "" - * { continue }
            C {
                set words [regexp -all -inline {\S+} $line]
                if {[llength $words] != 4} {
                    error "$raw:[lindex $entry 0]: garbled capacitor \"$line\""
                }
                lassign $words name a b value
                lappend capacitors [list {*}[lsort [list $a $b]] $value]
            }
            default {
                lappend elements $line
            }
        }
    }
    if {![llength [lsearch -all -inline -regexp $elements {^[Xx]}]]} {
        error "cell $full: Magic gave an empty netlist ($raw)"
    }

    lassign [renumber_nodes $raw $elements $capacitors] elements capacitors

    # Sort the capacitors, because Magic writes them in a different order on
    # every run.
    set index 0
    set capacitors [lsort -dictionary -index 2 $capacitors]
    foreach capacitor [lsort -index 0 [lsort -index 1 $capacitors]] {
        lappend elements "C$index [join $capacitor]"
        incr index
    }

    set text [join [list {*}$header ".subckt $full [join $order]" {*}$elements ".ends $full" ""] \n]
    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.tmp $out
    return $out
}

# Magic runs

proc ::otter::extract::jobs {} {
    global env
    if {[info exists env(OTTER_JOBS)] && $env(OTTER_JOBS) ne ""} {
        set jobs $env(OTTER_JOBS)
        if {![string is digit -strict $jobs] || $jobs < 1} {
            error "OTTER_JOBS must be a positive whole number, not \"$jobs\""
        }
        return $jobs
    }
    return [exec nproc]
}

proc ::otter::extract::options {arguments} {
    variable diffusion_choices
    lassign [::otter::options extract $arguments {-diffusion value -dir value -tech value} \
        {-diffusion models}] given names
    if {[dict get $given -diffusion] ni $diffusion_choices} {
        ::otter::usage_error extract \
            "-diffusion must be one of [join $diffusion_choices {, }], not \"[dict get $given -diffusion]\""
    }
    set options [dict create diffusion [dict get $given -diffusion] folder "" tech ""]
    foreach {option key} {-dir folder -tech tech} {
        if {[dict exists $given $option]} {
            dict set options $key [file normalize [dict get $given $option]]
        }
    }
    set cells [lmap name $names {::otter::kit::full_name $name}]
    return [list $options [lsort -unique $cells]]
}

proc ::otter::extract::start {cell options} {
    variable active
    set full [::otter::kit::full_name $cell]
    cdl_ports [::otter::kit::cdl_file] $full
    if {[auto_execok magic] eq ""} {
        error "cell $full: magic is not on the PATH"
    }

    set folder [dict get $options folder]
    set work [work_folder $full $folder]
    file delete -force $work
    file mkdir $work

    # Give or remove every setting, so that a variable left in the caller's
    # environment cannot change the netlist.
    set settings [list OTTER_CELL=$full OTTER_WORK=$work OTTER_DIFFUSION=[dict get $options diffusion]]
    if {[dict get $options tech] eq ""} {
        set settings [list -u OTTER_TECH_FILE {*}$settings]
    } else {
        lappend settings OTTER_TECH_FILE=[dict get $options tech]
    }
    set command [list env {*}$settings magic -dnull -noconsole -rcfile [rcfile] [script] \
        < /dev/null 2>@1]
    if {[catch {open |$command r} channel]} {
        error "cell $full: cannot start Magic: $channel"
    }
    fconfigure $channel -blocking 0
    set log [open [file join $work magic.log] w]
    dict set active $channel [dict create cell $full log $log options $options \
        start [clock milliseconds]]
    fileevent $channel readable [list ::otter::extract::collect $channel]
}

proc ::otter::extract::collect {channel} {
    variable active
    set job [dict get $active $channel]
    puts -nonewline [dict get $job log] [read $channel]
    if {![eof $channel]} {
        return
    }
    dict unset active $channel
    close [dict get $job log]
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]

    set cell [dict get $job cell]
    set seconds [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]
    if {$failed} {
        set log [file join [work_folder $cell [dict get $job options folder]] magic.log]
        set outcome [list error "cell $cell: Magic failed ([last_fault $log]), log $log"]
    } elseif {[catch {finish $cell [dict get $job options]} result]} {
        set outcome [list error $result]
    } else {
        set outcome [list ok $result]
    }
    record $cell $outcome $seconds
}

proc ::otter::extract::last_fault {log} {
    if {[catch {open $log r} channel]} {
        return "no log"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set fault [lsearch -inline -regexp [lreverse $lines] {extract_cell:|[Ee]rror}]
    if {$fault eq ""} {
        set fault [lindex $lines end]
    }
    return [string trim $fault]
}

proc ::otter::extract::finish {cell options} {
    variable log_faults
    set full [::otter::kit::full_name $cell]
    set folder [dict get $options folder]
    set work [work_folder $full $folder]
    set log [file join $work magic.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel

    foreach pattern $log_faults {
        if {[regexp $pattern $text found]} {
            error "cell $full: Magic reported \"[string trim $found]\", log $log"
        }
    }
    if {![regexp {Magic ([0-9.]+) revision ([0-9]+)} $text -> release revision]} {
        error "cell $full: no Magic version in $log"
    }
    set raw [file join $work $full.spice]
    if {![file exists $raw] || [file size $raw] == 0} {
        error "cell $full: Magic wrote no netlist, log $log"
    }
    set header [header $release.$revision [dict get $options diffusion]]
    return [write_netlist $raw $full [::otter::kit::cdl_file] [netlist_path $full $folder] $header]
}

proc ::otter::extract::record {cell outcome seconds} {
    variable outcomes
    variable wake
    dict set outcomes $cell [list {*}$outcome $seconds]
    set wake 1
}

# cell -> {ok netlist seconds} or {error message seconds}
proc ::otter::extract::run {cells options} {
    variable queue
    variable active
    variable outcomes
    variable wake
    set queue [lsort -unique [lmap cell $cells {::otter::kit::full_name $cell}]]
    set active {}
    set outcomes {}
    set limit [jobs]

    while {[llength $queue] || [dict size $active]} {
        while {[llength $queue] && [dict size $active] < $limit} {
            set queue [lassign $queue cell]
            if {[catch {start $cell $options} message]} {
                record $cell [list error $message] 0
            }
        }
        if {[dict size $active]} {
            set wake 0
            vwait ::otter::extract::wake
        }
    }
    return $outcomes
}

proc ::otter::extract::cell {cell args} {
    lassign [options $args] options cells
    if {[llength $cells]} {
        error "::otter::extract::cell takes one cell, options follow it"
    }
    set full [::otter::kit::full_name $cell]
    lassign [dict get [run [list $full] $options] $full] status value
    if {$status ne "ok"} {
        error $value
    }
    return $value
}

proc ::otter::extract::main {arguments} {
    lassign [options $arguments] options cells
    if {![llength $cells]} {
        ::otter::usage_error extract "no cell given"
    }
    set failures {}
    set outcomes [run $cells $options]
    foreach cell [lsort [dict keys $outcomes]] {
        lassign [dict get $outcomes $cell] status value seconds
        if {$status eq "ok"} {
            puts "$cell: $value ([format %.1f $seconds] s)"
        } else {
            lappend failures $value
        }
    }
    if {[llength $failures]} {
        error "extraction failed:\n[join $failures \n]"
    }
}
