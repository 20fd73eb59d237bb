package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root tcl pareto.tcl]

set cases [file join $root tests cases]

proc picked {rows corner} {
    lmap row [adi::pareto::front $rows $corner] {dict get $row point}
}

proc refusal {name} {
    global cases
    if {![catch {adi::pareto::read [file join $cases $name]} message]} {
        return "read"
    }
    return $message
}

# a row of the typical corner with its three objectives
proc point {name loss delay area} {
    dict create point $name corner typ status ok linear_2ns $loss delay_ps $delay area_um2 $area reason ""
}

# the set worked by hand: d loses to a on all three, f loses to a on area
# alone, b and e tie on all three, c trades loss for delay, g failed
set hand [adi::pareto::read [file join $cases pareto_hand.csv]]
test pareto-hand {the hand-worked front at the typical corner} {
    picked $hand typ
} {a b c e}
test pareto-hand-other-corner {the slow corner is picked on its own} {
    picked $hand slow
} {h}
test pareto-hand-failed {a failed point is read without figures and never picked} {
    set row [lsearch -inline -index 1 [lmap row $hand {list [dict get $row point] [dict get $row status]}] failed]
    list $row [expr {"g" in [picked $hand typ]}]
} {{g failed} 0}
test pareto-failed-only {a corner with only failed points has no front} {
    catch {adi::pareto::front [adi::pareto::read [file join $cases pareto_failed_only.csv]] typ} message
    set message
} {adi: pareto: no point has figures at typ}

# each objective, worse on it alone, in both orders
set objectives {linear_2ns delay_ps area_um2}
foreach axis {0 1 2} {
    set name [lindex $objectives $axis]
    set base {400 120 30}
    set worse [lreplace $base $axis $axis [expr {[lindex $base $axis] + 1}]]
    test pareto-worse-$name-after "worse on $name alone, listed second, is dropped" {
        picked [list [point p {*}$base] [point q {*}$worse]] typ
    } {p}
    test pareto-worse-$name-before "worse on $name alone, listed first, is dropped" {
        picked [list [point q {*}$worse] [point p {*}$base]] typ
    } {p}

    # better on this objective, worse on the next one: neither beats the other
    set next [expr {($axis + 1) % 3}]
    set trade [lreplace $base $axis $axis [expr {[lindex $base $axis] - 1}]]
    set trade [lreplace $trade $next $next [expr {[lindex $base $next] + 1}]]
    test pareto-trade-$name-after "better on $name and worse on [lindex $objectives $next] keeps both" {
        picked [list [point p {*}$base] [point q {*}$trade]] typ
    } {p q}
    test pareto-trade-$name-before "the same trade in the other order keeps both" {
        picked [list [point q {*}$trade] [point p {*}$base]] typ
    } {q p}
}
test pareto-tie {points equal on all three objectives all stay} {
    picked [list [point p 400 120 30] [point q 400 120 30] [point r 401 121 31]] typ
} {p q}
test pareto-all-worse {a point that loses on all three is dropped} {
    picked [list [point r 401 121 31] [point p 400 120 30]] typ
} {p}
test pareto-dominates-self {a point does not dominate its equal} {
    adi::pareto::dominates [point p 400 120 30] [point q 400 120 30]
} 0

# missing and garbled points files fail
test pareto-missing {a missing points file fails} {
    refusal pareto_none.csv
} "adi: pareto: no points file [file join $cases pareto_none.csv]"
test pareto-header-only {a points file without rows fails} {
    refusal pareto_header.csv
} "adi: pareto: [file join $cases pareto_header.csv] holds no rows"
test pareto-fields {a short row fails} {
    refusal pareto_fields.csv
} "adi: pareto: line 3 of [file join $cases pareto_fields.csv] has 6 fields, not 7"
test pareto-number {a garbled number fails} {
    refusal pareto_number.csv
} "adi: pareto: line 3 of [file join $cases pareto_number.csv]: delay_ps of b is '1.5e2x', not a positive number"
test pareto-zero {a loss of zero fails} {
    refusal pareto_zero.csv
} "adi: pareto: line 3 of [file join $cases pareto_zero.csv]: linear_2ns of b is '0', not a positive number"
test pareto-failed-number {a failed point that carries a number fails} {
    refusal pareto_failed_number.csv
} "adi: pareto: line 3 of [file join $cases pareto_failed_number.csv]: failed point b carries linear_2ns '0'"
test pareto-failed-reason {a failed point without a reason fails} {
    refusal pareto_no_reason.csv
} "adi: pareto: line 3 of [file join $cases pareto_no_reason.csv]: failed point b gives no reason"
test pareto-column {a points file without the area column fails} {
    refusal pareto_column.csv
} "adi: pareto: [file join $cases pareto_column.csv] has no column area_um2"
test pareto-status {a status other than ok or failed fails} {
    refusal pareto_status.csv
} "adi: pareto: line 3 of [file join $cases pareto_status.csv]: status 'running' is neither ok nor failed"
test pareto-repeat {a point listed twice at one corner fails} {
    refusal pareto_repeat.csv
} "adi: pareto: line 3 of [file join $cases pareto_repeat.csv] repeats a at typ"

cleanupTests
