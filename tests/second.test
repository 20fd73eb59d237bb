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

# loss of adi_tff_x1 per output period at 4 ns edges, which is slow against
# R C, against R_avg V^2 / T times the sum of C^2 over the two transitions
# of each switched net; C is the net's wiring in the RC netlist and the
# device capacitance of the pins on it, which is a part's Liberty pin
# capacitance less the part's own wiring on that pin, the reset's twice
# that of adi_hsw0_x1, and a factor of 2 is outside 40%
set loads {
    Q {adi_esw_x1 Y adi_esw_x1 Y adi_hsw1_x1 Y adi_hsw0_x1 Y adi_hsw0_x1 Y adi_hsw0_x1 Y
        adi_esw_x1 C adi_esw_x1 C_N adi_hsw0_x1 C_N adi_hsw0_x1 C}
    Q_N {adi_esw_x1 Y_N adi_esw_x1 Y_N adi_hsw1_x1 Y_N adi_hsw0_x1 Y_N adi_hsw0_x1 Y_N adi_hsw0_x1 Y_N
        adi_esw_x1 C_N adi_esw_x1 C adi_hsw0_x1 C adi_hsw0_x1 C_N}
    QB {adi_esw_x1 Y adi_esw_x1 Y adi_hsw1_x1 Y adi_hsw0_x1 Y adi_hsw0_x1 Y adi_hsw0_x1 Y
        adi_esw_x1 C_N adi_esw_x1 C adi_hsw0_x1 C adi_hsw0_x1 C_N}
    QB_N {adi_esw_x1 Y_N adi_esw_x1 Y_N adi_hsw1_x1 Y_N adi_hsw0_x1 Y_N adi_hsw0_x1 Y_N adi_hsw0_x1 Y_N
        adi_esw_x1 C adi_esw_x1 C_N adi_hsw0_x1 C_N adi_hsw0_x1 C}
    sa {adi_esw_x1 Y adi_hsw0_x1 Y adi_esw_x1 C adi_hsw0_x1 C}
    sa_n {adi_esw_x1 Y_N adi_hsw0_x1 Y_N adi_esw_x1 C_N adi_hsw0_x1 C_N}
    sb {adi_esw_x1 Y adi_hsw0_x1 Y adi_esw_x1 C adi_hsw1_x1 C}
    sb_n {adi_esw_x1 Y_N adi_hsw0_x1 Y_N adi_esw_x1 C_N adi_hsw1_x1 C_N}
    sc {adi_esw_x1 Y adi_hsw0_x1 Y adi_esw_x1 C adi_hsw1_x1 C}
    sc_n {adi_esw_x1 Y_N adi_hsw0_x1 Y_N adi_esw_x1 C_N adi_hsw1_x1 C_N}
    sd {adi_esw_x1 Y adi_hsw0_x1 Y adi_esw_x1 C adi_hsw0_x1 C}
    sd_n {adi_esw_x1 Y_N adi_hsw0_x1 Y_N adi_esw_x1 C_N adi_hsw0_x1 C_N}
}

# wiring of each net of a cell's RC netlist, a coupling capacitor counted
# on both of its nets
proc wiring {cell} {
    global root
    set result {}
    set handle [open [file join $root build extracted $cell.spice]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            set a [regsub {__.*} $a {}]
            set b [regsub {__.*} $b {}]
            if {$a ne $b} {
                foreach net [list $a $b] {
                    set before [expr {[dict exists $result $net] ? [dict get $result $net] : 0.0}]
                    dict set result $net [expr {$before + $value}]
                }
            }
        }
    }
    close $handle
    return $result
}
set wiring [wiring adi_tff_x1]
foreach part {adi_esw_x1 adi_hsw0_x1 adi_hsw1_x1} {
    dict set part_wiring $part [wiring $part]
}

proc hand_loss {edge {pins devices}} {
    global loads wiring part_wiring library vdd resistance
    set sum 0.0
    dict for {net pins_on} $loads {
        set c [dict get $wiring $net]
        foreach {cell pin} $pins_on {
            set pin_capacitance [dict get [adi::liberty::child [adi::liberty::child $library cell $cell] pin $pin] attributes capacitance]
            set own [expr {$pins eq "devices" ? [dict get $part_wiring $cell $pin] : 0.0}]
            set c [expr {$c + $pin_capacitance * 1e-12 - $own}]
        }
        set sum [expr {$sum + 2 * $c * $c}]
    }
    return [expr {[adi::energy::average $resistance $vdd] * $vdd * $vdd / $edge * $sum}]
}

# R(v) of the closed switch with both ends at v, 1 mV apart
set values [simulate resistance [list \
    ".include [file join $root build extracted adi_esw_x1.spice]" \
    "xdut a a_n c c_n y y_n vdd vss adi_esw_x1" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
    "vc c 0 $vdd" "vc_n c_n 0 0" "va_n a_n 0 0" "va a 0 0" "ey y_ref 0 a 0 1" "vprobe y y_ref 1m" \
    ".control" "set wr_singlescale" "dc va 0 $vdd [expr {$vdd / 60}]" \
    "wrdata [file join $folder resistance rv.txt] i(vprobe)" "quit" ".endc" ".end"]]
set resistance {}
foreach row [adi::ngspice::table [file join $folder resistance rv.txt] 2 61] {
    lappend resistance [lindex $row 0] [expr {1e-3 / abs([lindex $row 1])}]
}

set saved $argv
set argv typ_1p20V_25C
source [file join $root benches tff_toggle.tcl]
set argv $saved
lassign [run second_4ns 4e-9 forward 1] measured counted

test second-tff-counts {the run of the comparison counts forward} {
    set counted
} 1
test second-tff-loss {the loss per output period at 4 ns edges meets R_avg V^2 / T times the sum of C^2 within 40%} {
    near $measured [hand_loss 4e-9] 0.4
} ok
test second-tff-loss-pins {the same with whole Liberty pin capacitances, the parts' own wiring counted twice} {
    near $measured [hand_loss 4e-9 whole] 0.4
} ok
test second-tff-edge {the same sum at 2 ns edges is no stand-in for 4 ns} {
    expr {[near $measured [hand_loss 2e-9] 0.4] ne "ok"}
} 1

cleanupTests
