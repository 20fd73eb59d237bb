set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require adi
source [file join $root tcl loop.tcl]

if {[llength $argv] < 3 || [llength $argv] % 2 == 0} {
    puts stderr "usage: tclsh loop/point.tcl FOLDER w_n W gamma G fingers F spacing S amplitude V"
    exit 2
}
set folder [lindex $argv 0]
set point [lrange $argv 1 end]
if {[catch {adi::loop::name $point} name]} {
    puts stderr $name
    exit 2
}

# a failed point is a result, written as its row; only a point that could
# not write its rows exits non-zero
if {[catch {adi::loop::run $folder $point} ok]} {
    puts stderr "adi: loop: $name wrote no rows: $ok"
    exit 1
}
puts "$name [expr {$ok ? "ok" : "failed"}]"
