package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set pi [expr {acos(-1.0)}]
proc flat {value swing} {
    return [list 0.0 $value [expr {$swing / 2}] $value $swing $value]
}
proc near {value hand tolerance} {
    expr {abs($value - $hand) <= $tolerance * abs($hand)}
}

# constant resistor and capacitor against the hand values
set r 10e3
set c 10e-15
set v 1.2
set t 10e-9
set hand [expr {$c * $v * $v * $r * $c / $t}]

test energy-linear-hand {linear reference is C V^2 RC/T} {
    near [adi::energy::linear [flat $r $v] [flat $c $v] $v $t] $hand 1e-4
} 1
test energy-sine-hand {sine reference is pi^2/8 times the linear one} {
    near [adi::energy::sine [flat $r $v] [flat $c $v] $v $t] [expr {$pi * $pi / 8 * $hand}] 1e-4
} 1
test energy-double-resistance {twice the resistance misses the hand value} {
    near [adi::energy::linear [flat [expr {2 * $r}] $v] [flat $c $v] $v $t] $hand 0.02
} 0
test energy-swapped-shape {the sine reference misses the linear hand value} {
    near [adi::energy::sine [flat $r $v] [flat $c $v] $v $t] $hand 0.02
} 0
test energy-swapped-shape-back {the linear reference misses the sine hand value} {
    near [adi::energy::linear [flat $r $v] [flat $c $v] $v $t] [expr {$pi * $pi / 8 * $hand}] 0.02
} 0
test energy-average {swing average of a ramp from 1 to 3 is 2} {
    adi::energy::average {0.0 1.0 1.2 3.0} 1.2
} 2.0

# sampled curves
proc curve_error {samples} {
    catch {adi::energy::linear $samples [flat 1e-15 1.2] 1.2 1e-9} message
    return $message
}
test energy-curve-garbled {a garbled sample fails} {
    curve_error {0.0 1e4 0.6 x 1.2 1e4}
} {adi: energy: R(v) has a garbled sample '0.6 x'}
test energy-curve-order {samples out of order fail} {
    curve_error {0.0 1e4 0.8 1e4 0.6 1e4 1.2 1e4}
} {adi: energy: R(v) is not sampled in rising v at 0.6}
test energy-curve-short {a curve ending 2 nV short of the swing fails} {
    curve_error {0.0 1e4 0.6 1e4 1.199999998 1e4}
} {adi: energy: R(v) does not span 0 to 1.2 V}
test energy-curve-end-inside {a curve ending 0.5 nV short of the swing is taken} {
    string is double [curve_error {0.0 1e4 0.6 1e4 1.1999999995 1e4}]
} 1
test energy-curve-negative {a negative resistance fails} {
    curve_error {0.0 1e4 0.6 -1e4 1.2 1e4}
} {adi: energy: R(v) is not positive at v = 0.6}
test energy-curve-missing {an empty curve fails} {
    curve_error {}
} {adi: energy: R(v) has too few samples}

# worst picks, both orders
test energy-error-first {the worst error is found first in the list} {
    adi::energy::error_pct {80.0 101.0} {100.0 100.0}
} 20.0
test energy-error-last {the worst error is found last in the list} {
    adi::energy::error_pct {101.0 80.0} {100.0 100.0}
} 20.0
test energy-error-count {unequal counts fail} {
    catch {adi::energy::error_pct {1 2} {1}} message
    set message
} {adi: energy: 2 measured energies for 1 references}
test energy-fall-first {the greatest ratio is found first} {
    adi::energy::fall_ratio {1 2 4} {100.0 90.0 45.0}
} 0.9
test energy-fall-last {the greatest ratio is found last} {
    adi::energy::fall_ratio {1 2 4} {100.0 50.0 45.0}
} 0.9
test energy-fall-rising-energy {energy that rises with ramp time gives a ratio over 1} {
    expr {[adi::energy::fall_ratio {1 2} {50.0 60.0}] > 1}
} 1
test energy-fall-order {ramp times that do not rise fail} {
    catch {adi::energy::fall_ratio {2 1} {1.0 1.0}} message
    set message
} {adi: energy: ramp times do not rise at 1}
test energy-loss-garbled {a garbled balance fails} {
    catch {adi::energy::loss nan 0 0 1e-9 1e-9} message
    set message
} {adi: energy: cannot take a loss from 'nan'}
test energy-loss-static {static dissipation is taken off for the whole cycle} {
    format %.4g [adi::energy::loss 20e-18 1e-9 2e-9 1e-9 2e-9]
} 4.5e-18

# the cycle balance on an ideal resistor and capacitor in ngspice
test energy-balance-rc {half the cycle balance is the RC loss of one edge} -body {
    set tau [expr {$r * $c}]
    set ramp [expr {20 * $tau}]
    set hold [expr {50 * $tau}]
    set stop [format %.8g [expr {3 * $hold + 2 * $ramp}]]
    set exact [expr {$c * $v * $v * ($tau / $ramp) * (1 - ($tau / $ramp) * (1 - exp(-$ramp / $tau)))}]
    set deck [join [list "* ideal rc" [adi::energy::waveform va a linear $v $ramp $hold] \
        "r1 a y $r" "c1 y 0 $c" ".option reltol=1e-6 abstol=1e-12 vntol=1e-8 chgtol=1e-18" ".control" \
        "tran [format %.6g [expr {$ramp / 400}]] $stop 0 [format %.6g [expr {$ramp / 200}]]" \
        "let p = -v(a)*i(va)" "meas tran e_cycle integ p from=0 to=$stop" \
        "echo adi cycle = \$&e_cycle" "quit" ".endc" ".end"] \n]
    set values [adi::ngspice::values [adi::ngspice::run [file join $root build tests balance] "$deck\n"]]
    set loss [adi::energy::loss [dict get $values cycle] 0 0 $ramp $hold]
    near $loss $exact 0.02
} -result 1

# C(v) from a slow ramp: 10 fF charged at 1 V/ns draws 10 uA
set ramp_rows {{0 0 0} {1e-9 0.0 0} {2e-9 0.3 1e-5} {3e-9 0.6 1.2e-5} {4e-9 0.6 2e-5} {5e-9 0.9 1e-5} {6e-9 1.2 1e-5}}
test energy-capacitance {samples after start and below the swing, rails added, a repeated level dropped} {
    lmap value [adi::energy::capacitance $ramp_rows 1e9 1.2 1.5e-9 3] {format %.4g $value}
} {0 1e-14 0.3 1e-14 0.6 1.2e-14 0.9 1e-14 1.2 1e-14}
test energy-capacitance-few {one sample short of the least fails} {
    catch {adi::energy::capacitance $ramp_rows 1e9 1.2 1.5e-9 4} message
    set message
} {adi: energy: 3 samples of C(v), fewer than 4}

cleanupTests
