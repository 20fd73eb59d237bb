namespace eval adi::chain {}

proc adi::chain::fail {message} {
    return -code error -errorcode {ADI CHAIN} "adi: chain: $message"
}

# crossings: times at which a sampled signal passes a level, each rising
# or falling, interpolated between samples
proc adi::chain::crossings {times values level from} {
    set rises {}
    set falls {}
    set previous_t ""
    foreach t $times v $values {
        if {$t < $from} {
            set previous_t ""
            continue
        }
        if {$previous_t ne ""} {
            if {$previous_v < $level && $v >= $level} {
                lappend rises [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            } elseif {$previous_v > $level && $v <= $level} {
                lappend falls [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return [list $rises $falls]
}

proc adi::chain::extreme {times values from to kind} {
    set found ""
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            if {$found eq "" || ($kind eq "max" ? $v > $found : $v < $found)} {
                set found $v
            }
        }
    }
    if {$found eq ""} {
        fail "no sample between $from and $to"
    }
    return $found
}

# order: what a chain's waveforms break of the pulse plan; s_i of each
# wave rises in step launch + i and falls in step launch + i + 4, each 50%
# crossing within half a step of the middle of its step, at 95% of the
# swing, and nothing else crosses after the judging starts
#   columns: time, then s and s_n of each stage
proc adi::chain::order {rows stages vdd step start launches from} {
    set count [expr {1 + 2 * $stages}]
    set times {}
    for {set c 0} {$c < $count} {incr c} {
        set column($c) {}
    }
    foreach row $rows {
        if {[llength $row] != $count} {
            fail "a row of [llength $row] values where [expr {$count}] are expected"
        }
        for {set c 0} {$c < $count} {incr c} {
            set value [lindex $row $c]
            if {![adi::finite $value]} {
                fail "garbled value '$value'"
            }
            lappend column($c) $value
        }
    }
    set times $column(0)
    if {[llength $times] < 2 || [lindex $times end] < $from} {
        fail "the waveform ends before the judging starts"
    }

    set faults {}
    for {set i 0} {$i < $stages} {incr i} {
        set s $column([expr {1 + 2 * $i}])
        set s_n $column([expr {2 + 2 * $i}])
        lassign [crossings $times $s [expr {$vdd / 2.0}] $from] rises falls
        lassign [crossings $times $s_n [expr {$vdd / 2.0}] $from] rises_n falls_n
        if {[llength $rises] != [llength $launches] || [llength $falls] != [llength $launches]} {
            lappend faults "s$i rises [llength $rises] and falls [llength $falls] times for [llength $launches] launches"
            continue
        }
        if {[llength $rises_n] != [llength $launches] || [llength $falls_n] != [llength $launches]} {
            lappend faults "s${i}_n falls [llength $falls_n] and rises [llength $rises_n] times for [llength $launches] launches"
            continue
        }
        foreach launch $launches rise $rises fall $falls rise_n $rises_n fall_n $falls_n {
            set up [expr {$start + ($launch + $i + 0.5) * $step}]
            set down [expr {$start + ($launch + $i + 4.5) * $step}]
            foreach {name time expected} [list rise $rise $up fall $fall $down \
                    complement_fall $fall_n $up complement_rise $rise_n $down] {
                if {abs($time - $expected) > 0.5 * $step} {
                    lappend faults [format "s%d %s at %.3g s, expected %.3g s" $i $name $time $expected]
                }
            }
            set top [extreme $times $s $up $down max]
            set bottom [extreme $times $s_n $up $down min]
            if {$top < 0.95 * $vdd || $bottom > 0.05 * $vdd} {
                lappend faults [format "s%d swings to %.3f V and s%d_n to %.3f V" $i $top $i $bottom]
            }
        }
    }
    return $faults
}
