set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
file mkdir build/tests
set passed 0
set failed 0
set missed {}

# listed misses: failing cases kept in, which do not fail the run
set handle [open [file join $here misses]]
set misses [dict create]
foreach line [split [string trim [read $handle]] \n] {
    if {![regexp {^(\S+)\s+(.+)$} $line -> case reason]} {
        puts "tests/misses: unparsed line '$line'"
        exit 1
    }
    dict set misses $case $reason
}
close $handle

proc run_file {name} {
    global here passed failed missed misses
    puts "== $name"
    set pipe [open "|[list [info nameofexecutable] [file join $here $name]] 2>@1"]
    set counted 0
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^==== (\S+) FAILED$} $line -> case] && [dict exists $misses $case] && $case ni $missed} {
            lappend missed $case
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            incr failed $fail
            set counted 1
        }
    }
    if {[catch {close $pipe} message] || !$counted} {
        # a file that crashed or printed no count is one failure
        if {!$counted} {
            puts "$name: no test count; counted as failed"
            incr failed
        }
    }
}

proc run_signoff {} {
    global root
    puts "== signoff run signoff/adi.toml"
    set log [open build/tests/signoff.txt w]
    set pipe [open "|signoff run signoff/adi.toml 2>@1"]
    while {[gets $pipe line] >= 0} {
        puts $line
        puts $log $line
    }
    catch {close $pipe}
    close $log
}

foreach name {record.test probe.test placement.test energy.test parse.test delay.test judge.test chain.test second.test} {
    run_file $name
}
run_signoff
run_file signoff.test

puts "== signoff/pending"
set pending [open signoff/pending]
puts -nonewline [read $pending]
close $pending

set failed [expr {$failed - [llength $missed]}]
foreach case $missed {
    puts "listed miss: $case ([dict get $misses $case])"
}
dict for {case reason} $misses {
    if {$case ni $missed} {
        puts "listed miss $case did not fail this run"
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
