package ifneeded ilmat 0.1 [list source [file join $dir ilmat.tcl]]
