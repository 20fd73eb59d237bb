package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set good "outline 0.000 0.000 4.320 7.560
rail 0.000 0.440
rail 3.780 0.440
rail 7.560 0.440
poly_space 0.380
poly_notch 0.380
poly_shapes 4"

proc parse_error {text} {
    catch {adi::probe::parse $text} message
    return $message
}

# parsing
test probe-parse {a whole report parses} {
    set probe [adi::probe::parse $good]
    list [dict get $probe outline] [dict get $probe rail 3.780] [dict get $probe poly_shapes]
} {{0.000 0.000 4.320 7.560} 0.440 4}
test probe-garbled {a garbled value fails} {
    parse_error [string map {"rail 3.780 0.440" "rail 3.780 O.44O"} $good]
} {adi: probe: unparsed line 'rail 3.780 O.44O'}
test probe-unknown-line {an unknown line fails} {
    parse_error "$good\nwarning something"
} {adi: probe: unparsed line 'warning something'}
test probe-truncated-rail {a report cut within the rails fails} {
    parse_error [join [lrange [split $good \n] 0 2] \n]
} {adi: probe: no rail in the probe's output}
test probe-truncated {a report cut after the rails fails} {
    parse_error [join [lrange [split $good \n] 0 3] \n]
} {adi: probe: no poly_space in the probe's output}
test probe-empty {an empty report fails} {
    parse_error ""
} {adi: probe: no outline in the probe's output}
test probe-error-line {the probe's own error is passed on} {
    parse_error "error no cell adi_esw_x1 in x.gds"
} {adi: probe: no cell adi_esw_x1 in x.gds}
test probe-missing-file {a missing layout fails} {
    catch {adi::probe::layout [file join [temporaryDirectory] none.gds] adi_esw_x1} message
    set message
} "adi: probe: no layout [file join [temporaryDirectory] none.gds]"

# area against a hand calculation
test probe-area {4.32 by 7.56 um is 32.6592 um2} {
    format %.4f [adi::probe::area [adi::probe::parse $good]]
} 32.6592

# template limits on cases just past each one
set cases [file join $root build tests cases]
file mkdir $cases
exec [adi::probe::python] [file join $root tests cases template_cases.py] $cases

test probe-case-clean {a cell inside every limit has no fault} {
    adi::probe::faults [adi::probe::layout [file join $cases case_clean.gds] case_clean]
} {}
test probe-case-width {4.315 um is not a whole number of sites} {
    adi::probe::faults [adi::probe::layout [file join $cases case_width.gds] case_width]
} {{width 4.315 um is not a multiple of 0.48 um}}
test probe-case-rail {a rail of 0.435 um is found at each rail} {
    llength [adi::probe::faults [adi::probe::layout [file join $cases case_rail.gds] case_rail]]
} 3
test probe-case-gap {heads 0.355 um apart are under the gate space} {
    adi::probe::faults [adi::probe::layout [file join $cases case_gap.gds] case_gap]
} {{GatPoly poly_space 0.355 um under 0.36 um}}
test probe-case-no-cell {a cell name not in the file fails} {
    catch {adi::probe::layout [file join $cases case_clean.gds] nokit_cell} message
    set message
} "adi: probe: no cell nokit_cell in [file join $cases case_clean.gds]"

# wiring of an RC netlist
proc fF {value} {
    format %.3f [expr {$value * 1e15}]
}
test probe-wiring-split {supply and coupling capacitance of each net, pieces of one net joined} {
    set wiring [adi::probe::wiring [file join $root tests cases wiring_small.spice]]
    list [fF [dict get $wiring A supply]] [fF [dict get $wiring A coupling]] \
        [fF [dict get $wiring A_N coupling]] [fF [dict get $wiring B coupling]] [dict exists $wiring VSS]
} {1.500 2.000 2.250 0.250 0}
test probe-wiring-garbled {a capacitor without its value fails} {
    catch {adi::probe::wiring [file join $root tests cases wiring_garbled.spice]} message
    string match {adi: probe: unparsed line 'C0 A__n1 VSS'*} $message
} 1
test probe-wiring-none {a netlist without capacitors fails} {
    catch {adi::probe::wiring [file join $root tests cases wiring_none.spice]} message
    string match {adi: probe: no capacitors in *} $message
} 1
test probe-wiring-missing {a missing netlist fails} {
    catch {adi::probe::wiring [file join $root tests cases nokit.spice]} message
    string match {adi: probe: no netlist *} $message
} 1

cleanupTests
