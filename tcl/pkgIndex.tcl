package ifneeded adi 0.1 [list apply {{dir} {
    source [file join $dir record.tcl]
    source [file join $dir probe.tcl]
    package provide adi 0.1
}} $dir]
