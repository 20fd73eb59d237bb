set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require adi

set corners {typ_1p20V_25C slow_1p08V_125C}

# the sizing loop's figures of a switch, at the amplitude the library is
# sized at, with the label of each column
set amplitude 1.2
set loop_figures {
    linear_2ns "channel loss per edge, gates at DC, 10 fF (aJ)"
    fanout_linear_2ns "channel loss per edge, gates at DC, fan-out of one (aJ)"
    drive_linear_2ns "loss per edge with gate drive, 10 fF (aJ)"
    drive_fanout_linear_2ns "loss per edge with gate drive, fan-out of one (aJ)"
    delay_ps "delay, the slower edge (ps)"
    r_avg_kohm "R_avg (kOhm)"
    c_avg_ff "C_avg on 10 fF (fF)"
    c_gate_ff "capacitance of C with the driver's output (fF)"
    c_gate_n_ff "capacitance of C_N with the driver's output (fF)"
    area_um2 "area (um2)"
}

# what each cell does, which benches measure it, and whether it is a
# point of the sizing loop
set sheets {
    adi_esw_x1 {
        function "Electroid switch. Y follows A and Y_N follows A_N while C is 1 and C_N is 0, and both float otherwise."
        benches {esw_energy}
        loop yes
    }
    adi_esw_x2 {
        function "Electroid switch at twice the nFET width of adi_esw_x1. Y follows A and Y_N follows A_N while C is 1 and C_N is 0, and both float otherwise."
        benches {}
        loop yes
    }
    adi_esw_x4 {
        function "Electroid switch at four times the nFET width of adi_esw_x1. Y follows A and Y_N follows A_N while C is 1 and C_N is 0, and both float otherwise."
        benches {}
        loop yes
    }
    adi_hsw0_x1 {
        function "Half switch to logic 0. Y is pulled to VSS through the nFET and Y_N to VDD through the pFET while C is 1 and C_N is 0."
        benches {}
    }
    adi_hsw1_x1 {
        function "Half switch to logic 1. Y is pulled to VDD through the pFET and Y_N to VSS through the nFET while C is 1 and C_N is 0."
        benches {}
    }
    adi_flatch_x1 {
        function "Floating latch on the dual-rail line Y and Y_N. It holds the line while D1 and D2 are both 0 and floats while either is 1, so that a switch can move the line through either release input with no fight."
        benches {flatch_hold}
    }
    adi_tff_x1 {
        function "Reversible dual-rail toggle flip-flop. With quadrature clocks and CK2 lagging CK1, Q moves on each rising edge of CK1 and QB on each falling edge, so both divide by two and Q leads QB by a quarter output period. With CK2 leading CK1 the sequence runs backwards. RST clears Q and QB to 0 with the clocks held, under the rule of the cell list (Toggle flip-flop, Reset), and a pulse of RST while the clocks run can leave a counter uncleared. The state sequence is given there too."
        benches {tff_toggle}
    }
    adi_tff_x2 {
        function "Reversible dual-rail toggle flip-flop for the first stage of a counter. It is adi_tff_x1 with the output switches S1 to S4 at twice the nFET width, four fingers a device, which halves the resistance that carries the charge of the later stages. Its sequence and clocking are those of adi_tff_x1, and so is its reset, applied with the clocks held under the rule of the cell list (Toggle flip-flop, Reset)."
        benches {counter_energy}
    }
    adi_tgsel_x2 {
        function "Single-edge selector. PH passes to Y through an nFET on CN and a pFET on CP_N, and PH_N to Y_N through a pFET on CN_N and an nFET on CP. With CN and CP taken from the chain pulses that lead and lag an edge of PH, the selector is closed for that edge alone. CN and CP are 1 together to close it and 0 together to open it."
        benches {tgsel_energy}
    }
    adi_and2s_x1 {
        function "Series pair of electroid switches. M follows A and M_N follows A_N while C1 is 1, and Y follows M and Y_N follows M_N while C2 is 1. M is an output, so that the charge Y took through it can be returned the same way. With C1 at 0 and C2 at 1, M and Y float together."
        benches {}
    }
    adi_or2p_x1 {
        function "Parallel pair of electroid switches. Y follows A and Y_N follows A_N while C1 or C2 is 1, and both float while both are 0."
        benches {}
    }
    adi_sr6_x1 {
        function "One stage of the six-phase chain. S rises with PHA through the rising switch, closed by P1 and P3_N, and falls with PHB through the falling switch, closed by N1 and N3_N; S_N takes the mirrored phases and controls. A floating latch released by L2 or R2 holds the stage at 0 between pulses, and RST clears it to 0 at power-up. Launches at the head of a chain are at least 12 steps apart."
        benches {sr6_chain}
    }
}

proc fail {message} {
    puts stderr "adi: datasheet: $message"
    exit 1
}

# ports and directions from the schematic
proc schematic {cell} {
    global root
    set path [file join $root cdl $cell.cdl]
    if {![file readable $path]} {
        fail "no schematic $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        fail "no .subckt line in $path"
    }
    set directions {}
    foreach {- pin direction} [regexp -all -inline {(\S+):([IOB])} $text] {
        dict set directions $pin [dict get {I input O output B inout} $direction]
    }
    set result {}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            fail "no direction for $port in $path"
        }
        lappend result $port [dict get $directions $port]
    }
    return $result
}

# figures: what each bench of the cells printed at each corner in one
# signoff run, read from the run's command logs
proc figures {folder cells} {
    global corners sheets
    set result {}
    foreach cell $cells {
        foreach bench [dict get $sheets $cell benches] {
            foreach corner $corners {
                set path [file join $folder $bench $corner command.log]
                if {![file readable $path]} {
                    fail "no figures $path; run signoff run signoff/adi.toml first"
                }
                set handle [open $path]
                set lines [split [string trim [read $handle]] \n]
                close $handle
                foreach line $lines {
                    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                        if {![adi::finite $value]} {
                            fail "garbled figure '$line' in $path"
                        }
                        lappend result [dict create bench $bench corner $corner name $name value $value]
                    }
                }
            }
        }
    }
    return $result
}

# point: the sizing loop's point of a switch's record, read from its
# layout source, with the figures of its row at each corner
proc point {cell points} {
    global root corners amplitude loop_figures
    set source [file join $root layout $cell.tcl]
    if {[catch {
        set record [adi::loop::layout_record $source $cell]
        lassign [adi::loop::point_figures $points $record $amplitude $corners [dict keys $loop_figures]] name figures
    } message]} {
        fail "$cell: $message"
    }
    return [dict create record $record fit [adi::record::fit $record] name $name figures $figures]
}

proc sheet {cell figures logs spec point points run} {
    global root corners sheets amplitude loop_figures
    set libraries {}
    foreach corner $corners {
        set library [adi::liberty::read [file join $root lib adi_$corner.lib]]
        dict set libraries $corner [adi::liberty::child $library cell $cell]
    }
    set typical [dict get $libraries [lindex $corners 0]]
    set area [dict get $typical attributes area]
    set sources "cdl/$cell.cdl, the Liberty views in lib/ and the figures of one signoff run"
    if {$point ne ""} {
        set sources "cdl/$cell.cdl, layout/$cell.tcl, the Liberty views in lib/, the figures of one signoff run and the sizing loop's points"
    }
    set lines [list ".. generated by char/datasheet.tcl from $sources" ""]
    lappend lines $cell [string repeat = [string length $cell]] "" [dict get $sheets $cell function] ""
    lappend lines "Its area is [format %.2f $area] um2." ""

    lappend lines "Ports" "-----" "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - Port" "     - Direction"
    foreach corner $corners {
        lappend lines "     - Capacitance at $corner (fF)"
    }
    foreach {port direction} [schematic $cell] {
        lappend lines "   * - $port" "     - $direction"
        foreach corner $corners {
            set value ""
            if {$port ni {VDD VSS}} {
                set pin [adi::liberty::child [dict get $libraries $corner] pin $port]
                if {[dict exists $pin attributes capacitance]} {
                    set value [format %.3f [expr {[dict get $pin attributes capacitance] * 1e3}]]
                }
            }
            lappend lines "     - $value"
        }
    }
    lappend lines ""

    lappend lines "Figures" "-------" ""
    set spec_run "one run of ``signoff run signoff/adi.toml``"
    if {$spec ne ""} {
        set spec_run $spec
    }
    lappend lines "The leakage comes from the Liberty views. The bench figures were printed by the project's benches in $spec_run and read from its logs in [adi::loop::relative $logs]." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Figure"
    foreach corner $corners {
        lappend lines "     - $corner"
    }
    lappend lines "   * - mean leakage (pW)"
    foreach corner $corners {
        lappend lines "     - [format %.4g [dict get [dict get $libraries $corner] attributes cell_leakage_power]]"
    }
    foreach bench [dict get $sheets $cell benches] {
        set names {}
        foreach row $figures {
            if {[dict get $row bench] eq $bench && [dict get $row name] ni $names} {
                lappend names [dict get $row name]
            }
        }
        if {![llength $names]} {
            fail "no figures of bench $bench in the run"
        }
        foreach name $names {
            lappend lines "   * - $bench.$name"
            foreach corner $corners {
                set value ""
                foreach row $figures {
                    if {[dict get $row bench] eq $bench && [dict get $row name] eq $name && [dict get $row corner] eq $corner} {
                        set value [dict get $row value]
                    }
                }
                lappend lines "     - $value"
            }
        }
    }
    if {$point eq ""} {
        return "[join $lines \n]\n"
    }

    # a loop area that differs from the Liberty view's means one of them is
    # of another drawing
    set loop_area [dict get $point figures [lindex $corners 0] area_um2]
    if {abs($loop_area - $area) > 1e-3} {
        fail "$cell: its Liberty view gives an area of $area um2 and its point [dict get $point name] $loop_area um2"
    }

    set record [dict get $point record]
    set fit [dict get $point fit]
    lappend lines "" "Sizing loop point" "-----------------" ""
    lappend lines "The cell is drawn on the sizing record w_n [dict get $record w_n], gamma [dict get $record gamma], fingers [dict get $record fingers], spacing [dict get $record spacing] of layout/$cell.tcl, which the switch generator fits to [dict get $fit n_fingers] nFET fingers of [dict get $fit h_n] um and [dict get $fit p_fingers] pFET fingers of [dict get $fit h_p] um. The figures below are those of its point [dict get $point name] in [adi::loop::relative $points], from $run." ""
    lappend lines "The sizing loop (doc/loop.rst) measures a point on its extracted layout at both corners with a power-clock amplitude of $amplitude V in place of the corner's supply. The losses are per edge on a linear ramp of 2 ns, and the delay is taken on that ramp with the gates at DC and 10 fF on each output." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Column" "     - Figure"
    foreach corner $corners {
        lappend lines "     - $corner at $amplitude V"
    }
    dict for {column label} $loop_figures {
        lappend lines "   * - $column" "     - $label"
        foreach corner $corners {
            lappend lines "     - [dict get $point figures $corner $column]"
        }
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set points ""
    set run ""
    set spec ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -loop {set points $value}
            -run {set run [string trim $value]}
            -spec {set spec [string trim $value]}
            default {fail "unknown option $option"}
        }
    }
    if {[llength $argv] < 3} {
        fail "usage: datasheet.tcl ?-loop POINTS -run TEXT? ?-spec TEXT? SPEC_FOLDER OUT_FOLDER CELL ..."
    }
    set cells [lassign $argv logs folder]
    foreach cell $cells {
        if {![dict exists $sheets $cell]} {
            fail "no datasheet text for $cell"
        }
    }

    # the loop's points first, so that a bad points file stops the run
    # before any sheet is written
    set loop_points {}
    foreach cell $cells {
        if {![dict exists $sheets $cell loop]} {
            continue
        }
        if {$points eq ""} {
            fail "$cell takes the figures of the sizing loop; give its points file with -loop"
        }
        if {$run eq ""} {
            fail "name the run of $points with -run"
        }
        dict set loop_points $cell [point $cell $points]
    }

    set figures [figures $logs $cells]
    set texts {}
    foreach cell $cells {
        set point [expr {[dict exists $loop_points $cell] ? [dict get $loop_points $cell] : ""}]
        dict set texts $cell [sheet $cell $figures $logs $spec $point $points $run]
    }
    file mkdir $folder
    dict for {cell text} $texts {
        set handle [open [file join $folder $cell.rst] w]
        puts -nonewline $handle $text
        close $handle
    }
}
