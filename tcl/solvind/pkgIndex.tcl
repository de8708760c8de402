package ifneeded solvind 0.1 [list source [file join $dir solvind.tcl]]
