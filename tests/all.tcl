# Runs every tests/*.test file and ends on one "N passed, N failed" line.
package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $path 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "[file tail $path]: no tcltest summary"
        incr failed
        continue
    }
    if {$skipped > 0} {
        puts "[file tail $path]: $skipped skipped"
        incr failed $skipped
    }
    incr passed $ok
    incr failed $bad
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
