namespace eval adi::judge {}

proc adi::judge::fail {message} {
    return -code error -errorcode {ADI JUDGE} "adi: judge: $message"
}

proc adi::judge::numbers {args} {
    foreach value $args {
        if {![adi::finite $value]} {
            fail "not a number: '$value'"
        }
    }
}

# held: both rails of a line within 10% of the supply of the level held
proc adi::judge::held {bit y y_n vdd} {
    numbers $y $y_n $vdd
    set high [expr {$bit ? $vdd : 0.0}]
    set low [expr {$bit ? 0.0 : $vdd}]
    return [expr {abs($y - $high) < 0.1 * $vdd && abs($y_n - $low) < 0.1 * $vdd}]
}

# released: a switch moved the line the whole way with no fight, at most 10%
# more loss than with the latch released by both inputs, and 95% of the swing
proc adi::judge::released {ratio swing_pct} {
    numbers $ratio $swing_pct
    return [expr {$ratio <= 1.1 && $swing_pct >= 95.0}]
}
