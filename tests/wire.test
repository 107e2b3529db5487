package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set cases [file join [file dirname [file normalize [info script]]] cases wire]
set nets [::otter::path tests cases nets]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-wire-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

# case files

foreach {name message} {
    no_class.net        {*no_class.net: no class line}
    diagonal.net        {*diagonal.net:5: segment from {0 0} to {20 5} is neither horizontal nor vertical}
    off_grid.net        {*off_grid.net:4: 20.002 um is not on the 0.005 um grid}
    unknown_cell.net    {*unknown_cell.net:4: unknown cell "nokit_inv_1"*}
    sink_output.net     {*sink_output.net:4: pin Y of sky130_fd_sc_hd__clkinv_1 is an output, not an input}
    unreached.net       {*unreached.net: no path reaches pin x2/A}
    lone_via.net        {*lone_via.net:6: via at {10 0} is not a point of both a met1 and a met2 path}
    unknown_keyword.net {*unknown_keyword.net:5: unknown keyword "route"}
    overlap.net         {*overlap.net: cells x0 and x1 overlap}
} {
    test wire-case-[file rootname $name] "a faulty case fails with its file and line: $name" -body {
        ::otter::wire::layout [::otter::wire::read_case [case $name]]
    } -returnCodes error -match glob -result $message
}

test wire-case-missing "a missing case file fails" -body {
    ::otter::wire::read_case [case nokit_line.net]
} -returnCodes error -match glob -result {*nokit_line.net: no such net case}

# The driver's Y spot of clkinv_1 is the 0.17 um square at (213, 153) in
# internal units, so a pin at the origin puts the cell at (-230, -170).
test wire-layout-line "a 20 um line: placements, one breakpoint, no via" -body {
    set layout [::otter::wire::layout [::otter::wire::read_case [file join $nets m1_line_20.net]]]
    list [dict get $layout cells] [dict get $layout labels] [dict get $layout lengths] \
        [dict get $layout mcons] [dict get $layout vias]
} -result {{{x0 sky130_fd_sc_hd__clkinv_1 -230 -170 {}} {x1 sky130_fd_sc_hd__clkinv_1 3954 -102 {}}} {{x0:Y mcon 0 0} {x1:A mcon 4000 0} {bp_0 metal1 2000 0}} {met1 4000 met2 0} 2 0}

# nand2_4's A spot is at (674, 221) and its outline 828 wide, so a flipped
# sink with A at (4000, 0) has its child origin at 4000 + 691.
test wire-layout-flip "a flipped sink is placed from the right" -body {
    set layout [::otter::wire::layout [::otter::wire::read_case [file join $nets m2_line_20.net]]]
    list [lindex [dict get $layout cells] 1] [dict get $layout vias] [dict get $layout lengths]
} -result {{x1 sky130_fd_sc_hd__nand2_4 4691 -238 flip} 2 {met1 0 met2 4000}}

# breakpoints along the segment from 5 um (1000) to the next corner
proc inside {layout} {
    set xs {}
    foreach label [dict get $layout labels] {
        lassign $label text layer x y
        if {[string match bp_* $text] && $x > 1000 && $x < 3000} {
            lappend xs $x
        }
    }
    return [lsort -integer $xs]
}

test wire-layout-pitch-at "a segment of exactly 10 um has no breakpoint inside" -body {
    inside [::otter::wire::layout [::otter::wire::read_case [case pitch_at.net]]]
} -result {}

# the middle of 1000 and 3001 is rounded to 2001
test wire-layout-pitch-past "a segment 0.005 um past 10 um is split in two" -body {
    inside [::otter::wire::layout [::otter::wire::read_case [case pitch_past.net]]]
} -result {2001}

test wire-layout-pitch "every committed case: breakpoints at most 10 um apart along each segment" -body {
    set faults {}
    foreach file [lsort [glob -directory $nets *.net]] {
        set layout [::otter::wire::layout [::otter::wire::read_case $file]]
        set points {}
        foreach label [dict get $layout labels] {
            lappend points [lrange $label 2 3]
        }
        foreach segment [dict get $layout segments] {
            lassign $segment layer x1 y1 x2 y2
            set along {}
            foreach point $points {
                lassign $point x y
                if {$x >= min($x1, $x2) && $x <= max($x1, $x2) && $y >= min($y1, $y2) && $y <= max($y1, $y2)} {
                    lappend along [expr {abs($x - $x1) + abs($y - $y1)}]
                }
            }
            set along [lsort -integer $along]
            if {[lindex $along 0] != 0 || [lindex $along end] != abs($x2 - $x1) + abs($y2 - $y1)} {
                lappend faults "[file tail $file]: segment $segment has no label at an end"
            }
            for {set i 1} {$i < [llength $along]} {incr i} {
                if {[lindex $along $i] - [lindex $along $i-1] > 2000} {
                    lappend faults "[file tail $file]: gap of [expr {[lindex $along $i] - [lindex $along $i-1]}] on $segment"
                }
            }
        }
    }
    set faults
} -result {}

# technology values

test wire-tech-default "the default style's values, not another variant's or style's" -body {
    ::otter::wire::tech_values [case short.tech]
} -result {sheet,metal1 0.125 sheet,metal2 0.125 contact,mcon 9.3 contact,via1 4.5 area,locali 36.99 perimeter,locali 40.70 area,metal1 25.78 perimeter,metal1 40.57 area,metal2 17.5 perimeter,metal2 37.76}

test wire-tech-garbled "a value that is not a number fails" -body {
    ::otter::wire::tech_values [case garbled.tech]
} -returnCodes error -match glob -result {*garbled.tech:10: sheet,metal2 "12x5" is not a positive number}

test wire-tech-missing "a missing value fails" -body {
    ::otter::wire::tech_values [case missing.tech]
} -returnCodes error -match glob -result {*missing.tech: no perimeter,metal2 value in the default extraction style}

test wire-tech-kit "the kit's technology file gives every value" -body {
    dict size [::otter::wire::tech_values [::otter::kit::tech magic sky130A.tech]]
} -result 10

# a bar of 10 by 2 crossed by one of 2 by 8: area 20 + 16 - 4, perimeter
# 2 (10 + 2) + 2 (8 + 2) - 8
test wire-union-cross "area and perimeter of two crossing bars" -body {
    ::otter::wire::union_figures {{0 0 10 2} {4 -3 6 5}}
} -result {32 36}

test wire-union-inside "a rectangle inside another adds nothing" -body {
    ::otter::wire::union_figures {{0 0 10 4} {2 1 5 3}}
} -result {40 28}

# Magic's files

test wire-res-garbled "an rnode weight that is not a number fails" -body {
    ::otter::wire::read_res_ext [case garbled.res.ext]
} -returnCodes error -result "[case garbled.res.ext]:3: \"twenty\" is not a number"

test wire-res-missing "a missing network fails" -body {
    ::otter::wire::read_res_ext [case nokit.res.ext]
} -returnCodes error -match glob -result {*nokit.res.ext: no resistance network}

# Weights of the wire's nodes are 20, 20, 40 and 20 of 100, so 1 fF is
# shared 0.2, 0.2, 0.4 and 0.2 fF; the terminal branches and the 9.3 ohm
# contact behind pin_0 are the cells'.
test wire-elements-split "the wire's part of a net and its capacitance shares" -body {
    lassign [::otter::wire::read_res_ext [case one.res.ext]] nodes resistors
    set layout [dict create pins {x0/Y {label pin_0 direction O} x1/A {label pin_1 direction I}}]
    set elements [::otter::wire::elements $layout $nodes $resistors 1e-15]
    list [dict get $elements nodes] [dict get $elements resistors] \
        [lmap {node farad} [dict get $elements caps] {format %.3g [expr {$farad * 1e15}]}]
} -result {{pin_0 pin_1 bp_0 pin_0.n1} {{pin_0 bp_0 8} {bp_0 pin_0.n1 4} {pin_0.n1 pin_1 4}} {0.2 0.2 0.4 0.2}}

test wire-elements-short "a breakpoint joined to a transistor terminal fails" -body {
    lassign [::otter::wire::read_res_ext [case short.res.ext]] nodes resistors
    set layout [dict create pins {x0/Y {label pin_0 direction O} x1/A {label pin_1 direction I}}]
    ::otter::wire::elements $layout $nodes $resistors 1e-15
} -returnCodes error -result {breakpoint bp_0 lies on the cell side of a pin, joined to bp_0.t0}

test wire-elements-lost-pin "a pin label that is not a node fails" -body {
    lassign [::otter::wire::read_res_ext [case one.res.ext]] nodes resistors
    set layout [dict create pins {x0/Y {label pin_0 direction O} x1/A {label pin_1 direction I} x2/A {label pin_2 direction I}}]
    ::otter::wire::elements $layout $nodes $resistors 1e-15
} -returnCodes error -result {pin label pin_2 of x2/A is not a node of the resistance network}

test wire-cap-wire "the wire's capacitance in F from the scale and node lines" -body {
    ::otter::wire::read_wire_cap [case wire.ext]
} -result 1.81351e-15

test wire-cap-two-nets "a wire that is two nets fails" -body {
    ::otter::wire::read_wire_cap [case two_nets.ext]
} -returnCodes error -match glob -result {*two_nets.ext: the wire alone is 2 nets, not one}

# A fresh extraction gives the committed files, apart from the date and the
# last digit of some capacitances: Magic prints its node weights to six
# digits and sums its coupling capacitances in a different order each run.

proc differences {fresh committed} {
    set texts {}
    foreach file [list $fresh $committed] {
        set channel [open $file r]
        lappend texts [regsub -line {^\*DATE .*$} [read $channel] {*DATE}]
        close $channel
    }
    lassign $texts a b
    set words_a [regexp -all -inline {\S+} $a]
    set words_b [regexp -all -inline {\S+} $b]
    if {[llength $words_a] != [llength $words_b]} {
        return "[llength $words_a] words against [llength $words_b]"
    }
    set found {}
    foreach x $words_a y $words_b {
        regexp {^([-+0-9.eE]+)f?$} $x -> x
        regexp {^([-+0-9.eE]+)f?$} $y -> y
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {abs($x - $y) > 1e-5 * max(abs($x), abs($y))} {
                lappend found "$x against $y"
            }
        } elseif {$x ne $y} {
            lappend found "$x against $y"
        }
    }
    return $found
}

foreach name {m1_line_20 tree_mixed shielded_tree} {
    test wire-regenerate-$name "otter wire $name gives the committed SPEF and subcircuit" -body {
        ::otter::wire::extract $name $scratch
        list [differences [file join $scratch $name.spef] [file join $nets $name.spef]] \
            [differences [file join $scratch $name.spice] [file join $nets $name.spice]]
    } -result {{} {}}
}

test wire-regenerate-differs "a changed resistor shows" -body {
    set channel [open [file join $nets m1_line_20.spice] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $scratch changed.spice] w]
    puts -nonewline $channel [string map {"R1 n1 x1_A 8.86161" "R1 n1 x1_A 8.86261"} $text]
    close $channel
    differences [file join $scratch changed.spice] [file join $nets m1_line_20.spice]
} -result {{8.86261 against 8.86161}}

file delete -force $scratch
cleanupTests
