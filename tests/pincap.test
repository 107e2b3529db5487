package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-pincap-[pid]]
file delete -force $scratch
file mkdir $scratch
set cache [file join $scratch cache]
set cases [file join [file dirname [file normalize [info script]]] cases pincap]
set env(OTTER_JOBS) 2

# agreement bound and sweep settings
set bound 0.05
set frequency 1e6
set bias_step 0.01

proc bias_steps {vdd step} {
    set count [expr {round($vdd / $step)}]
    if {$count < 2 || abs($count * $step - $vdd) > 1e-9 * $vdd} {
        error "bias step $step V does not divide $vdd V into two or more equal steps"
    }
    return $count
}

# One small-signal point at each input bias from 0 to vdd. ngspice counts a
# source's current into its positive node, so the input current is its negative.
proc sweep {title models dut input output load temp vdd frequency step {source vin}} {
    set count [bias_steps $vdd $step]
    set lines {}
    set names {}
    for {set k 0} {$k <= $count} {incr k} {
        set bias [format %.9g [expr {$vdd * $k / $count}]]
        lappend lines "alter $source dc = $bias" "ac lin 1 $frequency $frequency" \
            "let c$k = -imag(i(vin)) / (2 * pi * $frequency)" "print c$k >> figures.txt"
        lappend names c$k
    }
    set deck [::otter::spice::template pincap_ac [dict create TITLE $title MODELS $models \
        TEMP $temp VDD $vdd INPUT $input DUT $dut OUTPUT $output LOAD $load POINTS [join $lines \n]]]
    return [dict create deck $deck names $names vdd $vdd count $count]
}

# an extracted cell with its side inputs tied, loaded like the centre of the kit's grid
proc cell_sweep {cell pin output state corner frequency step} {
    set netlist [::otter::kit::extracted $cell]
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist: run otter extract $cell first"
    }
    set conditions [::otter::kit::corner $corner]
    set loads [dict get [::otter::liberty::kit_cell $corner $cell] loads]
    set load [format %.6e [lindex $loads [expr {[llength $loads] / 2}]]]
    set models ".lib \"[::otter::kit::models]\" [dict get $conditions section]\n.include \"$netlist\""
    set dut "xdut [join [::otter::char::ports $cell $pin $output $state] { }] [::otter::kit::full_name $cell]"
    return [sweep "$cell $pin with [::otter::char::state_label $state] at $corner" $models $dut in_$pin out_$output $load \
        [dict get $conditions temp] [dict get $conditions vdd] $frequency $step]
}

# charge over the swing by the trapezoid rule, divided by the swing
proc swing_capacitance {sweep figures} {
    set vdd [dict get $sweep vdd]
    set count [dict get $sweep count]
    set charge 0.0
    for {set k 0} {$k <= $count} {incr k} {
        if {![dict exists $figures c$k]} {
            error "figure c$k is missing"
        }
        set c [dict get $figures c$k]
        if {$c <= 0.0} {
            error "input capacitance at [format %.4g [expr {$vdd * $k / $count}]] V is $c F, so the bias source drives no gate"
        }
        set weight [expr {$k == 0 || $k == $count ? 0.5 : 1.0}]
        set charge [expr {$charge + $weight * $c * $vdd / $count}]
    }
    return [expr {$charge / $vdd}]
}

proc measure {sweeps} {
    set decks [lmap sweep $sweeps {dict get $sweep deck}]
    set expects [lmap sweep $sweeps {dict get $sweep names}]
    set results [::otter::spice::batch $decks -expect $expects -cache $::cache -label pincap]
    return [lmap sweep $sweeps figures $results {swing_capacitance $sweep $figures}]
}

proc liberty_capacitance {file cell pin attribute} {
    set header [::otter::liberty::header_file $file]
    set library [::otter::liberty::parse_file $file]
    set name [::otter::kit::full_name $cell]
    set groups [::otter::liberty::subgroups $library cell $name]
    if {[llength $groups] != 1} {
        error "$file: [llength $groups] cell groups named $name"
    }
    set pins [::otter::liberty::subgroups [lindex $groups 0] pin $pin]
    if {[llength $pins] != 1} {
        error "$file: $name has [llength $pins] pin groups named $pin"
    }
    set value [::otter::liberty::attribute [lindex $pins 0] $attribute]
    if {![string is double -strict $value] || $value <= 0.0} {
        error "$file: $name pin $pin $attribute \"$value\" is not a positive number"
    }
    return [expr {$value * [dict get $header cap_unit]}]
}

proc within {value reference bound} {
    return [expr {abs($value - $reference) <= $bound * abs($reference)}]
}

proc committed {corner} {
    return [::otter::path lib $corner otter_hd__$corner.lib]
}

# 2 fF to ground and 1 fF to an ideal inverting node take 2 + 2 x 1 fF over the swing
proc linear_sweep {inverter {input in} {source vin}} {
    set dut "c1 in 0 2f\nc2 in out 1f\n$inverter"
    return [sweep "linear check" "" $dut $input out 1f 25 1.8 $::frequency $::bias_step $source]
}

# bias steps
test pincap-steps-1 {a step that divides the swing gives its count} -body {
    bias_steps 1.8 0.01
} -result 180

test pincap-steps-2 {a step that does not divide the swing fails} -body {
    bias_steps 1.8 0.007
} -returnCodes error -result {bias step 0.007 V does not divide 1.8 V into two or more equal steps}

test pincap-steps-3 {a single step fails} -body {
    bias_steps 1.6 1.6
} -returnCodes error -result {bias step 1.6 V does not divide 1.6 V into two or more equal steps}

# integration
test pincap-integrate-1 {a capacitance linear in the bias integrates to its mean} -body {
    set sweep [dict create vdd 1.8 count 4]
    set figures {}
    for {set k 0} {$k <= 4} {incr k} {
        dict set figures c$k [expr {1e-15 + 2e-15 * $k / 4.0}]
    }
    expr {abs([swing_capacitance $sweep $figures] - 2e-15) < 1e-27}
} -result 1

test pincap-integrate-2 {a zero capacitance at one bias fails} -body {
    swing_capacitance [dict create vdd 1.8 count 2] {c0 1e-15 c1 0.0 c2 1e-15}
} -returnCodes error -result {input capacitance at 0.9 V is 0.0 F, so the bias source drives no gate}

test pincap-integrate-3 {a negative capacitance at one bias fails} -body {
    swing_capacitance [dict create vdd 1.8 count 2] {c0 1e-15 c1 1e-15 c2 -1e-18}
} -returnCodes error -result {input capacitance at 1.8 V is -1e-18 F, so the bias source drives no gate}

test pincap-integrate-4 {a missing point fails} -body {
    swing_capacitance [dict create vdd 1.8 count 2] {c0 1e-15 c2 1e-15}
} -returnCodes error -result {figure c1 is missing}

# agreement bound
test pincap-within-1 {just inside the bound on either side passes} -body {
    list [within 1.049 1.0 $bound] [within 0.951 1.0 $bound]
} -result {1 1}

test pincap-within-2 {just past the bound on either side fails} -body {
    list [within 1.051 1.0 $bound] [within 0.949 1.0 $bound]
} -result {0 0}

# Liberty figures
test pincap-liberty-1 {a pin capacitance is read in farads from the file's unit} -body {
    format %.4g [liberty_capacitance [file join $cases good.lib] clkinv_1 A rise_capacitance]
} -result 1.5e-15

test pincap-liberty-2 {a missing capacitance fails} -body {
    liberty_capacitance [file join $cases good.lib] clkinv_1 A fall_capacitance
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__clkinv_1 pin A fall_capacitance "" is not a positive number}

test pincap-liberty-3 {a garbled capacitance fails} -body {
    liberty_capacitance [file join $cases garbled.lib] clkinv_1 A rise_capacitance
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__clkinv_1 pin A rise_capacitance "0.0015x" is not a positive number}

test pincap-liberty-4 {a missing pin fails} -body {
    liberty_capacitance [file join $cases good.lib] clkinv_1 B rise_capacitance
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__clkinv_1 has 0 pin groups named B}

test pincap-liberty-5 {a missing cell fails} -body {
    liberty_capacitance [file join $cases good.lib] nand2_4 A rise_capacitance
} -returnCodes error -match glob -result {*0 cell groups named sky130_fd_sc_hd__nand2_4}

# hand check of the method on linear capacitors
test pincap-linear-1 {an ideal linear inverter gives 2 fF + 2 x 1 fF within 0.5%} -body {
    set c [lindex [measure [list [linear_sweep "e1 out 0 vpwr in 1"]]] 0]
    list [within $c 4e-15 0.005] [format %.4g $c]
} -result {1 4e-15}

test pincap-linear-2 {a sharp inverter gives the same charge, Miller peak included} -body {
    set c [lindex [measure [list [linear_sweep "b1 out 0 v = 0.9 * (1 - tanh((v(in) - 0.9) / 0.02))"]]] 0]
    list [within $c 4e-15 0.005] [format %.4g $c]
} -result {1 4e-15}

test pincap-linear-3 {a bias source on a node that no capacitor touches fails} -body {
    measure [list [linear_sweep "e1 out 0 vpwr in 1\nrin in 0 1meg" nowhere]]
} -returnCodes error -match glob -result {*the bias source drives no gate}

test pincap-linear-4 {a bias source the deck does not hold fails in ngspice} -body {
    measure [list [linear_sweep "e1 out 0 vpwr in 1" in vbias]]
} -returnCodes error -match glob -result {*ngspice decks failed*no such device*}

# extracted cells against the committed Liberty
set measured {}
test pincap-cells-1 {the small-signal sweep runs for clkinv_1 and nand2_4 at tt} -body {
    set sweeps [list \
        [cell_sweep clkinv_1 A Y {} tt_025C_1v80 $frequency $bias_step] \
        [cell_sweep clkinv_1 A Y {} tt_025C_1v80 [expr {$frequency / 10.0}] $bias_step] \
        [cell_sweep nand2_4 A Y {B 1} tt_025C_1v80 $frequency $bias_step]]
    lassign [measure $sweeps] clkinv tenth nand
    set measured [dict create clkinv_1 $clkinv clkinv_1_tenth $tenth nand2_4 $nand]
    dict size $measured
} -result 3

test pincap-cells-2 {clkinv_1 pin A does not depend on the frequency} -body {
    within [dict get $measured clkinv_1_tenth] [dict get $measured clkinv_1] 0.001
} -result 1

foreach {cell attribute} {clkinv_1 rise_capacitance clkinv_1 fall_capacitance nand2_4 rise_capacitance nand2_4 fall_capacitance} {
    test pincap-$cell-$attribute "$cell pin A $attribute at tt agrees with the swept charge within 5%" -body {
        set liberty [liberty_capacitance [committed tt_025C_1v80] $cell A $attribute]
        set swept [dict get $measured $cell]
        list [within $swept $liberty $bound] [format "swept %.4g F, Liberty %.4g F, ratio %.4f" \
            $swept $liberty [expr {$swept / $liberty}]]
    } -match glob -result {1 *}
}

file delete -force $scratch
cleanupTests
