# Unit tests of the bench scripts: tclsh tests/all.tcl

package require tcltest
namespace import ::tcltest::*

# tcltest skips l.*.test unless told otherwise
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -notfile {}

# runAllTests clears its totals once it has printed them and never sets an exit
# code, so we copy the counts at every cleanupTests and note each file that
# gets that far
set finished {}
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc ::tcltest::cleanupTestsHook {} {
    array set ::totals [array get ::tcltest::numTests]
    lappend ::finished [file tail [info script]]
}

runAllTests

set files [lmap file [lsort [glob -directory [testsDirectory] *.test]] {file tail $file}]
set broken {}
foreach file $files {
    if {$file ni $finished} {
        lappend broken $file
        puts "$file stopped before its last test"
    }
}
if {$totals(Skipped) > 0} {
    puts "$totals(Skipped) tests skipped, counted as failed"
}

set failed [expr {$totals(Failed) + $totals(Skipped) + [llength $broken]}]
puts "$totals(Passed) passed, $failed failed"
exit [expr {$failed > 0}]
