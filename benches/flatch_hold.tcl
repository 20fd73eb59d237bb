set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require adi

set load 10e-15
set ramp 2e-9
set wait 1e-6

proc fail {message} {
    puts stderr "adi: flatch_hold: $message"
    exit 1
}

if {[catch {adi::bench::setup flatch_hold $argv {adi_flatch_x1 adi_esw_x1}} setup]} {
    fail $setup
}
set header [dict get $setup header]
set vdd [dict get $setup vdd]
set folder [dict get $setup folder]

proc level {bit} {
    global vdd
    return [expr {$bit ? $vdd : 0}]
}

# pwl text of a pin given as time level pairs, with straight edges of one ramp
proc steps {pairs} {
    global ramp
    set points {}
    set last ""
    foreach {time value} $pairs {
        if {$last ne ""} {
            lappend points [format %.6g $time] $last
        }
        lappend points [format %.6g [expr {$time + ($last eq "" ? 0 : $ramp)}]] $value
        set last $value
    }
    return "pwl([join $points])"
}

# a line driven by adi_esw_x1 from A and held by adi_flatch_x1
proc deck {name sources latch stop measures} {
    global header setup load vdd
    set lines [list "* flatch_hold $name" $header {*}[adi::bench::includes $setup]]
    lappend lines "xswitch a a_n c c_n y y_n vdd vss adi_esw_x1"
    if {$latch} {
        lappend lines "xlatch d1 d1_n d2 d2_n y y_n vdd vss adi_flatch_x1"
    }
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0" "cy y 0 $load" "cy_n y_n 0 $load"
    dict for {pin pairs} $sources {
        lappend lines "v$pin $pin 0 [steps $pairs]"
        if {$pin in {a c d1 d2}} {
            set complement [lmap {t v} $pairs {list $t [expr {$vdd - $v}]}]
            lappend lines "v${pin}_n ${pin}_n 0 [steps [concat {*}$complement]]"
        }
    }
    lappend lines ".option reltol=1e-6 abstol=1e-12 vntol=1e-8 chgtol=1e-18" ".control" \
        "tran [format %.6g [expr {$stop / 4000}]] [format %.6g $stop]" {*}$measures "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc run {name text} {
    global folder
    if {[catch {adi::ngspice::values [adi::ngspice::run [file join $folder $name] $text]} values]} {
        fail $values
    }
    return $values
}

# hold: set the line through the switch, close the latch, open the switch
# and read both rails a microsecond later
set hold_ok 1
foreach bit {1 0} {
    set sources [dict create \
        a [list 0 [level $bit]] \
        c [list 0 [level 1] 20e-9 [level 0]] \
        d1 [list 0 [level 1] 10e-9 [level 0]] \
        d2 [list 0 [level 0]]]
    set stop [expr {30e-9 + $wait}]
    set values [run hold_$bit [deck hold_$bit $sources 1 $stop [list \
        "meas tran y find v(y) at=[format %.6g $stop]" "echo adi y = \$&y" \
        "meas tran y_n find v(y_n) at=[format %.6g $stop]" "echo adi y_n = \$&y_n"]]]
    if {[catch {adi::ngspice::need $values {y y_n}} message]} {
        fail $message
    }
    set y [dict get $values y]
    set y_n [dict get $values y_n]
    set held [adi::judge::held $bit $y $y_n $vdd]
    puts [format "hold_%d_y_v = %.4f" $bit $y]
    puts [format "hold_%d_y_n_v = %.4f" $bit $y_n]
    set hold_ok [expr {$hold_ok && $held}]
}

# release: one cycle of A through the closed switch, the latch released by
# one input, both, or neither; loss is the cycle balance of every source
set power "-(v(a)*i(va) + v(a_n)*i(va_n) + v(c)*i(vc) + v(c_n)*i(vc_n) + v(d1)*i(vd1) + v(d1_n)*i(vd1_n) + v(d2)*i(vd2) + v(d2_n)*i(vd2_n) + v(vdd)*i(vvdd))"
set stop 60e-9
set energy {}
foreach {name d1 d2} {both 1 1 d1 1 0 d2 0 1 neither 0 0} {
    set sources [dict create a [list 0 0 10e-9 $vdd 30e-9 0] c [list 0 $vdd] \
        d1 [list 0 [level $d1]] d2 [list 0 [level $d2]]]
    set values [run release_$name [deck release_$name $sources 1 $stop [list \
        "let p = $power" "meas tran e integ p from=0 to=[format %.6g $stop]" "echo adi e = \$&e" \
        "meas tran top max v(y) from=10n to=30n" "echo adi top = \$&top" \
        "meas tran bottom min v(y_n) from=10n to=30n" "echo adi bottom = \$&bottom"]]]
    if {[catch {adi::ngspice::need $values {e top bottom}} message]} {
        fail $message
    }
    dict set energy $name [dict get $values e]
    dict set swing $name [expr {100.0 * min([dict get $values top], $vdd - [dict get $values bottom]) / $vdd}]
}

set both [dict get $energy both]
if {$both <= 0} {
    fail "the loss with the latch released by both inputs is not positive"
}
set release_ok 1
foreach name {d1 d2} {
    set ratio [expr {[dict get $energy $name] / $both}]
    puts [format "release_%s_ratio = %.4f" $name $ratio]
    puts [format "release_%s_swing_pct = %.2f" $name [dict get $swing $name]]
    set release_ok [expr {$release_ok && [adi::judge::released $ratio [dict get $swing $name]]}]
}
puts [format "held_ratio = %.4f" [expr {[dict get $energy neither] / $both}]]
puts [format "release_both_aj = %.3f" [expr {$both * 1e18}]]
puts "hold_ok = $hold_ok"
puts "release_ok = $release_ok"
