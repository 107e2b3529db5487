namespace eval ::otter_wire {
    # Keep the tolerance below every wire resistor, so that the network stays
    # as drawn. Labelled nodes are never merged.
    variable tolerance 0.001
}

proc ::otter_wire::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc ::otter_wire::run {} {
    variable tolerance
    set name [setting OTTER_NET]
    set layout [file normalize [setting OTTER_LAYOUT]]
    set work [file normalize [setting OTTER_WORK]]
    file mkdir $work
    cd $work
    addpath $layout

    # resistance network, flat layout
    load $name
    select top cell
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance $tolerance
    extresist all

    # wire alone, for capacitance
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
