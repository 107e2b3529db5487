set here [file dirname [file normalize [info script]]]

source [file join [file dirname $here] sta liberty_files.tcl]
set files [otter_liberty_files]

yosys read_verilog [file join $here compare.v]
yosys synth -flatten -top compare

# ABC reads the Liberty text itself on every run, not a merged cache in the temporary folder.
yosys libcache -scl -disable

# ABC refuses a library of fewer than three cell classes and counts the first
# file alone, so a guard library whose buffer and tie cells map no logic is read first.
set options {}
foreach file $files {
    lappend options -liberty $file
}
yosys abc -liberty [file join $here guard.lib] {*}$options
yosys opt_clean

# interfaces of the mapped cells
foreach file $files {
    yosys read_liberty -lib $file
}
yosys hierarchy -check -top compare
yosys check -assert

# results in the working folder
yosys write_verilog -noattr -noexpr mapped.v
yosys tee -o stat.txt stat {*}$options
