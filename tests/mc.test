package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests mc]
file delete -force $work
file mkdir $work
set corner [adi::corners::find [adi::corners::read [file join $root signoff adi.limits.toml]] typ_1p20V_25C]
set kit [adi::mc::library]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    return $message
}

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc case_states {name} {
    regexp -all -inline {\S+} [case_text $name]
}

# a library without statistics: the kit's nominal lv models only
set nokit [file join $work nokit.lib]
set handle [open $nokit w]
puts $handle ".LIB mos_tt\n.lib $kit mos_tt\n.ENDL mos_tt"
close $handle

# draws: the offsets of the twenty devices of the bank in one sample
set bank [adi::mc::devices [file join $cases mc_bank.spice] mc_bank]
proc draw_bank {library seed} {
    global corner work cases bank
    set heading [adi::mc::header $corner $library $seed]
    set source [dict get $heading source]
    set folder [file join $work [file rootname [file tail $library]]_$seed]
    set netlist [file join $cases mc_bank.spice]
    if {$source eq "own"} {
        file mkdir $folder
        set netlist [file join $folder bank.spice]
        set handle [open $netlist w]
        puts $handle [adi::mc::offsets [case_text mc_bank.spice]]
        close $handle
    }
    set lines [list "* mc bank" [dict get $heading header] ".include $netlist" \
        "xbank d g 0 0 mc_bank" "vd d 0 0.6" "vg g 0 1.2" ".control" "op" \
        {*}[adi::mc::probes $source xbank $bank] "quit" ".endc" ".end"]
    set output [adi::ngspice::run $folder "[join $lines \n]\n"]
    return [adi::mc::draws $output $source xbank $bank]
}

# pooled: the sigma of each device over the samples, pooled over devices
proc pooled {samples} {
    set squares 0.0
    set names [dict keys [lindex $samples 0]]
    foreach name $names {
        set sigma [dict get [adi::mc::spread [lmap sample $samples {dict get $sample $name}]] sigma]
        set squares [expr {$squares + $sigma * $sigma}]
    }
    return [expr {sqrt($squares / [llength $names])}]
}

# within: a ratio inside 25% of 1, four standard errors of a sigma over
# twenty devices of eight samples, and well short of a factor of 2
proc within {ratio} {
    expr {$ratio > 0.75 && $ratio < 1.25}
}

# seeds and sources
test mc-seeds {samples take consecutive fixed seeds} {
    adi::mc::seeds 5 3
} {5 6 7}
test mc-seeds-zero {a first seed of 0 fails} {
    refusal {adi::mc::seeds 0 3}
} {adi: mc: not a whole number of at least 1: '0'}
test mc-source-kit {the kit's lv library has statistics for tt} {
    adi::mc::source $kit tt
} kit
test mc-source-nokit {a library without a mismatch section takes the own offsets} {
    adi::mc::source $nokit tt
} own
test mc-source-missing {a missing library fails} {
    refusal {adi::mc::source [file join $work nokit cornerMOSlv.lib] tt}
} "adi: mc: no model library [file join $work nokit cornerMOSlv.lib]"
test mc-header-kit {the kit source takes the mismatch sections and the seed} {
    set header [dict get [adi::mc::header $corner $kit 4] header]
    list [regexp -all -line {^\.lib \S+/cornerMOS(lv|hv)\.lib mos_tt_mismatch$} $header] \
        [lindex [split $header \n] end]
} {2 {.option seed=4}}
test mc-header-own {the own source takes the library's nominal section} {
    lsearch -inline [split [dict get [adi::mc::header $corner $nokit 4] header] \n] "*nokit*"
} ".lib $nokit mos_tt"

# sizes and the own offsets
test mc-number {SPICE values with scale letters} {
    lmap text {0.34u 1meg 130n 2 5F} {format %g [adi::mc::number $text]}
} {3.4e-07 1e+06 1.3e-07 2 5e-15}
test mc-number-garbled {a garbled value fails} {
    refusal {adi::mc::number 0.3.4u}
} {adi: mc: not a SPICE value: '0.3.4u'}
test mc-devices {the bank holds twenty nFETs of 0.34 by 0.13 um} {
    list [llength $bank] [lsort -unique [lmap device $bank {
        list [dict get $device model] [format %g [dict get $device w]] [format %g [dict get $device l]] [dict get $device m]
    }]]
} {20 {{sg13_lv_nmos 3.4e-07 1.3e-07 1}}}
test mc-devices-missing {a netlist without the cell fails} {
    refusal {adi::mc::devices [file join $cases mc_bank.spice] mc_other}
} "adi: mc: 0 subcircuits mc_other in [file join $cases mc_bank.spice], not one"
test mc-offsets {a device gains a gate source and a width scale, each over sqrt(m w l)} {
    split [adi::mc::offsets "X3 d g s b sg13_lv_pmos w=0.68u l=0.13u m=2\nR1 d s 10"] \n
} {{VX3_vt X3_g g dc {agauss(0, 0.0039/0.420476, 1)}} {X3 d X3_g s b sg13_lv_pmos w={6.8e-07*agauss(1, 0.005/0.420476, 1)} l=0.13u m=2} {R1 d s 10}}
test mc-offsets-no-width {a device without w= fails} {
    refusal {adi::mc::offsets "X3 d g s b sg13_lv_pmos l=0.13u"}
} {adi: mc: no w= on device X3}
test mc-offsets-continued {a device line continued on the next fails} {
    refusal {adi::mc::offsets "X3 d g s b sg13_lv_pmos w=0.68u l=0.13u\n+ m=2"}
} {adi: mc: a device line continued on the next: '+ m=2'}
test mc-offsets-none {a netlist without lv devices fails} {
    refusal {adi::mc::offsets "R1 d s 10"}
} {adi: mc: no lv device to offset}

# samples of the kit's mismatch
set kit_samples [lmap seed [adi::mc::seeds 1 8] {draw_bank $kit $seed}]
test mc-draw-differ {two samples with different seeds differ} {
    expr {[lindex $kit_samples 0] ne [lindex $kit_samples 1]}
} 1
test mc-draw-same {the same seed twice gives the same sample} {
    expr {[draw_bank $kit 1] eq [lindex $kit_samples 0]}
} 1
test mc-draw-devices {the devices of one sample differ from each other} {
    llength [lsort -unique [dict values [lindex $kit_samples 0]]]
} 20

# sigma of delvto over the samples against delvto_mm / sqrt(m l w),
# 18.55 mV for 0.34 by 0.13 um; half or twice that is outside
set expected [adi::mc::expected [adi::mc::coefficient kit $kit sg13_lv_nmos] [lindex $bank 0]]
test mc-expected {delvto_mm of the lv nFET over sqrt(m l w)} {
    format %.3f [expr {$expected * 1e3}]
} 18.550
test mc-spread-kit {the pooled sigma of delvto lies within 25% of the kit's} {
    within [expr {[pooled $kit_samples] / $expected}]
} 1
test mc-spread-kit-double {against twice the kit's figure it does not} {
    list [within [expr {[pooled $kit_samples] / (2 * $expected)}]] [within [expr {2 * [pooled $kit_samples] / $expected}]]
} {0 0}

# samples of the own offsets
set own_samples [lmap seed [adi::mc::seeds 1 8] {draw_bank $nokit $seed}]
test mc-own-differ {own offsets of two seeds differ} {
    expr {[lindex $own_samples 0] ne [lindex $own_samples 1]}
} 1
test mc-spread-own {the pooled sigma of the own offsets lies within 25% of A_VT over sqrt(W L)} {
    within [expr {[pooled $own_samples] / [adi::mc::expected $adi::mc::a_vt [lindex $bank 0]]}]
} 1

# all_states from a sequence of states
foreach {name file expected} {right counter_right.txt 1 skip counter_skip.txt 0 repeat counter_repeat.txt 0
        up counter_up.txt 0 stop14 mc_stop14.txt 0} {
    test mc-all-states-$name "all_states of $file is $expected" {
        adi::counter::all_states [case_states $file]
    } $expected
}
test mc-all-states-short {fourteen states and no more fail} {
    refusal {adi::counter::all_states [lrange [case_states counter_right.txt] 0 13]}
} {adi: counter: 14 states, fewer than the 16 of a cycle and its return}

# a sample's reading from a run: ideal rails at each sample time
proc write_waves {name words} {
    global work
    set unit $adi::counter::yield_unit
    set times [lmap edge [dict get [adi::counter::timeline] samples] {expr {$edge * $unit}}]
    set folder [file join $work $name]
    file mkdir $folder
    set handle [open [file join $folder waves.txt] w]
    foreach word $words t $times {
        set values {}
        for {set k 1} {$k <= 4} {incr k} {
            lappend values {*}[expr {[string index $word end-[expr {$k - 1}]] ? {1.2 0.0} : {0.0 1.2}}]
        }
        foreach offset {-0.5 0.5} {
            puts $handle [join [list [format %.8e [expr {$t + $offset * $unit}]] {*}$values]]
        }
    }
    close $handle
    return $folder
}
set stopped [write_waves stopped [case_states mc_stop14.txt]]
test mc-result-stopped {a counter that stopped reads 0 with the state it stopped at} {
    set result [adi::counter::yield_result $stopped [case_text counter_output.txt] 1.2]
    list [dict get $result all_states] [dict get $result state] [dict get $result fault] \
        [format %.4f [expr {[dict get $result loss] * 1e15}]]
} {0 0011 {state 14 is 0011 after 0011, not one step down} 185.5725}
test mc-result-crossing {stage 4's last 50% crossing lies midway between the rows of the last two states} {
    set result [adi::counter::yield_result [write_waves right [case_states counter_right.txt]] [case_text counter_output.txt] 1.2]
    format %.1f [expr {[dict get $result crossing] * 1e9}]
} 140.5
test mc-result-truncated-output {an output cut before the VDD energy fails} {
    refusal {adi::counter::yield_result $stopped [case_text mc_output_truncated.txt] 1.2}
} {adi: ngspice: no value for e_vdd in ngspice's output}
test mc-result-truncated-waves {a waveform file cut before the last sample fails} {
    set folder [file join $work truncated]
    file mkdir $folder
    set handle [open [file join $stopped waves.txt]]
    set lines [lrange [split [string trim [read $handle]] \n] 0 end-2]
    close $handle
    set handle [open [file join $folder waves.txt] w]
    puts $handle [join $lines \n]
    close $handle
    refusal {adi::counter::yield_result $folder [case_text counter_output.txt] 1.2}
} {adi: counter: no samples around 1.445e-07 s}

# last crossing of a level
test mc-crossing-rising {a rising crossing between two rows} {
    adi::counter::crossing {{0 0.0} {1 1.2}} 1 0.6
} 0.5
test mc-crossing-last {of a rise and a fall the later is taken} {
    adi::counter::crossing {{0 0.0} {1 1.2} {2 0.0}} 1 0.6
} 1.5
test mc-crossing-through {a row on the level between rows on both sides is the crossing} {
    adi::counter::crossing {{0 0.0} {1 0.6} {2 1.2}} 1 0.6
} 1
test mc-crossing-touch {a row that touches the level without passing it is no crossing} {
    adi::counter::crossing {{0 0.0} {1 0.6} {2 0.0}} 1 0.6
} {}

# yield of a sample list against the bar of 0.95
proc sample_list {name} {
    lmap {seed value} [regexp -all -inline {\S+} [case_text $name]] {dict create seed $seed all_states $value}
}
proc verdict {name} {
    set result [adi::mc::yield [sample_list $name] [adi::mc::seeds 1 50]]
    list [dict get $result passes] [dict get $result yield] [adi::mc::met $result 0.95] \
        [lmap bound [dict get $result interval] {format %.4f $bound}]
}
test mc-yield-48 {48 of 50 meet the bar} {
    verdict mc_yield_48.txt
} {48 0.96 1 {0.8654 0.9890}}
test mc-yield-47 {47 of 50 miss it} {
    verdict mc_yield_47.txt
} {47 0.94 0 {0.8378 0.9794}}
test mc-yield-50 {50 of 50 meet it} {
    verdict mc_yield_50.txt
} {50 1.0 1 {0.9286 1.0000}}
test mc-yield-missing {a sample list without seed 23 fails} {
    refusal {adi::mc::yield [sample_list mc_yield_missing.txt] [adi::mc::seeds 1 50]}
} {adi: mc: no sample of seed 23}
test mc-yield-twice {a seed sampled twice fails} {
    refusal {adi::mc::yield [concat [sample_list mc_yield_50.txt] [list {seed 7 all_states 1}]] [adi::mc::seeds 1 50]}
} {adi: mc: seed 7 sampled twice}
test mc-yield-garbled {an all_states other than 0 or 1 fails} {
    set samples [sample_list mc_yield_50.txt]
    lset samples 4 {seed 5 all_states 0.5}
    refusal {adi::mc::yield $samples [adi::mc::seeds 1 50]}
} {adi: mc: all_states of seed 5 is '0.5', not 0 or 1}
test mc-yield-bar {a share at the bar meets it and one just under does not} {
    list [adi::mc::met {yield 0.95} 0.95] [adi::mc::met {yield 0.9499} 0.95]
} {1 0}

# spreads
test mc-spread-rising {a spread of rising values} {
    set spread [adi::mc::spread {1 2 3 4}]
    list [dict get $spread mean] [format %.4f [dict get $spread sigma]] [dict get $spread min] [dict get $spread max]
} {2.5 1.2910 1 4}
test mc-spread-falling {the same values falling give the same least and greatest} {
    set spread [adi::mc::spread {4 3 2 1}]
    list [dict get $spread min] [dict get $spread max]
} {1 4}
test mc-spread-one {one value is too few} {
    refusal {adi::mc::spread {1}}
} {adi: mc: 1 values, too few for a spread}
test mc-spread-garbled {a garbled value fails} {
    refusal {adi::mc::spread {1 2x 3}}
} {adi: mc: garbled value '2x'}
test mc-draws-missing {an output without a device's offset fails} {
    refusal {adi::mc::draws "@n.xbank.x0.nsg13_lv_nmos\[delvto\] = 1e-3" kit xbank [lrange $bank 0 1]}
} {adi: mc: no offset of x1 in ngspice's output}

# the report of a run from its result files, one sample a miss
proc write_result {out part seed values} {
    global kit
    set folder [file join $out $part seed_$seed]
    file mkdir $folder
    set handle [open [file join $folder result.txt] w]
    puts -nonewline $handle [string map [list PART $part SEED $seed LIBRARY $kit {*}$values] [case_text mc_result.txt]]
    close $handle
}
proc report {out} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root loop mc.tcl] report -samples 2 -out $out 2>@1} output]
    list $status $output
}
set run [file join $work run]
foreach {seed values} {
    1 {ALL 1 STATE 1111 FAULT {} LOSS 1.49e-13 DRAW 0.01}
    2 {ALL 0 STATE 0011 FAULT {state 14 is 0011 after 0011, not one step down} LOSS 1.50e-13 DRAW -0.01}
} {
    write_result $run counter $seed $values
    write_result $run switch $seed [dict replace $values LOSS 4.4e-16]
}
test mc-report-miss {the report names the miss with its seed and state, and the run fails the bar} {
    lassign [report $run] status output
    list $status [lsearch -inline [split $output \n] miss:*] [lsearch -inline [split $output \n] yield:*]
} {1 {miss: seed 2 stopped at 0011: state 14 is 0011 after 0011, not one step down} {yield: 1 of 2, 0.5000, 95% Wilson interval 0.0945 to 0.9055, misses the bar of 0.95}}
test mc-report-lost {a sample that left no result fails the report by name} {
    file delete [file join $run switch seed_2 result.txt]
    lassign [report $run] status output
    list $status [lindex [split $output \n] 0]
} {1 {adi: mc: 1 samples lost, 0 failed: switch seed 2 (no result)}}

cleanupTests
