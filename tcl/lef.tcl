namespace eval adi::lef {}

proc adi::lef::fail {message} {
    return -code error -errorcode {ADI LEF} "adi: lef: $message"
}

# read: the macros of a LEF file, each a dict of size, pins and obs; a pin
# is a list of {layer x0 y0 x1 y1} over all its ports
proc adi::lef::read {path} {
    if {![file readable $path]} {
        fail "no LEF $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set macros [dict create]
    set macro ""
    set pin ""
    set section ""
    set layer ""
    set number {-?[0-9]+(?:\.[0-9]+)?}
    set count 0
    foreach line $lines {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {$macro eq ""} {
            if {[regexp {^MACRO\s+(\S+)$} $line -> macro]} {
                dict set macros $macro [dict create size {} pins {} obs {}]
            }
            continue
        }
        if {[regexp "^SIZE\\s+($number)\\s+BY\\s+($number)\\s*;$" $line -> w h]} {
            dict set macros $macro size [list $w $h]
        } elseif {[regexp {^PIN\s+(\S+)$} $line -> pin]} {
            dict set macros $macro pins $pin {}
            set section pin
        } elseif {$line eq "OBS"} {
            set section obs
            set layer ""
        } elseif {$line eq "PORT"} {
            set layer ""
        } elseif {[regexp {^LAYER\s+(\S+)\s*;$} $line -> layer]} {
        } elseif {[regexp "^RECT\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s*;$" $line -> x0 y0 x1 y1]} {
            if {$layer eq ""} {
                fail "$path:$count: RECT outside a layer"
            }
            set shape [list $layer $x0 $y0 $x1 $y1]
            if {$section eq "pin"} {
                dict with macros $macro {
                    dict lappend pins $pin $shape
                }
            } elseif {$section eq "obs"} {
                dict with macros $macro {
                    lappend obs $shape
                }
            } else {
                fail "$path:$count: RECT outside a pin or OBS"
            }
        } elseif {[regexp {^END\s+(\S+)$} $line -> name]} {
            if {$name eq $macro} {
                set macro ""
            } elseif {$name eq $pin} {
                set pin ""
            }
            set section [expr {$pin ne "" ? "pin" : ""}]
        } elseif {$line eq "END"} {
            if {$section eq "obs"} {
                set section ""
            }
        } elseif {![regexp {^(CLASS|FOREIGN|ORIGIN|SYMMETRY|SITE|DIRECTION|USE|SHAPE|ANTENNA\S*|NETEXPR)\M.*;$} $line]} {
            fail "$path:$count: unparsed line '$line'"
        }
    }
    if {$macro ne ""} {
        fail "$path: MACRO $macro has no END"
    }
    if {[dict size $macros] == 0} {
        fail "$path: no MACRO"
    }
    return $macros
}

# touching: every OBS rectangle that touches or overlaps a pin rectangle on
# the same layer, one message each
proc adi::lef::touching {macro} {
    set found {}
    dict for {pin shapes} [dict get $macro pins] {
        foreach shape $shapes {
            lassign $shape layer a0 b0 a1 b1
            foreach obstruction [dict get $macro obs] {
                lassign $obstruction other c0 d0 c1 d1
                if {$other ne $layer} {
                    continue
                }
                if {$c0 <= $a1 + 1e-6 && $a0 <= $c1 + 1e-6 && $d0 <= $b1 + 1e-6 && $b0 <= $d1 + 1e-6} {
                    lappend found "$pin $layer $a0 $b0 $a1 $b1 meets OBS $c0 $d0 $c1 $d1"
                }
            }
        }
    }
    return $found
}

# off_grid: pins whose upright rectangles on a vertical routing layer are
# not centred on a track at a whole multiple of the pitch, one message each;
# a pin on that layer with no upright rectangle is also reported
proc adi::lef::off_grid {macro layer pitch} {
    set found {}
    dict for {pin shapes} [dict get $macro pins] {
        set upright 0
        foreach shape $shapes {
            lassign $shape on x0 y0 x1 y1
            if {$on ne $layer || $y1 - $y0 <= $x1 - $x0} {
                continue
            }
            incr upright
            set centre [expr {($x0 + $x1) / 2.0}]
            set track [expr {round($centre / $pitch) * $pitch}]
            if {abs($centre - $track) > 5e-4} {
                lappend found "$pin $layer centre x = [format %.3f $centre] is off the $pitch um grid"
            }
        }
        if {!$upright && [lsearch -index 0 $shapes $layer] >= 0} {
            lappend found "$pin has $layer but no upright rectangle"
        }
    }
    return $found
}
