namespace eval ::otter::kit {
    variable library sky130_fd_sc_hd
    variable pdk sky130A

    # model section, vdd and temperature
    variable corners {
        tt_025C_1v80 {section tt vdd 1.80 temp 25}
        ss_100C_1v60 {section ss vdd 1.60 temp 100}
    }

    # Leave a cell out of the written library at a corner while its model
    # misses its bound, as pairs of a corner and a cell pattern. Its tables
    # are still built, into tables/CORNER/ instead of lib/CORNER/.
    variable left_out {ss_100C_1v60 *}

    # folders of the written library and of the left-out tables
    variable folders {lib tables}

    # ring input, side ties, sense
    variable cells {
        clkinv_1 {ring A side {} sense inverting}
        nand2_4  {ring A side {B 1} sense inverting}
        a222oi_1 {ring A1 side {A2 1 B1 0 B2 0 C1 0 C2 0} sense inverting}
        mux2i_2  {ring A0 side {A1 0 S 0} sense inverting}
        xnor2_1  {ring A side {B 1} sense non-inverting}
        buf_8    {ring A side {} sense non-inverting}
    }
}

# PDK_ROOT, else /opt/pdk
proc ::otter::kit::pdk_root {} {
    global env
    variable pdk
    set root /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set root $env(PDK_ROOT)
    }
    if {![file isdirectory [file join $root $pdk]]} {
        error "no $pdk under $root: set PDK_ROOT to the folder that holds $pdk"
    }
    return $root
}

proc ::otter::kit::tech {args} {
    variable pdk
    return [file join [pdk_root] $pdk libs.tech {*}$args]
}

proc ::otter::kit::ref {args} {
    variable pdk
    variable library
    return [file join [pdk_root] $pdk libs.ref $library {*}$args]
}

proc ::otter::kit::models {} {
    return [tech combined sky130.lib.spice]
}

proc ::otter::kit::full_name {cell} {
    variable library
    if {[string match ${library}__* $cell]} {
        return $cell
    }
    return ${library}__$cell
}

proc ::otter::kit::short_name {cell} {
    variable library
    return [regsub "^${library}__" $cell {}]
}

proc ::otter::kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner \"$name\": the kit's corners here are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

proc ::otter::kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc ::otter::kit::written {corner cell} {
    variable left_out
    set name [full_name $cell]
    foreach {corner_pattern cell_pattern} $left_out {
        if {[string match $corner_pattern $corner] && [string match [full_name $cell_pattern] $name]} {
            return 0
        }
    }
    return 1
}

# corners with at least one written cell
proc ::otter::kit::shipped_corners {} {
    variable corners
    variable cells
    set shipped {}
    foreach name [dict keys $corners] {
        foreach cell [dict keys $cells] {
            if {[written $name $cell]} {
                lappend shipped $name
                break
            }
        }
    }
    return $shipped
}

proc ::otter::kit::cell {name} {
    variable cells
    set short [short_name $name]
    if {![dict exists $cells $short]} {
        error "unknown cell \"$name\": the kit's driver cells are [join [dict keys $cells] {, }]"
    }
    return [dict get $cells $short]
}

proc ::otter::kit::cell_names {} {
    variable cells
    return [dict keys $cells]
}

proc ::otter::kit::liberty_file {corner} {
    variable library
    return [ref lib ${library}__$corner.lib]
}

proc ::otter::kit::cdl_file {} {
    variable library
    return [ref cdl $library.cdl]
}

proc ::otter::kit::gds_file {} {
    variable library
    return [ref gds $library.gds]
}

proc ::otter::kit::lef_file {} {
    variable library
    return [ref lef $library.lef]
}

proc ::otter::kit::extracted {cell} {
    return [::otter::path build extracted [full_name $cell].spice]
}

# area in um^2 from the LEF
proc ::otter::kit::area {cell} {
    set file [lef_file]
    set name [full_name $cell]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set start [string first "MACRO $name\n" $text]
    if {$start < 0} {
        error "$file: no MACRO $name"
    }
    set end [string first "END $name" $text $start]
    if {$end < 0 || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $end] -> width height]} {
        error "$file: MACRO $name has no SIZE"
    }
    return [expr {$width * $height}]
}

# folder that otter char writes a cell's files into by default
proc ::otter::kit::table_folder {corner cell} {
    variable folders
    return [lindex $folders [expr {[written $corner $cell] ? 0 : 1}]]
}

# A cell's files at a corner come from lib/CORNER/ where it is written there
# and otherwise from tables/CORNER/, whatever the left-out list says, so that
# every command reads what is committed.
proc ::otter::kit::cell_files {corner cell {root ""}} {
    variable folders
    corner $corner
    set name [full_name $cell]
    if {$root eq ""} {
        set root [::otter::path]
    }
    set tried {}
    foreach folder $folders {
        set liberty [file join $root $folder $corner $name.lib]
        set wave [file join $root $folder $corner $name.wave]
        if {[file isfile $liberty] && [file isfile $wave]} {
            return [dict create lib $liberty wave $wave folder $folder]
        }
        foreach path [list $liberty $wave] {
            if {[file isfile $path]} {
                error "$path has no [expr {$path eq $liberty ? ".wave" : ".lib"}] file beside it"
            }
        }
        lappend tried [file join $root $folder $corner $name.lib]
    }
    error "no tables of $name at $corner: neither [join $tried { nor }] exists;\
        `bin/otter char -cells [short_name $name] -corners $corner` builds them"
}

proc ::otter::kit::liberty_files {corner cells} {
    set files {}
    foreach cell $cells {
        set file [dict get [cell_files $corner $cell] lib]
        if {$file ni $files} {
            lappend files $file
        }
    }
    return $files
}

# The Liberty files that OpenSTA and Yosys are given: the written cells of a
# corner alone, never the left-out tables.
proc ::otter::kit::written_libraries {corner {root ""}} {
    variable folders
    corner $corner
    if {$root eq ""} {
        set root [::otter::path]
    }
    set folder [file join $root [lindex $folders 0] $corner]
    set files [lsort [glob -nocomplain -types f -directory $folder *.lib]]
    if {![llength $files]} {
        error "$folder: no Liberty file, so no cell is written at $corner"
    }
    return $files
}
