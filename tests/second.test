package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# figures that signoff does not simulate again, each against a second
# simulation written apart from the characteriser
set corner [adi::corners::find [adi::corners::read [file join $root signoff adi.limits.toml]] typ_1p20V_25C]
set vdd [dict get $corner vdd]
set library [adi::liberty::read [file join $root lib adi_typ_1p20V_25C.lib]]
set folder [file join $root build tests second]

proc table_value {cell pin related type kind i j} {
    global library
    set output [adi::liberty::child [adi::liberty::child $library cell $cell] pin $pin]
    foreach timing [adi::liberty::children $output timing] {
        if {[dict get $timing attributes related_pin] eq $related && [dict get $timing attributes timing_type] eq $type} {
            foreach table [dict get $timing groups] {
                if {[dict get $table kind] eq $kind} {
                    return [expr {[lindex [adi::liberty::values $table] $i $j] * 1e-9}]
                }
            }
        }
    }
    error "no $kind of $related to $pin ($type) in $cell"
}

proc simulate {name lines} {
    global folder corner
    set deck [join [list "* $name" [adi::ngspice::header $corner] {*}$lines] \n]
    return [adi::ngspice::values [adi::ngspice::run [file join $folder $name] "$deck\n"]]
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference) ? "ok" : "[format %.4g $value] against [format %.4g $reference]"}
}

# disable of adi_esw_x1: Y at 1 opens from C falling over a 0.5 ns slew into
# 10 fF and a 10 kOhm pull to 0
set ramp [expr {0.5e-9 / 0.6}]
set values [simulate disable [list \
    ".include [file join $root build extracted adi_esw_x1.spice]" \
    "x1 a a_n c c_n y y_n vdd vss adi_esw_x1" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
    "va a 0 $vdd" "va_n a_n 0 0" \
    "vc c 0 pwl(0 $vdd 1n $vdd [expr {1e-9 + $ramp}] 0)" "vc_n c_n 0 pwl(0 0 1n 0 [expr {1e-9 + $ramp}] $vdd)" \
    "cy y 0 10f" "cy_n y_n 0 10f" "rpull y 0 10k" "rpull_n y_n vdd 10k" \
    ".control" "tran 2p 6n" \
    "meas tran before find v(y) at=1n" "echo adi before = \$&before" \
    "let edge = before - [expr {0.1 * $vdd}]" \
    "meas tran delay trig v(c) val=[expr {$vdd / 2}] fall=1 targ v(y) val=\$&edge fall=1" "echo adi delay = \$&delay" \
    "let low = before * 0.8" "let high = before * 0.2" \
    "meas tran slew trig v(y) val=\$&low fall=1 targ v(y) val=\$&high fall=1" "echo adi slew = \$&slew" \
    "quit" ".endc" ".end"]]

test second-disable-delay {the disable delay of C to Y falling meets a second simulation within 5%} {
    near [dict get $values delay] [table_value adi_esw_x1 Y C three_state_disable cell_fall 2 2] 0.05
} ok
test second-disable-edge {the rising table is no stand-in for the falling one} {
    expr {[near [dict get $values delay] [table_value adi_esw_x1 Y C three_state_disable cell_rise 2 2] 0.05] ne "ok"}
} 1
test second-disable-transition {the disable transition of C to Y falling meets a second simulation within 5%} {
    near [dict get $values slew] [table_value adi_esw_x1 Y C three_state_disable fall_transition 2 2] 0.05
} ok

# capacitance of a holder's line, small-signal at mid-swing against the
# charge over the whole swing of the Liberty view; a factor of 2 is outside 30%
set cell [adi::liberty::child $library cell adi_flatch_x1]
set values [simulate capacitance [list \
    ".include [file join $root build extracted adi_flatch_x1.spice]" \
    "x1 d1 d1_n d2 d2_n y y_n vdd vss adi_flatch_x1" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
    "vd1 d1 0 $vdd" "vd1_n d1_n 0 0" "vd2 d2 0 0" "vd2_n d2_n 0 $vdd" \
    "vy y 0 dc [expr {$vdd / 2}] ac 1" "vy_n y_n 0 [expr {$vdd / 2}]" \
    ".control" "ac lin 1 1meg 1meg" "let c = -imag(i(vy)) / (2 * pi * 1e6)" \
    "echo adi c = \$&c" "quit" ".endc" ".end"]]
test second-holder-capacitance {Y of adi_flatch_x1 released meets an AC simulation within 30%} {
    near [dict get $values c] [expr {[dict get [adi::liberty::child $cell pin Y] attributes capacitance] * 1e-12}] 0.3
} ok

# leakage of the latch holding Y at 0, from an operating point
set values [simulate leakage [list \
    ".include [file join $root build extracted adi_flatch_x1.spice]" \
    "x1 d1 d1_n d2 d2_n y y_n vdd vss adi_flatch_x1" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
    "vd1 d1 0 0" "vd1_n d1_n 0 $vdd" "vd2 d2 0 0" "vd2_n d2_n 0 $vdd" \
    ".nodeset v(y)=0 v(y_n)=$vdd" ".control" "op" \
    "let p = -(v(vdd)*i(vvdd) + v(d1_n)*i(vd1_n) + v(d2_n)*i(vd2_n))" \
    "echo adi p = \$&p" "quit" ".endc" ".end"]]
test second-holder-leakage {the held state of adi_flatch_x1 leaks as its Liberty view says, within 5%} {
    set held {}
    foreach group [adi::liberty::children $cell leakage_power] {
        if {[dict get $group attributes when] eq "!D1 & D1_N & !D2 & D2_N"} {
            set held [expr {[dict get $group attributes value] * 1e-12}]
        }
    }
    near [dict get $values p] $held 0.05
} ok

cleanupTests
