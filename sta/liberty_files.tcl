# The Liberty files that OpenSTA or Yosys is to read, from the Tcl list in
# OTTER_LIBERTY, because neither tool's script takes arguments.
proc otter_liberty_files {} {
    if {![info exists ::env(OTTER_LIBERTY)]} {
        error "OTTER_LIBERTY is not set"
    }
    if {[catch {llength $::env(OTTER_LIBERTY)}] || ![llength $::env(OTTER_LIBERTY)]} {
        error "OTTER_LIBERTY holds no list of Liberty files: $::env(OTTER_LIBERTY)"
    }

    # A left-out cell's tables sit in tables/CORNER/ and are never a library,
    # so a file there is refused, whether named directly or through a link.
    # Folders above the project's own are not looked at. file normalize
    # resolves links in folders only, so a name is added below the file to
    # resolve the file's own link too.
    set seen {}
    foreach file $::env(OTTER_LIBERTY) {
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
    return $::env(OTTER_LIBERTY)
}
