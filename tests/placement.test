package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

foreach cell [library_cells] {
    set devices [schematic_devices $cell]
    set gds [file join $root build gds $cell.gds]
    set probe [adi::probe::layout $gds $cell]

    test placement-$cell-template "$cell keeps the outline, rails and gate space" {
        adi::probe::faults $probe
    } {}
    test placement-$cell-heads "$cell has one GatPoly shape a device, heads joined" {
        dict get $probe poly_shapes
    } $devices
    test placement-$cell-height "$cell is 7.56 um tall" {
        lassign [dict get $probe outline] x0 y0 x1 y1
        format %.3f [expr {$y1 - $y0}]
    } 7.560

    # the committed abstract, as a router reads it
    set macro [dict get [adi::lef::read [file join $root lef $cell.lef]] $cell]
    test placement-$cell-grid "$cell has every metal2 pin on a 0.48 um track" {
        adi::lef::off_grid $macro Metal2 0.48
    } {}
    test placement-$cell-edges "$cell leaves the tracks on its side edges empty" {
        lassign [dict get $macro size] width
        set found {}
        dict for {pin shapes} [dict get $macro pins] {
            foreach shape $shapes {
                lassign $shape layer x0 y0 x1 y1
                if {$layer eq "Metal2" && ($x0 < 0.10 || $x1 > $width - 0.10)} {
                    lappend found $pin
                }
            }
        }
        set found
    } {}
    test placement-$cell-ports "$cell has no OBS touching a port" {
        adi::lef::touching $macro
    } {}
}

cleanupTests
