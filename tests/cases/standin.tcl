# Parts shared by the stand-ins for ngspice under tests/cases/*/ngspice.tcl:
# the version line, the deck and the mode that spoils a figure, the checks
# that every deck must pass, the output edges of an inverting cell, and the
# figures file. A stand-in sources this file and calls standin_deck first.

# Answers --version with "ngspice-45 : stand-in for TEST", or with the line
# in the environment variable VERSION_VAR where it is set, and exits. Else
# returns the mode in MODE_VAR (good unless set) and the deck's text.
proc standin_deck {test mode_var {version_var {}}} {
    global argv env
    if {[lindex $argv 0] eq "--version"} {
        set version "ngspice-45 : stand-in for $test"
        if {$version_var ne "" && [info exists env($version_var)]} {
            set version $env($version_var)
        }
        puts "******\n** $version\n******"
        exit 0
    }
    set mode good
    if {[info exists env($mode_var)]} {
        set mode $env($mode_var)
    }
    set channel [open [lindex $argv end] r]
    set deck [read $channel]
    close $channel
    if {![string match {\**} $deck]} {
        refuse "the deck has no title line"
    }
    if {![regexp -line {^set num_threads=1$} $deck]} {
        refuse "the deck does not set num_threads=1"
    }
    return [list $mode $deck]
}

proc refuse {message} {
    puts "stand-in ngspice: $message"
    exit 1
}

# the supply of a deck of the extracted cells
proc standin_vdd {deck} {
    if {![regexp -line {^vpwr\s+vpwr\s+0\s+(\S+)$} $deck -> vdd]} {
        refuse "no supply in the deck"
    }
    return $vdd
}

# first crossing of v after td in the given direction, on the pwl
proc ramp_crossing {pwl v direction td} {
    foreach {ta va} [lrange $pwl 0 end-2] {tb vb} [lrange $pwl 2 end] {
        if {$tb eq "" || $va == $vb || $tb < $td} {
            continue
        }
        if {($direction eq "rise") != ($vb > $va)} {
            continue
        }
        if {($va - $v) * ($vb - $v) <= 0} {
            set t [expr {$ta + ($v - $va) / ($vb - $va) * ($tb - $ta)}]
            if {$t >= $td} {
                return $t
            }
        }
    }
    return ""
}

# Middle time and output edge of the two input ramps of a deck's pwl
# 0 0 t0 0 t1 vdd t2 vdd t3 0, for a cell that inverts.
proc ramp_edges {pwl} {
    lassign $pwl - - t0 - t1 - t2 - t3 -
    return [list [expr {($t0 + $t1) / 2.0}] fall [expr {($t2 + $t3) / 2.0}] rise]
}

# The output's level in percent of its own edge when it crosses v, and the
# time of that crossing, shift s after the middle of the first input ramp
# at or after td that gives the edge; empty where none does.
proc output_level {v direction vdd} {
    return [expr {$direction eq "rise" ? 100.0 * $v / $vdd : 100.0 * (1.0 - $v / $vdd)}]
}

proc edge_time {edges direction td shift} {
    foreach {middle edge} $edges {
        if {$edge eq $direction && $middle >= $td} {
            return [expr {$middle + $shift}]
        }
    }
    return ""
}

# the output's rail at a time, after the edges before it
proc rail_at {edges at vdd} {
    set value $vdd
    foreach {middle edge} $edges {
        if {$at > $middle} {
            set value [expr {$edge eq "rise" ? $vdd : 0.0}]
        }
    }
    return $value
}

# Appends the figures to figures.txt as ngspice's print does, and exits
# with status 1 in mode status.
proc standin_finish {out mode} {
    set channel [open figures.txt a]
    puts $channel [join $out \n]
    close $channel
    puts "stand-in ngspice: [llength $out] figures"
    if {$mode eq "status"} {
        exit 1
    }
}
