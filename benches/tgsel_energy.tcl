set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require adi

set cell adi_tgsel_x2
set step 2e-9
set phase 5
set load 10e-15
set sine_segments 48

proc fail {message} {
    puts stderr "adi: tgsel_energy: $message"
    exit 1
}

if {[catch {adi::bench::setup tgsel_energy $argv [list $cell adi_flatch_x1]} setup]} {
    fail $setup
}
set header [dict get $setup header]
set vdd [dict get $setup vdd]
set folder [dict get $setup folder]

# Selections repeat every 12 steps, the least launch interval of the
# chain, and the window is the second of them, so that the line and the
# latch's inner nodes start it where a running chain leaves them and end
# it there.
set interval 12
set from [expr {($phase - 4 + $interval) * $step}]
set to [expr {($phase + 8 + $interval) * $step}]

# trapezoidal phase j at step u: rises in step j, high two steps, falls in
# step j+3, low two steps
proc trapezoid {j u} {
    global vdd
    set x [expr {fmod(fmod($u - $j, 6.0) + 6.0, 6.0)}]
    if {$x < 1} {
        return [expr {$vdd * $x}]
    } elseif {$x < 3} {
        return $vdd
    } elseif {$x < 4} {
        return [expr {$vdd * (4 - $x)}]
    }
    return 0.0
}

# sine phase j, whose rising half crosses the middle in the middle of step j
proc sine {j u} {
    global vdd
    return [expr {0.5 * $vdd * (1 + sin(2 * acos(-1.0) * ($u - $j - 0.5) / 6))}]
}

# a pulse of the chain that rises with phase k and falls with phase k+1,
# once every interval, and low elsewhere
proc pulse {shape k u} {
    global vdd interval
    set u [expr {$u - $interval * max(0, floor(($u - $k + 1) / $interval))}]
    if {$shape eq "trapezoid"} {
        set up $k
        set top [expr {$k + 1}]
        set down [expr {$k + 4}]
        set end [expr {$k + 5}]
    } else {
        set up [expr {$k - 1}]
        set top [expr {$k + 2}]
        set down [expr {$k + 3}]
        set end [expr {$k + 6}]
    }
    if {$u <= $up || $u >= $end} {
        return 0.0
    } elseif {$u < $top} {
        return [$shape $k $u]
    } elseif {$u <= $down} {
        return $vdd
    }
    return [$shape [expr {$k + 1}] $u]
}

# stimulus: a pwl of a level procedure over the run, sampled at the corners
# of every step and finer on sine edges
proc stimulus {name node shape level complement stop} {
    global step vdd sine_segments
    set count [expr {$shape eq "trapezoid" ? 1 : $sine_segments}]
    set points {}
    set last [expr {int(ceil($stop / $step))}]
    for {set k 0} {$k <= $last * $count} {incr k} {
        set u [expr {double($k) / $count}]
        set v [{*}$level $u]
        if {$complement} {
            set v [expr {$vdd - $v}]
        }
        lappend points [expr {$u * $step}] $v
    }
    return "$name $node 0 [adi::bench::pwl $points]"
}

# The rising selector takes the pulses that lead and lag the rise of the
# phase, s(j-1) on CN and s(j-3) on CP, and the falling selector those of
# the fall, s(j) and s(j+2). A floating latch holds the line between its
# edges, released by s(j-2) for the rise and s(j+1) for the fall, as in a
# chain stage. Held, the rising selector is closed throughout, the falling
# one open and the latch released.
proc deck {name shape mode} {
    global header setup cell vdd load phase step from to
    set stop [expr {$to + $step}]
    set lines [list "* tgsel_energy $name" $header {*}[adi::bench::includes $setup] \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        [stimulus vph ph $shape [list $shape $phase] 0 $stop] \
        [stimulus vph_n ph_n $shape [list $shape $phase] 1 $stop]]
    set controls {}
    foreach {selector cn cp} [list rise [expr {$phase - 1}] [expr {$phase - 3}] fall $phase [expr {$phase + 2}]] {
        foreach {pin k} [list cn $cn cp $cp] {
            set node ${selector}_$pin
            if {$mode eq "selected"} {
                lappend lines [stimulus v$node $node $shape [list pulse $shape $k] 0 $stop] \
                    [stimulus v${node}_n ${node}_n $shape [list pulse $shape $k] 1 $stop]
            } else {
                set on [expr {$selector eq "rise"}]
                lappend lines "v$node $node 0 [expr {$on ? $vdd : 0}]" "v${node}_n ${node}_n 0 [expr {$on ? 0 : $vdd}]"
            }
            lappend controls $node ${node}_n
        }
        lappend lines "x$selector ph ph_n ${selector}_cn ${selector}_cn_n ${selector}_cp ${selector}_cp_n y y_n vdd vss $cell"
    }
    foreach {pin k} [list d1 [expr {$phase - 2}] d2 [expr {$phase + 1}]] {
        if {$mode eq "selected"} {
            lappend lines [stimulus v$pin $pin $shape [list pulse $shape $k] 0 $stop] \
                [stimulus v${pin}_n ${pin}_n $shape [list pulse $shape $k] 1 $stop]
        } else {
            set on [expr {$pin eq "d1"}]
            lappend lines "v$pin $pin 0 [expr {$on ? $vdd : 0}]" "v${pin}_n ${pin}_n 0 [expr {$on ? 0 : $vdd}]"
        }
        lappend controls $pin ${pin}_n
    }
    lappend lines "xhold d1 d1_n d2 d2_n y y_n vdd vss adi_flatch_x1"
    lappend lines "cy y 0 [format %g $load]" "cy_n y_n 0 [format %g $load]"
    if {$mode eq "selected"} {
        lappend lines ".ic v(y)=0 v(y_n)=$vdd"
    } else {
        lappend lines ".ic v(y)=[$shape $phase 0] v(y_n)=[expr {$vdd - [$shape $phase 0]}]"
    }
    set power [list "v(vdd)*i(vvdd)" "v(ph)*i(vph)" "v(ph_n)*i(vph_n)"]
    foreach node $controls {
        lappend power "v($node)*i(v$node)"
    }
    lappend lines ".option reltol=1e-6 abstol=1e-12 vntol=1e-8 chgtol=1e-18" ".control" "set wr_singlescale" \
        "tran [format %.6g [expr {$step / 400}]] [format %.6g $stop] 0 [format %.6g [expr {$step / 200}]]" \
        "wrdata waves.txt v(ph) v(y) v(y_n)" \
        "let p = -([join $power { + }])" \
        "meas tran e integ p from=[format %.6g $from] to=[format %.6g $to]" "echo adi e = \$&e" \
        "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# run: one deck in its own folder, its loss over the window and its waves
proc run {name shape mode} {
    global folder vdd from to
    set path [file join $folder $name]
    if {[catch {adi::ngspice::run $path [deck $name $shape $mode]} output]} {
        fail $output
    }
    if {[catch {
        set e [adi::selector::loss [file join $path run.out]]
        set rows [adi::ngspice::table [file join $path waves.txt] 4]
        adi::selector::window $rows $vdd $from $to
    } message]} {
        fail "$name: $message"
    }
    return [list $e $rows]
}

lassign [run trapezoid trapezoid selected] e_selected rows
lassign [run held trapezoid held] e_held
lassign [run sine sine selected] e_sine
lassign [run sine_held sine held] e_sine_held

set before [expr {($phase + $interval) * $step}]
set top [expr {($phase + 2 + $interval) * $step}]
set after [expr {($phase + 5 + $interval) * $step}]
if {[catch {
    set ratio [adi::selector::ratio $e_selected $e_held]
    set sine_ratio [adi::selector::ratio $e_sine $e_sine_held]
    set swing [adi::selector::swing $rows $vdd $before $top $after]
} message]} {
    fail $message
}

puts [format "loss_aj = %.3f" [expr {$e_selected / 2 * 1e18}]]
puts [format "held_loss_aj = %.3f" [expr {$e_held / 4 * 1e18}]]
puts [format "fullon_ratio = %.4f" $ratio]
puts [format "swing_pct = %.3f" $swing]
puts [format "sine_loss_aj = %.3f" [expr {$e_sine / 2 * 1e18}]]
puts [format "sine_held_loss_aj = %.3f" [expr {$e_sine_held / 4 * 1e18}]]
puts [format "sine_fullon_ratio = %.4f" $sine_ratio]
