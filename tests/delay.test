package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# the slowest, most loaded point of A to Y rising at the typical corner
set library [adi::liberty::read [file join $root lib adi_typ_1p20V_25C.lib]]
set cell [adi::liberty::child $library cell adi_esw_x1]
set output [adi::liberty::child $cell pin Y]
foreach timing [adi::liberty::children $output timing] {
    if {[dict get $timing attributes related_pin] eq "A"} {
        foreach table [dict get $timing groups] {
            if {[dict get $table kind] eq "cell_rise"} {
                set delay [expr {[lindex [adi::liberty::values $table] end end] * 1e-9}]
                set loads [split [string map {" " ""} [lindex [dict get $table complex index_2] 0]] ,]
                set load [expr {[lindex $loads end] * 1e-12}]
            }
        }
    }
}
set near_side [expr {[dict get $output attributes capacitance] * 1e-12}]

# R(v) of the closed switch with both ends at v, 1 mV apart
set corner [adi::corners::find [adi::corners::read [file join $root signoff adi.limits.toml]] typ_1p20V_25C]
set vdd [dict get $corner vdd]
set deck [join [list "* switch resistance" [adi::ngspice::header $corner] \
    ".include [file join $root build extracted adi_esw_x1.spice]" \
    "xdut a a_n c c_n y y_n vdd vss adi_esw_x1" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
    "vc c 0 $vdd" "vc_n c_n 0 0" "va_n a_n 0 0" "va a 0 0" "ey y_ref 0 a 0 1" "vprobe y y_ref 1m" \
    ".control" "set wr_singlescale" "dc va 0 $vdd [expr {$vdd / 60}]" \
    "wrdata [file join $root build tests delay rv.txt] i(vprobe)" "quit" ".endc" ".end"] \n]
adi::ngspice::run [file join $root build tests delay] "$deck\n"
set resistance {}
foreach row [adi::ngspice::table [file join $root build tests delay rv.txt] 2 61] {
    lappend resistance [lindex $row 0] [expr {1e-3 / abs([lindex $row 1])}]
}

# a ramp of 16.7 ns is slow against RC, so the output lags by R C taken at
# the 50% crossing; a factor of 2 is outside 25%
test delay-rc-mid {A to Y delay is the RC lag through R(V/2)} {
    set hand [expr {[adi::energy::at $resistance [expr {$vdd / 2}]] * ($load + $near_side)}]
    set ratio [expr {$delay / $hand}]
    expr {$ratio > 0.75 && $ratio < 1.25 ? "ok" : "table [format %.4g $delay] s, hand [format %.4g $hand] s"}
} ok
test delay-rc-average {A to Y delay is the RC lag through R_avg} {
    set hand [expr {[adi::energy::average $resistance $vdd] * ($load + $near_side)}]
    set ratio [expr {$delay / $hand}]
    expr {$ratio > 0.75 && $ratio < 1.25 ? "ok" : "table [format %.4g $delay] s, hand [format %.4g $hand] s"}
} ok

cleanupTests
