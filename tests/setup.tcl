set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $::auto_path [file join $root tcl]] < 0} {
    lappend ::auto_path [file join $root tcl]
}
package require adi

# the library's cells, as the sign-off configuration lists them
proc library_cells {} {
    global root
    set handle [open [file join $root signoff adi.toml]]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "no cells list in signoff/adi.toml"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} $list]
}

# devices of a cell, counted in its hand-written schematic
proc schematic_devices {cell} {
    global root
    set handle [open [file join $root cdl $cell.cdl]]
    set count [llength [regexp -all -inline -line {^[Mm]\S*\s} [read $handle]]]
    close $handle
    return $count
}
