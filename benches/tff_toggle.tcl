set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require adi

set edge 1e-9
set loss_edges {0.5e-9 1e-9 2e-9 4e-9}
set edge_steps 20
set loss_periods 2

# timeline, in edges; each run starts from the operating point at full
# supply with RST low, where the cell sticks with both rails of Q and QB
# near mid-supply, and RST rises in the edge before edge asserted
set asserted 2
set release 6
set resume 8
set length 49

proc fail {message} {
    puts stderr "adi: tff_toggle: $message"
    exit 1
}

if {[catch {adi::bench::setup tff_toggle $argv {adi_tff_x1}} setup]} {
    fail $setup
}
set header [dict get $setup header]
set vdd [dict get $setup vdd]
set folder [dict get $setup folder]
set includes [adi::bench::includes $setup]

# CK1 at whole edge u of the switch table
proc level {u} {
    set phase [expr {$u % 8}]
    return [expr {$phase >= 1 && $phase <= 4}]
}

proc clock {name u direction} {
    if {$name eq "ck1"} {
        return [level $u]
    }
    return [level [expr {$direction eq "forward" ? $u - 2 : $u + 2}]]
}

# one clock rail, held at table edge first until the clocks resume
proc rail {name complement first direction unit} {
    global vdd resume length
    set points {}
    for {set u $first} {$u <= $first + $length} {incr u} {
        set high [expr {[clock $name $u $direction] != $complement}]
        if {$u == $first} {
            lappend points 0 [expr {$high * $vdd}]
        }
        lappend points [expr {($resume + $u - $first) * $unit}] [expr {$high * $vdd}]
    }
    return [adi::bench::pwl $points]
}

proc deck {name unit direction first} {
    global header includes vdd asserted release resume length edge_steps loss_periods
    set stop [expr {($resume + $length) * $unit}]
    set lines [list "* tff_toggle $name" $header {*}$includes \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        "vrst rst 0 [adi::bench::pwl [list 0 0 [expr {($asserted - 1) * $unit}] 0 [expr {$asserted * $unit}] $vdd [expr {$release * $unit}] $vdd [expr {($release + 1) * $unit}] 0]]" \
        "vrst_n rst_n 0 [adi::bench::pwl [list 0 $vdd [expr {($asserted - 1) * $unit}] $vdd [expr {$asserted * $unit}] 0 [expr {$release * $unit}] 0 [expr {($release + 1) * $unit}] $vdd]]"]
    foreach clock {ck1 ck2} {
        lappend lines "v$clock $clock 0 [rail $clock 0 $first $direction $unit]"
        lappend lines "v${clock}_n ${clock}_n 0 [rail $clock 1 $first $direction $unit]"
    }
    lappend lines "xcell ck1 ck1_n ck2 ck2_n rst rst_n q q_n qb qb_n vdd vss adi_tff_x1"
    set power {}
    foreach source {vdd vss rst rst_n ck1 ck1_n ck2 ck2_n} {
        lappend power "v($source)*i(v$source)"
    }

    # Start the loss one output period after the clocks resume, as the
    # first period after the reset draws 3% less than the later ones.
    set from [expr {($resume + 16) * $unit}]
    set to [expr {($resume + 16 * (1 + $loss_periods)) * $unit}]
    set step [expr {$unit / $edge_steps}]
    lappend lines ".option reltol=1e-3 abstol=1e-12 vntol=1e-7 chgtol=1e-18" ".control" "set wr_singlescale" \
        "tran [format %.6g [expr {$step / 4}]] [format %.6g $stop] 0 [format %.6g $step]" \
        "wrdata waves.txt v(q) v(q_n) v(qb) v(qb_n)" \
        "let p = -([join $power { + }])" \
        "meas tran e integ p from=[format %.6g $from] to=[format %.6g $to]" "echo adi e = \$&e" \
        "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# one run from the reset, released in table edge 13 or 15 by the level
# of CK2; returns the loss per output period and whether the cell counted
proc run {name unit direction ck2} {
    global folder vdd resume length loss_periods
    foreach first {13 15} {
        if {[clock ck1 $first $direction] == 0 && [clock ck2 $first $direction] == $ck2} {
            break
        }
    }
    set path [file join $folder $name]
    if {[catch {adi::ngspice::values [adi::ngspice::run $path [deck $name $unit $direction $first]]} values]} {
        fail $values
    }
    if {[catch {adi::ngspice::need $values e} message]} {
        fail $message
    }
    if {[catch {adi::ngspice::table [file join $path waves.txt] 5} rows]} {
        fail $rows
    }
    set origin [expr {($resume + 16 - $first) * $unit}]
    set from [expr {$resume * $unit}]
    set to [expr {($resume + $length) * $unit}]
    if {[catch {adi::toggle::judge $rows $vdd $unit $origin $from $to $direction} faults]} {
        fail $faults
    }
    foreach fault [lrange $faults 0 4] {
        puts stderr "tff_toggle $name: $fault"
    }
    return [list [expr {[dict get $values e] / $loss_periods}] [expr {[llength $faults] == 0}]]
}

# the runs, when the bench is run and not read by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [run reset_high $edge forward 1] loss_high reset_high_ok
    lassign [run reset_low $edge forward 0] loss_low reset_low_ok
    lassign [run reverse $edge reverse 1] loss_reverse reverse_ok

    # loss at each edge time, each run judged with the count
    set count_ok [expr {$reset_high_ok && $reset_low_ok}]
    set losses {}
    foreach unit $loss_edges {
        if {$unit == $edge} {
            lappend losses $loss_high
            continue
        }
        lassign [run [format "loss_%gns" [expr {$unit * 1e9}]] $unit forward 1] loss ok
        lappend losses $loss
        set count_ok [expr {$count_ok && $ok}]
    }
    set fall_ratio 0.0
    foreach loss $losses shorter [concat {{}} [lrange $losses 0 end-1]] {
        if {$loss <= 0} {
            fail "a loss per output period is not positive"
        }
        if {$shorter ne ""} {
            set fall_ratio [expr {max($fall_ratio, $loss / $shorter)}]
        }
    }

    puts [format "edge_ns = %g" [expr {$edge * 1e9}]]
    puts [format "max_step_ps = %g" [expr {$edge / $edge_steps * 1e12}]]
    puts "reset_high_ok = $reset_high_ok"
    puts "reset_low_ok = $reset_low_ok"
    puts "count_ok = $count_ok"
    puts "reverse_ok = $reverse_ok"
    foreach unit $loss_edges loss $losses {
        puts [format "loss_fj_%s = %.3f" [string map {. p} [format %g [expr {$unit * 1e9}]]] [expr {$loss * 1e15}]]
    }
    puts [format "reverse_loss_fj = %.3f" [expr {$loss_reverse * 1e15}]]
    puts [format "loss_fall_ratio = %.4f" $fall_ratio]
}
