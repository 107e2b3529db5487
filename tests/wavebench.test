package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root verify wave.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-wavebench-[pid]]
file delete -force $scratch
file mkdir [file join $scratch bin]
set cases [file join $root tests cases wavebench]

# the stand-in ngspice comes first on the path
set channel [open [file join $scratch bin ngspice] w]
puts $channel "#!/bin/sh\nexec [info nameofexecutable] [file join $cases ngspice.tcl] \"\$@\""
close $channel
file attributes [file join $scratch bin ngspice] -permissions 0755
set path $env(PATH)
set env(PATH) [file join $scratch bin]:$path

proc ps {seconds} {
    return [expr {$seconds * 1e-12}]
}

proc entry {label ratio} {
    return [dict create label $label ratio $ratio]
}

# header of the tt_025C_1v80 kit Liberty, as the bench reads it
set tt_header [dict create nom_voltage 1.8 nom_temperature 25 \
    input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 \
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1]

# a bench run on the cases, in a folder of its own, with the tables as
# those of clkinv_1
proc run_case {name wave {mode good} {liberty small.lib} {vdd 1.8} {sample full}} {
    global env cases scratch
    set env(WAVEBENCH_FAKE) $mode
    set dir [file join $scratch $name]
    file mkdir $dir
    return [::verify::wave::run tt_025C_1v80 [file join $cases $liberty] \
        [list sky130_fd_sc_hd__clkinv_1 [file join $cases $wave]] \
        [file join $cases cells.spice] [file join $cases header.spice] $dir $vdd 25 $sample]
}

proc clkinv_records {file} {
    return [::verify::wave::records $file tt_025C_1v80 sky130_fd_sc_hd__clkinv_1]
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "no figure $name"
}

# the whole script, as signoff runs it, on the full sample
proc bench {name mode args} {
    return [bench_with {-sample full} $name $mode {*}$args]
}

proc bench_with {arguments name mode args} {
    global root cases scratch
    set settings [dict create SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25 \
        SIGNOFF_DIR [file join $scratch $name] SIGNOFF_HEADER [file join $cases header.spice] \
        SIGNOFF_NETLIST [file join $cases cells.spice] WAVEBENCH_FAKE $mode {*}$args]
    set status 0
    if {[catch {exec env {*}[lmap {key value} $settings {string cat $key = $value}] \
            [info nameofexecutable] [file join $root verify wave.tcl] {*}$arguments 2>@1} out options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $out]
}

# error over bound
test wavebench-ratio-share-past "an error just past 5 % of the simulated time is above 1" -body {
    expr {[::verify::wave::ratio [ps 100] [ps 105.01]] > 1.0}
} -result 1

test wavebench-ratio-share-inside "an error just inside 5 % is below 1" -body {
    expr {[::verify::wave::ratio [ps 100] [ps 104.99]] < 1.0}
} -result 1

test wavebench-ratio-floor-past "an error just past the 2 ps floor is above 1" -body {
    expr {[::verify::wave::ratio [ps 10] [ps 7.99]] > 1.0}
} -result 1

test wavebench-ratio-floor-inside "an error just inside the 2 ps floor is below 1" -body {
    expr {[::verify::wave::ratio [ps 10] [ps 11.99]] < 1.0}
} -result 1

test wavebench-ratio-negative "a crossing before the input's takes the bound of its magnitude" -body {
    format %.4f [::verify::wave::ratio [ps -100] [ps -106]]
} -result 1.2000

test wavebench-ratio-garbled "a crossing time that is not a number fails" -body {
    ::verify::wave::ratio 1e-11 1.2.3e-11
} -returnCodes error -result {crossing time "1.2.3e-11" is not a number}

test wavebench-ratio-nan "a crossing time of NaN fails" -body {
    ::verify::wave::ratio NaN 1e-11
} -returnCodes error -result {crossing time "NaN" is not a number}

# worst of several
test wavebench-worst-middle "the worst is picked in the middle" -body {
    dict get [::verify::wave::worst [list [entry a 0.2] [entry b 0.9] [entry c 0.5]]] label
} -result b

test wavebench-worst-first "the worst is picked first" -body {
    dict get [::verify::wave::worst [list [entry b 0.9] [entry a 0.2] [entry c 0.5]]] label
} -result b

test wavebench-worst-last "the worst is picked last" -body {
    dict get [::verify::wave::worst [list [entry c 0.5] [entry a 0.2] [entry b 0.9]]] label
} -result b

test wavebench-worst-above-one "a ratio just above 1 beats one just below in both orders" -body {
    list [dict get [::verify::wave::worst [list [entry a 0.9999] [entry b 1.0001]]] label] \
        [dict get [::verify::wave::worst [list [entry b 1.0001] [entry a 0.9999]]] label]
} -result {b b}

test wavebench-worst-empty "nothing judged fails" -body {
    ::verify::wave::worst {}
} -returnCodes error -result {no crossing was judged}

test wavebench-worst-garbled "a ratio that is not a number fails" -body {
    ::verify::wave::worst [list [entry a 0.2] [entry b x]]
} -returnCodes error -result {ratio "x" is not a number}

# Interpolation on a table whose corners all differ in every cell, off the
# grid in both axes. Hand values: in the cell of slews 2 to 4 and loads 20
# to 40 at slew 3.5 and load 25, u = 0.75 and v = 0.25, so
# 0.25 * 0.75 * 5.5 + 0.25 * 0.25 * 9 + 0.75 * 0.75 * 12 + 0.75 * 0.25 * 21
# = 12.28125; with the axes swapped it would be 10.78125.
set slews {1.0 2.0 4.0}
set loads {10.0 20.0 40.0}
set rows {{1.0 2.0 4.5} {3.0 5.5 9.0} {7.0 12.0 21.0}}

test wavebench-interpolate-first "off the grid in the first interval of both axes" -body {
    ::verify::wave::interpolate $slews $loads $rows 1.5 15.0
} -result 2.875

test wavebench-interpolate-last "off the grid in the last interval of both axes, unequal weights" -body {
    ::verify::wave::interpolate $slews $loads $rows 3.5 25.0
} -result 12.28125

test wavebench-interpolate-mixed "first slew interval and last load interval" -body {
    ::verify::wave::interpolate $slews $loads $rows 1.25 35.0
} -result 4.9375

test wavebench-interpolate-linear "linear in the index value, not in its log: slew 2.5 is a quarter of 2 to 4" -body {
    ::verify::wave::interpolate $slews $loads $rows 2.5 20.0
} -result 7.125

test wavebench-interpolate-grid "grid points and the table's far edge give the table's values" -body {
    list [::verify::wave::interpolate $slews $loads $rows 2.0 20.0] [::verify::wave::interpolate $slews $loads $rows 4.0 40.0] \
        [::verify::wave::interpolate $slews $loads $rows 1.0 40.0]
} -result {5.5 21.0 4.5}

test wavebench-interpolate-outside "a point just outside the table in either axis fails" -body {
    set found {}
    foreach {slew load} {0.999 20.0 4.001 20.0 2.0 9.99 2.0 40.01} {
        lappend found [catch {::verify::wave::interpolate $slews $loads $rows $slew $load} message] $message
    }
    set found
} -result {1 {slew 0.999 lies outside the table's 1.0 to 4.0} 1 {slew 4.001 lies outside the table's 1.0 to 4.0}\
    1 {load 9.99 lies outside the table's 10.0 to 40.0} 1 {load 40.01 lies outside the table's 10.0 to 40.0}}

# points
test wavebench-points "first, middle and last intervals, one point each where the middle is the first, geometric in slew and arithmetic in load" -body {
    set record [lindex [clkinv_records [file join $cases good.wave]] 0]
    lmap point [::verify::wave::points $record] {
        list [format %.4f [expr {[lindex $point 0] * 1e12}]] [format %.4f [expr {[lindex $point 1] * 1e15}]]}
} -result {{31.6228 55.0000} {31.6228 5.5000} {316.2278 5.5000} {316.2278 55.0000}}

test wavebench-middle "the middle interval of an odd count is the centre one, of an even count the lower" -body {
    list [::verify::wave::middle arithmetic {0 1 2 3} middle] [::verify::wave::middle arithmetic {0 1 2 3 4} middle] \
        [format %.6f [::verify::wave::middle geometric {1 2 4 8} middle]] [::verify::wave::middle arithmetic {0 1 2 3} last]
} -result {1.5 1.5 2.828427 2.5}

test wavebench-points-off-grid "no point of the committed tables lies on an index, and the last intervals are reached" -body {
    set found {}
    set reached {}
    set files [glob -nocomplain [file join $root lib * *.wave] [file join $root tables * *.wave]]
    foreach file $files {
        set corner [file tail [file dirname $file]]
        foreach record [::verify::wave::records $file $corner [file rootname [file tail $file]]] {
            set slews [dict get $record slews]
            set loads [dict get $record loads]
            set arc "$corner [::verify::wave::arc_name $record] [dict get $record edge]"
            dict set reached $arc {}
            foreach point [::verify::wave::points $record] {
                lassign $point slew load
                foreach index $slews {
                    if {abs($slew - $index) < 1e-6 * $index} {
                        lappend found "$arc slew $slew"
                    }
                }
                foreach index $loads {
                    if {abs($load - $index) < 1e-6 * $index} {
                        lappend found "$arc load $load"
                    }
                }
                set last_slew [expr {$slew > [lindex $slews end-1]}]
                set last_load [expr {$load > [lindex $loads end-1]}]
                foreach {name flag} [list slew $last_slew load $last_load both [expr {$last_slew && $last_load}]] {
                    if {$flag} {
                        dict set reached $arc $name 1
                    }
                }
            }
        }
    }
    list [expr {[llength $files] > 0}] $found [lsort -unique [lmap {arc names} $reached {lsort [dict keys $names]}]]
} -result {1 {} {{both load slew}}}

# kit's Liberty
test wavebench-header-kit "the kit's header at both corners" -body {
    lmap corner {tt_025C_1v80 ss_100C_1v60} {
        set file [::verify::kit_liberty $corner]
        set header [::verify::wave::liberty_header $file [::verify::read_text $file]]
        lmap key {nom_voltage nom_temperature input_threshold_pct_rise input_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
            expr {double([dict get $header $key])}
        }
    }
} -result {{1.8 25.0 50.0 50.0 20.0 80.0 1.0} {1.6 100.0 50.0 50.0 20.0 80.0 1.0}}

test wavebench-header-missing "a header without one of the slew thresholds fails" -body {
    set file [file join $cases no_threshold.lib]
    ::verify::wave::liberty_header $file [::verify::read_text $file]
} -returnCodes error -match glob -result {*no_threshold.lib: no slew_upper_threshold_pct_fall in the library header}

test wavebench-header-garbled "a threshold that is not a number fails" -body {
    set text [::verify::read_text [file join $cases small.lib]]
    ::verify::wave::liberty_header small.lib [string map {"input_threshold_pct_rise : 50;" "input_threshold_pct_rise : 5O;"} $text]
} -returnCodes error -result {small.lib: input_threshold_pct_rise "5O" is not a number}

test wavebench-header-cell "an attribute inside a cell group is not the header's" -body {
    set text [::verify::read_text [file join $cases no_threshold.lib]]
    set text [string map [list "cell (\"sky130_fd_sc_hd__clkinv_1\") \{" \
        "cell (\"sky130_fd_sc_hd__clkinv_1\") \{\n        slew_upper_threshold_pct_fall : 80;"] $text]
    ::verify::wave::liberty_header no_threshold.lib $text
} -returnCodes error -result {no_threshold.lib: no slew_upper_threshold_pct_fall in the library header}

test wavebench-function-kit "the function of nand2_4 Y in the kit's Liberty, past its power_down_function" -body {
    set file [::verify::kit_liberty tt_025C_1v80]
    ::verify::wave::cell_function $file [::verify::read_text $file] sky130_fd_sc_hd__nand2_4 Y
} -result {(!A) | (!B)}

test wavebench-function-missing-cell "a cell that the Liberty does not hold fails" -body {
    set file [file join $cases small.lib]
    ::verify::wave::cell_function $file [::verify::read_text $file] sky130_fd_sc_hd__buf_8 X
} -returnCodes error -match glob -result {*small.lib: no cell sky130_fd_sc_hd__buf_8}

test wavebench-function-missing-pin "a pin that the cell does not have fails" -body {
    set file [file join $cases small.lib]
    ::verify::wave::cell_function $file [::verify::read_text $file] sky130_fd_sc_hd__clkinv_1 X
} -returnCodes error -match glob -result {*small.lib: cell sky130_fd_sc_hd__clkinv_1 has no pin X}

test wavebench-arc-values "output values with the related input low and high" -body {
    list [::verify::wave::arc_values "(!A) | (!B)" A {B 1}] [::verify::wave::arc_values "(A)" A {}] \
        [::verify::wave::arc_values "(!A1&!B1&!C1) | (!A1&!B1&!C2) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C2) | (!A2&!B1&!C2) | (!A2&!B2&!C1) | (!A2&!B2&!C2)" \
            A1 {A2 1 B1 0 B2 0 C1 0 C2 0}] [::verify::wave::arc_values "(A^B)" A {B 1}]
} -result {{1 0} {0 1} {1 0} {1 0}}

test wavebench-arc-blocked "a state that does not sensitise the arc fails" -body {
    ::verify::wave::arc_values "(!A) | (!B)" A {B 0}
} -returnCodes error -result {function "(!A) | (!B)" stays 1 whatever A is with B=0}

test wavebench-arc-unset "a side input that the state leaves unset fails" -body {
    ::verify::wave::arc_values "(!A) | (!B)" A {}
} -returnCodes error -result {function "(!A) | (!B)" reads B, which the arc leaves unset}

test wavebench-arc-garbled "a function with a token the bench does not read fails" -body {
    ::verify::wave::arc_values "(A')" A {}
} -returnCodes error -result {function "(A')" holds "'", which the bench does not read}

test wavebench-arc-syntax "a function that is not an expression fails" -body {
    ::verify::wave::arc_values "(A B)" A {B 1}
} -returnCodes error -result {function "(A B)" is not understood}

test wavebench-when "a when is a product of pins" -body {
    ::verify::when_state A2&!B1&B2
} -result {A2 1 B1 0 B2 1}

test wavebench-when-garbled "a when that is not a product of pins fails" -body {
    ::verify::when_state {A2|B1}
} -returnCodes error -result {when "A2|B1" is not a product of pins}

# netlist
test wavebench-ports "ports are read across a continuation line and an include" -body {
    list [::verify::subckt_ports [list [file join $cases cells.spice]] sky130_fd_sc_hd__clkinv_1] \
        [::verify::subckt_ports [list [file join $cases cells.spice]] sky130_fd_sc_hd__nand2_4]
} -result {{A VGND VNB VPB VPWR Y} {A B VGND VNB VPB VPWR Y}}

test wavebench-ports-missing-cell "a cell that the netlist does not hold fails" -body {
    ::verify::subckt_ports [list [file join $cases cells.spice]] sky130_fd_sc_hd__buf_8
} -returnCodes error -match glob -result {no subcircuit sky130_fd_sc_hd__buf_8 in *cells.spice}

test wavebench-ports-missing-include "an included file that is missing fails" -body {
    ::verify::subckt_ports [list [file join $cases broken_include.spice]] sky130_fd_sc_hd__clkinv_1
} -returnCodes error -match glob -result {*nocell.spice: no such netlist}

test wavebench-cells "the cells are the subcircuits that the netlist and its includes define" -body {
    ::verify::subckt_names [list [file join $cases cells.spice]]
} -result {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__nand2_4}

test wavebench-cells-missing-include "an included file that is missing fails" -body {
    ::verify::subckt_names [list [file join $cases broken_include.spice]]
} -returnCodes error -match glob -result {*nocell.spice: no such netlist}

test wavebench-cells-none "a netlist without a subcircuit fails" -body {
    ::verify::subckt_names [list [file join $cases header.spice]]
} -returnCodes error -match glob -result {no subcircuit in *header.spice}

test wavebench-cells-twice "a subcircuit defined twice fails" -body {
    set file [file join $scratch twice.spice]
    set channel [open $file w]
    puts $channel ".subckt sky130_fd_sc_hd__nand2_4 A B Y\n.ends\n.include \"[file join $cases cells.spice]\""
    close $channel
    catch {::verify::subckt_names [list $file]} message
    string map [list $cases CASES $scratch SCRATCH] $message
} -result {CASES/nand2_4.spice: subcircuit sky130_fd_sc_hd__nand2_4 is defined a second time, first in SCRATCH/twice.spice}

test wavebench-nodes "supplies to the rails, the related input driven, the pin loaded, side inputs from the state" -body {
    list [::verify::port_nodes nand2_4 {A B VGND VNB VPB VPWR Y} A Y {B 1} in out] \
        [::verify::port_nodes nand2_4 {A B VGND VNB VPB VPWR Y} B Y {A 0} in out]
} -result {{in vpwr 0 0 vpwr vpwr out} {0 in 0 0 vpwr vpwr out}}

test wavebench-nodes-untied "a port that is neither supply, input, output nor side input fails" -body {
    ::verify::port_nodes nand2_4 {A B VGND VNB VPB VPWR Y} A Y {} in out
} -returnCodes error -result {port B of nand2_4 is not a supply, A, Y or a tied side input (no side inputs)}

test wavebench-nodes-missing "a state pin that the subcircuit lacks fails" -body {
    ::verify::port_nodes clkinv_1 {A VGND VNB VPB VPWR Y} A Y {B 1} in out
} -returnCodes error -result {subcircuit clkinv_1 has no port B}

# tables
test wavebench-wave-units "indices and crossings are read in the file's units" -body {
    set record [lindex [clkinv_records [file join $cases good.wave]] 0]
    list [lmap x [dict get $record slews] {format %.6g $x}] [lmap x [dict get $record loads] {format %.6g $x}] \
        [format %.6g [lindex [dict get $record crossings 20] 2 1]] [dict get $record state]
} -result {{1e-11 1e-10 1e-09} {1e-15 1e-14 1e-13} 2.1e-11 {}}

test wavebench-wave-committed "the committed tables of both cells at the written corner carry the state of each edge" -body {
    set records {}
    dict for {cell file} [::verify::wave::wave_files $root tt_025C_1v80 {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__nand2_4}] {
        lappend records {*}[::verify::wave::records $file tt_025C_1v80 $cell]
    }
    lsort -unique [lmap record $records {list [dict get $record cell] [dict get $record related_pin] [dict get $record state]}]
} -result {{sky130_fd_sc_hd__clkinv_1 A {}} {sky130_fd_sc_hd__nand2_4 A {B 1}} {sky130_fd_sc_hd__nand2_4 B {A 1}}}

test wavebench-wave-missing "a missing table file fails" -body {
    clkinv_records [file join $cases absent.wave]
} -returnCodes error -match glob -result {*absent.wave: no such file}

test wavebench-wave-garbled "a garbled crossing time fails" -body {
    clkinv_records [file join $cases garbled.wave]
} -returnCodes error -match glob -result {*garbled.wave: sky130_fd_sc_hd__clkinv_1 A to Y rise level 50 %: "0.0x51" is not a number}

test wavebench-wave-level "an edge without one of its levels fails" -body {
    clkinv_records [file join $cases missing_level.wave]
} -returnCodes error -match glob -result {*missing_level.wave: sky130_fd_sc_hd__clkinv_1 A to Y rise has levels 10, 20, 30, 40, 50, 60, 80, 90, 95, not 10, 20, 30, 40, 50, 60, 70, 80, 90, 95}

test wavebench-wave-edge "an arc without its fall edge fails" -body {
    clkinv_records [file join $cases one_edge.wave]
} -returnCodes error -match glob -result {*one_edge.wave: sky130_fd_sc_hd__clkinv_1 A to Y has the edges rise, not one rise and one fall}

test wavebench-wave-state "an edge without its state fails" -body {
    clkinv_records [file join $cases missing_state.wave]
} -returnCodes error -match glob -result {*missing_state.wave: sky130_fd_sc_hd__clkinv_1 A to Y fall has no state}

test wavebench-wave-when "an edge whose when does not match its state fails" -body {
    clkinv_records [file join $cases when_state.wave]
} -returnCodes error -match glob -result {*when_state.wave: sky130_fd_sc_hd__clkinv_1 A to Y rise: when A does not match state ""}

test wavebench-wave-unit "tables without a time_unit line fail" -body {
    clkinv_records [file join $cases no_time_unit.wave]
} -returnCodes error -match glob -result {*no_time_unit.wave: no time_unit line}

test wavebench-wave-unit-scales "units with and without a space, in upper and lower case" -body {
    list [::verify::wave::unit_scale x.wave time_unit 1ns] [::verify::wave::unit_scale x.wave time_unit {10 PS}] \
        [::verify::wave::unit_scale x.wave capacitive_load_unit {1.0000000000 pf}] [::verify::wave::unit_scale x.wave capacitive_load_unit 1ff]
} -result {1e-9 1e-11 1e-12 1e-15}

test wavebench-wave-unit-garbled "a unit that is not understood fails" -body {
    ::verify::wave::unit_scale x.wave capacitive_load_unit {1.0 pico}
} -returnCodes error -result {x.wave: capacitive_load_unit "1.0 pico" is not understood}

test wavebench-wave-corner "tables of the other corner fail" -body {
    clkinv_records [file join $cases other_corner.wave]
} -returnCodes error -match glob -result {*other_corner.wave: tables of corner ss_100C_1v60, not tt_025C_1v80}

test wavebench-wave-no-corner "tables without a corner line fail" -body {
    clkinv_records [file join $cases no_corner.wave]
} -returnCodes error -match glob -result {*no_corner.wave: no corner line}

test wavebench-wave-no-arc "tables without an arc fail" -body {
    clkinv_records [file join $cases no_arc.wave]
} -returnCodes error -match glob -result {*no_arc.wave: no arc}

test wavebench-wave-other-cell "a file that holds whole arcs of another cell than its own fails, for either cell" -body {
    lmap cell {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__nand2_4} {
        catch {::verify::wave::records [file join $cases other_cell.wave] tt_025C_1v80 $cell} message
        file tail $message
    }
} -result {{other_cell.wave: sky130_fd_sc_hd__nand2_4 A to Y rise is an arc of another cell than sky130_fd_sc_hd__clkinv_1}\
    {other_cell.wave: sky130_fd_sc_hd__clkinv_1 A to Y rise is an arc of another cell than sky130_fd_sc_hd__nand2_4}}

# each cell's tables from lib/ where it is written, otherwise from tables/
proc tree {name paths} {
    global scratch
    set folder [file join $scratch tree-$name]
    foreach path $paths {
        file mkdir [file dirname [file join $folder $path]]
        close [open [file join $folder $path] w]
    }
    return $folder
}

test wavebench-wave-files "one cell's tables from lib/, another's from tables/, in the cells' order" -body {
    set folder [tree files {lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.lib lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.wave
        tables/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.lib tables/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.wave
        tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}]
    string map [list $folder ROOT] [::verify::wave::wave_files $folder tt_025C_1v80 {sky130_fd_sc_hd__nand2_4 sky130_fd_sc_hd__clkinv_1}]
} -result {sky130_fd_sc_hd__nand2_4 ROOT/lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.wave sky130_fd_sc_hd__clkinv_1 ROOT/tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave}

test wavebench-wave-files-none "a cell without tables fails, naming both paths" -body {
    set folder [tree none {lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.lib lib/tt_025C_1v80/sky130_fd_sc_hd__nand2_4.wave}]
    catch {::verify::wave::wave_files $folder tt_025C_1v80 {sky130_fd_sc_hd__nand2_4 sky130_fd_sc_hd__clkinv_1}} message
    string map [list $folder ROOT] $message
} -result {no tables of sky130_fd_sc_hd__clkinv_1 at tt_025C_1v80: neither ROOT/lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave nor ROOT/tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave exists}

test wavebench-wave-files-lone "a .wave without its .lib, or a .lib without its .wave, fails" -body {
    lmap {name path} {wave lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave lib tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib} {
        set folder [tree lone-$name [list $path]]
        catch {::verify::wave::wave_files $folder tt_025C_1v80 sky130_fd_sc_hd__clkinv_1} message
        string map [list $folder ROOT] $message
    }
} -result {{ROOT/lib/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.wave has no .lib beside it}\
    {ROOT/tables/tt_025C_1v80/sky130_fd_sc_hd__clkinv_1.lib has no .wave beside it}}

# deck
test wavebench-ramp "the input ramp's 0 to 100 % duration from the slew thresholds and the derate" -body {
    set header [dict merge $tt_header {slew_lower_threshold_pct_rise 30 slew_upper_threshold_pct_rise 70
        slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90 slew_derate_from_library 0.6}]
    list [format %.4g [::verify::ramp $header rise 100e-12]] [format %.4g [::verify::ramp $header fall 100e-12]]
} -result {1.5e-10 7.5e-11}

# Hand values at slew 60 ps, load 10 fF: ramps 100 ps, hold
# 2 ns + 200 ps + 600 ps, step 1 ps (the 5 ps cap is not reached), stop
# 10 steps past the last settle point.
test wavebench-deck "deck of an inverting arc: thresholds, levels in the output's direction, ramps and settle points" -body {
    set header [dict merge $tt_header {input_threshold_pct_rise 40 input_threshold_pct_fall 60}]
    set group [dict create cell sky130_fd_sc_hd__nand2_4 related A pin Y state {B 1} values {1 0} \
        nodes {in vpwr 0 0 vpwr vpwr out} points {{60e-12 10e-15}}]
    lassign [::verify::wave::deck $group $header tt_025C_1v80 1.8 /h.spice /n.spice] text names
    set lines [split $text \n]
    list [lindex $lines 0] [llength $names] [lsearch -inline -all -regexp $lines {^(xdut|\.include|vpwr|set num_threads|alter|tran)}] \
        [lsearch -inline -all -regexp $lines {^meas tran p0_(in1|in2|o1_10|o1_95|o2_10|o2_95|s0|s1|s2) }]
} -result [list {* wave bench sky130_fd_sc_hd__nand2_4 A to Y with B=1 at tt_025C_1v80} 25 \
    [list {.include "/h.spice"} {.include "/n.spice"} {vpwr vpwr 0 1.8} {xdut in vpwr 0 0 vpwr vpwr out sky130_fd_sc_hd__nand2_4} \
        {set num_threads=1} {alter cl = 1.000000e-14} \
        {alter @vin[pwl] = [ 0 0 1.000000e-10 0 2.000000e-10 1.8 3.000000e-09 1.8 3.100000e-09 0 ]} \
        {tran 1.000000e-12 5.910000e-09 0 1.000000e-12}] \
    [list {meas tran p0_in1 when v(in)=0.72 rise=1 td=0} {meas tran p0_in2 when v(in)=1.08 fall=1 td=3.000000e-09} \
        {meas tran p0_o1_10 when v(out)=1.62 fall=1 td=1.000000e-10} {meas tran p0_o1_95 when v(out)=0.09 fall=1 td=1.000000e-10} \
        {meas tran p0_o2_10 when v(out)=0.18 rise=1 td=3.000000e-09} {meas tran p0_o2_95 when v(out)=1.71 rise=1 td=3.000000e-09} \
        {meas tran p0_s0 find v(out) at=1.000000e-10} {meas tran p0_s1 find v(out) at=3.000000e-09} \
        {meas tran p0_s2 find v(out) at=5.900000e-09}]]

# settle check and crossings of one point, inverting: output high, low, high
proc point_figures {s0 s1 s2} {
    set figures [dict create p0_in1 1e-10 p0_in2 3e-9 p0_s0 $s0 p0_s1 $s1 p0_s2 $s2]
    foreach level $::verify::wave::levels {
        dict set figures p0_o1_$level [expr {1e-10 + $level * 1e-12}]
        dict set figures p0_o2_$level [expr {3e-9 + 2 * $level * 1e-12}]
    }
    return $figures
}
set inverting [dict create values {1 0}]

test wavebench-settle-inside "outputs 0.49 % off their rails pass, and each edge is taken from its own input edge" -body {
    set result [::verify::wave::point_result $inverting [point_figures [expr {1.8 * 0.9951}] [expr {1.8 * 0.0049}] [expr {1.8 * 0.9951}]] 0 1.8]
    list [format %.3g [dict get $result fall 30]] [format %.3g [dict get $result rise 30]]
} -result {3e-11 6e-11}

test wavebench-settle-past "an output 0.51 % off its rail fails, at each of the three checks" -body {
    set found {}
    foreach figures [list [point_figures [expr {1.8 * 0.9949}] 0 1.8] [point_figures 1.8 [expr {1.8 * 0.0051}] 1.8] \
            [point_figures 1.8 0 [expr {1.8 * 0.9949}]]] {
        catch {::verify::wave::point_result $inverting $figures 0 1.8} message
        lappend found $message
    }
    set found
} -result {{output not settled before the first input edge: 1.7908 V against 1.8000 V}\
    {output not settled before the second input edge: 0.0092 V against 0.0000 V}\
    {output not settled at the end: 1.7908 V against 1.8000 V}}

# judging
proc stand_in {records} {
    set simulated {}
    foreach record $records {
        foreach point [::verify::wave::points $record] {
            foreach level $::verify::wave::levels {
                foreach edge {rise fall} {
                    dict set simulated [::verify::wave::group_key $record] [::verify::wave::point_key $point] \
                        $edge $level [expr {$level * 1e-12}]
                }
            }
        }
    }
    return $simulated
}

test wavebench-judge-orders "the worst edge is found whether it comes last or first" -body {
    set records [clkinv_records [file join $cases good.wave]]
    set found {}
    foreach order [list $records [lreverse $records]] {
        lassign [::verify::wave::judge $order [stand_in $records]] worst count
        lappend found [dict get $worst edge] [dict get $worst level] [format %.4f [dict get $worst ratio]] $count
    }
    set found
} -result {fall 95 1.2221 80 fall 95 1.2221 80}

test wavebench-judge-missing "a point without its simulation fails" -body {
    set records [clkinv_records [file join $cases good.wave]]
    set simulated [stand_in $records]
    set record [lindex $records 1]
    dict unset simulated [::verify::wave::group_key $record] [::verify::wave::point_key [lindex [::verify::wave::points $record] end]]
    ::verify::wave::judge $records $simulated
} -returnCodes error -result {sky130_fd_sc_hd__clkinv_1 A to Y rise: no simulation at slew 3.162e-10 s, load 5.5e-14 F}

test wavebench-judge-level "a point without one simulated level fails" -body {
    set records [clkinv_records [file join $cases good.wave]]
    set simulated [stand_in $records]
    set record [lindex $records 1]
    dict unset simulated [::verify::wave::group_key $record] [::verify::wave::point_key [lindex [::verify::wave::points $record] 0]] fall 80
    ::verify::wave::judge $records $simulated
} -returnCodes error -result {sky130_fd_sc_hd__clkinv_1 A to Y fall: no simulated 80 % crossing at slew 3.162e-11 s, load 5.5e-14 F}

# Whole runs on the stand-in ngspice. Every level is 1 ps early against
# the tables, so the bound's 2 ps floor gives 0.5 up to the 30 % level,
# where rounding decides the worst of equal ratios.
# The 95 % fall table is 40 ps higher at its last corner, which the point
# in both last intervals sees with the weight u v = 0.240253 * 0.5, so
# (1 + 40 * 0.1201265) ps over 4.75 ps.
test wavebench-run-good "the worst crossing is the 95 % fall in the last intervals" -body {
    set lines [run_case good good.wave]
    list [figure $lines crossing_bound_ratio] [figure $lines points] \
        [string equal [lindex $lines 0] "# wave bench at tt_025C_1v80: [file join $cases good.wave] against\
            [file join $cases small.lib], arc edges 2, ngspice decks 1 run one after another"] \
        [regexp {A to Y \(no side inputs\) rise: worst level (10|20|30) %, .*, ratio 0.500} $lines] \
        [regexp {A to Y \(no side inputs\) fall: worst level 95 %, slew 316.23 ps, load 55.00 fF, table 100.81 ps, ngspice 95.00 ps, ratio 1.222} $lines]
} -result {1.2221 80 1 1 1}

test wavebench-run-two-files "two cells' files are all read, named in the first line, and judged together" -body {
    set env(WAVEBENCH_FAKE) good
    set dir [file join $scratch two-files]
    file mkdir $dir
    set lines [::verify::wave::run tt_025C_1v80 [file join $cases small.lib] \
        [list sky130_fd_sc_hd__nand2_4 [file join $cases nand2_4.wave] sky130_fd_sc_hd__clkinv_1 [file join $cases good.wave]] \
        [file join $cases cells.spice] [file join $cases header.spice] $dir 1.8 25]
    list [string equal [lindex $lines 0] "# wave bench at tt_025C_1v80: [file join $cases nand2_4.wave],\
            [file join $cases good.wave] against [file join $cases small.lib], arc edges 4, ngspice decks 2 run one after another"] \
        [figure $lines crossing_bound_ratio] [figure $lines points]
} -result {1 1.2221 160}

test wavebench-run-no-tables "no cell's tables fails" -body {
    ::verify::wave::run tt_025C_1v80 [file join $cases small.lib] {} [file join $cases cells.spice] \
        [file join $cases header.spice] [file join $scratch no-tables] 1.8 25
} -returnCodes error -result {no cell's crossing tables to judge}

test wavebench-run-missing "a figure missing from ngspice's results fails" -body {
    run_case missing good.wave missing
} -returnCodes error -match glob -result {*figure p0_o1_30 is missing*}

test wavebench-run-garbled "a garbled figure fails" -body {
    run_case garbled good.wave garbled
} -returnCodes error -match glob -result {*"p0_o1_30 = 1.2.3e-11" is not NAME = NUMBER*}

test wavebench-run-nan "a figure of nan fails" -body {
    run_case nan good.wave nan
} -returnCodes error -match glob -result {*"p0_o1_30 = nan" is not NAME = NUMBER*}

test wavebench-run-failed "a failed measure fails" -body {
    run_case failed good.wave failed
} -returnCodes error -match glob -result {*measure p0_o1_30 failed*}

test wavebench-run-status "a non-zero exit of ngspice fails" -body {
    run_case status good.wave status
} -returnCodes error -match glob -result {*ngspice exit status 1*}

test wavebench-run-unsettled "an output that has not settled before the second edge fails" -body {
    run_case unsettled good.wave unsettled
} -returnCodes error -match glob -result {sky130_fd_sc_hd__clkinv_1 A to Y with no side inputs at slew 3.162e-11 s, load 5.5e-14 F: output not settled before the second input edge: 0.0180 V against 0.0000 V*}

test wavebench-run-sense "a function read as a buffer, against the inverting stand-in, fails the second edge's measures" -body {
    run_case sense good.wave good buffer.lib
} -returnCodes error -match glob -result {*measure p0_o2_10 failed*}

test wavebench-run-folders "a run keeps one folder a deck under its own folder, and a garbled run leaves nothing to the next" -body {
    set garbled [catch {run_case folders good.wave garbled}]
    set lines [run_case folders good.wave]
    list $garbled [figure $lines crossing_bound_ratio] [lsort [glob -tails -directory [file join $scratch folders] *]] \
        [glob -tails -directory [file join $scratch folders runs] *]
} -result {1 1.2221 runs 00-sky130_fd_sc_hd__clkinv_1-A-Y}

test wavebench-run-no-ngspice "an ngspice that cannot be started fails" -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch nothing]
    try {
        run_case no-ngspice good.wave
    } finally {
        set env(PATH) $saved
    }
} -returnCodes error -match glob -result {*ngspice does not run: couldn't execute "ngspice"*}

test wavebench-run-vdd "a supply other than the kit Liberty's fails" -body {
    run_case vdd good.wave good small.lib 1.6
} -returnCodes error -match glob -result {*small.lib: nom_voltage 1.8 does not match the corner's 1.6}

# the CI list
proc write_list {name text} {
    set file [file join $::scratch $name.ci]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# the cases' records, as the check looks up a corner's
proc case_records {corner} {
    global cases
    if {$corner ni {tt_025C_1v80 ss_100C_1v60}} {
        error "no stand-in tables at $corner"
    }
    return [concat [clkinv_records [file join $cases good.wave]] \
        [::verify::wave::records [file join $cases nand2_4.wave] tt_025C_1v80 sky130_fd_sc_hd__nand2_4]]
}
set case_check [list ::verify::wave::check_point case_records]

proc case_list {name text} {
    set file [write_list $name $text]
    return [list ci $file [::verify::sample::read_list $file wave $::case_check]]
}

proc deck_points {name} {
    set decks [glob -directory [file join $::scratch $name runs] */deck.sp]
    return [lmap deck [lsort $decks] {regexp -all -line {^alter cl = } [::verify::read_text $deck]}]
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

test wavebench-list-unknown "a line with an unknown corner, cell, related pin, state, edge, slew or load fails with its file and line" -body {
    lmap bad {
        "ff_n40C_1v95 clkinv_1 A - rise last last"
        "tt_025C_1v80 nand3_1 A - rise last last"
        "tt_025C_1v80 sky130_fd_sc_hd__clkinv_1 A - rise last last"
        "tt_025C_1v80 nand2_4 C B=1 rise last last"
        "tt_025C_1v80 nand2_4 A B=0 rise last last"
        "tt_025C_1v80 nand2_4 A - rise last last"
        "tt_025C_1v80 nand2_4 A B=1 up last last"
        "tt_025C_1v80 clkinv_1 A - rise inner last"
        "tt_025C_1v80 clkinv_1 A - rise last 2"
    } {
        set file [write_list unknown "# two good lines\ntt_025C_1v80 clkinv_1 A - rise last last\ntt_025C_1v80 nand2_4 A B=1 fall middle middle\n$bad\n"]
        catch {::verify::sample::read_list $file wave $case_check} message
        string map [list $file FILE] $message
    }
} -result {{FILE:4: corner "ff_n40C_1v95": no stand-in tables at ff_n40C_1v95}\
    {FILE:4: unknown cell "nand3_1": the tables at tt_025C_1v80 hold clkinv_1, nand2_4}\
    {FILE:4: unknown cell "sky130_fd_sc_hd__clkinv_1": the tables at tt_025C_1v80 hold clkinv_1, nand2_4}\
    {FILE:4: unknown related pin "C": the arcs of nand2_4 hold A}\
    {FILE:4: unknown state "B=0": the arcs of nand2_4 A hold B=1}\
    {FILE:4: unknown state "-": the arcs of nand2_4 A hold B=1}\
    {FILE:4: unknown edge "up": the arcs of nand2_4 A B=1 hold fall, rise}\
    {FILE:4: unknown slew "inner": not first, middle or last}\
    {FILE:4: unknown load "2": not first, middle or last}}

test wavebench-list-pairs "the five pairs that points makes are points of the list, and the four others fail" -body {
    set record [lindex [::verify::wave::records [::verify::table_file $root tt_025C_1v80 sky130_fd_sc_hd__nand2_4 wave] \
        tt_025C_1v80 sky130_fd_sc_hd__nand2_4] 0]
    set good {}
    set bad {}
    foreach slew {first middle last} {
        foreach load {first middle last} {
            set point [dict create corner tt_025C_1v80 cell nand2_4 related [dict get $record related_pin] \
                state [::verify::wave::state_word [dict get $record state]] edge [dict get $record edge] slew $slew load $load]
            if {[catch {::verify::wave::listed_records [list $record] $point} message]} {
                lappend bad $message
            } else {
                lappend good [list [::verify::wave::middle geometric [dict get $record slews] $slew] \
                    [::verify::wave::middle arithmetic [dict get $record loads] $load]]
            }
        }
    }
    list [expr {[lsort $good] eq [lsort [::verify::wave::points $record]]}] [llength $good] $bad
} -result {1 5 {{slew and load "first middle" are not a pair of the full run (first last, middle middle, last first, first first, last last)}\
    {slew and load "middle first" are not a pair of the full run (first last, middle middle, last first, first first, last last)}\
    {slew and load "middle last" are not a pair of the full run (first last, middle middle, last first, first first, last last)}\
    {slew and load "last middle" are not a pair of the full run (first last, middle middle, last first, first first, last last)}}}

test wavebench-list-pair-line "a pair that points does not make fails with its file and line" -body {
    set file [write_list pair "tt_025C_1v80 clkinv_1 A - rise middle last\n"]
    catch {::verify::sample::read_list $file wave $case_check} message
    string map [list $file FILE] $message
} -result {FILE:1: slew and load "middle last" are not a pair of the full run (first last, middle middle, last first, first first, last last)}

test wavebench-run-ci "ci judges the listed point alone, in a deck of that point, and names the sample and its worst" -body {
    set sample [case_list ci-one "tt_025C_1v80 clkinv_1 A - fall last last\nss_100C_1v60 clkinv_1 A - rise last last\n"]
    set lines [run_case ci-one good.wave good small.lib 1.8 $sample]
    list [figure $lines points] [figure $lines crossing_bound_ratio] [figure_names $lines] \
        [string match "*arc edges 1, ngspice decks 1 run one after another" [lindex $lines 0]] \
        [string equal [lindex $lines 1] "# sample ci: 1 points of [lindex $sample 1] at tt_025C_1v80"] \
        [llength [lsearch -all -regexp $lines {^# sky130_fd_sc_hd__clkinv_1 A to Y \(no side inputs\) fall: worst level 95 %}]] \
        [llength [lsearch -all -regexp $lines { rise: worst level}]] \
        [lsearch -all -inline $lines "# worst point for the CI list: *"] [deck_points ci-one]
} -result {10 1.2221 {crossing_bound_ratio points} 1 1 1 0 {{# worst point for the CI list: tt_025C_1v80 clkinv_1 A - fall last last}} 1}

test wavebench-run-ci-shared "both edges at one point share its deck point, and two pairs that make one point judge it once" -body {
    # the 3-entry axes of the case make the middle interval the first
    set sample [case_list ci-shared "tt_025C_1v80 clkinv_1 A - rise middle middle\ntt_025C_1v80 clkinv_1 A - rise first first\n\
        tt_025C_1v80 clkinv_1 A - fall middle middle\n"]
    set lines [run_case ci-shared good.wave good small.lib 1.8 $sample]
    list [figure $lines points] [figure $lines crossing_bound_ratio] [deck_points ci-shared] \
        [regexp {^# worst point for the CI list: tt_025C_1v80 clkinv_1 A - (rise|fall) middle middle$} [lindex $lines end-2]]
} -result {20 0.5000 1 1}

test wavebench-run-full "full judges every point of every record, as before, and names its worst for the CI list" -body {
    set lines [run_case full-mode good.wave]
    list [figure $lines points] [figure $lines crossing_bound_ratio] [figure_names $lines] [lindex $lines 1] \
        [lindex $lines end-2] [deck_points full-mode]
} -result {80 1.2221 {crossing_bound_ratio points} {# sample full: every point}\
    {# worst point for the CI list: tt_025C_1v80 clkinv_1 A - fall last last} 4}

test wavebench-run-ci-corner "a list without a point at the bench's corner fails" -body {
    set sample [case_list ci-corner "ss_100C_1v60 clkinv_1 A - fall last last\n"]
    catch {run_case ci-corner good.wave good small.lib 1.8 $sample} message
    string map [list [lindex $sample 1] FILE] $message
} -result {FILE: no point at tt_025C_1v80}

test wavebench-run-sample-garbled "a sample that is neither full nor ci FILE POINTS fails" -body {
    run_case sample-garbled good.wave good small.lib 1.8 half
} -returnCodes error -result {sample "half" is neither full nor ci FILE POINTS}

# the committed list
set committed_cells [regexp -all -inline {sky130_fd_sc_hd__\w+} [lindex [regexp -inline {name = "wave"\n[^\[]*\ncell = \[([^\]]*)\]} \
    [::verify::read_text [file join $root signoff otter.toml]]] 1]]

test wavebench-list-committed "every committed line is a point of the full run, at each corner of the configuration, with a quarter over the locked floor" -body {
    set floor [locked_floor [file join $root signoff otter.wave.toml] wave.points]
    set points [::verify::sample::read_list [::verify::sample::list_file wave $root] wave \
        [list ::verify::wave::check_point [list ::verify::wave::corner_records $root $committed_cells]]]
    set short [lmap corner [config_corners] {
        set count [expr {[llength [::verify::sample::at $points $corner]] * [llength $::verify::wave::levels]}]
        expr {$count >= 1.25 * $floor ? [continue] : "$corner: $count points, floor $floor"}
    }]
    list [expr {$floor > 0}] [llength $committed_cells] [lsort [config_corners]] \
        [lsort -unique [lmap point $points {dict get $point corner}]] $short
} -result {1 2 {ss_100C_1v60 tt_025C_1v80} {ss_100C_1v60 tt_025C_1v80} {}}

test wavebench-list-coverage "the committed list holds every arc edge of each corner's tables in the last intervals and inside" -body {
    set points [::verify::sample::read_list [::verify::sample::list_file wave $root] wave {apply {point {}}}]
    set listed [lmap point $points {expr {[dict get $point worst] ? [continue] : [::verify::sample::words wave $point]}}]
    set missing {}
    foreach corner [config_corners] {
        foreach record [::verify::wave::corner_records $root $committed_cells $corner] {
            foreach pair {{last last} {middle middle}} {
                set words [list $corner {*}[::verify::wave::record_words $record] {*}$pair]
                if {$words ni $listed} {
                    lappend missing $words
                }
            }
        }
    }
    set missing
} -result {}

# the script's exit status, on the committed tables and the kit's Liberty
test wavebench-exit-good "the script prints its figures and exits 0" -body {
    lassign [bench exit-good good] status out
    list $status [regexp -line {^crossing_bound_ratio = [0-9.]+$} $out] [regexp -line {^points = [1-9][0-9]*$} $out]
} -result {0 1 1}

test wavebench-exit-ci "the script on the committed list judges its points at the corner, with the figures in today's order" -body {
    lassign [bench_with {-sample ci} exit-ci good] status out
    set lines [split $out \n]
    set listed [::verify::sample::at [::verify::sample::read_list [::verify::sample::list_file wave $root] wave {apply {point {}}}] \
        tt_025C_1v80]
    list $status [expr {[lindex $lines 1] eq "# sample ci: [llength $listed] points of verify/sample/wave.ci at tt_025C_1v80"}] \
        [expr {[figure $lines points] == [llength $listed] * [llength $::verify::wave::levels]}] \
        [figure_names $lines] [llength [lsearch -all -regexp $lines \
            {^# worst point for the CI list: tt_025C_1v80 \S+ \S+ \S+ (rise|fall) (first|middle|last) (first|middle|last)$}]]
} -result {0 1 1 {crossing_bound_ratio points} 1}

test wavebench-exit-sample "a missing -sample, a missing or unknown value, a second -sample or another argument makes the script exit 1" -body {
    lmap arguments {{} -sample {-sample half} {-sample ci -sample full} {-sample full -class shielded}} {
        lassign [bench_with $arguments exit-sample good] status out
        list $status [lindex [split $out \n] 0]
    }
} -result {{1 {wave: -sample ci or -sample full is missing}} {1 {wave: -sample needs ci or full}}\
    {1 {wave: -sample "half" is not ci or full}} {1 {wave: -sample is given twice}}\
    {1 {wave: unknown argument "-class"; usage: tclsh verify/wave.tcl -sample ci|full}}}

test wavebench-exit-garbled "a garbled ngspice figure makes the script exit 1" -body {
    lassign [bench exit-garbled garbled] status out
    list $status [string match "wave: *is not NAME = NUMBER*" $out] [regexp -line {^crossing_bound_ratio} $out]
} -result {1 1 0}

test wavebench-exit-missing "a missing ngspice figure makes the script exit 1" -body {
    lassign [bench exit-missing missing] status out
    list $status [string match "wave: *figure p0_o1_30 is missing*" $out]
} -result {1 1}

test wavebench-exit-failed "a failed measure makes the script exit 1" -body {
    lassign [bench exit-failed failed] status out
    list $status [string match "wave: *measure p0_o1_30 failed*" $out]
} -result {1 1}

test wavebench-exit-vdd "a corner supply other than the kit's makes the script exit 1" -body {
    lassign [bench exit-vdd good SIGNOFF_VDD 1.6] status out
    list $status [string match "wave: *sky130_fd_sc_hd__tt_025C_1v80.lib: nom_voltage 1.8000000000 does not match the corner's 1.6\n*" $out]
} -result {1 1}

test wavebench-exit-first-line "the script names the committed tables of each cell of the netlist in its first line" -body {
    lassign [bench exit-first-line good] status out
    set first [lindex [split $out \n] 0]
    list $status [string match "# wave bench at tt_025C_1v80: [::verify::table_file $root tt_025C_1v80 sky130_fd_sc_hd__clkinv_1 wave],\
        [::verify::table_file $root tt_025C_1v80 sky130_fd_sc_hd__nand2_4 wave] against *sky130_fd_sc_hd__tt_025C_1v80.lib, *" $first]
} -result {0 1}

test wavebench-exit-no-tables "a cell of the netlist without tables makes the script exit 1, naming both paths" -body {
    lassign [bench exit-no-tables good SIGNOFF_NETLIST [file join $cases no_tables.spice]] status out
    list $status [regsub {\nchild process exited abnormally$} $out ""]
} -result [list 1 "wave: no tables of sky130_fd_sc_hd__nocell_1 at tt_025C_1v80: neither\
    [file join $root lib tt_025C_1v80 sky130_fd_sc_hd__nocell_1.wave] nor\
    [file join $root tables tt_025C_1v80 sky130_fd_sc_hd__nocell_1.wave] exists"]

test wavebench-exit-unset "a missing SIGNOFF_NETLIST makes the script exit 1" -body {
    lassign [bench exit-unset good SIGNOFF_NETLIST {}] status out
    list $status [string match "wave: SIGNOFF_NETLIST is not set*" $out]
} -result {1 1}

test wavebench-exit-unset-each "each missing SIGNOFF variable makes the script exit 1" -body {
    lmap name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER} {
        lassign [bench exit-unset-$name good $name {}] status out
        list $status [string match "wave: $name is not set*" $out]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

set env(PATH) $path
file delete -force $scratch
cleanupTests
