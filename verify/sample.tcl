source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::verify::sample {
    namespace path ::verify

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # full-run points a corner
    variable worst_limit 4

    # fields of each bench's list, the corner first
    variable fields {
        wave     {corner cell related state edge slew load}
        stage    {corner driver net slew edge}
        shielded {corner driver net slew edge}
        step     {corner net}
    }
}

proc ::verify::sample::list_file {bench {project ""}} {
    variable fields
    variable root
    if {$project eq ""} {
        set project $root
    }
    if {![dict exists $fields $bench]} {
        error "no bench $bench has a CI list"
    }
    return [file join $project verify sample $bench.ci]
}

# The sample name on a bench's command line: ci reads the committed list,
# full judges every point.
proc ::verify::sample::option {arguments} {
    set rest {}
    set sample ""
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {$word ne "-sample"} {
            lappend rest $word
            continue
        }
        if {$sample ne ""} {
            error "-sample is given twice"
        }
        incr i
        if {$i >= [llength $arguments]} {
            error "-sample needs ci or full"
        }
        set sample [lindex $arguments $i]
        if {$sample ni {ci full}} {
            error "-sample \"$sample\" is not ci or full"
        }
    }
    if {$sample eq ""} {
        error "-sample ci or -sample full is missing"
    }
    return [list $sample $rest]
}

# One point a line, or "worst" and a point taken from a full run, oldest
# first. A comment may follow a point.
proc ::verify::sample::parse {file text bench check} {
    variable fields
    variable worst_limit
    set names [dict get $fields $bench]
    set points {}
    set seen {}
    set worst_count {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set body [string trim [lindex [split $line #] 0]]
        if {$body eq ""} {
            continue
        }
        set where "$file:$n"
        if {[catch {llength $body} count]} {
            error "$where: \"$body\" is not a list of words"
        }
        set words [lrange $body 0 end]
        set worst 0
        if {[lindex $words 0] eq "worst"} {
            set worst 1
            set words [lrange $words 1 end]
        }
        if {[llength $words] != [llength $names]} {
            error "$where: [llength $words] fields, not the [llength $names] of $bench ([join $names { }])"
        }
        set point {}
        foreach name $names word $words {
            dict set point $name $word
        }
        if {[dict exists $seen $words]} {
            error "$where: the point of line [dict get $seen $words] again"
        }
        dict set seen $words $n
        if {[catch {{*}$check $point} message]} {
            error "$where: $message"
        }
        if {$worst} {
            set corner [dict get $point corner]
            dict incr worst_count $corner
            if {[dict get $worst_count $corner] > $worst_limit} {
                error "$where: more than $worst_limit full-run points at $corner"
            }
        }
        lappend points [dict merge $point [dict create line $n worst $worst]]
    }
    if {![llength $points]} {
        error "$file: no point"
    }
    return $points
}

proc ::verify::sample::read_list {file bench check} {
    return [parse $file [read_text $file] $bench $check]
}

# a corner of the project: one whose tables lie in lib/ or tables/
proc ::verify::sample::check_corner {project corner} {
    if {![regexp {^[A-Za-z0-9_]+$} $corner]
            || !([file isdirectory [file join $project lib $corner]] || [file isdirectory [file join $project tables $corner]])} {
        error "unknown corner \"$corner\""
    }
}

# points at one corner
proc ::verify::sample::at {points corner} {
    return [lmap point $points {expr {[dict get $point corner] eq $corner ? $point : [continue]}}]
}

# A bench's sample at its corner: full, or ci FILE POINTS with the points
# of the list at that corner, of which there must be one.
proc ::verify::sample::at_corner {sample corner} {
    if {$sample eq "full"} {
        return full
    }
    lassign $sample kind file listed
    if {$kind ne "ci" || [llength $sample] != 3} {
        error "sample \"$sample\" is neither full nor ci FILE POINTS"
    }
    set listed [at $listed $corner]
    if {![llength $listed]} {
        error "$file: no point at $corner"
    }
    return [list ci $file $listed]
}

proc ::verify::sample::words {bench point} {
    variable fields
    return [lmap name [dict get $fields $bench] {dict get $point $name}]
}

# The worst point of a full run joins the list unless the list holds it
# already. A corner at the limit loses its oldest full-run point first.
proc ::verify::sample::add_worst {text bench words note} {
    variable fields
    variable worst_limit
    set names [dict get $fields $bench]
    if {[llength $words] != [llength $names]} {
        error "worst point \"$words\" has [llength $words] fields, not the [llength $names] of $bench"
    }
    set corner [lindex $words 0]
    set lines [split [string trimright $text \n] \n]
    set kept {}
    set oldest ""
    set count 0
    set i 0
    foreach line $lines {
        set body [string trim [lindex [split $line #] 0]]
        if {[catch {llength $body}]} {
            error "line [expr {$i + 1}]: \"$body\" is not a list of words"
        }
        set point [lrange $body [expr {[lindex $body 0] eq "worst" ? 1 : 0}] end]
        if {$point eq [lrange $words 0 end]} {
            return [list $text 0]
        }
        if {[lindex $body 0] eq "worst" && [lindex $point 0] eq $corner} {
            incr count
            if {$oldest eq ""} {
                set oldest $i
            }
        }
        incr i
    }
    if {$count >= $worst_limit} {
        set lines [lreplace $lines $oldest $oldest]
    }
    lappend lines "worst [join $words { }]  # $note"
    return [list "[join $lines \n]\n" 1]
}

# The line that a bench prints for its worst point, read back from the log
# of a full run.
proc ::verify::sample::logged_worst {log bench} {
    variable fields
    set found {}
    set full 0
    foreach line [split [read_text $log] \n] {
        if {[regexp {^# worst point for the CI list: (.*)$} $line -> words]} {
            lappend found $words
        }
        if {[regexp {^# sample full\M} $line]} {
            set full 1
        }
    }
    if {!$full} {
        error "$log: not a full run"
    }
    if {[llength $found] != 1} {
        error "$log: [llength $found] lines name the worst point for the CI list, not one"
    }
    set words [lindex $found 0]
    if {[catch {llength $words} count] || $count != [llength [dict get $fields $bench]]} {
        error "$log: worst point \"$words\" does not have the fields of $bench"
    }
    return $words
}

# After a full run, each bench's worst point at each corner joins its list.
proc ::verify::sample::update {folder note {project ""}} {
    variable fields
    set changes {}
    foreach bench [dict keys $fields] {
        set logs [lsort [glob -nocomplain -directory [file join $folder spec $bench] */command.log]]
        if {![llength $logs]} {
            error "[file join $folder spec $bench]: no bench log"
        }
        set file [list_file $bench $project]
        set text [read_text $file]
        foreach log $logs {
            set words [logged_worst $log $bench]
            lassign [add_worst $text $bench $words $note] text added
            lappend changes "$bench [join $words { }]: [expr {$added ? "added" : "listed already"}]"
        }
        write_text $file $text
    }
    return $changes
}

proc ::verify::sample::main {arguments} {
    if {[llength $arguments] != 3 || [lindex $arguments 0] ne "update"} {
        error "usage: tclsh verify/sample.tcl update SIGNOFF_FOLDER NOTE"
    }
    lassign $arguments - folder note
    puts [join [update $folder $note] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::verify::sample::main $::argv} message]} {
        puts stderr "sample: $message"
        exit 1
    }
}
