namespace eval adi::mc {
    # own offsets where a library has no statistics, in V um and in um;
    # they are the kit's lv nFET delvto_mm and factuo_mm, so that both
    # sources draw at the same scale
    variable a_vt 3.9e-3
    variable a_beta 5e-3

    variable models {sg13_lv_nmos sg13_lv_pmos}

    # 95% Wilson score interval
    variable z 1.96

    # switch sample: the energy bench's circuit on one 2 ns linear ramp;
    # 6 ns holds are over 50 R_avg C_avg of adi_esw_x1 at both corners
    variable switch_cell adi_esw_x1
    variable ramp 2e-9
    variable hold 6e-9
    variable load 10e-15
    variable switch_options {reltol=1e-6 abstol=1e-12 vntol=1e-8 chgtol=1e-18}
}

proc adi::mc::fail {message} {
    return -code error -errorcode {ADI MC} "adi: mc: $message"
}

# seeds: one fixed seed a sample, from first on
proc adi::mc::seeds {first count} {
    foreach value [list $first $count] {
        if {![string is integer -strict $value] || $value < 1} {
            fail "not a whole number of at least 1: '$value'"
        }
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first + $k}]
    }
    return $result
}

# library: the lv corner library of the kit
proc adi::mc::library {} {
    return [file join [adi::ngspice::kit] models cornerMOSlv.lib]
}

# source: kit where the library has a mismatch section for the process,
# own where it has none; a missing library fails
proc adi::mc::source {library process} {
    if {![file readable $library]} {
        fail "no model library $library"
    }
    set handle [open $library]
    set text [read $handle]
    close $handle
    if {[regexp -nocase -line "^\\s*\\.lib\\s+mos_${process}_mismatch\\s*$" $text]} {
        return kit
    }
    return own
}

# header: the corner's header with the library's lv section and the seed;
# the kit source takes the mismatch sections of the lv and hv libraries
proc adi::mc::header {corner library seed} {
    set process [dict get $corner process]
    set source [source $library $process]
    set lines {}
    foreach line [split [adi::ngspice::header $corner] \n] {
        if {[regexp {^\.lib\s+(\S+)/cornerMOS(lv|hv)\.lib\s+(\S+)$} $line -> folder kind section]} {
            if {$kind eq "lv"} {
                set line ".lib $library $section"
            }
            if {$source eq "kit"} {
                append line _mismatch
            }
        }
        lappend lines $line
    }
    lappend lines ".option seed=$seed"
    return [dict create source $source header [join $lines \n]]
}

# number: a SPICE value with an optional scale letter, in SI
proc adi::mc::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa scale]
            || ![adi::finite $mantissa]} {
        fail "not a SPICE value: '$text'"
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# devices: name, model and size of every lv device of a cell's netlist,
# w, l in m
proc adi::mc::devices {path cell} {
    variable models
    if {![file readable $path]} {
        fail "no netlist $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $cell]
            incr found $inside
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -nocase $models [lindex $words 5]]
        if {![regexp -nocase {^[xm]} [lindex $words 0]] || $model eq ""} {
            continue
        }
        set size [size $words "[lindex $words 0] of $cell"]
        lappend result [dict create name [string tolower [lindex $words 0]] model $model {*}$size]
    }
    if {$found != 1} {
        fail "$found subcircuits $cell in $path, not one"
    }
    if {![llength $result]} {
        fail "no lv device in $cell of $path"
    }
    return $result
}

# size: m, w and l of a device line's words, each w and l present
proc adi::mc::size {words device} {
    set size [dict create m 1]
    foreach word [lrange $words 6 end] {
        if {[regexp -nocase {^(w|l|m)=(\S+)$} $word -> key value]} {
            dict set size [string tolower $key] [number $value]
        }
    }
    foreach key {w l} {
        if {![dict exists $size $key]} {
            fail "no $key= on device $device"
        }
    }
    return $size
}

# offsets: a netlist with the own offsets on every lv device, a voltage
# source in series with its gate and a scale on its width, each drawn per
# instance by ngspice from the deck's seed
proc adi::mc::offsets {text} {
    variable models
    variable a_vt
    variable a_beta
    set result {}
    set count 0
    set device 0
    foreach line [split $text \n] {
        if {[string match +* $line] && $device} {
            fail "a device line continued on the next: '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        set device [expr {[regexp -nocase {^[xm]} [lindex $words 0]] && [lsearch -nocase $models [lindex $words 5]] >= 0}]
        if {!$device} {
            lappend result $line
            continue
        }
        lassign $words name drain gate source bulk model
        set size [size $words $name]
        set w [dict get $size w]
        set root [format %.6g [expr {sqrt([dict get $size m] * $w * [dict get $size l] * 1e12)}]]
        set parameters {}
        foreach word [lrange $words 6 end] {
            if {[regexp -nocase {^w=} $word]} {
                set word "w={[format %.6g $w]*agauss(1, [format %g $a_beta]/$root, 1)}"
            }
            lappend parameters $word
        }
        lappend result "V${name}_vt ${name}_g $gate dc {agauss(0, [format %g $a_vt]/$root, 1)}" \
            [join [list $name $drain ${name}_g $source $bulk $model {*}$parameters]]
        incr count
    }
    if {!$count} {
        fail "no lv device to offset"
    }
    return [join $result \n]
}

# probes: the print lines of each device's drawn offset, delvto of the
# kit's device or the own series source, under instance path
proc adi::mc::probes {source path devices} {
    set lines {}
    foreach device $devices {
        set name [dict get $device name]
        if {$source eq "kit"} {
            lappend lines "print @n.$path.$name.n[dict get $device model]\[delvto\]"
        } else {
            lappend lines "print @v.$path.v${name}_vt\[dc\]"
        }
    }
    return $lines
}

# draws: the offsets printed by the probes, by device name; a device
# missing or a garbled value fails
proc adi::mc::draws {output source path devices} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^@([nv])\.(\S+)\s*=\s*(\S+)$} [string trim $line] -> kind name value]} {
            dict set found $kind.$name $value
        }
    }
    set result [dict create]
    foreach device $devices {
        set name [dict get $device name]
        if {$source eq "kit"} {
            set key n.$path.$name.n[dict get $device model]\[delvto\]
        } else {
            set key v.$path.v${name}_vt\[dc\]
        }
        if {![dict exists $found $key]} {
            fail "no offset of $name in ngspice's output"
        }
        set value [dict get $found $key]
        if {![adi::finite $value]} {
            fail "garbled offset '$value' of $name"
        }
        dict set result $name $value
    }
    return $result
}

# expected: the sigma of a device's threshold offset, coefficient over
# the square root of its area in um^2, as the kit's models write it
proc adi::mc::expected {coefficient device} {
    set area [expr {[dict get $device m] * [dict get $device l] * [dict get $device w] * 1e12}]
    if {$area <= 0} {
        fail "a device of no area"
    }
    return [expr {$coefficient / sqrt($area)}]
}

# coefficient: delvto_mm of a model from the kit's mismatch parameters
# beside the library, or A_VT for the own offsets
proc adi::mc::coefficient {source library model} {
    variable a_vt
    if {$source ne "kit"} {
        return $a_vt
    }
    set path [file join [file dirname $library] sg13g2_moslv_mismatch.lib]
    if {![file readable $path]} {
        fail "no mismatch parameters $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set kind [string map {sg13_ sg13g2_} $model]
    if {![regexp -nocase -line "^\\.param\\s+${kind}_delvto_mm\\s*=\\s*(\\S+)" $text -> value] || ![adi::finite $value]} {
        fail "no ${kind}_delvto_mm in $path"
    }
    return $value
}

# spread: count, mean, sigma (n - 1), least and greatest of values
proc adi::mc::spread {values} {
    if {[llength $values] < 2} {
        fail "[llength $values] values, too few for a spread"
    }
    set sum 0.0
    foreach value $values {
        if {![adi::finite $value]} {
            fail "garbled value '$value'"
        }
        set sum [expr {$sum + $value}]
    }
    set n [llength $values]
    set mean [expr {$sum / $n}]
    set squares 0.0
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    return [dict create n $n mean $mean sigma [expr {sqrt($squares / ($n - 1))}] min $least max $greatest]
}

# wilson: the Wilson score interval of passes in n at the variable z
proc adi::mc::wilson {passes n} {
    variable z
    if {![string is integer -strict $n] || $n < 1 || ![string is integer -strict $passes] || $passes < 0 || $passes > $n} {
        fail "no interval for $passes of $n"
    }
    set p [expr {double($passes) / $n}]
    set scale [expr {1.0 + $z * $z / $n}]
    set centre [expr {($p + $z * $z / (2.0 * $n)) / $scale}]
    set half [expr {$z / $scale * sqrt($p * (1.0 - $p) / $n + $z * $z / (4.0 * $n * $n))}]
    return [list [expr {max(0.0, $centre - $half)}] [expr {min(1.0, $centre + $half)}]]
}

# yield: passes, share and interval of the samples of a list of seeds,
# each sample a dict with seed and all_states; a seed without a sample,
# a sample twice or of another seed, and a state other than 0 or 1 fail
proc adi::mc::yield {samples seeds} {
    set found [dict create]
    foreach sample $samples {
        set seed [dict get $sample seed]
        if {$seed ni $seeds} {
            fail "a sample of seed $seed, which is not in the list"
        }
        if {[dict exists $found $seed]} {
            fail "seed $seed sampled twice"
        }
        set value [dict get $sample all_states]
        if {$value ni {0 1}} {
            fail "all_states of seed $seed is '$value', not 0 or 1"
        }
        dict set found $seed $value
    }
    set missing [lmap seed $seeds {expr {[dict exists $found $seed] ? [continue] : $seed}}]
    if {[llength $missing]} {
        fail "no sample of seed [join $missing {, }]"
    }
    set passes 0
    dict for {seed value} $found {
        incr passes $value
    }
    set n [llength $seeds]
    return [dict create passes $passes n $n yield [expr {double($passes) / $n}] interval [wilson $passes $n]]
}

# met: whether a yield meets a bar, on its share as signoff's mean does
proc adi::mc::met {result bar} {
    return [expr {[dict get $result yield] >= $bar}]
}

# switch_deck: adi_esw_x1 closed, A on one linear cycle of the ramp, the
# cycle's balance and the static dissipation at both levels
proc adi::mc::switch_deck {setup extra} {
    variable switch_cell
    variable ramp
    variable hold
    variable load
    variable switch_options
    set vdd [dict get $setup vdd]
    set stop [format %.8g [expr {3 * $hold + 2 * $ramp}]]
    set power "-(v(a)*i(va) + v(a_n)*i(va_n) + v(c)*i(vc) + v(c_n)*i(vc_n) + v(vdd)*i(vvdd))"
    set source [adi::energy::waveform va a linear $vdd $ramp $hold]
    set source [regsub {^va a 0 pwl\(} $source {va a 0 dc 0 pwl(}]
    set lines [list "* mc switch" [dict get $setup header] {*}[adi::bench::includes $setup] \
        "xdut a a_n c c_n y y_n vdd vss $switch_cell" \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" "vc c 0 $vdd" "vc_n c_n 0 0" "va_n a_n 0 0" \
        "cload y 0 [format %g $load]" $source ".option $switch_options" ".control" \
        "tran [format %.6g [expr {$ramp / 400}]] $stop 0 [format %.6g [expr {$ramp / 200}]]" \
        "let p = $power" "meas tran e_cycle integ p from=0 to=$stop" "echo adi cycle = \$&e_cycle" \
        "op" "let p = $power" "echo adi static_low = \$&p" \
        "alter va dc = $vdd" "op" "let p = $power" "echo adi static_high = \$&p" \
        {*}$extra "quit" ".endc" ".end"]
    return "[join $lines \n]\n"
}

# switch_loss: loss of one edge from the switch deck's output
proc adi::mc::switch_loss {output} {
    variable ramp
    variable hold
    set values [adi::ngspice::values $output]
    adi::ngspice::need $values {cycle static_low static_high}
    set loss [adi::energy::loss [dict get $values cycle] [dict get $values static_low] \
        [dict get $values static_high] $ramp $hold]
    if {$loss <= 0} {
        fail "a switch loss of $loss J, not positive"
    }
    return $loss
}
