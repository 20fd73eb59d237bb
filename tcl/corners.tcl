namespace eval adi::corners {
    variable fields {name process vdd temp res cap}
}

proc adi::corners::fail {message} {
    return -code error -errorcode {ADI CORNERS} "adi: corners: $message"
}

# read: the [[corner]] tables of a limits file, as a list of dicts
proc adi::corners::read {path} {
    variable fields
    if {![file readable $path]} {
        fail "no limits file $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set corners {}
    set inside 0
    set current {}
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "unparsed line '$line' in $path"
        }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            fail "unparsed value '$value' of $key in $path"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners $current
    }
    if {[llength $corners] == 0} {
        fail "no \[\[corner\]\] in $path"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "a corner in $path has no $key"
            }
        }
    }
    return $corners
}

proc adi::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "no corner $name"
}
