package ifneeded wuchop 0.1 [list source [file join $dir wuchop.tcl]]
