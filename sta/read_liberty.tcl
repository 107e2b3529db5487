source [file join [file dirname [file normalize [info script]]] liberty_files.tcl]
if {[catch {otter_liberty_files} files]} {
    puts "Error: $files"
    exit 1
}

# one library a file
foreach file $files {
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
