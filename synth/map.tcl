set here [file dirname [file normalize [info script]]]

# A Yosys script takes no arguments, so the Liberty files come as a Tcl list in OTTER_LIBERTY.
if {![info exists ::env(OTTER_LIBERTY)]} {
    error "OTTER_LIBERTY is not set"
}
if {[catch {llength $::env(OTTER_LIBERTY)}] || ![llength $::env(OTTER_LIBERTY)]} {
    error "OTTER_LIBERTY holds no list of Liberty files: $::env(OTTER_LIBERTY)"
}
set files $::env(OTTER_LIBERTY)

# A left-out cell's tables sit in tables/CORNER/ and are never a library, so
# a file there is refused, whether named directly or through a link. Folders
# above the project's own are not looked at.
# file normalize resolves links in folders only, so a name is added below the
# file to resolve the file's own link too.
set seen {}
foreach file $files {
    if {![file isfile $file]} {
        error "$file: no such Liberty file"
    }
    set resolved [file dirname [file normalize [file join $file target]]]
    if {[lindex [file split [file normalize $file]] end-2] eq "tables"} {
        error "$file lies in a tables folder's corner, and left-out tables are never read as a library"
    }
    if {[lindex [file split $resolved] end-2] eq "tables"} {
        error "$file links to $resolved in a tables folder's corner, and left-out tables are never read as a library"
    }
    if {$resolved in $seen} {
        error "$file is given twice"
    }
    lappend seen $resolved
}

yosys read_verilog [file join $here compare.v]
yosys synth -flatten -top compare

# ABC reads the Liberty text itself on every run, not a merged cache in the temporary folder.
yosys libcache -scl -disable

# ABC refuses a library of fewer than three cell classes and counts the first
# file alone, so a guard library whose buffer and tie cells map no logic is read first.
set options {}
foreach file $files {
    lappend options -liberty $file
}
yosys abc -liberty [file join $here guard.lib] {*}$options
yosys opt_clean

# interfaces of the mapped cells
foreach file $files {
    yosys read_liberty -lib $file
}
yosys hierarchy -check -top compare
yosys check -assert

# results in the working folder
yosys write_verilog -noattr -noexpr mapped.v
yosys tee -o stat.txt stat {*}$options
