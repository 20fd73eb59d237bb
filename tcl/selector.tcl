namespace eval adi::selector {}

proc adi::selector::fail {message} {
    return -code error -errorcode {ADI SELECTOR} "adi: selector: $message"
}

# columns: a column of wrdata rows by index
proc adi::selector::column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

# window: the 50% crossings of the phase in column 1 between from and to,
# which must be a fall, a rise, a fall and a rise, in that order; gives
# their times
proc adi::selector::window {rows vdd from to} {
    set times [column $rows 0]
    lassign [adi::chain::crossings $times [column $rows 1] [expr {$vdd / 2.0}] $from] rises falls
    set edges {}
    foreach t $rises {
        if {$t <= $to} {
            lappend edges [list $t rise]
        }
    }
    foreach t $falls {
        if {$t <= $to} {
            lappend edges [list $t fall]
        }
    }
    set edges [lsort -real -index 0 $edges]
    set kinds [lmap edge $edges {lindex $edge 1}]
    if {$kinds ne {fall rise fall rise}} {
        fail "the phase crosses [expr {[llength $kinds] ? [join $kinds {, }] : {nowhere}}] in the window, not fall, rise, fall, rise"
    }
    return [lmap edge $edges {lindex $edge 0}]
}

# loss: the energy balance e that a run printed into its log
proc adi::selector::loss {log} {
    if {![file readable $log]} {
        fail "no log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values [adi::ngspice::values $text]
    adi::ngspice::need $values e
    set e [dict get $values e]
    if {$e <= 0} {
        fail "energy balance $e in $log is not a loss"
    }
    return $e
}

# ratio: loss per selected edge over loss per edge held on; the selected
# run passes two of the window's four edges and the held run all four
proc adi::selector::ratio {selected held} {
    foreach value [list $selected $held] {
        if {![adi::finite $value] || $value <= 0} {
            fail "cannot take a ratio of '$selected' to '$held'"
        }
    }
    return [expr {($selected / 2.0) / ($held / 4.0)}]
}

# swing: the least swing of the selected rise and fall on both rails, as a
# share of the supply; columns 2 and 3 are Y and Y_N, sampled before the
# rise, at the top between the edges and after the fall
proc adi::selector::swing {rows vdd before top after} {
    set times [column $rows 0]
    set swings {}
    foreach index {2 3} sense {1 -1} {
        set values [column $rows $index]
        set low [at $times $values $before]
        set high [at $times $values $top]
        set end [at $times $values $after]
        lappend swings [expr {$sense * ($high - $low) / $vdd}] [expr {$sense * ($high - $end) / $vdd}]
    }
    return [expr {100.0 * [tcl::mathfunc::min {*}$swings]}]
}

# at: a sampled signal at time t, interpolated
proc adi::selector::at {times values t} {
    set previous_t ""
    foreach time $times v $values {
        if {$time >= $t} {
            if {$previous_t eq "" || $time == $previous_t} {
                return $v
            }
            return [expr {$previous_v + ($v - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $v
    }
    fail "no sample at $t"
}
