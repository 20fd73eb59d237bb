package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set vdd 1.2
set unit 1e-9
set cases [file join $root tests cases]
set folder [file join $root build tests counter]
file mkdir $folder

proc case_states {name} {
    global cases
    set handle [open [file join $cases $name]]
    set words [regexp -all -inline {\S+} [read $handle]]
    close $handle
    return $words
}

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# rows of an ideal counter at the sample times, each word's rails held
# from half an edge before its sample to half an edge after; levels
# replaces the rails of one bit by other shares of the supply
proc waves {words times {levels {}}} {
    global vdd unit
    set rows {}
    foreach word $words t $times {
        set values {}
        for {set k 1} {$k <= 4} {incr k} {
            lassign [expr {[string index $word end-[expr {$k - 1}]] ? {1 0} : {0 1}}] q q_n
            if {[dict exists $levels $k]} {
                lassign [dict get $levels $k] q q_n
            }
            lappend values [expr {$q * $vdd}] [expr {$q_n * $vdd}]
        }
        lappend rows [list [expr {$t - 0.5 * $unit}] {*}$values] [list [expr {$t + 0.5 * $unit}] {*}$values]
    }
    return $rows
}

proc sample_times {} {
    global unit
    lmap edge [dict get [adi::counter::timeline] samples] {expr {$edge * $unit}}
}

proc write_waves {name rows} {
    global folder
    file mkdir [file join $folder $name]
    set handle [open [file join $folder $name waves.txt] w]
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.8e $value}] "  "]
    }
    close $handle
    return [file join $folder $name]
}

# order of the state sequences in tests/cases
test counter-order-right {a counter that steps down through every state passes} {
    adi::counter::order [case_states counter_right.txt] down
} {}
test counter-order-skip {a counter that skips a state fails} {
    adi::counter::order [case_states counter_skip.txt] down
} {{state 5 is 1010 after 1100, not one step down} {15 distinct states, not 16}}
test counter-order-repeat {a counter that holds a state for two counts fails} {
    adi::counter::order [case_states counter_repeat.txt] down
} {{state 9 is 1000 after 1000, not one step down}}
test counter-order-up {a counter that counts up fails the down order} {
    llength [adi::counter::order [case_states counter_up.txt] down]
} 17
test counter-order-up-as-up {the same sequence passes the up order} {
    adi::counter::order [case_states counter_up.txt] up
} {}
test counter-order-stop {a counter that stops fails} {
    adi::counter::order [case_states counter_stop.txt] down
} {{state 13 is 0100 after 0100, not one step down} {state 14 is 0100 after 0100, not one step down} {state 15 is 0100 after 0100, not one step down} {state 16 is 0100 after 0100, not one step down} {state 17 is 0100 after 0100, not one step down} {13 distinct states, not 16}}
test counter-order-unresolved {a state with a bit unresolved fails} {
    set words [case_states counter_right.txt]
    lset words 5 10x0
    adi::counter::order $words down
} {{state 5 is 10x0, a bit unresolved} {15 distinct states, not 16}}
test counter-order-short {sixteen states, one short of a cycle and its return, fail} {
    catch {adi::counter::order [lrange [case_states counter_right.txt] 0 15] down} message
    set message
} {adi: counter: 16 states, fewer than the 16 of a cycle and its return}
test counter-order-garbled {a garbled state fails} {
    set words [case_states counter_right.txt]
    lset words 3 1O11
    catch {adi::counter::order $words down} message
    set message
} {adi: counter: garbled state '1O11'}
test counter-order-direction {an unknown direction fails} {
    catch {adi::counter::order [case_states counter_right.txt] sideways} message
    set message
} {adi: counter: no direction 'sideways'}

# reading the states
test counter-states-ideal {ideal rails read back as their words} {
    set words [case_states counter_right.txt]
    expr {[adi::counter::states [waves $words [sample_times]] $vdd [sample_times]] eq $words}
} 1
test counter-states-high-inside {Q at 90.1% of the supply reads 1} {
    set words [lrepeat 18 1111]
    lindex [adi::counter::states [waves $words [sample_times] {2 {0.901 0.0}}] $vdd [sample_times]] 0
} 1111
test counter-states-high-short {Q at 89.9% of the supply reads x} {
    set words [lrepeat 18 1111]
    lindex [adi::counter::states [waves $words [sample_times] {2 {0.899 0.0}}] $vdd [sample_times]] 0
} 11x1
test counter-states-complement-inside {Q_N at 9.9% of the supply beside Q high reads 1} {
    set words [lrepeat 18 1111]
    lindex [adi::counter::states [waves $words [sample_times] {4 {1.0 0.099}}] $vdd [sample_times]] 0
} 1111
test counter-states-complement-short {Q_N at 10.1% of the supply beside Q high reads x} {
    set words [lrepeat 18 1111]
    lindex [adi::counter::states [waves $words [sample_times] {4 {1.0 0.101}}] $vdd [sample_times]] 0
} x111
test counter-states-low-short {Q at 10.1% of the supply beside Q_N high reads x} {
    set words [lrepeat 18 0000]
    lindex [adi::counter::states [waves $words [sample_times] {1 {0.101 1.0}}] $vdd [sample_times]] 0
} 000x
test counter-states-between {a time between two rows reads the line between them} {
    set rows [list [list 0.0 0.0 1.2 0.0 1.2 0.0 1.2 0.0 1.2] [list 1e-9 1.2 0.0 0.0 1.2 0.0 1.2 0.0 1.2]]
    adi::counter::states $rows $vdd {0.05e-9 0.5e-9 0.95e-9}
} {0000 000x 0001}
test counter-states-outside {a time after the last row fails} {
    catch {adi::counter::states [waves {0000 0000} {1e-9 2e-9}] $vdd {3e-9}} message
    set message
} {adi: counter: no samples around 3e-09 s}
test counter-states-garbled {a garbled value fails} {
    set rows [waves [case_states counter_right.txt] [sample_times]]
    lset rows 4 3 1.2.0
    catch {adi::counter::states $rows $vdd [sample_times]} message
    set message
} {adi: counter: garbled value '1.2.0'}
test counter-states-short-row {a row cut short fails} {
    set rows [waves [case_states counter_right.txt] [sample_times]]
    lset rows 4 [lrange [lindex $rows 4] 0 end-1]
    catch {adi::counter::states $rows $vdd [sample_times]} message
    set message
} {adi: counter: a row of 8 values where 9 are expected}
test counter-states-backwards {a time that runs back fails} {
    set rows [waves [case_states counter_right.txt] [sample_times]]
    lset rows 4 0 0.0
    catch {adi::counter::states $rows $vdd [sample_times]} message
    set message
} {adi: counter: time runs back from 1.7e-08 s to 0 s}

# ngspice's output and waveform file of a run
set good [write_waves good [waves [case_states counter_right.txt] [sample_times]]]
test counter-result-good {a whole output reads its energies and states} {
    set result [adi::counter::result $good [case_text counter_output.txt] $vdd $unit]
    list [dict get $result e] [dict get $result e_vdd] [adi::counter::order [dict get $result states] down]
} {2.96916E-12 4.89093E-13 {}}
test counter-result-no-value {an output without the VDD energy fails} {
    catch {adi::counter::result $good [case_text counter_output_missing.txt] $vdd $unit} message
    set message
} {adi: ngspice: no value for e_vdd in ngspice's output}
test counter-result-garbled-value {a garbled energy fails} {
    catch {adi::counter::result $good [case_text counter_output_garbled.txt] $vdd $unit} message
    set message
} {adi: ngspice: garbled value '2.96916E-1.2' of e}
test counter-result-no-waves {a run without its waveform file fails} {
    file mkdir [file join $folder empty]
    catch {adi::counter::result [file join $folder empty] [case_text counter_output.txt] $vdd $unit} message
    set message
} "adi: ngspice: no output [file join $folder empty waves.txt]"
test counter-result-garbled-waves {a garbled waveform file fails} {
    set path [file join $folder garbled]
    file mkdir $path
    file copy -force [file join $cases counter_waves_garbled.txt] [file join $path waves.txt]
    catch {adi::counter::result $path [case_text counter_output.txt] $vdd $unit} message
    set message
} "adi: ngspice: garbled number '6.0-1e-01' in [file join $folder garbled waves.txt]"

# the deck
set setup [dict create header "* header" netlists {a.spice b.spice} vdd $vdd folder $folder]
set deck [adi::counter::deck "counter test" $setup {cell_a cell_b cell_b cell_b} $unit [expr {$unit / 4}]]
test counter-deck-title {the title line comes first} {
    lindex [split $deck \n] 0
} {* counter test}
test counter-deck-stages {each stage's outputs clock the next, the cells in their order} {
    lsearch -all -inline -regexp [split $deck \n] {^xstage}
} {{xstage1 ck1 ck1_n ck2 ck2_n rst rst_n q1 q1_n qb1 qb1_n vdd vss cell_a} {xstage2 q1 q1_n qb1 qb1_n rst rst_n q2 q2_n qb2 qb2_n vdd vss cell_b} {xstage3 q2 q2_n qb2 qb2_n rst rst_n q3 q3_n qb3 qb3_n vdd vss cell_b} {xstage4 q3 q3_n qb3 qb3_n rst rst_n q4 q4_n qb4 qb4_n vdd vss cell_b}}
test counter-deck-cells {three cells for four stages fail} {
    catch {adi::counter::deck "counter test" $setup {cell_a cell_b cell_b} $unit $unit} message
    set message
} {adi: counter: 3 cells for 4 stages}

# clock levels of stage 1 at whole edges from the start of the run
proc levels {source} {
    global deck vdd unit
    regexp "\nv$source $source 0 pwl\\((\[^)\]*)\\)" $deck -> body
    set points [regexp -all -inline {\S+} [string map {+ " "} $body]]
    set result {}
    foreach {t v} $points {
        if {abs($t / $unit - round($t / $unit)) < 1e-6} {
            dict set result [expr {round($t / $unit)}] [expr {round($v / $vdd)}]
        }
    }
    return $result
}
test counter-deck-quadrature {CK2 follows CK1 two edges later, each high four edges in eight} {
    set ck1 [levels ck1]
    set ck2 [levels ck2]
    set faults 0
    foreach edge [dict keys $ck1] {
        if {$edge >= 10 && [dict exists $ck2 $edge] && [dict get $ck2 $edge] != [dict get $ck1 [expr {$edge - 2}]]} {
            incr faults
        }
    }
    list $faults [lmap edge {9 10 13 14 17} {dict get $ck1 $edge}]
} {0 {0 1 1 0 0}}
test counter-deck-complements {each clock's complement is its inverse} {
    set faults 0
    foreach clock {ck1 ck2} {
        dict for {edge level} [levels $clock] {
            if {[dict get [levels ${clock}_n] $edge] != 1 - $level} {
                incr faults
            }
        }
    }
    set faults
} 0
test counter-deck-reset {RST falls over the seventh edge, while CK1 and CK2 hold 0 until the ninth} {
    list [levels rst] [lmap edge {0 8 9 10} {dict get [levels ck1] $edge}] [lmap edge {0 8 9 10} {dict get [levels ck2] $edge}]
} {{0 1 6 1 7 0} {0 0 0 1} {0 0 0 0}}
test counter-deck-window {the loss window spans sixteen counts, from a sample to a sample} {
    set timeline [adi::counter::timeline]
    list [dict get $timeline from] [dict get $timeline to] [lindex [dict get $timeline rises] 1] [llength [dict get $timeline samples]]
} {16.5 144.5 17 18}

# loss of the plain counter per count at 16 ns edges against the ladder
# sum, R_avg V^2 / T times the sum over every closed switch of the square
# of the capacitance it moves, its own net's and that of every later net
# that moves with it in the same edge; a net's capacitance is its wiring in
# the RC netlist and the device capacitance of the parts' pins on it, as in
# the flip-flop's hand loss, and a net between two stages is the output of
# one and the clock of the next; 30% keeps a factor of 2 out
set corner [adi::corners::find [adi::corners::read [file join $root signoff adi.limits.toml]] typ_1p20V_25C]
set typical [dict get $corner vdd]
set library [adi::liberty::read [file join $root lib adi_typ_1p20V_25C.lib]]

# part pins on each net of adi_tff_x1; the reset's half switches are twice
# adi_hsw0_x1, and a data side of a part counts as the open switch sees it
set loads {
    Q {adi_esw_x1 Y adi_esw_x1 Y adi_hsw1_x1 Y adi_hsw0_x1 Y adi_hsw0_x1 Y adi_hsw0_x1 Y
        adi_esw_x1 C adi_esw_x1 C_N adi_hsw0_x1 C_N adi_hsw0_x1 C}
    Q_N {adi_esw_x1 Y_N adi_esw_x1 Y_N adi_hsw1_x1 Y_N adi_hsw0_x1 Y_N adi_hsw0_x1 Y_N adi_hsw0_x1 Y_N
        adi_esw_x1 C_N adi_esw_x1 C adi_hsw0_x1 C adi_hsw0_x1 C_N}
    QB {adi_esw_x1 Y adi_esw_x1 Y adi_hsw1_x1 Y adi_hsw0_x1 Y adi_hsw0_x1 Y adi_hsw0_x1 Y
        adi_esw_x1 C_N adi_esw_x1 C adi_hsw0_x1 C adi_hsw0_x1 C_N}
    QB_N {adi_esw_x1 Y_N adi_esw_x1 Y_N adi_hsw1_x1 Y_N adi_hsw0_x1 Y_N adi_hsw0_x1 Y_N adi_hsw0_x1 Y_N
        adi_esw_x1 C adi_esw_x1 C_N adi_hsw0_x1 C_N adi_hsw0_x1 C}
    sa {adi_esw_x1 Y adi_hsw0_x1 Y adi_esw_x1 C adi_hsw0_x1 C}
    sa_n {adi_esw_x1 Y_N adi_hsw0_x1 Y_N adi_esw_x1 C_N adi_hsw0_x1 C_N}
    sb {adi_esw_x1 Y adi_hsw0_x1 Y adi_esw_x1 C adi_hsw1_x1 C}
    sb_n {adi_esw_x1 Y_N adi_hsw0_x1 Y_N adi_esw_x1 C_N adi_hsw1_x1 C_N}
    sc {adi_esw_x1 Y adi_hsw0_x1 Y adi_esw_x1 C adi_hsw1_x1 C}
    sc_n {adi_esw_x1 Y_N adi_hsw0_x1 Y_N adi_esw_x1 C_N adi_hsw1_x1 C_N}
    sd {adi_esw_x1 Y adi_hsw0_x1 Y adi_esw_x1 C adi_hsw0_x1 C}
    sd_n {adi_esw_x1 Y_N adi_hsw0_x1 Y_N adi_esw_x1 C_N adi_hsw0_x1 C_N}
    CK1 {adi_esw_x1 A adi_esw_x1 A adi_esw_x1 A_N adi_esw_x1 A_N}
    CK1_N {adi_esw_x1 A adi_esw_x1 A adi_esw_x1 A_N adi_esw_x1 A_N}
    CK2 {adi_esw_x1 A adi_esw_x1 A adi_esw_x1 A_N adi_esw_x1 A_N}
    CK2_N {adi_esw_x1 A adi_esw_x1 A adi_esw_x1 A_N adi_esw_x1 A_N}
}

# wiring of each net of a cell's RC netlist, a coupling capacitor counted
# on both of its nets
proc wiring {cell} {
    global root
    set result {}
    set handle [open [file join $root build extracted $cell.spice]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            set a [regsub {__.*} $a {}]
            set b [regsub {__.*} $b {}]
            if {$a ne $b} {
                foreach net [list $a $b] {
                    set before [expr {[dict exists $result $net] ? [dict get $result $net] : 0.0}]
                    dict set result $net [expr {$before + $value}]
                }
            }
        }
    }
    close $handle
    return $result
}

# capacitance of each net of adi_tff_x1
proc capacitances {} {
    global loads library
    set wiring [wiring adi_tff_x1]
    foreach part {adi_esw_x1 adi_hsw0_x1 adi_hsw1_x1} {
        dict set own $part [wiring $part]
    }
    set result {}
    dict for {net pins} $loads {
        set c [dict get $wiring $net]
        foreach {cell pin} $pins {
            set view [adi::liberty::child [adi::liberty::child $library cell $cell] pin $pin]
            set pin_capacitance [dict get $view attributes capacitance]
            if {[dict exists $view complex rise_capacitance_range]} {
                set pin_capacitance [lindex [dict get $view complex rise_capacitance_range] 0]
            }
            set c [expr {$c + $pin_capacitance * 1e-12 - [dict get $own $cell $pin]}]
        }
        dict set result $net $c
    }
    return $result
}

# the rail of the next stage's clock that an output rail drives
set next {Q CK1 Q_N CK1_N QB CK2 QB_N CK2_N}

# ladder: sum of squares and total capacitance moved from a clock rail of
# stage k; the closed output switch or select switches follow from the
# state of the stage, as the switch table of the flip-flop gives them
proc ladder {k rail} {
    global state capacitance next
    lassign [dict get $state $k] q qb c1 c2
    if {$rail in {CK1 CK1_N}} {
        if {!$qb && !$c2} {
            set output Q
        } elseif {$qb && !$c2} {
            set output Q_N
        } elseif {$q && $c2} {
            set output QB_N
        } else {
            set output QB
        }
        if {$rail eq "CK1_N"} {
            set output [expr {[string match *_N $output] ? [string range $output 0 end-2] : "${output}_N"}]
        }
        set c [dict get $capacitance $output]
        set squares 0.0
        if {$k < 4} {
            set c [expr {$c + [dict get $capacitance [dict get $next $output]]}]
            lassign [ladder [expr {$k + 1}] [dict get $next $output]] squares downstream
            set c [expr {$c + $downstream}]
        }
        return [list [expr {$squares + $c * $c}] $c]
    }
    set selects [list [expr {$q ? "sb" : "sd"}] [expr {$qb ? "sc_n" : "sa_n"}]]
    if {$rail eq "CK2_N"} {
        set selects [list [expr {$q ? "sb_n" : "sd_n"}] [expr {$qb ? "sc" : "sa"}]]
    }
    set squares 0.0
    set total 0.0
    foreach select $selects {
        set c [dict get $capacitance $select]
        set squares [expr {$squares + $c * $c}]
        set total [expr {$total + $c}]
    }
    return [list $squares $total]
}

# one edge of a clock of stage k to a level, through the whole counter
proc step {k clock level} {
    global state
    lassign [dict get $state $k] q qb c1 c2
    if {$clock eq "ck2"} {
        dict set state $k [list $q $qb $c1 $level]
        return
    }
    if {!$qb && !$c2} {
        set q $level
        set moved q
    } elseif {$qb && !$c2} {
        set q [expr {!$level}]
        set moved q
    } elseif {$q && $c2} {
        set qb [expr {!$level}]
        set moved qb
    } else {
        set qb $level
        set moved qb
    }
    dict set state $k [list $q $qb $level $c2]
    if {$k < 4} {
        step [expr {$k + 1}] [expr {$moved eq "q" ? "ck1" : "ck2"}] [set $moved]
    }
}

# sum of squares over the counts after the settling one, per count
proc ladder_sum {} {
    global state
    set state {1 {0 0 0 0} 2 {0 0 0 0} 3 {0 0 0 0} 4 {0 0 0 0}}
    set sum 0.0
    for {set count 0} {$count <= 16} {incr count} {
        foreach {clock level} {ck1 1 ck2 1 ck1 0 ck2 0} {
            if {$count > 0} {
                foreach rail [expr {$clock eq "ck1" ? {CK1 CK1_N} : {CK2 CK2_N}}] {
                    set sum [expr {$sum + [lindex [ladder 1 $rail] 0]}]
                }
            }
            step 1 $clock $level
        }
    }
    return [expr {$sum / 16}]
}

proc hand_loss {edge} {
    global resistance typical
    expr {[adi::energy::average $resistance $typical] * $typical * $typical / $edge * [ladder_sum]}
}

proc words {} {
    global state
    set word ""
    foreach k {4 3 2 1} {
        append word [lindex [dict get $state $k] 0]
    }
    return $word
}

# R(v) of the closed switch with both ends at v, 1 mV apart
set values [adi::ngspice::values [adi::ngspice::run [file join $folder resistance] [join [list "* resistance" \
    [adi::ngspice::header $corner] ".include [file join $root build extracted adi_esw_x1.spice]" \
    "xdut a a_n c c_n y y_n vdd vss adi_esw_x1" "vvdd vdd 0 $typical" "vvss vss 0 0" \
    "vc c 0 $typical" "vc_n c_n 0 0" "va_n a_n 0 0" "va a 0 0" "ey y_ref 0 a 0 1" "vprobe y y_ref 1m" \
    ".control" "set wr_singlescale" "dc va 0 $typical [expr {$typical / 60}]" \
    "wrdata rv.txt i(vprobe)" "quit" ".endc" ".end" ""] \n]]]
set resistance {}
foreach row [adi::ngspice::table [file join $folder resistance rv.txt] 2 61] {
    lappend resistance [lindex $row 0] [expr {1e-3 / abs([lindex $row 1])}]
}
set capacitance [capacitances]

set saved $argv
set argv {}
source [file join $root benches counter_energy.tcl]
set argv $saved
set setup [adi::bench::setup counter_energy [list typ_1p20V_25C] {adi_tff_x1}]
dict set setup folder $folder
lassign [run $setup plain_16ns $plain 16e-9] measured vdd_share counted

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference) ? "ok" : "[format %.4g $value] against [format %.4g $reference]"}
}

test counter-model-counts {the hand model of the counter counts down through every state} {
    set state {1 {0 0 0 0} 2 {0 0 0 0} 3 {0 0 0 0} 4 {0 0 0 0}}
    set seen {}
    for {set count 0} {$count <= 16} {incr count} {
        foreach {clock level} {ck1 1 ck2 1 ck1 0 ck2 0} {
            step 1 $clock $level
        }
        lappend seen [words]
    }
    adi::counter::order [list 0000 {*}$seen] down
} {}
test counter-hand-counts {the run of the comparison counts down} {
    set counted
} 1
test counter-hand-loss {the loss per count at 16 ns edges meets the ladder sum within 30%} {
    near $measured [hand_loss 16e-9] 0.3
} ok
test counter-hand-edge {the ladder sum at 8 ns edges is no stand-in for 16 ns} {
    expr {[near $measured [hand_loss 8e-9] 0.3] ne "ok"}
} 1

cleanupTests
