package ifneeded kirnoise 0.1 [list source [file join $dir kirnoise.tcl]]
