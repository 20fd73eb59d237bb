package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set vdd 1.2
set step 2e-9
set start 12e-9
set stages 4
set launches {0 12}

# waveforms of an ideal chain; a stage may be scaled, shifted by whole
# steps, or given another stage's pulses
proc waves {{scale {}} {shift {}} {swap {}}} {
    global vdd step start stages launches
    set rows {}
    set stop [expr {$start + 30 * $step}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step / 20}]} {
        set row [list $t]
        for {set i 0} {$i < $stages} {incr i} {
            set k [expr {[dict exists $swap $i] ? [dict get $swap $i] : $i}]
            set k [expr {$k + ([dict exists $shift $i] ? [dict get $shift $i] : 0)}]
            set v 0.0
            foreach launch $launches {
                set x [expr {($t - $start) / $step - $launch - $k}]
                set v [expr {max($v, min(1.0, max(0.0, min($x, 5.0 - $x))))}]
            }
            set v [expr {$v * $vdd * ([dict exists $scale $i] ? [dict get $scale $i] : 1.0)}]
            lappend row $v [expr {$vdd - $v}]
        }
        lappend rows $row
    }
    return $rows
}
proc judged {rows} {
    global vdd step start stages launches
    adi::chain::order $rows $stages $vdd $step $start $launches $start
}

test chain-ideal {an ideal chain has no fault} {
    judged [waves]
} {}
test chain-swing-inside {a pulse at 95.1% of the swing passes} {
    judged [waves {2 0.951}]
} {}
test chain-swing-short {a pulse at 94.9% of the swing fails} {
    llength [judged [waves {2 0.949}]]
} 2
test chain-late {a stage one step late fails} {
    lindex [judged [waves {} {3 1}]] 0
} {s3 rise at 2.1e-08 s, expected 1.9e-08 s}
test chain-swapped {two stages in swapped order fail} {
    llength [judged [waves {} {} {1 2 2 1}]]
} 16
test chain-missing-pulse {a stage that never pulses fails} {
    judged [waves {3 0.0}]
} {{s3 rises 0 and falls 0 times for 2 launches}}
test chain-garbled {a garbled value fails} {
    set rows [waves]
    lset rows 10 3 1.2.0
    catch {judged $rows} message
    set message
} {adi: chain: garbled value '1.2.0'}
test chain-short-row {a row cut short fails} {
    set rows [waves]
    lset rows 10 [lrange [lindex $rows 10] 0 end-1]
    catch {judged $rows} message
    set message
} {adi: chain: a row of 8 values where 9 are expected}
test chain-truncated {a waveform that ends before the judging starts fails} {
    catch {judged [lrange [waves] 0 100]} message
    set message
} {adi: chain: the waveform ends before the judging starts}
test chain-missing-file {a missing waveform file fails} {
    catch {adi::ngspice::table [file join $root build tests none.txt] 9} message
    set message
} "adi: ngspice: no output [file join $root build tests none.txt]"

cleanupTests
