namespace eval ::otter::stage {
    # tables of each corner, read once a process
    variable models {}

    # passes over the receivers' slews
    variable slew_limit 20

    variable columns {
        net driver input_slew/ps edge sink c1/fF r/ohm c2/fF ceff/fF iterations gate/ps
        driver_slew/ps delay/ps slew/ps textbook_delay/ps textbook_slew/ps fit range
    }
}

# tables of one cell
proc ::otter::stage::cell_models {corner cell} {
    variable models
    set name [::otter::kit::full_name $cell]
    if {![dict exists $models $corner $name]} {
        set files [::otter::kit::cell_files $corner $name]
        set liberty [dict get $files lib]
        set wave [dict get $files wave]
        dict set models $corner $name [dict create liberty $liberty wave $wave \
            header [::otter::liberty::header_file $liberty] \
            arcs [::otter::liberty::read_tables $liberty] waves [::otter::liberty::read_wave $wave] \
            receivers [::otter::liberty::read_receivers $wave]]
    }
    return [dict get $models $corner $name]
}

# Tables of a driver and its receivers. Each cell's files carry the whole
# header, and every file of a stage must give the same one.
proc ::otter::stage::models {corner cells} {
    set merged [dict create liberty {} wave {} arcs {} waves {} receivers {}]
    foreach cell [lsort -unique [lmap cell $cells {::otter::kit::full_name $cell}]] {
        set one [cell_models $corner $cell]
        if {![dict exists $merged header]} {
            dict set merged header [dict get $one header]
            set first [dict get $one liberty]
        } elseif {![::otter::liberty::same_header [dict get $one header] [dict get $merged header]]} {
            error "[dict get $one liberty]: its header differs from that of $first"
        }
        dict set merged wave $cell [dict get $one wave]
        dict lappend merged liberty [dict get $one liberty]
        dict set merged arcs [concat [dict get $merged arcs] [dict get $one arcs]]
        dict set merged waves [concat [dict get $merged waves] [dict get $one waves]]
        dict set merged receivers [dict merge [dict get $merged receivers] [dict get $one receivers]]
    }
    if {![dict exists $merged header]} {
        error "no cell given"
    }
    return $merged
}

proc ::otter::stage::same_state {a b} {
    if {[dict size $a] != [dict size $b]} {
        return 0
    }
    dict for {pin value} $a {
        if {![dict exists $b $pin] || [dict get $b $pin] != $value} {
            return 0
        }
    }
    return 1
}

# The ring's side state may be the slowest one, whose Liberty arc has no
# when, so the arc is matched by the when of its crossing tables.
proc ::otter::stage::ring_arc {models cell edge} {
    if {$edge ni {rise fall}} {
        error "edge \"$edge\" is neither rise nor fall"
    }
    set info [::otter::kit::cell $cell]
    set name [::otter::kit::full_name $cell]
    set related [dict get $info ring]
    set side [dict get $info side]
    set records {}
    foreach record [dict get $models waves] {
        if {[dict get $record cell] eq $name && [dict get $record related_pin] eq $related
                && [dict get $record edge] eq $edge && [same_state [dict get $record state] $side]} {
            lappend records $record
        }
    }
    if {[llength $records] != 1} {
        set searched [expr {[dict exists $models wave $name] ? [dict get $models wave $name]
                            : [join [dict values [dict get $models wave]] {, }]}]
        error "$searched: [llength $records] crossing tables of $name from $related,\
            output $edge, with [::otter::char::state_label $side]"
    }
    set record [lindex $records 0]
    set pin [dict get $record pin]
    set when [dict get $record when]
    set arcs {}
    foreach arc [dict get $models arcs] {
        if {[dict get $arc cell] eq $name && [dict get $arc related_pin] eq $related
                && [dict get $arc pin] eq $pin && [dict get $arc when] eq $when} {
            lappend arcs $arc
        }
    }
    if {[llength $arcs] != 1} {
        error "[join [dict get $models liberty] {, }]: [llength $arcs] arcs of $name from $related to $pin with when \"$when\""
    }
    set arc [lindex $arcs 0]
    return [dict create cell $name related $related pin $pin when $when edge $edge \
        crossings [dict get $record crossings] delay [dict get $arc cell_$edge] \
        transition [dict get $arc ${edge}_transition]]
}

# one stage at one input slew
proc ::otter::stage::stage {trees arc header slew} {
    set edge [dict get $arc edge]
    foreach part {liberty before after} {
        if {![dict exists $trees $part]} {
            error "no tree with the sinks' $part capacitance"
        }
        if {[dict get $trees $part edge] ne $edge} {
            error "the $part tree holds pin capacitance for the [dict get $trees $part edge] edge, the arc drives $edge"
        }
    }
    lassign [::otter::liberty::levels $header $edge] input output lower upper
    set derate [dict get $header slew_derate_from_library]

    foreach part {liberty before after} {
        set tree [dict get $trees $part]
        set moments($part) [::otter::moments::compute $tree]
        set pi($part) [::otter::pi::of_tree $tree $moments($part)]
    }
    set wave [::otter::driver::wave [dict get $arc crossings] $slew \
        [dict get $pi(before) c1] [dict get $pi(before) r] [dict get $pi(before) c2] $pi(after)]
    set gate [::otter::driver::wave_crossing $wave $output]
    set ceff [::otter::driver::delay_ceff [dict get $arc delay] $slew $gate]

    # lookups outside the tables, at the reported Ceff, the first level's
    # and the total
    set first [lindex [dict get $wave ceffs] 0]
    set total [expr {[dict get $pi(before) c1] + [dict get $pi(before) c2]}]
    set facts [::otter::table::outside [dict get $arc delay] $slew $ceff]
    lappend facts {*}[::otter::table::outside [dict get $arc crossings $::otter::driver::first_level] $slew $first index_2]
    foreach level [::otter::driver::early_levels] {
        lappend facts {*}[::otter::table::outside [dict get $arc crossings $level] $slew $total index_2]
    }
    set driver_slew [::otter::table::lookup [dict get $arc transition] $slew $ceff]

    # textbook two-step: one saturated ramp at Ceff into the Liberty's pins
    set textbook_gate [::otter::table::lookup [dict get $arc delay] $slew $ceff]
    set ramp [expr {$driver_slew * $derate / ($upper - $lower)}]
    set start [expr {$textbook_gate - $output * $ramp}]

    set rows {}
    dict for {pin sink} [dict get $trees liberty sinks] {
        foreach part {liberty before after} {
            set node [dict get $trees $part sinks $pin node]
            set model($part) [::otter::response::fit {*}[lrange [dict get $moments($part) $node] 0 2]]
        }

        # crossings up to the charge level from the tree of the receivers'
        # early capacitance, above it from the tree of their late one
        set at {}
        foreach level [list $output $lower $upper] {
            set part [expr {$level * 100.0 <= $::otter::driver::charge_level ? "before" : "after"}]
            lappend at [::otter::driver::crossing $model($part) $wave $level]
        }
        lassign $at delay low high
        set textbook_delay [expr {$start + [::otter::response::crossing $model(liberty) $ramp $output]}]
        set textbook_slew [expr {([::otter::response::crossing $model(liberty) $ramp $upper]
                                  - [::otter::response::crossing $model(liberty) $ramp $lower]) / $derate}]
        set sink_facts $facts
        if {[dict exists $trees facts $pin]} {
            lappend sink_facts {*}[dict get $trees facts $pin]
        }
        lappend rows [dict create sink $pin delay $delay slew [expr {($high - $low) / $derate}] \
            textbook_delay $textbook_delay textbook_slew $textbook_slew kind [dict get $model(before) kind] \
            facts [lsort -unique $sink_facts]]
    }
    return [dict create pi $pi(before) pi_after $pi(after) pi_liberty $pi(liberty) wave $wave ceff $ceff \
        iterations [dict get $wave iterations] gate $gate driver_slew $driver_slew textbook_gate $textbook_gate rows $rows]
}

proc ::otter::stage::receiver_cap {models cell pin name slew} {
    set receivers [dict get $models receivers]
    if {![dict exists $receivers $cell $pin]} {
        error "[dict get $models wave $cell]: no receiver capacitance of $cell pin $pin"
    }
    set record [dict get $receivers $cell $pin]
    return [::otter::table::linear "$name of receiver [::otter::kit::short_name $cell] $pin" \
        [dict get $record slews] [dict get $record $name] $slew]
}

# sink_slews is a dict pin -> slew, or one slew for every sink
proc ::otter::stage::trees {net cells models edge sink_slews} {
    set trees [dict create liberty [::otter::tree::build $net -edge $edge -cells $cells -liberty [dict get $models liberty]]]
    set facts {}
    foreach part {before after} {
        set pins {}
        dict for {pin sink} [dict get $trees liberty sinks] {
            set slew [expr {[llength $sink_slews] == 1 ? $sink_slews : [dict get $sink_slews $pin]}]
            set name [lindex [split $pin [dict get $net delimiter]] end]
            lassign [receiver_cap $models [dict get $sink cell] $name ${edge}_$part $slew] cap outside
            dict set pins $pin $cap
            dict lappend facts $pin {*}$outside
        }
        dict set trees $part [::otter::tree::build $net -edge $edge -pins $pins]
    }
    dict set trees facts $facts
    return $trees
}

# The receivers take their capacitance at their own input slew, which is
# the stage's sink slew, so the stage is repeated until no sink slew moves
# by more than 0.1 %.
proc ::otter::stage::settled_stage {net cells models arc header slew} {
    variable slew_limit
    set sink_slews $slew
    for {set pass 1} {$pass <= $slew_limit} {incr pass} {
        set trees [trees $net $cells $models [dict get $arc edge] $sink_slews]
        set result [stage $trees $arc $header $slew]
        set moved 0
        set next {}
        foreach row [dict get $result rows] {
            set pin [dict get $row sink]
            set new [dict get $row slew]
            set old [expr {[llength $sink_slews] == 1 ? $sink_slews : [dict get $sink_slews $pin]}]
            if {abs($new - $old) > 1e-3 * $new} {
                set moved 1
            }
            dict set next $pin $new
        }
        if {!$moved} {
            return [dict merge $result [dict create passes $pass]]
        }
        set sink_slews $next
    }
    error "the sink slews of [dict get $net name] did not settle within $slew_limit passes"
}

# each result goes to report as soon as it is done
# instance -> cell of a net case, with the driver given in place of its own
proc ::otter::stage::net_cells {spef driver} {
    set case [::otter::wire::read_case [file rootname $spef].net]
    set cells [::otter::wire::case_cells $case]
    if {$driver ne ""} {
        dict set cells [dict get $case driver instance] [::otter::kit::short_name $driver]
    }
    return [list $cells [dict get $case driver instance]]
}

proc ::otter::stage::net_stages {spef corner slews edges driver report} {
    lassign [net_cells $spef $driver] cells instance
    set cell [::otter::kit::short_name [dict get $cells $instance]]
    set models [models $corner [dict values $cells]]
    set header [dict get $models header]
    set nets [dict get [::otter::spef::read $spef] nets]
    if {[llength $nets] != 1} {
        error "$spef: [llength $nets] nets, a net case holds one"
    }
    set net [lindex $nets 0]
    foreach edge $edges {
        set arc [ring_arc $models $cell $edge]
        foreach slew $slews {
            {*}$report [dict merge [settled_stage $net $cells $models $arc $header $slew] \
                [dict create net [dict get $net name] driver $cell edge $edge slew $slew tables [dict get $models liberty]]]
        }
    }
}

proc ::otter::stage::print_rows {result} {
    variable tally
    set pi [dict get $result pi]
    dict set tally iterations [expr {max([dict get $tally iterations], [dict get $result iterations])}]
    dict set tally passes [expr {max([dict get $tally passes], [dict get $result passes])}]
    if {[dict get $result net] ne [dict get $tally net]} {
        dict set tally net [dict get $result net]
        set files [lmap file [dict get $result tables] {::fileutil::relative [::otter::path] $file}]
        puts "# [dict get $result net]: [join $files {, }] with the .wave file beside each"
    }
    foreach row [dict get $result rows] {
        set facts [dict get $row facts]
        dict incr tally rows
        if {[dict get $row kind] eq "fallback"} {
            dict incr tally fallbacks
        }
        if {[llength $facts]} {
            dict incr tally outside
        }
        puts [format "%s %s %.4f %s %s %.5f %.4f %.5f %.5f %d %.4f %.4f %.4f %.4f %.4f %.4f %s %s" \
            [dict get $result net] [dict get $result driver] [expr {[dict get $result slew] * 1e12}] \
            [dict get $result edge] [dict get $row sink] \
            [expr {[dict get $pi c1] * 1e15}] [dict get $pi r] [expr {[dict get $pi c2] * 1e15}] \
            [expr {[dict get $result ceff] * 1e15}] [dict get $result iterations] \
            [expr {[dict get $result gate] * 1e12}] [expr {[dict get $result driver_slew] * 1e12}] \
            [expr {[dict get $row delay] * 1e12}] [expr {[dict get $row slew] * 1e12}] \
            [expr {[dict get $row textbook_delay] * 1e12}] [expr {[dict get $row textbook_slew] * 1e12}] \
            [dict get $row kind] [expr {[llength $facts] ? "outside" : "inside"}]]
        foreach fact $facts {
            puts "#   outside: $fact"
        }
        flush stdout
    }
}

proc ::otter::stage::main {arguments} {
    variable columns
    variable slew_limit
    variable tally
    lassign [::otter::options stage $arguments {-corner value -slew value -driver value -edge value} \
        {-edge {rise fall} -driver ""}] options spefs
    ::otter::require stage $options {-corner -slew}
    if {![llength $spefs]} {
        ::otter::usage_error stage "no SPEF file given"
    }
    foreach edge [dict get $options -edge] {
        if {$edge ni {rise fall}} {
            ::otter::usage_error stage "-edge must be rise or fall, not \"$edge\""
        }
    }
    set slews {}
    foreach text [split [dict get $options -slew] ,] {
        set slew [::otter::time_value [string trim $text]]
        if {$slew <= 0} {
            error "input slew $text is not positive"
        }
        lappend slews $slew
    }
    set corner [dict get $options -corner]
    ::otter::kit::corner $corner
    foreach spef $spefs {
        if {![file isfile $spef]} {
            error "$spef: no such SPEF file"
        }
    }

    set tally [dict create iterations 0 passes 0 fallbacks 0 outside 0 rows 0 net ""]
    puts "# otter stage at $corner: each cell's tables from lib/$corner/ where it is written, else tables/$corner/"
    puts [join $columns " "]
    flush stdout
    foreach spef $spefs {
        net_stages $spef $corner $slews [dict get $options -edge] [dict get $options -driver] ::otter::stage::print_rows
    }
    puts "# most iterations of the Ceff vector [dict get $tally iterations] (limit $::otter::driver::limit),\
        most passes over the receivers' slews [dict get $tally passes] (limit $slew_limit),\
        lookups outside the tables on [dict get $tally outside] of [dict get $tally rows] rows,\
        fallback fit on [dict get $tally fallbacks] of [dict get $tally rows] rows"
}
