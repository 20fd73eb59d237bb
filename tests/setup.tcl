set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $::auto_path [file join $root tcl]] < 0} {
    lappend ::auto_path [file join $root tcl]
}
package require adi
