package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require otter

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-spice-[pid]]
file delete -force $scratch
file mkdir $scratch
set cache [file join $scratch cache]
set env(OTTER_JOBS) 2

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a 1 kohm, 1 pF RC driven by a 1 ps step at 1 ns
proc rc_deck {control {circuit "c1 out 0 1p"}} {
    return [join [list "rc figures test" \
        "vin in 0 pwl(0 0 1n 0 1.001n 1)" "r1 in out 1k" $circuit \
        .control "set num_threads=1" "set numdgt=10" "tran 1p 10n 0 10p" \
        "meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1" \
        $control .endc .end] \n]\n
}

proc run_deck {deck args} {
    return [::otter::spice::run $deck -cache $::cache -label spice-test {*}$args]
}

proc counter {name} {
    return [dict get [::otter::spice::stats] $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# ngspice by hand, with start-up files unless -n is given
proc hand_run {deck dir args} {
    file mkdir $dir
    file delete [file join $dir figures.txt]
    write [file join $dir deck.sp] $deck
    set here [pwd]
    cd $dir
    try {
        exec ngspice {*}$args -b deck.sp </dev/null >& ngspice.log
    } finally {
        cd $here
    }
    return [lindex [::otter::spice::figures [fileutil::cat [file join $dir figures.txt]] tpd] 0]
}

# substitution
test spice-fill-1 {a placeholder left unfilled fails} -body {
    ::otter::spice::fill "r1 a b @R@\nc1 b 0 @C@\n" {R 1k}
} -returnCodes error -result {deck placeholder @C@ is not filled}

test spice-fill-2 {a key the deck never names fails} -body {
    ::otter::spice::fill "r1 a b @R@\n" {R 1k C 1p}
} -returnCodes error -result {deck never names @C@}

test spice-fill-3 {every placeholder is replaced} -body {
    ::otter::spice::fill "r1 a b @R@\nc1 b 0 @C@\nr2 b 0 @R@\n" {R 1k C 1p}
} -result "r1 a b 1k\nc1 b 0 1p\nr2 b 0 1k\n"

test spice-template-1 {the check deck names R and C} -body {
    set deck [::otter::spice::template check_rc {R 2k C 3p} tests/decks]
    list [lindex [split $deck \n] 0] [regexp {\nr1 in out 2k\n} $deck] [regexp {\nc1 out 0 3p\n} $deck]
} -result {{rc step response check} 1 1}

test spice-template-2 {the check deck needs both values} -body {
    ::otter::spice::template check_rc {R 1k} tests/decks
} -returnCodes error -result {deck placeholder @C@ is not filled}

test spice-template-3 {a missing template fails} -body {
    ::otter::spice::template nodeck {}
} -returnCodes error -match glob -result {deck template */decks/nodeck.sp.tpl is missing}

# tool and workers
test spice-version-1 {the version text names the ngspice release} -body {
    regexp -line {^\W*ngspice-[0-9]+ } [::otter::spice::version]
} -result 1

test spice-version-2 {the version text holds more than the release line} -body {
    set lines [split [string trim [::otter::spice::version]] \n]
    set others [lsearch -all -inline -not -regexp $lines {ngspice-[0-9]+|^[\s*]*$}]
    list [expr {[llength $others] > 0}] [expr {[llength [lsearch -all -regexp $lines {Compiled with}]] == 1}]
} -result {1 1}

test spice-version-3 {an ngspice whose --version names no release fails} -setup {
    set kept $::otter::spice::version_text
    set path $env(PATH)
    file mkdir [file join $scratch fakebin]
    write [file join $scratch fakebin ngspice] "#!/bin/sh\necho \"** spice-3f5 : no release\"\n"
    file attributes [file join $scratch fakebin ngspice] -permissions 0755
    set env(PATH) [file join $scratch fakebin]:$path
    set ::otter::spice::version_text ""
} -body {
    ::otter::spice::version
} -cleanup {
    set env(PATH) $path
    set ::otter::spice::version_text $kept
} -returnCodes error -result {ngspice --version names no ngspice-NN release}

test spice-jobs-1 {OTTER_JOBS of 0 fails} -body {
    set env(OTTER_JOBS) 0
    ::otter::spice::jobs
} -cleanup {
    set env(OTTER_JOBS) 2
} -returnCodes error -result {OTTER_JOBS must be a positive integer, not "0"}

test spice-jobs-2 {OTTER_JOBS that is no number fails} -body {
    set env(OTTER_JOBS) x
    ::otter::spice::jobs
} -cleanup {
    set env(OTTER_JOBS) 2
} -returnCodes error -result {OTTER_JOBS must be a positive integer, not "x"}

test spice-jobs-3 {OTTER_JOBS sets the worker count, nproc otherwise} -body {
    set env(OTTER_JOBS) 3
    set given [::otter::spice::jobs]
    unset env(OTTER_JOBS)
    list $given [expr {[::otter::spice::jobs] == [exec nproc]}]
} -cleanup {
    set env(OTTER_JOBS) 2
} -result {3 1}

# cache key
test spice-key-1 {a deck without includes is keyed by version and text} -body {
    expr {[::otter::spice::key "title\nr1 a 0 1k\n"] eq
        [sha2::sha256 -hex "[::otter::spice::version]\ntitle\nr1 a 0 1k\n"]}
} -result 1

test spice-key-2 {a relative name resolves against the given folder} -body {
    write [file join $scratch part.sp] "c1 out 0 1p\n"
    expr {[::otter::spice::key "t\n.include \"part.sp\"\n" $scratch] eq
        [::otter::spice::key "t\n.include [file join $scratch part.sp]\n"]}
} -result 1

test spice-key-3 {a change two includes deep changes the key} -body {
    file mkdir [file join $scratch models]
    write [file join $scratch models lib.sp] ".lib tt\n.include \"inner.sp\"\n.endl tt\n"
    write [file join $scratch models inner.sp] "c1 out 0 1p\n"
    file mtime [file join $scratch models lib.sp] [expr {[clock seconds] - 100}]
    file mtime [file join $scratch models inner.sp] [expr {[clock seconds] - 100}]
    set deck "t\n.lib \"[file join $scratch models lib.sp]\" tt\n"
    set first [::otter::spice::key $deck]
    set again [::otter::spice::key $deck]
    write [file join $scratch models inner.sp] "c1 out 0 2p\n"
    file mtime [file join $scratch models inner.sp] [expr {[clock seconds] - 50}]
    list [expr {$first eq $again}] [expr {$first eq [::otter::spice::key $deck]}]
} -result {1 0}

test spice-key-4 {a missing included file fails} -body {
    ::otter::spice::key "t\n.include \"[file join $scratch none.sp]\"\n"
} -returnCodes error -match glob -result {included file */none.sp is missing}

test spice-key-5 {another release misses the cache} -setup {
    set kept [::otter::spice::version]
} -body {
    set deck [::otter::spice::template check_rc {R 1.3k C 1p} tests/decks]
    run_deck $deck -expect tpd
    set key [::otter::spice::key $deck]
    set runs [counter runs]
    set ::otter::spice::version_text [regsub {ngspice-[0-9]+} $kept ngspice-999]
    set other [::otter::spice::key $deck]
    run_deck $deck -expect tpd
    list [expr {$kept ne $::otter::spice::version_text}] [expr {$key ne $other}] [expr {[counter runs] - $runs}]
} -cleanup {
    set ::otter::spice::version_text $kept
} -result {1 1 1}

test spice-key-6 {a change of the version text off its release line changes the key} -setup {
    set kept [::otter::spice::version]
} -body {
    set deck [::otter::spice::template check_rc {R 1.3k C 1p} tests/decks]
    set key [::otter::spice::key $deck]
    set lines [split $kept \n]
    set at [lsearch -regexp $lines {Compiled with}]
    set ::otter::spice::version_text [join [lreplace $lines $at $at "** Compiled with Sparse Direct Linear Solver"] \n]
    list [expr {$at >= 0}] [regexp {ngspice-[0-9]+} [lindex $lines $at]] \
        [expr {$key ne [::otter::spice::key $deck]}]
} -cleanup {
    set ::otter::spice::version_text $kept
} -result {1 0 1}

# hand check of the measure path
test spice-hand-1 {1 kohm x 1 pF step: 50% delay ln2 RC, 10-90% rise ln9 RC} -body {
    set figures [run_deck [::otter::spice::template check_rc {R 1k C 1p} tests/decks] -expect {tpd trise}]
    list [near [dict get $figures tpd] [expr {log(2) * 1e-9}] 0.005] \
        [near [dict get $figures trise] [expr {log(9) * 1e-9}] 0.005]
} -result {1 1}

# start-up files
test spice-init-1 {a .spiceinit in HOME changes a hand run, neither the figure nor the key of a run} -setup {
    set home $env(HOME)
    set env(HOME) [file join $scratch home]
    file mkdir $env(HOME)
    write [file join $env(HOME) .spiceinit] "option rshunt=1e4\n"
} -body {
    set deck [::otter::spice::template check_rc {R 1k C 1p} tests/decks]
    set read [dict get [hand_run $deck [file join $scratch hand-home]] tpd]
    set runs [counter runs]
    set with [dict get [::otter::spice::run $deck -expect tpd -cache [file join $scratch cache-home] -label spice-test] tpd]
    set key_with [::otter::spice::key $deck]
    set env(HOME) $home
    set without [dict get [::otter::spice::run $deck -expect tpd -cache [file join $scratch cache-plain] -label spice-test] tpd]
    set key_without [::otter::spice::key $deck]

    # The 10 kohm shunt makes the final level 10/11 V and the time constant
    # 10/11 ns, so 0.5 V is reached at 10/11 ln(1/0.45) ns.
    list [near $read [expr {10.0 / 11 * log(1 / 0.45) * 1e-9}] 0.001] \
        [near $without [expr {log(2) * 1e-9}] 0.001] [expr {$with == $without}] \
        [expr {$key_with eq $key_without}] [expr {[counter runs] - $runs}]
} -cleanup {
    set env(HOME) $home
} -result {1 1 1 1 2}

test spice-init-2 {a .spiceinit in SPICE_USERINIT_DIR changes a hand run, not a run} -setup {
    set userinit [file join $scratch userinit]
    file mkdir $userinit
    write [file join $userinit .spiceinit] "option rshunt=1e4\n"
    set outer [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $userinit
} -body {
    set deck [::otter::spice::template check_rc {R 1k C 2p} tests/decks]
    set read [dict get [hand_run $deck [file join $scratch hand-userinit]] tpd]
    set run [dict get [::otter::spice::run $deck -expect tpd -cache [file join $scratch cache-userinit] -label spice-test] tpd]
    list [near $read [expr {2 * 10.0 / 11 * log(1 / 0.45) * 1e-9}] 0.001] [near $run [expr {2 * log(2) * 1e-9}] 0.001]
} -cleanup {
    unset env(SPICE_USERINIT_DIR)
    array set env $outer
} -result {1 1}

test spice-init-3 {-n keeps ngspice from reading a .spiceinit in its own folder} -body {
    set deck [::otter::spice::template check_rc {R 1k C 1p} tests/decks]
    set dir [file join $scratch hand-folder]
    file mkdir $dir
    write [file join $dir .spiceinit] "option rshunt=1e4\n"
    set read [dict get [hand_run $deck $dir] tpd]
    set skipped [dict get [hand_run $deck $dir -n] tpd]
    list [near $read [expr {10.0 / 11 * log(1 / 0.45) * 1e-9}] 0.001] [near $skipped [expr {log(2) * 1e-9}] 0.001]
} -result {1 1}

# figure protocol
test spice-measure-1 {a measure that fails names its figure} -body {
    run_deck [rc_deck "meas tran tbad when v(out)=2 rise=1\nprint tbad >> figures.txt"] -expect tbad
} -returnCodes error -match glob -result {*deck 0: measure tbad failed (figures: tbad)*}

test spice-measure-2 {a failed measure fails its figure even when a value is printed} -body {
    run_deck [rc_deck "meas tran tbad when v(out)=2 rise=1\necho \"tbad = 1\" >> figures.txt"] -expect tbad
} -returnCodes error -match glob -result {*deck 0: measure tbad failed (figures: tbad)*}

test spice-measure-3 {a failed measure behind no figure fails the whole deck} -body {
    run_deck [rc_deck "meas tran tother when v(out)=2 rise=1\nprint tpd >> figures.txt"] -expect tpd
} -returnCodes error -match glob -result {*deck 0: measure tother failed (figures: tpd)*}

test spice-figures-1 {a garbled value fails} -body {
    run_deck [rc_deck "echo \"t1 = abc\" >> figures.txt"] -expect t1
} -returnCodes error -match glob -result {*deck 0: figures line "t1 = abc" is not NAME = NUMBER (*: t1)*}

test spice-figures-2 {a line without a name fails the whole deck} -body {
    run_deck [rc_deck "print tpd >> figures.txt\necho \"done\" >> figures.txt"] -expect tpd
} -returnCodes error -match glob -result {*deck 0: figures line "done" is not NAME = NUMBER (*: tpd)*}

test spice-figures-3 {an empty value fails} -body {
    run_deck [rc_deck "echo \"t1 = \$&nothing\" >> figures.txt"] -expect t1
} -returnCodes error -match glob -result {*deck 0: figure t1 has an empty value (figures: t1)*}

test spice-figures-4 {nan fails} -body {
    run_deck [rc_deck "echo \"t1 = nan\" >> figures.txt"] -expect t1
} -returnCodes error -match glob -result {*deck 0: figure t1 is nan (figures: t1)*}

test spice-figures-5 {an infinite value printed by ngspice fails} -body {
    run_deck [rc_deck "let zero = 0\nlet t1 = ln(zero)\nprint t1 >> figures.txt"] -expect t1
} -returnCodes error -match glob -result {*deck 0: figure t1 is -inf (figures: t1)*}

test spice-figures-6 {a figure printed twice fails} -body {
    run_deck [rc_deck "print tpd >> figures.txt\nprint tpd >> figures.txt"] -expect tpd
} -returnCodes error -match glob -result {*deck 0: figure tpd is printed twice (figures: tpd)*}

test spice-figures-7 {a missing expected figure fails} -body {
    run_deck [rc_deck "print tpd >> figures.txt"] -expect {tpd tfall}
} -returnCodes error -match glob -result {*deck 0: figure tfall is missing (figures: tfall)*}

test spice-figures-8 {an unexpected figure is kept} -body {
    set deck [rc_deck "print tpd >> figures.txt\necho \"extra = 2.5\" >> figures.txt"]
    set figures [run_deck $deck -expect tpd]
    list [lsort [dict keys $figures]] [dict get $figures extra]
} -result {{extra tpd} 2.5}

test spice-exit-1 {a non-zero exit fails} -body {
    run_deck [rc_deck "print tpd >> figures.txt\nquit 1"] -expect tpd
} -returnCodes error -match glob -result {*deck 0: ngspice exit status 1 (figures: tpd)*}

test spice-exit-2 {an aborted transient fails even with exit status 0} -body {
    catch {run_deck [join {
        "aborted transient"
        "vin in 0 pwl(0 0 1n 1)"
        "b1 out 0 i=1e3*exp(1e3*v(out))*(time>0.5n)"
        "r1 in out 1k"
        "c1 out 0 1f"
        .control "set num_threads=1" "tran 1p 1n"
        "echo \"vout = 1\" >> figures.txt" "quit 0" .endc .end
    } \n] -expect vout} message
    list [string match "*exit status*" $message] \
        [string match "*deck 0: ngspice: doAnalyses: TRAN:  Timestep too small;* (figures: vout)*" $message]
} -result {0 1}

test spice-exit-3 {an instance line that ngspice drops fails} -body {
    run_deck [rc_deck "print tpd >> figures.txt" "c1 out 0 1p\nr2 out"] -expect tpd
} -returnCodes error -match glob -result {*deck 0: ngspice: *'r2 out' is not a valid * line, ignored! (figures: tpd)*}

# cache
test spice-cache-1 {an identical deck is read from the cache} -body {
    set deck [::otter::spice::template check_rc {R 1.5k C 1p} tests/decks]
    set first [run_deck $deck -expect tpd]
    set runs [counter runs]
    set hits [counter hits]
    set again [run_deck $deck -expect tpd]
    list [expr {$first eq $again}] [expr {[counter runs] - $runs}] [expr {[counter hits] - $hits}]
} -result {1 0 1}

test spice-cache-2 {a changed included file misses the cache} -body {
    set part [file join $scratch load.sp]
    write $part "c1 out 0 1p\n"
    set deck [rc_deck "print tpd >> figures.txt" ".include \"$part\""]
    set first [dict get [run_deck $deck -expect tpd] tpd]
    set runs [counter runs]
    write $part "c1 out 0 2p\n"
    set second [dict get [run_deck $deck -expect tpd] tpd]
    list [expr {[counter runs] - $runs}] [near $second [expr {2 * $first}] 0.005]
} -result {1 1}

test spice-cache-3 {a failed deck is not cached, the good decks of its batch are} -body {
    set decks [list [::otter::spice::template check_rc {R 1.1k C 1p} tests/decks] \
        [rc_deck "meas tran tbad when v(out)=2 rise=1\nprint tpd >> figures.txt\nprint tbad >> figures.txt"] \
        [::otter::spice::template check_rc {R 1.2k C 1p} tests/decks]]
    set expect {tpd {tpd tbad} tpd}
    catch {::otter::spice::batch $decks -expect $expect -cache $cache -label spice-test} message options
    lassign [dict get $options -errorcode] - - - failures results
    set runs [counter runs]
    catch {::otter::spice::batch $decks -expect $expect -cache $cache -label spice-test}
    list [lsort -unique [lmap failure $failures {list [lindex $failure 0] [lindex $failure 2]}]] \
        [lmap figures $results {lsort [dict keys $figures]}] [expr {[counter runs] - $runs}]
} -result {{{1 tbad}} {{tpd trise} tpd {tpd trise}} 1}

# worker pool
test spice-pool-1 {six decks on two workers come back in deck order} -body {
    file delete -force [::otter::path build run spice-pool]
    set decks [lmap r {6k 1k 5k 2k 4k 3k} {::otter::spice::template check_rc [list R $r C 0.5p] tests/decks}]
    set results [::otter::spice::batch $decks -expect [lrepeat 6 tpd] \
        -cache [file join $scratch pool-cache] -label spice-pool]
    set ratios [lmap figures $results r {6 1 5 2 4 3} {
        format %.3f [expr {[dict get $figures tpd] / ($r * 0.5e-9 * log(2))}]
    }]
    list $ratios [lsort [lmap dir [glob -directory [::otter::path build run spice-pool [pid]] *] {file tail $dir}]]
} -result {{1.000 1.000 1.000 1.000 1.000 1.000} {w1 w2}}

test spice-batch-1 {expected figure lists must match the decks} -body {
    ::otter::spice::batch [list a b] -expect {tpd} -cache $cache
} -returnCodes error -result {2 decks but 1 lists of expected figures}

test spice-batch-3 {a deck that leaves ngspice its default threads fails} -body {
    set runs [counter runs]
    set decks [list [rc_deck "print tpd >> figures.txt"] \
        [string map {"set num_threads=1" "set num_threads=2"} [rc_deck "print tpd >> figures.txt"]]]
    list [catch {::otter::spice::batch $decks -cache $cache -label spice-test} message] $message \
        [expr {[counter runs] - $runs}]
} -result {1 {deck 1 does not set num_threads=1} 0}

test spice-batch-2 {an unknown option fails} -body {
    ::otter::spice::batch [list a] -jobs 2
} -returnCodes error -result {unknown option -jobs: must be -expect, -cache, -label or -progress}

test spice-stats-1 {the counters are runs, hits and failures} -body {
    lsort [dict keys [::otter::spice::stats]]
} -result {failures hits runs}

file delete -force $scratch
cleanupTests
