package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root verify step.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-stepbench-[pid]]
file delete -force $scratch
file mkdir [file join $scratch bin]
set cases [file join $root tests cases stepbench]
set corner tt_025C_1v80
set ::verify::step::cache [file join $scratch cache]

# the stand-in ngspice, first on the path only inside stand_in
set channel [open [file join $scratch bin ngspice] w]
puts $channel "#!/bin/sh\nexec [info nameofexecutable] [file join $cases ngspice.tcl] \"\$@\""
close $channel
file attributes [file join $scratch bin ngspice] -permissions 0755
set path $env(PATH)

proc stand_in {settings body} {
    global env path scratch
    # each setting its own version, so that no stand-in run is read back
    # from the cache by another
    set settings [dict merge {STEPBENCH_FAKE good STEPBENCH_RATIO 0.7} $settings]
    dict set settings STEPBENCH_VERSION "ngspice-45 : stand-in, $settings"
    dict for {name value} $settings {
        set env($name) $value
    }
    set env(PATH) [file join $scratch bin]:$path
    try {
        return [uplevel 1 $body]
    } finally {
        set env(PATH) $path
        foreach name {STEPBENCH_FAKE STEPBENCH_RATIO STEPBENCH_VERSION} {
            unset -nocomplain env($name)
        }
    }
}

proc entry {label ratio} {
    return [dict create label $label ratio $ratio]
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "no figure $name"
}

proc write {name text} {
    set file [file join $::scratch $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# pin capacitance of a cell's input in the cell's Liberty at the corner, in
# F, read here by pattern so that the hand check does not lean on the
# bench's source
proc liberty_cap {cell pin edge} {
    set channel [open [::verify::table_file $::root $::corner sky130_fd_sc_hd__$cell lib] r]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"sky130_fd_sc_hd__$cell\")" $text]
    set start [string first "pin (\"$pin\")" $text $start]
    regexp -start $start "${edge}_capacitance : (\[0-9.\]+);" $text -> value
    return [expr {$value * 1e-12}]
}

set fork_spef [file join $cases fork_rc.spef]
set fork_rise [exec [file join $root bin otter] reduce $fork_spef -corner $corner -ramp 0ps -edge rise]

# worst of several
test stepbench-worst-middle "the greatest ratio is picked in the middle" -body {
    dict get [::verify::step::worst [list [entry a 0.2] [entry b 0.9] [entry c 0.5]]] label
} -result b

test stepbench-worst-first "the greatest ratio is picked first" -body {
    dict get [::verify::step::worst [list [entry b 0.9] [entry a 0.2] [entry c 0.5]]] label
} -result b

test stepbench-worst-last "the greatest ratio is picked last" -body {
    dict get [::verify::step::worst [list [entry c 0.5] [entry a 0.2] [entry b 0.9]]] label
} -result b

test stepbench-worst-past-one "a ratio just past 1 beats one just below in both orders" -body {
    list [dict get [::verify::step::worst [list [entry a 0.9999] [entry b 1.0001]]] label] \
        [dict get [::verify::step::worst [list [entry b 1.0001] [entry a 0.9999]]] label]
} -result {b b}

test stepbench-worst-empty "nothing judged fails" -body {
    ::verify::step::worst {}
} -returnCodes error -result {no sink was judged}

test stepbench-worst-garbled "a ratio that is not a number fails" -body {
    ::verify::step::worst [list [entry a 0.2] [entry b nan]]
} -returnCodes error -result {ratio "nan" is not a number}

# rows of otter reduce, on its own output for fork_rc
test stepbench-reduce-rows "each sink's Elmore delay and pin capacitance in SI units" -body {
    lmap {pin row} [::verify::step::parse_reduce $fork_rise fork_rc rise] {
        list $pin [format %.6g [dict get $row elmore]] [format %.6g [dict get $row cap]]
    }
} -result {{x1:A 4.27e-12 3.27e-15} {x2:A 2.2298e-11 9.149e-15}}

test stepbench-reduce-garbled "a garbled or missing figure of otter reduce fails" -body {
    lmap {from to} {
        " 4.27 " " abc "
        " 4.27 " " nan "
        " 4.27 " " -4.27 "
        " 3.27 " " 0 "
        "pin/fF" "cap/fF"
        "x2:A" "x1:A"
        "rise  x2:A" "fall  x2:A"
        "# corner " "corner "
        "  single\n" "\n"
    } {
        catch {::verify::step::parse_reduce [string map [list $from $to] $fork_rise] fork_rc rise} message
        set message
    }
} -match glob -result {{otter reduce: Elmore delay "abc" of x1:A is not a positive number} {otter reduce: Elmore delay "nan" of x1:A is not a positive number} {otter reduce: Elmore delay "-4.27" of x1:A is not a positive number} {otter reduce: pin capacitance "0" of x1:A is not a positive number} {otter reduce: no pin/fF column in *} {otter reduce: sink x1:A is printed twice} {otter reduce: "fork_rc  fall  x2:A *" is not a row of net fork_rc, edge rise} {otter reduce: "corner tt_025C_1v80, *" is not a row of net fork_rc, edge rise} {otter reduce: "fork_rc  rise  x1:A * 5.919" has 10 columns, the header 11}}

test stepbench-reduce-old-format "the print without pin capacitance is refused" -body {
    set old [join [list "net          edge sink              m1/s       m2/s2       m3/s3 elmore/ps  delay/ps   slew/ps fit" \
        "fork_rc      rise x1:A       -4.2700e-12  1.8233e-23 -7.7854e-35     4.270     2.960     5.919 single" \
        "corner tt_025C_1v80, ramp 0 ps, m0 = 1 at every sink, 0 sinks on the fallback fit"] \n]
    ::verify::step::parse_reduce $old fork_rc rise
} -returnCodes error -match glob -result {otter reduce: no pin/fF column in *}

test stepbench-reduce-ends "output cut before its closing line, text after it, or no sink fails" -body {
    set lines [split [string trimright $fork_rise \n] \n]
    lmap text [list [join [lrange $lines 0 end-1] \n] "$fork_rise\nfork_rc rise x3:A" \
            [join [list [lindex $lines 0] [lindex $lines end]] \n] "" "\"net edge sink"] {
        catch {::verify::step::parse_reduce $text fork_rc rise} message
        set message
    }
} -match glob -result {{otter reduce: the output ends before its closing line} {otter reduce: "fork_rc rise x3:A" after the closing line} {otter reduce: no sink of net fork_rc, edge rise} {otter reduce: first line "" is not the column header} {otter reduce: first line ""net edge sink" is not the column header}}

test stepbench-reduce-fails "otter reduce on a missing file fails" -body {
    ::verify::step::reduce [file join $scratch nothing.spef] nothing $corner rise
} -returnCodes error -match glob -result {otter reduce */nothing.spef at tt_025C_1v80, rise: *}

test stepbench-reduce-corner "otter reduce at an unknown corner fails" -body {
    ::verify::step::reduce $fork_spef fork_rc nokit_corner rise
} -returnCodes error -match glob -result {*unknown corner "nokit_corner"*}

# wire subcircuit ports
test stepbench-ports "ports in the .subckt's order, checked against the ports comment" -body {
    set file [file join $cases fork_rc.spice]
    ::verify::step::wire_ports $file [::verify::read_text $file] fork_rc
} -result {ports {x0_Y x2_A x1_A} driver x0_Y sinks {x2:A x2_A x1:A x1_A}}

test stepbench-ports-continued "a .subckt line continued on a + line" -body {
    dict get [::verify::step::wire_ports w "* ports: x0:Y O, x1:A I\n.subckt w x0_Y\n+ x1_A\n.ends w" w] ports
} -result {x0_Y x1_A}

test stepbench-ports-bad "ports that disagree, are missing or are garbled fail" -body {
    lmap text {
        "* ports: x0:Y O, x1:A I\n.subckt w x1_A x0_Y\n.ends w"
        "* ports: x0:Y O, x1:A I\n.subckt v x0_Y x1_A\n.ends v"
        ".subckt w x0_Y x1_A\n.ends w"
        "* ports: x0:Y O, x1:A I\n.ends w"
        "* ports: x0:Y O, x1:A O\n.subckt w x0_Y x1_A\n.ends w"
        "* ports: x0:Y I, x1:A I\n.subckt w x0_Y x1_A\n.ends w"
        "* ports: x0:Y O\n.subckt w x0_Y\n.ends w"
        "* ports: x0:Y O, x1:A\n.subckt w x0_Y x1_A\n.ends w"
    } {
        catch {::verify::step::wire_ports w $text w} message
        set message
    }
} -result {{w: .subckt ports "x1_A x0_Y" against "x0_Y x1_A" of the ports comment} {w: subcircuit v, expected w} {w: no ports comment} {w: no .subckt line} {w: a second driver pin x1:A} {w: no driver pin} {w: no sink pin} {w: port "x1:A" is not PIN I or PIN O}}

# the edge rule
test stepbench-deck-edge "each sink's edge and largest step are a fiftieth of its own Elmore delay, run ten Elmore delays past the edge" -body {
    lassign [::verify::step::deck t "* wire" w {a b c} a [list \
        [dict create port b label b cap 1e-15 elmore 1e-12] [dict create port c label c cap 2e-15 elmore 5e-11]]] text names
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^alter @vstep\[pwl\] = \[ 0 0 (\S+) 0 (\S+) 1 \]$} $line -> t0 t1]} {
            set edge [expr {$t1 - $t0}]
        } elseif {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $line -> step stop most]} {
            lappend found [format "edge %.4g step %.4g stop %.4g" $edge $most [expr {$stop - $t1}]]
        }
    }
    list $names $found [regexp -line {^cpin1 b 0 1e-15$} $text] [regexp -line {^cpin2 c 0 2e-15$} $text] \
        [regexp -line {^xwire a b c w$} $text] [regexp -line {^vstep a 0 pwl\(0 0 2e-14 0 4e-14 1\)$} $text]
} -result {{s1 s2} {{edge 2e-14 step 2e-14 stop 1e-11} {edge 1e-12 step 1e-12 stop 5e-10}} 1 1 1 1}

# figures of a run
test stepbench-figures "figures of a run" -body {
    ::verify::parse_figures "s1 = 1.5e-12\n\ns2 = 2e-12\n" {s1 s2}
} -result {{s1 1.5e-12 s2 2e-12} {}}

test stepbench-figures-bad "a missing, garbled, doubled or unasked figure is a problem" -body {
    lmap text {"s2 = 2e-12" "s1 = nan\ns2 = 2e-12" "s1 = abc\ns2 = 2e-12" "s1 = 1e-12\ns1 = 1e-12\ns2 = 2e-12"
            "s1 = 1e-12\ns2 = 2e-12\ns3 = 3e-12" "s1 1e-12\ns2 = 2e-12"} {
        lindex [::verify::parse_figures $text {s1 s2}] 1
    }
} -result {{{figure s1 is missing}} {{"s1 = nan" is not NAME = NUMBER} {figure s1 is missing}} {{"s1 = abc" is not NAME = NUMBER} {figure s1 is missing}} {{figure s1 is printed twice}} {{figure s3 was not asked for}} {{"s1 1e-12" is not NAME = NUMBER} {figure s1 is missing}}}

# runs against the stand-in ngspice
set two [::verify::step::deck t "* wire" w {a b c} a [list \
    [dict create port b label b cap 1e-15 elmore 1e-12] [dict create port c label c cap 2e-15 elmore 5e-11]]]

test stepbench-run-good "a good run gives every figure" -body {
    stand_in {} {::verify::run_deck [file join $scratch good] {*}$two}
} -result {s1 7.0000000e-13 s2 3.5000000e-11}

test stepbench-run-bad "a missing, nan, garbled, doubled, unasked or failed figure, an error line or an exit status fails" -body {
    lmap mode {missing nan garbled twice extra failed error status} {
        catch {stand_in [list STEPBENCH_FAKE $mode] {::verify::run_deck [file join $scratch $mode] {*}$two}} message
        regsub { \(run folder .*\)$} $message {}
    }
} -result {{figure s1 is missing} {"s1 = nan" is not NAME = NUMBER; figure s1 is missing} {"s1 = abc" is not NAME = NUMBER; figure s1 is missing} {figure s1 is printed twice} {figure s99 was not asked for} {ngspice: Error: measure  s1  trig|targ : out of interval; measure s1 failed; figure s1 is missing} {ngspice: Error: unknown subckt: xwire} {ngspice exit status 1}}

test stepbench-run-no-ngspice "an ngspice that cannot be started fails" -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch nothing]
    try {
        list [catch {::verify::run_deck [file join $scratch none] {*}$two} message] \
            [string match {*ngspice does not run: couldn't execute "ngspice"*} $message] \
            [catch {::verify::ngspice_version} message] [string match {ngspice does not run: *} $message]
    } finally {
        set env(PATH) $saved
    }
} -result {1 1 1 1}

test stepbench-version "the whole version text is the version, and one without an ngspice-NN release fails" -body {
    global env
    set env(PATH) [file join $scratch bin]:$path
    try {
        set env(STEPBENCH_VERSION) "ngspice-45 : stand-in of one release"
        set good [::verify::ngspice_version]
        set env(STEPBENCH_VERSION) "stand-in of no release"
        list $good [catch {::verify::ngspice_version} message] $message
    } finally {
        set env(PATH) $path
        unset -nocomplain env(STEPBENCH_VERSION)
    }
} -result {{******
** ngspice-45 : stand-in of one release
******} 1 {ngspice --version names no ngspice-NN release}}

test stepbench-cache "a good run is cached and read back, a failed run is not, and another ngspice version misses" -body {
    set ::verify::step::cache [file join $scratch cache-test]
    try {
        lassign $two text names
        set failed [catch {stand_in {STEPBENCH_FAKE nan} {::verify::step::cached_run [file join $scratch c0] $text $names v1}}]
        set after_failed [llength [glob -nocomplain -directory $::verify::step::cache *]]
        set first [stand_in {} {::verify::step::cached_run [file join $scratch c1] $text $names v1}]
        set again [stand_in {STEPBENCH_FAKE status} {::verify::step::cached_run [file join $scratch c2] $text $names v1}]
        set other [catch {stand_in {STEPBENCH_FAKE status} {::verify::step::cached_run [file join $scratch c3] $text $names v2}}]
        list $failed $after_failed [lindex $first 1] $again $other \
            [llength [glob -nocomplain -directory $::verify::step::cache *]]
    } finally {
        set ::verify::step::cache [file join $scratch cache]
    }
} -result {1 0 0 {{s1 7.0000000e-13 s2 3.5000000e-11} 1} 1 1}

test stepbench-cache-garbled "a garbled cache entry fails" -body {
    set ::verify::step::cache [file join $scratch cache-garbled]
    try {
        lassign $two text names
        stand_in {} {::verify::step::cached_run [file join $scratch g1] $text $names v1}
        set entry [lindex [glob -directory $::verify::step::cache *] 0]
        write [file join cache-garbled [file tail $entry]] "s1 = 7e-13\ns2 = abc\n"
        ::verify::step::cached_run [file join $scratch g2] $text $names v1
    } finally {
        set ::verify::step::cache [file join $scratch cache]
    }
} -returnCodes error -match glob -result {cache entry *: "s2 = abc" is not NAME = NUMBER; figure s2 is missing}

# own check of the edge
test stepbench-single-rc-limit "a single RC ratio just past 0.5 % off ln 2 fails on either side, just inside passes" -body {
    set ln2 [expr {log(2)}]
    lmap share {0.99499 0.99501 1.00499 1.00501} {
        catch {::verify::step::check_single_rc [expr {$share * $ln2}]}
    }
} -result {1 0 0 1}

test stepbench-single-rc-garbled "a single RC ratio that is not a number fails" -body {
    ::verify::step::check_single_rc nan
} -returnCodes error -result {single RC ratio "nan" is not a number}

test stepbench-single-rc-ngspice "one RC section in ngspice gives ln 2 of RC within 0.05 %" -body {
    lassign [::verify::step::single_rc [file join $scratch single_rc] [::verify::ngspice_version]] ratio
    ::verify::step::check_single_rc $ratio
    expr {abs($ratio / log(2) - 1) < 5e-4}
} -result 1

# A step's edge and largest step as long as RC put the 50 % crossing late
# by about RC / 24 or more (ratio 0.735 or more), which the check must
# catch.
test stepbench-single-rc-coarse "a step edge of one RC fails the single RC check" -body {
    set saved $::verify::step::edge_share
    set ::verify::step::edge_share 1
    try {
        lassign [::verify::step::single_rc [file join $scratch coarse] [::verify::ngspice_version]] ratio
    } finally {
        set ::verify::step::edge_share $saved
    }
    list [expr {$ratio > 0.73}] [catch {::verify::step::check_single_rc $ratio}]
} -result {1 1}

# Hand check on fork_rc: the ideal source parts the two branches, so each
# sink is one pole of R (C_wire + C_pin), with 1 kohm and 1 fF to the
# clkinv_1 x1:A and 2 kohm and 2 fF to the nand2_4 x2:A, and its 50 % step
# delay is ln 2 of that. The subcircuit lists the sinks in reverse order.
test stepbench-net-hand "fork_rc on both edges: the step delay of each sink by hand" -body {
    lassign [::verify::step::net_entries $fork_spef $corner [file join $scratch fork] \
        [::verify::ngspice_version]] entries
    set faults {}
    foreach entry $entries {
        dict with entry {}
        lassign [dict get {x1:A {1e3 1e-15 clkinv_1} x2:A {2e3 2e-15 nand2_4}} $pin] ohms wire cell
        set hand [expr {log(2) * $ohms * ($wire + [liberty_cap $cell A $edge])}]
        if {abs($delay / $hand - 1) > 1e-3} {
            lappend faults "$pin $edge: step delay $delay s against $hand s by hand"
        }
        if {abs($cap / [liberty_cap $cell A $edge] - 1) > 1e-9} {
            lappend faults "$pin $edge: pin capacitance $cap F against the Liberty's"
        }
    }
    list [lmap entry $entries {list [dict get $entry edge] [dict get $entry pin]}] $faults
} -result {{{rise x1:A} {rise x2:A} {fall x1:A} {fall x2:A}} {}}

# whole bench on the fork_rc case
test stepbench-bench-fork "the bench on fork_rc: figures, worst sink and count" -body {
    set lines [::verify::step::run $corner [file join $scratch bench] [list $fork_spef]]
    list [figure $lines single_rc_ratio] [figure $lines elmore_ratio] [figure $lines points] \
        [llength [lsearch -all -regexp $lines {^# fork_rc: worst sink x[12]:A (rise|fall), ngspice }]]
} -result {0.6931 0.6931 4 1}

test stepbench-bench-past-one "a ratio just past 1 is reported as such" -body {
    set lines [stand_in {STEPBENCH_RATIO 1.0002} {
        ::verify::step::run $corner [file join $scratch past] [list $fork_spef]
    }]
    list [figure $lines single_rc_ratio] [figure $lines elmore_ratio] [figure $lines points]
} -result {0.6931 1.0002 4}

test stepbench-bench-ngspice-bad "a garbled ngspice figure fails the bench" -body {
    stand_in {STEPBENCH_FAKE nan} {::verify::step::run $corner [file join $scratch nan] [list $fork_spef]}
} -returnCodes error -match glob -result {"s1 = nan" is not NAME = NUMBER*}

test stepbench-bench-otter-bad "garbled output or a failed exit of otter reduce fails the bench" -body {
    set saved $::verify::step::otter
    set ::verify::step::otter [list [info nameofexecutable] [file join $cases otter.tcl]]
    try {
        set results {}
        foreach {text status} [list [string map {" 4.27 " " abc "} $fork_rise] 0 $fork_rise 1 \
                [string map {x2:A x3:A} $fork_rise] 0] {
            set env(STEPBENCH_REDUCE) [write reduce.txt $text]
            set env(STEPBENCH_STATUS) $status
            catch {::verify::step::run $corner [file join $scratch otter] [list $fork_spef]} message
            lappend results $message
        }
        set results
    } finally {
        set ::verify::step::otter $saved
        unset -nocomplain env(STEPBENCH_REDUCE) env(STEPBENCH_STATUS)
    }
} -match glob -result {{*fork_rc.spef at tt_025C_1v80, rise: otter reduce: Elmore delay "abc" of x1:A is not a positive number} {otter reduce *fork_rc.spef at tt_025C_1v80, rise: *stand-in otter: status 1} {fork_rc rise: otter reduce prints sinks x1:A x3:A, the subcircuit has x1:A x2:A}}

test stepbench-bench-missing "a net case without its wire subcircuit fails" -body {
    file copy -force $fork_spef [file join $scratch lone.spef]
    ::verify::step::run $corner [file join $scratch lone] [list [file join $scratch lone.spef]]
} -returnCodes error -match glob -result {*lone.spice: no such file}

test stepbench-bench-empty "no net case fails" -body {
    ::verify::step::run $corner [file join $scratch empty] {}
} -returnCodes error -result {no net case to judge}

# the CI list
proc list_points {name text {folder ""}} {
    if {$folder eq ""} {
        set folder $::cases
    }
    set file [write $name.ci $text]
    return [list ci $file [::verify::sample::read_list $file step [list ::verify::step::check_net $folder]]]
}

proc figure_names {lines} {
    return [lmap line $lines {expr {[regexp {^(\w+) = } $line -> name] ? $name : [continue]}}]
}

# a locked floor, read from its row
proc locked_floor {file figure} {
    foreach block [lrange [split [string map {{[[spec]]} \x01} [::verify::read_text $file]] \x01] 1 end] {
        if {[regexp -line "^figure = \"$figure\"\$" $block] && [regexp -line {^min = ([0-9]+)$} $block -> min]} {
            return $min
        }
    }
    error "$file: no floor of $figure"
}

# the corners of the configuration, from its locked limits
proc config_corners {} {
    lmap {line name} [regexp -all -inline -line {^name = "([^"]+)"$} [::verify::read_text [file join $::root signoff otter.limits.toml]]] {
        set name
    }
}

# two net cases in a folder of their own: fork_rc and the 20 um line
set nets [file join $root tests cases nets]
foreach {folder net} [list $cases fork_rc $nets m1_line_20] {
    file copy -force {*}[lmap extension {net spef spice} {file join $folder $net.$extension}] $scratch
}

test stepbench-list-corner "a line at a corner that the project does not have fails with its file and line" -body {
    catch {list_points corner "$corner fork_rc\nnokit_corner fork_rc\n"} message
    string map [list [file join $scratch corner.ci] FILE] $message
} -result {FILE:2: unknown corner "nokit_corner"}

test stepbench-list-unknown "a line naming no net case fails with its file and line" -body {
    lmap bad {nowhere ../nets/m1_line_20 m1_line_20} {
        catch {list_points unknown "# one good line\n$corner fork_rc\n$corner $bad\n"} message
        string map [list [file join $scratch unknown.ci] FILE $cases CASES] $message
    }
} -result {{FILE:3: unknown net "nowhere": no net case nowhere.spef in CASES}\
    {FILE:3: unknown net "../nets/m1_line_20": no net case ../nets/m1_line_20.spef in CASES}\
    {FILE:3: unknown net "m1_line_20": no net case m1_line_20.spef in CASES}}

test stepbench-run-ci "ci runs and judges only the listed nets at the bench's corner, and names the sample and its worst" -body {
    set sample [list_points ci "$corner fork_rc\nss_100C_1v60 m1_line_20\n" $scratch]
    set lines [stand_in {} {
        ::verify::step::run $corner [file join $scratch ci] [list [file join $scratch fork_rc.spef] [file join $scratch m1_line_20.spef]] $sample
    }]
    list [figure $lines points] [figure_names $lines] [string match "# step bench at $corner: 1 net cases, *" [lindex $lines 0]] \
        [string equal [lindex $lines 1] "# sample ci: 1 points of [lindex $sample 1] at $corner"] \
        [llength [lsearch -all -regexp $lines {^# fork_rc: worst sink }]] [llength [lsearch -all -regexp $lines {^# m1_line_20: }]] \
        [lsearch -all -inline $lines "# worst point for the CI list: *"] [lsort [glob -tails -directory [file join $scratch ci runs] *]]
} -result {4 {single_rc_ratio elmore_ratio points} 1 1 1 0 {{# worst point for the CI list: tt_025C_1v80 fork_rc}}\
    {fork_rc-fall fork_rc-rise single_rc}}

test stepbench-run-full "full runs and judges every net case, as before, and names its worst for the CI list" -body {
    set lines [stand_in {} {
        ::verify::step::run $corner [file join $scratch full] [list [file join $scratch fork_rc.spef] [file join $scratch m1_line_20.spef]]
    }]
    regexp {^# worst sink of all: (\S+) } [lsearch -inline $lines "# worst sink of all: *"] -> net
    list [figure $lines points] [figure_names $lines] [lindex $lines 1] \
        [string equal [lsearch -all -inline $lines "# worst point for the CI list: *"] [list "# worst point for the CI list: $corner $net"]] \
        [llength [lsearch -all -regexp $lines {^# (fork_rc|m1_line_20): worst sink }]] [lsort [glob -tails -directory [file join $scratch full runs] *]]
} -result {6 {single_rc_ratio elmore_ratio points} {# sample full: every point} 1 2\
    {fork_rc-fall fork_rc-rise m1_line_20-fall m1_line_20-rise single_rc}}

test stepbench-run-ci-corner "a list without a point at the bench's corner, or naming a net that the bench does not have, fails" -body {
    set found {}
    foreach text [list "ss_100C_1v60 fork_rc\n" "$corner fork_rc\n$corner m1_line_20\n"] {
        set sample [list_points ci-corner $text $scratch]
        catch {::verify::step::run $corner [file join $scratch ci-corner] [list [file join $scratch fork_rc.spef]] $sample} message
        lappend found [string map [list [lindex $sample 1] FILE] $message]
    }
    set found
} -result {{FILE: no point at tt_025C_1v80} {FILE:2: unknown net "m1_line_20": not one of the bench's 1 net cases}}

test stepbench-run-sample-garbled "a sample that is neither full nor ci FILE POINTS fails" -body {
    ::verify::step::run $corner [file join $scratch garbled] [list $fork_spef] half
} -returnCodes error -result {sample "half" is neither full nor ci FILE POINTS}

# the committed list: one point a sink of each listed net, read from its
# .net file
proc sinks {net} {
    regexp -all -line {^sink } [::verify::read_text [file join $::nets $net.net]]
}

test stepbench-list-committed "every committed line is a net case, at each corner of the configuration, with a quarter over the locked floor" -body {
    set floor [locked_floor [file join $root signoff otter.step.toml] step.points]
    set points [::verify::sample::read_list [::verify::sample::list_file step $root] step [list ::verify::step::check_net $nets]]
    set short [lmap corner [config_corners] {
        set count 0
        foreach point [::verify::sample::at $points $corner] {
            incr count [sinks [dict get $point net]]
        }
        expr {$count >= 1.25 * $floor ? [continue] : "$corner: $count points, floor $floor"}
    }]
    list [expr {$floor > 0}] [lsort [config_corners]] [lsort -unique [lmap point $points {dict get $point corner}]] $short
} -result {1 {ss_100C_1v60 tt_025C_1v80} {ss_100C_1v60 tt_025C_1v80} {}}

test stepbench-list-coverage "the committed list holds every net case at each corner" -body {
    set points [::verify::sample::read_list [::verify::sample::list_file step $root] step {apply {point {}}}]
    set listed [lmap point $points {expr {[dict get $point worst] ? [continue] : [::verify::sample::words step $point]}}]
    set missing {}
    foreach corner [config_corners] {
        foreach spef [lsort [glob -directory $nets *.spef]] {
            if {[list $corner [file rootname [file tail $spef]]] ni $listed} {
                lappend missing "$corner [file rootname [file tail $spef]]"
            }
        }
    }
    list [llength [glob -directory $nets *.spef]] $missing
} -result {17 {}}

# the script's exit status
proc script {arguments settings} {
    set settings [dict merge [dict create SIGNOFF_CORNER $::corner SIGNOFF_DIR [file join $::scratch exit]] $settings]
    set status [catch {exec env {*}[lmap {key value} $settings {string cat $key = $value}] \
        [info nameofexecutable] [file join $::root verify step.tcl] {*}$arguments 2>@1} out]
    return [list $status [lindex [split $out \n] 0]]
}

test stepbench-exit-unset "a missing SIGNOFF_CORNER or SIGNOFF_DIR makes the script exit 1" -body {
    lmap name {SIGNOFF_CORNER SIGNOFF_DIR} {
        lassign [script {-sample full} [list $name {}]] status out
        list $status [string match "step: $name is not set*" $out]
    }
} -result {{1 1} {1 1}}

test stepbench-exit-sample "-sample ci and full are taken; a missing -sample, a missing or unknown value, a second -sample or another argument makes the script exit 1" -body {
    lmap arguments {{-sample ci} {-sample full} {} -sample {-sample half} {-sample ci -sample full} {-sample full -class shielded}} {
        script $arguments {SIGNOFF_CORNER {}}
    }
} -result {{1 {step: SIGNOFF_CORNER is not set}} {1 {step: SIGNOFF_CORNER is not set}}\
    {1 {step: -sample ci or -sample full is missing}} {1 {step: -sample needs ci or full}}\
    {1 {step: -sample "half" is not ci or full}} {1 {step: -sample is given twice}}\
    {1 {step: unknown argument "-class"; usage: tclsh verify/step.tcl -sample ci|full}}}

test stepbench-exit-ci-corner "the script in ci mode at a corner that the committed list does not name exits 1" -body {
    script {-sample ci} {SIGNOFF_CORNER ff_n40C_1v95}
} -result {1 {step: verify/sample/step.ci: no point at ff_n40C_1v95}}

test stepbench-exit-ngspice "a failing ngspice makes the script exit 1 with its message" -body {
    stand_in {STEPBENCH_FAKE status} {
        set status [catch {exec env SIGNOFF_CORNER=$corner SIGNOFF_DIR=[file join $scratch exit] \
            [info nameofexecutable] [file join $root verify step.tcl] -sample full 2>@1} out]
    }
    list $status [string match "step: *ngspice exit status 1*" $out]
} -result {1 1}

set env(PATH) $path
file delete -force $scratch
cleanupTests
