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
}

cleanupTests
