package require sha256
package require fileutil

namespace eval ::otter::spice {
    variable version_text ""
    variable files [dict create]
    variable visiting {}
    variable touched {}
    variable counters [dict create runs 0 hits 0 failures 0]
    variable pool
    variable started [clock milliseconds]
}

proc ::otter::spice::fill {text subst} {
    set named [lsort -unique [regexp -all -inline {@[A-Z][A-Z0-9_]*@} $text]]
    set map {}
    dict for {name value} $subst {
        if {"@$name@" ni $named} {
            error "deck never names @$name@"
        }
        lappend map @$name@ $value
    }
    foreach placeholder $named {
        if {![dict exists $subst [string trim $placeholder @]]} {
            error "deck placeholder $placeholder is not filled"
        }
    }
    return [string map $map $text]
}

proc ::otter::spice::template {name subst {folder decks}} {
    set path [::otter::path {*}[file split $folder] $name.sp.tpl]
    if {![file isfile $path]} {
        error "deck template $path is missing"
    }
    return [fill [fileutil::cat $path] $subst]
}

# Key on the whole version text, so that another build of the same release
# misses the cache.
proc ::otter::spice::version {} {
    variable version_text
    if {$version_text eq ""} {
        if {[catch {exec ngspice --version 2>@1} out]} {
            error "ngspice does not run: $out"
        }
        if {![regexp -line {ngspice-[0-9]+} $out]} {
            error "ngspice --version names no ngspice-NN release"
        }
        set version_text $out
    }
    return $version_text
}

proc ::otter::spice::jobs {} {
    global env
    if {[info exists env(OTTER_JOBS)]} {
        if {![regexp {^[1-9][0-9]*$} $env(OTTER_JOBS)]} {
            error "OTTER_JOBS must be a positive integer, not \"$env(OTTER_JOBS)\""
        }
        return $env(OTTER_JOBS)
    }
    return [exec nproc]
}

# rewrite include names
proc ::otter::spice::rewrite {text dir command} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.(?:inc\w*|lib)\s+)("[^"]*"|[^\s"]+)(.*)$} $line -> head name tail]
                && ([string match -nocase *inc* $head] || [regexp {^\s+\S} $tail])} {
            set path [file normalize [file join $dir [string trim $name \"]]]
            set line $head[{*}$command $path]$tail
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Never trust a file written in the last two seconds, because mtime counts
# whole seconds.
proc ::otter::spice::stamp {path} {
    if {![file isfile $path]} {
        return ""
    }
    file stat $path info
    if {[clock seconds] - $info(mtime) < 2} {
        return recent
    }
    return [list $info(size) $info(mtime)]
}

proc ::otter::spice::current {closure} {
    dict for {path kept} $closure {
        if {$kept eq "recent" || [stamp $path] ne $kept} {
            return 0
        }
    }
    return 1
}

# hash cached with its files' stamps
proc ::otter::spice::file_hash {path} {
    variable files
    variable visiting
    variable touched
    set stamp [stamp $path]
    if {$stamp eq ""} {
        error "included file $path is missing"
    }
    if {$path in $visiting} {
        error "included file $path includes itself"
    }
    if {[dict exists $files $path] && [current [lindex [dict get $files $path] 0]]} {
        lassign [dict get $files $path] closure hash
        set touched [dict merge $touched $closure]
        return $hash
    }

    set outer $touched
    set touched [list $path $stamp]
    lappend visiting $path
    try {
        set text [fileutil::cat -translation binary $path]
        set hash [sha2::sha256 -hex [rewrite $text [file dirname $path] ::otter::spice::file_hash]]
        dict set files $path [list $touched $hash]
    } finally {
        set visiting [lrange $visiting 0 end-1]
        set touched [dict merge $outer $touched]
    }
    return $hash
}

proc ::otter::spice::key {deck {dir ""}} {
    if {$dir eq ""} {
        set dir [pwd]
    }
    set text [version]\n[rewrite $deck $dir ::otter::spice::file_hash]
    return [sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# figure reading
proc ::otter::spice::figures {text expect} {
    set figures [dict create]
    set problems {}
    set seen {}
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    foreach line $lines {
        if {![regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            lappend problems [list "figures line \"$line\" is not NAME = NUMBER" *]
            continue
        }
        if {$name in $seen} {
            dict unset figures $name
            lappend problems [list "figure $name is printed twice" $name]
            continue
        }
        lappend seen $name
        if {$value eq ""} {
            lappend problems [list "figure $name has an empty value" $name]
        } elseif {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
            lappend problems [list "figure $name is $value" $name]
        } elseif {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            lappend problems [list "figures line \"$line\" is not NAME = NUMBER" $name]
        } else {
            dict set figures $name [expr {double($value)}]
        }
    }
    foreach name $expect {
        if {$name ni $seen} {
            lappend problems [list "figure $name is missing" $name]
        }
    }
    return [list $figures $problems]
}

# log problems, * for every figure
proc ::otter::spice::output {log status expect} {
    set fatal {simulation.*aborted|timestep too small|doAnalyses|no such command|line, ignored}
    set problems {}
    if {$status != 0} {
        lappend problems [list "ngspice exit status $status" *]
    }
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.?meas\w*\s+\w+\s+(\S+)\s.*failed} $line -> name]} {
            lappend problems [list "measure $name failed" [expr {$name in $expect ? $name : "*"}]]
        } elseif {[regexp -nocase $fatal $line]} {
            lappend problems [list "ngspice: $line" *]
        } elseif {[regexp -nocase {^error|error:} $line]} {
            set words [regexp -all -inline {[A-Za-z_][\w.]*} $line]
            set named [lmap name $expect {expr {$name in $words ? $name : [continue]}}]
            lappend problems [list "ngspice: $line" [expr {[llength $named] ? $named : "*"}]]
        }
    }
    return $problems
}

# worker pool
proc ::otter::spice::start {worker} {
    variable pool
    variable counters
    while {[llength $pool(queue)]} {
        set pool(queue) [lassign $pool(queue) index]
        set dir [file join $pool(root) w$worker]
        set here [pwd]
        try {
            file delete -force $dir
            file mkdir $dir
            set deck [rewrite [lindex $pool(decks) $index] $here {format {"%s"}}]
            fileutil::writeFile [file join $dir deck.sp] $deck
            cd $dir

            # Run ngspice with -n, because the options of a .spiceinit or
            # spice.rc in the run folder, HOME or SPICE_USERINIT_DIR change
            # figures outside the cache key.
            set channel [open |[list ngspice -n -b deck.sp </dev/null 2>@1] r]
        } on error {message} {
            finish $index "" [list [list "ngspice does not start: $message" *]]
            continue
        } finally {
            cd $here
        }
        dict incr counters runs
        incr pool(active)
        fconfigure $channel -blocking 0
        set pool(log,$worker) ""
        fileevent $channel readable [list ::otter::spice::collect $channel $worker $index $dir]
        return
    }
}

proc ::otter::spice::collect {channel worker index dir} {
    variable pool
    variable counters
    append pool(log,$worker) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error {message} {
        set status "($message)"
    }

    # Free the worker even on an error, or the pool waits for ever.
    try {
        fileutil::writeFile [file join $dir ngspice.log] $pool(log,$worker)
        set text ""
        if {[file isfile [file join $dir figures.txt]]} {
            set text [fileutil::cat [file join $dir figures.txt]]
        }
        finish $index $text [output $pool(log,$worker) $status [lindex $pool(expect) $index]]
    } on error {message} {
        dict incr counters failures
        lappend pool(failures) [list $index "result not stored: $message" [lindex $pool(expect) $index]]
    }
    incr pool(active) -1
    progress $index
    start $worker
}

# progress line per deck
proc ::otter::spice::progress {index} {
    variable pool
    variable started
    incr pool(done)
    if {!$pool(progress)} {
        return
    }
    set points [llength [regexp -all -inline -line {^\s*tran\s} [lindex $pool(decks) $index]]]
    puts stderr [format "%s: deck %d of %d done (%d points), %.1f s" $pool(label) $pool(done) \
        [llength $pool(queue_all)] $points [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc ::otter::spice::finish {index text problems} {
    variable pool
    variable counters
    set expect [lindex $pool(expect) $index]
    lassign [figures $text $expect] figures found
    lappend problems {*}$found
    if {![llength $problems]} {
        set entry [lindex $pool(entries) $index]
        set lines ""
        dict for {name value} $figures {
            append lines "$name = $value\n"
        }
        fileutil::writeFile $entry.[pid] $lines
        file rename -force $entry.[pid] $entry
        lset pool(results) $index $figures
        return
    }

    dict incr counters failures
    set every [lsort -unique [concat $expect [dict keys $figures]]]
    foreach problem $problems {
        lassign $problem reason names
        if {$names eq "*"} {
            set names $every
        }
        lappend pool(failures) [list $index $reason $names]
        foreach name $names {
            dict unset figures $name
        }
    }
    lset pool(results) $index $figures
}

proc ::otter::spice::batch {decks args} {
    variable pool
    variable counters
    foreach option [dict keys $args] {
        if {$option ni {-expect -cache -label -progress}} {
            error "unknown option $option: must be -expect, -cache, -label or -progress"
        }
    }
    set options [dict merge [list -expect {} -cache [::otter::path build cache] -label spice -progress 0] $args]
    set expect [dict get $options -expect]
    if {![llength $expect]} {
        set expect [lrepeat [llength $decks] {}]
    }
    if {[llength $expect] != [llength $decks]} {
        error "[llength $decks] decks but [llength $expect] lists of expected figures"
    }
    file mkdir [dict get $options -cache]

    # Put run folders under the process id, so that two processes with the
    # same label never empty each other's folders.
    array unset pool
    array set pool [list decks $decks expect $expect queue {} active 0 failures {} done 0 \
        label [dict get $options -label] progress [dict get $options -progress] \
        root [::otter::path build run [dict get $options -label] [pid]]]
    set pool(results) [lrepeat [llength $decks] {}]
    set pool(entries) {}

    # cache look-up
    set index -1
    foreach deck $decks names $expect {
        incr index
        if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $deck]} {
            error "deck $index does not set num_threads=1"
        }
        set entry [file join [dict get $options -cache] [key $deck]]
        lappend pool(entries) $entry
        if {[file isfile $entry]} {
            lassign [figures [fileutil::cat $entry] $names] figures problems
            if {![llength $problems]} {
                dict incr counters hits
                lset pool(results) $index $figures
                continue
            }
        }
        lappend pool(queue) $index
    }

    set pool(queue_all) $pool(queue)
    if {$pool(progress)} {
        variable started
        puts stderr [format "%s: %d decks to run, %d from the cache, %.1f s" $pool(label) \
            [llength $pool(queue)] [expr {[llength $decks] - [llength $pool(queue)]}] \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
    }

    # run the queue
    set workers [expr {min([jobs], [llength $pool(queue)])}]
    for {set worker 1} {$worker <= $workers} {incr worker} {
        start $worker
    }
    while {$pool(active) > 0} {
        vwait ::otter::spice::pool(active)
    }

    if {[llength $pool(failures)]} {
        set failed [llength [lsort -unique [lmap failure $pool(failures) {lindex $failure 0}]]]
        set lines [lmap failure $pool(failures) {
            lassign $failure index reason names
            set names [expr {[llength $names] ? [join $names {, }] : "none"}]
            format "deck %d: %s (figures: %s)" $index $reason $names
        }]
        return -code error -errorcode [list OTTER SPICE FAILED $pool(failures) $pool(results)] \
            "$failed of [llength $decks] ngspice decks failed:\n[join $lines \n]"
    }
    return $pool(results)
}

proc ::otter::spice::run {deck args} {
    set expect {}
    if {[dict exists $args -expect]} {
        set expect [dict get $args -expect]
        dict unset args -expect
    }
    return [lindex [batch [list $deck] -expect [list $expect] -label run {*}$args] 0]
}

proc ::otter::spice::stats {} {
    variable counters
    return $counters
}
