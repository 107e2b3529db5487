namespace eval ::otter_wire {
    # Labelled nodes are never merged, and a tolerance below every wire
    # resistor keeps the network as drawn.
    variable tolerance 0.001
}

proc ::otter_wire::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Magic runs this file in batch with the kit's magicrc. OTTER_NET names the
# layout that draw_wire.tcl saved in OTTER_LAYOUT, and OTTER_WORK the folder
# for the extraction files.
proc ::otter_wire::run {} {
    variable tolerance
    set name [setting OTTER_NET]
    set layout [file normalize [setting OTTER_LAYOUT]]
    set work [file normalize [setting OTTER_WORK]]
    file mkdir $work
    cd $work
    addpath $layout

    # flat layout with the cells: resistance network of the wire's net
    load $name
    select top cell
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance $tolerance
    extresist all

    # the wire alone: its capacitance
    load ${name}_wire
    select top cell
    extract no resistance
    extract all
}

if {[catch {::otter_wire::run} message]} {
    puts stderr "extract_wire: $message"
    exit 1
}
exit 0
