package ifneeded otter 0.1 [list source [file join $dir otter.tcl]]
