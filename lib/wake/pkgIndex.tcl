package ifneeded wake 0.1 [list apply {{dir} {
    source [file join $dir ngspice.tcl]
    source [file join $dir gmid.tcl]
    source [file join $dir link.tcl]
    source [file join $dir sizer.tcl]
    source [file join $dir detector.tcl]
    source [file join $dir chain.tcl]
    source [file join $dir netlist.tcl]
    source [file join $dir loop.tcl]
    package provide wake 0.1
}} $dir]
