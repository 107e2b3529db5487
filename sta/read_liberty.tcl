if {![info exists ::env(OTTER_LIBERTY)]} {
    puts "Error: OTTER_LIBERTY is not set"
    exit 1
}
if {[catch {llength $::env(OTTER_LIBERTY)}] || ![llength $::env(OTTER_LIBERTY)]} {
    puts "Error: OTTER_LIBERTY holds no list of Liberty files: $::env(OTTER_LIBERTY)"
    exit 1
}

# file normalize resolves links in folders only, so a name is added below the
# file to resolve the file's own link too
proc otter_resolved {path} {
    return [file dirname [file normalize [file join $path target]]]
}

# A left-out cell's tables sit in tables/CORNER/ and are never a library, so
# a file there is refused, whether named directly or through a link. Folders
# above the project's own are not looked at.
proc otter_check_files {files} {
    set seen {}
    foreach file $files {
        if {![file isfile $file]} {
            error "$file: no such Liberty file"
        }
        set resolved [otter_resolved $file]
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
}

if {[catch {otter_check_files $::env(OTTER_LIBERTY)} message]} {
    puts "Error: $message"
    exit 1
}

# one library a file
foreach file $::env(OTTER_LIBERTY) {
    set before [get_libs -quiet *]
    read_liberty $file
    set added [lmap library [get_libs -quiet *] {expr {$library in $before ? [continue] : $library}}]
    if {[llength $added] != 1} {
        puts "Error: $file gave [llength $added] libraries, not one"
        exit 1
    }
    set library [lindex $added 0]
    set cells [lsort [lmap cell [$library find_liberty_cells_matching * 0 0] {get_name $cell}]]
    if {![llength $cells]} {
        puts "Error: $file: library [get_name $library] holds no cell"
        exit 1
    }
    puts "library [get_name $library] $file"
    foreach cell $cells {
        puts "cell [get_name $library] $cell"
    }
}
