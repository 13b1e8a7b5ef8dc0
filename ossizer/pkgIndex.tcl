package ifneeded ossizer 0.1 [list source [file join $dir ossizer.tcl]]
