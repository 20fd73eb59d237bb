package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $root tests cases]
set corner [adi::corners::find [adi::corners::read [file join $root signoff adi.limits.toml]] typ_1p20V_25C]
set vdd [dict get $corner vdd]
set folder [file join $root build tests selector]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference) ? "ok" : "[format %.4g $value] against [format %.4g $reference]"}
}

# reader of the tgsel_energy bench
test selector-window {a window of fall, rise, fall and rise gives four edges} {
    set rows [adi::ngspice::table [file join $cases tgsel_window.txt] 4]
    lmap t [adi::selector::window $rows 1.2 0.5 12.5] {format %.1f $t}
} {1.5 4.5 7.5 10.5}
test selector-window-missing {a window with its last rise missing fails} {
    set rows [adi::ngspice::table [file join $cases tgsel_window_missing.txt] 4]
    failure {adi::selector::window $rows 1.2 0.5 12.5}
} {adi: selector: the phase crosses fall, rise, fall in the window, not fall, rise, fall, rise}
test selector-window-short {a window that ends before the last rise fails} {
    set rows [adi::ngspice::table [file join $cases tgsel_window.txt] 4]
    failure {adi::selector::window $rows 1.2 0.5 10.4}
} {adi: selector: the phase crosses fall, rise, fall in the window, not fall, rise, fall, rise}
test selector-window-late {a window that starts after the first fall fails} {
    set rows [adi::ngspice::table [file join $cases tgsel_window.txt] 4]
    failure {adi::selector::window $rows 1.2 1.6 12.5}
} {adi: selector: the phase crosses rise, fall, rise in the window, not fall, rise, fall, rise}
test selector-loss {the energy balance is read from the log} {
    adi::selector::loss [file join $cases tgsel_selected.out]
} 3.000000e-15
test selector-loss-garbled {a garbled energy in the log fails} {
    failure {adi::selector::loss [file join $cases tgsel_garbled.out]}
} {adi: ngspice: garbled value '3.0000q0e-15' of e}
test selector-loss-failed {a log with a failed measure fails} {
    failure {adi::selector::loss [file join $cases tgsel_failed.out]}
} {adi: ngspice: 'Error: measure  e  (INTEG) : out of interval'}
test selector-loss-missing {a missing log fails} {
    string match "adi: selector: no log *" [failure {adi::selector::loss [file join $cases tgsel_none.out]}]
} 1
test selector-ratio {the selected loss over two edges against the held one over four} {
    format %.4f [adi::selector::ratio [adi::selector::loss [file join $cases tgsel_selected.out]] \
        [adi::selector::loss [file join $cases tgsel_held.out]]]
} 1.5000
test selector-ratio-swapped {the held loss in the numerator gives another ratio} {
    format %.4f [adi::selector::ratio [adi::selector::loss [file join $cases tgsel_held.out]] \
        [adi::selector::loss [file join $cases tgsel_selected.out]]]
} 2.6667
test selector-ratio-zero {a held loss of zero fails} {
    failure {adi::selector::ratio 3e-15 0}
} {adi: selector: cannot take a ratio of '3e-15' to '0'}
test selector-ratio-least {the smallest positive held loss is taken} {
    format %.4g [adi::selector::ratio 3e-15 1e-21]
} 6e+06
test selector-swing {full swings on both rails give 100%} {
    set rows [adi::ngspice::table [file join $cases tgsel_window.txt] 4]
    format %.3f [adi::selector::swing $rows 1.2 4.0 6.0 9.0]
} 100.000

# the least of the four swings, found on either rail and either edge
proc swing_rows {y_low y_high y_end} {
    set rows {}
    foreach {t y} [list 0 $y_low 1 $y_low 2 $y_high 3 $y_high 4 $y_end 5 $y_end] {
        lappend rows [list $t 0 $y [expr {1.2 - $y}]]
    }
    return $rows
}
test selector-swing-rise {a short rise is the least swing} {
    format %.3f [adi::selector::swing [swing_rows 0.06 1.2 0.0] 1.2 0.5 2.5 4.5]
} 95.000
test selector-swing-fall {a short fall is the least swing} {
    format %.3f [adi::selector::swing [swing_rows 0.0 1.2 0.06] 1.2 0.5 2.5 4.5]
} 95.000
test selector-swing-complement {a complement rail that stops short is the least swing} {
    set rows {}
    foreach {t y y_n} {0 0 1.2 1 0 1.2 2 1.2 0.06 3 1.2 0.06 4 0 1.2 5 0 1.2} {
        lappend rows [list $t 0 $y $y_n]
    }
    format %.3f [adi::selector::swing $rows 1.2 0.5 2.5 4.5]
} 95.000
test selector-swing-outside {a time after the last sample fails} {
    failure {adi::selector::swing [swing_rows 0.0 1.2 0.0] 1.2 0.5 2.5 9.0}
} {adi: selector: no sample at 9.0}

# hand checks of the loss on the extracted netlists: R(v) from a DC sweep
# with the ends 1 mV apart, C(v) from a slow ramp of both ends, the loss
# from the energy balance of a cycle less the static power
proc simulate {name lines} {
    global folder corner
    set deck [join [list "* $name" [adi::ngspice::header $corner] {*}$lines] \n]
    return [adi::ngspice::run [file join $folder $name] "$deck\n"]
}

proc resistance {name circuit from to} {
    global folder vdd
    set steps 60
    simulate $name [list {*}$circuit "v$from $from 0 0" "e$to ${to}_ref 0 $from 0 1" "vprobe $to ${to}_ref 1m" \
        ".option reltol=1e-6" ".control" "set wr_singlescale" \
        "dc v$from 0 $vdd [expr {$vdd / $steps}]" "wrdata rv.txt i(vprobe)" "quit" ".endc" ".end"]
    set curve {}
    foreach row [adi::ngspice::table [file join $folder $name rv.txt] 2 [expr {$steps + 1}]] {
        lassign $row v current
        lappend curve $v [expr {1e-3 / abs($current)}]
    }
    return $curve
}

# capacitance: every listed node driven by one slow ramp, the nodes after
# the first through 1 Ohm, and the charge of each measured node
proc capacitance {name circuit nodes} {
    global folder vdd
    set slow 200e-9
    set ramp "pwl(0 0 10n 0 [expr {10e-9 + $slow}] $vdd)"
    set lines [list {*}$circuit "v[lindex $nodes 0] [lindex $nodes 0] 0 $ramp"]
    set charges {}
    set probes {}
    foreach node [lrange $nodes 1 end] {
        lappend lines "v${node}_drive ${node}_drive 0 $ramp" "r${node}_drive $node ${node}_drive 1"
        lappend charges "let q_$node = -i(v${node}_drive)"
        lappend probes "v($node)" "q_$node"
    }
    simulate $name [list {*}$lines ".option reltol=1e-6" ".control" "set wr_singlescale" \
        "tran 0.5n [expr {10e-9 + $slow}] 0 0.5n" {*}$charges "wrdata cv.txt [join $probes]" "quit" ".endc" ".end"]
    set rows [adi::ngspice::table [file join $folder $name cv.txt] [expr {1 + [llength $probes]}]]
    set curves {}
    for {set k 0} {$k < [llength $probes] / 2} {incr k} {
        set columns [lmap row $rows {list [lindex $row 0] [lindex $row [expr {1 + 2 * $k}]] [lindex $row [expr {2 + 2 * $k}]]}]
        lappend curves [adi::energy::capacitance $columns [expr {$vdd / $slow}] $vdd 11e-9 8]
    }
    return $curves
}

# loss: one cycle of a linear ramp of time T on the input, half the energy
# balance of every source less the static power at each level
proc loss {name circuit input sources ramp} {
    global vdd
    set hold [expr {2 * $ramp}]
    set stop [format %.8g [expr {3 * $hold + 2 * $ramp}]]
    set power "-([join [lmap source $sources {string cat "v($source)*i(v$source)"}] { + }])"
    set options ".option reltol=1e-6 abstol=1e-12 vntol=1e-8 chgtol=1e-18"
    set lines [list {*}$circuit "v$input $input 0 dc 0" $options ".control"]
    foreach {level value} [list low 0 high $vdd] {
        lappend lines "alter v$input dc = $value" "op" "let p = $power" "echo adi static_$level = \$&p"
    }
    lappend lines "quit" ".endc" ".end"
    set static [adi::ngspice::values [simulate ${name}_static $lines]]
    set output [simulate $name [list {*}$circuit [adi::energy::waveform v$input $input linear $vdd $ramp $hold] $options \
        ".control" "tran [format %.6g [expr {$ramp / 400}]] $stop 0 [format %.6g [expr {$ramp / 200}]]" \
        "let p = $power" "meas tran e integ p from=0 to=$stop" "echo adi e = \$&e" "quit" ".endc" ".end"]]
    set values [adi::ngspice::values $output]
    adi::ngspice::need $values e
    return [adi::energy::loss [dict get $values e] [dict get $static static_low] [dict get $static static_high] $ramp $hold]
}

proc sum {first second} {
    set result {}
    foreach {v a} $first {- b} $second {
        lappend result $v [expr {$a + $b}]
    }
    return $result
}

proc parallel {first second} {
    set result {}
    foreach {v a} $first {- b} $second {
        lappend result $v [expr {$a * $b / ($a + $b)}]
    }
    return $result
}

# adi_tgsel_x2 held on, 10 fF on each output
set tgsel [list ".include [file join $root build extracted adi_tgsel_x2.spice]" \
    "x1 ph ph_n h l h l y y_n vdd vss adi_tgsel_x2" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
    "vh h 0 $vdd" "vl l 0 0" "vph_n ph_n 0 0" "cy y 0 10f" "cy_n y_n 0 10f"]
set r_tgsel [resistance tgsel_r $tgsel ph y]
set c_tgsel [lindex [capacitance tgsel_c $tgsel {ph y}] 0]
set rc [expr {[adi::energy::average $r_tgsel $vdd] * [adi::energy::average $c_tgsel $vdd]}]
set ramp [expr {100 * $rc}]
set e_tgsel [loss tgsel_loss $tgsel ph {vdd ph ph_n h l} $ramp]
set hand_tgsel [adi::energy::linear $r_tgsel $c_tgsel $vdd $ramp]

test selector-hand {adi_tgsel_x2 held on loses C V^2 (R C / T) at 100 R C within 15%} {
    near $e_tgsel $hand_tgsel 0.15
} ok
test selector-hand-ramp {the hand value at twice the ramp time is no stand-in} {
    expr {[near $e_tgsel [adi::energy::linear $r_tgsel $c_tgsel $vdd [expr {2 * $ramp}]] 0.15] ne "ok"}
} 1
test selector-hand-resistance {the hand value with the resistance of the rail alone is no stand-in} {
    set rail [lmap {v r} $r_tgsel {list $v [lindex $r_tgsel 1]}]
    expr {[near $e_tgsel [adi::energy::linear [concat {*}$rail] $c_tgsel $vdd $ramp] 0.15] ne "ok"}
} 1

# adi_and2s_x1 with both switches held on, 10 fF on Y and Y_N and M bare
set and2s [list ".include [file join $root build extracted adi_and2s_x1.spice]" \
    "x1 a a_n c1 c1_n c2 c2_n m m_n y y_n vdd vss adi_and2s_x1" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
    "va_n a_n 0 0" "cy y 0 10f" "cy_n y_n 0 10f"]
set closed [list "vc1 c1 0 $vdd" "vc1_n c1_n 0 0" "vc2 c2 0 $vdd" "vc2_n c2_n 0 0"]
set r_first [resistance and2s_r1 [list {*}$and2s "vc1 c1 0 $vdd" "vc1_n c1_n 0 0" "vc2 c2 0 0" "vc2_n c2_n 0 $vdd"] a m]
set r_second [resistance and2s_r2 [list {*}$and2s "va a 0 0" "vc1 c1 0 0" "vc1_n c1_n 0 $vdd" "vc2 c2 0 $vdd" "vc2_n c2_n 0 0"] m y]
lassign [capacitance and2s_c [list {*}$and2s {*}$closed] {a m y}] c_m c_y
set rc [expr {([adi::energy::average $r_first $vdd] + [adi::energy::average $r_second $vdd]) * [adi::energy::average $c_y $vdd]}]
set ramp [expr {100 * $rc}]
set e_and2s [loss and2s_loss [list {*}$and2s {*}$closed] a {vdd a a_n c1 c1_n c2 c2_n} $ramp]
set hand_and2s [expr {[adi::energy::linear $r_first [sum $c_m $c_y] $vdd $ramp] + [adi::energy::linear $r_second $c_y $vdd $ramp]}]

test selector-series {adi_and2s_x1 loses the series form, R1 (C_M + C_Y)^2 + R2 C_Y^2, within 15%} {
    near $e_and2s $hand_and2s 0.15
} ok
test selector-series-parallel {the parallel form is no stand-in} {
    expr {[near $e_and2s [adi::energy::linear [parallel $r_first $r_second] [sum $c_m $c_y] $vdd $ramp] 0.15] ne "ok"}
} 1
test selector-series-ramp {the series form at twice the ramp time is no stand-in} {
    set half [expr {[adi::energy::linear $r_first [sum $c_m $c_y] $vdd [expr {2 * $ramp}]] + [adi::energy::linear $r_second $c_y $vdd [expr {2 * $ramp}]]}]
    expr {[near $e_and2s $half 0.15] ne "ok"}
} 1

# the enable arc and control capacitance of adi_tgsel_x2, which the arcs
# check leaves out because its legal expression ties CN and CP; one edge of
# all four control rails at 0.5 ns and 10 fF, PH at 1, Y starting at 0 and
# Y_N at its enabled level
set library [adi::liberty::read [file join $root lib adi_typ_1p20V_25C.lib]]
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
set ramp [expr {0.5e-9 / 0.6}]
set up "pwl(0 0 1n 0 [expr {1e-9 + $ramp}] $vdd)"
set down "pwl(0 $vdd 1n $vdd [expr {1e-9 + $ramp}] 0)"
set values [adi::ngspice::values [simulate tgsel_enable [list \
    ".include [file join $root build extracted adi_tgsel_x2.spice]" \
    "x1 ph ph_n cn cn_n cp cp_n y y_n vdd vss adi_tgsel_x2" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
    "vph ph 0 $vdd" "vph_n ph_n 0 0" "vcn cn 0 $up" "vcp cp 0 $up" "vcn_n cn_n 0 $down" "vcp_n cp_n 0 $down" \
    "cy y 0 10f" "cy_n y_n 0 10f" ".ic v(y)=0 v(y_n)=0" \
    ".control" "tran 1p 4n" \
    "meas tran delay trig v(cn) val=[expr {$vdd / 2}] rise=1 targ v(y) val=[expr {$vdd / 2}] rise=1" "echo adi delay = \$&delay" \
    "meas tran slew trig v(y) val=[expr {0.2 * $vdd}] rise=1 targ v(y) val=[expr {0.8 * $vdd}] rise=1" "echo adi slew = \$&slew" \
    "meas tran charge integ i(vcn) from=0.9n to=4n" "echo adi charge = \$&charge" \
    "quit" ".endc" ".end"]]]

test selector-enable-delay {the enable delay of CN to Y rising meets a second simulation within 5%} {
    near [dict get $values delay] [table_value adi_tgsel_x2 Y CN three_state_enable cell_rise 2 2] 0.05
} ok
test selector-enable-edge {the falling table is no stand-in for the rising one} {
    expr {[near [dict get $values delay] [table_value adi_tgsel_x2 Y CN three_state_enable cell_fall 2 2] 0.05] ne "ok"}
} 1
test selector-enable-transition {the enable transition of CN to Y rising meets a second simulation within 5%} {
    near [dict get $values slew] [table_value adi_tgsel_x2 Y CN three_state_enable rise_transition 2 2] 0.05
} ok

# the characteriser moves CN alone; with the whole group moving, PH at
# each level and the outputs settled there, CN takes the same charge
set charges {}
foreach level [list 0 $vdd] {
    set complement [expr {$vdd - $level}]
    set run [adi::ngspice::values [simulate tgsel_cn_$level [list \
        ".include [file join $root build extracted adi_tgsel_x2.spice]" \
        "x1 ph ph_n cn cn_n cp cp_n y y_n vdd vss adi_tgsel_x2" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        "vph ph 0 $level" "vph_n ph_n 0 $complement" "vcn cn 0 $up" "vcp cp 0 $up" "vcn_n cn_n 0 $down" "vcp_n cp_n 0 $down" \
        "cy y 0 1f" "cy_n y_n 0 1f" ".ic v(y)=$level v(y_n)=$complement" \
        ".control" "tran 1p 4n" "meas tran charge integ i(vcn) from=0.9n to=4n" "echo adi charge = \$&charge" \
        "quit" ".endc" ".end"]]]
    lappend charges [expr {abs([dict get $run charge]) / $vdd * 1e12}]
}
set pin [adi::liberty::child [adi::liberty::child $library cell adi_tgsel_x2] pin CN]
test selector-capacitance-cn {CN takes the charge the library gives it when the whole group moves, within 10%} {
    near [expr {([lindex $charges 0] + [lindex $charges 1]) / 2}] [dict get $pin attributes capacitance] 0.10
} ok
test selector-capacitance-moving {with the output moving through the edge the charge is no stand-in} {
    expr {[near [expr {abs([dict get $values charge]) / $vdd * 1e12}] [dict get $pin attributes capacitance] 0.10] ne "ok"}
} 1

# the models flag a control state that the legal expressions forbid
proc model_run {name cell ports sequence} {
    global root folder
    file mkdir [file join $folder $name]
    set lines [list "`timescale 1ns/10ps" "module bench;"]
    lappend lines "\treg [join $ports {, }];"
    lappend lines "\twire M, M_N, Y, Y_N;"
    set connections [lmap port $ports {string cat ".$port\($port\)"}]
    foreach output [expr {$cell eq "adi_and2s_x1" ? {M M_N Y Y_N} : {Y Y_N}}] {
        lappend connections ".$output\($output\)"
    }
    lappend lines "\t$cell dut ([join $connections {, }]);" "\tinitial begin"
    foreach step $sequence {
        lappend lines "\t\t[join [lmap {pin level} $step {string cat "$pin = $level;"}] { }] #1;"
    }
    lappend lines "\t\t\$display(\"done\");" "\t\t\$finish;" "\tend" "endmodule"
    set bench [file join $folder $name bench.v]
    set handle [open $bench w]
    puts $handle [join $lines \n]
    close $handle
    set binary [file join $folder $name bench.vvp]
    exec iverilog -o $binary $bench [file join $root verilog $cell.v]
    return [exec vvp -n $binary]
}

set legal {{A 1 A_N 0 C1 0 C1_N 1 C2 0 C2_N 1} {C1 1 C1_N 0} {C2 1 C2_N 0} {C1 0 C1_N 1} {C2 0 C2_N 1}}
set forbidden {{A 1 A_N 0 C1 0 C1_N 1 C2 0 C2_N 1} {C1 1} {C1_N 0} {C2_N 0} {C2 1 C2_N 1}}
foreach cell {adi_and2s_x1 adi_or2p_x1} {
    test selector-model-$cell-legal "$cell flags nothing in a legal sequence" {
        set output [model_run ${cell}_legal $cell {A A_N C1 C1_N C2 C2_N} $legal]
        list [string match "*forbidden*" $output] [string match "*done*" $output]
    } {0 1}
    test selector-model-$cell-forbidden "$cell flags a pair left at one level" {
        set output [model_run ${cell}_forbidden $cell {A A_N C1 C1_N C2 C2_N} $forbidden]
        list [regexp -all {forbidden control state} $output] [string match "*C1=1 C1_N=1*" $output] \
            [string match "*C2=0 C2_N=0*" $output]
    } {2 1 1}
}

cleanupTests
