package ifneeded adi 0.1 [list apply {{dir} {
    source [file join $dir record.tcl]
    source [file join $dir probe.tcl]
    source [file join $dir lef.tcl]
    source [file join $dir corners.tcl]
    source [file join $dir ngspice.tcl]
    source [file join $dir liberty.tcl]
    source [file join $dir energy.tcl]
    source [file join $dir judge.tcl]
    source [file join $dir chain.tcl]
    source [file join $dir toggle.tcl]
    source [file join $dir bench.tcl]
    package provide adi 0.1
}} $dir]
