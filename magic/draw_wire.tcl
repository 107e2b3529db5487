namespace eval ::otter_draw {}

proc ::otter_draw::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc ::otter_draw::paint_all {shapes} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        box $x1 $y1 $x2 $y2
        paint $layer
    }
}

proc ::otter_draw::label_all {labels} {
    foreach entry $labels {
        lassign $entry text layer x y
        box $x $y $x $y
        label $text c $layer
    }
}

# drawing list coordinates are in Magic's internal units of 0.005 um
proc ::otter_draw::run {} {
    set draw [setting OTTER_DRAW]
    set folder [file normalize [setting OTTER_LAYOUT]]
    set channel [open $draw r]
    set list [read $channel]
    close $channel
    set name [dict get $list name]
    file mkdir $folder
    cd $folder

    drc off
    snap internal

    # kit cells, flattened
    cellname create ${name}_cells
    load ${name}_cells
    foreach placement [dict get $list cells] {
        lassign $placement instance cell x y orientation
        box $x $y $x $y
        if {$orientation eq "flip"} {
            getcell $cell h child 0 0 parent $x $y
        } else {
            getcell $cell child 0 0 parent $x $y
        }
        identify $instance
    }
    select top cell
    flatten $name
    load $name
    cellname delete ${name}_cells

    # Erase the cells' own labels, because they name their pins more than
    # once and would make the network's node names ambiguous.
    select top cell
    erase labels
    paint_all [dict get $list paint]
    label_all [dict get $list labels]
    save $name

    # wire alone, for capacitance
    cellname create ${name}_wire
    load ${name}_wire
    paint_all [dict get $list paint]
    label_all [dict get $list labels]
    save ${name}_wire
}

if {[catch {::otter_draw::run} message]} {
    puts stderr "draw_wire: $message"
    exit 1
}
exit 0
