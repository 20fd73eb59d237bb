set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require adi

proc usage {} {
    puts stderr "usage: tclsh loop/mc.tcl run ?-samples N? ?-first SEED? ?-jobs N? ?-corner NAME? ?-library PATH? ?-out DIR?
       tclsh loop/mc.tcl report ?-samples N? ?-first SEED? ?-out DIR?
       tclsh loop/mc.tcl sample PART FOLDER SEED CORNER LIBRARY"
    exit 2
}

proc fail {message} {
    puts stderr $message
    exit 1
}

set parts {counter switch}
set bar 0.95

# cpu: seconds of this process and the children it has waited for
proc cpu {} {
    set handle [open /proc/self/stat]
    set fields [split [lindex [split [read $handle] )] end]]
    close $handle
    set ticks 0
    foreach index {12 13 14 15} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

# sample: one part at one seed in its own folder, result.txt holding its
# figures or the reason it failed
proc sample {part folder seed corner_name library} {
    global root
    set corner [adi::corners::find [adi::corners::read [file join $root signoff adi.limits.toml]] $corner_name]
    set cell [dict get {counter adi_tff_x1 switch adi_esw_x1} $part]
    set path [expr {$part eq "counter" ? "xstage1" : "xdut"}]
    set drawn [dict create]
    set status [catch {
        set heading [adi::mc::header $corner $library $seed]
        set source [dict get $heading source]
        set netlist [file join $root build extracted $cell.spice]
        set devices [adi::mc::devices $netlist $cell]
        if {$source eq "own"} {
            set handle [open $netlist]
            set text [read $handle]
            close $handle
            set netlist [file join $folder cells.spice]
            set handle [open $netlist w]
            puts $handle [adi::mc::offsets $text]
            close $handle
        }
        set setup [dict create header [dict get $heading header] netlists [list $netlist] \
            vdd [dict get $corner vdd] folder $folder]
        set probes [adi::mc::probes $source $path $devices]
        if {$part eq "counter"} {
            set output [adi::ngspice::run $folder [adi::counter::yield_deck "mc counter seed $seed" $setup $probes]]
            set result [adi::counter::yield_result $folder $output [dict get $corner vdd]]
            set figures [list all_states [dict get $result all_states] state [dict get $result state] \
                fault [dict get $result fault] loss [dict get $result loss] crossing [dict get $result crossing]]
        } else {
            set output [adi::ngspice::run $folder [adi::mc::switch_deck $setup $probes]]
            set figures [list loss [adi::mc::switch_loss $output]]
        }
        set drawn [adi::mc::draws $output $source $path $devices]
    } message]
    set lines [list "part $part" "seed $seed" "corner $corner_name" "library $library"]
    if {$status} {
        lappend lines "status failed" "reason [string map {\n { }} $message]"
    } else {
        lappend lines "status ok" "source $source"
        foreach {key value} $figures {
            lappend lines "$key $value"
        }
        foreach device $devices {
            lappend lines "draw [dict get $device name] [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device m] [dict get $drawn [dict get $device name]]"
        }
    }
    lappend lines "cpu_s [cpu]"
    set handle [open [file join $folder result.tmp] w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force [file join $folder result.tmp] [file join $folder result.txt]
}

# local workers: each sample a tclsh of its own, at most jobs at once
proc start {job} {
    global running root
    set channel [open |[list [info nameofexecutable] [file join $root loop mc.tcl] sample {*}$job 2>@1] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $job ""]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running done jobs_total
    lassign [dict get $running $channel] job text
    append text [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $job $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict unset running $channel
    set folder [lindex $job 1]
    set handle [open [file join $folder worker.log] w]
    puts -nonewline $handle $text
    if {$status} {
        puts $handle $message
    }
    close $handle
    incr done
    puts "$done/$jobs_total [lindex $job 0] seed [lindex $job 2][expr {$status ? ", exited with an error" : ""}]"
    set ::wake 1
}

proc run_local {jobs list} {
    global running done jobs_total
    set running [dict create]
    set done 0
    set jobs_total [llength $list]
    set next 0
    while {$done < $jobs_total} {
        while {[dict size $running] < $jobs && $next < $jobs_total} {
            start [lindex $list $next]
            incr next
        }
        vwait ::wake
    }
}

# read_sample: the figures of one result.txt; a missing file is a lost
# sample and a line that does not parse fails
proc read_sample {path} {
    if {![file readable $path]} {
        return -code error "no result"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set result [dict create draws {}]
    foreach line $lines {
        if {![regexp {^(\S+)\s?(.*)$} $line -> key value]} {
            return -code error "unparsed line '$line'"
        }
        if {$key eq "draw"} {
            if {[llength $value] != 6} {
                return -code error "unparsed draw '$value'"
            }
            dict lappend result draws $value
        } else {
            dict set result $key $value
        }
    }
    foreach key {part seed status cpu_s} {
        if {![dict exists $result $key]} {
            return -code error "no $key"
        }
    }
    return $result
}

# report: yield, misses, spreads and offsets of every sample of the run
proc report {out seeds} {
    global parts bar
    set lost {}
    set failed {}
    set samples [dict create]
    foreach part $parts {
        dict set samples $part {}
        foreach seed $seeds {
            set folder [file join $out $part seed_$seed]
            if {[catch {read_sample [file join $folder result.txt]} sample]} {
                lappend lost "$part seed $seed ($sample)"
                continue
            }
            if {[dict get $sample seed] != $seed || [dict get $sample part] ne $part} {
                lappend lost "$part seed $seed (a result of [dict get $sample part] seed [dict get $sample seed])"
                continue
            }
            if {[dict get $sample status] ne "ok"} {
                lappend failed "$part seed $seed: [dict get $sample reason]"
                continue
            }
            dict lappend samples $part $sample
        }
    }
    if {[llength $lost] || [llength $failed]} {
        fail "adi: mc: [llength $lost] samples lost, [llength $failed] failed: [join [concat $lost $failed] {; }]"
    }

    set lines {}
    foreach part $parts {
        set sources [lsort -unique [lmap sample [dict get $samples $part] {dict get $sample source}]]
        set library [lsort -unique [lmap sample [dict get $samples $part] {dict get $sample library}]]
        set corner [lsort -unique [lmap sample [dict get $samples $part] {dict get $sample corner}]]
        lappend lines "$part: [llength $seeds] samples at $corner, seeds [lindex $seeds 0] to [lindex $seeds end], mismatch source [join $sources {, }] ($library)"
    }

    # yield and misses
    set counter [dict get $samples counter]
    set yield [adi::mc::yield $counter $seeds]
    foreach sample $counter {
        if {![dict get $sample all_states]} {
            lappend lines "miss: seed [dict get $sample seed] stopped at [dict get $sample state]: [dict get $sample fault]"
        }
    }
    lassign [dict get $yield interval] low high
    lappend lines [format "yield: %d of %d, %.4f, 95%% Wilson interval %.4f to %.4f, %s the bar of %g" \
        [dict get $yield passes] [dict get $yield n] [dict get $yield yield] $low $high \
        [expr {[adi::mc::met $yield $bar] ? "meets" : "misses"}] $bar]

    # spreads
    foreach {part key name scale unit} {switch loss "switch loss at 2 ns" 1e18 aJ counter loss "counter loss per count" 1e15 fJ
            counter crossing "stage 4's last 50% crossing" 1e9 ns} {
        set values [lmap sample [dict get $samples $part] {
            expr {[dict get $sample $key] eq "" ? [continue] : [dict get $sample $key] * $scale}
        }]
        set spread [adi::mc::spread $values]
        lappend lines [format "%s: %d samples, mean %.4f %s, sigma %.4f %s (%.3f%%), least %.4f, greatest %.4f" \
            $name [dict get $spread n] [dict get $spread mean] $unit [dict get $spread sigma] $unit \
            [expr {100.0 * [dict get $spread sigma] / abs([dict get $spread mean])}] [dict get $spread min] [dict get $spread max]]
    }

    # drawn offsets of each device over the samples against the model's
    foreach part $parts {
        set first [lindex [dict get $samples $part] 0]
        set library [dict get $first library]
        set source [dict get $first source]
        set values [dict create]
        foreach sample [dict get $samples $part] {
            foreach draw [dict get $sample draws] {
                lassign $draw name model w l m value
                dict lappend values [list $name $model $w $l $m] $value
            }
        }
        set ratios [dict create]
        dict for {device list} $values {
            lassign $device name model w l m
            set expected [adi::mc::expected [adi::mc::coefficient $source $library $model] [dict create w $w l $l m $m]]
            dict lappend ratios $model [expr {[dict get [adi::mc::spread $list] sigma] / $expected}]
        }
        dict for {model list} $ratios {
            set squares 0.0
            foreach ratio $list {
                set squares [expr {$squares + $ratio * $ratio}]
            }
            lappend lines [format "%s %s offsets: %d devices, sigma over the samples against coefficient / sqrt(m l w), pooled %.4f, least %.4f, greatest %.4f" \
                $part $model [llength $list] [expr {sqrt($squares / [llength $list])}] \
                [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
        }
    }

    # time
    foreach part $parts {
        set times [lmap sample [dict get $samples $part] {dict get $sample cpu_s}]
        set spread [adi::mc::spread $times]
        lappend lines [format "%s cpu: mean %.1f s a sample, least %.1f, greatest %.1f" $part \
            [dict get $spread mean] [dict get $spread min] [dict get $spread max]]
    }
    set handle [open [file join $out report.txt] w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
    return [adi::mc::met $yield $bar]
}

# options
set command [lindex $argv 0]
if {$command eq "sample"} {
    if {[llength $argv] != 6} {
        usage
    }
    lassign [lrange $argv 1 end] part folder seed corner library
    if {$part ni $parts} {
        fail "adi: mc: no part '$part'"
    }
    file mkdir $folder
    sample $part $folder $seed $corner $library
    exit 0
}
if {$command ni {run report}} {
    usage
}
set options [dict create -samples 200 -first 1 -jobs 1 -corner typ_1p20V_25C -library "" -out build/mc]
set arguments [lrange $argv 1 end]
if {[llength $arguments] % 2} {
    usage
}
foreach {word value} $arguments {
    if {![dict exists $options $word]} {
        usage
    }
    dict set options $word $value
}
set jobs [dict get $options -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "adi: mc: -jobs must be a whole number of at least 1, got '$jobs'"
}
if {[catch {adi::mc::seeds [dict get $options -first] [dict get $options -samples]} seeds]} {
    fail $seeds
}
set out [file normalize [dict get $options -out]]
set library [dict get $options -library]
if {$library eq ""} {
    if {[catch {adi::mc::library} library]} {
        fail $library
    }
}
set library [file normalize $library]
cd $root

if {$command eq "run"} {
    file mkdir $out
    set list {}
    foreach seed $seeds {
        foreach part $parts {
            set folder [file join $out $part seed_$seed]
            file delete -force $folder
            file mkdir $folder
            lappend list [list $part $folder $seed [dict get $options -corner] $library]
        }
    }
    set start [clock milliseconds]
    run_local $jobs $list
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set commit [expr {[catch {exec git -C $root rev-parse --short HEAD} hash] ? "unknown" : $hash}]
    set handle [open [file join $out run.txt] w]
    puts $handle [format "command tclsh loop/mc.tcl %s\nsamples %d\nworkers %d\nseconds %.0f\ncommit %s\nstarted %s" \
        [join $argv] [llength $seeds] $jobs $seconds $commit [clock format [expr {$start / 1000}] -format %Y-%m-%dT%H:%M:%S]]
    close $handle
    puts [format "mc: %d samples of %d parts in %.0f s with %d workers" [llength $seeds] [llength $parts] $seconds $jobs]
}
exit [expr {[report $out $seeds] ? 0 : 1}]
