set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require adi

set cell adi_esw_x1
set load 10e-15
set multiples {20 40 80 160 320 500}
set sine_segments 256

proc fail {message} {
    puts stderr "adi: esw_energy: $message"
    exit 1
}

if {[catch {adi::bench::setup esw_energy $argv [list $cell]} setup]} {
    fail $setup
}
set header [dict get $setup header]
set vdd [dict get $setup vdd]
set folder [dict get $setup folder]

proc circuit {} {
    global header setup cell vdd load
    return [join [list "* esw_energy" $header {*}[adi::bench::includes $setup] \
        "xdut a a_n c c_n y y_n vdd vss $cell" \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" "vc c 0 $vdd" "vc_n c_n 0 0" "va_n a_n 0 0" \
        "cload y 0 [format %g $load]"] \n]
}

proc session {name lines} {
    global folder
    if {[catch {adi::ngspice::run [file join $folder $name] "[join $lines \n]\n"} output]
            || [catch {adi::ngspice::values $output} message]} {
        fail [expr {[info exists message] ? $message : $output}]
    }
    return $output
}

proc table {path columns {count ""}} {
    if {[catch {adi::ngspice::table $path $columns $count} rows]} {
        fail $rows
    }
    return $rows
}

# R(v): both ends of the switch at v, 1 mV apart
set steps 60
set lines [list [circuit] "va a 0 0" "ey y_ref 0 a 0 1" "vprobe y y_ref 1m" \
    ".option reltol=1e-6" ".control" "set wr_singlescale" \
    "dc va 0 [format %g $vdd] [format %g [expr {$vdd / $steps}]]" \
    "wrdata [file join $folder r rv.txt] i(vprobe)" "quit" ".endc" ".end"]
session r $lines
set resistance {}
foreach row [table [file join $folder r rv.txt] 2 [expr {$steps + 1}]] {
    lassign $row v current
    lappend resistance $v [expr {1e-3 / abs($current)}]
}

# C(v): both ends driven by one slow ramp, the far side's current over dv/dt
set slow 200e-9
set lines [list [circuit] "va a 0 pwl(0 0 10n 0 [format %g [expr {10e-9 + $slow}]] $vdd)" \
    "vy y_drive 0 pwl(0 0 10n 0 [format %g [expr {10e-9 + $slow}]] $vdd)" "rdrive y y_drive 1" \
    ".option reltol=1e-6" ".control" "set wr_singlescale" \
    "tran 0.5n [format %g [expr {10e-9 + $slow}]] 0 0.5n" \
    "let charge = -i(vy)" "wrdata [file join $folder c cv.txt] v(y) charge" "quit" ".endc" ".end"]
session c $lines
if {[catch {adi::energy::capacitance [table [file join $folder c cv.txt] 3] [expr {$vdd / $slow}] $vdd 11e-9 8} capacitance]} {
    fail $capacitance
}

set r_avg [adi::energy::average $resistance $vdd]
set c_avg [adi::energy::average $capacitance $vdd]
set rc [expr {$r_avg * $c_avg}]

set power "-(v(a)*i(va) + v(a_n)*i(va_n) + v(c)*i(vc) + v(c_n)*i(vc_n) + v(vdd)*i(vvdd))"
set options ".option reltol=1e-6 abstol=1e-12 vntol=1e-8 chgtol=1e-18"

# static dissipation at each level, to be taken off the cycle balance
set lines [list [circuit] "va a 0 dc 0" $options ".control"]
foreach {name level} [list low 0 high $vdd] {
    lappend lines "alter va dc = $level" "op" "let p = $power" "echo adi static_$name = \$&p"
}
lappend lines "quit" ".endc" ".end"
set values [adi::ngspice::values [session static $lines]]

set runs {}
foreach shape {linear sine} {
    foreach multiple $multiples {
        set ramp [expr {$multiple * $rc}]
        set hold [expr {max($ramp, 50 * $rc)}]
        set stop [format %.8g [expr {3 * $hold + 2 * $ramp}]]
        lappend runs [list $shape $multiple $ramp $hold]
        set lines [list [circuit] [adi::energy::waveform va a $shape $vdd $ramp $hold $sine_segments] $options ".control" \
            "tran [format %.6g [expr {$ramp / 400}]] $stop 0 [format %.6g [expr {$ramp / 200}]]" \
            "let p = $power" "meas tran e_cycle integ p from=0 to=$stop" \
            "echo adi cycle_${shape}_$multiple = \$&e_cycle" "quit" ".endc" ".end"]
        set values [dict merge $values [adi::ngspice::values [session ${shape}_$multiple $lines]]]
    }
}
set keys {static_low static_high}
foreach run $runs {
    lappend keys cycle_[lindex $run 0]_[lindex $run 1]
}
if {[catch {adi::ngspice::need $values $keys} message]} {
    fail $message
}

# loss per edge: half the cycle balance less the static dissipation
set report [open [file join $folder energy.csv] w]
puts $report "shape,multiple,ramp_ns,measured_aJ,reference_aJ,error_pct"
set measured {linear {} sine {}}
set reference {linear {} sine {}}
set ramps {}
set p_low [dict get $values static_low]
set p_high [dict get $values static_high]
foreach run $runs {
    lassign $run shape multiple ramp hold
    set cycle [dict get $values cycle_${shape}_$multiple]
    set loss [adi::energy::loss $cycle $p_low $p_high $ramp $hold]
    set ideal [adi::energy::$shape $resistance $capacitance $vdd $ramp]
    dict lappend measured $shape $loss
    dict lappend reference $shape $ideal
    if {$shape eq "linear"} {
        lappend ramps $ramp
    }
    puts $report [format "%s,%d,%.4f,%.4f,%.4f,%.2f" $shape $multiple [expr {$ramp * 1e9}] \
        [expr {$loss * 1e18}] [expr {$ideal * 1e18}] [expr {100.0 * ($loss - $ideal) / $ideal}]]
}
close $report

set linear_error [adi::energy::error_pct [dict get $measured linear] [dict get $reference linear]]
set sine_error [adi::energy::error_pct [dict get $measured sine] [dict get $reference sine]]
set fall [expr {max([adi::energy::fall_ratio $ramps [dict get $measured linear]], \
    [adi::energy::fall_ratio $ramps [dict get $measured sine]])}]

puts [format "r_avg_kohm = %.4f" [expr {$r_avg / 1e3}]]
puts [format "c_avg_ff = %.4f" [expr {$c_avg * 1e15}]]
puts [format "static_low_nw = %.6g" [expr {$p_low * 1e9}]]
puts [format "static_high_nw = %.6g" [expr {$p_high * 1e9}]]
puts [format "linear_error_pct = %.3f" $linear_error]
puts [format "sine_error_pct = %.3f" $sine_error]
puts [format "fall_ratio = %.4f" $fall]
