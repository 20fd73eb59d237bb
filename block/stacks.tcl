proc stack_outlines {block} {
    set boxes {}
    foreach inst [$block getInsts] {
        if {[string match adi_* [[$inst getMaster] getName]]} {
            set box [$inst getBBox]
            lappend boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
    }
    return $boxes
}

proc stack_near {box boxes reach} {
    lassign $box x0 y0 x1 y1
    foreach other $boxes {
        lassign $other a0 b0 a1 b1
        if {$x0 < $a1 + $reach && $a0 < $x1 + $reach && $y0 < $b1 + $reach && $b0 < $y1 + $reach} {
            return 1
        }
    }
    return 0
}

# the parts of the stacks from Metal1 to TopMetal1, by the centre they share
proc stack_parts {wire} {
    set lower {Metal2 Metal3 Metal4 Metal5}
    set stacks [dict create]
    foreach box [$wire getWires] {
        if {[$box isVia]} {
            set via [$box getBlockVia]
            if {$via eq "NULL"} {
                set via [$box getTechVia]
            }
            set layer [[$via getBottomLayer] getName]
            if {$layer ne "Metal1" && $layer ni $lower} {
                continue
            }
        } elseif {[[$box getTechLayer] getName] ni $lower} {
            continue
        }
        set centre [list [expr {([$box xMin] + [$box xMax]) / 2}] [expr {([$box yMin] + [$box yMax]) / 2}]]
        dict lappend stacks $centre $box
    }
    return $stacks
}

# A stack puts pads on Metal2 to Metal5 over its rail, where adi_ cells join
# their halves, and pdngen reads no cell metal. Every stack that comes within
# reach of an adi_ outline is taken out whole.
proc clear_stacks {block reach} {
    set outlines [stack_outlines $block]
    set removed 0
    foreach name {VDD VSS} {
        foreach wire [[$block findNet $name] getSWires] {
            dict for {centre parts} [stack_parts $wire] {
                set hit 0
                foreach box $parts {
                    if {[stack_near [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] $outlines $reach]} {
                        set hit 1
                        break
                    }
                }
                if {$hit} {
                    foreach box $parts {
                        odb::dbSBox_destroy $box
                    }
                    incr removed
                }
            }
        }
    }
    return $removed
}

# rails with no stack left, as NET at y = Y
proc unfed_rails {block} {
    set unfed {}
    foreach name {VDD VSS} {
        set rails {}
        set fed {}
        foreach wire [[$block findNet $name] getSWires] {
            foreach box [$wire getWires] {
                set middle [expr {([$box yMin] + [$box yMax]) / 2}]
                if {[$box isVia]} {
                    set via [$box getBlockVia]
                    if {$via ne "NULL" && [[$via getBottomLayer] getName] eq "Metal1"} {
                        lappend fed $middle
                    }
                } elseif {[[$box getTechLayer] getName] eq "Metal1"} {
                    lappend rails $middle
                }
            }
        }
        foreach y [lsort -unique -integer $rails] {
            if {$y ni $fed} {
                lappend unfed [format "%s at y = %.2f" $name [expr {$y / double([$block getDbUnitsPerMicron])}]]
            }
        }
    }
    return $unfed
}
