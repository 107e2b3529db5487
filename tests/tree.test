package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set cases [file join [file dirname [file normalize [info script]]] cases spef]
set liberty [list [::otter::path lib tt_025C_1v80 sky130_fd_sc_hd__clkinv_1.lib] \
    [::otter::path lib tt_025C_1v80 sky130_fd_sc_hd__nand2_4.lib]]

proc cell_file {cell} {
    return [::otter::path lib tt_025C_1v80 [::otter::kit::full_name $cell].lib]
}

proc case {name} {
    return [file join $::cases $name.spef]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-tree-[pid]]
file delete -force $scratch
file mkdir $scratch
set total_count 0

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc net {name} {
    return [lindex [dict get [::otter::spef::read [case $name]] nets] 0]
}

proc figures {values} {
    dict map {key value} $values {format %.6g $value}
}

# A pin attribute read from the Liberty text by pattern, apart from the
# Liberty parser, and scaled by the file's capacitive_load_unit.
proc text_pin_cap {file cell pin attribute} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(ff|pf)"?\s*\)} $text -> number unit]} {
        error "$file: no capacitive_load_unit"
    }
    set start [string first "cell (\"sky130_fd_sc_hd__$cell\")" $text]
    set start [string first "pin (\"$pin\")" $text $start]
    if {$start < 0 || ![regexp -start $start "$attribute : (\[0-9.eE+-\]+);" $text -> value]} {
        error "$file: no $attribute on $cell $pin"
    }
    return [expr {$value * $number * ($unit eq "pf" ? 1e-12 : 1e-15)}]
}

# The branching case, resistors written leaf first and against the walk:
#   x0:Y -100- b:1, b:1 -300- x2:B, b:1 -200- x1:A
# wire 0.1, 0.4, 0.2, 0.3 fF at x0:Y, b:1, x1:A, x2:B
set pins {x1:A 2e-15 x2:B 3e-15}

test tree-branch-order "rooted at the driver, each parent before its children, in walk order" -body {
    set tree [::otter::tree::build [net tree_branch] -edge rise -pins $pins]
    list [dict get $tree root] [dict get $tree order] [dict get $tree parent] [dict get $tree children]
} -result {x0:Y {x0:Y b:1 x2:B x1:A} {x0:Y {} b:1 x0:Y x2:B b:1 x1:A b:1} {x0:Y b:1 b:1 {x2:B x1:A} x2:B {} x1:A {}}}

test tree-branch-resistance "branch and path resistances in ohm" -body {
    set tree [::otter::tree::build [net tree_branch] -edge rise -pins $pins]
    list [figures [dict get $tree r]] \
        [lmap node {b:1 x1:A x2:B} {format %.6g [::otter::tree::path_resistance $tree $node]}]
} -result {{x0:Y 0 b:1 100 x2:B 300 x1:A 200} {100 300 400}}

test tree-branch-caps "pin capacitance at the sink nodes and nowhere else" -body {
    set tree [::otter::tree::build [net tree_branch] -edge rise -pins $pins]
    set added [dict map {node farad} [dict get $tree c] {
        format %.6g [expr {$farad - [dict get $tree wire_cap $node]}]
    }]
    list [figures [dict get $tree wire_cap]] [figures [dict get $tree c]] $added
} -result {{x0:Y 1e-16 b:1 4e-16 x2:B 3e-16 x1:A 2e-16} {x0:Y 1e-16 b:1 4e-16 x2:B 3.3e-15 x1:A 2.2e-15} {x0:Y 0 b:1 0 x2:B 3e-15 x1:A 2e-15}}

test tree-branch-total "total capacitance is the *D_NET total plus the pins" -body {
    set net [net tree_branch]
    set tree [::otter::tree::build $net -edge rise -pins $pins]
    list [format %.6g [::otter::tree::total_cap $tree]] \
        [expr {abs([::otter::tree::total_cap $tree] - [dict get $net total_cap] - 5e-15) <= 1e-9 * 6e-15}]
} -result {6e-15 1}

test tree-branch-keys "net, file, edge and sinks in *CONN order, the cell from *D" -body {
    set tree [::otter::tree::build [net tree_branch] -edge fall -pins $pins]
    list [dict get $tree net] [file tail [dict get $tree file]] [dict get $tree edge] [dict get $tree sinks]
} -result {b tree_branch.spef fall {x1:A {node x1:A cell sky130_fd_sc_hd__clkinv_1 cap 2e-15} x2:B {node x2:B cell {} cap 3e-15}}}

test tree-good "the name-mapped line is a chain of two 4.46 ohm sections" -body {
    set tree [::otter::tree::build [net good] -edge rise -pins {x1:A 3.5e-15}]
    list [dict get $tree order] [figures [dict get $tree r]] [figures [dict get $tree c]]
} -result {{x0:Y m1_line_100:1 x1:A} {x0:Y 0 m1_line_100:1 4.46 x1:A 4.46} {x0:Y 1.23e-17 m1_line_100:1 4.201e-16 x1:A 3.5151e-15}}

# sink pin capacitance from a Liberty
foreach {cell pin} {clkinv_1 A nand2_4 A nand2_4 B} {
    foreach edge {rise fall} {
        test tree-pin-cap-$cell-$pin-$edge "$cell $pin ${edge}_capacitance from the tt Liberty in F" -body {
            set read [::otter::tree::pin_cap [cell_file $cell] $cell $pin $edge]
            set text [text_pin_cap [cell_file $cell] $cell $pin ${edge}_capacitance]
            list [expr {abs($read - $text) <= 1e-9 * $text}] [expr {$read > 1e-16 && $read < 1e-13}]
        } -result {1 1}
    }
}

test tree-pin-cap-unit "a Liberty in fF: 3.25 fF" -body {
    format %.6g [::otter::tree::pin_cap [file join $cases no_fall.lib] sky130_fd_sc_hd__clkinv_1 A rise]
} -result 3.25e-15

test tree-pin-cap-no-attribute "a pin without the edge's attribute fails and names the file" -body {
    ::otter::tree::pin_cap [file join $cases no_fall.lib] clkinv_1 A fall
} -returnCodes error -match glob -result {*/no_fall.lib: sky130_fd_sc_hd__clkinv_1 pin A has no fall_capacitance}

test tree-pin-cap-no-pin "a missing pin fails and names the file" -body {
    ::otter::tree::pin_cap [cell_file clkinv_1] clkinv_1 B rise
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd__clkinv_1.lib: sky130_fd_sc_hd__clkinv_1 has 0 pin groups named B}

test tree-pin-cap-no-cell "a missing cell fails and names the file" -body {
    ::otter::tree::pin_cap [cell_file clkinv_1] nor2_1 A rise
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd__clkinv_1.lib: 0 cell groups named sky130_fd_sc_hd__nor2_1}

test tree-pin-cap-edge "an edge other than rise or fall fails" -body {
    ::otter::tree::pin_cap [cell_file clkinv_1] clkinv_1 A both
} -returnCodes error -result {edge "both" is neither rise nor fall}

test tree-liberty-edges "sinks of the branching case take the named edge's capacitance" -body {
    set cells {x1 sky130_fd_sc_hd__clkinv_1 x2 sky130_fd_sc_hd__nand2_4}
    set found {}
    foreach edge {rise fall} {
        set tree [::otter::tree::build [net tree_branch] -edge $edge -cells $cells -liberty $liberty]
        set x1 [expr {2e-16 + [text_pin_cap [cell_file clkinv_1] clkinv_1 A ${edge}_capacitance]}]
        set x2 [expr {3e-16 + [text_pin_cap [cell_file nand2_4] nand2_4 B ${edge}_capacitance]}]
        lappend found [expr {abs([dict get $tree c x1:A] - $x1) <= 1e-9 * $x1}] \
            [expr {abs([dict get $tree c x2:B] - $x2) <= 1e-9 * $x2}] \
            [dict get $tree sinks x2:B cell] [figures [dict filter [dict get $tree c] key x0:Y b:1]]
    }
    set found
} -result {1 1 sky130_fd_sc_hd__nand2_4 {x0:Y 1e-16 b:1 4e-16} 1 1 sky130_fd_sc_hd__nand2_4 {x0:Y 1e-16 b:1 4e-16}}

test tree-corner "a corner reads the project's Liberty of that corner" -body {
    set cells {x1 clkinv_1 x2 nand2_4}
    set by_corner [::otter::tree::build [net tree_branch] -edge fall -cells $cells -corner tt_025C_1v80]
    set by_file [::otter::tree::build [net tree_branch] -edge fall -cells $cells -liberty $liberty]
    expr {[dict get $by_corner c] eq [dict get $by_file c]}
} -result 1

test tree-liberty-one-file "each sink's cell is found in whichever file of the list holds it" -body {
    set cells {x1 clkinv_1 x2 nand2_4}
    set forward [::otter::tree::build [net tree_branch] -edge rise -cells $cells -liberty $liberty]
    set backward [::otter::tree::build [net tree_branch] -edge rise -cells $cells -liberty [lreverse $liberty]]
    expr {[dict get $forward c] eq [dict get $backward c]}
} -result 1

test tree-liberty-two-files "a sink cell that two files of the list hold fails and names both" -body {
    ::otter::tree::build [net tree_branch] -edge rise -cells {x1 clkinv_1 x2 nand2_4} \
        -liberty [list [cell_file clkinv_1] [file join $cases no_fall.lib]]
} -returnCodes error -match glob -result {2 files hold cell sky130_fd_sc_hd__clkinv_1: */sky130_fd_sc_hd__clkinv_1.lib, */no_fall.lib}

test tree-liberty-no-file "a sink cell that no file of the list holds fails and names the files" -body {
    ::otter::tree::build [net tree_branch] -edge rise -cells {x1 clkinv_1 x2 nand2_4} \
        -liberty [list [cell_file nand2_4] [file join [file dirname $cases] liberty good_header.lib]]
} -returnCodes error -match glob -result {no cell group named sky130_fd_sc_hd__clkinv_1 in */sky130_fd_sc_hd__nand2_4.lib, */good_header.lib}

test tree-unknown-corner "an unknown corner fails" -body {
    ::otter::tree::build [net tree_branch] -edge rise -cells {x1 clkinv_1 x2 nand2_4} -corner nokit_corner
} -returnCodes error -match glob -result {unknown corner "nokit_corner"*}

test tree-no-cell "a sink whose instance has no cell fails at its *CONN line" -body {
    ::otter::tree::build [net tree_branch] -edge rise -cells {x1 clkinv_1} -liberty $liberty
} -returnCodes error -match glob -result {*/tree_branch.spef:21: no cell given for instance x2 of sink x2:B}

test tree-cell-mismatch "a sink cell other than its *D fails" -body {
    ::otter::tree::build [net tree_branch] -edge rise -cells {x1 nand2_4 x2 nand2_4} -liberty $liberty
} -returnCodes error -match glob -result {*/tree_branch.spef:20: sink x1:A is a sky130_fd_sc_hd__clkinv_1 in the SPEF but a sky130_fd_sc_hd__nand2_4 in the net case}

test tree-pins-missing "a sink left out of -pins fails at its *CONN line" -body {
    ::otter::tree::build [net tree_branch] -edge rise -pins {x1:A 2e-15}
} -returnCodes error -match glob -result {*/tree_branch.spef:21: no pin capacitance given for sink x2:B}

test tree-pins-spare "a pin capacitance for a pin that is no sink fails" -body {
    ::otter::tree::build [net tree_branch] -edge rise -pins {x1:A 2e-15 x2:B 3e-15 x0:Y 1e-15}
} -returnCodes error -result {pin capacitance given for x0:Y, which is not a sink of net b}

test tree-pins-garbled "a pin capacitance that is not a number fails" -body {
    ::otter::tree::build [net tree_branch] -edge rise -pins {x1:A 2e-15 x2:B 3e-1x}
} -returnCodes error -result {pin capacitance "3e-1x" of x2:B is not a number of zero or more}

test tree-options "an edge is required, and one source of pin capacitance" -body {
    set net [net tree_branch]
    list [catch {::otter::tree::build $net -pins $::pins} a] $a \
        [catch {::otter::tree::build $net -edge rise -pins $::pins -liberty $::liberty} b] $b \
        [catch {::otter::tree::build $net -edge rise -cells {x1 clkinv_1}} c] $c
} -result {1 {-edge must be rise or fall} 1 {give either -pins, or -cells with one of -corner and -liberty} 1 {give either -pins, or -cells with one of -corner and -liberty}}

# nets that cannot be a tree
foreach {name line message} {
    tree_loop         30 {resistor 3 between l:2 and x1:A closes a loop}
    tree_disconnected 24 {node d:2 is not connected to the driver x0:Y}
    tree_sink_alone   21 {node x2:A is not connected to the driver x0:Y}
    tree_no_driver    16 {net e has no driver (a \*CONN pin of direction O)}
    tree_two_drivers  20 {net e has a second driver x1:A (the first is x0:Y)}
    tree_port         19 {port out: the tree is built on instance pins (\*I) alone}
    tree_bidir        20 {pin x1:A is bidirectional, so net e has no single driver}
    tree_bad_total    16 {the \*CAP entries of net t sum to 3e-16 F, -2e-16 F from the \*D_NET total 5e-16 F (limit 1.5e-16 F)}
} {
    test $name "$name.spef fails at line $line" -body {
        set sinks [lmap conn [dict get [net $name] conns] {
            expr {[dict get $conn direction] eq "I" ? "[dict get $conn pin] 1e-15" : [continue]}}]
        ::otter::tree::build [net $name] -edge rise -pins [join $sinks]
    } -returnCodes error -match glob -result "*/$name.spef:$line: $message"
}

# The *D_NET total against the sum of the *CAP entries: half a unit in the
# total's last printed digit and in the last digit of each entry. The three
# entries of totals.spef are printed to 1e-6 fF, so the bound is 5e-3 plus
# 1.5e-6 fF for a total printed to 0.01 fF and 5e-5 plus 1.5e-6 fF for one
# printed to 1e-4 fF.
proc total_check {total caps} {
    set text [read_text [case totals]]
    set text [string map [list "*D_NET t 30.02" "*D_NET t $total"] $text]
    foreach id {1 2 3} value $caps {
        regsub -line "^$id (\\S+) \\S+\$" $text "$id \\1 $value" text
    }
    set file [file join $::scratch totals-[incr ::total_count].spef]
    write_text $file $text
    set net [lindex [dict get [::otter::spef::read $file] nets] 0]
    return [catch {::otter::tree::build $net -edge rise -pins {x1:A 1e-15}}]
}

test tree-total-hundredths "total to 0.01 fF: 0.004998 fF off passes, 0.005002 fF off fails" -body {
    list [total_check 30.02 {10.005000 10.005001 10.005001}] \
        [total_check 30.01 {10.005000 10.005001 10.005001}] \
        [total_check 30.01 {10.005000 10.004999 10.004999}] \
        [total_check 30.02 {10.005000 10.004999 10.004999}]
} -result {0 1 0 1}

test tree-total-six-digits "total to 1e-4 fF as writers print it: 30.0178 for 30.017759 passes" -body {
    list [total_check 30.0178 {10.005920 10.005920 10.005919}] \
        [total_check 30.0178 {10.005917 10.005917 10.005917}] \
        [total_check 30.0177 {10.005917 10.005917 10.005917}] \
        [total_check 30.0178 {10.005915 10.005916 10.005917}] \
        [total_check 30.0177 {10.005917 10.005917 10.005918}]
} -result {0 0 0 1 1}

test tree-total-garbled "a garbled *D_NET total fails with file and line" -body {
    set file [file join $::scratch totals-garbled.spef]
    write_text $file [string map {"*D_NET t 30.02" "*D_NET t 30.0x2"} [read_text [case totals]]]
    ::otter::spef::read $file
} -returnCodes error -match glob -result {*totals-garbled.spef:16: total capacitance "30.0x2" is not a number}

file delete -force $scratch
cleanupTests
