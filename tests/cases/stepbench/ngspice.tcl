# Stand-in for ngspice in tests/stepbench.test. It simulates nothing: it
# answers each measure sK with STEPBENCH_RATIO (0.7 unless set) times the
# Elmore delay named in the deck's comment line for sK, and the single RC
# with ln 2 of its RC. STEPBENCH_VERSION is its version line. STEPBENCH_FAKE
# spoils s1 (missing, nan, garbled, failed, twice), adds a figure that was
# not asked for (extra), prints an error line (error) or exits with status 1
# (status).

source [file join [file dirname [file dirname [file normalize [info script]]]] standin.tcl]
lassign [standin_deck tests/stepbench.test STEPBENCH_FAKE STEPBENCH_VERSION] mode deck
set ratio 0.7
if {[info exists env(STEPBENCH_RATIO)]} {
    set ratio $env(STEPBENCH_RATIO)
}

set out {}
foreach line [split $deck \n] {
    if {[regexp {^\* (s[0-9]+): (.*), Elmore (\S+) s$} $line -> name label elmore]} {
        set share [expr {$label eq "single RC" ? log(2) : $ratio}]
        set value [format %.7e [expr {$share * $elmore}]]
        if {$name eq "s1"} {
            switch -- $mode {
                missing { continue }
                nan { set value nan }
                garbled { set value abc }
                twice { lappend out "s1 = $value" }
                failed {
                    puts "Error: measure  s1  trig|targ : out of interval"
                    puts " meas tran s1 trig v(x0_Y) val=0.5 rise=1 targ v(x1_A) val=0.5 rise=1 failed!"
                    continue
                }
            }
        }
        lappend out "$name = $value"
    }
}
if {$mode eq "extra"} {
    lappend out "s99 = 1e-12"
}
if {$mode eq "error"} {
    puts "Error: unknown subckt: xwire"
}
standin_finish $out $mode
