package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root char char.tcl]
source [file join $root char specify.tcl]

set cases [file join $root tests cases]
proc error_of {script} {
    catch {uplevel 1 $script} message
    return $message
}

# ngspice output
set output "Circuit: * bench\nadi s0.l0.delay.A.Y.rise = 1.39E-11\nadi cap.A.0 = -3.3E-15\nngspice-45 done"
test parse-values {echoed values are read} {
    adi::ngspice::values $output
} {s0.l0.delay.A.Y.rise 1.39E-11 cap.A.0 -3.3E-15}
test parse-values-garbled {a garbled number fails} {
    error_of {adi::ngspice::values [string map {1.39E-11 1.39E-1l} $output]}
} {adi: ngspice: garbled value '1.39E-1l' of s0.l0.delay.A.Y.rise}
test parse-values-nan {nan is no number} {
    error_of {adi::ngspice::values [string map {1.39E-11 nan} $output]}
} {adi: ngspice: garbled value 'nan' of s0.l0.delay.A.Y.rise}
test parse-values-failed-measure {a failed measure fails} {
    error_of {adi::ngspice::values "$output\n meas tran d trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1 failed!"}
} {adi: ngspice: 'meas tran d trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1 failed!'}
test parse-values-error {an ngspice error fails} {
    error_of {adi::ngspice::values "Error: no such vector y"}
} {adi: ngspice: 'Error: no such vector y'}
test parse-values-args {a refused command fails} {
    error_of {adi::ngspice::values "alter: too many args."}
} {adi: ngspice: 'alter: too many args.'}
test parse-need {a value that was never echoed fails} {
    error_of {adi::ngspice::need [adi::ngspice::values $output] {cap.A.0 cap.A.1}}
} {adi: ngspice: no value for cap.A.1 in ngspice's output}

# wrdata tables
set folder [file join $root build tests parse]
file mkdir $folder
proc write {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
set rows " 0 1e-7\n 0.02 1.1e-7\n 0.04 1.2e-7\n 0.06 1.3e-7\n"
test parse-table {a whole table is read} {
    llength [adi::ngspice::table [write whole.txt $rows] 2]
} 4
test parse-table-truncated {a table cut within its last number fails} {
    error_of {adi::ngspice::table [write cut.txt [string range $rows 0 end-6]] 2}
} "adi: ngspice: unparsed line '0.06 1' in [file join $folder cut.txt]"
test parse-table-cut-row {a table cut after the first number of a row fails} {
    error_of {adi::ngspice::table [write row.txt [string range $rows 0 end-8]] 2}
} "adi: ngspice: unparsed line ' 0.06' in [file join $folder row.txt]"
test parse-table-count {a table one row short of its stated count fails} {
    error_of {adi::ngspice::table [write count.txt $rows] 2 5}
} "adi: ngspice: 4 rows in [file join $folder count.txt], not 5"
test parse-table-short {a table one row short of the least fails} {
    error_of {adi::ngspice::table [write short.txt [join [lrange [split $rows \n] 0 2] \n]] 2}
} "adi: ngspice: 3 rows in [file join $folder short.txt], fewer than 4"
test parse-table-missing {a missing table fails} {
    error_of {adi::ngspice::table [file join $folder none.txt] 2}
} "adi: ngspice: no output [file join $folder none.txt]"

# corners of the limits file
test parse-corners {the locked corners are read} {
    lmap corner [adi::corners::read [file join $root signoff adi.limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd]
    }
} {{typ_1p20V_25C tt 1.2} {slow_1p08V_125C ss 1.08}}
test parse-corners-garbled {a value with a unit glued on fails} {
    error_of {adi::corners::read [file join $cases corners_garbled.toml]}
} "adi: corners: unparsed value '1.2V' of vdd in [file join $cases corners_garbled.toml]"
test parse-corners-none {a file without corners fails} {
    error_of {adi::corners::read [file join $cases corners_none.toml]}
} "adi: corners: no \[\[corner\]\] in [file join $cases corners_none.toml]"
test parse-corners-missing {a missing file fails} {
    error_of {adi::corners::read [file join $cases none.toml]}
} "adi: corners: no limits file [file join $cases none.toml]"
test parse-corner-unknown {a corner that is not there fails} {
    error_of {adi::corners::find [adi::corners::read [file join $root signoff adi.limits.toml]] nokit_corner}
} {adi: corners: no corner nokit_corner}

# liberty
test parse-liberty {the committed typical library is read, every cell of the library in it} {
    set library [adi::liberty::read [file join $root lib adi_typ_1p20V_25C.lib]]
    lsort [lmap cell [adi::liberty::children $library cell] {dict get $cell name}]
} [lsort [library_cells]]
test parse-liberty-truncated {a library cut off inside a group fails} {
    error_of {adi::liberty::read [file join $cases truncated.lib]}
} "adi: liberty: unterminated group timing ()"
test parse-liberty-garbled {a garbled table value fails} {
    set library [adi::liberty::read [file join $cases garbled.lib]]
    set timing [lindex [adi::liberty::children [adi::liberty::child [adi::liberty::child $library cell adi_case_x1] pin Y] timing] 0]
    error_of {adi::liberty::values [lindex [dict get $timing groups] 0]}
} {adi: liberty: garbled value '0.4q' in table cell_rise}
test parse-liberty-missing {a missing library fails} {
    error_of {adi::liberty::read [file join $cases none.lib]}
} "adi: liberty: no Liberty file [file join $cases none.lib]"

# characteriser values
test parse-char-values {a values file is read} {
    dict size [read_values [write values.txt "s0.l0.delay.A.Y.rise 1.39E-11\ncap.A.0 -3.3E-15\n"]]
} 2
test parse-char-garbled {a garbled line fails} {
    error_of {read_values [write garbled.txt "s0.l0.delay.A.Y.rise 1.39E-11 extra\n"]}
} "adi: char: unparsed line 's0.l0.delay.A.Y.rise 1.39E-11 extra' in [file join $folder garbled.txt]"
test parse-char-missing {a missing values file fails} {
    error_of {read_values [file join $folder none.txt]}
} "adi: char: no measured values [file join $folder none.txt]"
test parse-char-incomplete {a table point that was never measured fails} {
    set corner [adi::corners::find [adi::corners::read [file join $root signoff adi.limits.toml]] typ_1p20V_25C]
    set values [read_values [file join $root build char typ_1p20V_25C adi_esw_x1 values.txt]]
    error_of {assemble adi_esw_x1 [dict get $cells adi_esw_x1] [dict remove $values s3.l2.delay.A.Y.fall] 32.6592}
} {adi: char: no measured value s3.l2.delay.A.Y.fall}

# leakage states and their conditions
test parse-states {each true pin of a pair at each level} {
    lmap state [states [dict get $cells adi_esw_x1]] {state_name $state}
} {A0C0 A0C1 A1C0 A1C1}
test parse-condition {a state as a Liberty condition on both rails} {
    condition [dict get $cells adi_esw_x1] {A 1 C 0}
} {A & !A_N & !C & C_N}

# closing paths of the pairs and the selector's enable group
set and2s [dict get $cells adi_and2s_x1]
set or2p [dict get $cells adi_or2p_x1]
test parse-path-series-first {Y of the series pair stays open with C1 alone} {
    path_closed $and2s Y {C1 1 C2 0}
} 0
test parse-path-series-second {Y of the series pair stays open with C2 alone} {
    path_closed $and2s Y {C1 0 C2 1}
} 0
test parse-path-series-both {Y of the series pair closes with both} {
    list [path_closed $and2s Y {C1 1 C2 1}] [path_closed $and2s M {C1 1 C2 0}]
} {1 1}
test parse-path-parallel {Y of the parallel pair closes with either control and opens with neither} {
    lmap state {{C1 1 C2 0} {C1 0 C2 1} {C1 0 C2 0}} {path_closed $or2p Y $state}
} {1 1 0}
test parse-path-state {a path's controls at 1 and the other control at 0} {
    list [path_state $or2p C2] [path_state $and2s {C1 C2}]
} {{C1 0 C2 1} {C1 1 C2 1}}
test parse-path-groups {outputs that share a path are grouped with their path index} {
    path_groups $or2p
} {C1 {Y 0 Y_N 0} C2 {Y 1 Y_N 1}}
test parse-group-senses {every rail of the selector's group moves on an enable edge} {
    group_senses [dict get $cells adi_tgsel_x2] 1
} {CN 1 CN_N 0 CP 1 CP_N 0}

# bench set-up
test parse-bench-usage {a bench run with no corner fails} {
    error_of {adi::bench::setup esw_energy {} adi_esw_x1}
} {adi: bench: usage: esw_energy.tcl CORNER}
test parse-bench-corner {a corner the limits do not name fails} {
    error_of {adi::bench::setup esw_energy nokit_corner adi_esw_x1}
} {adi: corners: no corner nokit_corner}
test parse-bench-netlist {a cell with no extracted netlist fails} {
    error_of {adi::bench::setup esw_energy typ_1p20V_25C nokit_cell}
} "adi: bench: no netlist [file join $root build extracted nokit_cell.spice]"

# the specify delay is the table's middle point
test parse-specify-middle {the middle of a 6 by 5 table} {
    middle {{1 2 3 4 5} {6 7 8 9 10} {11 12 13 14 15} {16 17 18 19 20} {21 22 23 24 25} {26 27 28 29 30}}
} 18

# a path that arcs of two conditions share takes the slower edge of each
set pair [adi::liberty::child [adi::liberty::read [file join $root tests cases specify_paths.lib]] cell pair]
test parse-specify-slowest {the first arc slower to rise and the second to fall} {
    lindex [paths $pair] 0
} "\t\t(A => Y) = (0.5000, 0.4000);"
test parse-specify-slowest-swapped {the second arc slower to rise and the first to fall} {
    lindex [paths $pair] 1
} "\t\t(A => Z) = (0.5000, 0.4000);"
test parse-specify-one-path {two arcs of one path give one line} {
    llength [paths $pair]
} 2

cleanupTests
