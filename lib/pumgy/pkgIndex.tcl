package ifneeded pumgy 0.1 [list source [file join $dir pumgy.tcl]]
