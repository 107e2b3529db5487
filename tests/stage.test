package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set nets [::otter::path tests cases nets]
set names [lmap file [lsort [glob -directory $nets *.net]] {file rootname [file tail $file]}]
set corner tt_025C_1v80
set models [::otter::stage::models $corner {clkinv_1 nand2_4}]
set header [dict get $models header]
set vdd [dict get $header nom_voltage]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-stage-[pid]]
file delete -force $scratch
file mkdir $scratch

set trees {}
proc tree {name edge} {
    if {[dict exists $::trees $name $edge]} {
        return [dict get $::trees $name $edge]
    }
    set cells [::otter::wire::case_cells [::otter::wire::read_case [file join $::nets $name.net]]]
    set net [lindex [dict get [::otter::spef::read [file join $::nets $name.spef]] nets] 0]
    set tree [::otter::tree::build $net -edge $edge -cells $cells -liberty [dict get $::models liberty]]
    dict set ::trees $name $edge $tree
    return $tree
}

# C1 <= Ceff <= C_total on every case, edge and ring driver, at the first,
# middle and last characterisation slew, with the receivers' capacitance
# before their threshold crossing up to 50 % and after it above: the
# reported Ceff, whose Liberty delay is the wave's own, and the one that
# matches the charge up to 50 %. A driver whose loads end below the net's
# capacitance is not asked (clkinv_1 on shielded_line and
# shielded_line_3400, past its 190.4 fF).

foreach name $names {
    test stage-ceff-bounds-$name "$name: C1 <= Ceff <= C1 + C2 for both drivers, edges and three slews" -body {
        set net [lindex [dict get [::otter::spef::read [file join $nets $name.spef]] nets] 0]
        set cells [::otter::wire::case_cells [::otter::wire::read_case [file join $nets $name.net]]]
        set faults {}
        set beyond {}
        foreach edge {rise fall} {
            foreach cell {clkinv_1 nand2_4} {
                set arc [::otter::stage::ring_arc $models $cell $edge]
                set slews [dict get $arc delay index_1]
                foreach slew [list [lindex $slews 0] [lindex $slews [expr {[llength $slews] / 2}]] [lindex $slews end]] {
                    set trees [::otter::stage::trees $net $cells $models $edge $slew]
                    set pi [::otter::pi::of_tree [dict get $trees before]]
                    set late [::otter::pi::of_tree [dict get $trees after]]
                    set total [::otter::tree::total_cap [dict get $trees before]]
                    if {$total > [lindex [dict get $arc delay index_2] end]} {
                        lappend beyond $cell
                        continue
                    }
                    set wave [::otter::driver::wave [dict get $arc crossings] $slew \
                        [dict get $pi c1] [dict get $pi r] [dict get $pi c2] $late]
                    set reported [::otter::driver::delay_ceff [dict get $arc delay] $slew [::otter::driver::wave_crossing $wave 0.5]]
                    foreach ceff [list $reported [::otter::driver::ceff $wave 50]] kind {reported charge} {
                        if {$ceff < [dict get $pi c1] || $ceff > $total * (1 + 1e-12)} {
                            lappend faults [format "%s %s slew %.4g: %s Ceff %.5g fF outside %.5g to %.5g fF" $cell $edge $slew \
                                $kind [expr {$ceff * 1e15}] [expr {[dict get $pi c1] * 1e15}] [expr {$total * 1e15}]]
                        }
                    }
                }
            }
        }
        list $faults [lsort -unique $beyond]
    } -result [list {} [expr {$name in {shielded_line shielded_line_3400} ? "clkinv_1" : ""}]]
}

# A second simulation of one stage: the method's pin wave as a PWL source
# into the wire subcircuit with each sink's pin capacitance, in ngspice,
# against the method's two-pole sink figures; and the textbook ramp against
# the same run with that ramp. The Liberty's pin capacitance stands in all
# three of the method's trees, so that linear capacitors stand for the
# receivers. A swapped edge, a factor of 2 or a threshold read from the
# wrong end would miss by far more than the bound here (2 % or 1 ps; the
# two-pole fit itself is within about 1 ps of the ladder).

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc second_simulation {name cell edge slew} {
    set tree [tree $name $edge]
    set arc [::otter::stage::ring_arc $::models $cell $edge]
    set result [::otter::stage::stage [dict create liberty $tree before $tree after $tree] $arc $::header $slew]
    lassign [::otter::liberty::levels $::header $edge] input output lower upper
    set derate [dict get $::header slew_derate_from_library]

    # waves in volts on the output's own edge, moved to start at 100 ps
    set wave [dict get $result wave]
    set shift [expr {100e-12 - [lindex [dict get $wave times] 0]}]
    set points {}
    foreach t [dict get $wave times] v [dict get $wave levels] {
        set volts [expr {$edge eq "rise" ? $v * $::vdd : (1 - $v) * $::vdd}]
        lappend points [format %.6e [expr {$t + $shift}]] [format %.6f $volts]
    }
    set ramp [expr {[dict get $result driver_slew] * $derate / ($upper - $lower)}]
    set ramp_start [expr {[dict get $result textbook_gate] - $output * $ramp + $shift}]
    set low [expr {$edge eq "rise" ? 0.0 : $::vdd}]
    set high [expr {$edge eq "rise" ? $::vdd : 0.0}]
    set ramp_points [list 0 $low [format %.6e $ramp_start] $low [format %.6e [expr {$ramp_start + $ramp}]] $high]
    set stop [expr {[lindex $points end-1] + 20 * abs([::otter::moments::elmore $tree [lindex [dict get $tree order] end]]) + 2e-9}]

    set text [list "* second simulation of $name, $cell, $edge"]
    lappend text ".include [file join $::nets $name.spice]"
    set ports [regexp -inline {\.subckt\s+\S+\s+([^\n]*)} [read_text [file join $::nets $name.spice]]]
    set ports [lindex $ports 1]
    foreach source {wave ramp} pwl [list $points $ramp_points] {
        lappend text "v$source ${source}_[lindex $ports 0] 0 pwl([join $pwl { }])"
        lappend text "x$source [join [lmap port $ports {string cat ${source}_ $port}] { }] $name"
        dict for {pin sink} [dict get $tree sinks] {
            set port [string map {: _} $pin]
            lappend text "c${source}_$port ${source}_$port 0 [format %.6e [dict get $sink cap]]"
        }
    }
    lappend text ".control" "set num_threads=1" "tran 0.5p [format %.4e $stop] 0 0.5p"
    set names {}
    set direction [expr {$edge eq "rise" ? "rise" : "fall"}]
    set levels [list d $output l $lower u $upper]
    dict for {pin sink} [dict get $tree sinks] {
        set port [string map {: _} $pin]
        foreach source {wave ramp} {
            foreach {tag level} $levels {
                set volts [expr {$edge eq "rise" ? $level * $::vdd : (1 - $level) * $::vdd}]
                set figure [string tolower ${source}_${tag}_$port]
                lappend text "meas tran $figure when v(${source}_$port)=$volts $direction=1"
                lappend names $figure
            }
        }
    }
    lappend text "print [join $names { }] > figures.txt" ".endc" ".end"
    set folder [file join $::scratch $name-$edge]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $text \n]
    close $channel
    exec sh -c "cd $folder && ngspice -n -b deck.sp > ngspice.log 2>&1"
    lassign [::otter::spice::figures [read_text [file join $folder figures.txt]] $names] figures problems
    if {[llength $problems]} {
        error "second simulation in $folder: [join [lmap problem $problems {lindex $problem 0}] {; }]"
    }

    set faults {}
    set report {}
    foreach row [dict get $result rows] {
        set port [string tolower [string map {: _} [dict get $row sink]]]
        foreach source {wave ramp} prefix {{} textbook_} {
            set delay [expr {[dict get $figures ${source}_d_$port] - $shift}]
            set slew_sink [expr {([dict get $figures ${source}_u_$port] - [dict get $figures ${source}_l_$port]) / $derate}]
            foreach what {delay slew} simulated [list $delay $slew_sink] {
                set method [dict get $row $prefix$what]
                set error [expr {$method - $simulated}]
                lappend report [format "%s %s %s %s: method %.3f ps, ngspice %.3f ps" \
                    [dict get $row sink] $source $what $edge [expr {$method * 1e12}] [expr {$simulated * 1e12}]]
                if {abs($error) > max(0.02 * abs($simulated), 1e-12)} {
                    lappend faults [lindex $report end]
                }
            }
        }
    }
    puts [join $report \n]
    return $faults
}

foreach edge {rise fall} {
    test stage-second-simulation-$edge "shielded tree, nand2_4 at 100 ps, $edge: sink delay and slew against ngspice on the wire" -body {
        second_simulation shielded_tree nand2_4 $edge 100e-12
    } -result {}
}

# tables of each cell and corner: lib/ where the cell is written there,
# else tables/

proc table_root {files} {
    set root [file join $::scratch root-[incr ::table_roots]]
    foreach file $files {
        file mkdir [file dirname [file join $root $file]]
        close [open [file join $root $file] w]
    }
    return $root
}
set table_roots 0

test stage-tables-both "a cell in lib/ and in tables/ takes lib/" -body {
    set root [table_root {lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave
        tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}]
    set files [::otter::kit::cell_files tt_025C_1v80 clkinv_1 $root]
    list [dict get $files folder] [file tail [file dirname [file dirname [dict get $files lib]]]] [file tail [dict get $files wave]]
} -result {lib lib sky130_fd_sc_hd__clkinv_1.wave}

test stage-tables-left-out "a cell in tables/ alone takes tables/" -body {
    set root [table_root {lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.lib lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.wave
        tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}]
    dict get [::otter::kit::cell_files tt_025C_1v80 clkinv_1 $root] folder
} -result tables

test stage-tables-neither "a cell in neither folder fails with both paths named" -body {
    set root [table_root {lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.lib lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.wave}]
    set failed [catch {::otter::kit::cell_files tt_025C_1v80 clkinv_1 $root} message]
    list $failed [string map [list $root ROOT] $message]
} -result {1 {no tables of sky130_fd_sc_hd__clkinv_1 at tt_025C_1v80: neither ROOT/lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib nor ROOT/tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib exists; `bin/otter char -cells clkinv_1 -corners tt_025C_1v80` builds them}}

test stage-tables-lone-lib "a Liberty file without its crossing tables fails" -body {
    set root [table_root {lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib
        tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}]
    set failed [catch {::otter::kit::cell_files tt_025C_1v80 clkinv_1 $root} message]
    list $failed [string map [list $root ROOT] $message]
} -result {1 {ROOT/lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib has no .wave file beside it}}

test stage-tables-lone-wave "crossing tables without their Liberty file fail" -body {
    set root [table_root {tables/ss_100C_1v60/sky130_fd_sc_hd__nand2_4.wave}]
    set failed [catch {::otter::kit::cell_files ss_100C_1v60 nand2_4 $root} message]
    list $failed [string map [list $root ROOT] $message]
} -result {1 {ROOT/tables/ss_100C_1v60/sky130_fd_sc_hd__nand2_4.wave has no .lib file beside it}}

test stage-tables-unknown-corner "a corner the kit does not have fails before any file is looked for" -body {
    ::otter::kit::cell_files nokit clkinv_1
} -returnCodes error -match glob -result {unknown corner "nokit"*}

test stage-tables-committed "the committed tables: tt_025C_1v80 from lib/, ss_100C_1v60 from tables/" -body {
    lmap at {tt_025C_1v80 ss_100C_1v60} {
        lmap cell {clkinv_1 nand2_4} {dict get [::otter::kit::cell_files $at $cell] folder}
    }
} -result {{lib lib} {tables tables}}

test stage-tables-written "the left-out list decides where otter char writes a cell's files" -body {
    list [::otter::kit::written tt_025C_1v80 clkinv_1] [::otter::kit::written ss_100C_1v60 nand2_4] \
        [::otter::kit::table_folder tt_025C_1v80 nand2_4] [::otter::kit::table_folder ss_100C_1v60 clkinv_1] \
        [::otter::kit::shipped_corners]
} -result {1 0 lib tables tt_025C_1v80}

test stage-tables-written-cell "a pattern of the left-out list leaves out one cell at one corner" -body {
    set saved $::otter::kit::left_out
    set ::otter::kit::left_out {ss_100C_1v60 * tt_025C_1v80 buf_8}
    try {
        list [::otter::kit::written tt_025C_1v80 sky130_fd_sc_hd__buf_8] [::otter::kit::written tt_025C_1v80 buf_8] \
            [::otter::kit::written tt_025C_1v80 clkinv_1] [::otter::kit::written ss_100C_1v60 clkinv_1]
    } finally {
        set ::otter::kit::left_out $saved
    }
} -result {0 0 1 0}

test stage-tables-library-files "OpenSTA and Yosys are given lib/ files alone, never tables/" -body {
    set root [table_root {lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.lib lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.wave
        tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}]
    set files [::otter::kit::written_libraries tt_025C_1v80 $root]
    list [string map [list $root ROOT] $files] [catch {::otter::kit::written_libraries ss_100C_1v60 $root}]
} -result {ROOT/lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.lib 1}

test stage-models-header "the tables of a stage come from its cells' own files, whose headers agree" -body {
    set models [::otter::stage::models ss_100C_1v60 {nand2_4 clkinv_1 sky130_fd_sc_hd__nand2_4}]
    list [lmap file [dict get $models liberty] {file tail [file dirname [file dirname $file]]}] \
        [lsort -unique [lmap arc [dict get $models arcs] {dict get $arc cell}]] [dict keys [dict get $models receivers]]
} -result {{tables tables} {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__nand2_4} {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__nand2_4}}

test stage-models-header-differs "a stage whose files give two headers fails, whichever file comes first" -body {
    set real [::otter::stage::cell_models tt_025C_1v80 clkinv_1]
    set saved $::otter::stage::models
    try {
        foreach name {aaa zzz} {
            dict set ::otter::stage::models tt_025C_1v80 sky130_fd_sc_hd__$name [dict create liberty $name.lib \
                wave $name.wave header [dict replace [dict get $real header] nom_voltage 1.6 file $name.lib] \
                arcs {} waves {} receivers {}]
        }
        lmap name {aaa zzz} {
            list [catch {::otter::stage::models tt_025C_1v80 [list clkinv_1 $name]} message] \
                [regsub -all {/\S*/} $message {}]
        }
    } finally {
        set ::otter::stage::models $saved
    }
} -result {{1 {sky130_fd_sc_hd__clkinv_1.lib: its header differs from that of aaa.lib}} {1 {zzz.lib: its header differs from that of sky130_fd_sc_hd__clkinv_1.lib}}}

# receiver capacitance over the input slew: linear between the slews of
# the record, off them in the first and last interval and beyond the last

set receiver_models [dict create wave {cell_x made-up.wave} receivers [dict create cell_x [dict create A [dict create \
    slews {10e-12 30e-12 100e-12} rise_before {2e-15 3e-15 4.5e-15} rise_after {5e-15 4e-15 6e-15} \
    fall_before {1e-15 1.5e-15 2e-15} fall_after {3e-15 3.5e-15 5e-15}]]]]

test stage-receiver-first "receiver capacitance in the first interval" -body {
    lassign [::otter::stage::receiver_cap $receiver_models cell_x A rise_after 15e-12] cap facts
    list [format %.6g $cap] $facts
} -result {4.75e-15 {}}

test stage-receiver-last "receiver capacitance in the last interval, unequal weights" -body {
    format %.6g [lindex [::otter::stage::receiver_cap $receiver_models cell_x A rise_before 65e-12] 0]
} -result 3.75e-15

test stage-receiver-beyond "receiver capacitance past the last slew extrapolates the last interval, with its fact" -body {
    lassign [::otter::stage::receiver_cap $receiver_models cell_x A fall_after 170e-12] cap facts
    list [format %.6g $cap] $facts
} -result {6.5e-15 {{fall_after of receiver cell_x A, index_1 (input slew) 170 ps outside 10 to 100 ps}}}

test stage-receiver-far "receiver capacitance past the last slew by more than the last interval fails" -body {
    ::otter::stage::receiver_cap $receiver_models cell_x A fall_after 171e-12
} -returnCodes error -result {fall_after of receiver cell_x A, index_1 (input slew) 171 ps outside 10 to 100 ps by more than the width of its end interval}

test stage-receiver-missing "a pin without receiver capacitance fails" -body {
    ::otter::stage::receiver_cap $receiver_models cell_x B rise_before 20e-12
} -returnCodes error -result {made-up.wave: no receiver capacitance of cell_x pin B}

proc wave_file {text} {
    set file [file join $::scratch receivers.wave]
    set channel [open $file w]
    puts $channel "time_unit 1ns\ncapacitive_load_unit {1 pf}\n$text"
    close $channel
    return $file
}

test stage-receiver-read "a receiver record reads back in SI units" -body {
    set receivers [::otter::liberty::read_receivers [wave_file "receiver {
        cell cell_x pin A
        index_1 {0.01, 0.1}
        rise_before {0.002, 0.003}
        rise_after {0.004, 0.005}
        fall_before {0.001, 0.0015}
        fall_after {0.006, 0.007}
    }"]]
    set record [dict get $receivers cell_x A]
    list [lmap x [dict get $record slews] {format %.3g $x}] [lmap x [dict get $record fall_after] {format %.3g $x}]
} -result {{1e-11 1e-10} {6e-15 7e-15}}

test stage-receiver-short "a receiver row shorter than its slews fails" -body {
    ::otter::liberty::read_receivers [wave_file "receiver {
        cell cell_x pin A
        index_1 {0.01, 0.1}
        rise_before {0.002}
        rise_after {0.004, 0.005}
        fall_before {0.001, 0.0015}
        fall_after {0.006, 0.007}
    }"]
} -returnCodes error -match glob -result {*receiver cell_x A rise_before has 1 values for 2 slews}

test stage-receiver-garbled "a receiver value that is not a number fails" -body {
    ::otter::liberty::read_receivers [wave_file "receiver {
        cell cell_x pin A
        index_1 {0.01, 0.1}
        rise_before {0.002, abc}
        rise_after {0.004, 0.005}
        fall_before {0.001, 0.0015}
        fall_after {0.006, 0.007}
    }"]
} -returnCodes error -match glob -result {*"abc" is not a number}

test stage-receiver-negative "a receiver capacitance of zero or less fails" -body {
    ::otter::liberty::read_receivers [wave_file "receiver {
        cell cell_x pin A
        index_1 {0.01, 0.1}
        rise_before {0.002, 0.003}
        rise_after {0.004, 0.005}
        fall_before {0.001, -0.0015}
        fall_after {0.006, 0.007}
    }"]
} -returnCodes error -match glob -result {*receiver cell_x A fall_before holds -1.5e-15 F, not a positive capacitance}

test stage-receiver-no-field "a receiver without a field fails" -body {
    ::otter::liberty::read_receivers [wave_file "receiver {
        cell cell_x pin A
        index_1 {0.01, 0.1}
        rise_before {0.002, 0.003}
        rise_after {0.004, 0.005}
        fall_before {0.001, 0.0015}
    }"]
} -returnCodes error -match glob -result {*a receiver has no fall_after}

# passes over the receivers' slews: the shielded tree's stage settles, and
# the same stage with the limit one below its passes fails

test stage-slew-passes "the receivers' slews of the shielded tree settle within the limit, not one below" -body {
    set net [lindex [dict get [::otter::spef::read [file join $nets shielded_tree.spef]] nets] 0]
    set cells [::otter::wire::case_cells [::otter::wire::read_case [file join $nets shielded_tree.net]]]
    set arc [::otter::stage::ring_arc $models nand2_4 fall]
    set passes [dict get [::otter::stage::settled_stage $net $cells $models $arc $header 150e-12] passes]
    set saved $::otter::stage::slew_limit
    set ::otter::stage::slew_limit [expr {$passes - 1}]
    try {
        set failed [catch {::otter::stage::settled_stage $net $cells $models $arc $header 150e-12} message]
    } finally {
        set ::otter::stage::slew_limit $saved
    }
    list [expr {$passes > 1 && $passes <= $saved}] $failed $message
} -result {1 1 {the sink slews of shielded_tree did not settle within 2 passes}}

# the command

test stage-command "otter stage prints a header and one row for each sink, slew and edge" -body {
    set out [exec [::otter::path bin otter] stage -corner $corner -slew 30ps,300ps -driver clkinv_1 \
        [file join $nets shielded_tree.spef] [file join $nets m1_line_20.spef]]
    set rows [lsearch -all -inline -not -regexp [split $out \n] {^#}]
    list [lindex $rows 0] [llength $rows] [llength [lsearch -all -regexp $rows {^shielded_tree clkinv_1 300.0000 fall x2:A }]]
} -result [list [join $::otter::stage::columns " "] 13 1]

test stage-command-no-corner "otter stage without a corner fails" -body {
    exec [::otter::path bin otter] stage -slew 30ps [file join $nets m1_line_20.spef]
} -returnCodes error -match glob -result {*-corner is missing*}

test stage-command-unknown-corner "otter stage at a corner the kit does not have fails" -body {
    exec [::otter::path bin otter] stage -corner nokit -slew 30ps [file join $nets m1_line_20.spef]
} -returnCodes error -match glob -result {*unknown corner "nokit"*}

test stage-command-bad-slew "a slew without a unit fails" -body {
    exec [::otter::path bin otter] stage -corner $corner -slew 30 [file join $nets m1_line_20.spef]
} -returnCodes error -match glob -result {*"30" is not a time*}

test stage-command-no-tables "a driver without tables at the corner fails" -body {
    exec [::otter::path bin otter] stage -corner $corner -slew 30ps -driver buf_8 [file join $nets m1_line_20.spef]
} -returnCodes error -match glob -result {*no tables of sky130_fd_sc_hd__buf_8 at tt_025C_1v80: neither */lib/tt_025C_1v80/sky130_fd_sc_hd__buf_8.lib nor */tables/tt_025C_1v80/sky130_fd_sc_hd__buf_8.lib exists*}

test stage-command-no-spef "otter stage without a SPEF fails" -body {
    exec [::otter::path bin otter] stage -corner $corner -slew 30ps
} -returnCodes error -match glob -result {*no SPEF file given*}

test stage-command-rows-as-done "rows are printed as each stage is done, ahead of a later net that fails" -body {
    file copy -force [file join $nets m1_line_20.spef] [file join $scratch lone.spef]
    set out [file join $scratch rows.txt]
    set failed [catch {exec [::otter::path bin otter] stage -corner $corner -slew 30ps -driver clkinv_1 -edge rise \
        [file join $nets m1_line_20.spef] [file join $scratch lone.spef] >$out 2>@1} message]
    set channel [open $out r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $failed [llength [lsearch -all -regexp $lines {^m1_line_20 clkinv_1 30.0000 rise x1:A }]] \
        [regexp {lone.net: no such net case} [lindex $lines end]]
} -result {1 1 1}

# The tt_025C_1v80 arc of clkinv_1 has slews from 10 to 1500 ps with a last
# interval of 282.635 ps, so a lookup past 1782.635 ps fails; below the
# first slew every positive slew lies within the first interval's width.
test stage-command-outside "a slew outside the table is marked with its facts, one past the last interval's width fails" -body {
    set results {}
    foreach slew {1ps 1782ps 1784ps} {
        set failed [catch {exec [::otter::path bin otter] stage -corner $corner -slew $slew -driver clkinv_1 -edge fall \
            [file join $nets m1_line_20.spef] 2>@1} out]
        set lines [split $out \n]
        lappend results [list $failed [lindex [lsearch -inline -regexp $lines {^m1_line_20 }] end] \
            [lsearch -inline -regexp $lines {outside:|by more than}]]
    }
    set results
} -result {{0 outside {#   outside: cell_fall of clkinv_1 A to Y, index_1 (input slew) 1 ps outside 10 to 1500 ps}} {0 outside {#   outside: cell_fall of clkinv_1 A to Y, index_1 (input slew) 1782 ps outside 10 to 1500 ps}} {1 {} {otter stage: 10 % fall crossing of clkinv_1 A to Y, index_1 (input slew) 1784 ps outside 10 to 1500 ps by more than the width of its end interval}}}

test stage-command-inside "a slew inside the tables leaves the row unmarked" -body {
    set out [exec [::otter::path bin otter] stage -corner $corner -slew 30ps -driver clkinv_1 -edge fall \
        [file join $nets m1_line_20.spef]]
    list [lindex [lsearch -inline -regexp [split $out \n] {^m1_line_20 }] end] [regexp {#   outside} $out] \
        [regexp {lookups outside the tables on 0 of 1 rows} $out]
} -result {inside 0 1}

if {![info exists env(OTTER_KEEP)]} {
    file delete -force $scratch
}
cleanupTests
