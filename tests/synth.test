package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-synth-[pid]]
file delete -force $scratch
file mkdir $scratch
set cases [file join [file dirname [file normalize [info script]]] cases synth]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_case {name} {
    return [read_file [file join $::cases $name]]
}

# the cells of every file, each file holding at least one
proc library_cells {files} {
    set names {}
    foreach file $files {
        set library [::otter::liberty::parse_file $file]
        set cells [lmap cell [::otter::liberty::subgroups $library cell] {lindex [dict get $cell args] 0}]
        if {![llength $cells]} {
            error "$file: no cell group"
        }
        lappend names {*}$cells
    }
    return [lsort -unique $names]
}

# Yosys's ABC hangs on a long TMPDIR where TERM is unset, so it gets /tmp.
proc map_design {files folder} {
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        exec env TMPDIR=/tmp OTTER_LIBERTY=$files yosys -q -l yosys.log -c [::otter::path synth map.tcl] </dev/null 2>@1
    } on error {message} {
        set errors {}
        if {[file isfile yosys.log]} {
            set errors [lsearch -all -inline -regexp [split [read_file yosys.log] \n] {^ERROR}]
        }
        error "yosys failed on $files: [expr {[llength $errors] ? [join $errors \n] : $message}]"
    } finally {
        cd $here
    }
    set result [dict create]
    foreach {key name} {netlist mapped.v stat stat.txt} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            error "yosys wrote no $name for $files"
        }
        dict set result $key [read_file $path]
    }
    return $result
}

# a net as write_verilog names it, plain or escaped, with an optional bit
set net {(?:[A-Za-z_][\w$]*|\\\S+ )(?:\[\d+\])?}
set pin_pattern [string map [list NET $net] {^\.\w+\((NET)?\),?$}]
set assign_pattern [string map [list NET $net] {^assign NET(\[\d+:\d+\])? ?= NET;$}]

# instance counts of a netlist from write_verilog -noexpr
proc netlist_cells {text} {
    global pin_pattern assign_pattern
    set counts [dict create]
    set instance ""
    set modules 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$instance ne ""} {
            if {[regexp $pin_pattern $line]} {
                continue
            }
            if {$line eq ");"} {
                set instance ""
                continue
            }
            error "netlist line $number in instance $instance is not a pin on a net: $line"
        }
        if {[regexp {^/\*.*\*/$} $line] || $line eq "endmodule"} {
            continue
        }
        if {[regexp {^module \S+\(.*\);$} $line]} {
            incr modules
            continue
        }
        if {[regexp {^(input|output|wire) (\[\d+:\d+\] )?\S+ ?;$} $line]} {
            continue
        }
        if {[regexp {^assign .* = (.*);$} $line -> source]} {
            if {[regexp {^\d*'[bdho]} $source]} {
                error "netlist line $number drives a net with a constant, which no library cell does: $line"
            }
            if {[regexp $assign_pattern $line]} {
                continue
            }
        }
        if {[regexp {^(\S+) (\S+) \($} $line -> type name]} {
            dict incr counts $type
            set instance $name
            continue
        }
        error "netlist line $number is not understood: $line"
    }
    if {$instance ne ""} {
        error "netlist ends inside instance $instance"
    }
    if {$modules != 1} {
        error "netlist holds $modules modules, not one"
    }
    return $counts
}

# only library cells, and every library cell at least once
proc check_mapping {counts library} {
    if {![dict size $counts]} {
        error "no cell was mapped"
    }
    set foreign [lsort [lmap type [dict keys $counts] {expr {$type in $library ? [continue] : $type}}]]
    if {[llength $foreign]} {
        error "cells not in the library: [join $foreign {, }]"
    }
    set unused [lmap cell $library {expr {[dict exists $counts $cell] ? [continue] : $cell}}]
    if {[llength $unused]} {
        error "library cells never mapped: [join $unused {, }]"
    }
    return [lsort -stride 2 $counts]
}

# cell counts and areas of stat -liberty, which must agree with the netlist
proc stat_cells {text counts} {
    set lines [split $text \n]
    set total [lsearch -regexp $lines {^\s*\d+\s+\S+\s+cells\s*$}]
    if {$total < 0} {
        error "stat report has no cells row"
    }
    regexp {^\s*(\d+)\s+(\S+)\s+cells\s*$} [lindex $lines $total] -> sum area
    set rows [dict create]
    foreach line [lrange $lines $total+1 end] {
        if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> count cell_area cell]} {
            break
        }
        if {![string is double -strict $cell_area] || $cell_area <= 0.0} {
            error "stat report has no area for $cell"
        }
        dict set rows $cell $count
    }
    if {![regexp -line {^\s*Chip area for module '[^']+': ([0-9.]+)$} $text -> chip] || $chip <= 0.0} {
        error "stat report has no chip area"
    }
    if {[lsort -stride 2 $rows] ne [lsort -stride 2 $counts]} {
        error "stat report counts [lsort -stride 2 $rows], the netlist [lsort -stride 2 $counts]"
    }
    return $chip
}

set library {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__nand2_4}

# netlist reading
test synth-netlist-1 {instances are counted by cell} -body {
    netlist_cells [read_case both.v]
} -result {sky130_fd_sc_hd__clkinv_1 1 sky130_fd_sc_hd__nand2_4 2}

test synth-netlist-2 {an expression in a pin fails} -body {
    netlist_cells [read_case garbled.v]
} -returnCodes error -result {netlist line 20 in instance _2_ is not a pin on a net: .B(~b),}

test synth-netlist-3 {a net driven by a constant fails} -body {
    netlist_cells [read_case constant.v]
} -returnCodes error -result {netlist line 28 drives a net with a constant, which no library cell does: assign z = 1'h0;}

test synth-netlist-4 {a netlist cut inside an instance fails} -body {
    netlist_cells [read_case truncated.v]
} -returnCodes error -result {netlist ends inside instance _2_}

test synth-netlist-5 {a text that is no netlist fails} -body {
    netlist_cells "cells.lib: no such file\n"
} -returnCodes error -result {netlist line 1 is not understood: cells.lib: no such file}

test synth-netlist-6 {an empty netlist fails} -body {
    netlist_cells ""
} -returnCodes error -result {netlist holds 0 modules, not one}

# mapping rule
test synth-check-1 {both library cells pass} -body {
    check_mapping [netlist_cells [read_case both.v]] $library
} -result {sky130_fd_sc_hd__clkinv_1 1 sky130_fd_sc_hd__nand2_4 2}

test synth-check-2 {a Yosys internal gate fails} -body {
    check_mapping [netlist_cells [read_case internal_cell.v]] $library
} -returnCodes error -result {cells not in the library: \$_NOT_}

test synth-check-3 {a guard cell fails} -body {
    check_mapping [netlist_cells [read_case guard_cell.v]] $library
} -returnCodes error -result {cells not in the library: otter_guard_buffer}

test synth-check-4 {a netlist without cells fails} -body {
    check_mapping [netlist_cells [read_case no_cells.v]] $library
} -returnCodes error -result {no cell was mapped}

test synth-check-5 {inverters alone leave the NAND unused} -body {
    check_mapping [netlist_cells [read_case inverter_only.v]] $library
} -returnCodes error -result {library cells never mapped: sky130_fd_sc_hd__nand2_4}

test synth-check-6 {NANDs alone leave the inverter unused} -body {
    check_mapping [netlist_cells [read_case nand_only.v]] $library
} -returnCodes error -result {library cells never mapped: sky130_fd_sc_hd__clkinv_1}

# stat report
test synth-stat-1 {a report that agrees with the netlist gives its chip area} -body {
    stat_cells [read_case stat_both.txt] [netlist_cells [read_case both.v]]
} -result 26.270000

test synth-stat-2 {a report without chip area fails} -body {
    stat_cells [read_case stat_no_area.txt] [netlist_cells [read_case both.v]]
} -returnCodes error -result {stat report has no chip area}

test synth-stat-3 {a report whose counts differ from the netlist fails} -body {
    stat_cells [read_case stat_miscount.txt] [netlist_cells [read_case both.v]]
} -returnCodes error -result {stat report counts sky130_fd_sc_hd__clkinv_1 1 sky130_fd_sc_hd__nand2_4 3, the netlist sky130_fd_sc_hd__clkinv_1 1 sky130_fd_sc_hd__nand2_4 2}

test synth-stat-4 {a cell without area fails} -body {
    stat_cells [read_case stat_no_cell_area.txt] [netlist_cells [read_case both.v]]
} -returnCodes error -result {stat report has no area for sky130_fd_sc_hd__clkinv_1}

test synth-stat-5 {a text that is no report fails} -body {
    stat_cells "ERROR: stat aborted\n" {}
} -returnCodes error -result {stat report has no cells row}

# A scratch root holds one cell under lib/CORNER/ and another under
# tables/CORNER/ alone, both copied from the committed files.
set root [file join $scratch root]
set corner [lindex [::otter::kit::shipped_corners] 0]
foreach {folder cell} {lib clkinv_1 tables nand2_4} {
    file mkdir [file join $root $folder $corner]
    dict for {key path} [::otter::kit::cell_files $corner $cell] {
        if {$key ne "folder"} {
            file copy $path [file join $root $folder $corner [file tail $path]]
        }
    }
}
set written [file join $root lib $corner sky130_fd_sc_hd__clkinv_1.lib]
set left_out [file join $root tables $corner sky130_fd_sc_hd__nand2_4.lib]
file link -symbolic [file join $root link.lib] $left_out

# Yosys runs
test synth-yosys-1 {a missing Liberty fails} -body {
    map_design [list $written [file join $scratch nolib.lib]] [file join $scratch missing]
} -returnCodes error -match glob -result {yosys failed on *: ERROR: *nolib.lib: no such Liberty file}

test synth-yosys-2 {a truncated Liberty after the written ones makes Yosys fail} -body {
    map_design [list {*}[::otter::kit::written_libraries $corner] [file join [file dirname $cases] liberty truncated.lib]] \
        [file join $scratch truncated]
} -returnCodes error -match glob -result {yosys failed on *truncated.lib: ERROR*}

test synth-yosys-3 {a file of the left-out tables is refused} -body {
    map_design [list $written $left_out] [file join $scratch tables]
} -returnCodes error -match glob -result "yosys failed on *: ERROR: *$left_out lies in a tables folder's corner,\
    and left-out tables are never read as a library"

test synth-yosys-4 {a link to the left-out tables is refused} -body {
    map_design [list [file join $root link.lib] $written] [file join $scratch link]
} -returnCodes error -match glob -result "yosys failed on *: ERROR: *link.lib links to $left_out in a tables folder's corner,\
    and left-out tables are never read as a library"

test synth-yosys-5 {an empty list of files fails} -body {
    map_design {} [file join $scratch empty]
} -returnCodes error -match glob -result {yosys failed on : ERROR: *OTTER_LIBERTY holds no list of Liberty files: }

test synth-yosys-6 {a file given twice fails} -body {
    map_design [list $written [file join $root lib $corner .. $corner sky130_fd_sc_hd__clkinv_1.lib]] [file join $scratch twice]
} -returnCodes error -match glob -result {yosys failed on *: ERROR: *sky130_fd_sc_hd__clkinv_1.lib is given twice}

foreach corner [::otter::kit::shipped_corners] {
    test synth-map-$corner "the design maps onto exactly the cells of the $corner written files" -body {
        set files [::otter::kit::written_libraries $corner]
        set run [map_design $files [file join $scratch $corner]]
        set counts [netlist_cells [dict get $run netlist]]
        set used [check_mapping $counts [library_cells $files]]
        stat_cells [dict get $run stat] $counts
        dict keys $used
    } -result $library
}

file delete -force $scratch
cleanupTests
