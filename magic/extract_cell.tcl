namespace eval ::otter_extract {
    variable tolerance 10

    # diffusion resistance lines
    variable diffusion_lines {
        {resist \(\*ndiff,nsd\)/active}
        {resist \(\*pdiff,\*psd\)/active}
        {contact ndc,nsc}
        {contact pdc,psc}
    }
}

proc ::otter_extract::setting {name {default {}}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

# Zero the diffusion resistance in a copy of the technology file, because
# extresist skip drops the diffusion from the connectivity.
proc ::otter_extract::models_tech {kit_tech work} {
    variable diffusion_lines
    set channel [open $kit_tech r]
    set text [read $channel]
    close $channel

    set changed 0
    set lines {}
    foreach line [split $text \n] {
        foreach pattern $diffusion_lines {
            if {[regexp "^(\\s*$pattern\\s+)\\d+(\\s+\[0-9.\]+)?\\s*\$" $line -> head tail]} {
                set line "${head}0$tail"
                incr changed
                break
            }
        }
        lappend lines $line
    }

    # three resistance variants (nominal, high, low) of four lines each
    if {$changed != 12} {
        error "expected 12 diffusion resistance lines in $kit_tech, found $changed"
    }
    set derived [file join $work sky130A_models_diffusion.tech]
    set channel [open $derived w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $derived
}

proc ::otter_extract::run {} {
    variable tolerance
    set cell [setting OTTER_CELL]
    set work [file normalize [setting OTTER_WORK]]
    set diffusion [setting OTTER_DIFFUSION models]
    set kit [file join [setting PDK_ROOT] sky130A]
    set gds [file join $kit libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    file mkdir $work

    switch -- $diffusion {
        models {
            set kit_tech [setting OTTER_TECH_FILE [file join $kit libs.tech magic sky130A.tech]]
            tech load [models_tech $kit_tech $work]
        }
        layout {}
        default {
            error "OTTER_DIFFUSION must be models or layout, not \"$diffusion\""
        }
    }
    if {[tech name] ne "sky130A"} {
        error "technology sky130A is not loaded"
    }

    # kit layout, read only
    if {![file readable $gds]} {
        error "cannot read $gds"
    }
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds has no cell $cell"
    }
    cd $work
    load $cell
    select top cell

    # devices and capacitance
    extract do resistance
    extract all

    # resistance network
    ext2sim labels on
    ext2sim
    extresist tolerance $tolerance
    extresist all

    # netlist
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o [file join $work $cell.spice]
}

if {[catch {::otter_extract::run} message]} {
    puts stderr "extract_cell: $message"
    exit 1
}
exit 0
