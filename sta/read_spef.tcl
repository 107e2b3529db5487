foreach name {OTTER_LIBERTY OTTER_VERILOG OTTER_TOP OTTER_SPEF OTTER_NET} {
    if {![info exists ::env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}
source [file join [file dirname [file normalize [info script]]] read_liberty.tcl]
read_verilog $::env(OTTER_VERILOG)
link_design $::env(OTTER_TOP)
read_spef $::env(OTTER_SPEF)
report_net -digits 6 $::env(OTTER_NET)
exit
