namespace eval ::verify {}

proc ::verify::real {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

proc ::verify::read_text {file} {
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# a file as named from the project's root, where it lies below it
proc ::verify::relative {root file} {
    set parts [file split $file]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base && [llength $parts] > [llength $base]} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $file
}

proc ::verify::write_text {file text} {
    set channel [open $file w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

proc ::verify::ngspice_version {} {
    if {[catch {exec ngspice --version </dev/null 2>@1} out]} {
        error "ngspice does not run: $out"
    }
    if {![regexp -line {ngspice-[0-9]+} $out]} {
        error "ngspice --version names no ngspice-NN release"
    }
    return $out
}

proc ::verify::parse_figures {text names} {
    set figures {}
    set problems {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![real $value]} {
            lappend problems "\"[string trim $line]\" is not NAME = NUMBER"
        } elseif {$name ni $names} {
            lappend problems "figure $name was not asked for"
        } elseif {[dict exists $figures $name]} {
            lappend problems "figure $name is printed twice"
        } else {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend problems "figure $name is missing"
        }
    }
    return [list $figures $problems]
}

proc ::verify::summary {problems} {
    set more [expr {[llength $problems] > 10 ? " and [expr {[llength $problems] - 10}] more" : ""}]
    return "[join [lrange $problems 0 9] {; }]$more"
}

proc ::verify::log_problems {log} {
    set problems {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\S+)\s.*failed} $line -> name]} {
            lappend problems "measure $name failed"
        } elseif {[regexp -nocase {error|abort|too small|singular} $line]} {
            lappend problems "ngspice: [string trim $line]"
        }
    }
    return $problems
}

# one run in its own folder
proc ::verify::run_deck {folder text names} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder deck.sp] $text

    set problems {}
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -n -b deck.sp </dev/null >& ngspice.log} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                lappend problems "ngspice exit status [lindex $code 2]"
            } else {
                lappend problems "ngspice does not run: $message"
            }
        }
    } finally {
        cd $here
    }

    set log [file join $folder ngspice.log]
    if {[file isfile $log]} {
        lappend problems {*}[log_problems [read_text $log]]
    } else {
        lappend problems "no ngspice log"
    }

    set file [file join $folder figures.txt]
    lassign [parse_figures [expr {[file isfile $file] ? [read_text $file] : ""}] $names] figures found
    lappend problems {*}$found
    if {[llength $problems]} {
        error "[summary $problems] (run folder $folder)"
    }
    return $figures
}

proc ::verify::signoff_env {names} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
}

# cell names with and without the library's prefix

proc ::verify::full_name {cell} {
    return sky130_fd_sc_hd__$cell
}

proc ::verify::short_name {cell} {
    return [regsub {^sky130_fd_sc_hd__} $cell ""]
}

# kit Liberty

proc ::verify::kit_liberty {corner} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

# A cell's tables at a corner: lib/CORNER/ where the cell is written there,
# otherwise tables/CORNER/. A .lib and its .wave come from one folder as a pair.
proc ::verify::table_file {root corner cell kind} {
    if {$kind ni {lib wave}} {
        error "table kind \"$kind\" is neither lib nor wave"
    }
    foreach {name value} [list corner $corner cell $cell] {
        if {![regexp {^[A-Za-z0-9_]+$} $value]} {
            error "$name \"$value\" is not a plain name"
        }
    }
    set tried {}
    foreach folder {lib tables} {
        set base [file join $root $folder $corner $cell]
        switch -- [lmap extension {lib wave} {file isfile $base.$extension}] {
            {1 1} { return $base.$kind }
            {1 0} { error "$base.lib has no .wave beside it" }
            {0 1} { error "$base.wave has no .lib beside it" }
        }
        lappend tried $base.$kind
    }
    error "no tables of $cell at $corner: neither [join $tried { nor }] exists"
}

# body of the next group
proc ::verify::group_body {text start what} {
    set open [string first "\{" $text $start]
    if {$open < 0} {
        error "$what has no group"
    }
    set depth 0
    set i $open
    while {[regexp -indices -start $i {[{}]} $text at]} {
        set i [lindex $at 0]
        if {[string index $text $i] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            return [string range $text $open+1 $i-1]
        }
        incr i
    }
    error "$what is not closed"
}

proc ::verify::when_state {when} {
    set state {}
    foreach term [split $when &] {
        set term [string trim $term]
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> bar pin]} {
            error "when \"$when\" is not a product of pins"
        }
        dict set state $pin [expr {$bar eq "!" ? 0 : 1}]
    }
    return [lsort -stride 2 $state]
}

proc ::verify::state_label {state} {
    if {[dict size $state] == 0} {
        return "no side inputs"
    }
    return [join [lmap {pin value} [lsort -stride 2 $state] {string cat $pin = $value}] " "]
}

# lines of netlists and of the files they include, each after its file,
# with continuation lines joined
proc ::verify::netlist_lines {files} {
    set queue $files
    set seen {}
    set lines {}
    while {[llength $queue]} {
        set queue [lassign $queue file]
        if {$file in $seen} {
            continue
        }
        lappend seen $file
        if {![file isfile $file]} {
            error "$file: no such netlist"
        }
        foreach line [split [regsub -all {\n\+} [read_text $file] " "] \n] {
            lappend lines $file $line
            if {[regexp -nocase {^\s*\.inc\w*\s+("[^"]*"|\S+)} $line -> included]} {
                lappend queue [file normalize [file join [file dirname $file] [string trim $included \"]]]
            }
        }
    }
    return $lines
}

# ports, following includes
proc ::verify::subckt_ports {files name} {
    foreach {file line} [netlist_lines $files] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> found ports] && $found eq $name} {
            if {[string match *=* $ports]} {
                error "$file: subcircuit $name has parameters, which the decks do not set"
            }
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "no subcircuit $name in [join $files {, }]"
}

# subcircuits defined, following includes
proc ::verify::subckt_names {files} {
    set names {}
    foreach {file line} [netlist_lines $files] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            if {[dict exists $names $name]} {
                error "$file: subcircuit $name is defined a second time, first in [dict get $names $name]"
            }
            dict set names $name $file
        }
    }
    if {![dict size $names]} {
        error "no subcircuit in [join $files {, }]"
    }
    return [dict keys $names]
}

proc ::verify::port_nodes {cell ports input output state in out} {
    foreach name [list $input $output {*}[dict keys $state]] {
        if {$name ni $ports} {
            error "subcircuit $cell has no port $name"
        }
    }
    set nodes {}
    foreach port $ports {
        if {$port in {VPWR VPB}} {
            lappend nodes vpwr
        } elseif {$port in {VGND VNB}} {
            lappend nodes 0
        } elseif {$port eq $input} {
            lappend nodes $in
        } elseif {$port eq $output} {
            lappend nodes $out
        } elseif {[dict exists $state $port]} {
            lappend nodes [expr {[dict get $state $port] ? "vpwr" : "0"}]
        } else {
            error "port $port of $cell is not a supply, $input, $output or a tied side input ([state_label $state])"
        }
    }
    return $nodes
}

# input ramp, 0 to 100 %
proc ::verify::ramp {header edge slew} {
    set span [expr {[dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]}]
    return [expr {$slew * [dict get $header slew_derate_from_library] * 100.0 / $span}]
}
