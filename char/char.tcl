set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require adi
source [file join $here cells.tcl]

proc fail {message} {
    return -code error -errorcode {ADI CHAR} "adi: char: $message"
}

proc num {value} {
    return [format %.6g $value]
}

# sources and loads, every level and time a parameter
proc circuit {cell spec corner} {
    set vdd [dict get $corner vdd]
    set lines {}
    set ports [dict get $spec ports]
    lappend lines ".include [file join $::root build extracted $cell.spice]"
    lappend lines "xdut [string tolower [join $ports]] $cell"
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    foreach pin [inputs $spec] {
        set p [string tolower $pin]
        lappend lines ".param ${p}_a=0 ${p}_b=0 ${p}_t=1n ${p}_r=1n"
        lappend lines "v$p $p 0 pwl(0 {${p}_a} {${p}_t} {${p}_a} {${p}_t+${p}_r} {${p}_b} 1 {${p}_b})"
    }
    foreach pin [dict keys [dict get $spec outputs]] {
        set p [string tolower $pin]
        lappend lines ".param ${p}_c=1f ${p}_g=0 ${p}_u=0 ${p}_rel=0 ${p}_rd=1e15 ${p}_w=0"
        lappend lines ".param ${p}_rs=1e15 ${p}_sa=0 ${p}_sb=0 ${p}_st=1n ${p}_sr=1n"
        lappend lines "c$p $p 0 {${p}_c}"
        lappend lines "b$p $p 0 i={${p}_g}*(v($p)-{${p}_u})*(time < {${p}_rel} ? 1 : 0)"
        lappend lines "rd$p $p ${p}_dis {${p}_rd}" "vd$p ${p}_dis 0 {${p}_w}"
        lappend lines "rs$p $p ${p}_src {${p}_rs}"
        lappend lines "vs$p ${p}_src 0 pwl(0 {${p}_sa} {${p}_st} {${p}_sa} {${p}_st+${p}_sr} {${p}_sb} 1 {${p}_sb})"
    }
    return $lines
}

proc inputs {spec} {
    set outputs [dict keys [dict get $spec outputs]]
    return [lmap pin [dict get $spec ports] {expr {$pin in [list {*}$outputs VDD VSS] ? [continue] : $pin}}]
}

proc other {spec pin} {
    set pairs [dict get $spec pairs]
    set index [lsearch -exact $pairs $pin]
    if {$index < 0} {
        fail "$pin is in no pair"
    }
    return [lindex $pairs [expr {$index ^ 1}]]
}

# closing: the true pins of a switch's enable group, which close it together
proc closing {spec} {
    return [lmap {pin complement} [dict get $spec enable] {set pin}]
}

# group_edge: every pair of the enable group moving one way at once
proc group_edge {spec rising vdd t0 ramp} {
    set settings {}
    foreach pin [closing $spec] {
        set settings [dict merge $settings [edge $spec $pin $rising $vdd $t0 $ramp]]
    }
    return $settings
}

# group_senses: each pin of the enable group with the way it moves on an
# edge that closes the switch (rising 1) or opens it
proc group_senses {spec rising} {
    set result {}
    foreach {pin complement} [dict get $spec enable] {
        lappend result $pin $rising $complement [expr {!$rising}]
    }
    return $result
}

# one transient: settings as a dict of parameter values, measures as
# ngspice meas lines whose results are echoed under their key
proc settle {settings} {
    set lines {}
    dict for {name value} $settings {
        lappend lines "alterparam [string tolower $name]=[num $value]"
    }
    lappend lines "reset"
    return $lines
}

proc simulation {settings stop step measures} {
    set lines [settle $settings]
    lappend lines "tran [num $step] [num $stop] 0 [num $step]"
    foreach {key line} $measures {
        if {$key eq "-"} {
            lappend lines $line
            continue
        }
        lappend lines "meas tran [string map {. _} $key] $line"
        lappend lines "echo adi $key = \$&[string map {. _} $key]"
    }
    lappend lines "destroy all"
    return $lines
}

# levels of every input for a state: pin -> level in volts
proc levels {spec state vdd} {
    set result {}
    dict for {pin value} $state {
        dict set result $pin [expr {$value ? $vdd : 0.0}]
        dict set result [other $spec $pin] [expr {$value ? 0.0 : $vdd}]
    }
    return $result
}

proc hold {spec state vdd} {
    set settings {}
    dict for {pin level} [levels $spec $state $vdd] {
        set p [string tolower $pin]
        dict set settings ${p}_a $level
        dict set settings ${p}_b $level
    }
    return $settings
}

# quiet: every input pair at rest, true pin low, and the outputs unloaded
proc quiet {spec vdd} {
    set rest {}
    foreach {pin complement} [dict get $spec pairs] {
        dict set rest $pin 0
    }
    set settings [hold $spec $rest $vdd]
    foreach pin [dict keys [dict get $spec outputs]] {
        set p [string tolower $pin]
        foreach {key value} {c 0 g 0 u 0 rel 0 rd 1e15 w 0 rs 1e15 sa 0 sb 0} {
            dict set settings ${p}_$key $value
        }
    }
    return $settings
}

# an edge on a pair: the true pin moves to rising's level, its complement the other way
proc edge {spec pin rising vdd t0 ramp} {
    set settings {}
    set from [expr {$rising ? 0.0 : $vdd}]
    set to [expr {$rising ? $vdd : 0.0}]
    foreach {p a b} [list $pin $from $to [other $spec $pin] $to $from] {
        set p [string tolower $p]
        dict set settings ${p}_a $a
        dict set settings ${p}_b $b
        dict set settings ${p}_t $t0
        dict set settings ${p}_r $ramp
    }
    return $settings
}

proc function_level {spec output state} {
    set function [dict get $spec outputs $output function]
    if {$function in {0 1}} {
        return $function
    }
    if {[dict exists $state $function]} {
        return [dict get $state $function]
    }
    return [expr {![dict get $state [other $spec $function]]}]
}

proc crossing {pin rising} {
    return [expr {$rising ? "rise=1" : "fall=1"}]
}

# the sweep of one cell at one corner
proc plan {cell spec corner} {
    set vdd [dict get $corner vdd]
    set lines {}
    if {[dict exists $spec toggle]} {
        set lines [toggle_plan $spec $vdd]
    } elseif {[dict exists $spec controls]} {
        set lines [path_plan $spec $vdd]
    } elseif {![dict exists $spec holder]} {
        set lines [timing_plan $spec $vdd]
    }
    return [concat $lines [static_plan $spec $vdd]]
}

# toggle_state: the output levels that a toggle cell settles to at rest in
# an input state, as the forward sequence passes through it: Q follows CK1
# through its switches while CK2 is 0 and QB while CK2 is 1
proc toggle_state {spec state} {
    set toggle [dict get $spec toggle]
    foreach key {clock select reset} {
        set $key [expr {[dict exists $state [dict get $toggle $key]] ? [dict get $state [dict get $toggle $key]] : 0}]
    }
    if {$reset} {
        return {Q 0 QB 0}
    }
    return [expr {$select ? [list Q 0 QB $clock] : [list Q $clock QB 0]}]
}

# toggle_holds: every output held by its conductance at its level until
# release, the complements at the other rail
proc toggle_holds {levels vdd release} {
    set settings {}
    dict for {output level} $levels {
        foreach {pin value} [list $output $level ${output}_N [expr {!$level}]] {
            set o [string tolower $pin]
            dict set settings ${o}_g 1
            dict set settings ${o}_u [expr {$value ? $vdd : 0.0}]
            dict set settings ${o}_rel $release
        }
    }
    return $settings
}

# the clock arcs of a toggle cell: from each start that moves an output
# both ways, one clock edge at the select level that passes it
proc toggle_plan {spec vdd} {
    global slews loads
    set half [num [expr {$vdd / 2.0}]]
    set low [num [expr {0.2 * $vdd}]]
    set high [num [expr {0.8 * $vdd}]]
    set clock [dict get $spec toggle clock]
    set select [dict get $spec toggle select]
    set outputs [dict keys [dict get $spec outputs]]
    set lines {}

    # The switch that moves an output has a few kOhm, so a run that ends
    # 20 kOhm times the load after the edge has settled it, and a time step
    # of a tenth of the ramp resolves the edge, whose corners the solver
    # keeps as breakpoints.

    # output, clock edge, select level, then the two starts as Q QB; the
    # first two move the outputs as in the forward sequence, the last two
    # as in the reverse one
    set arcs {
        Q 1 0 {{0 0} {1 1}}
        QB 0 1 {{1 0} {0 1}}
        Q 0 0 {{1 0} {0 1}}
        QB 1 1 {{0 0} {1 1}}
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set slew [expr {[lindex $slews $i] * 1e-9}]
        set ramp [expr {$slew / 0.6}]
        set t0 0.2e-9
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [expr {[lindex $loads $j] * 1e-12}]
            set stop [expr {$t0 + $ramp + 1e-9 + 2e4 * $load}]
            set step [expr {min($ramp / 10.0, 2e-11)}]
            set point "s$i.l$j"
            set base [quiet $spec $vdd]
            foreach output $outputs {
                dict set base [string tolower $output]_c $load
            }
            foreach {moved rising level starts} $arcs {
                foreach start $starts {
                    lassign $start q qb
                    set levels [list Q $q QB $qb]
                    set settings [dict merge $base [hold $spec [list $select $level] $vdd] \
                        [toggle_holds $levels $vdd $t0] [edge $spec $clock $rising $vdd $t0 $ramp]]
                    set up [expr {![dict get $levels $moved]}]
                    set measures {}
                    foreach output [list $moved ${moved}_N] output_up [list $up [expr {!$up}]] {
                        set o [string tolower $output]
                        set dir [expr {$output_up ? "rise" : "fall"}]
                        set from [expr {$output_up ? $low : $high}]
                        set to [expr {$output_up ? $high : $low}]
                        set edge [expr {$rising ? "rising" : "falling"}]
                        lappend measures "$point.delay.$clock.$output.$edge.$dir" \
                            "trig v([string tolower $clock]) val=$half [crossing $clock $rising] targ v($o) val=$half td=[num $t0] [crossing $o $output_up]"
                        lappend measures "$point.slew.$clock.$output.$edge.$dir" \
                            "trig v($o) val=$from td=[num $t0] [crossing $o $output_up] targ v($o) val=$to td=[num $t0] [crossing $o $output_up]"
                    }
                    lappend lines {*}[simulation $settings $stop $step $measures]
                }
            }
        }
    }
    return $lines
}

# the delay, transition and disable sweeps of a switch
proc timing_plan {spec vdd} {
    global slews loads disable_pull disable_share
    set half [num [expr {$vdd / 2.0}]]
    set low [num [expr {0.2 * $vdd}]]
    set high [num [expr {0.8 * $vdd}]]
    set control [lindex [dict get $spec enable] 0]
    set closed_state [lmap pin [closing $spec] {list $pin 1}]
    set outputs [dict keys [dict get $spec outputs]]
    set data {}
    foreach output $outputs {
        if {[dict exists $spec outputs $output data]} {
            lappend data [dict get $spec outputs $output data]
        }
    }
    set data_pin [lindex $data 0]
    set states [expr {$data_pin eq "" ? [list {}] : [list [list $data_pin 1] [list $data_pin 0]]}]
    set lines {}

    for {set i 0} {$i < [llength $slews]} {incr i} {
        set slew [expr {[lindex $slews $i] * 1e-9}]
        set ramp [expr {$slew / 0.6}]
        set t0 0.2e-9
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [expr {[lindex $loads $j] * 1e-12}]
            set stop [expr {$t0 + $ramp + 1e-9 + 1e5 * $load}]
            set step [expr {min($ramp / 50.0, 2e-11)}]
            set point "s$i.l$j"
            set base [quiet $spec $vdd]
            foreach output $outputs {
                dict set base [string tolower $output]_c $load
            }

            # pass arcs, switch closed
            if {$data_pin ne ""} {
                foreach rising {1 0} {
                    set settings [dict merge $base [hold $spec [concat {*}$closed_state] $vdd] \
                        [edge $spec $data_pin $rising $vdd $t0 $ramp]]
                    set measures {}
                    foreach output $outputs {
                        set pin [dict get $spec outputs $output data]
                        set up [expr {$pin eq $data_pin ? $rising : !$rising}]
                        set o [string tolower $output]
                        set dir [expr {$up ? "rise" : "fall"}]
                        set from [expr {$up ? $low : $high}]
                        set to [expr {$up ? $high : $low}]
                        lappend measures "$point.delay.$pin.$output.$dir" \
                            "trig v([string tolower $pin]) val=$half [crossing $pin $up] targ v($o) val=$half [crossing $o $up]"
                        lappend measures "$point.slew.$pin.$output.$dir" \
                            "trig v($o) val=$from [crossing $o $up] targ v($o) val=$to [crossing $o $up]"
                    }
                    lappend lines {*}[simulation $settings $stop $step $measures]
                }
            }

            # enable arcs, one output moving from the other rail while the
            # rest are held at their enabled level, as the kit's checks see them
            foreach state $states {
                foreach measured $outputs {
                    set settings [dict merge $base [hold $spec $state $vdd] \
                        [group_edge $spec 1 $vdd $t0 $ramp]]
                    set measures {}
                    foreach output $outputs {
                        set o [string tolower $output]
                        set level [function_level $spec $output $state]
                        set start [expr {$output eq $measured ? !$level : $level}]
                        dict set settings ${o}_g 1
                        dict set settings ${o}_u [expr {$start ? $vdd : 0.0}]
                        dict set settings ${o}_rel $t0
                    }
                    set o [string tolower $measured]
                    set up [function_level $spec $measured $state]
                    set dir [expr {$up ? "rise" : "fall"}]
                    set from [expr {$up ? $low : $high}]
                    set to [expr {$up ? $high : $low}]
                    foreach {pin pin_up} [group_senses $spec 1] {
                        lappend measures "$point.enable.$pin.$measured.$dir" \
                            "trig v([string tolower $pin]) val=$half [crossing $pin $pin_up] targ v($o) val=$half td=[num $t0] [crossing $o $up]"
                    }
                    lappend measures "$point.enable_slew.$control.$measured.$dir" \
                        "trig v($o) val=$from td=[num $t0] [crossing $o $up] targ v($o) val=$to td=[num $t0] [crossing $o $up]"
                    lappend lines {*}[simulation $settings $stop $step $measures]
                }
            }

            # disable arcs, every output pulled toward its other rail
            foreach state $states {
                set settings [dict merge $base [hold $spec $state $vdd] \
                    [group_edge $spec 0 $vdd $t0 $ramp]]
                set measures {}
                foreach output $outputs {
                    set o [string tolower $output]
                    set level [function_level $spec $output $state]
                    set target [expr {$level ? 0.0 : $vdd}]
                    dict set settings ${o}_rd $disable_pull
                    dict set settings ${o}_w $target
                    set up [expr {!$level}]
                    set dir [expr {$up ? "rise" : "fall"}]
                    set start "$point.start.[dict values $state].$output"
                    set share [expr {($up ? 1 : -1) * $disable_share * $vdd}]
                    lappend measures $start "find v($o) at=[num $t0]"
                    set mark [string map {. _} $start]
                    lappend measures - "let mark_$o = $mark + [num $share]"
                    lappend measures - "let low_$o = $mark + 0.2 * ([num $target] - $mark)"
                    lappend measures - "let high_$o = $mark + 0.8 * ([num $target] - $mark)"
                    foreach {pin pin_up} [group_senses $spec 0] {
                        lappend measures "$point.disable.$pin.$output.$dir" \
                            "trig v([string tolower $pin]) val=$half [crossing $pin $pin_up] targ v($o) val=\$&mark_$o td=[num $t0] [crossing $o $up]"
                    }
                    lappend measures "$point.disable_slew.$control.$output.$dir" \
                        "trig v($o) val=\$&low_$o td=[num $t0] [crossing $o $up] targ v($o) val=\$&high_$o td=[num $t0] [crossing $o $up]"
                }
                lappend lines {*}[simulation $settings $stop $step $measures]
            }
        }
    }

    return $lines
}

# path_state: the controls of one closed path at 1 and every other
# control of the cell at 0
proc path_state {spec path} {
    set state {}
    foreach control [dict get $spec controls] {
        dict set state $control [expr {$control in $path}]
    }
    return $state
}

# path_closed: whether any path of an output is closed in a state
proc path_closed {spec output state} {
    foreach path [dict get $spec outputs $output paths] {
        if {[llength [lmap control $path {expr {[dict get $state $control] ? [continue] : $control}}]] == 0} {
            return 1
        }
    }
    return 0
}

# path_groups: each distinct path with the outputs that close through it,
# each with the index of the path among its own
proc path_groups {spec} {
    set groups {}
    dict for {output description} [dict get $spec outputs] {
        set index 0
        foreach path [dict get $description paths] {
            dict lappend groups $path $output $index
            incr index
        }
    }
    return $groups
}

# the sweeps of a cell whose outputs close through series or parallel
# paths of switches: the data edge through each closed path, and the
# enable and disable edge of each control on a path, with the other
# controls of the path closed and those off it open
proc path_plan {spec vdd} {
    global slews loads disable_pull disable_share
    set half [num [expr {$vdd / 2.0}]]
    set low [num [expr {0.2 * $vdd}]]
    set high [num [expr {0.8 * $vdd}]]
    set outputs [dict keys [dict get $spec outputs]]
    set lines {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set slew [expr {[lindex $slews $i] * 1e-9}]
        set ramp [expr {$slew / 0.6}]
        set t0 0.2e-9
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [expr {[lindex $loads $j] * 1e-12}]
            set step [expr {min($ramp / 50.0, 2e-11)}]
            set point "s$i.l$j"
            set base [quiet $spec $vdd]
            foreach output $outputs {
                dict set base [string tolower $output]_c $load
            }
            dict for {path members} [path_groups $spec] {
                set stop [expr {$t0 + $ramp + 1e-9 + 1e5 * [llength $path] * $load}]
                set state [path_state $spec $path]
                set data [dict get $spec outputs [lindex $members 0] data]

                # pass arcs, every output of the path measured at once
                foreach rising {1 0} {
                    set measures {}
                    foreach {output index} $members {
                        set pin [dict get $spec outputs $output data]
                        set o [string tolower $output]
                        set up [expr {[function_level $spec $output [list $data 1]] ? $rising : !$rising}]
                        set dir [expr {$up ? "rise" : "fall"}]
                        set from [expr {$up ? $low : $high}]
                        set to [expr {$up ? $high : $low}]
                        lappend measures "$point.delay.$pin.$output.p$index.$dir" \
                            "trig v([string tolower $pin]) val=$half [crossing $pin $up] targ v($o) val=$half [crossing $o $up]" \
                            "$point.slew.$pin.$output.p$index.$dir" \
                            "trig v($o) val=$from [crossing $o $up] targ v($o) val=$to [crossing $o $up]"
                    }
                    set settings [dict merge $base [hold $spec $state $vdd] [edge $spec $data $rising $vdd $t0 $ramp]]
                    lappend lines {*}[simulation $settings $stop $step $measures]
                }

                # enable arcs: the measured output and every output of its
                # function that the edge closes start at the other rail,
                # the other outputs that it closes at their closed level
                foreach {output index} $members {
                    set o [string tolower $output]
                    foreach control $path {
                        set start [dict replace $state $control 0]
                        foreach level {1 0} {
                            set side [dict merge $start [list $data $level]]
                            set settings [dict merge $base [hold $spec $side $vdd] \
                                [edge $spec $control 1 $vdd $t0 $ramp]]
                            foreach other $outputs {
                                if {[path_closed $spec $other $start] || ![path_closed $spec $other $state]} {
                                    continue
                                }
                                set closed_level [function_level $spec $other $side]
                                set same [expr {[dict get $spec outputs $other function] eq [dict get $spec outputs $output function]}]
                                set p [string tolower $other]
                                dict set settings ${p}_g 1
                                dict set settings ${p}_u [expr {($same ? !$closed_level : $closed_level) ? $vdd : 0.0}]
                                dict set settings ${p}_rel $t0
                            }
                            set up [function_level $spec $output $side]
                            set dir [expr {$up ? "rise" : "fall"}]
                            set from [expr {$up ? $low : $high}]
                            set to [expr {$up ? $high : $low}]
                            set measures {}
                            foreach {pin pin_up} [list $control 1 [other $spec $control] 0] {
                                lappend measures "$point.enable.$pin.$output.p$index.$dir" \
                                    "trig v([string tolower $pin]) val=$half [crossing $pin $pin_up] targ v($o) val=$half td=[num $t0] [crossing $o $up]"
                            }
                            lappend measures "$point.enable_slew.$control.$output.p$index.$dir" \
                                "trig v($o) val=$from td=[num $t0] [crossing $o $up] targ v($o) val=$to td=[num $t0] [crossing $o $up]"
                            lappend lines {*}[simulation $settings $stop $step $measures]
                        }
                    }
                }

                # disable arcs: every output that the edge opens pulled
                # toward its other rail, those of the path measured
                foreach control $path {
                    set end [dict replace $state $control 0]
                    foreach level {1 0} {
                        set side [dict merge $state [list $data $level]]
                        set settings [dict merge $base [hold $spec $side $vdd] \
                            [edge $spec $control 0 $vdd $t0 $ramp]]
                        foreach other $outputs {
                            if {![path_closed $spec $other $end]} {
                                set p [string tolower $other]
                                dict set settings ${p}_rd $disable_pull
                                dict set settings ${p}_w [expr {[function_level $spec $other $side] ? 0.0 : $vdd}]
                            }
                        }
                        set measures {}
                        foreach {output index} $members {
                            set o [string tolower $output]
                            set up [expr {![function_level $spec $output $side]}]
                            set dir [expr {$up ? "rise" : "fall"}]
                            set target [expr {$up ? $vdd : 0.0}]
                            set mark "$point.start.$control.$level.$output.p$index"
                            set tag [string map {. _} $mark]
                            set share [expr {($up ? 1 : -1) * $disable_share * $vdd}]
                            lappend measures $mark "find v($o) at=[num $t0]" \
                                - "let mark_$o = $tag + [num $share]" \
                                - "let low_$o = $tag + 0.2 * ([num $target] - $tag)" \
                                - "let high_$o = $tag + 0.8 * ([num $target] - $tag)"
                            foreach {pin pin_up} [list $control 0 [other $spec $control] 1] {
                                lappend measures "$point.disable.$pin.$output.p$index.$dir" \
                                    "trig v([string tolower $pin]) val=$half [crossing $pin $pin_up] targ v($o) val=\$&mark_$o td=[num $t0] [crossing $o $up]"
                            }
                            lappend measures "$point.disable_slew.$control.$output.p$index.$dir" \
                                "trig v($o) val=\$&low_$o td=[num $t0] [crossing $o $up] targ v($o) val=\$&high_$o td=[num $t0] [crossing $o $up]"
                        }
                        lappend lines {*}[simulation $settings $stop $step $measures]
                    }
                }
            }
        }
    }
    return $lines
}

# pin capacitances and static power
proc static_plan {spec vdd} {
    set lines {}

    # pin capacitance, charge over swing on a 1 ns edge from a settled state,
    # with the least table load on the outputs as a driver sees it through
    # a closed switch
    set ramp 1e-9
    set t0 1e-9
    set stop [expr {$t0 + $ramp + 3e-9}]
    set capacitance_states {}
    foreach pin [inputs $spec] {
        set p [string tolower $pin]
        set others {}
        foreach candidate [dict get $spec pairs] {
            if {$candidate ne $pin && $candidate ne [other $spec $pin] && [lsearch [dict get $spec pairs] $candidate] % 2 == 0} {
                lappend others $candidate
            }
        }
        set index 0
        set first [expr {[lindex $::loads 0] * 1e-12}]
        foreach side [expr {[llength $others] ? [list [list [lindex $others 0] 0] [list [lindex $others 0] 1]] : [list {}]}] {
            set settings [dict merge [quiet $spec $vdd] [hold $spec $side $vdd]]
            foreach output [dict keys [dict get $spec outputs]] {
                dict set settings [string tolower $output]_c $first
            }
            if {[dict exists $spec toggle]} {
                set settings [dict merge $settings [toggle_holds [toggle_state $spec $side] $vdd $t0]]
            }
            set rising [expr {[lsearch [dict get $spec pairs] $pin] % 2 == 0}]
            set settings [dict merge $settings [edge $spec $pin $rising $vdd $t0 $ramp]]
            set measures [list "cap.$pin.$index" "integ i(v$p) from=[num [expr {$t0 - 0.1e-9}]] to=[num $stop]"]
            lappend lines {*}[simulation $settings $stop 1e-11 $measures]
            incr index
        }
    }
    if {[dict exists $spec holder]} {
        set open [dict get $spec holder]
    } elseif {[dict exists $spec enable]} {
        set open [list [lindex [dict get $spec enable] 0] 0]
    } elseif {[dict exists $spec controls]} {
        set open {}
    }
    foreach output [expr {[info exists open] ? [dict keys [dict get $spec outputs]] : {}}] {
        set o [string tolower $output]
        set settings [dict merge [quiet $spec $vdd] [hold $spec $open $vdd]]
        foreach {key value} [list c 0 rs 1 sa 0 sb $vdd st $t0 sr $ramp] {
            dict set settings ${o}_$key $value
        }
        foreach {pin description} [dict get $spec outputs] {
            if {[dict exists $description data]} {
                set settings [dict merge $settings [hold $spec [list [dict get $description data] 0] $vdd]]
            }
        }
        set measures [list "cap.$output.0" "integ i(vs$o) from=[num [expr {$t0 - 0.1e-9}]] to=[num $stop]"]
        lappend lines {*}[simulation $settings $stop 1e-11 $measures]
    }

    # static power of all sources, supply and inputs, in every legal state
    set terms [list "v(vdd)*i(vvdd)"]
    foreach pin [inputs $spec] {
        set p [string tolower $pin]
        lappend terms "v($p)*i(v$p)"
    }
    foreach state [leakage_states $spec] {
        set settings [dict merge [quiet $spec $vdd] [hold $spec $state $vdd]]
        if {[dict exists $spec toggle]} {

            # A toggle cell's operating point is its stuck state, so the
            # outputs are held for 1 ns and the power is read 1.9 ns after
            # their release, once the cell's own half switches carry them.
            set settings [dict merge $settings [toggle_holds [toggle_state $spec $state] $vdd 1e-9]]
            lappend lines {*}[simulation $settings 3e-9 1e-11 [list - "let p_static = -([join $terms +])" \
                leak.[state_name $state] "find p_static at=2.9e-9"]]
            continue
        }
        lappend lines {*}[settle $settings] "op" "let p_static = -([join $terms +])" \
            "echo adi leak.[state_name $state] = \$&p_static" "destroy all"
    }
    return $lines
}

# states: every level of the true pin of each input pair
proc states {spec} {
    set states [list {}]
    foreach {pin complement} [dict get $spec pairs] {
        set next {}
        foreach state $states {
            lappend next [dict merge $state [list $pin 0]] [dict merge $state [list $pin 1]]
        }
        set states $next
    }
    return $states
}

proc state_name {state} {
    set name ""
    dict for {pin level} $state {
        append name $pin$level
    }
    return $name
}

proc condition {spec state} {
    set terms {}
    dict for {pin level} $state {
        set complement [other $spec $pin]
        lappend terms [expr {$level ? "$pin & !$complement" : "!$pin & $complement"}]
    }
    return [join $terms " & "]
}

proc deck {cell spec corner} {
    set lines [list "* characterisation of $cell at [dict get $corner name]"]
    lappend lines [adi::ngspice::header $corner]
    lappend lines {*}[circuit $cell $spec $corner]
    if {[dict exists $spec start]} {
        set nodes {}
        dict for {pin level} [dict get $spec start] {
            lappend nodes "v([string tolower $pin])=[expr {$level ? [dict get $corner vdd] : 0}]"
        }
        lappend lines ".nodeset [join $nodes]"
    }
    lappend lines ".option method=gear reltol=1e-4 chgtol=1e-16"
    lappend lines ".control" "set wr_singlescale"
    lappend lines {*}[plan $cell $spec $corner]
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# axes: the table axes of a cell, its own where it names them
proc axes {spec} {
    global library_slews library_loads
    if {[dict exists $spec axes]} {
        lassign [dict get $spec axes] ::slews ::loads
    } else {
        set ::slews $library_slews
        set ::loads $library_loads
    }
}

# run: one ngspice session for one cell at one corner
proc characterise {cell corner} {
    global cells
    if {![dict exists $cells $cell]} {
        fail "no characterisation view of $cell"
    }
    set spec [dict get $cells $cell]
    axes $spec
    set netlist [file join $::root build extracted $cell.spice]
    if {![file readable $netlist]} {
        fail "no extracted netlist $netlist; run signoff extract first"
    }
    set folder [file join $::root build char [dict get $corner name] $cell]
    set output [adi::ngspice::run $folder [deck $cell $spec $corner]]
    return [adi::ngspice::values $output]
}

# value: one measured figure in ns or pF
proc value {values key scale} {
    if {![dict exists $values $key]} {
        fail "no measured value $key"
    }
    return [expr {[dict get $values $key] * $scale}]
}

proc rows {values kind related output edge} {
    global slews loads
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend row [value $values s$i.l$j.$kind.$related.$output.$edge 1e9]
        }
        lappend rows $row
    }
    return $rows
}

proc has {values kind related output edge} {
    return [dict exists $values s0.l0.$kind.$related.$output.$edge]
}

# control_tables: delay and transition tables of an enable or disable arc,
# for each edge the output has; transitions are measured once a control pair
proc control_tables {values kind pin control output} {
    set tables {}
    foreach edge {rise fall} {
        if {[has $values $kind $pin $output $edge]} {
            dict set tables cell_$edge [rows $values $kind $pin $output $edge]
            dict set tables ${edge}_transition [rows $values ${kind}_slew $control $output $edge]
        }
    }
    return $tables
}

# assemble: the Liberty view of one cell from its measured values
proc assemble {cell spec values area} {
    global loads
    set pins {}
    foreach pin [inputs $spec] {
        set measured {}
        foreach key [lsort [dict keys $values cap.$pin.*]] {
            lappend measured [expr {abs([dict get $values $key]) * 1e12 / [dict get $::corner vdd]}]
        }
        if {![llength $measured]} {
            fail "no capacitance measured for $pin"
        }
        set low [tcl::mathfunc::min {*}$measured]
        set high [tcl::mathfunc::max {*}$measured]
        set entry [dict create name $pin direction input capacitance [expr {($low + $high) / 2.0}]]
        if {[llength $measured] > 1} {
            dict set entry range [list $low $high]
        }
        lappend pins $entry
    }
    if {[dict exists $spec toggle]} {
        return [toggle_cell $cell $spec $values $area $pins]
    }
    if {[dict exists $spec holder]} {
        foreach output [dict keys [dict get $spec outputs]] {
            set capacitance [expr {abs([value $values cap.$output.0 1e12]) / [dict get $::corner vdd]}]
            lappend pins [dict create name $output direction inout capacitance $capacitance driver_type bus_hold]
        }
        return [dict create name $cell area $area pins $pins leakage [leakage $spec $values]]
    }
    if {[dict exists $spec controls]} {
        return [path_cell $cell $spec $values $area $pins]
    }
    set control [lindex [dict get $spec enable] 0]
    set closed [join [lmap {pin complement} [dict get $spec enable] {string cat "$pin & !$complement"}] " & "]
    set open [join [lmap {pin complement} [dict get $spec enable] {string cat "!$pin | $complement"}] " | "]
    dict for {output description} [dict get $spec outputs] {
        set timing {}
        if {[dict exists $description data]} {
            set data [dict get $description data]
            set tables {}
            foreach edge {rise fall} {
                dict set tables cell_$edge [rows $values delay $data $output $edge]
                dict set tables ${edge}_transition [rows $values slew $data $output $edge]
            }
            lappend timing [dict create related $data type combinational sense positive_unate \
                when $closed tables $tables]
        }
        foreach {pin up} [group_senses $spec 1] {
            set enable_sense [expr {$up ? "positive_unate" : "negative_unate"}]
            set disable_sense [expr {$up ? "negative_unate" : "positive_unate"}]
            lappend timing [dict create related $pin type three_state_enable sense $enable_sense \
                tables [control_tables $values enable $pin $control $output]]
            lappend timing [dict create related $pin type three_state_disable sense $disable_sense \
                tables [control_tables $values disable $pin $control $output]]
        }
        set capacitance [expr {abs([value $values cap.$output.0 1e12]) / [dict get $::corner vdd]}]
        lappend pins [dict create name $output direction output capacitance $capacitance \
            function [dict get $description function] three_state $open \
            max_capacitance [lindex $loads end] timing $timing]
    }
    return [dict create name $cell area $area pins $pins leakage [leakage $spec $values]]
}

# path_cell: the view of a cell whose outputs close through paths of
# switches; each arc through a path is conditioned on the levels of the
# controls that the path leaves out
proc path_cell {cell spec values area pins} {
    global loads
    dict for {output description} [dict get $spec outputs] {
        set timing {}
        set data [dict get $description data]
        set index 0
        set opens {}
        foreach path [dict get $description paths] {
            set state [path_state $spec $path]
            set key $output.p$index
            set tables {}
            foreach edge {rise fall} {
                dict set tables cell_$edge [rows $values delay $data $key $edge]
                dict set tables ${edge}_transition [rows $values slew $data $key $edge]
            }
            lappend timing [dict create related $data type combinational sense positive_unate \
                when [condition $spec $state] tables $tables]
            foreach control $path {
                set side [dict remove $state $control]
                foreach {pin enable_sense disable_sense} [list $control positive_unate negative_unate \
                        [other $spec $control] negative_unate positive_unate] {
                    foreach {kind sense} [list enable $enable_sense disable $disable_sense] {
                        set arc [dict create related $pin type three_state_$kind sense $sense \
                            tables [control_tables $values $kind $pin $control $key]]
                        if {[dict size $side]} {
                            dict set arc when [condition $spec $side]
                        }
                        lappend timing $arc
                    }
                }
            }
            lappend opens [join [lmap control $path {string cat "!$control | [other $spec $control]"}] " | "]
            incr index
        }
        set open [expr {[llength $opens] > 1 ? [join [lmap term $opens {string cat "($term)"}] " & "] : [lindex $opens 0]}]
        set capacitance [expr {abs([value $values cap.$output.0 1e12]) / [dict get $::corner vdd]}]
        lappend pins [dict create name $output direction output capacitance $capacitance \
            function [dict get $description function] three_state $open \
            max_capacitance [lindex $loads end] timing $timing]
    }
    set view [dict create name $cell area $area pins $pins leakage [leakage $spec $values]]
    if {[dict exists $spec axes]} {
        dict set view axes [list $::slews $::loads]
    }
    return $view
}

# toggle_cell: a toggle cell's view, its state in a statetable of the
# clock and select pins that holds the cell's rest levels; the reset is a
# power-up clear, applied with the clocks held, and stays out of it
proc toggle_cell {cell spec values area pins} {
    global loads
    lassign [lmap key {clock select} {dict get $spec toggle $key}] clock select
    set pins [lmap pin $pins {expr {[dict get $pin name] eq $clock ? [dict set pin clock 1] : $pin}}]
    dict for {output description} [dict get $spec outputs] {
        set timing {}
        foreach clock_edge {rising falling} {
            set tables {}
            foreach edge {rise fall} {
                dict set tables cell_$edge [rows $values delay $clock $output.$clock_edge $edge]
                dict set tables ${edge}_transition [rows $values slew $clock $output.$clock_edge $edge]
            }
            lappend timing [dict create related $clock type ${clock_edge}_edge tables $tables]
        }
        lappend pins [dict create name $output direction output function [dict get $description function] \
            max_capacitance [lindex $loads end] timing $timing]
    }
    set rows {}
    foreach level {L H} {
        foreach c {L H} {
            foreach other {L H} {
                set next [expr {($c eq "H") != ($other eq "H") ? "H" : "L"}]
                if {$level eq "L"} {
                    lappend rows "$c $level : - $other : $next N"
                } else {
                    lappend rows "$c $level : $other - : N $next"
                }
            }
        }
    }
    return [dict create name $cell area $area pins $pins leakage [leakage $spec $values] \
        statetable [list "$clock $select" "IQ IQB" $rows] axes [list $::slews $::loads]]
}

# leakage_states: the listed states with every pin not named at 0, or all
proc leakage_states {spec} {
    if {![dict exists $spec leakage]} {
        return [states $spec]
    }
    set result {}
    foreach listed [dict get $spec leakage] {
        set state {}
        foreach {pin complement} [dict get $spec pairs] {
            dict set state $pin [expr {[dict exists $listed $pin] ? [dict get $listed $pin] : 0}]
        }
        lappend result $state
    }
    return $result
}

proc leakage {spec values} {
    set leakage {}
    foreach state [leakage_states $spec] {
        set when [condition $spec $state]
        if {[dict exists $spec toggle]} {
            dict for {output level} [toggle_state $spec $state] {
                append when [expr {$level ? " & $output & !${output}_N" : " & !$output & ${output}_N"}]
            }
        }
        lappend leakage $when [value $values leak.[state_name $state] 1e12]
    }
    return $leakage
}

proc values_file {corner_name cell} {
    return [file join $::root build char $corner_name $cell values.txt]
}

# read_values: a cell's measured values as written by a run
proc read_values {path} {
    if {![file readable $path]} {
        fail "no measured values $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set values [dict create]
    foreach line $lines {
        if {[llength $line] != 2 || ![adi::finite [lindex $line 1]]} {
            fail "unparsed line '$line' in $path"
        }
        dict set values {*}$line
    }
    if {![dict size $values]} {
        fail "no values in $path"
    }
    return $values
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv command corner_name
    set corners [adi::corners::read [file join $root signoff adi.limits.toml]]
    set corner [adi::corners::find $corners $corner_name]
    switch -- $command {
        run {
            foreach cell [lrange $argv 2 end] {
                set values [characterise $cell $corner]
                set handle [open [values_file $corner_name $cell] w]
                dict for {key value} $values {
                    puts $handle "$key $value"
                }
                close $handle
                puts "$cell $corner_name: [dict size $values] values"
            }
        }
        liberty {
            set library {}
            foreach cell [lrange $argv 2 end] {
                set values [read_values [values_file $corner_name $cell]]
                axes [dict get $cells $cell]
                set probe [adi::probe::layout [file join $root build gds $cell.gds] $cell]
                lappend library [assemble $cell [dict get $cells $cell] $values [adi::probe::area $probe]]
            }
            file mkdir [file join $root build lib]
            set handle [open [file join $root build lib adi_$corner_name.lib] w]
            puts -nonewline $handle [adi::liberty::library adi_$corner_name $corner $library_slews $library_loads $library \
                "char/char.tcl from the extracted netlists of signoff extract"]
            close $handle
        }
        default {
            fail "usage: char.tcl run|liberty CORNER CELL..."
        }
    }
}
