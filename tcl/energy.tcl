namespace eval adi::energy {
    variable pi [expr {acos(-1.0)}]
}

proc adi::energy::fail {message} {
    return -code error -errorcode {ADI ENERGY} "adi: energy: $message"
}

# curve: checks a sampled curve {v value v value ...}, v rising from 0 to V
proc adi::energy::curve {name samples swing} {
    if {[llength $samples] < 4 || [llength $samples] % 2} {
        fail "$name has too few samples"
    }
    set last -1e99
    foreach {v value} $samples {
        if {![adi::finite $v] || ![adi::finite $value]} {
            fail "$name has a garbled sample '$v $value'"
        }
        if {$v <= $last} {
            fail "$name is not sampled in rising v at $v"
        }
        if {$value <= 0} {
            fail "$name is not positive at v = $v"
        }
        set last $v
    }
    if {abs([lindex $samples 0]) > 1e-9 || abs([lindex $samples end-1] - $swing) > 1e-9} {
        fail "$name does not span 0 to $swing V"
    }
}

# capacitance: C(v) from rows of time, v and the charging current of a node
# driven by a slow ramp of the given slope, taken once v has risen past
# every earlier sample after start and while it is below the swing; the
# first and last samples stand for the rails, and fewer than least fail
proc adi::energy::capacitance {rows slope swing start least} {
    set samples {}
    set last -1
    foreach row $rows {
        lassign $row time v current
        if {$time < $start || $v <= $last || $v >= $swing} {
            continue
        }
        lappend samples $v [expr {$current / $slope}]
        set last $v
    }
    if {[llength $samples] < 2 * $least} {
        fail "[expr {[llength $samples] / 2}] samples of C(v), fewer than $least"
    }
    if {[lindex $samples 0] > 0} {
        set samples [list 0.0 [lindex $samples 1] {*}$samples]
    }
    lappend samples $swing [lindex $samples end]
    return $samples
}

# at: linear interpolation of a sampled curve
proc adi::energy::at {samples v} {
    set previous_v [lindex $samples 0]
    set previous [lindex $samples 1]
    foreach {x y} $samples {
        if {$x >= $v} {
            if {$x == $previous_v} {
                return $y
            }
            return [expr {$previous + ($y - $previous) * ($v - $previous_v) / ($x - $previous_v)}]
        }
        set previous_v $x
        set previous $y
    }
    return [lindex $samples end]
}

# average: the swing average of a sampled curve
proc adi::energy::average {samples swing} {
    set sum 0.0
    set previous_v [lindex $samples 0]
    set previous [lindex $samples 1]
    foreach {v value} [lrange $samples 2 end] {
        set sum [expr {$sum + 0.5 * ($value + $previous) * ($v - $previous_v)}]
        set previous_v $v
        set previous $value
    }
    return [expr {$sum / $swing}]
}

# linear: (V/T) times the integral of R C^2 dv over the swing
proc adi::energy::linear {resistance capacitance swing ramp {steps 2000}} {
    curve R(v) $resistance $swing
    curve C(v) $capacitance $swing
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set v [expr {($k + 0.5) * $swing / $steps}]
        set c [at $capacitance $v]
        set sum [expr {$sum + [at $resistance $v] * $c * $c}]
    }
    return [expr {($swing / $ramp) * $sum * $swing / $steps}]
}

# sine: (pi/T) times the integral of R C^2 sqrt(v (V - v)) dv, taken over
# the phase, v = V/2 (1 - cos theta), where the integrand is smooth
proc adi::energy::sine {resistance capacitance swing ramp {steps 2000}} {
    variable pi
    curve R(v) $resistance $swing
    curve C(v) $capacitance $swing
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set theta [expr {($k + 0.5) * $pi / $steps}]
        set v [expr {0.5 * $swing * (1.0 - cos($theta))}]
        set c [at $capacitance $v]
        set s [expr {sin($theta)}]
        set sum [expr {$sum + [at $resistance $v] * $c * $c * 0.25 * $swing * $swing * $s * $s}]
    }
    return [expr {($pi / $ramp) * $sum * $pi / $steps}]
}

# error_pct: the largest error of measured against reference energies, in %
proc adi::energy::error_pct {measured reference} {
    if {[llength $measured] != [llength $reference] || ![llength $measured]} {
        fail "[llength $measured] measured energies for [llength $reference] references"
    }
    set worst 0.0
    foreach e $measured r $reference {
        if {![adi::finite $e] || ![adi::finite $r] || $r <= 0} {
            fail "cannot compare '$e' with '$r'"
        }
        set worst [expr {max($worst, 100.0 * abs($e - $r) / $r)}]
    }
    return $worst
}

# fall_ratio: the largest ratio of the energy at one ramp time to the
# energy at the next shorter one; ramp times must rise
proc adi::energy::fall_ratio {ramps energies} {
    if {[llength $ramps] != [llength $energies] || [llength $ramps] < 2} {
        fail "need two or more ramp times with one energy each"
    }
    set worst -1e99
    for {set k 1} {$k < [llength $ramps]} {incr k} {
        set shorter [lindex $energies [expr {$k - 1}]]
        if {[lindex $ramps $k] <= [lindex $ramps [expr {$k - 1}]]} {
            fail "ramp times do not rise at [lindex $ramps $k]"
        }
        if {$shorter <= 0} {
            fail "energy [lindex $energies [expr {$k - 1}]] is not positive"
        }
        set worst [expr {max($worst, [lindex $energies $k] / $shorter)}]
    }
    return $worst
}

# waveform: a pwl source of one cycle, hold low, rise over T, hold high,
# fall over T, hold low; a sine edge is cut into short straight segments
proc adi::energy::waveform {name node shape swing ramp hold {segments 256}} {
    variable pi
    if {$shape ni {linear sine}} {
        fail "no ramp shape $shape"
    }
    set points [list 0 0]
    foreach {start from to} [list $hold 0 $swing [expr {2 * $hold + $ramp}] $swing 0] {
        set count [expr {$shape eq "linear" ? 1 : $segments}]
        for {set k 0} {$k <= $count} {incr k} {
            set share [expr {double($k) / $count}]
            if {$shape eq "sine"} {
                set share [expr {0.5 * (1.0 - cos($pi * $share))}]
            }
            lappend points [format %.8g [expr {$start + $ramp * double($k) / $count}]] \
                [format %.8g [expr {$from + ($to - $from) * $share}]]
        }
    }
    lappend points [format %.8g [expr {3 * $hold + 2 * $ramp}]] 0
    set lines [list "$name $node 0 pwl("]
    foreach {t v} $points {
        lappend lines "+ $t $v"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# loss: dissipation of one edge, half the cycle's energy balance less the
# static dissipation at each level for the time spent there
proc adi::energy::loss {cycle static_low static_high ramp hold} {
    foreach value [list $cycle $static_low $static_high $ramp $hold] {
        if {![adi::finite $value]} {
            fail "cannot take a loss from '$value'"
        }
    }
    set static [expr {2 * $hold * $static_low + $hold * $static_high + $ramp * ($static_low + $static_high)}]
    return [expr {0.5 * ($cycle - $static)}]
}
