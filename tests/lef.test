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

# the view the router reads, made from whole-net ports
proc case_text {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}
set router_text [adi::lef::abstract [case_text lef_router.lef] lef_router.lef]
set router [adi::lef::read_text $router_text lef_router.lef]
set whole [adi::lef::read_text [case_text lef_router.lef] lef_router.lef]

proc view {macro} {
    set entry [dict get $::router $macro]
    list [dict get $entry pins] [dict get $entry obs]
}

test lef-router-tie {two columns of one length: the leftmost, in either order} {
    list [view case_tie_ab] [view case_tie_ba]
} [lrepeat 2 {{A {{Metal2 0.860 1.000 1.060 3.000}}} {{Metal2 1.820 1.000 2.020 3.000}}}]
test lef-router-tie-low {two columns of one length on one track: the lowest} {
    view case_tie_low
} {{A {{Metal2 0.860 1.000 1.060 3.000}}} {{Metal2 0.860 4.000 1.060 6.000}}}
test lef-router-longest {a column 1 nm longer wins, in either order} {
    list [view case_long_first] [view case_long_second]
} [lrepeat 2 {{A {{Metal2 1.820 1.000 2.020 3.001}}} {{Metal2 0.860 1.000 1.060 3.000}}}]
test lef-router-upright {a longer flat piece does not count as a column} {
    view case_flat_longer
} {{A {{Metal2 1.820 1.000 2.020 2.000}}} {{Metal2 0.200 5.000 2.600 5.200}}}
test lef-router-apart {a Metal2 piece 1 nm off the column stays OBS, as does the pin's Metal1} {
    view case_apart
} {{A {{Metal2 0.860 1.000 1.060 3.000}}} {{Metal1 0.815 1.050 1.105 1.260} {Metal2 1.061 2.000 1.400 2.200}}}
test lef-router-touch {a piece touching the column joins the pin, and one touching that piece too} {
    view case_touch
} {{A {{Metal2 0.860 1.000 1.060 3.000} {Metal2 1.060 2.000 1.400 2.200} {Metal2 1.300 2.200 1.500 2.600}}} {{Metal2 1.820 1.000 2.020 1.900}}}
test lef-router-rails {supply pins keep their rails, in their ports, and the Metal1 joined to them} {
    set ports {}
    dict for {pin entry} [dict get [adi::lef::parse $router_text lef_router.lef] case_rails pins] {
        lappend ports $pin [dict get $entry ports]
    }
    list $ports [dict get $router case_rails obs]
} {{Y {{{Metal2 0.860 0.595 1.060 3.185}}} VSS {{{Metal1 0.000 -0.220 1.440 0.220} {Metal1 0.280 0.220 0.540 0.545} {Metal1 0.280 0.545 0.700 0.700}} {{Metal1 0.000 7.340 1.440 7.780}}} VDD {{{Metal1 0.000 3.560 1.440 4.000} {Metal1 0.200 3.000 0.400 3.560}}}} {{Metal1 0.770 2.935 1.070 3.235} {Metal1 1.000 0.221 1.200 0.545} {Metal1 0.200 5.000 0.500 5.300} {Metal3 0.500 2.000 1.200 2.200} {Metal3 0.100 6.000 1.300 6.200} {Metal2 0.300 0.300 0.500 1.000}}}
test lef-router-kept {every shape of every case is kept once, as PIN or OBS, and no OBS meets a port} {
    set wrong {}
    dict for {macro entry} $whole {
        set before [lsort [concat {*}[dict values [dict get $entry pins]] [dict get $entry obs]]]
        set view [dict get $router $macro]
        set after [lsort [concat {*}[dict values [dict get $view pins]] [dict get $view obs]]]
        if {$before ne $after || [llength [adi::lef::touching $view]]} {
            lappend wrong $macro
        }
    }
    list [dict keys $router] $wrong
} {{case_tie_ab case_tie_ba case_tie_low case_long_first case_long_second case_flat_longer case_apart case_touch case_rails} {}}
test lef-router-lines {lines outside the macros, the macros' own lines and pin attributes are kept} {
    set lines [split $router_text \n]
    list [lrange $lines 0 2] [lindex $lines end-1] \
        [llength [lsearch -all $lines {  FOREIGN case_rails ;}]] \
        [llength [lsearch -all $lines {    ANTENNADIFFAREA 0.258400 ;}]]
} {{{# cases of adi::lef::abstract, the view the router reads (tests/lef.test)} {VERSION 5.7 ;} {  BUSBITCHARS "[]" ;}} {END LIBRARY} 1 1}
test lef-router-again {the view made again from itself is the same} {
    expr {[adi::lef::abstract $router_text again] eq $router_text}
} 1
test lef-router-bare {a signal pin with no Metal2 fails, named} {
    error_of {adi::lef::abstract [case_text lef_router_bare.lef] lef_router_bare.lef}
} {adi: lef: lef_router_bare.lef: MACRO case_bare: pin B has no Metal2}
test lef-router-flat {a signal pin with only flat Metal2 fails, named} {
    error_of {adi::lef::abstract [case_text lef_router_flat.lef] lef_router_flat.lef}
} {adi: lef: lef_router_flat.lef: MACRO case_flat: pin Z has no upright Metal2 column}
test lef-router-norail {a supply pin with no full-width rail fails, named} {
    error_of {adi::lef::abstract [case_text lef_router_norail.lef] lef_router_norail.lef}
} {adi: lef: lef_router_norail.lef: MACRO case_norail: supply pin VDD has no full-width Metal1 rail}
test lef-router-garbled {a RECT of three numbers fails} {
    error_of {adi::lef::abstract [case_text lef_garbled.lef] lef_garbled.lef}
} {adi: lef: lef_garbled.lef:9: unparsed line 'RECT 0.860 1.010 1.060 ;'}
test lef-router-unended {a text cut inside a macro fails} {
    error_of {adi::lef::abstract [case_text lef_unended.lef] lef_unended.lef}
} {adi: lef: lef_unended.lef: MACRO case_unended has no END}
test lef-router-empty {a text with no macro fails} {
    error_of {adi::lef::abstract "VERSION 5.7 ;\nEND LIBRARY\n" empty}
} {adi: lef: empty: no MACRO}

cleanupTests
