set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require adi

set edges {1e-9 2e-9 4e-9 8e-9 16e-9}
# The largest step is a whole edge, the spacing of the clock corners, since
# reltol and not the step sets the time points; half of it moves no loss
# by more than 1%.
set edge_steps 1
set plain {adi_tff_x1 adi_tff_x1 adi_tff_x1 adi_tff_x1}
set tapered {adi_tff_x2 adi_tff_x1 adi_tff_x1 adi_tff_x1}

proc fail {message} {
    puts stderr "adi: counter_energy: $message"
    exit 1
}

# one counter run: loss and VDD's share per count, and whether it counted
proc run {setup name cells unit} {
    global edge_steps
    set folder [file join [dict get $setup folder] $name]
    set deck [adi::counter::deck "counter_energy $name" $setup $cells $unit [expr {$unit / $edge_steps}]]
    if {[catch {adi::counter::result $folder [adi::ngspice::run $folder $deck] [dict get $setup vdd] $unit} result]} {
        fail $result
    }
    set faults [adi::counter::order [dict get $result states] down]
    foreach fault [lrange $faults 0 4] {
        puts stderr "counter_energy $name: $fault"
    }
    set counts $adi::counter::counts
    return [list [expr {[dict get $result e] / $counts}] [expr {[dict get $result e_vdd] / $counts}] [expr {[llength $faults] == 0}]]
}

# a second argument names the first cell of the tapered counter
proc main {} {
    global argv edges edge_steps plain tapered
    if {[llength $argv] == 2} {
        lset tapered 0 [lindex $argv 1]
        set argv [lrange $argv 0 0]
    }
    if {[catch {adi::bench::setup counter_energy $argv [lsort -unique [concat $plain $tapered]]} setup]} {
        fail $setup
    }
    set order_ok 1
    set figures {}
    foreach {prefix cells} [list "" $plain taper_ $tapered] {
        foreach unit $edges {
            set ns [format %g [expr {$unit * 1e9}]]
            lassign [run $setup ${prefix}counter_${ns}ns $cells $unit] loss vdd_loss ok
            if {$loss <= 0} {
                fail "the loss per count of ${prefix}counter at $ns ns is not positive"
            }
            set order_ok [expr {$order_ok && $ok}]
            lappend figures [format "%sloss_fj_%s = %.3f" $prefix $ns [expr {$loss * 1e15}]]
            lappend figures [format "%svdd_loss_fj_%s = %.4f" $prefix $ns [expr {$vdd_loss * 1e15}]]
        }
    }
    puts "steps_per_edge = $edge_steps"
    puts "order_ok = $order_ok"
    puts [join $figures \n]
}

# the runs, when the bench is run and not read by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
