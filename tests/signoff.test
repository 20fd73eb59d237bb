package require tcltest
package require json
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc verdict {path} {
    if {![file readable $path]} {
        error "no signoff output $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set last [lindex $lines end]
    if {![regexp {^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\M} $last -> word]} {
        error "unread last line '$last'"
    }
    return $word
}

proc figures {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set handle [open $path]
    set report [::json::json2dict [read $handle]]
    close $handle
    return [dict get $report figures]
}

set cases [file join $root build tests cases]
file mkdir $cases
proc case_file {name text} {
    global cases
    set path [file join $cases $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# reading the verdict
test signoff-verdict-missing {a missing output fails} {
    list [catch {verdict [file join $cases none.txt]}]
} 1
test signoff-verdict-garbled {a last line that is no verdict fails} {
    catch {verdict [case_file garbled.txt "SIGNOFF OPEN adi\nTraceback (most recent call last):\n"]} message
    set message
} {unread last line 'Traceback (most recent call last):'}
test signoff-verdict-open {an open verdict is read} {
    verdict [case_file open.txt "figures: x=1\nSIGNOFF OPEN adi (not signed off): all failures pending\n"]
} OPEN

# the run itself
test signoff-run {the whole run ends with SIGNOFF PASS or SIGNOFF OPEN} {
    expr {[verdict [file join $root build tests signoff.txt]] in {PASS OPEN}}
} 1

# area against the outline, width times 7.56
set figures [figures [file join $root build signoff adi report.json]]
foreach cell [library_cells] {
    test signoff-area-$cell "$cell area equals its outline" {
        set probe [adi::probe::layout [file join $root build gds $cell.gds] $cell]
        lassign [dict get $probe outline] x0 y0 x1 y1
        set hand [expr {($x1 - $x0) * 7.56}]
        set reported [dict get $figures $cell.area_um2]
        expr {abs($reported - $hand) < 1e-3}
    } 1
}

cleanupTests
