lappend auto_path [file dirname [file normalize [info script]]]
package require adi

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tcl/wiring.tcl NETLIST NET ..."
    exit 1
}
if {[catch {adi::probe::wiring [lindex $argv 0]} wiring]} {
    puts stderr $wiring
    exit 1
}
puts [format "%-8s %10s %10s %10s" net supply_ff coupling_ff wiring_ff]
foreach net [lrange $argv 1 end] {
    if {![dict exists $wiring $net]} {
        puts stderr "adi: wiring: no net $net in [lindex $argv 0]"
        exit 1
    }
    set supply [expr {[dict get $wiring $net supply] * 1e15}]
    set coupling [expr {[dict get $wiring $net coupling] * 1e15}]
    puts [format "%-8s %10.2f %10.2f %10.2f" $net $supply $coupling [expr {$supply + $coupling}]]
}
