package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [adi::lef::read [file join $root tests cases lef_cases.lef]]

proc error_of {script} {
    catch {uplevel 1 $script} message
    return $message
}

# reading
test lef-read-pins {pins and obstructions are read by layer} {
    set macro [dict get $cases case_clean]
    list [dict get $macro size] [dict keys [dict get $macro pins]] \
        [dict get $macro pins A] [llength [dict get $macro obs]]
} {{1.440 7.560} {A VSS} {{Metal1 0.815 1.050 1.105 1.260} {Metal2 0.830 1.010 1.090 2.100}} 2}
test lef-read-missing {a missing file fails} {
    error_of {adi::lef::read [file join $root tests cases none.lef]}
} "adi: lef: no LEF [file join $root tests cases none.lef]"
test lef-read-garbled {a RECT of three numbers fails} {
    error_of {adi::lef::read [file join $root tests cases lef_garbled.lef]}
} "adi: lef: [file join $root tests cases lef_garbled.lef]:9: unparsed line 'RECT 0.860 1.010 1.060 ;'"
test lef-read-unended {a file cut inside a macro fails} {
    error_of {adi::lef::read [file join $root tests cases lef_unended.lef]}
} "adi: lef: [file join $root tests cases lef_unended.lef]: MACRO case_unended has no END"

# obstructions against ports
test lef-touch-clean {obstructions apart from the ports pass} {
    adi::lef::touching [dict get $cases case_clean]
} {}
test lef-touch-sliver {a 0.03 um OBS sliver beside a port is found} {
    adi::lef::touching [dict get $cases case_sliver]
} {{A Metal2 0.860 1.010 1.060 2.100 meets OBS 1.060 1.010 1.090 2.100}}
test lef-touch-rail {a strap on the rail's edge and a piece inside it are found, one 1 nm off is not} {
    adi::lef::touching [dict get $cases case_strap]
} {{VSS Metal1 0.000 -0.220 1.440 0.220 meets OBS 0.280 0.220 0.540 0.545} {VSS Metal1 0.000 -0.220 1.440 0.220 meets OBS 0.500 0.100 0.700 0.200}}

# the router's metal2 grid
test lef-grid-on {a strip centred on 0.96 um passes} {
    adi::lef::off_grid [dict get $cases case_clean] Metal2 0.48
} {}
test lef-grid-off {1 nm off the track, a pin of two rectangles and a flat pin} {
    adi::lef::off_grid [dict get $cases case_off_grid] Metal2 0.48
} {{A Metal2 centre x = 0.961 is off the 0.48 um grid} {Z has Metal2 but no upright rectangle}}

cleanupTests
