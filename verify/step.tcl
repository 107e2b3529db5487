package require sha256

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] sample.tcl]

namespace eval ::verify::step {
    namespace path ::verify

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable otter [list [info nameofexecutable] [file join $root bin otter]]
    variable cache [file join $root build verify-cache step]

    # Make the step's edge and the largest time step a fiftieth of the Elmore
    # delay judged, because a coarser edge pulls the 50 % delay towards the
    # Elmore delay itself.
    variable edge_share 50

    # stop time in Elmore delays
    variable stop_share 10

    # single RC check of the edge
    variable check_ohms 1e3
    variable check_farads 10e-15
    variable check_pct 0.5
}

proc ::verify::step::number {x} {
    return [format %.9g $x]
}

# greatest ratio, first of ties
proc ::verify::step::worst {entries} {
    if {[llength $entries] == 0} {
        error "no sink was judged"
    }
    set found {}
    foreach entry $entries {
        set ratio [dict get $entry ratio]
        if {![real $ratio]} {
            error "ratio \"$ratio\" is not a number"
        }
        if {$found eq "" || $ratio > [dict get $found ratio]} {
            set found $entry
        }
    }
    return $found
}

# Elmore delays and pin capacitances

# rows of otter reduce
proc ::verify::step::parse_reduce {text net edge} {
    set lines [split [string trimright $text \n] \n]
    set header [lindex $lines 0]
    if {[catch {lrange $header 0 2} start] || $start ne {net edge sink}} {
        error "otter reduce: first line \"$header\" is not the column header"
    }
    foreach column {elmore/ps pin/fF} {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            error "otter reduce: no $column column in \"$header\""
        }
    }

    set rows {}
    set closed 0
    foreach line [lrange $lines 1 end] {
        if {$closed} {
            error "otter reduce: \"$line\" after the closing line"
        }
        if {[regexp {^# corner \S+, ramp } $line]} {
            set closed 1
            continue
        }
        if {[string index $line 0] eq "#"} {
            continue
        }

        if {[catch {llength $line}] || [lrange $line 0 1] ne [list $net $edge]} {
            error "otter reduce: \"$line\" is not a row of net $net, edge $edge"
        }
        if {[llength $line] != [llength $header]} {
            error "otter reduce: \"$line\" has [llength $line] columns, the header [llength $header]"
        }

        set pin [lindex $line 2]
        set elmore [lindex $line $index(elmore/ps)]
        set cap [lindex $line $index(pin/fF)]
        foreach {name value} [list "Elmore delay" $elmore "pin capacitance" $cap] {
            if {![real $value] || $value <= 0} {
                error "otter reduce: $name \"$value\" of $pin is not a positive number"
            }
        }
        if {[dict exists $rows $pin]} {
            error "otter reduce: sink $pin is printed twice"
        }
        dict set rows $pin [dict create elmore [expr {$elmore * 1e-12}] cap [expr {$cap * 1e-15}]]
    }

    if {!$closed} {
        error "otter reduce: the output ends before its closing line"
    }
    if {[dict size $rows] == 0} {
        error "otter reduce: no sink of net $net, edge $edge"
    }
    return $rows
}

proc ::verify::step::reduce {spef net corner edge} {
    variable otter
    if {[catch {exec {*}$otter reduce $spef -corner $corner -ramp 0ps -edge $edge} out]} {
        error "otter reduce $spef at $corner, $edge: [join [lrange [split $out \n] end-4 end] \n]"
    }
    if {[catch {parse_reduce $out $net $edge} rows]} {
        error "$spef at $corner, $edge: $rows"
    }
    return $rows
}

# wire subcircuits

# ports, checked against the ports comment
proc ::verify::step::wire_ports {file text name} {
    set comment ""
    set subckt ""
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    foreach line $joined {
        if {[regexp {^\*\s*ports:\s*(.*)$} $line -> list]} {
            if {$comment ne ""} {
                error "$file: second ports comment"
            }
            set comment [string trim $list]
        } elseif {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> found ports]} {
            if {$subckt ne ""} {
                error "$file: second .subckt line"
            }
            if {$found ne $name} {
                error "$file: subcircuit $found, expected $name"
            }
            set subckt [string trim $ports]
        }
    }
    if {$comment eq ""} {
        error "$file: no ports comment"
    }
    if {$subckt eq ""} {
        error "$file: no .subckt line"
    }

    set expected {}
    set driver ""
    set sinks {}
    foreach item [split $comment ,] {
        if {[llength $item] != 2 || [lindex $item 1] ni {I O}} {
            error "$file: port \"[string trim $item]\" is not PIN I or PIN O"
        }
        lassign $item pin direction
        set port [string map {: _} $pin]
        lappend expected $port
        if {$direction eq "O"} {
            if {$driver ne ""} {
                error "$file: a second driver pin $pin"
            }
            set driver $port
        } else {
            dict set sinks $pin $port
        }
    }

    if {$driver eq ""} {
        error "$file: no driver pin"
    }
    if {[dict size $sinks] == 0} {
        error "$file: no sink pin"
    }
    if {[join $subckt] ne [join $expected]} {
        error "$file: .subckt ports \"$subckt\" against \"[join $expected]\" of the ports comment"
    }
    return [dict create ports $expected driver $driver sinks $sinks]
}

# decks

proc ::verify::step::timing {elmore} {
    variable edge_share
    variable stop_share
    set edge [expr {$elmore / $edge_share}]
    return [dict create edge $edge start $edge stop [expr {2 * $edge + $stop_share * $elmore}]]
}

proc ::verify::step::pwl {times} {
    dict with times {}
    return "0 0 [number $start] 0 [number [expr {$start + $edge}]] 1"
}

# Give every sink a transient of its own, because one edge for the whole net
# would follow its nearest sink for ten times its farthest, which is millions
# of steps on the shielded tree.
proc ::verify::step::deck {title wire net ports driver sinks} {
    variable root
    set loads {}
    set runs {}
    set names {}
    set k 0
    foreach sink $sinks {
        incr k
        set port [dict get $sink port]
        set times [timing [dict get $sink elmore]]
        if {$k == 1} {
            set first $times
        }
        lappend loads "cpin$k $port 0 [dict get $sink cap]"
        lappend runs "" "* s$k: [dict get $sink label], Elmore [number [dict get $sink elmore]] s" \
            "alter @vstep\[pwl\] = \[ [pwl $times] \]" \
            "tran [number [dict get $times edge]] [number [dict get $times stop]] 0 [number [dict get $times edge]]" \
            "meas tran s$k trig v($driver) val=0.5 rise=1 targ v($port) val=0.5 rise=1" \
            "print s$k >> figures.txt"
        lappend names s$k
    }
    if {$k == 0} {
        error "$net: no sink to simulate"
    }

    set template [read_text [file join $root verify step.sp.tpl]]
    set text [string map [list @TITLE@ $title @WIRE@ [string trimright $wire \n] @DRIVER@ $driver \
        @PWL@ [pwl $first] @PORTS@ [join $ports] @NET@ $net @LOADS@ [join $loads \n] \
        @RUNS@ [join [lrange $runs 1 end] \n]] $template]
    if {[regexp {@[A-Z]+@} $text left]} {
        error "deck template: $left is not filled"
    }
    return [list $text $names]
}

# ngspice runs

# cached by deck text and version
proc ::verify::step::cached_run {folder text names version} {
    variable cache
    set key [sha2::sha256 -hex "$text\n$version"]
    set file [file join $cache $key.txt]
    if {[file isfile $file]} {
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder deck.sp] $text
        lassign [parse_figures [read_text $file] $names] figures problems
        if {[llength $problems]} {
            error "cache entry $file: [join $problems {; }]"
        }
        return [list $figures 1]
    }

    set figures [run_deck $folder $text $names]
    file mkdir $cache
    set lines [lmap name $names {string cat $name " = " [dict get $figures $name]}]
    write_text $file.[pid] [join $lines \n]\n
    file rename -force $file.[pid] $file
    return [list $figures 0]
}

# own check of the edge

proc ::verify::step::single_rc {folder version} {
    variable check_ohms
    variable check_farads
    set elmore [expr {$check_ohms * $check_farads}]
    set wire ".subckt single_rc d s\nr1 d s [number $check_ohms]\n.ends single_rc"
    lassign [deck "single RC of [number $check_ohms] ohm and [number $check_farads] F" $wire single_rc {d s} d \
        [list [dict create port s label "single RC" cap [number $check_farads] elmore $elmore]]] text names
    lassign [cached_run $folder $text $names $version] figures hit
    set delay [dict get $figures s1]
    if {$delay <= 0} {
        error "single RC: step delay $delay is not positive (run folder $folder)"
    }
    return [list [expr {$delay / $elmore}] $hit]
}

proc ::verify::step::check_single_rc {ratio} {
    variable check_pct
    if {![real $ratio]} {
        error "single RC ratio \"$ratio\" is not a number"
    }
    if {abs($ratio / log(2) - 1) > $check_pct / 100.0} {
        error "single RC ratio [format %.5f $ratio] is off ln 2 = [format %.5f [expr {log(2)}]]\
            by more than $check_pct %, so the step's edge is broken"
    }
}

# net cases

# A rising step serves both edges because the wire is linear, and the edge
# picks only the pin capacitance that otter reduce used.
proc ::verify::step::net_entries {spef corner runs version} {
    set net [file rootname [file tail $spef]]
    set file [file rootname $spef].spice
    set wire [read_text $file]
    set ports [wire_ports $file $wire $net]
    set entries {}
    set hits 0
    foreach edge {rise fall} {
        set rows [reduce $spef $net $corner $edge]
        set pins [lsort [dict keys [dict get $ports sinks]]]
        if {[lsort [dict keys $rows]] ne $pins} {
            error "$net $edge: otter reduce prints sinks [lsort [dict keys $rows]], the subcircuit has $pins"
        }

        set sinks {}
        dict for {pin row} $rows {
            lappend sinks [dict create port [dict get $ports sinks $pin] label $pin \
                cap [number [dict get $row cap]] elmore [dict get $row elmore]]
        }
        lassign [deck "$net $edge at $corner" $wire $net [dict get $ports ports] [dict get $ports driver] $sinks] \
            text names
        set folder [file join $runs $net-$edge]
        lassign [cached_run $folder $text $names $version] figures hit
        incr hits $hit
        foreach sink $sinks name $names {
            set delay [dict get $figures $name]
            if {$delay <= 0} {
                error "$net $edge [dict get $sink label]: step delay $delay is not positive (run folder $folder)"
            }
            set pin [dict get $sink label]
            lappend entries [dict create net $net edge $edge pin $pin elmore [dict get $sink elmore] \
                cap [dict get $rows $pin cap] delay $delay ratio [expr {$delay / [dict get $sink elmore]}]]
        }
    }
    return [list $entries $hits]
}

proc ::verify::step::describe {entry} {
    return [format "%s %s, ngspice %.6g ps, Elmore %.6g ps, pin %.4f fF, ratio %.4f" \
        [dict get $entry pin] [dict get $entry edge] \
        [expr {[dict get $entry delay] * 1e12}] [expr {[dict get $entry elmore] * 1e12}] \
        [expr {[dict get $entry cap] * 1e15}] [dict get $entry ratio]]
}

# the CI list

# the check that read_list makes of each line: a corner of the project and
# a net case of the folder
proc ::verify::step::check_net {folder point} {
    variable root
    ::verify::sample::check_corner $root [dict get $point corner]
    set net [dict get $point net]
    if {![regexp {^[A-Za-z0-9_]+$} $net] || ![file isfile [file join $folder $net.spef]]} {
        error "unknown net \"$net\": no net case $net.spef in $folder"
    }
    return
}

# Every net case for full, or for {ci FILE POINTS} those that the points of
# the list at the corner name, in the order of the full run, with the
# comment that says which.
proc ::verify::step::sampled {spefs corner sample} {
    set sample [::verify::sample::at_corner $sample $corner]
    if {$sample eq "full"} {
        return [list $spefs "# sample full: every point"]
    }
    lassign $sample - file listed
    set names [lmap spef $spefs {file rootname [file tail $spef]}]
    set nets {}
    foreach point $listed {
        set net [dict get $point net]
        if {$net ni $names} {
            error "$file:[dict get $point line]: unknown net \"$net\": not one of the bench's [llength $names] net cases"
        }
        lappend nets $net
    }
    set kept [lmap spef $spefs name $names {expr {$name in $nets ? $spef : [continue]}}]
    return [list $kept "# sample ci: [llength $listed] points of $file at $corner"]
}

# whole bench at one corner: every net case (full) or the CI list's
# ({ci FILE POINTS})
proc ::verify::step::run {corner dir spefs {sample full}} {
    if {[llength $spefs] == 0} {
        error "no net case to judge"
    }
    lassign [sampled $spefs $corner $sample] spefs note
    set runs [file join $dir runs]
    file delete -force $runs
    set version [ngspice_version]

    lassign [single_rc [file join $runs single_rc] $version] check hits
    check_single_rc $check

    set all {}
    set lines {}
    set decks 1
    foreach spef $spefs {
        lassign [net_entries $spef $corner $runs $version] entries hit
        incr hits $hit
        incr decks 2
        lappend lines "# [file rootname [file tail $spef]]: worst sink [describe [worst $entries]]"
        lappend all {*}$entries
    }
    set worst [worst $all]

    set out [list "# step bench at $corner: [llength $spefs] net cases, both edges, an ideal step into each wire\
        subcircuit with the pin capacitance of otter reduce; $decks ngspice decks run one after another,\
        $hits of them from the cache" $note]
    lappend out "single_rc_ratio = [format %.4f $check]"
    lappend out {*}$lines
    lappend out "# worst sink of all: [dict get $worst net] [describe $worst]"
    lappend out "# worst point for the CI list: [join [::verify::sample::words step [dict create corner $corner \
        net [dict get $worst net]]] { }]"
    lappend out "elmore_ratio = [format %.4f [dict get $worst ratio]]"
    lappend out "points = [llength $all]"
    return $out
}

proc ::verify::step::main {arguments} {
    global env
    variable root
    lassign [::verify::sample::option $arguments] sample rest
    if {[llength $rest]} {
        error "unknown argument \"[lindex $rest 0]\"; usage: tclsh verify/step.tcl -sample ci|full"
    }
    signoff_env {SIGNOFF_CORNER SIGNOFF_DIR}
    set dir [file normalize $env(SIGNOFF_DIR)]
    file mkdir $dir
    set start [clock milliseconds]
    set folder [file join $root tests cases nets]
    set spefs [lsort [glob -nocomplain [file join $folder *.spef]]]
    if {$sample eq "ci"} {
        set file [::verify::sample::list_file step $root]
        set listed [::verify::sample::read_list $file step [list ::verify::step::check_net $folder]]
        set sample [list ci [relative $root $file] $listed]
    }
    set out [run $env(SIGNOFF_CORNER) $dir $spefs $sample]
    puts [join [linsert $out end-2 [format "# %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::verify::step::main $::argv} message]} {
        puts stderr "step: $message"
        exit 1
    }
}
