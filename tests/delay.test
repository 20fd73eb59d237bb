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

# two index points at 4 ns slew and 3 fF, simulated again at a fiftieth of
# the characteriser's 20 ps step; each must stay within 1% of its table,
# and the same deck at a 0.77 ns step and reltol 1e-3 must not
proc table_point {corner pin related type kind i j} {
    global root
    set library [adi::liberty::read [file join $root lib adi_$corner.lib]]
    foreach timing [adi::liberty::children [adi::liberty::child [adi::liberty::child $library cell adi_esw_x1] pin $pin] timing] {
        if {[dict get $timing attributes related_pin] eq $related && [dict get $timing attributes timing_type] eq $type} {
            foreach table [dict get $timing groups] {
                if {[dict get $table kind] eq $kind} {
                    return [expr {[lindex [adi::liberty::values $table] $i $j] * 1e-9}]
                }
            }
        }
    }
    error "no $kind of $related to $pin ($type)"
}

# settled: the delay from trigger to target of adi_esw_x1 with 3 fF on each
# output, inputs as pwl lines with the level vdd in braces
proc settled {name corner_name sources measure {step 0.4p} {reltol 1e-4}} {
    global root
    set corner [adi::corners::find [adi::corners::read [file join $root signoff adi.limits.toml]] $corner_name]
    set vdd [dict get $corner vdd]
    set lines [list "* $name" [adi::ngspice::header $corner] \
        ".include [file join $root build extracted adi_esw_x1.spice]" \
        "xdut a a_n c c_n y y_n vdd vss adi_esw_x1" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        "cy y 0 3f" "cy_n y_n 0 3f" {*}[string map [list {{vdd}} $vdd] $sources] \
        ".option method=gear reltol=$reltol chgtol=1e-16" ".control" "tran $step 16n 0 $step" \
        "meas tran delay [string map [list {{half}} [expr {$vdd / 2}]] $measure]" \
        "echo adi delay = \$&delay" "quit" ".endc" ".end"]
    set values [adi::ngspice::values [adi::ngspice::run [file join $root build tests delay $name] "[join $lines \n]\n"]]
    return [dict get $values delay]
}

proc ratio {delay table} {
    expr {abs($delay / $table - 1) <= 0.01 ? "ok" : "ratio [format %.4f [expr {$delay / $table}]]"}
}

# C to Y_N falling at the slow corner, the output held at the other rail by
# a 1 S conductance let go when C starts, or 3.4 ns before with Y floating
set ramp [expr {4e-9 / 0.6}]
set enable [list \
    "va a 0 {vdd}" "va_n a_n 0 0" \
    "vc c 0 pwl(0 0 5.4n 0 [expr {5.4e-9 + $ramp}] {vdd})" \
    "vc_n c_n 0 pwl(0 {vdd} 5.4n {vdd} [expr {5.4e-9 + $ramp}] 0)"]
set enable_measure "trig v(c) val={half} rise=1 targ v(y_n) val={half} td=5.4n fall=1"
set enable_table [table_point slow_1p08V_125C Y_N C three_state_enable cell_fall 4 1]

test delay-enable-step {C to Y_N falling at 4 ns and 3 fF is settled in the characteriser's step} {
    ratio [settled enable_step slow_1p08V_125C [concat $enable \
        [list "by_n y_n 0 i=(v(y_n)-{vdd})*(time < 5.4n ? 1 : 0)" "by y 0 i=(v(y)-{vdd})*(time < 5.4n ? 1 : 0)"]] \
        $enable_measure] $enable_table
} ok
test delay-enable-start {the same delay with the output let go 3.4 ns early and Y floating} {
    ratio [settled enable_start slow_1p08V_125C [concat $enable \
        [list "by_n y_n 0 i=(v(y_n)-{vdd})*(time < 2n ? 1 : 0)"]] $enable_measure] $enable_table
} ok
test delay-enable-coarse {a 0.77 ns step is not settled, so the comparison can fail} {
    expr {[ratio [settled enable_coarse slow_1p08V_125C [concat $enable \
        [list "by_n y_n 0 i=(v(y_n)-{vdd})*(time < 2n ? 1 : 0)"]] $enable_measure 0.77n 1e-3] $enable_table] ne "ok"}
} 1

# A to Y falling at the typical corner through the closed switch
set pass [list \
    "vc c 0 {vdd}" "vc_n c_n 0 0" \
    "va a 0 pwl(0 {vdd} 3.4n {vdd} [expr {3.4e-9 + $ramp}] 0)" \
    "va_n a_n 0 pwl(0 0 3.4n 0 [expr {3.4e-9 + $ramp}] {vdd})"]
set pass_measure "trig v(a) val={half} fall=1 targ v(y) val={half} fall=1"
set pass_table [table_point typ_1p20V_25C Y A combinational cell_fall 4 1]

test delay-pass-step {A to Y falling at 4 ns and 3 fF is settled in the characteriser's step} {
    ratio [settled pass_step typ_1p20V_25C $pass $pass_measure] $pass_table
} ok
test delay-pass-coarse {a 0.77 ns step is not settled, so the comparison can fail} {
    expr {[ratio [settled pass_coarse typ_1p20V_25C $pass $pass_measure 0.77n 1e-3] $pass_table] ne "ok"}
} 1

cleanupTests
