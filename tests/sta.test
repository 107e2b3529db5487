package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-sta-[pid]]
file delete -force $scratch
file mkdir $scratch
set truncated [::otter::path tests cases liberty truncated.lib]

# OpenSTA's output, or an error holding its Warning and Error lines
proc run_sta {files {script read_liberty.tcl} {settings {}}} {
    try {
        exec env OTTER_LIBERTY=$files {*}$settings \
            sta -no_init -no_splash -exit [::otter::path sta $script] </dev/null 2>@1
    } on error {message} {
        set errors [lsearch -all -inline -regexp [split $message \n] {^(Warning|Error)}]
        error "sta failed: [expr {[llength $errors] ? [join $errors \n] : $message}]"
    }
}

# library name and cells of every file, in the order read
proc report_libraries {out} {
    set files {}
    set cells {}
    foreach line [split $out \n] {
        if {[regexp {^library (\S+) (.+)$} $line -> name file]} {
            if {[dict exists $cells $name]} {
                error "library $name is reported twice"
            }
            dict set files $file $name
            dict set cells $name {}
        } elseif {[regexp {^cell (\S+) (\S+)$} $line -> name cell]} {
            if {![dict exists $cells $name]} {
                error "cell $cell of library $name, which was not reported"
            }
            dict lappend cells $name $cell
        }
    }
    return [dict map {file name} $files {dict create name $name cells [lsort [dict get $cells $name]]}]
}

proc file_library {file} {
    set library [::otter::liberty::parse_file $file]
    set cells [lmap cell [::otter::liberty::subgroups $library cell] {lindex [dict get $cell args] 0}]
    return [dict create name [lindex [dict get $library args] 0] cells [lsort $cells]]
}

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
file mkdir [file join $scratch bare tables $corner]
file copy $left_out [file join $scratch bare tables $corner]

# written files of a corner
test sta-written-1 {the lib file alone is written, not the left-out one} -body {
    ::otter::kit::written_libraries $corner $root
} -result [list $written]

test sta-written-2 {a corner with left-out tables alone has no written file} -body {
    ::otter::kit::written_libraries $corner [file join $scratch bare]
} -returnCodes error -result "[file join $scratch bare lib $corner]: no Liberty file, so no cell is written at $corner"

# OpenSTA reading the written files
foreach corner [::otter::kit::shipped_corners] {
    test sta-read-$corner "OpenSTA reads every written file of $corner and finds each file's cells" -body {
        set files [::otter::kit::written_libraries $corner]
        set out [run_sta $files]
        set faults [lsearch -all -inline -regexp [split $out \n] {^(Warning|Error)}]
        set report [report_libraries $out]
        if {[dict keys $report] ne $files} {
            lappend faults "files read [dict keys $report], given $files"
        }
        foreach file $files {
            set expected [file_library $file]
            if {![dict exists $report $file]} {
                continue
            }
            set found [dict get $report $file]
            if {[dict get $found name] ne [dict get $expected name]} {
                lappend faults "$file: library [dict get $found name], the file names [dict get $expected name]"
            }
            if {[dict get $found cells] ne [dict get $expected cells]} {
                lappend faults "$file: cells [dict get $found cells], the file holds [dict get $expected cells]"
            }
        }
        set faults
    } -result {}
}

# refused and failed reads
test sta-fail-missing {a missing Liberty fails} -body {
    run_sta [list $written [file join $scratch nolib.lib]]
} -returnCodes error -result "sta failed: Error: [file join $scratch nolib.lib]: no such Liberty file"

test sta-fail-truncated {a truncated Liberty after the written ones makes OpenSTA fail} -body {
    run_sta [list {*}[::otter::kit::written_libraries $corner] $truncated]
} -returnCodes error -match glob -result "sta failed: Error: * $truncated line *, syntax error"

test sta-fail-tables {a file of the left-out tables is refused} -body {
    run_sta [list $written $left_out]
} -returnCodes error -result "sta failed: Error: $left_out lies in a tables folder's corner,\
    and left-out tables are never read as a library"

test sta-fail-link {a link to the left-out tables is refused} -body {
    run_sta [list [file join $root link.lib] $written]
} -returnCodes error -result "sta failed: Error: [file join $root link.lib] links to $left_out in a tables folder's corner,\
    and left-out tables are never read as a library"

test sta-fail-empty {an empty list of files fails} -body {
    run_sta {}
} -returnCodes error -result {sta failed: Error: OTTER_LIBERTY holds no list of Liberty files: }

test sta-fail-twice {a file given twice fails} -body {
    run_sta [list $written [file join $root lib $corner .. $corner sky130_fd_sc_hd__clkinv_1.lib]]
} -returnCodes error -result "sta failed: Error: [file join $root lib $corner .. $corner sky130_fd_sc_hd__clkinv_1.lib] is given twice"

test sta-fail-spef-tables {the SPEF check refuses a file of the left-out tables too} -body {
    run_sta [list $written $left_out] read_spef.tcl \
        [list OTTER_VERILOG=none.v OTTER_TOP=none OTTER_SPEF=none.spef OTTER_NET=none]
} -returnCodes error -result "sta failed: Error: $left_out lies in a tables folder's corner,\
    and left-out tables are never read as a library"

file delete -force $scratch
cleanupTests
