namespace eval ::otter::kit {
    variable library sky130_fd_sc_hd
    variable pdk sky130A

    # model section, vdd and temperature
    variable corners {
        tt_025C_1v80 {section tt vdd 1.80 temp 25}
        ss_100C_1v60 {section ss vdd 1.60 temp 100}
    }

    # Leave a corner out of the written library while its median error
    # against the kit's tables misses the bound.
    variable left_out {ss_100C_1v60}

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

proc ::otter::kit::shipped_corners {} {
    variable corners
    variable left_out
    return [lmap name [dict keys $corners] {expr {$name in $left_out ? [continue] : $name}}]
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

proc ::otter::kit::library {corner} {
    variable left_out
    corner $corner
    if {$corner in $left_out} {
        return [::otter::path build lib $corner otter_hd__$corner.lib]
    }
    return [::otter::path lib $corner otter_hd__$corner.lib]
}

proc ::otter::kit::built_library {corner} {
    variable left_out
    set file [library $corner]
    foreach path [list $file [file rootname $file].wave] {
        if {![file readable $path]} {
            if {$corner in $left_out} {
                set command "bin/otter char -corners $corner -out build/lib"
            } else {
                set command "bin/otter char -corners $corner"
            }
            error "$path: no such file; `$command` builds the corner's tables"
        }
    }
    return $file
}
