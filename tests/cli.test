package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set cases [file join [file dirname [file normalize [info script]]] cases cli]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-cli-[pid]]
file delete -force $scratch
file mkdir [file join $scratch bin]
set corner tt_025C_1v80
set nets [::otter::path tests cases nets]

# the stand-in ngspice comes first on the path of the runs that ask for it
set channel [open [file join $scratch bin ngspice] w]
puts $channel "#!/bin/sh\nexec [info nameofexecutable] [file join $cases ngspice.tcl] \"\$@\""
close $channel
file attributes [file join $scratch bin ngspice] -permissions 0755

proc read_text {file} {
    set channel [open $file r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# a copy of the kit's code, decks, written library and left-out tables, so
# that a run that goes wrong can harm no committed file
proc project_copy {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    foreach part {bin lib decks tables} {
        file copy [::otter::path $part] $dir
    }
    return $dir
}

# every file under a folder, by its path inside it, with its bytes
proc contents {dir} {
    set files {}
    foreach path [lsort [exec find $dir -type f]] {
        dict set files [string range $path [string length $dir] end] [read_text $path]
    }
    return $files
}

# the written library and the left-out tables of a copy
proc tables {dir} {
    return [list [contents [file join $dir lib]] [contents [file join $dir tables]]]
}

# exit status, stdout and stderr of a command of bin/otter in a folder
proc otter_run {dir args} {
    set out [file join $::scratch out.txt]
    set err [file join $::scratch err.txt]
    set status 0
    try {
        exec [info nameofexecutable] [file join $dir bin otter] {*}$args >$out 2>$err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [read_text $out] [read_text $err]]
}

proc with_env {name value body} {
    set saved [expr {[info exists ::env($name)] ? [list 1 $::env($name)] : {0 {}}}]
    set ::env($name) $value
    try {
        uplevel 1 $body
    } finally {
        if {[lindex $saved 0]} {
            set ::env($name) [lindex $saved 1]
        } else {
            unset ::env($name)
        }
    }
}

set root [file dirname [file dirname [::otter::path lib otter]]]

# top-level usage
test cli-usage-none "no command prints the usage to stderr and exits 2" -body {
    lassign [otter_run $root] status out err
    list $status $out [string match "usage: otter extract *" $err]
} -result {2 {} 1}

test cli-usage-unknown "an unknown command exits 2 with the usage" -body {
    lassign [otter_run $root nocommand] status out err
    list $status [lindex [split $err \n] 0] [string match "*usage: otter extract *" $err]
} -result {2 {otter: unknown command "nocommand"} 1}

test cli-usage-help "--help prints the usage to stdout and exits 0" -body {
    lassign [otter_run $root --help] status out err
    list $status [regexp -line {^       otter stage SPEF \.\.\. -corner CORNER -slew TIME\[,TIME\.\.\.\] } $out] $err
} -result {0 1 {}}

# an option whose value is left out
test cli-char-missing-value "char with -cells, -corners or -out and no value exits 2 and leaves lib/ and tables/ as they were" -body {
    set dir [project_copy missing]
    set before [tables $dir]
    set results {}
    foreach line {{-cells} {-corners} {-out} {-cells -corners tt_025C_1v80} {-out -cells clkinv_1}} {
        lassign [otter_run $dir char {*}$line] status out err
        lappend results [list $status [lindex [split $err \n] 0]]
    }
    list $results [expr {[tables $dir] eq $before}] \
        [file exists [file join $dir tt_025C_1v80]] [file exists [file join [pwd] tt_025C_1v80]]
} -result {{{2 {otter char: -cells needs a value}} {2 {otter char: -corners needs a value}} {2 {otter char: -out needs a value}} {2 {otter char: -cells needs a value}} {2 {otter char: -out needs a value}}} 1 0 0}

# an unbalanced brace, which no Tcl list can hold
set garbled_list "\{clkinv_1"

test cli-char-empty-list "char refuses an empty or garbled cell or corner list" -body {
    set dir [project_copy empty]
    set before [tables $dir]
    set results {}
    foreach line [list [list -cells ""] [list -corners "  "] [list -cells "{}"] [list -cells $::garbled_list]] {
        lassign [otter_run $dir char {*}$line] status out err
        lappend results [list $status [lindex [split $err \n] 0]]
    }
    list $results [expr {[tables $dir] eq $before}]
} -result [list [list {2 {otter char: -cells is given an empty value}} {2 {otter char: -corners is given an empty value}} \
    {1 {otter char: unknown cell "": the kit's driver cells are clkinv_1, nand2_4, a222oi_1, mux2i_2, xnor2_1, buf_8}} \
    [list 2 "otter char: the cell list \"$garbled_list\" is not a list"]] 1]

test cli-value-options "every option that takes a value fails without it, in every command" -body {
    set results {}
    foreach line [list \
            {extract -diffusion} {extract clkinv_1 -dir} {extract clkinv_1 -tech} {wire -out} \
            [list reduce [file join $nets m1_line_20.spef] -corner] [list reduce [file join $nets m1_line_20.spef] -slew] \
            [list reduce [file join $nets m1_line_20.spef] -ramp] [list reduce [file join $nets m1_line_20.spef] -edge] \
            [list reduce [file join $nets m1_line_20.spef] -case] \
            [list stage [file join $nets m1_line_20.spef] -corner] [list stage [file join $nets m1_line_20.spef] -slew] \
            [list stage [file join $nets m1_line_20.spef] -driver] [list stage [file join $nets m1_line_20.spef] -edge]] {
        lassign [otter_run $root {*}$line] status out err
        if {$status != 2 || ![regexp {^otter \w+: -\w+ needs a value\nusage: otter } $err] || $out ne ""} {
            lappend results [list $line $status $err]
        }
    }
    set results
} -result {}

test cli-unknown-option "an unknown option exits 2 with the command's usage" -body {
    lassign [otter_run $root stage -corner $corner -slew 30ps -sink x1:A [file join $nets m1_line_20.spef]] status out err
    list $status $err
} -result {2 {otter stage: unknown option "-sink"
usage: otter stage SPEF ... -corner CORNER -slew TIME[,TIME...] ?-driver CELL? ?-edge rise|fall?
}}

# A run whose ngspice fails on the arcs from B, after the arc from A has
# been simulated, leaves the written files as they were. The copy's
# netlist is a stub, because the stand-in reads none.
test cli-char-standin-fails "a failed char run leaves lib/ and tables/ as they were and reports each deck" -body {
    set dir [project_copy standin]
    file mkdir [file join $dir build extracted]
    set channel [open [file join $dir build extracted sky130_fd_sc_hd__nand2_4.spice] w]
    puts $channel "* stub netlist: the stand-in ngspice reads none"
    close $channel
    set before [tables $dir]
    with_env PATH [file join $scratch bin]:$env(PATH) {
        with_env OTTER_JOBS 1 {
            with_env CLI_FAIL_PIN B {
                lassign [otter_run $dir char -cells nand2_4 -corners $corner] status out err
            }
        }
    }
    list $status [expr {[tables $dir] eq $before}] \
        [regexp -line {^char: 2 decks to run, 0 from the cache, [0-9.]+ s$} $err] \
        [regexp -line {^char: deck 1 of 2 done \(5 points\), [0-9.]+ s$} $err] \
        [regexp -line {^char: deck 2 of 2 done \(5 points\), [0-9.]+ s$} $err] \
        [regexp {stand-in failure for the arcs from B} $err] [regexp {from A} $err] \
        [glob -nocomplain -directory [file join $dir lib $corner] .otter-char-*]
} -result {1 1 1 1 1 1 0 {}}

# The Liberty and the crossing tables of a cell move in together: a
# crossing-table writer that fails leaves both old files.
test cli-write-cell-whole "a cell whose crossing tables fail to write keeps its old files" -body {
    set folder [file join $scratch whole]
    file delete -force $folder
    file mkdir $folder
    foreach suffix {lib wave} {
        set channel [open [file join $folder cell.$suffix] w]
        puts $channel "old $suffix"
        close $channel
    }
    set header [::otter::liberty::header $corner]
    set failed [catch {::otter::char::write_cell $folder $corner $header [dict create name cell area 1.0 \
        inputs {} outputs {} arcs [list [dict create related A pin Y]] caps {}]} message]
    list $failed [lsort [glob -tails -directory $folder *]] [string trim [read_text [file join $folder cell.lib]]] \
        [string trim [read_text [file join $folder cell.wave]]] [glob -nocomplain -directory $folder .otter-char-*]
} -result [list 1 {cell.lib cell.wave} {old lib} {old wave} {}]

# options in any order
test cli-order "reduce and stage take their options before or after the SPEF file" -body {
    set spef [file join $nets m1_line_20.spef]
    set a [otter_run $root reduce $spef -corner $corner -slew 100ps -edge fall]
    set b [otter_run $root reduce -edge fall -slew 100ps -corner $corner $spef]
    set c [otter_run $root stage $spef -corner $corner -slew 30ps -driver clkinv_1]
    set d [otter_run $root stage -driver clkinv_1 -slew 30ps -corner $corner $spef]
    list [lindex $a 0] [expr {$a eq $b}] [lindex $c 0] [expr {$c eq $d}]
} -result {0 1 0 1}

# the PDK and the tables of a left-out corner
test cli-pdk-root "a PDK_ROOT without sky130A is named" -body {
    file mkdir [file join $scratch nopdk]
    with_env PDK_ROOT [file join $scratch nopdk] {
        otter_run $root header $corner
    }
} -result [list 1 {} "otter header: no sky130A under [file join $scratch nopdk]: set PDK_ROOT to the folder that holds sky130A\n"]

test cli-left-out-tables "a cell without tables at a corner names both folders and the command that builds them" -body {
    set dir [project_copy leftout]
    file delete -force [file join $dir tables ss_100C_1v60]
    lassign [otter_run $dir stage [file join $nets m1_line_20.spef] -corner ss_100C_1v60 -slew 100ps] status out err
    list $status [lsearch -all -inline -not -regexp [split $out \n] {^(#|net )}] $err
} -result [list 1 {{}} "otter stage: no tables of sky130_fd_sc_hd__clkinv_1 at ss_100C_1v60:\
 neither [file join $scratch leftout lib ss_100C_1v60 sky130_fd_sc_hd__clkinv_1.lib]\
 nor [file join $scratch leftout tables ss_100C_1v60 sky130_fd_sc_hd__clkinv_1.lib] exists;\
 `bin/otter char -cells clkinv_1 -corners ss_100C_1v60` builds them\n"]

file delete -force $scratch
cleanupTests
