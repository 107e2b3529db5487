foreach name {OTTER_LIBERTY OTTER_VERILOG OTTER_TOP OTTER_SPEF OTTER_NET} {
    if {![info exists ::env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}
read_liberty $::env(OTTER_LIBERTY)
read_verilog $::env(OTTER_VERILOG)
link_design $::env(OTTER_TOP)
read_spef $::env(OTTER_SPEF)
report_net -digits 6 $::env(OTTER_NET)
exit
