namespace eval adi::toggle {
    variable rails {Q Q_N QB QB_N}

    # Q and QB move through like switches from edges of one clock, so their
    # lags behind CK1 differ by a small part of an edge; a quarter of an edge
    # allows for that and still catches an output that moves late in its edge
    variable tolerance 0.25
}

proc adi::toggle::fail {message} {
    return -code error -errorcode {ADI TOGGLE} "adi: toggle: $message"
}

# crossings: times at which a sampled rail passes a level, each with its
# sense (1 rising, -1 falling); a sample on the level keeps its side
proc adi::toggle::crossings {times values level from to} {
    set found {}
    set side 0
    foreach t $times v $values {
        set now [expr {$v > $level ? 1 : ($v < $level ? -1 : $side)}]
        if {$side != 0 && $now != $side} {
            set time [expr {$last_t + ($level - $last_v) * ($t - $last_t) / ($v - $last_v)}]
            if {$time >= $from && $time <= $to} {
                lappend found [list $time $now]
            }
        }
        if {$v != $level} {
            set last_t $t
            set last_v $v
        }
        set side $now
    }
    return $found
}

proc adi::toggle::extreme {times values from to kind} {
    set found ""
    foreach t $times v $values {
        if {$t > $from && $t < $to && ($found eq "" || ($kind eq "max" ? $v > $found : $v < $found))} {
            set found $v
        }
    }
    if {$found eq ""} {
        fail [format "no sample between %.4g s and %.4g s" $from $to]
    }
    return $found
}

proc adi::toggle::sense {value} {
    return [expr {$value > 0 ? "rises" : "falls"}]
}

# judge: what a run breaks of the toggle sequence; CK1 rises from origin
# for one edge time and again every eight, and falls four edges after each
# rise; only crossings between from and to are judged
#   rows: time, Q, Q_N, QB, QB_N
#   direction: forward (CK2 lagging CK1) or reverse (CK2 leading)
proc adi::toggle::judge {rows vdd edge origin from to direction} {
    variable rails
    variable tolerance
    foreach value [list $vdd $edge $origin $from $to] {
        if {![adi::finite $value]} {
            fail "not a number: '$value'"
        }
    }
    if {$direction ni {forward reverse}} {
        fail "no direction '$direction'"
    }
    if {$edge <= 0 || $vdd <= 0 || $to <= $from} {
        fail [format "no span to judge with an edge of %.4g s from %.4g s to %.4g s" $edge $from $to]
    }

    # columns
    set count [expr {1 + [llength $rails]}]
    set times {}
    foreach rail $rails {
        set column($rail) {}
    }
    foreach row $rows {
        if {[llength $row] != $count} {
            fail "a row of [llength $row] values where $count are expected"
        }
        foreach value $row {
            if {![adi::finite $value]} {
                fail "garbled value '$value'"
            }
        }
        set t [lindex $row 0]
        if {[llength $times] && $t < [lindex $times end]} {
            fail [format "time runs back from %.4g s to %.4g s" [lindex $times end] $t]
        }
        lappend times $t
        foreach rail $rails value [lrange $row 1 end] {
            lappend column($rail) $value
        }
    }
    if {[llength $times] < 2 || [lindex $times end] < $to} {
        fail [format "the waveform ends before the judging ends at %.4g s" $to]
    }

    set faults {}
    foreach rail $rails {
        set moves($rail) [crossings $times $column($rail) [expr {$vdd / 2.0}] $from $to]
    }
    foreach rail {Q QB} {
        if {[llength $moves($rail)] == 0} {
            lappend faults "$rail does not cross [expr {$vdd / 2.0}] V"
        }
    }
    if {[llength $faults]} {
        return $faults
    }

    # the CK1 edge that moves each output, in edges after a rise
    if {$direction eq "forward"} {
        set edges {Q 0 QB 4}
    } else {
        set edges {Q 4 QB 0}
    }

    # every move within its edge, every such edge one move
    dict for {rail start} $edges {
        set name [expr {$start == 0 ? "rising" : "falling"}]
        foreach move $moves($rail) {
            lassign $move t s
            set x [expr {($t - $origin) / $edge - $start}]
            set x [expr {$x - 8 * floor($x / 8)}]
            if {$x > 1} {
                lappend faults [format "%s %s at %.4g s, outside a %s edge of CK1" $rail [sense $s] $t $name]
            }
        }
        set first [expr {int(ceil((($from - $origin) / $edge - $start) / 8.0))}]
        for {set k $first} {1} {incr k} {
            set begin [expr {$origin + ($start + 8 * $k) * $edge}]
            if {$begin + $edge > $to} {
                break
            }
            if {$begin < $from} {
                continue
            }
            set within 0
            foreach move $moves($rail) {
                set t [lindex $move 0]
                if {$t >= $begin && $t <= $begin + $edge} {
                    incr within
                }
            }
            if {$within != 1} {
                lappend faults [format "the %s edge of CK1 at %.4g s moves %s %d times" $name $begin $rail $within]
            }
        }
    }

    # a quarter output period between moves, Q leading QB forward
    set sequence {}
    foreach rail {Q QB} {
        foreach move $moves($rail) {
            lappend sequence [list {*}$move $rail]
        }
    }
    set sequence [lsort -real -index 0 $sequence]
    set lead [expr {$direction eq "forward" ? "QB" : "Q"}]
    set relation [expr {$direction eq "forward" ? "lead" : "lag"}]
    foreach a [lrange $sequence 0 end-1] b [lrange $sequence 1 end] {
        lassign $a t_a s_a rail_a
        lassign $b t_b s_b rail_b
        if {$rail_a eq $rail_b} {
            lappend faults [format "%s moves at %.4g s and at %.4g s with no move of the other output between" $rail_a $t_a $t_b]
            continue
        }
        set gap [expr {($t_b - $t_a) / $edge}]
        if {abs($gap - 4) > $tolerance} {
            lappend faults [format "%s %s %.3f edges after %s %s at %.4g s, not 4" $rail_b [sense $s_b] $gap $rail_a [sense $s_a] $t_a]
        }
        if {($rail_b eq $lead) != ($s_a == $s_b)} {
            lappend faults [format "%s %s at %.4g s after %s %s: Q does not %s QB" $rail_b [sense $s_b] $t_b $rail_a [sense $s_a] $relation]
        }
    }

    # full swing between moves, complement crossing with the true rail
    foreach rail {Q QB} {
        set complement ${rail}_N
        set list $moves($rail)
        foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
            lassign $a t_a s_a
            set t_b [lindex $b 0]
            if {$s_a > 0} {
                set level [extreme $times $column($rail) $t_a $t_b max]
                set other [extreme $times $column($complement) $t_a $t_b min]
                set full [expr {$level >= 0.95 * $vdd && $other <= 0.05 * $vdd}]
            } else {
                set level [extreme $times $column($rail) $t_a $t_b min]
                set other [extreme $times $column($complement) $t_a $t_b max]
                set full [expr {$level <= 0.05 * $vdd && $other >= 0.95 * $vdd}]
            }
            if {!$full} {
                lappend faults [format "%s swings to %.3f V and %s to %.3f V between %.4g s and %.4g s" \
                    $rail $level $complement $other $t_a $t_b]
            }
        }
        if {[llength $moves($complement)] != [llength $list]} {
            lappend faults "$rail crosses [llength $list] times and $complement [llength $moves($complement)] times"
            continue
        }
        foreach move $list other $moves($complement) {
            lassign $move t s
            lassign $other t_n s_n
            if {$s_n != -$s || abs($t_n - $t) > $tolerance * $edge} {
                lappend faults [format "%s %s at %.4g s and %s %s at %.4g s" $rail [sense $s] $t $complement [sense $s_n] $t_n]
            }
        }
    }

    # three output periods at least
    set periods [expr {min([llength $moves(Q)], [llength $moves(QB)]) / 2}]
    if {$periods < 3} {
        lappend faults "$periods output periods judged, fewer than 3"
    }
    return $faults
}
