proc um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    if {[string match adi_* [[$inst getMaster] getName]]} {
        set box [$inst getBBox]
        puts "outline [$inst getName] [um [$box xMin]] [um [$box yMin]] [um [$box xMax]] [um [$box yMax]]"
    }
}

# supply shapes by layer; a via's pads are its own boxes moved to where it sits
foreach name {VDD VSS} {
    foreach wire [[$block findNet $name] getSWires] {
        foreach box [$wire getWires] {
            if {![$box isVia]} {
                set layer [[$box getTechLayer] getName]
                if {$layer eq "Metal1"} {
                    puts "rail $name [um [expr {([$box yMin] + [$box yMax]) / 2}]]"
                } elseif {$layer eq "TopMetal1"} {
                    puts "stripe $name [um [$box xMin]] [um [$box xMax]]"
                } elseif {$layer in {Metal2 Metal3 Metal4 Metal5}} {
                    puts "pad $name $layer [um [$box xMin]] [um [$box yMin]] [um [$box xMax]] [um [$box yMax]]"
                }
                continue
            }
            set via [$box getBlockVia]
            if {$via eq "NULL"} {
                continue
            }
            lassign [$box getViaXY] x y
            if {[[$via getBottomLayer] getName] eq "Metal1"} {
                puts "stack $name [um $y]"
            }
            foreach part [$via getBoxes] {
                set layer [$part getTechLayer]
                if {$layer ne "NULL" && [$layer getName] in {Metal2 Metal3 Metal4 Metal5}} {
                    puts "pad $name [$layer getName] [um [expr {$x + [$part xMin]}]] [um [expr {$y + [$part yMin]}]] [um [expr {$x + [$part xMax]}]] [um [expr {$y + [$part yMax]}]]"
                }
            }
        }
    }
}
