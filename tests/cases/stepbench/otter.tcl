# Stand-in for bin/otter in tests/stepbench.test: prints the file named by
# STEPBENCH_REDUCE and exits with STEPBENCH_STATUS (0 unless set).
set channel [open $env(STEPBENCH_REDUCE) r]
puts -nonewline [read $channel]
close $channel
if {[info exists env(STEPBENCH_STATUS)] && $env(STEPBENCH_STATUS) != 0} {
    puts stderr "stand-in otter: status $env(STEPBENCH_STATUS)"
    exit $env(STEPBENCH_STATUS)
}
