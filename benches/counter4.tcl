set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require adi

proc fail {message} {
    puts stderr "adi: counter4: $message"
    exit 1
}

if {[catch {adi::bench::setup counter4 $argv [lsort -unique $adi::counter::yield_cells]} setup]} {
    fail $setup
}
set folder [file join [dict get $setup folder] counter]
set deck [adi::counter::yield_deck counter4 $setup]
if {[catch {adi::counter::yield_result $folder [adi::ngspice::run $folder $deck] [dict get $setup vdd]} result]} {
    fail $result
}

# a miss names the state it stopped at on stderr, where no figure is read
if {![dict get $result all_states]} {
    puts stderr "counter4: stopped at [dict get $result state]: [dict get $result fault]"
}
puts "all_states = [dict get $result all_states]"
puts [format "loss_fj = %.4f" [expr {[dict get $result loss] * 1e15}]]
if {[dict get $result crossing] ne ""} {
    puts [format "last_crossing_ns = %.6f" [expr {[dict get $result crossing] * 1e9}]]
}
