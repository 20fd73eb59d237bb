proc abstract_rect {line} {
    if {![regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> x0 y0 x1 y1]} {
        error "unparsed RECT '[string trim $line]'"
    }
    return [list $x0 $y0 $x1 $y1]
}

proc abstract_format {layer box} {
    return [format "      LAYER %s ;\n        RECT %.3f %.3f %.3f %.3f ;" $layer {*}$box]
}

# The committed LEF puts every shape of a net under its pin, up to 35 of them,
# and with it the router's pin access ran for over ten minutes on adi_tff_x1.
# The router therefore reads each signal pin as its longest Metal2 column and
# each supply pin as its rails, with the rest of their metal obstructed, and
# Metal1, which carries no route, obstructed over the whole outline.
proc router_abstract {text} {
    set head {}
    set tail {}
    set pins {}
    set obstructions {}
    set macro ""
    set width ""
    set height ""
    set state head
    set layer ""
    foreach line [split $text \n] {
        set word [lindex [string trim $line] 0]
        if {[string match #* $word]} {
            continue
        }
        switch -- $state {
            head {
                if {$word eq "PIN"} {
                    set pin [lindex [string trim $line] 1]
                    set attributes {}
                    set shapes {}
                    set state pin
                } elseif {$word eq "OBS"} {
                    set state obs
                } elseif {$word eq "END" && $macro ne "" && [lindex [string trim $line] 1] eq $macro} {
                    lappend tail $line
                    set state tail
                } else {
                    if {$word eq "MACRO"} {
                        set macro [lindex [string trim $line] 1]
                    }
                    if {$word eq "SIZE"} {
                        lassign [string trim $line] - width - height
                    }
                    lappend head $line
                }
            }
            pin {
                if {$word eq "END" && [lindex [string trim $line] 1] eq $pin} {
                    lappend pins [list $pin $attributes $shapes]
                    set state head
                } elseif {$word eq "LAYER"} {
                    set layer [lindex [string trim $line] 1]
                } elseif {$word eq "RECT"} {
                    lappend shapes [list $layer [abstract_rect $line]]
                } elseif {$word ni {PORT END}} {
                    lappend attributes $line
                }
            }
            obs {
                if {$word eq "END"} {
                    set state head
                } elseif {$word eq "LAYER"} {
                    set layer [lindex [string trim $line] 1]
                } elseif {$word eq "RECT"} {
                    lappend obstructions [list $layer [abstract_rect $line]]
                }
            }
            tail {
                lappend tail $line
            }
        }
    }
    if {$width eq "" || ![llength $pins] || $state ne "tail"} {
        error "no macro with a size and pins"
    }
    set lines $head
    foreach entry $pins {
        lassign $entry pin attributes shapes
        set kept {}
        if {[lsearch -regexp $attributes {USE\s+(POWER|GROUND)}] >= 0} {
            foreach shape $shapes {
                lassign $shape layer box
                lassign $box x0 y0 x1 y1
                if {$layer eq "Metal1" && $x0 <= 0 && $x1 >= $width && $y1 - $y0 >= 0.44 - 1e-6} {
                    lappend kept $shape
                }
            }
        } else {
            set longest -1
            foreach shape $shapes {
                lassign $shape layer box
                lassign $box x0 y0 x1 y1
                if {$layer eq "Metal2" && $y1 - $y0 > $longest} {
                    set longest [expr {$y1 - $y0}]
                    set kept [list $shape]
                }
            }
        }
        if {![llength $kept]} {
            error "pin $pin has no shape for the router"
        }
        lappend lines "  PIN $pin" {*}$attributes "    PORT"
        foreach shape $kept {
            lappend lines [abstract_format {*}$shape]
        }
        lappend lines "    END" "  END $pin"
        foreach shape $shapes {
            if {$shape ni $kept} {
                lappend obstructions $shape
            }
        }
    }
    lappend lines "  OBS" [abstract_format Metal1 [list 0 0 $width $height]]
    foreach shape $obstructions {
        if {[lindex $shape 0] ne "Metal1"} {
            lappend lines [abstract_format {*}$shape]
        }
    }
    lappend lines "  END" {*}$tail
    return [join $lines \n]
}
