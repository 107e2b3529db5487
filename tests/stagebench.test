package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root verify stage.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-stagebench-[pid]]
file delete -force $scratch
file mkdir [file join $scratch bin]
set cases [file join $root tests cases stagebench]

# the stand-in ngspice comes first on the path; the stand-in otter is
# named by the bench settings
foreach {name script} {ngspice ngspice.tcl otter otter.tcl} {
    set channel [open [file join $scratch bin $name] w]
    puts $channel "#!/bin/sh\nexec [info nameofexecutable] [file join $cases $script] \"\$@\""
    close $channel
    file attributes [file join $scratch bin $name] -permissions 0755
}
set path $env(PATH)
set env(PATH) [file join $scratch bin]:$path
foreach name {STAGEBENCH_FAKE STAGEBENCH_OTTER} {
    set env($name) good
}

proc ps {seconds} {
    return [expr {$seconds * 1e-12}]
}

proc ff {farads} {
    return [expr {$farads * 1e-15}]
}

proc entry {label ratio} {
    return [dict create label $label ratio $ratio]
}

# header of the tt_025C_1v80 kit Liberty, as the bench reads it
set tt_header [dict create nom_voltage 1.8 nom_temperature 25 \
    input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 \
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1]

# bench settings on the stand-ins, with a run folder and a cache of their own
proc settings {name args} {
    global cases scratch
    return [dict merge [dict create corner tt_025C_1v80 vdd 1.8 temp 25 \
        header_file [file join $cases header.spice] netlist [file join $cases netlist.spice] \
        dir [file join $scratch $name] class "" nets [file join $cases nets] otter [file join $scratch bin otter] \
        kit [file join $cases kit.lib] project [file join $cases project] cache [file join $scratch cache-$name]] $args]
}

# a stand-in cell's Liberty: clkinv_1 under lib/, nand2_4 under tables/
proc stand_in_liberty {cell} {
    global cases
    return [::verify::table_file [file join $cases project] tt_025C_1v80 sky130_fd_sc_hd__$cell lib]
}

proc run_case {name args} {
    set settings [settings $name {*}$args]
    file mkdir [dict get $settings dir]
    return [::verify::stage::run $settings]
}

proc with_modes {fake otter script} {
    global env
    set env(STAGEBENCH_FAKE) $fake
    set env(STAGEBENCH_OTTER) $otter
    try {
        return [uplevel 1 $script]
    } finally {
        set env(STAGEBENCH_FAKE) good
        set env(STAGEBENCH_OTTER) good
    }
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "no figure $name"
}

proc case_named {name} {
    global cases
    return [::verify::stage::read_case [file join $cases nets] $name]
}

# error over bound
test stagebench-ratio-share-past "a delay error just past 5 % of the ngspice figure is above 1" -body {
    expr {[::verify::stage::ratio [ps 100] [ps 105.01]] > 1.0}
} -result 1

test stagebench-ratio-share-inside "a delay error just inside 5 % is below 1" -body {
    expr {[::verify::stage::ratio [ps 100] [ps 95.01]] < 1.0}
} -result 1

test stagebench-ratio-floor-past "an error just past the 2 ps floor is above 1" -body {
    expr {[::verify::stage::ratio [ps 30] [ps 27.99]] > 1.0}
} -result 1

test stagebench-ratio-floor-inside "an error just inside the 2 ps floor is below 1" -body {
    expr {[::verify::stage::ratio [ps 30] [ps 31.99]] < 1.0}
} -result 1

test stagebench-ratio-garbled "a time that is not a number fails" -body {
    ::verify::stage::ratio 1e-11 1.2.3e-11
} -returnCodes error -result {time "1.2.3e-11" is not a number}

test stagebench-ratio-nan "a time of NaN fails" -body {
    ::verify::stage::ratio NaN 1e-11
} -returnCodes error -result {time "NaN" is not a number}

test stagebench-ceff-ratio-share "a Ceff error just past 5 % of the reference is above 1, just inside below" -body {
    list [expr {[::verify::stage::ceff_ratio [ff 100] [ff 105.01]] > 1.0}] \
        [expr {[::verify::stage::ceff_ratio [ff 100] [ff 95.01]] < 1.0}]
} -result {1 1}

test stagebench-ceff-ratio-floor "a Ceff error just past the 0.5 fF floor is above 1, just inside below" -body {
    list [expr {[::verify::stage::ceff_ratio [ff 4] [ff 4.51]] > 1.0}] \
        [expr {[::verify::stage::ceff_ratio [ff 4] [ff 3.51]] < 1.0}]
} -result {1 1}

test stagebench-ceff-ratio-garbled "a capacitance that is not a number fails" -body {
    ::verify::stage::ceff_ratio 1e-14 inf
} -returnCodes error -result {capacitance "inf" is not a number}

# worst of several
test stagebench-worst-orders "the worst is picked first, in the middle and last" -body {
    lmap order [list {a 0.2 b 0.9 c 0.5} {b 0.9 a 0.2 c 0.5} {c 0.5 a 0.2 b 0.9}] {
        dict get [::verify::stage::worst [lmap {label ratio} $order {entry $label $ratio}] ratio] label
    }
} -result {b b b}

test stagebench-worst-above-one "a ratio just above 1 beats one just below in both orders" -body {
    list [dict get [::verify::stage::worst [list [entry a 0.9999] [entry b 1.0001]] ratio] label] \
        [dict get [::verify::stage::worst [list [entry b 1.0001] [entry a 0.9999]] ratio] label]
} -result {b b}

test stagebench-worst-empty "nothing judged fails" -body {
    ::verify::stage::worst {} ratio
} -returnCodes error -result {no point was judged}

test stagebench-worst-garbled "a ratio that is not a number fails" -body {
    ::verify::stage::worst [list [entry a 0.2] [entry b x]] ratio
} -returnCodes error -result {ratio "x" is not a number}

# Ceff reference. Hand values on delays 10, 20, 40, 50 ps and loads 1, 2,
# 6, 7 fF: secant slopes 0.1, 0.2, 0.1 fF/ps; inner slopes by the weighted
# harmonic mean 90 / (50 / 0.1 + 40 / 0.2) = 9/70 at 20 and 40 ps; end
# slopes (40 * 0.1 - 10 * 0.2) / 30 = 1/15. At 45 ps (u = 1/2 of the last
# interval) the Hermite cubic gives 0.5 * 6 + 0.125 * 10 * 9/70
# + 0.5 * 7 - 0.125 * 10 / 15 = 6.577381 fF, where a straight line gives
# 6.5; at 15 ps, 1.5 + 0.125 * 10 / 15 - 0.125 * 90/70 = 1.422619 fF; at
# 30 ps the two slopes cancel and give 4 fF.
set sweep_loads [lmap c {1 2 6 7} {ff $c}]
set sweep_delays [lmap d {10 20 40 50} {ps $d}]

test stagebench-ceff-interpolate "off the sweep's loads in the first, a middle and the last interval" -body {
    lmap d {15 30 45} {
        format %.6f [expr {[::verify::stage::reference_ceff $sweep_loads $sweep_delays [ps $d]] * 1e15}]
    }
} -result {1.422619 4.000000 6.577381}

test stagebench-ceff-interpolate-points "the sweep's own delays give its loads" -body {
    lmap d {10 20 40 50} {
        format %.9f [expr {[::verify::stage::reference_ceff $sweep_loads $sweep_delays [ps $d]] * 1e15}]
    }
} -result {1.000000000 2.000000000 6.000000000 7.000000000}

test stagebench-ceff-interpolate-linear "a sweep on a straight line gives the line in every interval" -body {
    set loads [lmap c {0.5 1 3 8 20} {ff $c}]
    set delays [lmap c {0.5 1 3 8 20} {ps [expr {12 + 2.5 * $c}]}]
    lmap c {0.7 2 5 15} {
        format %.6f [expr {[::verify::stage::reference_ceff $loads $delays [ps [expr {12 + 2.5 * $c}]]] * 1e15}]
    }
} -result {0.700000 2.000000 5.000000 15.000000}

test stagebench-ceff-outside "a net delay just outside the sweep fails at either end" -body {
    lmap d {9.99 50.01} {
        catch {::verify::stage::reference_ceff $sweep_loads $sweep_delays [ps $d]} message
        set message
    }
} -result {{driver-pin delay 9.99e-12 s lies outside the sweep's 1e-11 to 5e-11 s}\
    {driver-pin delay 5.001e-11 s lies outside the sweep's 1e-11 to 5e-11 s}}

test stagebench-ceff-unsorted "a sweep whose delays do not rise with its loads fails" -body {
    ::verify::stage::reference_ceff $sweep_loads [lmap d {10 20 20 50} {ps $d}] [ps 30]
} -returnCodes error -result {the sweep's delays do not rise with its loads: 1e-11, 2e-11, 2e-11, 5e-11 s}

# a cell's tables, lib/ before tables/
proc tree {name paths} {
    global scratch
    set folder [file join $scratch tree-$name]
    foreach path $paths {
        file mkdir [file dirname [file join $folder $path]]
        close [open [file join $folder $path] w]
    }
    return $folder
}

proc tables_of {folder} {
    lmap kind {lib wave} {
        set file [::verify::table_file $folder tt_025C_1v80 sky130_fd_sc_hd__clkinv_1 $kind]
        string range $file [string length $folder]+1 end
    }
}

test stagebench-tables-lib-first "a cell in lib/ and in tables/ takes lib/" -body {
    tables_of [tree both {lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave
        tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}]
} -result {lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}

test stagebench-tables-left-out "a cell in tables/ only takes tables/, though lib/ holds another cell" -body {
    tables_of [tree left-out {lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.lib lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.wave
        tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}]
} -result {tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}

test stagebench-tables-none "a cell in neither folder fails with both paths named" -body {
    set folder [tree none {lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.lib lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.wave}]
    catch {::verify::table_file $folder tt_025C_1v80 sky130_fd_sc_hd__clkinv_1 wave} message
    string map [list $folder ROOT] $message
} -result {no tables of sky130_fd_sc_hd__clkinv_1 at tt_025C_1v80: neither ROOT/lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave nor ROOT/tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave exists}

test stagebench-tables-lone "a lone .lib or .wave fails in either folder, though the other folder holds the pair" -body {
    set found {}
    foreach {name paths} {
        lib-lib {lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib
            tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}
        lib-wave {lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave
            tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}
        tables-lib {tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib}
        tables-wave {tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}
    } {
        set folder [tree $name $paths]
        foreach kind {lib wave} {
            catch {::verify::table_file $folder tt_025C_1v80 sky130_fd_sc_hd__clkinv_1 $kind} message
            lappend found [string map [list $folder ROOT] $message]
        }
    }
    lsort -unique $found
} -result {{ROOT/lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib has no .wave beside it}\
    {ROOT/lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave has no .lib beside it}\
    {ROOT/tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib has no .wave beside it}\
    {ROOT/tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave has no .lib beside it}}

test stagebench-tables-garbled "a kind other than lib or wave, and a cell or corner that is not a plain name, fail" -body {
    set folder [file join $cases project]
    lmap {corner cell kind} {tt_025C_1v80 sky130_fd_sc_hd__clkinv_1 spice tt_025C_1v80 ../sky130_fd_sc_hd__clkinv_1 lib
            tt_025C_1v80/.. sky130_fd_sc_hd__clkinv_1 lib} {
        catch {::verify::table_file $folder $corner $cell $kind} message
        set message
    }
} -result {{table kind "spice" is neither lib nor wave} {cell "../sky130_fd_sc_hd__clkinv_1" is not a plain name}\
    {corner "tt_025C_1v80/.." is not a plain name}}

# input slews
test stagebench-slews-rule "midpoints of the second interval, the one nearest 150 ps and the last, to 0.1 ps" -body {
    lmap slew [::verify::stage::slews [lmap s {10 20 50 100 200 500 1000} {ps $s}]] {format %.4f [expr {$slew * 1e12}]}
} -result {31.6000 141.4000 707.1000}

test stagebench-slews-arc "the ring arc's axis: clkinv_1 A to Y, nand2_4 A to Y with when B, not its B to Y arc" -body {
    lmap cell {clkinv_1 nand2_4} {
        set file [stand_in_liberty $cell]
        set axis [::verify::stage::arc_slews $file [::verify::read_text $file] sky130_fd_sc_hd__$cell]
        lmap slew [::verify::stage::slews $axis] {format %.1f [expr {$slew * 1e12}]}
    }
} -result {{31.6 141.4 707.1} {52.0 155.9 467.7}}

test stagebench-slews-two-arcs "two arcs of the ring input for its state fail" -body {
    set text [::verify::read_text [stand_in_liberty nand2_4]]
    ::verify::stage::arc_slews nand2_4.lib [string map [list {related_pin : "B";} "related_pin : \"A\";\n when : \"B\";"] $text] \
        sky130_fd_sc_hd__nand2_4
} -returnCodes error -result {nand2_4.lib: sky130_fd_sc_hd__nand2_4 has 2 arcs from A to Y for B=1, not one}

test stagebench-slews-no-arc "a cell without the ring arc fails" -body {
    set text [::verify::read_text [stand_in_liberty clkinv_1]]
    ::verify::stage::arc_slews clkinv_1.lib [string map {{related_pin : "A";} {related_pin : "C";}} $text] \
        sky130_fd_sc_hd__clkinv_1
} -returnCodes error -result {clkinv_1.lib: sky130_fd_sc_hd__clkinv_1 has 0 arcs from A to Y for no side inputs, not one}

test stagebench-slews-garbled "an index that is not a number fails" -body {
    set text [::verify::read_text [stand_in_liberty clkinv_1]]
    ::verify::stage::arc_slews clkinv_1.lib [string map {{0.01, 0.02, 0.05} {0.01, 0.0z, 0.05}} $text] \
        sky130_fd_sc_hd__clkinv_1
} -returnCodes error -result {clkinv_1.lib: sky130_fd_sc_hd__clkinv_1 A to Y: index_1 entry "0.0z" is not a positive number}

test stagebench-slews-other-cell "a driver's Liberty that holds another cell only fails" -body {
    set file [stand_in_liberty nand2_4]
    ::verify::stage::arc_slews $file [::verify::read_text $file] sky130_fd_sc_hd__clkinv_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nand2_4.lib: no cell sky130_fd_sc_hd__clkinv_1}

test stagebench-slews-off-grid "no verification slew of a committed Liberty lies on an index of its arc, and the last interval is reached" -body {
    set found {}
    set files {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        foreach cell [dict keys $::verify::stage::cells] {
            set file [::verify::table_file $root $corner $cell lib]
            lappend files $file
            set axis [::verify::stage::arc_slews $file [::verify::read_text $file] $cell]
            set slews [::verify::stage::slews $axis]
            foreach slew $slews {
                foreach index $axis {
                    if {abs($slew - $index) < 1e-3 * $index} {
                        lappend found "$file $cell $slew"
                    }
                }
            }
            if {[llength $slews] != 3 || [lindex $slews end] <= [lindex $axis end-1]} {
                lappend found "$file $cell: $slews"
            }
        }
    }
    list [llength $files] $found
} -result {4 {}}

# ramp
test stagebench-ramp "the input ramp's 0 to 100 % time from the slew thresholds and the derate" -body {
    set header [dict merge $tt_header {slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90
        slew_derate_from_library 0.5}]
    list [format %.4g [::verify::ramp $tt_header fall [ps 150.9]]] [format %.4g [::verify::ramp $header rise [ps 100]]]
} -result {2.515e-10 6.25e-11}

# Hand values at 141.4 ps: the ramp runs 141.4 / 0.6 = 235.667 ps from
# 100 ps, so it passes 20 % of 1.8 V at 147.133 ps and 80 % at 288.533 ps.
test stagebench-ramp-deck "the deck's input passes 20 % and 80 % of the supply one slew apart" -body {
    set deck [::verify::stage::deck sweep sky130_fd_sc_hd__clkinv_1 [list [ff 1]] [list [ps 141.4]] $tt_header \
        tt_025C_1v80 1.8 /h.spice [list [file join $cases clkinv_1.spice]]]
    regexp -line {^alter @vin\[pwl\] = \[ 0 0 (\S+) 0 (\S+) 1.8 } [dict get $deck text] -> t0 t1
    set low [expr {$t0 + 0.2 * ($t1 - $t0)}]
    set high [expr {$t0 + 0.8 * ($t1 - $t0)}]
    list [format %.3f [expr {$low * 1e12}]] [format %.3f [expr {$high * 1e12}]] [format %.3f [expr {($high - $low) * 1e12}]]
} -result {147.133 288.533 141.400}

# net cases and netlists
test stagebench-spice-value "SPICE values with scale suffixes in either case" -body {
    lmap text {0.46126f 1F 0.01p 2.0e-15 1meg 3 .5k} {format %.6g [::verify::stage::spice_value $text]}
} -result {4.6126e-16 1e-15 1e-14 2e-15 1e+06 3 500}

test stagebench-spice-value-garbled "a value that is not a SPICE number fails" -body {
    ::verify::stage::spice_value 1.2.3f
} -returnCodes error -result {"1.2.3f" is not a SPICE value}

test stagebench-case "a case's class, driver port, sinks and wire capacitance across a continuation line" -body {
    set case [case_named shielded_b]
    list [dict get $case class] [dict get $case ports] [dict get $case driver port] \
        [lmap sink [dict get $case sinks] {list [dict get $sink label] [dict get $sink cell] [dict get $sink port]}] \
        [format %.4f [expr {[dict get $case wire] * 1e15}]]
} -result {shielded {x0_Y x1_A x2_A} x0_Y {{x1:A sky130_fd_sc_hd__nand2_4 x1_A} {x2:A sky130_fd_sc_hd__clkinv_1 x2_A}} 20.0000}

proc case_copy {name net spice} {
    global scratch cases
    set folder [file join $scratch cases-$name]
    file mkdir $folder
    foreach {extension text} [list net $net spice $spice] {
        if {$text eq ""} {
            file copy -force [file join $cases nets line_a.$extension] [file join $folder line_a.$extension]
        } else {
            set channel [open [file join $folder line_a.$extension] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

test stagebench-case-ports "a wire whose ports are not the case's pins fails" -body {
    set spice [string map {x1_A x1_B} [::verify::read_text [file join $cases nets line_a.spice]]]
    ::verify::stage::read_case [case_copy ports "" $spice] line_a
} -returnCodes error -match glob -result {*line_a.spice: ports x0_Y x1_B, not the pins x0_Y x1_A of *line_a.net}

test stagebench-case-class "a case without a class fails" -body {
    set net [string map {"class line\n" ""} [::verify::read_text [file join $cases nets line_a.net]]]
    ::verify::stage::read_case [case_copy class $net ""] line_a
} -returnCodes error -match glob -result {*line_a.net: no class line}

test stagebench-case-keyword "a case line with an unknown keyword fails" -body {
    set net "[::verify::read_text [file join $cases nets line_a.net]]bend {10 0}\n"
    ::verify::stage::read_case [case_copy keyword $net ""] line_a
} -returnCodes error -match glob -result {*line_a.net: unknown keyword "bend"}

test stagebench-case-capacitor "a garbled capacitor of the wire fails" -body {
    set spice [string map {"C2 n1 0 2.0e-15" "C2 n1 0 2.0q-15"} [::verify::read_text [file join $cases nets line_a.spice]]]
    ::verify::stage::read_case [case_copy capacitor "" $spice] line_a
} -returnCodes error -result {"2.0q-15" is not a SPICE value}

test stagebench-sweep-loads "12 geometric loads from 0.5 fF to 1.25 times the heaviest wire plus 15 fF a sink" -body {
    set loads [::verify::stage::sweep_loads [::verify::stage::read_cases [file join $cases nets]]]
    list [llength $loads] [format %.4f [expr {[lindex $loads 0] * 1e15}]] [format %.4f [expr {[lindex $loads end] * 1e15}]] \
        [format %.6f [expr {[lindex $loads 1] / [lindex $loads 0]}]] [format %.6f [expr {pow(62.5 / 0.5, 1.0 / 11)}]]
} -result {12 0.5000 62.5000 1.551059 1.551059}

test stagebench-cell-files "the netlist's .include lines, each beside it; its comment line is left out" -body {
    lmap file [::verify::stage::cell_files [file join $cases netlist.spice]] {file tail $file}
} -result {clkinv_1.spice nand2_4.spice}

test stagebench-cell-files-garbled "a netlist line other than a comment or an .include fails" -body {
    set file [file join $scratch netlist-garbled.spice]
    set channel [open $file w]
    puts $channel "* The cells of bench stage\n.include \"clkinv_1.spice\"\n.param x=1"
    close $channel
    ::verify::stage::cell_files $file
} -returnCodes error -match glob -result {*netlist-garbled.spice: ".param x=1" is not an .include line}

test stagebench-cell-nodes "supplies to the rails, the ring input and output on their nodes, B of nand2_4 high" -body {
    list [::verify::stage::cell_nodes sky130_fd_sc_hd__nand2_4 {A B VGND VNB VPB VPWR Y} in p0] \
        [::verify::stage::cell_nodes sky130_fd_sc_hd__clkinv_1 {A VGND VNB VPB VPWR Y} s0_1 o0_1]
} -result {{in vpwr 0 0 vpwr vpwr p0} {s0_1 0 0 vpwr vpwr o0_1}}

test stagebench-cell-nodes-untied "a port that is neither supply, ring pin nor side input fails" -body {
    ::verify::stage::cell_nodes sky130_fd_sc_hd__clkinv_1 {A B VGND VNB VPB VPWR Y} in p0
} -returnCodes error -result {port B of sky130_fd_sc_hd__clkinv_1 is not a supply, A, Y or a tied side input (no side inputs)}

test stagebench-cell-nodes-unknown "a cell without a ring state fails" -body {
    ::verify::stage::cell_nodes sky130_fd_sc_hd__buf_8 {A VGND VNB VPB VPWR X} in p0
} -returnCodes error -result {sky130_fd_sc_hd__buf_8 has no ring state in the bench}

# deck
# Hand values of the deck test: rising ramp 52 / 0.6 = 86.667 ps, falling
# ramp 52 / 0.7 = 74.286 ps, step a twentieth of the longer, hold 2 ns +
# 2 ramps + 60 kohm * (20 fF + 2 * 15 fF) = 5.17333 ns, so the fall starts
# at 0.1 + 0.086667 + 5.17333 = 5.36 ns, the last settle check is at
# 5.36 + 0.074286 + 5.17333 = 10.60762 ns and the run stops ten steps
# later.
test stagebench-deck "a nets deck: stages, sense source, thresholds of the output's edge, charge up to the pin's crossing" -body {
    set header [dict merge $tt_header {output_threshold_pct_fall 40 slew_lower_threshold_pct_fall 10}]
    set ::verify::stage::receiver_loads {sky130_fd_sc_hd__clkinv_1 8e-15 sky130_fd_sc_hd__nand2_4 16e-15}
    set deck [::verify::stage::deck nets sky130_fd_sc_hd__nand2_4 [list [case_named shielded_b]] [list [ps 52]] $header \
        tt_025C_1v80 1.8 /h.spice [::verify::stage::cell_files [file join $cases netlist.spice]]]
    set lines [split [dict get $deck text] \n]
    list [lindex $lines 0] [llength [dict get $deck names]] \
        [lsearch -inline -all -regexp $lines {^(x|vs|vin|vpwr|tran|save|set num)}] \
        [lsearch -inline -all -regexp $lines {^meas tran t0_(i1|p0_m1|q0_1|q0_2|s0_1_[lmu]1|s0_1_v2) }] \
        [llength [lsearch -all -regexp $lines {^print }]]
} -result [list {* stage bench nand2_4 driving shielded_b at tt_025C_1v80} 27 \
    [list {vpwr vpwr 0 1.8} {vin in 0 pwl(0 0 1e-9 0)} {xd0 in vpwr 0 0 vpwr vpwr p0 sky130_fd_sc_hd__nand2_4} {vs0 p0 w0 0} \
        {xw0 w0 s0_0 s0_1 shielded_b} {xr0_0 s0_0 vpwr 0 0 vpwr vpwr o0_0 sky130_fd_sc_hd__nand2_4} \
        {xr0_1 s0_1 0 0 vpwr vpwr o0_1 sky130_fd_sc_hd__clkinv_1} {set num_threads=1} {set numdgt=10} {save in p0 s0_0 s0_1 vs0#branch} \
        {tran 4.333333e-12 1.065095e-08 0 4.333333e-12}] \
    [list {meas tran t0_i1 when v(in)=0.9 rise=1 td=0} {meas tran t0_p0_m1 when v(p0)=0.72 fall=1 td=1.000000e-10} \
        {meas tran t0_q0_1 integ i(vs0) from=1.000000e-10 to=$&t0_p0_m1} \
        {meas tran t0_s0_1_m1 when v(s0_1)=0.72 fall=1 td=1.000000e-10} {meas tran t0_s0_1_l1 when v(s0_1)=0.18 fall=1 td=1.000000e-10} \
        {meas tran t0_s0_1_u1 when v(s0_1)=1.44 fall=1 td=1.000000e-10} {meas tran t0_q0_2 integ i(vs0) from=5.360000e-09 to=$&t0_p0_m2} \
        {meas tran t0_s0_1_v2 find v(s0_1) at=1.060762e-08}] 3]

# cache key
proc key_file {name text} {
    global scratch
    set file [file join $scratch keys $name]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

test stagebench-key "the key follows the contents of included files at any depth, not their paths" -body {
    set inner [key_file inner.spice "r1 a b 1k\n"]
    set outer [key_file outer.spice ".include \"inner.spice\"\n"]
    set copy [key_file copy/outer.spice ".include \"../inner.spice\"\n"]
    set keys {}
    foreach {file content} [list $outer "" $copy "" $outer "r1 a b 2k\n"] {
        if {$content ne ""} {
            key_file inner.spice $content
        }
        set ::verify::stage::hashes {}
        lappend keys [::verify::stage::deck_key "* deck\n.include \"$file\"\n.lib \"$inner\" tt\n.end\n"]
    }
    list [expr {[lindex $keys 0] eq [lindex $keys 1]}] [expr {[lindex $keys 0] ne [lindex $keys 2]}] [string length [lindex $keys 0]]
} -result {1 1 64}

test stagebench-key-missing "an included file that is missing fails" -body {
    set ::verify::stage::hashes {}
    ::verify::stage::deck_key "* deck\n.include \"[file join $scratch keys absent.spice]\"\n"
} -returnCodes error -match glob -result {included file */keys/absent.spice is missing}

test stagebench-key-section "a .lib line that opens a section is kept as it is" -body {
    set ::verify::stage::hashes {}
    set file [key_file sections.spice ".lib tt\nr1 a b 1k\n.endl tt\n"]
    ::verify::stage::hashed [::verify::read_text $file] [file dirname $file] {}
} -result ".lib tt\nr1 a b 1k\n.endl tt\n"

# parsing otter stage
proc parse {file {slews {31.6e-12}}} {
    global cases
    return [::verify::stage::predictions [::verify::read_text [file join $cases $file]] \
        sky130_fd_sc_hd__clkinv_1 [list [case_named line_a]] $slews]
}

test stagebench-otter-good "rows by net, slew, edge and sink, in SI units, the second slew column the sink's" -body {
    set row [dict get [parse otter_good.txt] line_a 0 fall x1:A]
    lmap key {input_slew ceff gate delay sink_slew textbook_delay textbook_slew r} {format %.4g [dict get $row $key]}
} -result {3.16e-11 4.1e-15 2.25e-11 4.3e-11 6.05e-11 4.45e-11 5.8e-11 17.8}

test stagebench-otter-missing-column "output without the textbook delay column fails" -body {
    parse otter_missing_column.txt
} -returnCodes error -result {otter stage header: no column textbook_delay}

test stagebench-otter-missing-row "output without the falling row fails" -body {
    parse otter_missing_row.txt
} -returnCodes error -result {otter stage has no row for line_a 31.6 ps fall x1:A}

test stagebench-otter-garbled "a delay that is not a number fails" -body {
    parse otter_garbled.txt
} -returnCodes error -result {otter stage line 4: delay "4e.0" is not a number}

test stagebench-otter-slew "a row at a slew that was not asked for fails" -body {
    parse otter_good.txt [list [ps 31.7]]
} -returnCodes error -result {otter stage line 3: input slew 3.16e-11 s was not asked for}

test stagebench-otter-short "a row with a field missing fails" -body {
    ::verify::stage::predictions [string map {" 57.0000" ""} [::verify::read_text [file join $cases otter_good.txt]]] \
        sky130_fd_sc_hd__clkinv_1 [list [case_named line_a]] [list [ps 31.6]]
} -returnCodes error -match glob -result {otter stage line 3 has 15 fields, not 16: line_a clkinv_1 31.6000 rise*}

test stagebench-otter-second-slew "a second slew column fails" -body {
    ::verify::stage::columns {net driver input_slew/ps edge sink ceff/fF gate/ps delay/ps slew/ps slew/ps textbook_delay/ps textbook_slew/ps}
} -returnCodes error -result {column slew appears 2 times}

test stagebench-otter-unit "a column in a unit that is not understood fails" -body {
    ::verify::stage::columns {net driver input_slew/ps edge sink ceff/aF gate/ps delay/ps slew/ps textbook_delay/ps textbook_slew/ps}
} -returnCodes error -result {unit "aF" is not understood}

test stagebench-otter-no-header "output without a header fails" -body {
    ::verify::stage::predictions "# nothing\n" sky130_fd_sc_hd__clkinv_1 [list [case_named line_a]] [list [ps 31.6]]
} -returnCodes error -result {otter stage printed no header}

# Whole runs on the stand-ins: 2 drivers, 3 slews, 2 edges and 3 sinks.
# Delays 1 ps late against the ngspice figure (a bound of 2 ps) give 0.5,
# except shielded_b x2:A at the last slew's falling edge, 3 ps late
# against 50 ps, so 3 / 2.5 = 1.2. Sink slews 1.5 ps slow against 60 ps
# give 0.5. Ceff: the sweep's delays are 10 ps + 1 ps/fF, the pins cross
# at 20 ps, so the reference is 10 fF; line_a's 10.4 fF gives 0.8 and
# shielded_b's 10 fF gives 0. The charge Ceff is 12 fF. Textbook delays
# 2.5 ps late give 1.25 at a 40 ps sink and 1.0 at a 50 ps sink; textbook
# slews 3 ps fast give 1.0.
test stagebench-run-good "figures, worst points and class lines on the stand-ins" -body {
    set lines [run_case good]
    list [figure $lines delay_bound_ratio] [figure $lines slew_bound_ratio] [figure $lines ceff_bound_ratio] [figure $lines points] \
        [regexp {# clkinv_1 shielded_b \(shielded\): worst point x2:A fall 707.1 ps: delay ngspice 50.00, method 53.00, textbook 52.50 ps, ratio 1.200; slew ngspice 60.00, method 61.50, textbook 57.00 ps, ratio 0.500; Ceff reference 10.000, method 10.000, charge 12.000 fF} $lines] \
        [regexp {# nand2_4 line_a \(line\): worst point x1:A \w+ [0-9.]+ ps: delay ngspice 40.00, method 41.00, textbook 42.50 ps, ratio 0.500;.*worst Ceff ratio 0.800} $lines] \
        [regsub -all {\([^)]*\)} [lsearch -inline -all -regexp $lines {^# class }] {(at)}] \
        [regexp {# class shielded, method: delay 1.200 \(clkinv_1 shielded_b x2:A fall 707.1 ps\)} $lines] \
        [lmap line [lsearch -inline -all -regexp $lines {^# \w+ input slews}] {
            string map [list [file join $cases project] ROOT] [regsub {:.* in } $line ": in "]}]
} -result {1.2000 0.5000 0.8000 36 1 1 {{# class line, method: delay 0.500 (at), slew 0.500 (at), Ceff 0.800 (at)} {# class line, textbook two-step: delay 1.250 (at), slew 1.000 (at)} {# class shielded, method: delay 1.200 (at), slew 0.500 (at), Ceff 0.000 (at)} {# class shielded, textbook two-step: delay 1.250 (at), slew 1.000 (at)}} 1\
    {{# clkinv_1 input slews 31.6, 141.4, 707.1 ps: in ROOT/lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib}\
    {# nand2_4 input slews 52.0, 155.9, 467.7 ps: in ROOT/tables/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.lib}}}

test stagebench-run-cache "a second run and the shielded class take every deck from the cache; the shielded figures" -body {
    set first [run_case cached]
    set second [run_case cached]
    set shielded [run_case cached class shielded]
    list [lsearch -inline -regexp $first {^# ngspice decks}] [lsearch -inline -regexp $second {^# ngspice decks}] \
        [lsearch -inline -regexp $shielded {^# ngspice decks}] [lrange $first end-3 end] [lrange $second end-3 end] \
        [lrange $shielded end-3 end] [llength [glob -directory [file join $scratch cache-cached] *]]
} -match glob -result [list {# ngspice decks 6: 6 run, at most 2 at a time, and 0 from the cache *} \
    {# ngspice decks 6: 0 run, at most 2 at a time, and 6 from the cache *} \
    {# ngspice decks 4: 0 run, at most 2 at a time, and 4 from the cache *} \
    {{delay_bound_ratio = 1.2000} {slew_bound_ratio = 0.5000} {ceff_bound_ratio = 0.8000} {points = 36}} \
    {{delay_bound_ratio = 1.2000} {slew_bound_ratio = 0.5000} {ceff_bound_ratio = 0.8000} {points = 36}} \
    {{delay_bound_ratio = 1.2000} {slew_bound_ratio = 0.5000} {ceff_bound_ratio = 0.0000} {points = 24}} 6]

test stagebench-run-failure-uncached "a failed deck is not cached, and the next run simulates it again" -body {
    set failed [catch {with_modes garbled good {run_case uncached}}]
    set kept [llength [glob -directory [file join $scratch cache-uncached] *]]
    set lines [run_case uncached]
    list $failed $kept [lsearch -inline -regexp $lines {^# ngspice decks}]
} -match glob -result {1 2 {# ngspice decks 6: 4 run, at most 2 at a time, and 2 from the cache *}}

foreach {mode message} {
    missing {*figure t0_s0_0_m1 is missing*}
    garbled {*"t0_s0_0_m1 = 1.2.3e-11" is not NAME = NUMBER*}
    nan {*"t0_s0_0_m1 = nan" is not NAME = NUMBER*}
    text {*"t0_s0_0_m1 = early" is not NAME = NUMBER*}
    failed {*measure t0_s0_0_m1 failed*}
    status {*ngspice exit status 1*}
    unsettled {clkinv_1 driving line_a at slew 31.6 ps: driver pin before the second input edge not settled: 0.0180 V against 0.0000 V}
    unsorted {clkinv_1 driving line_a at 31.6 ps, rise: the sweep's delays do not rise with its loads:*}
} {
    test stagebench-run-$mode "an ngspice result that is $mode fails the run" -body {
        with_modes $mode good {run_case $mode}
    } -returnCodes error -match glob -result $message
}

foreach {mode message} {
    status {otter stage for clkinv_1: exit status 3: otter stage: stand-in told to fail}
    missing_column {otter stage header: no column textbook_slew (output in *otter-clkinv_1.txt)}
    missing_row {otter stage has no row for line_a 31.6 ps rise x1:A (output in *otter-clkinv_1.txt)}
    garbled {otter stage line 3: delay "4l.0" is not a number (output in *otter-clkinv_1.txt)}
    unknown_net {otter stage line 3: net line_a.x was not asked for (output in *otter-clkinv_1.txt)}
    repeated_row {otter stage line 4 repeats line_a 0 rise x1:A (output in *otter-clkinv_1.txt)}
} {
    test stagebench-run-otter-$mode "otter stage output that is $mode fails the run" -body {
        with_modes good $mode {run_case otter-$mode}
    } -returnCodes error -match glob -result $message
}

test stagebench-run-no-ngspice "an ngspice that cannot be started fails" -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch nothing]
    set ::verify::stage::version_text ""
    try {
        run_case no-ngspice
    } finally {
        set env(PATH) $saved
        set ::verify::stage::version_text ""
    }
} -returnCodes error -match glob -result {ngspice does not run: couldn't execute "ngspice"*}

test stagebench-run-vdd "a supply other than the kit Liberty's fails" -body {
    run_case vdd vdd 1.6
} -returnCodes error -match glob -result {*kit.lib: nom_voltage 1.8000000000 does not match the corner's 1.6}

test stagebench-run-no-tables "a driver without tables in lib/ or tables/ fails, naming both paths" -body {
    run_case no-tables project [file join $scratch nothing]
} -returnCodes error -result "no tables of sky130_fd_sc_hd__clkinv_1 at tt_025C_1v80: neither\
    [file join $scratch nothing lib tt_025C_1v80 sky130_fd_sc_hd__clkinv_1.lib] nor\
    [file join $scratch nothing tables tt_025C_1v80 sky130_fd_sc_hd__clkinv_1.lib] exists"

test stagebench-run-class "a class without cases fails" -body {
    run_case class class tree
} -returnCodes error -match glob -result {*nets: no net case of class tree}

# the script as signoff runs it, in a copy of the project with the
# stand-in cases, Liberty and otter, and a kit of stand-in files
set project [file join $scratch project]
foreach {from to} [list [file join $root verify stage.tcl] verify/stage.tcl [file join $root verify stage.sp.tpl] verify/stage.sp.tpl \
        [file join $root verify common.tcl] verify/common.tcl \
        [file join $cases project lib] lib [file join $cases project tables] tables \
        [file join $cases kit.lib] pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
        [file join $cases nets] tests/cases/nets [file join $scratch bin otter] bin/otter] {
    file mkdir [file dirname [file join $project $to]]
    file copy -force $from [file join $project $to]
}

proc bench {name args} {
    global project cases scratch
    set settings [dict create PDK_ROOT [file join $project pdk] SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25 \
        SIGNOFF_DIR [file join $scratch $name] SIGNOFF_HEADER [file join $cases header.spice] \
        SIGNOFF_NETLIST [file join $cases netlist.spice]]
    set arguments {}
    foreach {key value} $args {
        if {$key eq "-class"} {
            lappend arguments -class $value
        } else {
            dict set settings $key $value
        }
    }
    set status 0
    if {[catch {exec env {*}[lmap {key value} $settings {string cat $key = $value}] \
            [info nameofexecutable] [file join $project verify stage.tcl] {*}$arguments 2>@1} out options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $out "" out
    }
    return [list $status $out]
}

test stagebench-exit-good "the script prints its figures last and exits 0; the shielded bench runs from the cache" -body {
    lassign [bench exit-good] status out
    lassign [bench exit-good-shielded -class shielded] shielded_status shielded
    list $status [lrange [split $out \n] end-4 end] $shielded_status [lrange [split $shielded \n] end-3 end] \
        [regexp -line {^# ngspice decks 4: 0 run, at most 2 at a time, and 4 from the cache} $shielded] \
        [file isdirectory [file join $project build verify-cache stage]]
} -match glob -result {0 {{# * s} {delay_bound_ratio = 1.2000} {slew_bound_ratio = 0.5000} {ceff_bound_ratio = 0.8000} {points = 36}}\
    0 {{delay_bound_ratio = 1.2000} {slew_bound_ratio = 0.5000} {ceff_bound_ratio = 0.0000} {points = 24}} 1 1}

test stagebench-exit-garbled "a garbled ngspice figure makes the script exit 1 without figures" -body {
    file delete -force [file join $project build]
    set env(STAGEBENCH_FAKE) garbled
    try {
        lassign [bench exit-garbled] status out
    } finally {
        set env(STAGEBENCH_FAKE) good
    }
    list $status [string match "stage: *is not NAME = NUMBER*" $out] [regexp -line {^delay_bound_ratio} $out]
} -result {1 1 0}

test stagebench-exit-arguments "an argument other than -class shielded makes the script exit 1" -body {
    lassign [bench exit-arguments -class tree] status out
    list $status $out
} -result {1 {stage: usage: tclsh verify/stage.tcl ?-class shielded?}}

test stagebench-exit-unset "each missing SIGNOFF variable makes the script exit 1" -body {
    lmap name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        lassign [bench exit-unset-$name $name {}] status out
        list $status [string match "stage: $name is not set*" $out]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test stagebench-exit-vdd "a corner supply other than the kit's makes the script exit 1" -body {
    lassign [bench exit-vdd SIGNOFF_VDD 1.6] status out
    list $status [string match "stage: *sky130_fd_sc_hd__tt_025C_1v80.lib: nom_voltage 1.8000000000 does not match the corner's 1.6" $out]
} -result {1 1}

set env(PATH) $path
foreach name {STAGEBENCH_FAKE STAGEBENCH_OTTER} {
    unset env($name)
}
file delete -force $scratch
# receivers' output loads: the centre of each cell's load axis in the kit

test stagebench-centre-loads "each receiver drives the middle load index of its cell" -body {
    set file [file join $cases kit.lib]
    set loads [::verify::stage::centre_loads $file [::verify::read_text $file] \
        {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__nand2_4}]
    lmap value [dict values $loads] {format %.4g $value}
} -result {8e-15 1.6e-14}

test stagebench-centre-loads-missing "a cell missing from the kit's Liberty fails" -body {
    ::verify::stage::centre_loads kit.lib "capacitive_load_unit (1, pf);\ncell (\"sky130_fd_sc_hd__clkinv_1\") \{ index_2 (\"0.001\"); \}" \
        {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__nand2_4}
} -returnCodes error -result {kit.lib: no cell sky130_fd_sc_hd__nand2_4}

test stagebench-centre-loads-no-axis "a cell without a load axis of its own fails, though a later cell has one" -body {
    ::verify::stage::centre_loads kit.lib "capacitive_load_unit (1, pf);\ncell (\"sky130_fd_sc_hd__clkinv_1\") \{\}\ncell (\"sky130_fd_sc_hd__nand2_4\") \{ index_2 (\"0.001\"); \}" \
        {sky130_fd_sc_hd__clkinv_1}
} -returnCodes error -result {kit.lib: cell sky130_fd_sc_hd__clkinv_1 has no index_2}

test stagebench-centre-loads-garbled "a load axis that holds text fails" -body {
    ::verify::stage::centre_loads kit.lib "capacitive_load_unit (1, pf);\ncell (\"sky130_fd_sc_hd__clkinv_1\") \{ index_2 (\"0.001, abc\"); \}" \
        {sky130_fd_sc_hd__clkinv_1}
} -returnCodes error -result {kit.lib: index_2 of sky130_fd_sc_hd__clkinv_1 holds "abc"}

test stagebench-centre-loads-unit "a load unit that is not understood fails" -body {
    ::verify::stage::centre_loads kit.lib "capacitive_load_unit (1, nf);\ncell (\"sky130_fd_sc_hd__clkinv_1\") \{ index_2 (\"0.001\"); \}" \
        {sky130_fd_sc_hd__clkinv_1}
} -returnCodes error -result {kit.lib: capacitive_load_unit is not understood}

test stagebench-deck-receiver-loads "each receiver's output drives the centre load of its own cell" -body {
    set ::verify::stage::receiver_loads {sky130_fd_sc_hd__clkinv_1 8e-15 sky130_fd_sc_hd__nand2_4 16e-15}
    set deck [::verify::stage::deck nets sky130_fd_sc_hd__nand2_4 [list [case_named shielded_b]] [list [ps 52]] $tt_header \
        tt_025C_1v80 1.8 /h.spice [::verify::stage::cell_files [file join $cases netlist.spice]]]
    lsearch -inline -all -regexp [split [dict get $deck text] \n] {^cr}
} -result {{cr0_0 o0_0 0 1.600000e-14} {cr0_1 o0_1 0 8.000000e-15}}

cleanupTests
