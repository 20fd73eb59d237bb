package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set vdd 1.2
set edge 1e-9
set origin 4e-9

# waveforms of an ideal cell for whole output periods, each rail moving
# across the middle of its CK1 edge; options shift rails by parts of an
# edge, give them other levels (as parts of the supply), start QB high, or
# run the table on for more periods than the moves
proc waves {direction periods {options {}}} {
    global vdd edge origin
    set shift [expr {[dict exists $options shift] ? [dict get $options shift] : {}}]
    set levels [expr {[dict exists $options levels] ? [dict get $options levels] : {}}]
    set length [expr {[dict exists $options length] ? [dict get $options length] : $periods}]
    if {$direction eq "forward"} {
        set first {Q 0 Q_N 0 QB 4 QB_N 4}
    } else {
        set first {Q 4 Q_N 4 QB 0 QB_N 0}
    }
    set rows {}
    set count [expr {(16 * $length - 1 + 4) * 20}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $edge / 20}]
        set row [list $t]
        foreach rail {Q Q_N QB QB_N} {
            set u [expr {($t - $origin) / $edge - [dict get $first $rail]}]
            if {[dict exists $shift $rail]} {
                set u [expr {$u - [dict get $shift $rail]}]
            }
            set shape 0.0
            if {$u > 0 && $u < 16 * $periods} {
                set p [expr {fmod($u, 16)}]
                set shape [expr {min(1.0, max(0.0, $p)) - min(1.0, max(0.0, $p - 8))}]
            }
            if {[dict exists $options qb_high] && [string match QB* $rail]} {
                set shape [expr {1 - $shape}]
            }
            if {[string match *_N $rail]} {
                set shape [expr {1 - $shape}]
            }
            lassign [expr {[dict exists $levels $rail] ? [dict get $levels $rail] : {0 1}}] low high
            lappend row [expr {$vdd * ($low + ($high - $low) * $shape)}]
        }
        lappend rows $row
    }
    return $rows
}

# a rail set to a level wherever the time lies between two points of the
# output period, in edges after the origin
proc lifted {rows rail first last level} {
    global vdd edge origin
    set c [expr {1 + [lsearch {Q Q_N QB QB_N} $rail]}]
    set result {}
    foreach row $rows {
        set p [expr {fmod(([lindex $row 0] - $origin) / $edge + 1600, 16)}]
        if {$p >= $first && $p <= $last} {
            lset row $c [expr {$level * $vdd}]
        }
        lappend result $row
    }
    return $result
}

proc judged {rows direction {from ""} {to ""}} {
    global vdd edge origin
    if {$from eq ""} {
        set from [expr {$origin - 2 * $edge}]
    }
    if {$to eq ""} {
        set to [lindex $rows end 0]
    }
    adi::toggle::judge $rows $vdd $edge $origin $from $to $direction
}

test toggle-forward {an ideal forward run has no fault} {
    judged [waves forward 3] forward
} {}
test toggle-reverse {an ideal reverse run passes the reverse judge} {
    judged [waves reverse 3] reverse
} {}
test toggle-reverse-as-forward {a reverse run fails the forward judge} {
    set faults [judged [waves reverse 3] forward]
    list [llength $faults] [lindex $faults 0]
} {35 {Q rises at 8.5e-09 s, outside a rising edge of CK1}}
test toggle-forward-as-reverse {a forward run fails the reverse judge} {
    lindex [judged [waves forward 3] reverse] 0
} {Q rises at 4.5e-09 s, outside a falling edge of CK1}
test toggle-exchanged {CK1 and CK2 exchanged in the cell fail forward} {
    set faults [judged [waves reverse 3 {shift {Q 2 Q_N 2 QB 2 QB_N 2}}] forward]
    list [llength $faults] [lindex $faults 0]
} {35 {Q rises at 1.05e-08 s, outside a rising edge of CK1}}
test toggle-qb-leads {QB leading Q with each move on its own edge fails forward} {
    set faults [judged [waves forward 3 {qb_high 1}] forward]
    list [llength $faults] [lindex $faults 0]
} {11 {QB falls at 8.5e-09 s after Q rises: Q does not lead QB}}
test toggle-q-leads {Q leading QB with each move on its reverse edge fails reverse} {
    set faults [judged [waves forward 3 {shift {Q 4 Q_N 4 QB 4 QB_N 4}}] reverse [expr {$origin + 2 * $edge}]]
    list [llength $faults] [lindex $faults 0]
} {11 {QB rises at 1.25e-08 s after Q rises: Q does not lag QB}}

test toggle-late-inside {moves just inside the end of their edges pass} {
    judged [waves forward 3 {shift {Q 0.49 Q_N 0.49 QB 0.49 QB_N 0.49}}] forward
} {}
test toggle-late-outside {a move just after its edge fails} {
    lrange [judged [waves forward 3 {shift {Q 0.51 Q_N 0.51 QB 0.51 QB_N 0.51}}] forward] 0 1
} {{Q rises at 5.01e-09 s, outside a rising edge of CK1} {Q falls at 1.301e-08 s, outside a rising edge of CK1}}
test toggle-early-inside {moves just inside the start of their edges pass} {
    judged [waves forward 3 {shift {Q -0.49 Q_N -0.49 QB -0.49 QB_N -0.49}}] forward
} {}
test toggle-early-outside {a move just before its edge fails} {
    lindex [judged [waves forward 3 {shift {Q -0.51 Q_N -0.51 QB -0.51 QB_N -0.51}}] forward] 0
} {Q rises at 3.99e-09 s, outside a rising edge of CK1}

test toggle-lag-inside {QB a quarter edge less 0.01 late passes} {
    judged [waves forward 3 {shift {QB 0.24 QB_N 0.24}}] forward
} {}
test toggle-lag-outside {QB a quarter edge and 0.01 late fails} {
    lindex [judged [waves forward 3 {shift {QB 0.26 QB_N 0.26}}] forward] 0
} {QB rises 4.260 edges after Q rises at 4.5e-09 s, not 4}
test toggle-lead-outside {QB a quarter edge and 0.01 early fails} {
    lindex [judged [waves forward 3 {shift {QB -0.26 QB_N -0.26}}] forward] 0
} {QB rises 3.740 edges after Q rises at 4.5e-09 s, not 4}
test toggle-complement-inside {Q_N a quarter edge less 0.01 late passes} {
    judged [waves forward 3 {shift {Q_N 0.24}}] forward
} {}
test toggle-complement-outside {Q_N a quarter edge and 0.01 late fails} {
    lindex [judged [waves forward 3 {shift {Q_N 0.26}}] forward] 0
} {Q rises at 4.5e-09 s and Q_N falls at 4.76e-09 s}
test toggle-complement-missing {a complement that never moves fails} {
    lindex [judged [waves forward 3 {levels {QB_N {1 1}}}] forward] end
} {QB crosses 6 times and QB_N 0 times}

test toggle-swing-inside {Q high at 95.1% of the supply passes} {
    judged [waves forward 3 {levels {Q {0 0.951}}}] forward
} {}
test toggle-swing-short {Q high at 94.9% of the supply fails} {
    set faults [judged [waves forward 3 {levels {Q {0 0.949}}}] forward]
    list [llength $faults] [lindex $faults 0]
} {3 {Q swings to 1.139 V and Q_N to 0.000 V between 4.527e-09 s and 1.247e-08 s}}
test toggle-complement-low-inside {Q_N low at 4.9% of the supply passes} {
    judged [waves forward 3 {levels {Q_N {0.049 1}}}] forward
} {}
test toggle-complement-low-short {Q_N low at 5.1% of the supply fails} {
    llength [judged [waves forward 3 {levels {Q_N {0.051 1}}}] forward]
} 3
test toggle-peak-early {Q short of the rail but for a peak early in each high spell passes} {
    judged [lifted [waves forward 3 {levels {Q {0 0.94}}}] Q 2 3 0.96] forward
} {}
test toggle-peak-late {Q short of the rail but for a peak late in each high spell passes} {
    judged [lifted [waves forward 3 {levels {Q {0 0.94}}}] Q 6 7 0.96] forward
} {}
test toggle-dip-early {Q_N short of 0 V but for a dip early in each low spell passes} {
    judged [lifted [waves forward 3 {levels {Q_N {0.06 1}}}] Q_N 2 3 0.04] forward
} {}
test toggle-dip-late {Q_N short of 0 V but for a dip late in each low spell passes} {
    judged [lifted [waves forward 3 {levels {Q_N {0.06 1}}}] Q_N 6 7 0.04] forward
} {}
test toggle-low-inside {Q low at 4.9% of the supply passes} {
    judged [waves forward 3 {levels {Q {0.049 1}}}] forward
} {}
test toggle-low-short {Q low at 5.1% of the supply fails} {
    lindex [judged [waves forward 3 {levels {Q {0.051 1}}}] forward] 0
} {Q swings to 0.061 V and Q_N to 1.200 V between 1.253e-08 s and 2.047e-08 s}

test toggle-three-periods {three output periods pass} {
    judged [waves forward 3] forward
} {}
test toggle-two-periods {two output periods fail} {
    judged [waves forward 2] forward
} {{2 output periods judged, fewer than 3}}
test toggle-qb-short {Q six moves and QB five fail} {
    judged [waves forward 3] forward "" [expr {$origin + 42 * $edge}]
} {{2 output periods judged, fewer than 3}}
test toggle-q-short {QB six moves and Q five fail} {
    judged [waves forward 3] forward [expr {$origin + 2 * $edge}]
} {{2 output periods judged, fewer than 3}}
test toggle-stops {an output that stops moving before the judging ends fails} {
    judged [waves forward 3 {length 4}] forward "" [expr {$origin + 60 * $edge}]
} {{the rising edge of CK1 at 5.2e-08 s moves Q 0 times} {the rising edge of CK1 at 6e-08 s moves Q 0 times} {the falling edge of CK1 at 5.6e-08 s moves QB 0 times}}

test toggle-flat {a run with no crossings fails} {
    judged [waves forward 0] forward
} {{Q does not cross 0.6 V} {QB does not cross 0.6 V}}
test toggle-garbled {a garbled value fails} {
    set rows [waves forward 3]
    lset rows 10 3 1.2.0
    catch {judged $rows forward} message
    set message
} {adi: toggle: garbled value '1.2.0'}
test toggle-nan {a nan fails} {
    set rows [waves forward 3]
    lset rows 10 1 nan
    catch {judged $rows forward} message
    set message
} {adi: toggle: garbled value 'nan'}
test toggle-short-row {a row cut short fails} {
    set rows [waves forward 3]
    lset rows 10 [lrange [lindex $rows 10] 0 end-1]
    catch {judged $rows forward} message
    set message
} {adi: toggle: a row of 4 values where 5 are expected}
test toggle-truncated {a table that ends before the judging ends fails} {
    set rows [waves forward 3]
    catch {judged [lrange $rows 0 500] forward "" [lindex $rows end 0]} message
    set message
} {adi: toggle: the waveform ends before the judging ends at 5.1e-08 s}
test toggle-empty {an empty table fails} {
    catch {judged {} forward "" 5e-8} message
    set message
} {adi: toggle: the waveform ends before the judging ends at 5e-08 s}
test toggle-backwards {a time that runs back fails} {
    set rows [waves forward 3]
    lset rows 10 0 0.0
    catch {judged $rows forward} message
    set message
} {adi: toggle: time runs back from 4.5e-10 s to 0 s}
test toggle-direction {an unknown direction fails} {
    catch {judged [waves forward 3] sideways} message
    set message
} {adi: toggle: no direction 'sideways'}
test toggle-missing-file {a missing waveform file fails} {
    catch {adi::ngspice::table [file join $root build tests none.txt] 5} message
    set message
} "adi: ngspice: no output [file join $root build tests none.txt]"

cleanupTests
