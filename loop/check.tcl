set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![llength $argv]} {
    puts stderr "usage: tclsh loop/check.tcl TEST_FILE ..."
    exit 2
}

# a test file that crashes or prints no count is one failure
set passed 0
set failed 0
foreach path $argv {
    puts "== $path"
    set pipe [open "|[list [info nameofexecutable] $path] 2>@1"]
    set counted 0
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            incr failed $fail
            set counted 1
        }
    }
    if {[catch {close $pipe}] || !$counted} {
        if {!$counted} {
            puts "$path: no test count; counted as failed"
            incr failed
        }
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
