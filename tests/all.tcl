package require tcltest 2.5
namespace import ::tcltest::*

# The tools that the tests start get an empty HOME of their own, because
# Yosys leaves a history file there.
set home [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-home-[pid]]
file delete -force $home
file mkdir $home
set env(HOME) $home

configure -testdir [file dirname [file normalize [info script]]] {*}$argv
set failed [runAllTests]
file delete -force $home
exit [expr {$failed ? 1 : 0}]
