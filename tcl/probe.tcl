namespace eval adi::probe {
    variable here [file dirname [file normalize [info script]]]
    variable keys {outline rail poly_space poly_notch poly_shapes}
}

proc adi::probe::fail {message} {
    return -code error -errorcode {ADI PROBE} "adi: probe: $message"
}

proc adi::probe::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        fail "PYTHON_EXE is not set; it must name a Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# parse: reads the probe's lines into a dict; rails are keyed by their y
proc adi::probe::parse {text} {
    variable keys
    set result [dict create rail {}]
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key eq "error"} {
            fail [lrange $words 1 end]
        }
        if {$key ni $keys} {
            fail "unparsed line '$line'"
        }
        foreach value [lrange $words 1 end] {
            if {$value ne "none" && ![adi::finite $value]} {
                fail "unparsed line '$line'"
            }
        }
        switch -- $key {
            outline {
                if {[llength $words] != 5} {
                    fail "unparsed line '$line'"
                }
                dict set result outline [lrange $words 1 end]
            }
            rail {
                if {[llength $words] != 3} {
                    fail "unparsed line '$line'"
                }
                dict set result rail [lindex $words 1] [lindex $words 2]
            }
            default {
                if {[llength $words] != 2} {
                    fail "unparsed line '$line'"
                }
                dict set result $key [lindex $words 1]
            }
        }
    }
    foreach key $keys {
        if {![dict exists $result $key] || ($key eq "rail" && [dict size [dict get $result rail]] != 3)} {
            fail "no $key in the probe's output"
        }
    }
    return $result
}

# layout: measures a cell's GDS
proc adi::probe::layout {gds cell} {
    variable here
    if {![file readable $gds]} {
        fail "no layout $gds"
    }
    set status [catch {exec [python] [file join $here probe.py] $gds $cell 2>@1} text]
    if {$status} {
        set lines [split [string trim $text] \n]
        set first [lsearch -inline -glob $lines {error *}]
        fail [expr {$first ne "" ? [string range $first 6 end] : "probe.py failed: [lindex $lines end]"}]
    }
    return [parse $text]
}

# area: width times height of the outline
proc adi::probe::area {probe} {
    lassign [dict get $probe outline] x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

# faults: what a measured cell breaks of the template, one message each
proc adi::probe::faults {probe {gate_space 0.36}} {
    set site 0.48
    set height 7.56
    set rail 0.44
    set found {}
    lassign [dict get $probe outline] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    if {abs($x0) > 1e-6 || abs($y0) > 1e-6} {
        lappend found "outline starts at $x0 $y0, not at the origin"
    }
    if {abs($width / $site - round($width / $site)) > 1e-6} {
        lappend found "width $width um is not a multiple of $site um"
    }
    if {abs(($y1 - $y0) - $height) > 1e-6} {
        lappend found "height [expr {$y1 - $y0}] um is not $height um"
    }
    foreach y [list 0 [expr {$height / 2}] $height] {
        set key [format %.3f $y]
        if {![dict exists $probe rail $key]} {
            lappend found "no rail measured at y = $key"
            continue
        }
        set measured [dict get $probe rail $key]
        if {abs($measured - $rail) > 1e-6} {
            lappend found "rail at y = $key is $measured um wide, not $rail um"
        }
    }
    foreach key {poly_space poly_notch} {
        set value [dict get $probe $key]
        if {$value ne "none" && $value < $gate_space - 1e-6} {
            lappend found "GatPoly $key $value um under $gate_space um"
        }
    }
    return $found
}

# wiring: capacitance of each net of an RC netlist, split into the part to
# the supplies and the coupling to other nets, in farad; the pieces of a net
# are NET__*, and a capacitor between two pieces of one net is left out
proc adi::probe::wiring {path {supplies {VDD VSS 0}}} {
    if {![file readable $path]} {
        fail "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^C} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![adi::finite [lindex $words 3]] || [lindex $words 3] < 0} {
            fail "unparsed line '$line' in $path"
        }
        lassign $words - a b value
        set a [regsub {__.*} $a {}]
        set b [regsub {__.*} $b {}]
        incr count
        if {$a eq $b} {
            continue
        }
        foreach {net other} [list $a $b $b $a] {
            if {$net in $supplies} {
                continue
            }
            set key [expr {$other in $supplies ? "supply" : "coupling"}]
            foreach field {supply coupling} {
                if {![dict exists $result $net $field]} {
                    dict set result $net $field 0.0
                }
            }
            dict set result $net $key [expr {[dict get $result $net $key] + $value}]
        }
    }
    if {$count == 0} {
        fail "no capacitors in $path"
    }
    return $result
}
