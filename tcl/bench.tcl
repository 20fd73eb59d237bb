namespace eval adi::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc adi::bench::fail {message} {
    return -code error -errorcode {ADI BENCH} "adi: bench: $message"
}

# setup: corner, header and netlists of a bench run; under signoff they
# come from its environment, else from the corner named on the command line
# and the netlists of signoff extract; cells that signoff's netlist does not
# define are taken from signoff extract
proc adi::bench::setup {name arguments cells} {
    variable root
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set header ".include $::env(SIGNOFF_HEADER)"
        set netlists [list $::env(SIGNOFF_NETLIST)]
        set vdd $::env(SIGNOFF_VDD)
        set folder $::env(SIGNOFF_DIR)
    } else {
        if {[llength $arguments] != 1} {
            fail "usage: $name.tcl CORNER"
        }
        set corners [adi::corners::read [file join $root signoff adi.limits.toml]]
        set corner [adi::corners::find $corners [lindex $arguments 0]]
        set header [adi::ngspice::header $corner]
        set netlists {}
        set vdd [dict get $corner vdd]
        set folder [file join $root build bench $name [lindex $arguments 0]]
    }
    set defined {}
    foreach path $netlists {
        if {![file readable $path]} {
            fail "no netlist $path"
        }
        set handle [open $path]
        foreach {- cell} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} [read $handle]] {
            lappend defined $cell
        }
        close $handle
    }
    foreach cell $cells {
        if {$cell ni $defined} {
            set path [file join $root build extracted $cell.spice]
            if {![file readable $path]} {
                fail "no netlist $path"
            }
            lappend netlists $path
        }
    }
    file mkdir $folder
    return [dict create header $header netlists $netlists vdd $vdd folder $folder]
}

# includes: the lines that bring a bench's netlists into a deck
proc adi::bench::includes {setup} {
    return [lmap path [dict get $setup netlists] {string cat ".include " $path}]
}

# pwl: a source value from a flat list of times and levels, one pair a line
proc adi::bench::pwl {points} {
    set lines {}
    foreach {t v} $points {
        lappend lines [format "+ %.8g %.6g" $t $v]
    }
    return "pwl(\n[join $lines \n]\n+ )"
}
